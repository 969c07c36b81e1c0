.subckt coupling_bank rf_in gn gp range_h bank vdd vss

* FIXED PART
XCn_fix rf_in gn cap_cmim w=8u l=8u                            ; 0.1 pF, alpha near 0.3 in range L
XCp_fix rf_in gp cap_cmim w=10u l=10u                          ; 0.15 pF

* RANGE SWITCH
* Its two junctions add about 0.5 fF/um to rf_in in range H, and its on-resistance costs about
* 0.04 of F an ohm at ss_hot. The width spends the input capacitance that the narrower CG devices
* gave back, less what its drawn wiring and the doubled TIA resistors take, with 0.3 dB of S11
* left at ss_hot.
XMsw rf_in vsw bank vss sg13_lv_nmos w=170u l=0.13u ng=34     ; 5.0 ohm at tt, 6.4 ohm at ss_hot
XRsw range_h vsw vss rppd w=0.5u l=78u                         ; 40 kohm, gate follows the channel at RF
XRbank rf_in bank vss rppd w=0.5u l=97u                        ; 50 kohm, holds the open bank at the rf_in level

* SWITCHED PART
XCn_sw1 bank gn cap_cmim w=40u l=40u                           ; 3.0 pF with Cn_sw2, alpha 0.92 in range H
XCn_sw2 bank gn cap_cmim w=20u l=20u
XCp_sw1 bank gp cap_cmim w=40u l=40u                           ; 4.8 pF with Cp_sw2, alpha 0.96
XCp_sw2 bank gp cap_cmim w=40u l=40u
.ends coupling_bank
