.subckt lnta_cs_unit out gn gp vdd vss
XMN out gn vss vss sg13_lv_nmos w=37.5u l=0.13u ng=15          ; 11.9 mS at 1.45 mA, gm/Id 8
XMP out gp vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7             ; 6.8 mS, gm/Id 4.7, narrow for the Miller capacitance that S11 sees
.ends lnta_cs_unit
