.subckt coupling_bank rf_in gn gp range_h bank vdd vss

* FIXED PART
XCn_fix rf_in gn cap_cmim w=8u l=8u                            ; 0.1 pF, alpha near 0.3 in range L
XCp_fix rf_in gp cap_cmim w=10u l=10u                          ; 0.15 pF

* RANGE SWITCH
* Its two junctions add about 0.5 fF/um to rf_in in range H, and its on-resistance costs about
* 0.04 of F an ohm at ss_hot. The width spends the input capacitance that the narrower CG devices gave back.
XMsw rf_in vsw bank vss sg13_lv_nmos w=240u l=0.13u ng=48     ; 3.6 ohm at tt, 4.5 ohm at ss_hot
XRsw range_h vsw vss rppd w=0.5u l=78u                         ; 40 kohm, gate follows the channel at RF
XRbank rf_in bank vss rppd w=0.5u l=97u                        ; 50 kohm, holds the open bank at the rf_in level

* SWITCHED PART
XCn_sw1 bank gn cap_cmim w=40u l=40u                           ; 5.4 pF with Cn_sw2, alpha 0.96 in range H
XCn_sw2 bank gn cap_cmim w=45u l=45u
XCp_sw1 bank gp cap_cmim w=54u l=54u                           ; 8.7 pF with Cp_sw2, alpha 0.97
XCp_sw2 bank gp cap_cmim w=54u l=54u
.ends coupling_bank
