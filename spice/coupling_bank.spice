.subckt coupling_bank rf_in gn gp range_h bank vdd vss

* FIXED PART
XCn_fix rf_in gn cap_cmim w=8u l=8u                            ; 0.1 pF, alpha near 0.3 in range L
XCp_fix rf_in gp cap_cmim w=10u l=10u                          ; 0.15 pF

* RANGE SWITCH
* Narrower than the 2 ohm aim because its two junctions add about 0.5 fF/um to rf_in in range H,
* and S11 at 2 GHz has less margin than the noise budget.
XMsw rf_in vsw bank vss sg13_lv_nmos w=200u l=0.13u ng=100     ; 4.8 ohm at tt
XRsw range_h vsw vss rppd w=0.5u l=78u                         ; 40 kohm, gate follows the channel at RF
XRbank rf_in bank vss rppd w=0.5u l=97u                        ; 50 kohm, holds the open bank at the rf_in level

* SWITCHED PART
XCn_sw1 bank gn cap_cmim w=56u l=56u                           ; 7.1 pF with Cn_sw2, alpha 0.96 in range H
XCn_sw2 bank gn cap_cmim w=40u l=40u
XCp_sw1 bank gp cap_cmim w=56u l=56u                           ; 9.4 pF with Cp_sw2, alpha 0.97
XCp_sw2 bank gp cap_cmim w=56u l=56u
.ends coupling_bank
