* golnt CG-path TIA feedback network

.subckt tia_cg_network inp inn outp outn range_h vdd vss

* BASEBAND INPUT CAPS
* Each 10 pF cap is two MIMs, because one MIM may not exceed 5625 um2.
Xcb_p1 inp vss cap_cmim w=57.7u l=57.7u             ; 5 pF, low impedance at RF
Xcb_p2 inp vss cap_cmim w=57.7u l=57.7u
Xcb_n1 inn vss cap_cmim w=57.7u l=57.7u
Xcb_n2 inn vss cap_cmim w=57.7u l=57.7u
Xcb_d inp inn cap_cmim w=40.8u l=40.8u              ; 2.5 pF differential

* FEEDBACK, RANGE H
* R1 4.79 kohm, 15 units of 319 ohm
Xr1_p1 inp r1_p1 vss rppd w=2u l=2.2u
Xr1_p2 r1_p1 r1_p2 vss rppd w=2u l=2.2u
Xr1_p3 r1_p2 r1_p3 vss rppd w=2u l=2.2u
Xr1_p4 r1_p3 r1_p4 vss rppd w=2u l=2.2u
Xr1_p5 r1_p4 r1_p5 vss rppd w=2u l=2.2u
Xr1_p6 r1_p5 r1_p6 vss rppd w=2u l=2.2u
Xr1_p7 r1_p6 r1_p7 vss rppd w=2u l=2.2u
Xr1_p8 r1_p7 r1_p8 vss rppd w=2u l=2.2u
Xr1_p9 r1_p8 r1_p9 vss rppd w=2u l=2.2u
Xr1_p10 r1_p9 r1_p10 vss rppd w=2u l=2.2u
Xr1_p11 r1_p10 r1_p11 vss rppd w=2u l=2.2u
Xr1_p12 r1_p11 r1_p12 vss rppd w=2u l=2.2u
Xr1_p13 r1_p12 r1_p13 vss rppd w=2u l=2.2u
Xr1_p14 r1_p13 r1_p14 vss rppd w=2u l=2.2u
Xr1_p15 r1_p14 outp vss rppd w=2u l=2.2u
Xr1_n1 inn r1_n1 vss rppd w=2u l=2.2u
Xr1_n2 r1_n1 r1_n2 vss rppd w=2u l=2.2u
Xr1_n3 r1_n2 r1_n3 vss rppd w=2u l=2.2u
Xr1_n4 r1_n3 r1_n4 vss rppd w=2u l=2.2u
Xr1_n5 r1_n4 r1_n5 vss rppd w=2u l=2.2u
Xr1_n6 r1_n5 r1_n6 vss rppd w=2u l=2.2u
Xr1_n7 r1_n6 r1_n7 vss rppd w=2u l=2.2u
Xr1_n8 r1_n7 r1_n8 vss rppd w=2u l=2.2u
Xr1_n9 r1_n8 r1_n9 vss rppd w=2u l=2.2u
Xr1_n10 r1_n9 r1_n10 vss rppd w=2u l=2.2u
Xr1_n11 r1_n10 r1_n11 vss rppd w=2u l=2.2u
Xr1_n12 r1_n11 r1_n12 vss rppd w=2u l=2.2u
Xr1_n13 r1_n12 r1_n13 vss rppd w=2u l=2.2u
Xr1_n14 r1_n13 r1_n14 vss rppd w=2u l=2.2u
Xr1_n15 r1_n14 outn vss rppd w=2u l=2.2u
Xcf_p inp outp cap_cmim w=28.83u l=28.83u           ; 1.25 pF, keeps R1 Cf at 6 ns
Xcf_n inn outn cap_cmim w=28.83u l=28.83u

* RANGE L BRANCH
* Switches sit on the virtual-ground side so that their overdrive does not follow the signal.
Xsw_l_p inp range_l lp vss sg13_lv_nmos w=200u l=0.2u ng=20    ; 13 ohm at tt
Xsw_l_n inn range_l ln vss sg13_lv_nmos w=200u l=0.2u ng=20
* R1l 1.28 kohm, 4 units, R1 near 1.02 kohm in range L for a 13 dB step
Xr1l_p1 lp r1l_p1 vss rppd w=2u l=2.2u
Xr1l_p2 r1l_p1 r1l_p2 vss rppd w=2u l=2.2u
Xr1l_p3 r1l_p2 r1l_p3 vss rppd w=2u l=2.2u
Xr1l_p4 r1l_p3 outp vss rppd w=2u l=2.2u
Xr1l_n1 ln r1l_n1 vss rppd w=2u l=2.2u
Xr1l_n2 r1l_n1 r1l_n2 vss rppd w=2u l=2.2u
Xr1l_n3 r1l_n2 r1l_n3 vss rppd w=2u l=2.2u
Xr1l_n4 r1l_n3 outn vss rppd w=2u l=2.2u
Xcfl_p lp outp cap_cmim w=49.98u l=49.98u           ; 3.75 pF, holds the feedback zero below the range L crossover
Xcfl_n ln outn cap_cmim w=49.98u l=49.98u

* RANGE DECODE
Xinv_n range_l range_h vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_p range_l range_h vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tia_cg_network
