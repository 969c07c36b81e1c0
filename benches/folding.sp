golnt mixer folding with the LO running, TIA inputs held at their DC

.include spice/golnt.spice
* Written by golnt.folding for one LO: lo_ghz, settle_periods, fold_periods,
* the seeded noise sources noise_cg and noise_cs and their density unit_density.
.include build/folding/noise.sp

.param hold_cg=0 hold_cs=0 noise_cg_gain=0 noise_cs_gain=0
.param f_lo={lo_ghz*1g}

* TIMING FOR THE CONTROL PART
* Parameters do not reach the control language, so these sources carry them.
Vlo_freq lo_freq 0 {f_lo}
Vsettle settle 0 {settle_periods}
Vfold fold 0 {fold_periods}

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vrange range_h 0 {vdd}
Iref 0 iref 100u

* BIAS, OTA TAILS LOADED
Xbias iref ib_cg ib_cs ib_off ib_tcg ib_tcs vcm vdd 0 bias
Rtcg vdd ib_tcg 10k
Rtcs vdd ib_tcs 10k

* RF PORT
Rsrc rf_block 0 50
Cblock rf_block rf_in 100p

* LNTA CORE
Xcore rf_in cg_rf cs_rf ib_cg ib_cs ib_off range_h vdd 0 lnta_core

* LO
* The dc values hold lo_p on for the operating point and the static analyses.
Vlo_p lo_p_src 0 dc {vdd} pulse(0 {vdd} 0 37.5p 37.5p {0.5/f_lo-37.5p} {1/f_lo})
Vlo_n lo_n_src 0 dc 0 pulse({vdd} 0 0 37.5p 37.5p {0.5/f_lo-37.5p} {1/f_lo})
Rlo_p lo_p_src lo_p 25
Rlo_n lo_n_src lo_n 25

* MIXERS
Xmix_cg cg_rf cg_sw lo_p lo_n cg_ip cg_in 0 mixer_cg
Xmix_cs cs_rf cs_sw lo_p lo_n cs_ip cs_in 0 mixer_cs

* TIA INPUTS HELD AT THE COMMON MODE
Vcg_p cg_ip 0 {0.375*vdd+hold_cg}
Vcg_n cg_in 0 {0.375*vdd-hold_cg}
Vcs_p cs_ip 0 {0.375*vdd+hold_cs}
Vcs_n cs_in 0 {0.375*vdd-hold_cs}
Hout_cg out_cg 0 Vcg_p 1
Hout_cs out_cs 0 Vcs_p 1

* TEST AND NOISE CURRENTS
Itest_cg 0 cg_sw dc 0 ac 0
Itest_cs 0 cs_sw dc 0 ac 0
Iinj_cg 0 cg_rf dc 0 ac 0
Iinj_cs 0 cs_rf dc 0 ac 0
Gnoise_cg 0 cg_rf noise_cg 0 {noise_cg_gain}
Gnoise_cs 0 cs_rf noise_cs 0 {noise_cs_gain}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* OPERATING POINT, LO HELD
op
let lo = v(lo_freq)
set f_lo = "$&lo"
let value = 0.5*lo
set f_start = "$&value"
let value = 16*lo
set f_stop = "$&value"
let value = 15*lo
set f_last = "$&value"
let value = 1/(128*lo)
set t_step = "$&value"
let value = 90/lo
set t_shunt = "$&value"
let value = 30/lo
set t_shunt_from = "$&value"
let value = (v(settle) + v(fold))/lo
set t_noise = "$&value"
let value = v(settle)/lo
set t_noise_from = "$&value"
let value = v(unit_density)
set unit_density = "$&value"
echo "folding_lo_hz $f_lo"
echo "folding_periods $&v(settle) $&v(fold)"

* ON-SWITCH RESISTANCE
let ron_cg = 1/@n.xmix_cg.xsw_p.nsg13_lv_nmos[gds]
let ron_cs = 1/@n.xmix_cs.xsw_p.nsg13_lv_nmos[gds]
wrdata folding_ron.dat ron_cg ron_cs

* PATH TRANSFERS, LO HELD
alter @iinj_cg[acmag] = 1
ac lin 125 $f_start $f_stop
wrdata folding_transfer_cg.dat i(vcg_p)
noise v(out_cg) iinj_cg lin 1 $f_lo $f_lo
let size = inoise_spectrum
set size_cg = "$&size"
alter @iinj_cg[acmag] = 0
alter @iinj_cs[acmag] = 1
ac lin 125 $f_start $f_stop
wrdata folding_transfer_cs.dat i(vcs_p)
noise v(out_cs) iinj_cs lin 1 $f_lo $f_lo
let size = inoise_spectrum
set size_cs = "$&size"
echo "noise_size cg $size_cg"
echo "noise_size cs $size_cs"
alter @iinj_cs[acmag] = 0

* MIXER NODE, BOTH SWITCHES OFF
alter vlo_p dc = 0
alter @itest_cg[acmag] = 1
ac lin 8 $f_lo $f_last
wrdata folding_node_cg.dat v(cg_sw)
alter @itest_cg[acmag] = 0
alter @itest_cs[acmag] = 1
ac lin 8 $f_lo $f_last
wrdata folding_node_cs.dat v(cs_sw)
alter @itest_cs[acmag] = 0

* SHUNT TRANSIENTS, NO NOISE
* One path is offset at a time, as its own TIA noise drives it, because the
* 36 fF between the two mixer nodes would carry an in-phase drive of the other
* path into the measured shunt. Each offset is applied both ways, because the
* settling core draws a common current through both switches that would skew
* a single run.
alterparam hold_cg = 10m
reset
save i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
tran $t_step $t_shunt $t_shunt_from $t_step
linearize i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
wrdata folding_shunt_cg_plus.dat i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
destroy all
alterparam hold_cg = -10m
reset
save i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
tran $t_step $t_shunt $t_shunt_from $t_step
linearize i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
wrdata folding_shunt_cg_minus.dat i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
destroy all
alterparam hold_cg = 0
alterparam hold_cs = 10m
reset
save i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
tran $t_step $t_shunt $t_shunt_from $t_step
linearize i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
wrdata folding_shunt_cs_plus.dat i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
destroy all
alterparam hold_cs = -10m
reset
save i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
tran $t_step $t_shunt $t_shunt_from $t_step
linearize i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
wrdata folding_shunt_cs_minus.dat i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
destroy all

* NOISE TRANSIENT, NO OFFSET
* Each injected density is 100 times the circuit's own noise at the mixer
* input, so that the numerical noise of the transient stays far below it.
let gain = sqrt(100*$size_cg*$size_cg/$unit_density)
set gain_cg = "$&gain"
let gain = sqrt(100*$size_cs*$size_cs/$unit_density)
set gain_cs = "$&gain"
echo "noise_gain cg $gain_cg"
echo "noise_gain cs $gain_cs"
alterparam noise_cg_gain = $gain_cg
alterparam noise_cs_gain = $gain_cs
alterparam hold_cs = 0
reset
save i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
tran $t_step $t_noise $t_noise_from $t_step
linearize i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
wrdata folding_noise.dat i(vcg_p) i(vcg_n) i(vcs_p) i(vcs_n)
.endc

.end
