golnt CS stage current and gm against the supply, schematic

* The bias and the CS stage come from their own files, so device probes reach
* the units. The CS gates see the bank only through its capacitors at DC, and
* the CG stage takes ib_cg as in the core.
.include spice/bias.spice
.include spice/lnta_cg.spice
.include spice/lnta_cs.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vcs vdd vdd_cs 0
Iref 0 iref 100u

* BIAS AND LOADS
Xbias iref ib_cg ib_cs vbp ib_tcg ib_tcs vcm vdd 0 bias
Rtcg vdd ib_tcg 10k
Rtcs vdd ib_tcs 10k
Xcg rf_in cg_rf ib_cg vbn vbp xp vdd 0 lnta_cg
Rsrc rf_in 0 1meg

* CS STAGE
Xcs gn gp cs_rf ib_cs vdd_cs 0 lnta_cs

.control
set numdgt=6
op
let cs_current_ma = 1e3*i(Vcs)
let cs_gm_unit_ms = 1e3*(@n.xcs.xunit1.xmn.nsg13_lv_nmos[gm] + @n.xcs.xunit1.xmp.nsg13_lv_pmos[gm])
let cs_rf_v = v(cs_rf)
echo "cs_current_ma = $&cs_current_ma"
echo "cs_gm_unit_ms = $&cs_gm_unit_ms"
echo "cs_rf_v = $&cs_rf_v"
.endc

.end
