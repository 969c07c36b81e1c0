* golnt CS-path TIA OTA, fully differential two-stage Miller

* The core outputs and the sense inputs are separate ports, joined by the TIA,
* so that the stability bench can break both the differential and the
* common-mode loop between them.
* Unit current is 25 uA for every 10u PMOS finger at L = 0.5u.
.subckt tia_cs_ota inp inn outp outn sense_p sense_n vcm ib vdd vss

* BIAS
Xp_ib ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2                       ; 50 uA from the bias block

* INPUT STAGE
* The pair sits in its own well tied to the tail to save headroom at 1.14 V.
Xp_tail tail ib vdd vdd sg13_lv_pmos w=880u l=0.5u ng=88             ; 2.2 mA, Vsd near 0.3 V at tt
Xp_in_p x1p inp tail tail sg13_lv_pmos w=1760u l=0.2u ng=176         ; gm/Id near 18 at ss_hot with npair = 2 ntail
Xp_in_n x1n inn tail tail sg13_lv_pmos w=1760u l=0.2u ng=176
* The loads run at gm/Id near 10 (half-width fingers) to keep their noise
* below that of the pair. The whole load follows the CMFB. With a fixed
* share the loop can rest near 0.75 V, where the starved pair cannot lift x1
* above that share.
Xn_cm_p x1p ncm vss vss sg13_lv_nmos w=110u l=0.3u ng=44             ; ntail/4 times the ncm diode, short for a fast ncm node
Xn_cm_n x1n ncm vss vss sg13_lv_nmos w=110u l=0.3u ng=44

* OUTPUT STAGE
Xp_out_p outp ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24            ; 24 units of 25 uA
Xp_out_n outn ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24
Xn_out_p outp x1p vss vss sg13_lv_nmos w=48u l=0.2u ng=12        ; Vgs near 0.49 V keeps the pair and loads saturated
Xn_out_n outn x1n vss vss sg13_lv_nmos w=48u l=0.2u ng=12

* MILLER COMPENSATION
Xrz_p x1p zp vss rppd w=2u l=3u                     ; near 450 ohm, puts the zero in the left half plane against the drawn pair drain capacitance
Xrz_n x1n zn vss rppd w=2u l=3u
Xcc_p zp outp cap_cmim w=70u l=70u
Xcc_n zn outn cap_cmim w=70u l=70u

* CMFB
Xp_ctail ctail ib vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4    ; 100 uA keeps the ncm pole near 100 MHz
Xr_csense csense ctail vss rppd w=1u l=7.6u          ; 2 kohm degeneration sets the CM loop gain
Xr_cref cref ctail vss rppd w=1u l=7.6u
Xp_csense ncm cm csense csense sg13_lv_pmos w=40u l=0.2u ng=4
Xp_cref nref vcm cref cref sg13_lv_pmos w=40u l=0.2u ng=4
Xn_csense ncm ncm vss vss sg13_lv_nmos w=5u l=0.3u ng=2
Xn_cref nref nref vss vss sg13_lv_nmos w=5u l=0.3u ng=2

* COMMON-MODE SENSE
Xrs_p sense_p cm vss rppd w=0.5u l=38u              ; 20 kohm, light against the 2 kohm summing load
Xrs_n sense_n cm vss rppd w=0.5u l=38u
Xcs_p sense_p cm cap_cmim w=11.5u l=11.5u           ; 0.2 pF, bypasses the sense resistors at high frequency
Xcs_n sense_n cm cap_cmim w=11.5u l=11.5u

* LATCH RELEASE
* AC-coupled inputs let the loop rest with inputs and outputs at vdd, where the
* pair is off and the CMFB can only remove current. A high-threshold inverter on
* the sensed common mode then turns on PMOS pull-downs at the inputs. They stop
* near |Vtp| and are held hard off while the common mode is below about 0.7 V.
Xn_det stuck_b cm vss vss sg13_lv_nmos w=0.5u l=4u ng=1       ; long, so the threshold sits high and the idle current is small
Xp_det stuck_b cm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xp_rel_p vss stuck_b inp vdd sg13_lv_pmos w=40u l=0.13u ng=8
Xp_rel_n vss stuck_b inn vdd sg13_lv_pmos w=40u l=0.13u ng=8

.ends tia_cs_ota
