Design notes
============

Each entry records a failure met while designing, its cause and the fix.
Figures name the bench and corner that produced them.

LNTA core
---------

- CG headroom at ss_cold. With the PMOS CG device a plain diode at DC, the
  NMOS CG device had 69 mV of Vds above Vdsat, because its Vds is vdd less
  both Rb drops and Vsg_p (0.59 V at ss_cold). The PMOS gate now sits on an
  rppd divider (40 kohm from cg_rf, 148 kohm to vss) about 0.1 V below
  cg_rf. The margin is 151 mV at ss_cold (conv bench).
- S11 at 2 GHz was -9.3 dB in range H on the first sizing, with 1.12 pF at
  rf_in, of which the CS gates with their Miller term gave about 0.8 pF. The
  CS unit PMOS went from 80u to 56u, the range switch from 400u to 240u, and
  the CG devices were widened to raise the input conductance. S11 is now
  -10.5 to -10.8 dB in range H at the four CI corners (s11 bench).
- The input conductance differs between the ranges, because the CS Miller
  term with its capacitive mixer load adds about 3.5 mS of real part in
  range H. No single CG size holds 18 to 22 mS in both ranges at every
  corner. At ff_cold the range-H conductance at 2 GHz is 25.5 mS.

- After the mixer switches were made smaller, S11 in range H missed at
  ss_hot and ss_cold (-9.69 and -9.83 dB) with 1.09 pF at rf_in. The CS unit
  PMOS went from 56u to 40u with 14% more CS current to hold gm_cs, the range
  switch from 240u to 200u, and the PMOS CG device from 140u to 90u with the
  CG current raised from 0.40 to 0.44 mA. The input capacitance at 2 GHz is
  0.94 pF and S11 is -10.68 dB at ss_hot (s11 bench).
- A 20% rise of the CG current raised G by 1.5 mS but left 50 mV of NMOS CG
  headroom at ss_cold, from the larger I Rb and Vsg. A narrower NMOS CG
  device (80u) with the 90u PMOS lowered the NF but left 92 mV. The current
  rose by 10% only, the NMOS stayed at 100u, and the PMOS gate divider went
  to 66 kohm over 148 kohm. The divider holds a fixed fraction, so it trades
  the NMOS margin at ss_cold against the PMOS margin at ff_cold. Both sit
  near 116 mV now (conv, project row cg_headroom).

- S11 with the LO held static read 0.8 dB better than in operation. The
  static-LO s11 bench gave -10.68 dB at ss_hot in range H, while the tone
  10 MHz above a running 2 GHz LO saw 35.9 - j24.8 ohm at the pin
  (1.03 pF with 18.8 mS), which is -9.92 dB (s11 bench with the LO running,
  ss_hot, main design). With the LO running, each LNTA output sees the TIA
  input at the IF through its switch, so the CS stage has more voltage gain
  and more Miller capacitance. The s11 bench now takes S11 from the pin
  phasors of that tone at LO frequencies of 0.5, 1.0, 1.5 and 2.0 GHz, and
  prints the worse of the static-LO sweep and the LO-running points.
- The LO-running points settle from the static-LO operating point. At
  ss_hot, range H and a 2 GHz LO, 20 ns and 40 ns of settling gave S11
  within 0.003 dB (-9.919 and -9.916 dB), and a step limit of an 80th of
  the LO period instead of a 40th moved it by 0.01 dB (the s11 deck run on
  its own, main design). On the chosen core, 40 ns instead of 20 ns moved
  the four points at ss_hot in range H by 0.01 dB at most (-16.49, -14.83,
  -12.52, -10.61 dB against -16.49, -14.82, -12.51, -10.60 dB, s11 bench and
  a copy with 40 ns). One s11 run with four LO points and the .ac takes
  3.7 CPU minutes (s11 bench, ss_hot, either range).
- The NF estimate at ss_hot was 5.73 dB, against 5.0 dB. At a 2 GHz LO and
  code 7, F = 3.74 splits into 1.06 from the source, 1.79 from the LNTA and
  the RF side of the mixer switches, and 0.88 from the baseband (trim bench,
  ss_hot). The LNTA part is the four CS units (0.87), both Rb (0.32), the
  range switch (0.24), the CG mixer switch on-resistance (0.20), the CS
  mixer switch (0.11) and the CG devices (0.04). Each candidate below was
  tried on the schematic with the trim bench and with the s11 deck cut to
  the 2 GHz point, both at ss_hot in range H.

  .. list-table::
     :header-rows: 1
     :widths: 56 14 16

     * - Change from the main design
       - NF (dB)
       - S11 at 2 GHz (dB)
     * - none
       - 5.73
       - -9.92
     * - switched bank caps doubled (alpha 0.91 to 0.96 on gn)
       - 5.65
       - -9.79
     * - range switch 400u instead of 200u
       - 5.61
       - -9.09
     * - CS current 14% higher (1 mW more at tt)
       - 5.67
       - not run
     * - CS unit PMOS 60u instead of 40u
       - 5.68
       - not run
     * - CG current 10% higher
       - 5.73
       - not run
     * - CG current 20% higher with Rb 17% lower
       - 5.91
       - -10.17
     * - CG and CS mixer switches 5 and 18 fingers
       - 5.84
       - not run
     * - CG mixer switch 2 fingers
       - 5.71
       - not run
     * - CS mixer switch 18, 24 and 32 fingers
       - 5.75, 5.79, 5.85
       - -10.20, -10.36, -10.48
     * - NMOS cascode in each CS unit, ideal gate and level-shift sources
       - 5.77
       - -10.30
     * - bank doubled, CS mixer 24 fingers
       - 5.71
       - -10.24
     * - the same with the bank tripled
       - 5.69
       - -10.20
     * - bank doubled, CS mixer 24, NMOS cascode biased from rppd dividers
       - 5.83
       - -10.30
     * - bank doubled, CS mixer 24, CG mixer 4 fingers
       - 5.76
       - -10.37
     * - bank doubled, CS mixer 24, CG current 8% higher with Rb 7% lower
       - 5.79
       - -10.36
     * - bank doubled, CS mixer 24, CS unit PMOS 32u (chosen)
       - 5.79
       - -10.61

- The full cascode does not fit the supply. With ideal gate biases at
  ss_hot the four devices need 1.03 V of Vdsat in all (PMOS 0.34 V, PMOS
  cascode 0.26 V, NMOS 0.23 V, NMOS cascode 0.20 V) against 1.14 V, and the
  main PMOS sat in triode (operating point, ss_hot). An NMOS-only cascode
  fits, with its gate on a 0.875 vdd divider and the CS PMOS gate at 0.61
  of the output, but it moved the output up and the PMOS Vsd down, and the
  PMOS noise rose by 20%. It bought less S11 than a narrower PMOS and cost
  NF, so the units stay single devices.
- Every change that lowers the NF estimate adds input capacitance or lowers
  the input conductance, and every S11 gain costs NF, with the bank caps
  the one change that helps both enough to keep. We took the bank caps
  doubled (alpha 0.96 on gn and 0.97 on gp at ss_hot and 1 GHz), the CS
  mixer switch doubled to 24 fingers (11 ohm at ss_hot), which cuts the CS
  voltage gain at the IF, and the CS unit PMOS narrowed from 40u to 32u,
  which removes Miller capacitance. S11 with the LO running is -10.61 dB at
  ss_hot and the NF estimate 5.79 dB (trim and s11 benches, ss_hot).
- The NF row still misses. On the chosen core the estimate is 5.79 dB at
  ss_hot, worst at the 2 GHz LO. There, at code 7, F = 3.79 splits into
  1.07 from the source, 1.84 from the LNTA with the RF side of the mixer
  switches, and 0.88 from the baseband (trim bench, ss_hot, and .noise
  runs of its deck at code 7 with every device listed).

  .. list-table::
     :header-rows: 1
     :widths: 50 12

     * - Source of noise, ss_hot, 2 GHz LO, code 7
       - Share of F
     * - CS unit PMOS, four units
       - 0.50
     * - CS unit NMOS, four units
       - 0.42
     * - Rbn and Rbp
       - 0.32
     * - range switch
       - 0.26
     * - CG mixer switch, RF side
       - 0.20
     * - CS mixer switch, RF side
       - 0.12
     * - CG devices (cancelled)
       - 0.03
     * - tia_cs OTA
       - 0.20
     * - summing network
       - 0.16
     * - switched-capacitor shunt, CG path
       - 0.14
     * - tia_cg OTA
       - 0.13
     * - switched-capacitor shunt, CS path
       - 0.10
     * - tia_cg feedback network
       - 0.09
     * - tia_cs feedback network and the baseband sides of the switches
       - 0.08

  The row needs F = 3.16. The levers left are CS transconductance, which
  the 16 mW at tt does not leave room for, the baseband OTA noise, and
  the range switch and Rb, both of which cost S11 that the row cannot give.
- The cancellation offset still spreads more than the trim spans. The
  search picks the ends of the code range at ss_hot and ff_cold, and the
  offset after trim is +3% to +19% (table below). The CS output resistance
  is 150 to 190 ohm, and the cascode that would raise it was dropped above.
  A trial with the range-H R2 bank spanning 0.85 to 1.55 kohm instead of
  1.08 to 1.34 kohm, and the range-L bank scaled with it, left every NF
  estimate within 0.001 dB, and the search then picked codes with +6% to
  +11% of offset at all four corners (trim, every corner, schematic). The
  estimate is flat within 0.01 dB over about 10% of offset, so the search
  does not steer the offset to zero, and the trim span was kept.

The chosen core gives these figures on the schematic with the wire-load
estimates (trim with ``--samples 0``, conv, s11, tia_stb and startup, one
``signoff sim`` run each).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - NF estimate after trim (dB)
     - 4.74
     - 5.79
     - 4.31
     - 4.17
   * - trim code
     - 2
     - 7
     - 1
     - 0
   * - cancellation offset at code 3 (%)
     - +12.8
     - -6.2
     - +10.2
     - +27.7
   * - cancellation offset after trim (%)
     - +10.3
     - +3.2
     - +5.6
     - +18.5
   * - S11 range H, LO running (dB)
     - -11.00
     - -10.61
     - -10.73
     - -11.37
   * - S11 range H, LO static (dB)
     - -11.77
     - -11.42
     - -11.57
     - -11.89
   * - S11 range L, LO running (dB)
     - -14.84
     - -14.10
     - -14.47
     - -15.57
   * - conversion gain range H (dB)
     - 27.96
     - 26.07
     - 28.27
     - 28.45
   * - gain step (dB)
     - 13.01
     - 12.61
     - 12.59
     - 13.62
   * - supply power range H (mW)
     - 15.33
     - 13.91
     - 13.63
     - 16.84
   * - CG headroom (mV)
     - 185
     - 225
     - 116
     - 118
   * - least phase margin, dm and cm (deg)
     - 72.6
     - 64.7
     - 75.7
     - 69.5
   * - largest settle and restart error (mV)
     - 1.1, 3.0
     - 1.4, 3.4
     - 3.9, 8.3
     - 0.2, 0.8

The eight fixed-seed mismatch samples of the trim bench at tt give NF
estimates of 4.68 to 4.81 dB after trim, with offsets after trim of +7.7% to
+11.6% (trim, tt, 8 samples). Supply power is judged at tt only. The static-LO sweep reads 0.5 to 0.8 dB
better than the LO-running points in range H, so the printed S11 is the
LO-running one at every corner.

Mixers and TIAs
---------------

- Switch length. Switches at 0.13u had 6.5 kohm um against 4.2 kohm um at
  0.2u at ss_cold, because the halo implant raises Vth at minimum length.
  The switches use L = 0.2u.
- TIA second stable state. A pull-down gated from the first-stage output
  was too weak, and the loop found a state between stuck and normal. It was
  replaced by an inverter on the sensed common mode.
- With a fixed share of the first-stage NMOS load, the loop could rest near
  0.75 V, where the starved pair cannot lift the first-stage outputs above
  that share. The whole load now follows the CMFB.
- A 10 kohm CMFB degeneration pushed the CMFB tail into triode and the
  output common mode sat at 0.24 V. It is 2 kohm now, with a 100 uA tail.
- Load fingers of 5u mirrored from a 10u-finger diode gave a 10% current
  error from the narrow-width effect and a 90 mV common-mode error. Every
  mirror now uses equal finger widths.
- The common-mode loop had 25 degrees of margin from a pole near 50 MHz at
  the CMFB diode node. The CMFB runs at 100 uA with L = 0.3u loads.
- tia_cg in range L had 38 degrees of differential margin because the
  feedback zero sat above the crossover. The feedback cap is 2.5 pF, and
  7.5 pF more is switched in with the range-L resistor.
- Doubling the OTA input pair for noise dropped the tia_cg range-L
  differential margin at ss_hot to 56.6 degrees. A larger output stage
  (nout 24) and Miller cap (cside 60u) with the larger tail brought it to
  64.7 degrees (tia_stb, ss_hot).
- After R2 was re-centred, the gain step at ff_cold was 14.83 dB against the
  15 dB limit. The range-L R1 leg went from 580 to 640 ohm and the range-L
  R2 bank up by 1.25, which gives 14.48 dB (conv, ff_cold).

Bias and summing network
------------------------

- Plain mirrors with L = 1u or 2u gave currents 8 to 10% high at tt and
  about 15% high at ff_cold, because the outputs sit 0.15 to 0.37 V higher
  in Vds than the diode. Self-cascode legs hold every output within 2.6%.
- A subcircuit parameter named ``ln`` collides with the natural logarithm in
  ngspice expressions and breaks the kit's model cards with "Undefined
  parameter [l]". Parameter names avoid function names.

Noise estimate
--------------

- The first trim deck looked up the noise spectra by plot name. ngspice
  numbers its plots across analysis types, so the names did not follow the
  count of noise runs. The deck now steps back one plot after each
  multi-point noise analysis and stays on the current plot after a
  single-point one, for which ngspice makes no integrated-noise plot.
- The baseband harness of the trim deck needed gmin and source stepping for
  most operating points, and at ff_cold a run ended on a singular matrix.
  Nodesets at the common mode on every TIA node settle it at once, and the
  deck now checks that the TIA outputs sit within 100 mV of vcm before any
  figure is taken.
- The first integrated estimate was 10.0 dB at ss_hot (trim, 2 GHz LO,
  code 7), with F = 10.7 made of 1.08 from the source, 2.65 from the LNTA
  and 6.95 from the baseband. Two causes dominated. The switched-capacitor
  noise of the CG mixer input node (0.59 pF, 211 ohm at 2 GHz) and the
  tia_cg OTA noise that this low shunt amplifies, and a cancellation
  offset of -42% at code 3, which left the NF optimum outside the trim
  range. The fix was smaller mixer switches (3 fingers of 10u on the CG
  path, 12 on the CS path), R2 scaled by 1.87 in range H and 2.35 in range L
  with Cf scaled to keep R2 Cf, and OTA input pairs twice the tail width
  with half-width loads. The estimate after trim became 6.61 dB at ss_hot
  and 5.49 dB at tt (trim, schematic). Source plus LNTA alone give F = 2.8
  at ss_hot and 2 GHz, so the 5.0 dB row needs LNTA work as well.
- The NF-optimal trim code is not the cancellation code. More CS-path gain
  keeps lowering the baseband share at a 2 GHz LO, so the search picks
  code 7 even at +12% offset at tt. One LSB moves the offset by about 2%
  although R2 steps 3.4%, because the mixer-node shunts take current from
  the tia_cs input and Cf stays fixed. The offset spreads about 16% between
  tt and ss_hot, more than the code range covers.
- Smaller mixer switches raised the load impedance of both LNTA outputs.
  The CS Miller capacitance rose, the CG input conductance fell, and S11 in
  range H went from -10.58 to -9.69 dB at ss_hot (s11 bench).
- The LNTA pass lowered the estimate to 6.50 dB at ss_hot and 5.35 dB at tt
  (signoff run, schematic). At ss_hot and a 2 GHz LO F = 4.51 is 1.06 from
  the source, 1.73 from the LNTA and 1.73 from the baseband. In the LNTA
  part the CS devices give 51%, the range switch 15% (6.2 ohm at ss_hot)
  and the two Rb 22%. The noise of the CG devices is cancelled to 3%.
- The trim picks code 7 at tt and ss_hot, which looks like an R2 range set
  too low. A trial with the range-H R2 bank 15% higher moved the choice to
  code 4 at tt but changed the estimate by 0.01 dB at tt and 0.04 dB at
  ss_hot (trim, schematic), so the NF is flat in R2 there and R2 was left
  as it is.

