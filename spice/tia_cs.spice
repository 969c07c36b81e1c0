* golnt CS-path TIA

.subckt tia_cs inp inn outp outn range_h trim0 trim1 trim2 vcm ib vdd vss
Xota inn inp outp outn outp outn vcm ib vdd vss tia_cs_ota
Xnet inp inn outp outn range_h trim0 trim1 trim2 vdd vss tia_cs_network
.ends tia_cs
