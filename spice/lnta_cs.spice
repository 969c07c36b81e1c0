.include lnta_cs_unit.spice

.subckt lnta_cs gn gp cs_rf ib_cs vdd vss

* CS UNITS
Xunit1 cs_rf gn gp vdd vss lnta_cs_unit
Xunit2 cs_rf gn gp vdd vss lnta_cs_unit
Xunit3 cs_rf gn gp vdd vss lnta_cs_unit
Xunit4 cs_rf gn gp vdd vss lnta_cs_unit

* NMOS GATE BIAS
XMrep ib_cs ib_cs vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1     ; one unit NMOS finger, 1:60 in all
XRgn ib_cs gn vss rppd w=0.5u l=194u                           ; 100 kohm, keeps replica and resistor noise off gn

* PMOS GATE SELF-BIAS
* The gate sits at 0.65 of cs_rf, which lifts cs_rf for NMOS headroom at ss_hot, where the CS current is highest.
XRgp cs_rf gp vss rppd w=0.5u l=136u                           ; 70 kohm, high against the bank at RF
XRgd gp vss vss rppd w=0.5u l=252u                             ; 130 kohm
.ends lnta_cs
