.include lnta_cs_unit.spice

.subckt lnta_cs gn gp cs_rf ib_cs vdd vss

* CS UNITS
Xunit1 cs_rf gn gp vdd vss lnta_cs_unit
Xunit2 cs_rf gn gp vdd vss lnta_cs_unit
Xunit3 cs_rf gn gp vdd vss lnta_cs_unit
Xunit4 cs_rf gn gp vdd vss lnta_cs_unit

* NMOS GATE BIAS
XMrep ib_cs ib_cs vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2     ; 1:60 of the unit NMOS, holds gm_cs with the narrow PMOS
XRgn ib_cs gn vss rppd w=0.5u l=194u                           ; 100 kohm, keeps replica and resistor noise off gn

* PMOS GATE SELF-BIAS
XRgp cs_rf gp vss rppd w=0.5u l=97u                            ; 50 kohm, diode-connected at DC only
.ends lnta_cs
