golnt input reflection, 0.5 to 2.0 GHz, LO static

.include spice/golnt.spice

.param range_h=1

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrange range_h 0 {range_h*vdd}
Vtrim_hi trim_hi 0 {vdd}
Iref vdd iref 100u

* RF PORT
* S11 is 2 v(port) - 1 with a 1 V source behind the 50 ohm reference.
Vs src 0 dc 0 ac 1
Rs src port 50
Cblock port rf_in 1u

* LO HELD STATIC
Vlo_p lo_p_src 0 {vdd}
Vlo_n lo_n_src 0 0
Rlo_p lo_p_src lo_p 25
Rlo_n lo_n_src lo_n 25

* LOAD
Rload bb_p bb_n 10k
Cload bb_p bb_n 1p

* DUT
Xdut rf_in lo_p lo_n iref range_h trim_hi trim_hi vss bb_p bb_n vdd vss golnt

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op

* RANGE SWITCH ON-RESISTANCE
* Printed in range H only, because the switch is open in range L.
let ron = 1/@n.xdut.xcore.xbank.xmsw.nsg13_lv_nmos[gds]
if v(range_h) > 0.5*v(vdd)
  echo "range_switch_ron_ohm = $&ron"
end

ac lin 31 0.5g 2.0g
wrdata s11.dat v(port)
.endc

.end
