* The model command includes this netlist after the kit header and the cell
* netlist, which alone defines lnta_core, mixer_cg and mixer_cs, and the trim code.
.include spice/tia_cg.spice
.include spice/tia_cs.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vrange range_h 0 {vdd}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd*floor(code/4)}
Iref 0 iref 100u
Xbias iref ib_cg ib_cs ib_off ib_tcg ib_tcs vcm vdd 0 bias

* RF PORT
Vs src 0 dc 0 ac 1
Rs src port 50
Cblock port rf_in 100p

* LNTA CORE
Xcore rf_in cg_rf cs_rf ib_cg ib_cs ib_off range_h vdd 0 lnta_core
Itest_cg 0 cg_rf dc 0 ac 0
Itest_cs 0 cs_rf dc 0 ac 0

* MIXERS, ONE SWITCH HELD ON
Vlo_p lo_p 0 {vdd}
Vlo_n lo_n 0 0
Vsense_cg cg_rf cg_mix 0
Vsense_cs cs_rf cs_mix 0
Xmix_cg cg_mix cg_sw lo_p lo_n cg_bp cg_bn 0 mixer_cg
Xmix_cs cs_mix cs_sw lo_p lo_n cs_bp cs_bn 0 mixer_cs
Vswitch_cg cg_bp cg_ip 0
Vswitch_cs cs_bp cs_ip 0
Vreturn_cg cg_bn cg_in 0
Vreturn_cs cs_bn cs_in 0
Itest_cg_sw 0 cg_sw dc 0 ac 0
Itest_cs_sw 0 cs_sw dc 0 ac 0

* TIAS, SUMMING NETWORK AND LOAD
Xtia_cg cg_ip cg_in cg_op cg_on range_h vcm ib_tcg vdd 0 tia_cg
Xtia_cs cs_ip cs_in cs_op cs_on range_h trim0 trim1 trim2 vcm ib_tcs vdd 0 tia_cs
Xsum cg_op cg_on cs_op cs_on bb_p bb_n 0 sum_network
Rload bb_p bb_n 10k
Cload bb_p bb_n 1p
Iinj_cg_p 0 cg_ip dc 0 ac 0
Iinj_cg_n cg_in 0 dc 0 ac 0
Iinj_cs_p 0 cs_ip dc 0 ac 0
Iinj_cs_n cs_in 0 dc 0 ac 0

* DC DRIVES
* Each driven node hangs on 1 Tohm until the control part has read the
* operating point, sets the offsets to it and drops the resistors to 1 mohm.
* xp follows rf_in as Cxp makes it do at RF, and gp follows gn in the ratio
* of their swings at the LO, set in Vratio_gp.
Vsweep sweep 0 dc 0
Voff_rf off_rf 0 dc 0
Voff_xp off_xp 0 dc 0
Voff_gn off_gn 0 dc 0
Voff_gp off_gp 0 dc 0
Voff_cg off_cg 0 dc 0
Voff_cs off_cs 0 dc 0
Vratio_gp ratio_gp 0 dc 1
Bdrive_rf drive_rf 0 v = v(off_rf) + v(sweep)
Bdrive_xp drive_xp 0 v = v(off_xp) + v(sweep)
Bdrive_gn drive_gn 0 v = v(off_gn) + v(sweep)
Bdrive_gp drive_gp 0 v = v(off_gp) + v(ratio_gp) * v(sweep)
Vin_rf drive_rf hold_rf 0
Vin_xp drive_xp hold_xp 0
Vin_gn drive_gn hold_gn 0
Vin_gp drive_gp hold_gp 0
Vout_cg off_cg hold_cg 0
Vout_cs off_cs hold_cs 0
Rhold_rf hold_rf rf_in 1e12
Rhold_xp hold_xp xcore.xp 1e12
Rhold_gn hold_gn xcore.gn 1e12
Rhold_gp hold_gp xcore.gp 1e12
Rhold_cg hold_cg cg_rf 1e12
Rhold_cs hold_cs cs_rf 1e12

* TIA INPUT CURRENT FOR THE SWING LIMIT
Itia_cg cg_in cg_ip dc 0
Itia_cs cs_in cs_ip dc 0

* TIA TWO-TONE CURRENTS
* The fit sets each amplitude and frequency before its transient, and sets
* Rsource to the resistance that the running mixer shows each TIA at the IF.
Rsource_cg cg_ip cg_in 1e12
Rsource_cs cs_ip cs_in 1e12
Itone_cg_1 cg_in cg_ip dc 0 sin(0 0 10meg)
Itone_cg_2 cg_in cg_ip dc 0 sin(0 0 11meg)
Itone_cs_1 cs_in cs_ip dc 0 sin(0 0 10meg)
Itone_cs_2 cs_in cs_ip dc 0 sin(0 0 11meg)
