* golnt single-balanced passive mixer

.subckt mixer rf sw lo_p lo_n bb_p bb_n vss side=45u fingers=32

* COUPLING
* The coupling cap is set per path, large against the LNTA output node capacitance.
Xcc rf sw cap_cmim w={side} l={side}
Xwire_sw sw vss cparasitic c=30f                           ; switch-node trunk estimate

* SWITCHES
* L = 0.2u beats minimum length here because the halo implant raises Vth at 0.13u.
* The width is set per path in 10u fingers of 270 ohm each at ss_hot. Keep it
* small, because every finger adds junction and overlap capacitance to the
* switched node and so lowers its switched-capacitor resistance 1/(4 f_LO C).
Xsw_p bb_p lo_p sw vss sg13_lv_nmos w={fingers*10u} l=0.2u ng={fingers}
Xsw_n bb_n lo_n sw vss sg13_lv_nmos w={fingers*10u} l=0.2u ng={fingers}

.ends mixer
