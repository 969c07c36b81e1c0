.subckt mixer_cg rf sw lo_p lo_n bb_p bb_n vss

* COUPLING
* alpha_cg is near Cc/(Cc + Co), so the cap is sized against the CG output node capacitance.
Xcc sw rf cap_cmim w=45u l=45u                           ; 3.0 pF, top plate first and on sw, the node where parasitics cost most

* SWITCHES
* L = 0.2u beats minimum length because the halo implant raises Vth at 0.13u.
* Every finger adds junction and overlap capacitance to the switched node and
* lowers its switched-capacitor resistance 1/(4 f_LO C), so the width stays small.
Xsw_p bb_p lo_p sw vss sg13_lv_nmos w=40u l=0.2u ng=4    ; Ron 68 ohm at ss_hot, low for the CG input conductance
Xsw_n bb_n lo_n sw vss sg13_lv_nmos w=40u l=0.2u ng=4

.ends mixer_cg
