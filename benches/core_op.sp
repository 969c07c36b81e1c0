golnt LNTA core operating point from its schematic

* The drawn core is extracted for capacitance only, so its operating point is
* the schematic's. Device probes work here because the core's blocks come
* from their own files and are never the extracted lnta_core.
.include spice/bias.spice
.include spice/lnta_cg.spice
.include spice/coupling_bank.spice

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vrange range_h 0 {vdd}
Iref 0 iref 100u

* BIAS
Xbias iref ib_cg ib_cs vbp ib_tcg ib_tcs vcm vdd 0 bias
Rtcg vdd ib_tcg 10k
Rtcs vdd ib_tcs 10k
Rcs ib_cs 0 10k

* RF PORT
Rsrc rf_block 0 50
Cblock rf_block rf_in 100p

* CORE BLOCKS
* The CS gates only see the bank through its capacitors, so they are held at ground here.
Xcg rf_in cg_rf ib_cg vbn vbp xp vdd 0 lnta_cg
Xbank rf_in gn gp range_h bank vdd 0 coupling_bank
Rgn gn 0 1meg
Rgp gp 0 1meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let cg_n_vds = @n.xcg.xmn.nsg13_lv_nmos[vds]
let cg_n_vdsat = @n.xcg.xmn.nsg13_lv_nmos[vdss]
let cg_p_vds = abs(@n.xcg.xmp.nsg13_lv_pmos[vds])
let cg_p_vdsat = abs(@n.xcg.xmp.nsg13_lv_pmos[vdss])
let range_switch_gds = @n.xbank.xmsw.nsg13_lv_nmos[gds]
let offset_vds = @n.xbias.xn_off_cas.nsg13_lv_nmos[vds]
let offset_vdsat = @n.xbias.xn_off_cas.nsg13_lv_nmos[vdss]
let offset_v = v(cg_rf) - v(vbp)
wrdata core_op.dat cg_n_vds cg_n_vdsat cg_p_vds cg_p_vdsat range_switch_gds offset_vds offset_vdsat offset_v
.endc

.end
