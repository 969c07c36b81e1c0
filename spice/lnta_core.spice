.include lnta_cg.spice
.include coupling_bank.spice
.include lnta_cs.spice

.subckt lnta_core rf_in cg_rf cs_rf ib_cg ib_cs vbp range_h vdd vss

* STAGES
Xcg rf_in cg_rf ib_cg vbn vbp xp vdd vss lnta_cg
Xbank rf_in gn gp range_h bank vdd vss coupling_bank
Xcs gn gp cs_rf ib_cs vdd vss lnta_cs
.ends lnta_core
