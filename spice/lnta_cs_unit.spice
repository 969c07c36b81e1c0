.subckt lnta_cs_unit out gn gp vdd vss
XMN out gn vss vss sg13_lv_nmos w=37.5u l=0.13u ng=25          ; 11.4 mS at 1.40 mA, gm/Id 8
XMP out gp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16            ; 7.4 mS, gm/Id 5, narrow for the Miller capacitance that S11 sees
.ends lnta_cs_unit
