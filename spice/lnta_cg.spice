.subckt lnta_cg rf_in cg_rf ib_cg vbn vbp xp vdd vss

* NMOS CG
XMn cg_rf vbn rf_in vss sg13_lv_nmos w=61.6u l=0.13u ng=20     ; 6.7 mS at 0.49 mA, narrower for input capacitance, its noise is cancelled
XRbn rf_in vss vss rppd w=4.8u l=6.7u                          ; 375 ohm, 0.18 V at 0.49 mA

* NMOS GATE BIAS
* The replica source resistor is ten Rbn units in series, so the CG current follows ib_cg at every rppd corner.
* Its fingers are as wide as those of Mn, so the ratio holds by finger count.
XMrep ib_cg ib_cg rep1 vss sg13_lv_nmos w=6.16u l=0.13u ng=2   ; 1:10 of Mn, 50 uA gives 0.5 mA
XRrep1 rep1 rep2 vss rppd w=4.8u l=6.7u
XRrep2 rep2 rep3 vss rppd w=4.8u l=6.7u
XRrep3 rep3 rep4 vss rppd w=4.8u l=6.7u
XRrep4 rep4 rep5 vss rppd w=4.8u l=6.7u
XRrep5 rep5 rep6 vss rppd w=4.8u l=6.7u
XRrep6 rep6 rep7 vss rppd w=4.8u l=6.7u
XRrep7 rep7 rep8 vss rppd w=4.8u l=6.7u
XRrep8 rep8 rep9 vss rppd w=4.8u l=6.7u
XRrep9 rep9 rep10 vss rppd w=4.8u l=6.7u
XRrep10 rep10 vss vss rppd w=4.8u l=6.7u
XRfn ib_cg vbn vss rppd w=0.5u l=39u                           ; 20 kohm, filters replica noise with Cbn
XCbn vbn vss cap_cmim w=40u l=40u                              ; 2.4 pF

* PMOS CG
XMp cg_rf vbp xp vdd sg13_lv_pmos w=55u l=0.13u ng=11          ; 5.1 mS, narrow for input and cg_rf capacitance
XRbp vdd xp vss rppd w=4.8u l=6.7u                             ; 375 ohm
* The MIM bottom plate on xp is about 6 fF a pF to the substrate and the PDK model leaves it out.
* It loads rf_in through Cxp, so Cxp is half its first size.
XCxp1 rf_in xp cap_cmim w=70u l=70u                            ; 7.4 pF, 43 ohm at 0.5 GHz

* PMOS GATE SELF-BIAS
* The 10 uA offset leg of the bias mirror sinks from vbp through Rfp, so vbp sits a fixed
* 0.17 V below cg_rf and Vsd of Mp is its Vsg less 0.17 V. A divider to vss scaled the Vsg
* spread by 1.45 and starved Mp at ff, 1.14 V and 85 C. An offset device in the core, gated
* from vbn, has no room to saturate at ss_cold, because vbp is near 0.27 V there.
XRfp cg_rf vbp vss rppd w=0.5u l=32u                           ; 16.6 kohm, 0.17 V at tt, 0.15 to 0.18 V over the corners
XCbp vbp vdd cap_cmim w=40u l=40u                              ; 2.4 pF
.ends lnta_cg
