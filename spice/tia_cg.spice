* golnt CG-path TIA

.subckt tia_cg inp inn outp outn range_h vcm ib vdd vss
Xota inn inp outp outn outp outn vcm ib vdd vss tia_cg_ota
Xnet inp inn outp outn range_h vdd vss tia_cg_network
.ends tia_cg
