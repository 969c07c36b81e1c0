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

