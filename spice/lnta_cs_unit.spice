.subckt lnta_cs_unit out gn gp vdd vss
XMN out gn vss vss sg13_lv_nmos w=37.5u l=0.13u ng=25          ; 10.7 mS at 1.25 mA, gm/Id 8.5
XMP out gp vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28            ; 9.1 mS, below 2:1 to save gate capacitance
.ends lnta_cs_unit
