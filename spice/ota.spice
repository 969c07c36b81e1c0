* golnt fully differential two-stage Miller OTA

* The core outputs and the sense inputs are separate ports, joined by each
* TIA, so that the stability bench can break both the differential and the
* common-mode loop between them.
.subckt ota inp inn outp outn sense_p sense_n vcm ib vdd vss ntail=80 npair=80 nout=24 cside=70u lzero=2u
Xcore inp inn outp outn cm vcm ib vdd vss ota_core ntail={ntail} npair={npair} nout={nout} cside={cside} lzero={lzero}
Xsense sense_p sense_n cm vss ota_sense
.ends ota

.subckt ota_sense outp outn cm vss
Xrs_p outp cm vss rppd w=0.5u l=38u                ; 20 kohm, light against the 2 kohm summing load
Xrs_n outn cm vss rppd w=0.5u l=38u
Xcs_p outp cm cap_cmim w=11.5u l=11.5u             ; 0.2 pF, bypasses the sense resistors at high frequency
Xcs_n outn cm cap_cmim w=11.5u l=11.5u
.ends ota_sense

* Unit current is 25 uA for every 10u PMOS finger at L = 0.5u.
.subckt ota_core inp inn outp outn cm vcm ib vdd vss ntail=80 npair=80 nout=24 cside=70u lzero=2u

* BIAS
Xp_ib ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2                          ; 50 uA from the bias block

* INPUT STAGE
* The pair sits in its own well tied to the tail to save headroom at 1.14 V.
Xp_tail tail ib vdd vdd sg13_lv_pmos w={ntail*10u} l=0.5u ng={ntail}            ; Vsd near 0.3 V at tt
Xp_in_p x1p inp tail tail sg13_lv_pmos w={npair*10u} l=0.2u ng={npair}   ; gm/Id near 18 at ss_hot with npair = 2 ntail
Xp_in_n x1n inn tail tail sg13_lv_pmos w={npair*10u} l=0.2u ng={npair}
* The loads run at gm/Id near 10 (half-width fingers) to keep their noise
* below that of the pair. The whole load follows the CMFB. With a fixed
* share the loop can rest near 0.75 V, where the starved pair cannot lift x1
* above that share.
Xn_cm_p x1p ncm vss vss sg13_lv_nmos w={ntail*1.25u} l=0.3u ng={ntail/2}    ; ntail/4 times the ncm diode, short for a fast ncm node
Xn_cm_n x1n ncm vss vss sg13_lv_nmos w={ntail*1.25u} l=0.3u ng={ntail/2}

* OUTPUT STAGE
Xp_out_p outp ib vdd vdd sg13_lv_pmos w={nout*10u} l=0.5u ng={nout}         ; nout units of 25 uA
Xp_out_n outn ib vdd vdd sg13_lv_pmos w={nout*10u} l=0.5u ng={nout}
Xn_out_p outp x1p vss vss sg13_lv_nmos w={nout*2u} l=0.2u ng={nout/2}       ; Vgs near 0.49 V keeps the pair and loads saturated
Xn_out_n outn x1n vss vss sg13_lv_nmos w={nout*2u} l=0.2u ng={nout/2}

* MILLER COMPENSATION
Xrz_p x1p zp vss rppd w=2u l={lzero}                     ; near 300 ohm, about 2/gm2
Xrz_n x1n zn vss rppd w=2u l={lzero}
Xcc_p zp outp cap_cmim w={cside} l={cside}
Xcc_n zn outn cap_cmim w={cside} l={cside}

* CMFB
Xp_ctail ctail ib vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4    ; 100 uA keeps the ncm pole near 100 MHz
Xr_csense csense ctail vss rppd w=1u l=7.6u          ; 2 kohm degeneration sets the CM loop gain
Xr_cref cref ctail vss rppd w=1u l=7.6u
Xp_csense ncm cm csense csense sg13_lv_pmos w=40u l=0.2u ng=4
Xp_cref nref vcm cref cref sg13_lv_pmos w=40u l=0.2u ng=4
Xn_csense ncm ncm vss vss sg13_lv_nmos w=5u l=0.3u ng=2
Xn_cref nref nref vss vss sg13_lv_nmos w=5u l=0.3u ng=2

* LATCH RELEASE
* AC-coupled inputs let the loop rest with inputs and outputs at vdd, where the
* pair is off and the CMFB can only remove current. A high-threshold inverter on
* the sensed common mode then turns on PMOS pull-downs at the inputs. They stop
* near |Vtp| and are held hard off while the common mode is below about 0.7 V.
Xn_det stuck_b cm vss vss sg13_lv_nmos w=0.5u l=4u ng=1       ; long, so the threshold sits high and the idle current is small
Xp_det stuck_b cm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xp_rel_p vss stuck_b inp vdd sg13_lv_pmos w=40u l=0.13u ng=8
Xp_rel_n vss stuck_b inn vdd sg13_lv_pmos w=40u l=0.13u ng=8

.ends ota_core
