golnt conversion gain and supply power, range H and range L

.include spice/golnt.spice

.param f_lo=1g f_rf=1.01g rf_emf=2m
.param code=7                            ; of the eight codes, the gain step is nearest its limit here (make code-sweep, ss_hot)

* A relative tolerance of 1e-3 in place of the project's 1e-4 moves the gains by
* 0.02 dB or less on the extracted core and takes 40% less time (design notes,
* simulation time).
.option reltol=1e-3

* The step limit is a 40th of the LO period, as in the s11 bench. Against a
* tenth of that it reads both gains 0.05 to 0.07 dB low and the step within
* 0.02 dB (design notes, simulation time).
.csparam lo_frequency = {f_lo}

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrange range_h 0 {vdd}
Iref 0 iref 100u

* TRIM CODE
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd*floor(code/4)}

* RF PORT
* 2 mV EMF into a 50 ohm port gives about 1 mV at the pin.
Vrf rf_src 0 dc 0 sin(0 {rf_emf} {f_rf})
Rsrc rf_src rf_block 50
Cblock rf_block rf_in 100p

* LO
* 37.5 ps from 0 to 100% is 30 ps from 10 to 90%.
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

* RANGE H
* The 100 ns window after 40 ns of settling holds whole periods of the LO, RF and IF tones.
* Settling for 60 ns gives the same figures to 0.01 dB.
let step = 0.025/lo_frequency
save rf_in bb_p bb_n vdd i(vdd)
tran $&step 140n 40n $&step
linearize rf_in bb_p bb_n vdd i(vdd)
wrdata conv_h.dat rf_in bb_p bb_n vdd i(vdd)
destroy all

* RANGE L
alter vrange dc=0
tran $&step 140n 40n $&step
linearize rf_in bb_p bb_n vdd i(vdd)
wrdata conv_l.dat rf_in bb_p bb_n vdd i(vdd)
.endc

.end
