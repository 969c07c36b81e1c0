.subckt bias iref ib_cg ib_cs ib_off ib_tcg ib_tcs vcm vdd vss

* Every mirror leg is a self-cascode pair with a shared gate: a long lower device
* and a wide upper one. Plain L = 2u legs were 8% off at tt from the Vds mismatch
* between diode and output, and a true cascode leaves no room at 1.14 V.

* NMOS MIRROR
* Lower finger 4u/2u at 10 uA (gm/Id near 10), upper finger 16u/1u.
Xn_ref_cas iref iref n_ref vss sg13_lv_nmos w=160u l=1u ng=10      ; 100 uA reference diode
Xn_ref n_ref iref vss vss sg13_lv_nmos w=40u l=2u ng=10
Xn_tcg_cas ib_tcg iref n_tcg vss sg13_lv_nmos w=80u l=1u ng=5      ; 50 uA OTA tail, tia_cg
Xn_tcg n_tcg iref vss vss sg13_lv_nmos w=20u l=2u ng=5
Xn_tcs_cas ib_tcs iref n_tcs vss sg13_lv_nmos w=80u l=1u ng=5      ; 50 uA OTA tail, tia_cs
Xn_tcs n_tcs iref vss vss sg13_lv_nmos w=20u l=2u ng=5
Xn_pref_cas pgate iref n_pref vss sg13_lv_nmos w=64u l=1u ng=4     ; 40 uA into the PMOS diode
Xn_pref n_pref iref vss vss sg13_lv_nmos w=16u l=2u ng=4
Xc_ngate iref vss cap_cmim w=36.5u l=36.5u                         ; 2 pF, filters reference noise above 80 MHz

* PMOS MIRROR
* Lower finger 8u/2u at 5 uA keeps Vsg near 0.57 V at ss_cold, upper finger 16u/0.5u.
Xp_ref_cas pgate pgate p_ref vdd sg13_lv_pmos w=128u l=0.5u ng=8   ; 40 uA diode
Xp_ref p_ref pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=8
Xp_cg_cas ib_cg pgate p_cg vdd sg13_lv_pmos w=160u l=0.5u ng=10    ; 50 uA into the CG gate replica
Xp_cg p_cg pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=10
Xp_cs_cas ib_cs pgate p_cs vdd sg13_lv_pmos w=224u l=0.5u ng=14    ; 70 uA into the CS gate replica, 28 uA more from rhigh below
Xp_cs p_cs pgate vdd vdd sg13_lv_pmos w=112u l=2u ng=14
Xp_off_cas off_d pgate p_off vdd sg13_lv_pmos w=32u l=0.5u ng=2    ; 10 uA into the offset diode
Xp_off p_off pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2
Xc_pgate pgate vdd cap_cmim w=36.5u l=36.5u                        ; 2 pF, filters mirror noise above 25 MHz

* CS CURRENT THAT RISES WITH TEMPERATURE
* About 28 uA of the CS replica current is the gate-voltage difference between the reference
* diode and a copy at a fourteenth of its current density, across rhigh. The difference stays
* near 150 mV over the corners while rhigh falls 2300 ppm/K, so this share holds gm_cs at ss_hot.
* It is referred to iref and vss alone, because a resistor from vdd moved the CS current 17%
* over the supply range.
Xn_rise_cas g_rise iref n_rise vss sg13_lv_nmos w=640u l=1u ng=40  ; reference fingers at 0.7 uA each
Xn_rise n_rise iref s_rise vss sg13_lv_nmos w=160u l=2u ng=40
Xr_rise s_rise vss vss rhigh w=2u l=7.6u                           ; 5.4 kohm, 28 uA at tt
Xp_rise_ref_cas g_rise g_rise p_rise_ref vdd sg13_lv_pmos w=96u l=0.5u ng=6  ; diode of the rhigh leg
Xp_rise_ref p_rise_ref g_rise vdd vdd sg13_lv_pmos w=48u l=2u ng=6
Xp_rise_cas ib_cs g_rise p_rise vdd sg13_lv_pmos w=96u l=0.5u ng=6 ; rhigh share into the CS gate replica
Xp_rise p_rise g_rise vdd vdd sg13_lv_pmos w=48u l=2u ng=6
Xc_rise g_rise vdd cap_cmim w=36.5u l=36.5u                        ; 2 pF, filters the leg

* PMOS CG GATE OFFSET
* The sink copies its own diode at a quarter of the mirror's finger current. That lowers the
* self-cascode's compliance to about 0.18 V, under vbp, which is near 0.27 V at the ss corners
* and 1.14 V. A copy of the 10 uA reference fingers kept only 31 mV of margin there.
Xn_off_d_cas off_d off_d n_off_d vss sg13_lv_nmos w=64u l=1u ng=4  ; 10 uA diode, 2.5 uA a finger
Xn_off_d n_off_d off_d vss vss sg13_lv_nmos w=16u l=2u ng=4
Xn_off_cas ib_off off_d n_off vss sg13_lv_nmos w=64u l=1u ng=4     ; 10 uA through Rfp
Xn_off n_off off_d vss vss sg13_lv_nmos w=16u l=2u ng=4

* COMMON-MODE REFERENCE
* A 3/8 divider of equal units, so vcm follows vdd alone (0.428 V at 1.14 V, 0.473 V at 1.26 V).
Xr_top1 vdd vcm_t1 vss rppd w=0.5u l=20u                           ; 10.4 kohm unit, 14 uA in all
Xr_top2 vcm_t1 vcm_t2 vss rppd w=0.5u l=20u
Xr_top3 vcm_t2 vcm_t3 vss rppd w=0.5u l=20u
Xr_top4 vcm_t3 vcm_t4 vss rppd w=0.5u l=20u
Xr_top5 vcm_t4 vcm vss rppd w=0.5u l=20u
Xr_bot1 vcm vcm_b1 vss rppd w=0.5u l=20u
Xr_bot2 vcm_b1 vcm_b2 vss rppd w=0.5u l=20u
Xr_bot3 vcm_b2 vss vss rppd w=0.5u l=20u
Xc_vcm vcm vss cap_cmim w=36.5u l=36.5u                            ; 2 pF, holds vcm against CMFB gate kickback

.ends bias
