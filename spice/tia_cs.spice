* golnt CS-path TIA

.subckt tia_cs inp inn outp outn range_h trim0 trim1 trim2 vcm ib vdd vss
Xota inn inp outp outn outp outn vcm ib vdd vss tia_cs_ota
Xnet inp inn outp outn range_h trim0 trim1 trim2 vdd vss tia_cs_network
.ends tia_cs

* OTA SIZES
* The stability bench instantiates this cell too, with its loops broken.
.subckt tia_cs_ota inp inn outp outn sense_p sense_n vcm ib vdd vss
Xota inp inn outp outn sense_p sense_n vcm ib vdd vss ota ntail=88 npair=176 nout=24 cside=70u lzero=2u   ; 2.2 mA tail
.ends tia_cs_ota
