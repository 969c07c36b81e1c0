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

Drawn core
----------

- The extracted core loses about 2 dB of S11 in range H against its
  schematic with no wire load: -9.50 dB against -11.59 dB at ss_hot and
  -9.79 dB against -11.90 dB at tt (s11 bench with the LO static and the
  range-switch Ron probe taken out, signoff sim on the extracted core). The
  cap_cmim model has no bottom-plate capacitance, and the Metal5 plates put
  86 fF from xp to vss and 90 and 101 fF on gn and gp. Dropping those
  capacitors from the extracted netlist gains 0.72 dB (xp) and 0.96 dB (gn
  and gp) at ss_hot, and the rf_in wiring another 0.35 dB. The bank keeps
  its bottom plates on the gate side, where the CS gate capacitance divides
  them down, and the fix belongs to the core sizing.
- With the bank caps doubled for alpha 0.96 and the CS PMOS at 32u, the
  extracted core reads -8.97 dB at ss_hot in range H with the LO running
  (-9.58 dB with it static), where the schematic with the wire estimates
  reads -10.61 dB (s11 bench with the LO running, signoff sim at ss_hot on
  the extracted core). It carries 130 fF on gn, 143 fF on gp and 124 fF on
  xp against the 20 fF each that the estimates held.
- TopMetal1 may not cross a MIM edge (MIM.e in the kit's deck), so a top
  plate is reached only through TopVia2 from TopMetal2. TopMetal2 over a
  70 um plate is combed into 4 um straps, because a sheet wider than 30 um
  needs slits (Slt.c.TM2). Stacked rppd segments are spaced 0.3 um, so that
  their pSD and EXTBlock merge instead of failing pSD.b and EXTB.b.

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

