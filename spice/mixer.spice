* golnt single-balanced passive mixer

.subckt mixer rf sw lo_p lo_n bb_p bb_n vss side=45u

* COUPLING
* The coupling cap is set per path, large against the LNTA output node capacitance.
Xcc rf sw cap_cmim w={side} l={side}
Xwire_sw sw vss cparasitic c=30f                           ; switch-node trunk estimate

* SWITCHES
* L = 0.2u beats minimum length here because the halo implant raises Vth at 0.13u.
Xsw_p bb_p lo_p sw vss sg13_lv_nmos w=320u l=0.2u ng=32    ; Ron 10 ohm at ss_hot, 6 ohm at tt
Xsw_n bb_n lo_n sw vss sg13_lv_nmos w=320u l=0.2u ng=32

.ends mixer
