.subckt lnta_core rf_in cg_rf cs_rf ib_cg ib_cs range_h vdd vss

* STAGES
Xcg rf_in cg_rf ib_cg vdd vss lnta_cg
Xbank rf_in gn gp range_h vdd vss coupling_bank
Xcs gn gp cs_rf ib_cs vdd vss lnta_cs

* WIRE LOADS
* From the extraction of the drawn core. Those on gn and gp hold the bank bottom plates, about
* 6 fF a pF, which the PDK capacitor model leaves out.
Xwire_rf rf_in vss cparasitic c=34f                            ; trunk to the CG sources and the bank
Xwire_cg cg_rf vss cparasitic c=30f
Xwire_cs cs_rf vss cparasitic c=30f
Xwire_gn gn vss cparasitic c=90f
Xwire_gp gp vss cparasitic c=101f
.ends lnta_core
