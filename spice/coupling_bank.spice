.subckt coupling_bank rf_in gn gp range_h bank vdd vss

* FIXED PART
XCn_fix rf_in gn cap_cmim w=8u l=8u                            ; 0.1 pF, alpha near 0.3 in range L
XCp_fix rf_in gp cap_cmim w=10u l=10u                          ; 0.15 pF

* RANGE SWITCH
* Far narrower than the 2 ohm aim because its two junctions add about 0.5 fF/um to rf_in in range H,
* and S11 at 2 GHz has less margin than the noise budget.
XMsw rf_in vsw bank vss sg13_lv_nmos w=120u l=0.13u ng=24     ; 8 ohm at tt
XRsw range_h vsw vss rppd w=0.5u l=78u                         ; 40 kohm, gate follows the channel at RF
XRbank rf_in bank vss rppd w=0.5u l=97u                        ; 50 kohm, holds the open bank at the rf_in level

* SWITCHED PART
XCn_sw1 bank gn cap_cmim w=40u l=40u                           ; 3.0 pF with Cn_sw2, alpha 0.93 in range H
XCn_sw2 bank gn cap_cmim w=20u l=20u
XCp_sw1 bank gp cap_cmim w=40u l=40u                           ; 4.8 pF with Cp_sw2
XCp_sw2 bank gp cap_cmim w=40u l=40u
.ends coupling_bank
