.subckt lnta_cs_unit out gn gp vdd vss
XMN out gn vss vss sg13_lv_nmos w=37.5u l=0.13u ng=25          ; 11.6 mS at 1.43 mA, gm/Id 8
XMP out gp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20            ; 8.4 mS, gm/Id 6, narrow for input and Miller capacitance
.ends lnta_cs_unit
