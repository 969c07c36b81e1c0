golnt input reflection, 0.5 to 2.0 GHz, LO running and LO static

.include spice/golnt.spice

.param range_h=1 f_lo=1g f_if=10meg rf_emf=10m
.param code=6                            ; S11 is worst at this code of the eight (make code-sweep, ss_hot)

* A relative tolerance of 1e-3 in place of the project's 1e-4 nearly halves the
* time points of the LO-running transients and moves S11 at 2 GHz by 0.002 dB
* on the extracted core (design notes, simulation time).
.option reltol=1e-3

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrange range_h 0 {range_h*vdd}
Iref 0 iref 100u

* TRIM CODE
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd*floor(code/4)}

* RF PORT
* The port is the rf_in pin. Vport senses the current into it, so that both
* analyses take S11 from the pin voltage and current.
Vrf rf_src 0 dc 0 ac 1 sin(0 {rf_emf} {f_lo+f_if})   ; 5 mV at the pin, well above the LO kickback there and inside the range-H baseband swing
Rsrc rf_src rf_block 50
Cblock rf_block rf_port 100p
Vport rf_port rf_in 0

* LO
* 37.5 ps from 0 to 100% is 30 ps from 10 to 90%. The .ac sees the t = 0 levels.
Vlo_p lo_p_src 0 pulse(0 {vdd} 0 37.5p 37.5p {0.5/f_lo-37.5p} {1/f_lo})
Vlo_n lo_n_src 0 pulse({vdd} 0 0 37.5p 37.5p {0.5/f_lo-37.5p} {1/f_lo})
Rlo_p lo_p_src lo_p 25
Rlo_n lo_n_src lo_n 25

* LOAD
Rload bb_p bb_n 10k
Cload bb_p bb_n 1p

* DUT
Xdut rf_in lo_p lo_n iref range_h trim0 trim1 trim2 bb_p bb_n vdd vss golnt

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* LO STATIC
op
ac lin 31 0.5g 2.0g
wrdata s11_ac.dat rf_in i(vport)
destroy all

* LO RUNNING
* Each point starts from the static-LO operating point, settles for 20 ns and
* keeps one IF period, which holds whole periods of the LO, the tone and the image.
* The step limit is a 40th of the LO period. The band edges and its middle are
* enough: S11 is worst at one edge in every run so far, and the .ac gives the shape.
foreach f 0.5e9 1e9 2e9
  alterparam f_lo = $f
  reset
  let settle = 20e-9
  let stop = settle + 100e-9
  let step = 0.025/$f
  save rf_in i(vport)
  tran $&step $&stop $&settle $&step
  linearize rf_in i(vport)
  wrdata s11_tran_{$f}.dat rf_in i(vport)
  destroy all
end
.endc

.end
