golnt start-up from a supply ramp, a late reference and TIAs stuck at the supply

.include spice/golnt.spice

.param ramp_from=0 ic_level=0 iref_start=100u t_iref=1n

* SUPPLY AND REFERENCE
* The dc values give the operating point, the waveforms the transient.
Vdd vdd 0 dc {vdd} pwl(0 {ramp_from*vdd} 1u {vdd})
Vss vss 0 0
Iref 0 iref dc 100u pulse({iref_start} 100u {t_iref} 10n 10n 1 2)

* RF PORT AND STATIC LO
Rsrc rf_block 0 50
Cblock rf_block rf_in 100p
Rlo_p vdd lo_p 25
Rlo_n lo_n 0 25

* LOAD
Rload bb_p bb_n 10k
Cload bb_p bb_n 1p
Bcm bb_cm 0 v=(v(bb_p)+v(bb_n))/2

* DUT
* Range H and trim code 3 from the supply itself, so the pins ramp with it.
Xdut rf_in lo_p lo_n iref vdd vdd vdd vss bb_p bb_n vdd vss golnt

* TIA STATE
* Zero matches a cold start. The third run raises it to the supply.
.ic v(xdut.cg_ip)={ic_level*vdd} v(xdut.cg_in)={ic_level*vdd} v(xdut.cg_op)={ic_level*vdd} v(xdut.cg_on)={ic_level*vdd}
.ic v(xdut.cs_ip)={ic_level*vdd} v(xdut.cs_in)={ic_level*vdd} v(xdut.cs_op)={ic_level*vdd} v(xdut.cs_on)={ic_level*vdd}

.control
set nodes = ( bb_cm xdut.ib_off xdut.xcore.gp xdut.xcore.vbn xdut.xcore.xp xdut.cg_rf xdut.cs_rf xdut.cg_op xdut.cg_on xdut.cs_op xdut.cs_on )

* OPERATING POINT
op
let reference = vector(11)
let k = 0
foreach node $nodes
  let reference[k] = v($node)
  let k = k + 1
end
set reference_plot = $curplot
save $nodes

* SUPPLY RAMP
tran 10n 5u 0 20n
let last = length(time) - 1
let k = 0
foreach node $nodes
  let error = 1000*abs(v($node)[last] - {$reference_plot}.reference[k])
  echo "settle_error_mv = $&error"
  let k = k + 1
end

* REFERENCE 2 US AFTER THE RAMP
alterparam iref_start=0
alterparam t_iref=3u
reset
save $nodes
tran 10n 7u 0 20n
let last = length(time) - 1
let k = 0
foreach node $nodes
  let error = 1000*abs(v($node)[last] - {$reference_plot}.reference[k])
  echo "restart_error_mv = $&error"
  let k = k + 1
end

* TIAS AT THE SUPPLY
alterparam iref_start=100u
alterparam t_iref=1n
alterparam ramp_from=1
alterparam ic_level=1
reset
save $nodes
tran 10n 4u 0 20n
let last = length(time) - 1
let k = 0
foreach node $nodes
  let error = 1000*abs(v($node)[last] - {$reference_plot}.reference[k])
  echo "restart_error_mv = $&error"
  let k = k + 1
end
.endc

.end
