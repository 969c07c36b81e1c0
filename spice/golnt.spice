* golnt top level

.include mixer_cg.spice
.include mixer_cs.spice
.include tia_cg_ota.spice
.include tia_cs_ota.spice
.include tia_cg_network.spice
.include tia_cg.spice
.include tia_cs_network.spice
.include tia_cs.spice
.include sum_network.spice
.include bias.spice

.subckt golnt rf_in lo_p lo_n iref range_h trim0 trim1 trim2 bb_p bb_n vdd vss

* LNTA
Xcore rf_in cg_rf cs_rf ib_cg ib_cs ib_off range_h vdd vss lnta_core

* MIXERS
Xmix_cg cg_rf cg_sw lo_p lo_n cg_ip cg_in vss mixer_cg
Xmix_cs cs_rf cs_sw lo_p lo_n cs_ip cs_in vss mixer_cs

* TIAS
Xtia_cg cg_ip cg_in cg_op cg_on range_h vcm ib_tcg vdd vss tia_cg
Xtia_cs cs_ip cs_in cs_op cs_on range_h trim0 trim1 trim2 vcm ib_tcs vdd vss tia_cs

* OUTPUT
Xsum cg_op cg_on cs_op cs_on bb_p bb_n vss sum_network

* BIAS
Xbias iref ib_cg ib_cs ib_off ib_tcg ib_tcs vcm vdd vss bias

.ends golnt
