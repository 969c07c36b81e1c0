.subckt lnta_cg rf_in cg_rf ib_cg vbn vbp xp vdd vss

* NMOS CG
XMn cg_rf vbn rf_in vss sg13_lv_nmos w=100u l=0.13u ng=26      ; 8.1 mS at 0.52 mA, gm/Id 16, wider costs input capacitance
XRbn rf_in vss vss rppd w=4.8u l=6.7u                          ; 375 ohm, 0.2 V at 0.52 mA

* NMOS GATE BIAS
* The replica source resistor is thirteen Rbn units in series, so the CG current follows ib_cg at every rppd corner.
* Its fingers are as wide as those of Mn, so the ratio holds by finger count.
XMrep ib_cg ib_cg rep1 vss sg13_lv_nmos w=7.69u l=0.13u ng=2   ; 1:13 of Mn, 40 uA gives 0.52 mA, input conductance for S11
XRrep1 rep1 rep2 vss rppd w=4.8u l=6.7u
XRrep2 rep2 rep3 vss rppd w=4.8u l=6.7u
XRrep3 rep3 rep4 vss rppd w=4.8u l=6.7u
XRrep4 rep4 rep5 vss rppd w=4.8u l=6.7u
XRrep5 rep5 rep6 vss rppd w=4.8u l=6.7u
XRrep6 rep6 rep7 vss rppd w=4.8u l=6.7u
XRrep7 rep7 rep8 vss rppd w=4.8u l=6.7u
XRrep8 rep8 rep9 vss rppd w=4.8u l=6.7u
XRrep9 rep9 rep10 vss rppd w=4.8u l=6.7u
XRrep10 rep10 rep11 vss rppd w=4.8u l=6.7u
XRrep11 rep11 rep12 vss rppd w=4.8u l=6.7u
XRrep12 rep12 rep13 vss rppd w=4.8u l=6.7u
XRrep13 rep13 vss vss rppd w=4.8u l=6.7u
XRfn ib_cg vbn vss rppd w=0.5u l=39u                           ; 20 kohm, filters replica noise with Cbn
XCbn vbn vss cap_cmim w=40u l=40u                              ; 2.4 pF

* PMOS CG
XMp cg_rf vbp xp vdd sg13_lv_pmos w=90u l=0.13u ng=18          ; 6.3 mS, gm/Id 12, narrow for input and cg_rf capacitance
XRbp vdd xp vss rppd w=4.8u l=6.7u                             ; 375 ohm
* The MIM bottom plate on xp is about 6 fF a pF to the substrate and the PDK model leaves it out.
* It loads rf_in through Cxp, so Cxp is half its first size.
XCxp1 rf_in xp cap_cmim w=70u l=70u                            ; 7.4 pF, 43 ohm at 0.5 GHz

* PMOS GATE SELF-BIAS
* The divider holds vbp 31% of cg_rf below it (0.14 V at ss_cold, 0.25 V at ff_cold). Mp keeps over
* 0.11 V of Vds margin at ff_cold and hands the rest to Mn, which is short of headroom at ss_cold.
XRfp cg_rf vbp vss rppd w=0.5u l=129u                          ; 66 kohm
XRdn vbp vss vss rppd w=0.5u l=288u                            ; 148 kohm, 2 to 4 uA
XCbp vbp vdd cap_cmim w=40u l=40u                              ; 2.4 pF
.ends lnta_cg
