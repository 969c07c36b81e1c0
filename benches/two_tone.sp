golnt two-tone intermodulation, range L

.include spice/golnt.spice

* Tones 10 and 11 MHz above the LO. rf_emf is the EMF of each tone, and 35.57 mV
* is -25 dBm available per tone. Lower levels put the IM3 products among the
* integration error at the project's relative tolerance of 1e-4: at -30 dBm the
* products fell by 5.5, 4.8 and 0.6 dB from 1e-3 to 1e-6 on the schematic core,
* and at -25 dBm by 0.6 dB from 1e-4 to 1e-5 (design notes, linearity).
.param f_lo=1g f_rf1=1.01g f_rf2=1.011g rf_emf=35.57m window=1u
.param code=7                            ; the model's fit code, the worst of the eight for iip3_l
.csparam stop_time={40n+window}

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd*floor(code/4)}
Vrange range_h 0 0
Iref 0 iref 100u

* RF PORT
Vrf1 rf_src rf_mid dc 0 sin(0 {rf_emf} {f_rf1})
Vrf2 rf_mid 0 dc 0 sin(0 {rf_emf} {f_rf2})
Rsrc rf_src rf_block 50
Cblock rf_block rf_in 100p

* LO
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

* The window after 40 ns of settling holds whole periods of 1 MHz, the tone spacing.
save rf_src bb_p bb_n
set t_stop = "$&stop_time"
tran 10p $t_stop 40n 10p
linearize rf_src bb_p bb_n
wrdata two_tone_l.dat rf_src bb_p bb_n
.endc

.end
