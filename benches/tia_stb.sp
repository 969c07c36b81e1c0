* golnt TIA loop gain, differential and common mode, trim codes 0 and 7

.include spice/mixer_cg.spice
.include spice/mixer_cs.spice
.include spice/tia_cg_ota.spice
.include spice/tia_cs_ota.spice
.include spice/tia_cg_network.spice
.include spice/tia_cg.spice
.include spice/tia_cs_network.spice
.include spice/tia_cs.spice
.include spice/sum_network.spice
.include spice/bias.spice

.param trim_high=0

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Vrange range_h 0 {range_h*vdd}
Vtrim0 trim0 0 {trim_high*vdd}
Vtrim1 trim1 0 {trim_high*vdd}
Vtrim2 trim2 0 {trim_high*vdd}

* BIAS
Xbias iref ib_cg ib_cs ib_off ib_tcg ib_tcs vcm vdd 0 bias

* RF PORT
Rsrc rf_block 0 50
Cblock rf_block rf_in 100p

* LNTA CORE
* The core loads the mixers with its own output resistance and capacitance at
* the corner's operating point.
Xcore rf_in cg_rf cs_rf ib_cg ib_cs ib_off range_h vdd 0 lnta_core

* STATIC LO, ONE SWITCH OF EACH MIXER ON
Vlo_p lo_p_src 0 {vdd}
Vlo_n lo_n_src 0 0
Rlo_p lo_p_src lo_p 25
Rlo_n lo_n_src lo_n 25

* MIXERS
Xmix_cg cg_rf cg_sw lo_p lo_n cg_ip cg_in 0 mixer_cg
Xmix_cs cs_rf cs_sw lo_p lo_n cs_ip cs_in 0 mixer_cs

* TIAS, BROKEN AT THE OTA OUTPUTS
Xota_cg cg_in cg_ip cgx_p cgx_n cg_op cg_on vcm ib_tcg vdd 0 tia_cg_ota
Xnet_cg cg_ip cg_in cg_op cg_on range_h vdd 0 tia_cg_network
Vcg_p cg_op cgx_p dc 0 ac 0
Vcg_n cg_on cgx_n dc 0 ac 0
Icg_p 0 cgx_p dc 0 ac 0
Icg_n 0 cgx_n dc 0 ac 0

Xota_cs cs_in cs_ip csx_p csx_n cs_op cs_on vcm ib_tcs vdd 0 tia_cs_ota
Xnet_cs cs_ip cs_in cs_op cs_on range_h trim0 trim1 trim2 vdd 0 tia_cs_network
Vcs_p cs_op csx_p dc 0 ac 0
Vcs_n cs_on csx_n dc 0 ac 0
Ics_p 0 csx_p dc 0 ac 0
Ics_n 0 csx_n dc 0 ac 0

* SUMMING NETWORK AND LOAD
Xsum cg_op cg_on cs_op cs_on bb_p bb_n 0 sum_network
Rload bb_p bb_n 10k
Cload bb_p bb_n 1p

* Each case is a voltage and a current injection (Middlebrook's double injection),
* balanced across the two sides. The post combines them into the loop gain.
.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  if $code = 7
    alterparam trim_high=1
    reset
  end
  op
  wrdata stb_op_{$code}.dat v(cg_op) v(cg_on) v(cs_op) v(cs_on) v(vcm) v(cg_rf) v(cs_rf)
  foreach phase 180 0
    if $phase = 180
      set mode = dm
      set sign = -1
    else
      set mode = cm
      set sign = 1
    end

    alter @vcg_p[acmag] = 0.5
    alter @vcg_n[acmag] = 0.5
    alter @vcg_n[acphase] = $phase
    ac dec 20 1k 10g
    let vx = v(cgx_p) + $sign*v(cgx_n)
    let vy = v(cg_op) + $sign*v(cg_on)
    wrdata stb_cg_{$code}_{$mode}_v.dat vx vy
    alter @vcg_p[acmag] = 0
    alter @vcg_n[acmag] = 0
    alter @icg_p[acmag] = 0.5
    alter @icg_n[acmag] = 0.5
    alter @icg_n[acphase] = $phase
    ac dec 20 1k 10g
    let iy = -(i(vcg_p) + $sign*i(vcg_n))
    wrdata stb_cg_{$code}_{$mode}_i.dat iy
    alter @icg_p[acmag] = 0
    alter @icg_n[acmag] = 0

    alter @vcs_p[acmag] = 0.5
    alter @vcs_n[acmag] = 0.5
    alter @vcs_n[acphase] = $phase
    ac dec 20 1k 10g
    let vx = v(csx_p) + $sign*v(csx_n)
    let vy = v(cs_op) + $sign*v(cs_on)
    wrdata stb_cs_{$code}_{$mode}_v.dat vx vy
    alter @vcs_p[acmag] = 0
    alter @vcs_n[acmag] = 0
    alter @ics_p[acmag] = 0.5
    alter @ics_n[acmag] = 0.5
    alter @ics_n[acphase] = $phase
    ac dec 20 1k 10g
    let iy = -(i(vcs_p) + $sign*i(vcs_n))
    wrdata stb_cs_{$code}_{$mode}_i.dat iy
    alter @ics_p[acmag] = 0
    alter @ics_n[acmag] = 0
  end
end
.endc

.end
