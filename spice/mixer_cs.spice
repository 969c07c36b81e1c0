.subckt mixer_cs rf sw lo_p lo_n bb_p bb_n vss

* COUPLING
Xcc sw rf cap_cmim w=73u l=73u                           ; 8.0 pF, large against the CS output node capacitance, top plate first and on sw

* SWITCHES
* L = 0.2u beats minimum length because the halo implant raises Vth at 0.13u.
* Each 10u finger is 270 ohm at ss_hot.
Xsw_p bb_p lo_p sw vss sg13_lv_nmos w=320u l=0.2u ng=32  ; Ron 8 ohm at ss_hot, low so the CS stage has less voltage gain and Miller capacitance
Xsw_n bb_n lo_n sw vss sg13_lv_nmos w=320u l=0.2u ng=32

.ends mixer_cs
