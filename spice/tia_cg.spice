* golnt CG-path TIA

.subckt tia_cg inp inn outp outn range_h vcm ib vdd vss
Xota inn inp outp outn outp outn vcm ib vdd vss tia_cg_ota
Xnet inp inn outp outn range_h vdd vss tia_cg_network
.ends tia_cg

* OTA SIZES
* The stability bench instantiates this cell too, with its loops broken.
.subckt tia_cg_ota inp inn outp outn sense_p sense_n vcm ib vdd vss
Xota inp inn outp outn sense_p sense_n vcm ib vdd vss ota ntail=64 npair=128 nout=24 cside=60u lzero=2u   ; 1.6 mA tail
.ends tia_cg_ota
