* golnt CG-path TIA feedback network

.subckt tia_cg_network inp inn outp outn range_h vdd vss

* BASEBAND INPUT CAPS
Xcb_p inp vss cap_cmim w=81.6u l=81.6u              ; 10 pF, low impedance at RF
Xcb_n inn vss cap_cmim w=81.6u l=81.6u
Xcb_d inp inn cap_cmim w=40.8u l=40.8u              ; 2.5 pF differential

* FEEDBACK, RANGE H
Xr1_p inp outp vss rppd w=2u l=36.67u               ; R1 4.8 kohm
Xr1_n inn outn vss rppd w=2u l=36.67u
Xcf_p inp outp cap_cmim w=28.83u l=28.83u           ; 1.25 pF, keeps R1 Cf at 6 ns
Xcf_n inn outn cap_cmim w=28.83u l=28.83u

* RANGE L BRANCH
* Switches sit on the virtual-ground side so that their overdrive does not follow the signal.
Xsw_l_p inp range_l lp vss sg13_lv_nmos w=200u l=0.2u ng=20    ; 13 ohm at tt
Xsw_l_n inn range_l ln vss sg13_lv_nmos w=200u l=0.2u ng=20
Xr1l_p lp outp vss rppd w=2u l=9.63u                ; 1.28 kohm, R1 near 1.02 kohm in range L for a 13 dB step
Xr1l_n ln outn vss rppd w=2u l=9.63u
Xcfl_p lp outp cap_cmim w=49.98u l=49.98u           ; 3.75 pF, holds the feedback zero below the range L crossover
Xcfl_n ln outn cap_cmim w=49.98u l=49.98u

* RANGE DECODE
Xinv_n range_l range_h vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_p range_l range_h vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tia_cg_network
