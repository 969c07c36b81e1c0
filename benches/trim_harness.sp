* The trim command includes this netlist after the kit header and the cell
* netlist, which alone defines lnta_core, mixer_cg and mixer_cs.
.include spice/tia_cg.spice
.include spice/tia_cs.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vrange range_h 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0

* RF HARNESS BIAS
Iref_rf vdd iref_rf 100u
Xbias_rf iref_rf ib_cg_rf ib_cs_rf ib_off_rf ib_tcg_rf ib_tcs_rf vcm_rf vdd 0 bias
Rtcg_rf vdd ib_tcg_rf 10k
Rtcs_rf vdd ib_tcs_rf 10k

* RF PORT
Vs src 0 dc 0 ac 1
Rs src port 50 noisy=0
Cblock port rf_in 1u

* LNTA CORE
* Icancel sits where the channel noise of both CG devices enters at RF, from
* cg_rf to rf_in (the PMOS source is bypassed to rf_in by Cxp).
Xcore rf_in cg_rf cs_rf ib_cg_rf ib_cs_rf ib_off_rf range_h vdd 0 lnta_core
Icancel cg_rf rf_in dc 0 ac 0

* MIXERS, ONE SWITCH HELD ON
Vlo_p lo_p 0 {vdd}
Vlo_n lo_n 0 0
Xmix_cg cg_rf cg_sw lo_p lo_n cg_p cg_n 0 mixer_cg
Xmix_cs cs_rf cs_sw lo_p lo_n cs_p cs_n 0 mixer_cs
Itest_cg 0 cg_sw dc 0 ac 0
Itest_cs 0 cs_sw dc 0 ac 0

* BASEBAND CAPACITANCE AND PATH SENSING
* 20 pF a side stands for the TIA input at RF. The 1 meg returns only set its DC.
Vsense_cg cg_p cg_load 0
Vsense_cs cs_p cs_load 0
Ccg_p cg_load 0 20p
Ccg_n cg_n 0 20p
Ccs_p cs_load 0 20p
Ccs_n cs_n 0 20p
Rcg_p cg_load vcm_rf 1meg noisy=0
Rcg_n cg_n vcm_rf 1meg noisy=0
Rcs_p cs_load vcm_rf 1meg noisy=0
Rcs_n cs_n vcm_rf 1meg noisy=0
Hout_cg out_cg 0 Vsense_cg 1
Hout_cs out_cs 0 Vsense_cs 1
Hout_sum out_sum 0 poly(2) Vsense_cg Vsense_cs 0 1 1

* BASEBAND HARNESS BIAS
Iref_bb vdd iref_bb 100u
Xbias_bb iref_bb ib_cg_bb ib_cs_bb ib_off_bb ib_tcg_bb ib_tcs_bb vcm_bb vdd 0 bias
Rlcg_bb ib_cg_bb 0 10k
Rlcs_bb ib_cs_bb 0 10k
Rloff_bb vdd ib_off_bb 10k

* CG-PATH SWITCHES AND MIXER-NODE SHUNTS
* Each side is a mixer copy with one switch held on. Rout and Rsc are set per
* LO by the control part. Both are noiseless: the switch noise sampled on the
* mixer-node capacitance is already folded by the RF harness.
Xbmix_cg_p bcg_px bcg_px high 0 bcg_ip bcg_in 0 mixer_cg
Rout_cg_p bcg_px bcg_pr 1k noisy=0
Rsc_cg_p bcg_px bcg_pr 1k noisy=0
Cret_cg_p bcg_pr 0 1u
Xbmix_cg_n bcg_nx bcg_nx 0 high bcg_ip bcg_in 0 mixer_cg
Rout_cg_n bcg_nx bcg_nr 1k noisy=0
Rsc_cg_n bcg_nx bcg_nr 1k noisy=0
Cret_cg_n bcg_nr 0 1u
Iinj_cg_p 0 bcg_ip dc 0 ac 0
Iinj_cg_n bcg_in 0 dc 0 ac 0

* CS-PATH SWITCHES AND MIXER-NODE SHUNTS
Xbmix_cs_p bcs_px bcs_px high 0 bcs_ip bcs_in 0 mixer_cs
Rout_cs_p bcs_px bcs_pr 1k noisy=0
Rsc_cs_p bcs_px bcs_pr 1k noisy=0
Cret_cs_p bcs_pr 0 1u
Xbmix_cs_n bcs_nx bcs_nx 0 high bcs_ip bcs_in 0 mixer_cs
Rout_cs_n bcs_nx bcs_nr 1k noisy=0
Rsc_cs_n bcs_nx bcs_nr 1k noisy=0
Cret_cs_n bcs_nr 0 1u
Iinj_cs_p 0 bcs_ip dc 0 ac 0
Iinj_cs_n bcs_in 0 dc 0 ac 0

* TIAS, SUMMING NETWORK AND LOAD
Xtia_cg bcg_ip bcg_in bcg_op bcg_on range_h vcm_bb ib_tcg_bb vdd 0 tia_cg
Xtia_cs bcs_ip bcs_in bcs_op bcs_on range_h trim0 trim1 trim2 vcm_bb ib_tcs_bb vdd 0 tia_cs
Xsum bcg_op bcg_on bcs_op bcs_on bb_p bb_n 0 sum_network
Rload bb_p bb_n 10k noisy=0
Cload bb_p bb_n 1p

* Every TIA node starts at the common mode, so each operating point finds the working state.
.nodeset v(bcg_ip)={0.375*vdd} v(bcg_in)={0.375*vdd} v(bcg_op)={0.375*vdd} v(bcg_on)={0.375*vdd}
.nodeset v(bcg_px)={0.375*vdd} v(bcg_nx)={0.375*vdd}
.nodeset v(bcs_ip)={0.375*vdd} v(bcs_in)={0.375*vdd} v(bcs_op)={0.375*vdd} v(bcs_on)={0.375*vdd}
.nodeset v(bcs_px)={0.375*vdd} v(bcs_nx)={0.375*vdd}

* NOISE REFERENCE FOR THE BASEBAND RUNS
Vdummy dummy 0 dc 0 ac 1
Rdummy dummy 0 1k noisy=0
