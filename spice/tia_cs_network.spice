* golnt CS-path TIA feedback network

* R2 is a fixed resistor in parallel with three binary shunts, each switched in
* while its trim bit is low. Range L adds a scaled copy of the whole bank, so one
* LSB is about 3% of R2 in both ranges.
.subckt tia_cs_network inp inn outp outn range_h trim0 trim1 trim2 vdd vss

* FEEDBACK RESISTORS
Xside_p inp outp lp range_l trim0_b trim1_b trim2_b vss tia_cs_feedback
Xside_n inn outn ln range_l trim0_b trim1_b trim2_b vss tia_cs_feedback

* BASEBAND INPUT CAPS
* Each 10 pF cap is two MIMs, because one MIM may not exceed 5625 um2.
Xcb_p1 inp vss cap_cmim w=57.7u l=57.7u             ; 5 pF, low impedance at RF
Xcb_p2 inp vss cap_cmim w=57.7u l=57.7u
Xcb_n1 inn vss cap_cmim w=57.7u l=57.7u
Xcb_n2 inn vss cap_cmim w=57.7u l=57.7u
Xcb_d inp inn cap_cmim w=40.8u l=40.8u              ; 2.5 pF differential

* FEEDBACK CAPS
Xcf_p inp outp cap_cmim w=41.14u l=41.14u           ; 2.55 pF, R2 Cf matches R1 Cf in range H
Xcf_n inn outn cap_cmim w=41.14u l=41.14u

* CONTROL DECODE
Xinv_rn range_l range_h vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_rp range_l range_h vdd vdd sg13_lv_pmos w=2u l=0.13u
Xinv_0n trim0_b trim0 vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_0p trim0_b trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xinv_1n trim1_b trim1 vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_1p trim1_b trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xinv_2n trim2_b trim2 vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_2p trim2_b trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tia_cs_network

.subckt tia_cs_feedback in out low range_l trim0_b trim1_b trim2_b vss

* RANGE H BANK
* The shunts are 4, 2 and 1 units of one size in each range, so that the LSB steps keep their ratio.
Xr_h in out vss rppd w=2u l=19.93u                  ; 2.62 kohm, R2 2.36 kohm at code 3
Xs_h0 in trim0_b h0 vss sg13_lv_nmos w=40u l=0.2u ng=4      ; 100 ohm at ss_cold, 0.5% of the MSB shunt
Xr_h0_1 h0 h0_1 vss rppd w=0.5u l=37.4u             ; 76.5 kohm, one LSB
Xr_h0_2 h0_1 h0_2 vss rppd w=0.5u l=37.4u
Xr_h0_3 h0_2 h0_3 vss rppd w=0.5u l=37.4u
Xr_h0_4 h0_3 out vss rppd w=0.5u l=37.4u
Xs_h1 in trim1_b h1 vss sg13_lv_nmos w=40u l=0.2u ng=4
Xr_h1_1 h1 h1_1 vss rppd w=0.5u l=37.4u
Xr_h1_2 h1_1 out vss rppd w=0.5u l=37.4u
Xs_h2 in trim2_b h2 vss sg13_lv_nmos w=40u l=0.2u ng=4
Xr_h2_1 h2 out vss rppd w=0.5u l=37.4u

* RANGE L BANK
Xs_l in range_l low vss sg13_lv_nmos w=200u l=0.2u ng=20     ; 13 ohm at tt, 0.2% of the range L branch
Xr_l low out vss rppd w=2u l=43.81u                ; 5.7 kohm, R2 1.62 kohm at code 3
Xs_l0 low trim0_b l0 vss sg13_lv_nmos w=40u l=0.2u ng=4
Xr_l0_1 l0 l0_1 vss rppd w=0.5u l=81.3u
Xr_l0_2 l0_1 l0_2 vss rppd w=0.5u l=81.3u
Xr_l0_3 l0_2 l0_3 vss rppd w=0.5u l=81.3u
Xr_l0_4 l0_3 out vss rppd w=0.5u l=81.3u
Xs_l1 low trim1_b l1 vss sg13_lv_nmos w=40u l=0.2u ng=4
Xr_l1_1 l1 l1_1 vss rppd w=0.5u l=81.3u
Xr_l1_2 l1_1 out vss rppd w=0.5u l=81.3u
Xs_l2 low trim2_b l2 vss sg13_lv_nmos w=40u l=0.2u ng=4
Xr_l2_1 l2 out vss rppd w=0.5u l=81.3u

.ends tia_cs_feedback
