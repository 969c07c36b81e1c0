.subckt lnta_core rf_in cg_rf cs_rf ib_cg ib_cs range_h vdd vss

* STAGES
Xcg rf_in cg_rf ib_cg vdd vss lnta_cg
Xbank rf_in gn gp range_h vdd vss coupling_bank
Xcs gn gp cs_rf ib_cs vdd vss lnta_cs

* WIRE LOADS
Xwire_rf rf_in vss cparasitic c=40f                            ; trunk to the CG sources and the bank
Xwire_cg cg_rf vss cparasitic c=30f
Xwire_cs cs_rf vss cparasitic c=30f
Xwire_gn gn vss cparasitic c=20f
Xwire_gp gp vss cparasitic c=20f
.ends lnta_core
