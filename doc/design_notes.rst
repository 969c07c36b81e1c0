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
  its own, main design). On the first-pass core below, 40 ns instead of
  20 ns moved the four points at ss_hot in range H by 0.01 dB at most (-16.49, -14.83,
  -12.52, -10.61 dB against -16.49, -14.82, -12.51, -10.60 dB, s11 bench and
  a copy with 40 ns). One s11 run with four LO points and the .ac takes
  3.7 CPU minutes (s11 bench, ss_hot, either range).
- The NF estimate at ss_hot was 5.73 dB, against 5.0 dB. At a 2 GHz LO and
  code 7, F = 3.74 splits into 1.06 from the source, 1.79 from the LNTA and
  the RF side of the mixer switches, and 0.88 from the baseband (trim bench,
  ss_hot). The LNTA part is the four CS units (0.87), both Rb (0.32), the
  range switch (0.24), the CG mixer switch on-resistance (0.20), the CS
  mixer switch (0.11) and the CG devices (0.04). Each candidate below was
  tried on the schematic with the first wire-load estimates (40 fF on
  rf_in, 20 fF on gn, gp and xp), with the trim bench and with the s11 deck
  cut to the 2 GHz point, both at ss_hot in range H.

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
- The first pass, on the first wire-load estimates, settled on the bank
  caps doubled (alpha 0.96 on gn and 0.97 on gp at ss_hot and 1 GHz), the
  CS mixer switch at 24 fingers and the CS unit PMOS at 32u. S11 with the
  LO running was -10.61 dB and the NF estimate 5.79 dB at ss_hot (s11 and
  trim benches, schematic).
- The first S11 budget missed the MIM bottom plates. The extraction of the
  drawn core put 34 fF on rf_in, 86 fF on xp (the Cxp bottom plates), and
  90 and 101 fF on gn and gp (the bank bottom plates and the gate feeds),
  where the schematic carried 40, 20, 20 and 20 fF. The PDK capacitor model
  leaves the bottom plate out, and it comes to about 6 fF a pF. With these
  loads, scaled to its cap sizes, the first-pass core gave -8.72 dB at
  ss_hot with the LO running instead of -10.61 dB (s11 deck cut to the
  2 GHz point, ss_hot). The schematic now carries the extracted loads, and
  the second pass below was run on it, at ss_hot in range H as before.

  .. list-table::
     :header-rows: 1
     :widths: 56 14 16

     * - Change, with the extracted wire loads
       - NF (dB)
       - S11 at 2 GHz (dB)
     * - first-pass core
       - not run
       - -8.72
     * - Cxp halved to one 7.4 pF cap
       - 5.96
       - -8.84
     * - and the bank caps back to their first size
       - 6.02
       - -9.30
     * - and CS unit PMOS 24u, CS mixer 32 fingers, CG mixer 4 fingers
       - 6.29
       - -9.79
     * - and CG current 20% higher with every Rb unit 17% lower
       - 6.47
       - -10.05
     * - the same with Cxp at 3.75 pF
       - 6.46
       - -9.76
     * - and range switch 150u
       - 6.55
       - -10.30
     * - and 5u fingers on the CG devices and the switch, 3.75u and 4u on the CS units
       - 6.51
       - -10.22
     * - and range switch 120u
       - 6.58
       - -10.38
     * - and replicas with the finger widths of their mirrors, CS PMOS gate at 0.75 of cs_rf (chosen)
       - 6.50
       - -10.38
     * - the chosen core with R2 and its trim bank 20% higher
       - 6.50
       - -10.34

- Wider fingers on the CS NMOS with the old two-finger replica raised the
  CS current by 13% at tt, which put the supply power over 16 mW, because
  the replica fingers were 1.25u against 3.75u. With the 24u PMOS the CS
  output also sat 9 mV above the NMOS Vdsat at ss_hot (operating point,
  ss_hot and tt). The units now have 2.5u NMOS fingers and the replica is
  one such finger, the CG replica has the finger width of Mn over a chain
  of 13 Rb units, and the CS PMOS gate sits at 0.75 of cs_rf through an
  rppd divider. The CS NMOS then keeps 0.13 V above Vdsat at ss_hot and
  0.14 V at ss_cold (operating point), and the CG devices keep 110 mV or
  more (conv, ss_cold).
- The NF row misses by more on this core. The estimate is 6.50 dB at
  ss_hot and 5.36 dB at tt, worst at the 2 GHz LO. At ss_hot, a 2 GHz LO
  and code 5, F = 4.47 splits into 1.07 from the source, 2.27 from the
  LNTA with the RF side of the mixer switches, and 1.14 from the baseband
  (trim bench, ss_hot, and .noise runs of its deck with every device
  listed).

  .. list-table::
     :header-rows: 1
     :widths: 50 12

     * - Source of noise, ss_hot, 2 GHz LO, code 5
       - Share of F
     * - CS unit PMOS, four units
       - 0.53
     * - CS unit NMOS, four units
       - 0.50
     * - Rbn and Rbp
       - 0.38
     * - range switch
       - 0.34
     * - CG mixer switch, RF side
       - 0.27
     * - CS mixer switch, RF side
       - 0.15
     * - CG devices (cancelled)
       - 0.08
     * - tia_cs OTA
       - 0.25
     * - summing network
       - 0.20
     * - switched-capacitor shunt, CG path
       - 0.19
     * - tia_cg OTA
       - 0.17
     * - switched-capacitor shunt, CS path
       - 0.12
     * - tia_cg feedback network
       - 0.11
     * - tia_cs feedback network and the baseband sides of the switches
       - 0.08

  Every step of the second pass that bought S11 cost NF, at 0.3 to 0.7 dB
  of NF for each dB of S11. The row needs F = 3.16 at ss_hot, and none of
  the sizings tried meets both rows with the extracted bottom plates.
- The cancellation offset still spreads more than the trim spans. At
  code 3 it runs from -17.7% at ss_hot to +12.4% at ff_cold, and the
  search picks code 0 at three corners (table below). A trial with the
  range-H R2 bank spanning 0.85 to 1.55 kohm instead of 1.08 to
  1.34 kohm, and the range-L bank scaled with it, left every NF estimate
  within 0.001 dB on the first-pass core, and the search then picked codes
  with +6% to +11% of offset at all four corners (trim, every corner).
  R2 and its bank 20% higher on this core gave 6.50 dB at ss_hot as well.
  The estimate is flat within 0.01 dB over about 10% of offset, so the
  search does not steer the offset to zero. R2 and the trim span were kept.

The chosen core gives these figures on the schematic with the extracted
wire loads (trim with ``--samples 0``, conv, s11 and startup, one
``signoff sim`` run each). tia_stb does not include the core, and its
margins are those of the TIAs as they stand.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - NF estimate after trim (dB)
     - 5.36
     - 6.50
     - 4.86
     - 4.73
   * - trim code
     - 0
     - 5
     - 0
     - 0
   * - cancellation offset at code 3 (%)
     - -0.6
     - -17.7
     - -2.2
     - +12.4
   * - cancellation offset after trim (%)
     - -7.1
     - -13.8
     - -8.3
     - +4.4
   * - S11 range H, LO running (dB)
     - -10.61
     - -10.38
     - -10.33
     - -10.67
   * - S11 range H, LO static (dB)
     - -11.06
     - -10.91
     - -10.85
     - -10.91
   * - S11 range L, worse of static and running (dB)
     - -14.81
     - -14.51
     - -14.46
     - -14.29
   * - conversion gain range H (dB)
     - 27.67
     - 25.86
     - 28.05
     - 28.10
   * - gain step (dB)
     - 13.34
     - 13.02
     - 12.94
     - 13.81
   * - supply power range H (mW)
     - 15.46
     - 13.95
     - 13.66
     - 17.09
   * - CG headroom (mV)
     - 194
     - 216
     - 110
     - 126
   * - least phase margin, dm and cm (deg)
     - 72.6
     - 64.7
     - 75.7
     - 69.5
   * - largest settle and restart error (mV)
     - 0.0004, 0.006
     - 0.0007, 0.006
     - 0.007, 0.044
     - 0.00001, 0.0004

The eight fixed-seed mismatch samples of the trim bench at tt give NF
estimates of 5.30 to 5.43 dB after trim (trim, tt, 8 samples). Supply
power is judged at tt only. The static-LO sweep reads 0.4 to 0.5 dB
better than the LO-running points in range H, so the printed S11 is the
LO-running one at every corner. These S11 figures come from the schematic
with the extracted loads of the first drawing, so a new drawing of these
sizes must be extracted and simulated before the row counts as met.

Third pass
~~~~~~~~~~

This pass spent the S11 margin of the drawn core on noise, took the CG
headroom at the ff_hot_low crossing back over 100 mV, and left the
power row as it was. Every figure below comes from the schematic core with
no wire loads (``--schematic``) unless it says otherwise.

- We first measured how much the drawing adds. On commit cc70773 the trim
  bench gives 4.869 dB at tt and 5.904 dB at ss_hot on the schematic, and
  5.044 dB at tt on the extracted core, so the drawing costs 0.18 dB of NF
  at tt. S11 in range H with the LO running reads -12.76, -12.80 and
  -12.38 dB at tt, ss_hot and ff_cold on the schematic (s11 with
  ``--at range_h=1``), where the last whole CI run gave -11.13, -11.11 and
  -10.99 dB on the extracted core. The drawing thus costs 1.4 to 1.7 dB of
  S11. To keep 0.3 dB of margin on the drawn core, the schematic must read
  about -11.9 dB at tt, -12.0 dB at ss_hot and -11.7 dB at ff_cold.
- Each lever was tried alone on cc70773 first, with the trim bench at tt
  and ss_hot. The input capacitance in the table is the imaginary part of
  the rf_in admittance at 2 GHz over omega, from an .ac of the whole
  receiver with the LO static, at tt (723 fF on cc70773). It tells the cost
  of a change in S11 quickly, but the LO-running S11 weighs the CS Miller
  capacitance more.

  .. list-table::
     :header-rows: 1
     :widths: 52 12 12 14

     * - Change from cc70773
       - NF tt (dB)
       - NF ss_hot (dB)
       - Input C (fF)
     * - none
       - 4.869
       - 5.904
       - 723
     * - range switch 240u (3.6 ohm at tt instead of 7.3 ohm)
       - 4.697
       - 5.713
       - 784
     * - CS current 10% higher through the bias mirror
       - 4.831
       - 5.882
       - not run
     * - switched bank caps 1.8 times larger (alpha on gn 0.925 to 0.948 at tt, 1 GHz)
       - 4.830
       - 5.862
       - 730
     * - CS PMOS gate at 0.6 of cs_rf instead of 0.75
       - 4.867
       - 5.868
       - 724
     * - the same and the CS current 10% higher (16.37 mW at tt)
       - 4.826
       - 5.836
       - not run
     * - CG NMOS 80u instead of 100u
       - 4.838
       - 5.880
       - 698
     * - CG PMOS 70u instead of 90u
       - 4.850
       - 5.889
       - 695
     * - CS unit PMOS 20u instead of 24u
       - 4.909
       - 5.991
       - 701

  The range switch is the strongest lever, and a narrower CG device lowers
  both the NF and the input capacitance, because its noise is cancelled and
  its gate capacitance sits on rf_in. With the switch at 240u alone, S11
  reads -12.14 dB at tt and -11.89 dB at ff_cold.
- More CS current helps little at ss_hot. At 1.14 V the CS NMOS sits
  130 mV above Vdsat there, and 8% more current raised its gm by 4% only
  (operating point, ss_hot). Lifting cs_rf with a lower PMOS gate ratio
  gives the current room to act.
- The levers were then combined, each step with the trim bench at tt and
  ss_hot and the input capacitance as above.

  .. list-table::
     :header-rows: 1
     :widths: 52 12 12 14

     * - Combination
       - NF tt (dB)
       - NF ss_hot (dB)
       - Input C (fF)
     * - switch 240u, bank 1.8 times, CG NMOS 77u (1:10 replica), CG PMOS 70u, fixed PMOS gate offset
       - 4.595
       - 5.613
       - 738
     * - and CG NMOS 61.6u
       - 4.571
       - 5.593
       - 718
     * - and CG PMOS 55u instead
       - 4.581
       - 5.602
       - 716
     * - and CS unit PMOS 28u instead
       - 4.561
       - 5.549
       - 760
     * - all three
       - 4.522
       - 5.515
       - 719
     * - and CS unit NMOS 45u (+0.14 mW)
       - 4.471
       - 5.447
       - 758
     * - all three with the CG replica at 1:10 of the 61.6u device and Rfp 40 kohm
       - 4.526
       - 5.518
       - 723
     * - and CS unit PMOS 32u
       - 4.498
       - 5.470
       - 745
     * - CS unit PMOS 28u, half the CS replica current through rhigh
       - 4.542
       - 5.484
       - not run
     * - and the CS PMOS gate at 0.65 of cs_rf
       - 4.539
       - 5.456
       - 724
     * - and the switched bank back to 3.0 and 4.8 pF, switch 200u (chosen)
       - 4.626
       - 5.555
       - 695

  S11 in range H with the LO running was -12.39 dB at tt and -12.36 dB at
  ff_cold for the first row. For the 1:10 row it was -12.30, -12.11 and
  -12.45 dB at tt, ss_hot and ff_cold. The 32u CS PMOS gave -12.05,
  -11.87, -11.92 and -12.19 dB at tt, ss_hot, ss_cold and ff_cold, which
  leaves too little at ss_hot once the drawing's 1.7 dB is added, so the
  CS PMOS stays at 28u. The 45u CS NMOS was dropped for the same reason.
  A 49u CG NMOS with a 45u CG PMOS left 85 mV of NMOS headroom at
  ss_cold, and the 45u PMOS alone 92 mV, so the CG devices stop at 61.6u
  and 55u (core_op).
- The CS current that rises with temperature comes from an rhigh resistor
  from vdd into the CS replica, beside a mirror leg of half its former
  size. With rhigh falling 2300 ppm/K and Vgs falling, and the CS PMOS
  gate at 0.65 of cs_rf, the CS current is 5.77 mA at tt, 5.74 mA at
  ss_hot, 4.22 mA at ss_cold and 7.19 mA at ff_cold, against 5.74, 5.23,
  5.13 and 6.24 mA with the mirror alone and the gate at 0.75 (operating
  point, bank 1.8 times). Part of the rise at ss_hot comes from the low rhigh of
  its bcs resistors, so the ss_hot_wcs crossing gets less of it. The NF at
  ss_cold rises from 4.016 to 4.125 dB, well inside its row, and the tt
  power goes from 15.57 to 15.60 mW (conv, tt). A CG current that rose
  with temperature was not taken. A CG bias leg 10% wider (6% more CG
  current) took 38 mV of NMOS CG margin at ss_cold and 42 mV at
  ss_hot_wcs (core_op, cc70773), and the CG devices' noise is cancelled, so
  their gm buys little NF.
- The PMOS CG gate divider to vss set vbp at 0.69 of cg_rf, so the Vsd of
  Mp was its Vsg times 1.45 less a fraction of xp. The Vsg spread between
  ss_cold and ff, 1.14 V, 85 C was thus widened, and Mp starved at the
  ff_hot_low crossing while Mn starved at ss_cold. Rdn is replaced by a
  small NMOS (Moffset) on the CG gate bias vbn, with ten times the replica
  string as its source resistor. It sinks 5 uA, a tenth of the replica
  current at the same density, through Rfp (40 kohm), so vbp sits 0.2 V
  below cg_rf and Vsd of Mp follows its Vsg one for one. A 35 kohm Rfp left 93 mV on the
  NMOS at ss_cold and 131 mV on the PMOS at ff_hot_low, and 40 kohm
  balances the two.
- The layout branch drew the sizes of commit c5fce55 (its commit 8344070),
  and we ran that drawing here with the 0.65 CS gate divider added to its
  script. The extracted core read -9.79 dB at ss_hot and -10.01 dB at tt
  in range H with the LO running (s11, extracted), so the drawing cost
  2.3 dB at ss_hot where it had cost 1.7 dB. The same drawing with the
  cc70773 sizes (layout commit 485c37f) reads -10.82 dB at ss_hot. We then
  changed one size at a time on the drawn core, at ss_hot in range H.

  .. list-table::
     :header-rows: 1
     :widths: 52 16 12 12

     * - Change on the drawn core
       - S11 ss_hot, extracted (dB)
       - NF tt (dB)
       - NF ss_hot (dB)
     * - none (bank 1.8 times, switch 240u, CS PMOS 28u)
       - -9.79
       - 4.539
       - 5.456
     * - switch 180u
       - -10.08
       - not run
       - not run
     * - CS unit PMOS 24u
       - -9.93
       - not run
       - not run
     * - bank back to 3.0 and 4.8 pF
       - -10.27
       - not run
       - not run
     * - bank back, switch 200u (chosen)
       - -10.48
       - 4.626
       - 5.555
     * - bank back, switch 180u
       - -10.58
       - 4.650
       - 5.583
     * - bank back, CS unit PMOS 24u
       - -10.43
       - 4.624
       - 5.579

  The NF columns are from the schematic (trim). The larger bank cost
  0.48 dB of S11 drawn against about 0.1 dB on the schematic, most likely
  because the bank node, with its plates and their bar, joins rf_in
  through the switch in range H. It bought 0.06 to 0.08 dB of NF, the
  poorest trade of the three, so the bank went back to its first size.

The chosen core (commit 5fb7690) gives these figures. The schematic rows
use ``--schematic``. The extracted rows use the layout branch's drawing
of commit 8344070 with this commit's sizes put into its script, so they
hold until the branch draws these sizes itself.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - NF estimate after trim, schematic (dB)
     - 4.626
     - 5.555
     - 4.203
     - 4.062
   * - NF estimate after trim, extracted (dB)
     - 4.816
     - 5.786
     - 4.388
     - 4.192
   * - S11 range H, LO running, extracted (dB)
     - -10.70
     - -10.48
     - -10.70
     - -10.87
   * - conversion gain range H, schematic (dB)
     - 27.61
     - 26.05
     - 27.52
     - 28.38
   * - gain step, schematic (dB)
     - 12.36
     - 12.00
     - 11.82
     - 13.15
   * - supply power range H, schematic (mW)
     - 15.60
     - 14.66
     - 12.70
     - 18.38
   * - CG headroom (mV)
     - 237.8
     - 162.5
     - 109.3
     - 216.8
   * - range switch Ron (ohm)
     - 4.27
     - 5.44
     - 5.32
     - 3.40

The crossings give 112.4 mV of CG headroom at ff_hot_low (PMOS), 119.3 mV
at ss_hot_wcs, 189.4 mV at ff_cold_wcs and 152.2 mV at ss_cold_bcs
(core_op through checks/golnt_checks.toml). The power row is judged at tt
only, where it reads 15.60 mW against 16 mW.

The eight fixed-seed mismatch samples give 4.77 to 4.85 dB at tt on the
extracted core and 4.50 to 4.59 dB on the schematic of commit 5881672
(trim, tt, 8 samples). The extracted core gives 27.41 dB of gain, a
12.63 dB step and 15.60 mW at tt, and 27.35 dB and a 12.09 dB step at
ss_cold (conv, extracted), and range L reads -15.00 dB
at ff_cold (s11, extracted). The restart errors are 0.019 mV at ss_cold
and 0.003 mV at tt (startup, schematic). The 1.8 times bank had raised
them to 0.84 and 0.30 mV, because its caps settle through the high-ohmic
CS gate feeds. The model bench gave 9.15 dBm for iip3_l at tt on commit
5881672 (model, schematic).

At ss_hot, a 2 GHz LO and code 3, F = 3.59 splits into 1.10 from the
source, 1.83 from the LNTA with the RF side of the mixer switches, and 0.66
from the baseband (trim, ss_hot, and .noise runs of its deck with every
device listed, schematic, commit 5fb7690).

.. list-table::
   :header-rows: 1
   :widths: 50 12

   * - Source of noise, ss_hot, 2 GHz LO, code 3
     - Share of F
   * - CS unit PMOS, four units
     - 0.46
   * - CS unit NMOS, four units
     - 0.42
   * - Rbn and Rbp
     - 0.39
   * - range switch
     - 0.22
   * - CG mixer switch, RF side
     - 0.17
   * - CS mixer switch, RF side
     - 0.11
   * - CG devices (cancelled)
     - 0.05
   * - baseband, all sources
     - 0.66

The range switch costs 0.040 of F an ohm (5.4 ohm at ss_hot). Rbn and Rbp
can only grow with more headroom, since both their drops now come out of
the NMOS CG margin, which is 109 mV at ss_cold.

Merged circuit and the ss_hot row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third pass, the doubled TIA feedback resistors (section Mixers and
TIAs) and the redrawn core (section Drawn core) were merged on commit
cc0ddb9. On the drawn core the doubled resistors took S11 at ss_hot in
range H from -10.48 to -10.25 dB (s11 with ``--at range_h=1``, LO
running), because the higher TIA input impedance at the IF raises the CS
stage's voltage gain and its Miller capacitance. That left 0.25 dB of
margin, so the range switch was narrowed until 0.3 dB came back.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Range switch (merged circuit)
     - S11 ss_hot, range H (dB)
     - NF ss_hot (dB)
     - Ron at tt / ss_hot (ohm)
   * - 200u, ng=40
     - -10.25
     - 5.432
     - 4.3 / 5.4
   * - 170u, ng=34 (chosen)
     - -10.41
     - 5.472
     - 5.0 / 6.4
   * - 160u, ng=32
     - -10.47
     - 5.489
     - not run

Every figure of the table is from the extracted core (s11 and trim at
ss_hot, one ``signoff sim`` run each, cc0ddb9 and two copies of it with
the switch changed in the netlist and the drawing). At 200u the same
commit gave 4.518 dB at tt.

The whole CI run of commit 476417e gives 4.552 dB at tt, 5.472 dB at
ss_hot, 4.136 dB at ss_cold and 3.966 dB at ff_cold, and 4.535 to
4.650 dB in the eight mismatch samples at tt. The nf row is met at tt and
nf_mismatch is met with 0.35 dB of margin. The ss_hot part of the nf row
misses by 0.47 dB. This pass was its third recorded attempt, after the
first LNTA pass and the second sizing pass of this section.

The breakdown below compares the circuit before this pass (commit
cc70773, the shunts already noiseless) with the merged one, at ss_hot, a
2 GHz LO and the code that the trim picked on each (``make breakdown``,
schematic core, because the extracted one has no device names). The
shares add up to the trim bench's estimate at that code and LO: on
cc70773 the trim bench gives the same 5.904 dB.

.. list-table:: Share of F at ss_hot, 2 GHz LO, schematic core
   :header-rows: 1
   :widths: 52 16 16

   * - Source of noise
     - cc70773, code 0
     - 476417e, code 1
   * - 50 ohm source
     - 1.094
     - 1.097
   * - CS unit PMOS, four units
     - 0.438
     - 0.407
   * - CS unit NMOS, four units
     - 0.420
     - 0.367
   * - Rbn and Rbp
     - 0.392
     - 0.394
   * - range switch
     - 0.328
     - 0.223
   * - CG mixer switch, RF side
     - 0.243
     - 0.211
   * - CS mixer switch, RF side
     - 0.120
     - 0.102
   * - CG devices, after cancellation
     - 0.067
     - 0.091
   * - tia_cs OTA
     - 0.212
     - 0.160
   * - tia_cg OTA
     - 0.167
     - 0.119
   * - tia_cg feedback network
     - 0.115
     - 0.060
   * - summing network
     - 0.211
     - 0.052
   * - tia_cs feedback network, baseband sides of the switches, rest
     - 0.086
     - 0.054
   * - F
     - 3.894 (5.904 dB)
     - 3.338 (5.235 dB)

The same commits give F = 4.11 and 3.52 on the extracted core (trim at
ss_hot, cc70773 and the whole CI run of 476417e), so the drawing adds
about 0.2 of F at ss_hot on both. The row needs F = 3.16, and 0.36 has to
go. No single share that is left can give that within the other rows:

- Rbn and Rbp (0.39) would need twice the resistance, and their drop comes
  out of the NMOS CG headroom, which is 109 mV at ss_cold against the
  100 mV row. A MOS current source in their place is noisier at the same
  headroom, and an inductor has no place in this front end.
- The CS units (0.77) would need about half as much gm again at ss_hot to
  give 0.26, which costs more current than the 0.4 mW left under the
  16 mW power row at tt. The current that rises with temperature is
  already in, and at 1.14 V the CS NMOS has little Vds left for more.
- The range switch (0.22) halves again only with about 85 fF more at
  rf_in, about 0.6 dB of S11, where 0.41 dB is left at ss_hot.
- The RF sides of the mixer switches (0.31) fall with wider switches,
  which add capacitance at both LNTA outputs and so raise the CS Miller
  capacitance and lower the CG input conductance, both of which S11 pays.
- The baseband (0.45 in all, mostly the two OTAs) falls with more OTA
  current, which the power row holds back, or with larger feedback
  resistors, which the 57.5 degree phase margin of tia_cg at ss_hot
  holds back (55 degrees is the limit, and R1 and R2 at 2.5 times gave
  54.5 degrees).
- The CG devices' residue (0.09) follows the cancellation offset of -26%
  at ss_hot, which lies below the trim range. The estimate is flat in the
  offset, and R2 10% lower gained 0.02 dB (section Mixers and TIAs).

Taking every one of these as far as its row allows buys roughly 0.1 to
0.15 of F, so we expect no more than about 5.3 dB at ss_hot from this
architecture at 1.14 V and 16 mW, as the review's bound said. The row
stays pending with 5.472 dB as its best figure on the extracted core.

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
- The sizing that followed (one Cxp, the bank at its first size, a 120u
  range switch and a 24u CS PMOS) was drawn, and its extracted core reads
  -11.09 dB at ss_hot, -11.07 dB at ss_cold, -11.14 dB at tt and
  -10.98 dB at ff_cold in range H with the LO running (s11 bench with the
  LO running, signoff sim on the extracted core). It carries 87 fF on
  rf_in, 73 fF on gn, 74 fF on gp and 72 fF on xp. The whole run of
  signoff/lnta_core.toml on these sizes gives the same range-H figures and
  -14.71, -14.59, -14.59 and -14.17 dB in range L at tt, ss_hot, ss_cold
  and ff_cold, with DRC clean, LVS matched and the open-strap fault caught
  (signoff run, SIGNOFF PASS for lnta_core).
- TopMetal1 may not cross a MIM edge (MIM.e in the kit's deck), so a top
  plate is reached only through TopVia2 from TopMetal2. TopMetal2 over a
  70 um plate is combed into 4 um straps, because a sheet wider than 30 um
  needs slits (Slt.c.TM2). Stacked rppd segments are spaced 0.3 um, so that
  their pSD and EXTBlock merge instead of failing pSD.b and EXTB.b.

- The conv bench on the extracted core took 20 minutes a corner with 150 ns
  of settling and a 4 ps step limit. With 60 ns of settling and a 10 ps
  step it takes 10 minutes, and gain_h, gain_l, gain step and power are the
  same to the printed digits (27.69, 15.1, 12.59 dB and 15.46 mW against
  27.69, 15.1, 12.58 dB and 15.46 mW, conv at tt on the extracted core).

- The core was redrawn after the review of the drawn core (findings 20 to
  23). The CS rows sit under the middle column of the bank, four units a
  row at a 9.4 um pitch. The NMOS row holds a dummy, the units, a dummy,
  Mrep_cs and a dummy, and the PMOS row a dummy, the units and a dummy.
  Every dummy keeps the units' own gap (1.45 um in the NMOS row, 5.53 um in
  the PMOS row). Each CS gate strap has two contact rows under 0.8 um of
  Metal1, with vias along its whole length onto a Metal2 bus that is
  doubled on Metal3 and Metal4 on its outer part. The bank is five columns
  of three slots, P N P N P, with the fixed pair in unit slots in the
  middle of the top row, where a TopMetal2 strap from the trunk feeds it.
  Each column drops its bottom plates on Metal5 straight onto its own
  row's bus, and the gn drops land inside the NMOS row. Mrep_cg continues
  the Mn row at the Mn finger width between shorted dummies, and Rbn is
  one segment of the Rrep row, which ends in a shorted dummy at each side.
  The script writes out the two rows and the bank's slots.
- We measure a feed as the resistance between node groups of the
  RC-extracted netlist, with the sources shorted, to each end alone and to
  all ends together (``golnt/feeds.py``, nodal analysis). ``make rc-check``
  extracts the core through ``checks/lnta_core_rc.toml``, prints the feeds
  and runs the trim bench at tt and ss_hot on the whole circuit through
  ``checks/golnt_rc.toml``. On the drawing of cc70773 it gives the review's
  25 ohm on gn and 9 ohm on gp. On the final drawing (82019e3, the core
  sizes of wip-core 5fb7690) every CS gate finger is under 3 ohm from its
  bank plates, and the mean finger sees 1.42 ohm on gn and 2.21 ohm on gp
  (29.6 and 15.6 ohm on cc70773).

  .. list-table::
     :header-rows: 1
     :widths: 46 27 27

     * - Feed, ohm (all ends together / worst end)
       - cc70773
       - 82019e3
     * - gn plates to the NMOS CS gates
       - 25.3 / 33.4
       - 0.82 / 1.44
     * - gp plates to the PMOS CS gates
       - 9.2 / 19.7
       - 0.91 / 2.26
     * - rf_in pin to the fixed caps
       - 1.32 / 1.44
       - 0.54 / 0.67
     * - rf_in pin to the range switch
       - 1.56 / 4.89
       - 1.05 / 4.48
     * - range switch to the switched caps
       - 1.76 / 1.98
       - 1.02 / 1.18
     * - rf_in pin to the Mn sources
       - 2.11 / 7.04
       - 1.52 / 6.36
     * - Cbn plate to the Mn gates
       - 20.8
       - 21.9
     * - Cbp plate to the Mp gates
       - 32.1
       - 33.8
     * - vss pin to the NMOS CS sources
       - 11.9 / 21.3
       - 0.52 / 7.88
     * - vdd pin to the PMOS CS sources
       - 21.8 / 26.7
       - 0.41 / 4.41

- The supply paths were the larger part of what the RC extraction cost.
  On cc70773 the vss and vdd pins sat at the left end of the rails, 12 and
  22 ohm from the CS sources, which degenerates the CS stage. The trim
  bench on that RC netlist gave 6.49 dB at tt and 7.62 dB at ss_hot, with
  cancellation offsets of -48% and -52%, against 5.04 and 6.14 dB on the
  capacitance-only extraction. The source straps of both CS rows are now
  tripled on Metal3 and Metal4, and the vss and vdd pins sit on them at the
  row centre. The top level must bring vss and vdd to these pins. The
  rails still feed the CG side, whose bias resistors are 375 ohm or more.
  A per-finger worst of 7.9 ohm on vss comes from the single via column of
  each source stripe, and the row as a whole sees 0.52 ohm.

  .. list-table::
     :header-rows: 1
     :widths: 52 16 16 16

     * - NF after trim (trim, --samples 0)
       - extraction
       - tt (dB)
       - ss_hot (dB)
     * - cc70773, old drawing and sizes
       - C
       - 5.044
       - 6.136
     * - cc70773, old drawing and sizes
       - RC
       - 6.490
       - 7.616
     * - 485c37f, new drawing, old sizes
       - C
       - 5.070
       - 6.168
     * - 485c37f, new drawing, old sizes
       - RC
       - 5.198
       - 6.307
     * - 8344070, c5fce55 sizes, bias.spice of this branch
       - RC
       - 4.878
       - 5.937
     * - 8344070 with the bias.spice of c5fce55
       - C
       - 4.735
       - 5.781
     * - 8344070 with the bias.spice of c5fce55
       - RC
       - 4.878
       - 5.945
     * - 4df1f11, 5881672 sizes, bias.spice of this branch
       - RC
       - 4.873
       - 5.909
     * - 4df1f11 with the bias.spice of wip-core c5826af
       - C
       - 4.750
       - 5.713
     * - 4df1f11 with the bias.spice of wip-core c5826af
       - RC
       - 4.913
       - 5.882
     * - 82019e3, 5fb7690 sizes, bias.spice of this branch
       - RC
       - 4.943
       - 5.984
     * - 82019e3 with the bias.spice of wip-core 6e3204b
       - RC
       - 4.979
       - 5.957

  On 8344070 the RC extraction costs 0.14 dB at tt and 0.16 dB at ss_hot
  against the capacitance-only one, where it cost 1.45 and 1.48 dB on
  cc70773. The bias.spice of c5fce55 moves the trim figures by under
  0.01 dB. On the final drawing with the wip-core bias.spice (c5826af) the
  RC extraction costs 0.16 dB at tt and 0.17 dB at ss_hot.

- The wider buses and drops cost capacitance. On the old sizes the drawing
  of 6b6dedc carried 107 fF on gn and 119 fF on gp against 73 and 74 fF on
  cc70773 (totals of the RC netlist), and the C-only NF at tt had risen
  from 5.044 to 5.090 dB (e965c41). Keeping the Metal3 and Metal4 parts of
  the gate buses 1 um off the source straps took that to 88 and 101 fF
  (a85faa9) for about 0.2 ohm more on each feed. A bank bar of 6 um
  doubled on TopMetal2 took the switch-to-bank feed from 0.90 to 0.67 ohm
  but added 11 fF on the bank, which sits on rf_in in range H, so the bar
  is 2 um of TopMetal1 again.
  Drops 2 um wide saved 2 fF only. Without the upper-metal copies of the
  Mn source strap and the switch drain strap rf_in carries 3.4 fF less, but
  those feeds rise from 1.52 and 1.04 to 2.51 and 1.38 ohm, so the copies
  stay.
- With the c5fce55 sizes the bank was 1.8 times larger, and its Metal5
  plates were most of what rf_in, bank, gn and gp carry to vss and vdd
  (266 fF against 192 fF on cc70773). S11 in range H at tt read -10.02 dB
  on 8344070 with the c5fce55 bias.spice and -10.01 dB on 4df1f11 with the
  bias.spice of wip-core c5826af, and -9.93 dB with the 6 um bar (5a8b773).
  With the bank back at its first size (5fb7690) the nets carry 213 fF,
  and the final drawing 82019e3 reads -10.70 dB at tt in range H with the
  bias.spice of wip-core 6e3204b (s11 with ``--at range_h=1``). The other
  corners and range L were not run.
- Left open: the CG gate feeds keep their 0.3 um Metal2 bias buses, 22 and
  34 ohm from Cbn and Cbp. The CG noise is cancelled, so they were left.
- On the merged circuit (cc0ddb9, with the doubled TIA resistors and the
  200u range switch) ``make rc-check`` prints the same feeds as above and
  gives 4.686 dB at tt and 5.615 dB at ss_hot on the RC netlist, against
  4.518 and 5.432 dB on the capacitance-only extraction of the same commit
  (trim, one run each), so the wire resistance still costs 0.17 and
  0.18 dB. Most of what is left sits in series with the input: 1.5 ohm
  from the rf_in pin to the Mn sources and about 2 ohm from the pin
  through the range switch to the bank are uncancelled, because they sit
  in series with the source. On the final circuit (170u switch, the
  circuit of commit 476417e) ``make rc-check`` gives 4.707 dB at tt and
  5.641 dB at ss_hot, against 4.552 and 5.472 dB in the whole CI run of
  that commit, with the feeds as in the table above and 1.06 ohm from the
  rf_in pin to the 34 switch fingers.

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

- The stability bench carried its own copy of the OTA sizes of both TIAs,
  so a change in one file would have left it judging another OTA. Each TIA
  now takes its OTA from one cell (``tia_cg_ota`` and ``tia_cs_ota``), and
  ``ota`` has its sense inputs as separate ports, which each TIA joins to its
  outputs. The stability bench instantiates the same two cells with the
  loops broken between the ports. Its tables at tt are identical byte for
  byte to those before the change, with 72.88 and 72.58 degrees (dm and cm)
  in range L and 73.88 and 72.86 degrees in range H (tia_stb, tt).

- TIA feedback resistors doubled for noise (commit 9f868da). R1 went from
  2.4 to 4.8 kohm and R2 with its trim bank from 1.18 to 2.36 kohm at
  code 3, and every feedback cap was halved (tia_cg 1.25 and 3.75 pF,
  tia_cs 2.55 pF), so R Cf stays 6 ns. The range-L legs were doubled with
  their 13 ohm switches counted (R1 leg 1.28 kohm, R2 leg 5.7 kohm) and the
  range-L bank with them, so one LSB stays 3.1% of R2 in both ranges. The
  feedback resistors' noise current halves, and the summing network's
  noise falls against the doubled TIA gain. F fell by 0.356 at ss_hot and
  0.218 at tt, as the review's first-order scaling gave (0.34 and 0.21).
  The estimate lands at 5.74 dB at ss_hot and not near 5.6 dB, because it
  started from 6.14 dB on the extracted core. The runs below are on the
  extracted core except tia_stb (schematic), one run a figure. Figures
  marked CI come from the last whole CI run (commit 2c8f17f, the README
  table), and the other figures before from our runs on commit cc70773.
  The CI figures of nf_db still hold the second count of the switch noise
  (about 0.3 dB).

  .. list-table:: Doubled TIA resistors against the sizes before
     :header-rows: 1
     :widths: 30 12 14 14

     * - Figure
       - Corner
       - Before
       - After
     * - nf_db after trim (code)
       - tt
       - 5.044 dB (0)
       - 4.736 dB (0)
     * - nf_db after trim (code)
       - ss_hot
       - 6.136 dB (2)
       - 5.742 dB (0)
     * - nf_db after trim (code)
       - ss_cold
       - 4.525 dB (0)
       - 4.235 dB (0)
     * - nf_db after trim (code)
       - ff_cold
       - 4.474 dB (0)
       - 4.202 dB (0)
     * - nf_db after trim, 8 mismatch samples
       - tt
       - 5.257 to 5.388 dB (CI)
       - 4.670 to 4.769 dB
     * - cancellation offset after trim
       - tt, ss_hot
       - -7.5%, -19.8%
       - -14.2%, -29.7%
     * - pm_dm, least (tia_stb)
       - tt, ss_hot
       - 72.88, 64.73 deg
       - 63.40, 57.51 deg
     * - pm_dm, least (tia_stb)
       - ss_cold, ff_cold
       - 80.46, 71.87 deg (CI)
       - 69.57, 62.90 deg
     * - pm_cm, least (tia_stb)
       - tt, ss_hot
       - 72.58, 68.05 deg
       - 75.72, 70.73 deg
     * - conversion gain, range H (conv)
       - tt, ss_hot
       - 27.63, 25.82 dB (CI)
       - 33.45, 31.60 dB
     * - gain step (conv)
       - tt, ss_hot
       - 12.59, 12.23 dB (CI)
       - 12.67, 12.27 dB
     * - gain step (conv)
       - ss_cold, ff_cold
       - 12.16, 13.08 dB (CI)
       - 12.20, 13.14 dB
     * - power, range H (conv)
       - tt
       - 15.47 mW (CI)
       - 15.47 mW
     * - S11 with the LO running, worst (s11)
       - tt, ss_hot
       - -11.13, -11.11 dB (CI)
       - -10.97, -10.92 dB
     * - S11 with the LO running, worst (s11)
       - ss_cold, ff_cold
       - -11.09, -10.99 dB (CI)
       - -10.89, -10.91 dB
     * - iip3_l (model)
       - tt, ss_hot
       - 8.98, 9.544 dBm
       - 9.174, 9.716 dBm
     * - iip3_l (model)
       - ss_cold, ff_cold
       - 8.978, 9.146 dBm (CI)
       - 8.595, 9.362 dBm
     * - range-L output swing, tia_cg and tia_cs (model fit)
       - tt
       - 0.237, 0.348 V
       - 0.412, 0.420 V
     * - range-L output swing, tia_cg and tia_cs (model fit)
       - ss_hot
       - 0.212, 0.312 V
       - 0.370, 0.382 V
     * - model_agreement (agreement)
       - tt, ss_hot
       - 0.7236, 0.5416 dB (CI)
       - 0.7498, 0.546 dB
     * - model_agreement (agreement)
       - ss_cold, ff_cold
       - 0.5883, 0.7364 dB (CI)
       - 0.5915, 0.7719 dB

  The startup bench reads at most 0.0072 mV of settle error and 0.046 mV
  of restart error over the four corners, as before. The phase margin at the four crossings is at least 60.58 degrees
  (ff_hot_low, dm). The swing grew because the OTA outputs carry half the
  feedback current, but at twice the gain the CS path reaches its limit at
  0.6 of the input it did before, so its range-L compression point is
  about 4 dB lower, while the IIP3 row keeps 15 dB of margin. S11 rose by
  0.08 to 0.20 dB and is worst at ss_cold (-10.89 dB), as the TIA input
  resistance in range H at tt (model fit) rose from 96.6 to 152 ohm on the CG path and
  from 34.5 to 59.7 ohm on the CS path.
- The phase margin is what limits the factor. The least margin is the
  differential one of tia_cg in range H at ss_hot, 66.47 before and 57.51
  degrees after. Its crossover fell from 40 to 25 MHz, because the feedback
  factor above the R1 Cf zero (26 MHz) is Cf/(Cf + Cin) and halved, and
  at 10 to 25 MHz the loop phase is near its lowest (-131 degrees at
  10 MHz). The loop gain at 10 MHz fell from 17.4 to 12.8 dB. We tried
  other factors on both TIAs (trim at ss_hot and tt, tia_stb at ss_hot, in
  a copy of commit cc70773 with the TIA sizes scaled the same way).

  .. list-table:: Factor on R1 and R2, feedback caps divided by it
     :header-rows: 1
     :widths: 16 14 14 16

     * - Factor
       - nf_db ss_hot
       - nf_db tt
       - pm_dm ss_hot
     * - 1 (before)
       - 6.136 dB
       - 5.044 dB
       - 64.73 deg
     * - 1.5
       - 5.868 dB
       - 4.836 dB
       - 61.48 deg
     * - 1.7
       - 5.808 dB
       - 4.789 dB
       - 59.78 deg
     * - 2
       - 5.742 dB
       - 4.736 dB
       - 57.51 deg
     * - 2.5
       - 5.670 dB
       - 4.674 dB
       - 54.48 deg, fails

  We keep 2, which leaves 2.5 degrees of margin. Above it each step of 0.5
  buys about 0.07 dB and 3 degrees. R2 at 1.8 with R1 at 2 gave 5.739 and
  4.714 dB (codes 2 and 0) and 57.52 degrees, a gain of 0.02 dB at tt, so R2
  stays at twice its old value.
- The trim now picks code 0 at tt and ss_hot, at offsets of -14% and
  -30%, so the NF optimum lies below the trim range. The estimate is flat
  there (code 0 to 7 spans 0.07 dB at tt and 0.04 dB at ss_hot at 2 GHz),
  and the bank's alpha, which is being changed in the core, moves the
  offset as well, so R2 was not re-centred.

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
- The cancellation offset took the channel-noise vector of the NMOS CG
  device by its device name, which an extracted core no longer has. It now
  comes from a test current between cg_rf and rf_in, the channel-noise
  position of both CG devices at RF (the PMOS source is bypassed to rf_in by
  Cxp), and its transfers to the two sensed path currents at the 1 GHz
  fundamental. At tt and code 3 the two give 10.728067% and 10.728067%, with
  CS-to-CG transfer ratios of 2.5655653 either way (trim, schematic, one run
  each).
- The trim harness is a netlist (``benches/trim_harness.sp``) that the trim
  command includes after the kit header and the cell netlist, and lnta_core
  comes from the cell netlist alone. The run log names the core that was
  simulated (``lnta_core: schematic`` or ``lnta_core: extracted``), and a
  netlist that defines lnta_core twice or not at all fails. The mixer sizes
  still come from the Xmix lines of the top level, as ``.param`` lines
  written by the command. At tt the per-code table is unchanged to its last
  digit, with nf_db 4.709 dB, nf_untrimmed_db 4.709 dB, trim_code 3 and
  cancel_offset_pct 10.73% (trim, schematic core listed as a cell).
- At ff_cold_wcs (a crossing, see below) every operating point of the trim
  deck needed gmin stepping, and the baseband ones after some code changes
  converged only by source stepping. The run check took any failed gmin
  stepping as a failed run. It now fails only when source stepping fails
  too, and the trim command checks that both TIA outputs sit within 100 mV
  of vcm at every code and LO, not only at the first operating point.

- The folding check (``make folding``) drives the kit's mixer switches
  from the biased core at its operating point, with both mixers loaded as in
  golnt and the four TIA inputs held at 3/8 vdd by ideal sources, at the
  four CI corners and at 0.5 and 2 GHz LO. Two 90-period transients with
  the held inputs 10 mV apart, once each way, give each side's baseband
  shunt from the change of its mean current over the last 60 periods. We
  compare it with the harness's shunt, 2 R_out in parallel with
  1/(2 f_LO C), plus the on-resistance of the switch that the harness keeps
  in series. The two sides agree within 2%, so one figure a path is given.

  .. list-table:: Baseband shunt of each path, make folding on commit f5dba9f (p side)
     :header-rows: 1
     :widths: 12 8 16 16 16 16

     * - Corner
       - LO
       - CG transient
       - CG estimate
       - CS transient
       - CS estimate
     * - tt
       - 0.5 GHz
       - 1778 ohm
       - 1612 ohm
       - 236 ohm
       - 255 ohm
     * - tt
       - 2 GHz
       - 893 ohm
       - 781 ohm
       - 154 ohm
       - 154 ohm
     * - ss_hot
       - 0.5 GHz
       - 1833 ohm
       - 1653 ohm
       - 250 ohm
       - 263 ohm
     * - ss_hot
       - 2 GHz
       - 910 ohm
       - 803 ohm
       - 166 ohm
       - 160 ohm
     * - ss_cold
       - 0.5 GHz
       - 1832 ohm
       - 1638 ohm
       - 242 ohm
       - 262 ohm
     * - ss_cold
       - 2 GHz
       - 914 ohm
       - 790 ohm
       - 162 ohm
       - 156 ohm
     * - ff_cold
       - 0.5 GHz
       - 1741 ohm
       - 1592 ohm
       - 225 ohm
       - 241 ohm
     * - ff_cold
       - 2 GHz
       - 896 ohm
       - 768 ohm
       - 145 ohm
       - 147 ohm

- The check asks for agreement within 10%. On the present mixers (4 and
  32 fingers) the CS path meets it everywhere (0.2 to 7.6%). The CG path
  meets it only at ff_cold and 0.5 GHz (9.4%): it misses by 10.1 to 11.9%
  at 0.5 GHz and by 13.2 to 17.5% at 2 GHz, the transient above the
  estimate, with the two sides within 1.5% of each other. The run took
  80 minutes with two runs at a time, beside ``make plots``. With the
  earlier switches of 3 and 12 fingers the CG gap was 15 to 23% and the CS
  path missed at 2 GHz by 11 to 17%; so the wider switches closed the CS
  gap and part of the CG one. Three trials at tt and 2 GHz on those
  earlier switches narrowed the CG gap down. With ideal 65 and 16 ohm
  switches and no junctions the CS gap closed to 2% while the CG gap
  stayed at 24%, so the CG gap does not come from the kit's switches.
  Summing the CG node conductance over the odd harmonics to 15 f_LO, with
  the charge of its capacitance at 15 f_LO, moves the CG estimate by 1.5
  to 2.3% only (the "from every harmonic" figure the bench prints).
  Holding the CS mixer on while the CG node is measured, as the running LO
  does, raised the CG estimate by 3.5%. The rest of the CG gap is not
  explained yet, and it is listed in the pending file. The estimate's CG
  shunt is the lower one at every point, so it overstates the
  switched-capacitor noise current and the OTA noise gain of that path.
- The same bench then injects a seeded noise current at each mixer input
  in a 420-period transient with the held inputs at the common mode. The
  current is a PWL at 64 f_LO from fixed seeds, white to 16 f_LO, at 100
  times the density that .noise gives for the circuit's own noise at that
  input (1.3e-10 A/rtHz on the CG path and 6.4e-10 A/rtHz on the CS path at
  tt and 2 GHz), so that the transient's numerical noise stays far below
  it. The density of i_p - i_n is averaged over 0.02 to 0.25 f_LO (92
  bins). The same noise, passed in Python through the held-LO transfer of
  the bench and an ideal +-1 square wave, removes the spread of one
  realization. On the present mixers (make folding on commit f5dba9f)
  the transient reads 1.000 to 1.029 of it on the CG path and 0.958 to
  1.021 on the CS path at every corner and both LOs (1.026 to 1.058 and
  0.998 to 1.030 on the earlier switches). Against the estimate's weights
  2 (2/(n pi))^2 to 15 f_LO with the tail it reads 0.72 to 0.80 (CG) and
  0.78 to 0.93 (CS), and the ideal switches read nearly the same
  fractions of it, so that spread belongs to the seeded realization (13%
  one sigma over 92 bins) and not to the folding. The tail adds 0.3 to
  1.4% to the harmonics up to 15 f_LO, and the injected noise has none by
  construction. The harmonic weights therefore hold, with the running
  switches folding within 3% of ideal ones on the CG path and within 4%
  on the CS path.
- An earlier short run of 100 periods at tt and 2 GHz read 2.0 on the CG
  path against the weights, from 23 bins. The same realization through
  ideal switches gave 1.01 of the transient, so the high reading came from
  the seeded noise and not from the mixer. We compare against the same
  noise for that reason.

- The estimate counted the charge noise of each mixer input node twice. The
  RF harness keeps one switch on and noisy, and its noise through the node
  capacitance, folded over the odd harmonics to 15 f_LO with the tail, is
  the charge-sampling noise of that node, about 4kT 4 f_LO C of i_p - i_n.
  The baseband harness then added the same noise through noisy
  1/(2 f_LO C) shunts. The shunts are noiseless loads since commit cc70773.
  On that commit the estimate after trim is 5.044 dB at tt (code 0) and
  6.136 dB at ss_hot (code 2), 0.300 and 0.329 dB below the 5.344 and
  6.465 dB of the last whole CI run (trim, extracted core, one run each).
  At ss_cold and ff_cold it is 4.525 and 4.474 dB (code 0), against 4.818
  and 4.732 dB.
- A pytest case (``tests/test_charge_noise.py`` with the deck
  ``tests/cases/switch_noise.sp``) checks that count. Eight copies of one
  mixer node of 0.2 pF, with no other conductance, are commutated at 2 GHz
  by ideal 50 ohm switches into 0 V virtual grounds. Each switch carries a
  series noise voltage of 4kTR from a fixed seed, linearly interpolated
  from 400 samples a period, so it is white to about 100 f_LO. RC is 10 ps,
  a third of 1/(15 f_LO), and the fold gives 0.953 of 4kT 4 f_LO C, close
  to the real mixers at 2 GHz. The density of i_p - i_n, averaged up to
  0.1 f_LO over 500 periods (400 bins, 5% one sigma), reads 0.981 of the
  estimate's count and 0.49 of a count of two. The test asks for 15%.
- Ten seeds (4000 bins, 1.6% one sigma) read 0.991 of the estimate and
  0.945 of 4kT 4 f_LO C. The interpolated source lacks about 5.6% of the
  noise that the node integrates, and the band costs 0.8%, so 0.936 was
  expected. The noise enters through an XSPICE filesource. A PWL source of
  that length made ngspice search its points at every step, 13 s of matrix
  load for 50 periods against 0.1 s. The filesource sets no breakpoints, so
  the step is held to half a noise sample. A whole sample read 2.4% higher
  (1.016 of the estimate on the same seeds).
- The fold falls short at low LO frequencies. Past 15 f_LO it takes the
  density as flat, but a node whose RC corner lies above 15 f_LO still
  rises there. With the switches of the model fit at tt (68.6 and 18.4 ohm)
  and the node capacitances at ss_hot (0.211 and 0.769 pF), RC is about
  14 ps on both paths, and the closed form gives 0.98 of the charge noise
  at 2 GHz, 0.96 at 1.5 GHz, 0.90 at 1 GHz and 0.67 at 0.5 GHz. nf_db is
  the worst LO, which is 2 GHz, so it keeps nearly all of that noise, but
  the estimate at 0.5 and 1 GHz leaves part of it out.
- Cause of the CG gap of the folding check (pending item ``folding_shunt``).
  The bench offsets the held inputs of both paths at once and in phase, so
  the CS node swings with the CG node, while the estimate reads the CG node
  with the CS switches off. We took the two-port admittance of the two
  mixer input nodes from a .ac of the trim harness with both switches off
  (tt, extracted core, commit 9f868da, 0.5 to 2 GHz) and ran ideal-switch
  transients of the two nodes with that admittance at f_LO, the bench's
  on-resistances at tt (48.7 and 6.1 ohm), held inputs 10 mV off the
  common mode and 60 periods. At 2 GHz the CG node has 235 fF to ground
  and 36 fF to the CS node.

  .. list-table:: CG baseband shunt, ideal switches on the core's admittance (tt)
     :header-rows: 1
     :widths: 10 14 14 14

     * - LO
       - Estimate
       - CG path alone
       - Both paths in phase
     * - 0.5 GHz
       - 1619 ohm
       - 1674 ohm
       - 1726 ohm
     * - 1 GHz
       - 1178 ohm
       - 1232 ohm
       - 1334 ohm
     * - 1.5 GHz
       - 935 ohm
       - 973 ohm
       - 1089 ohm
     * - 2 GHz
       - 782 ohm
       - 804 ohm
       - 921 ohm

  Driven in phase, the CG shunt reads 7 to 18% above the estimate, close to
  the 10 to 14% that make folding gave at tt. Driven alone, which is how
  the CG TIA's own OTA noise sees it, the gap is 3 to 5%, about the size of
  the harmonic sum tried before (1.5 to 2.3%). This simple model does not
  hold for the CS path, where it gives 8 to 18% below the estimate in phase
  against 0.2 to 7.6% from make folding.
- A copy of the folding bench with the CS inputs held at the common mode
  confirmed it on the kit's switches at tt and 2 GHz (extracted core,
  commit 9f868da, shunt transients only, 8.4 minutes). The CG shunt read
  806 and 814 ohm on the p and n sides against the estimate's 781 ohm, 3.3
  and 4.3% above it, and 893 and 902 ohm in the same run with both paths
  offset as the bench does. So most of the CG gap comes from the check's
  drive and not from the estimate. Offsetting one path at a time (or the CS
  inputs the other way in a second pair of runs, and averaging) would fix
  the check, at the cost of two more shunt transients a run.
- The folding bench now offsets one path at a time, in two more shunt
  transients a run. ``make folding`` on the circuit of commit 476417e (the
  2 GHz runs started by hand, four at once, after the 0.5 GHz pairs)
  gives the figures below, each the worse of the p and n sides.

  .. list-table:: Baseband shunt against the estimate's, make folding on the circuit of 476417e
     :header-rows: 1
     :widths: 12 8 18 18 22

     * - Corner
       - LO
       - CG path
       - CS path
       - CS path, node summed over the harmonics
     * - tt
       - 0.5 GHz
       - +5.2%
       - +13.6%
       - +4.2%
     * - tt
       - 2 GHz
       - +4.2%
       - +11.1%
       - +5.4%
     * - ss_hot
       - 0.5 GHz
       - +5.6%
       - +13.3%
       - +4.9%
     * - ss_hot
       - 2 GHz
       - +3.8%
       - +12.0%
       - +6.6%
     * - ss_cold
       - 0.5 GHz
       - +6.6%
       - +10.5%
       - +4.3%
     * - ss_cold
       - 2 GHz
       - +4.8%
       - +10.3%
       - +5.3%
     * - ff_cold
       - 0.5 GHz
       - +4.9%
       - +17.5%
       - +4.5%
     * - ff_cold
       - 2 GHz
       - +4.6%
       - +13.2%
       - +6.7%

  The CG path now meets the 10% of the check everywhere. The CS path,
  which the in-phase drive of the CG path had pulled down, now reads 10.3
  to 17.5% above the estimate. Its output conductance is not flat over the
  LO harmonics, and the estimate reads it at f_LO alone. Summed over the odd
  harmonics to 15 f_LO, as the bench's "from every harmonic" figure does,
  the CS gap falls to 4.2 to 6.7%. The estimate's lower CS shunt
  overstates the CS path's switched-capacitor noise and OTA noise gain, so
  the NF estimate errs on the high side. The folding of a seeded noise
  current through the running switches reads 0.998 to 1.025 of ideal
  switches on the CG path and 0.961 to 1.007 on the CS path. The 0.5 GHz
  runs took 22 minutes a pair, and the four 2 GHz runs 20 minutes side
  by side.

Crossings
---------

The CI corners take each row to its worst case, but the specification's
ranges also allow four crossings of process, supply, temperature and the
passives. ``make crossings`` runs the shortest bench of each block once at
each of them through ``checks/golnt_checks.toml``, a configuration outside
``signoff/`` that includes ``signoff/golnt.toml`` and adds the four corners,
so CI never runs it.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 8 16

   * - Corner
     - Process
     - VDD
     - Temp
     - res, cap, hbt
   * - ss_hot_wcs
     - ss
     - 1.14 V
     - 85 C
     - wcs, wcs, wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - typ
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -20 C
     - wcs, wcs, wcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs, bcs, bcs

We ran it once on the schematic, with the LNTA core before its second sizing
pass (one Cxp, 20% more CG current). The s11 bench was the one with the LO held static. The trim bench
ran with lnta_core listed as a cell from its schematic, because the trim
command takes the core from the cell netlist alone. Each figure is the worst
of the run (both ranges for s11 and tia_stb).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Figure (bench)
     - ss_hot_wcs
     - ff_hot_low
     - ff_cold_wcs
     - ss_cold_bcs
   * - cg_vds_margin_mv (core_op)
     - 141.4
     - **54.6**
     - 136.7
     - 199.2
   * - range_switch_ron_ohm (core_op)
     - 6.85
     - 5.48
     - 4.01
     - 5.56
   * - s11_worst_db (s11, LO static)
     - -10.48
     - -10.88
     - -11.15
     - -10.98
   * - gain_h_db (conv)
     - 26.99
     - 27.47
     - 29.36
     - 27.07
   * - gain_step_db (conv)
     - 12.98
     - 13.51
     - 13.08
     - 13.95
   * - power_h_mw (conv)
     - 14.05
     - 15.16
     - 16.94
     - 13.74
   * - pm_dm_deg (tia_stb)
     - 72.82
     - 69.21
     - 81.65
     - 70.51
   * - pm_cm_deg (tia_stb)
     - 72.81
     - 70.69
     - 78.98
     - 66.72
   * - settle_error_mv (startup)
     - 0.0036
     - 0.00011
     - 0.0015
     - 0.000019
   * - restart_error_mv (startup)
     - 0.026
     - 0.0018
     - 0.016
     - 0.00027
   * - nf_db, estimate (trim)
     - 5.518
     - 5.328
     - 3.970
     - 4.429
   * - trim_code (trim)
     - 7
     - 6
     - 0
     - 3
   * - cancel_offset_pct after trim (trim)
     - 1.4
     - 13.0
     - 20.1
     - 5.5

- The CG headroom misses at ff_hot_low. The PMOS CG device has 253 mV of Vds
  against 198 mV of Vdsat, so 55 mV of margin against the 100 mV row, while
  the NMOS keeps 306 mV (core_op, ff_hot_low). No CI corner combines a fast
  process with the low supply and the hot end. On the present core,
  core_op alone was rerun at the four crossings: 66.8 mV at ff_hot_low and
  133.5 to 193 mV elsewhere (signoff sim of checks/golnt_checks.toml). The
  PMOS gate divider traded this margin against the NMOS margin at ss_cold,
  which was 110 mV.
- The PMOS CG gate now sits a fixed 0.2 V below cg_rf (LNTA core, third
  pass). core_op then gives 112.4 mV at ff_hot_low (PMOS), 119.3 mV at
  ss_hot_wcs, 189.4 mV at ff_cold_wcs and 152.2 mV at ss_cold_bcs, with
  109.3 mV at ss_cold, the least of the CI corners (commit 5fb7690).
- The power row is judged at typical only, so 16.94 mW at ff_cold_wcs does
  not count against it, although ``signoff sim`` prints it as missed there.
- The NF estimate at ss_hot_wcs (5.52 dB) and ff_hot_low (5.33 dB) is above
  the 5.0 dB row, as it is at the ss_hot CI corner (5.73 dB). At
  ff_cold_wcs the offset stays at +20% with the trim at code 0, the end of
  its range, because the CS output resistance moves the cancellation more
  than the trim spans. The NF there is 3.97 dB.
- The OTAs and TIAs keep at least 66.7 degrees of margin at every crossing,
  and start-up settles within 0.03 mV, so nothing in them needed mending.
  The trim deck itself failed at ff_cold_wcs at first, which is recorded
  under the noise estimate above.

``make crossings`` was rerun on the circuit of commit 476417e, with the
extracted core in s11, trim and conv and the LO running in s11. Each
figure is the worst of the run (both ranges for s11 and tia_stb).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Figure (bench)
     - ss_hot_wcs
     - ff_hot_low
     - ff_cold_wcs
     - ss_cold_bcs
   * - cg_vds_margin_mv (core_op)
     - 119.3
     - 112.4
     - 189.4
     - 152.2
   * - range_switch_ron_ohm (core_op)
     - 6.99
     - 5.80
     - 4.24
     - 5.63
   * - s11_worst_db (s11, LO running)
     - -10.17
     - -10.45
     - -10.77
     - -10.74
   * - gain_h_db (conv)
     - 32.13
     - 32.85
     - 34.36
     - 32.53
   * - gain_step_db (conv)
     - 12.19
     - 12.75
     - 12.36
     - 13.11
   * - power_h_mw (conv)
     - 13.55
     - 15.80
     - 16.71
     - 13.57
   * - pm_dm_deg (tia_stb)
     - 63.29
     - 60.58
     - 70.38
     - 62.15
   * - pm_cm_deg (tia_stb)
     - 76.12
     - 73.20
     - 82.26
     - 69.87
   * - restart_error_mv (startup)
     - 0.031
     - 0.0043
     - 0.027
     - 0.00028
   * - nf_db, estimate (trim)
     - 5.349
     - 5.146
     - 3.853
     - 4.257
   * - trim_code (trim)
     - 2
     - 0
     - 0
     - 0

- Every project and specification row that CI judges holds at the four
  crossings except the NF estimate at ss_hot_wcs and ff_hot_low, which
  misses 5.0 dB as it does at the ss_hot CI corner, and the power, which
  is judged at tt only (16.71 mW at ff_cold_wcs). signoff sim prints both
  as missed, so the trim and conv runs there exit 1.
- S11 keeps 0.17 dB of margin at ss_hot_wcs in range H, against 0.41 dB
  at the ss_hot CI corner, which differs from it in the resistor and
  capacitor corners. The CG headroom holds 112.4 mV at ff_hot_low with the
  fixed PMOS gate offset.

Model
-----

``model/golnt_bb.va`` is the equivalent-baseband model, compiled by OpenVAF
into ``build/model/golnt_bb.osdi``. A baseband tone at f stands for an RF tone
f above the 1 GHz LO. The input node carries Rb and the CG current, the CS
current follows alpha times the rf_in swing, and each stage has gm and gm''
terms. Two current dividers take each path to its TIA: the LNTA output
against the mixer input at the LO, then the switch node capacitance against
the switch and TIA input at the IF. After the 2/pi conversion each TIA has its
transimpedance and one pole, and each output side a tanh swing limit with
its own even-order and cubic terms. The CS outputs reach the 10 kohm, 1 pF
load crossed, through the summing resistors.

``golnt/model.py`` fits every parameter in one ngspice run at the run's
corner, on the extracted core with schematic mixers and TIAs, in the harness
``benches/model_fit.sp``. The LNTA terms come from a DC sweep of rf_in and xp
together and of gn and gp in the ratio of their swings at the LO, with
cg_rf and cs_rf held at the operating point. Dividers, alpha and the
transimpedances come from .ac at the LO with one switch held on, and at
100 kHz and 10 MHz. The output-stage terms come from a DC sweep of each TIA's
input current in range L. Nothing fitted is committed.

We keep the LNTA's gm' terms out of the model's signal path. In a
real-valued baseband model they would turn the 10 and 11 MHz tones into
products at 1, 20, 21 and 22 MHz and pass them to the output, while in the
circuit those products sit at 1 MHz and near 2 f_LO, where the
single-balanced mixers do not convert them to the differential baseband.
The model therefore leaves out their second-order interaction through the
input node. The fit prints gm' (gm2_cg_ma_per_v2 and gm2_cs_ma_per_v2) so that
its size can be judged. The output stages keep their gm' terms, which cancel
between the two sides as in the TIAs.

Figures of the present design, from the whole CI run of commit 2c8f17f
(model and agreement benches, extracted core):

=========  =========  ===========  ===========  ==========  ==========
Corner     iip3_l     gain error   gain error   model H     model L
           (dBm)      H (dB)       L (dB)       (dB)        (dB)
=========  =========  ===========  ===========  ==========  ==========
tt         8.98       0.60         0.72         28.23       15.76
ss_hot     9.54       0.49         0.54         26.32       14.14
ss_cold    8.98       0.48         0.59         28.57       16.52
ff_cold    9.15       0.57         0.74         28.64       15.72
=========  =========  ===========  ===========  ==========  ==========

The transistor conversion gains of the same run are 27.63 and 15.04 dB
(tt), 25.82 and 13.60 dB (ss_hot), 28.09 and 15.93 dB (ss_cold) and 28.07 and
14.98 dB (ff_cold). The model bench took 35 s a corner (four corners side by
side, one thread each). The agreement bench took 6.7 to 7.7 CPU minutes a
corner, most of it the conv deck, when last timed, before the TIA sweep went
to 1 uA steps.

iip3_l is extrapolated from -70 and -65 dBm per tone, where the products
follow slopes 1 and 3. From -35 dBm up the IM3 slope rises above 3, because
the TIA outputs reach their swing limits (0.21 to 0.26 V a side for tia_cg and
0.31 to 0.37 V for tia_cs in range L). At -20 dBm per tone the model's IM3 is
36.2 dB below the fundamental at tt, a single-point IIP3 of -1.9 dBm, and -0.6
to -2.2 dBm at the other corners.

- The first fit read the conversion gain 1.06 dB high in range H and 1.12 dB
  high in range L (agreement, tt). It took the mixer input in operation as
  the held-LO input with the TIA's IF impedance scaled by 2/pi^2 in place of
  its RF one, and converted all the current that entered the mixer. A run of
  the fit harness with the LO running (tt, range H, outside CI) reproduced
  the conv gain of 27.68 dB and showed that only 0.617 (CG) and 0.573 (CS) of
  the current into the coupling capacitor reached the TIAs as differential
  current, against 2/pi = 0.637. The rest charges the switch node's
  capacitance, which each LO period hands from one TIA input to the other.
  The fit now divides the converted current between that switched
  capacitance, 1/(2 f_LO C) with C from the node's admittance with both
  switches off, and the on switch with the TIA input at the IF. The error
  fell to 0.55 and 0.65 dB (agreement, tt). A second try that moved the whole
  division to the baseband (2 R_out in parallel with the switched
  capacitance, as in the trim harness) read the CG path 0.67 dB low and the
  CS path 1.62 dB high against the same transient, so it was dropped.
- A tanh limit sized from the cubic term of the TIA DC sweep within +-0.15 V
  a side gave limits of 2.3 to 3.8 V, while the sweep shows the outputs
  clip hard near 0.28 V (tia_cs, ss_hot) and fold back beyond. The limit is
  now the smaller excursion of the sweep, and the cubic term the sweep's own
  minus the tanh's -1/(3 vsw^2).
- The range-L bank polarity fault does not reach the model bench, whose fit
  harness instantiates the core with its own range source, as the trim
  harness does. It would not fail iip3_l either: the range-H parameters in
  range L give 1.2 dBm, and the range-L TIAs with the range-H LNTA and mixer
  terms 2.8 dBm (tables of the ss_hot model run), against the limit of
  -6 dBm. A sign slip in the fit was planted on iip3_l first
  (``tests/faults/model_output_cubic.patch``), which adds the tanh's own
  cubic term where it should be removed. It gave -9.32, -8.56, -9.48 and
  -9.32 dBm at tt, ss_hot, ss_cold and ff_cold (model bench, patched copy),
  and -9.24 dBm at tt with the present fit and sweep.
- Ten circuit slips did not fail iip3_l. Each was a patched copy of the
  tree, model bench at tt, with the fit of commit 56b092a (clean:
  8.91 dBm). A slip in the core was made in both its schematic and
  ``layout/lnta_core.py``, since the benches simulate the extracted core.

  =====================================================  ===========
  Slip                                                   iip3_l (dBm)
  =====================================================  ===========
  tia_cg range-L switches on the range_h pin, not its
  inverse (range-H transimpedance in range L)            8.32
  OTA output current sources 2u a finger, not 10u
  (a fifth of the current; swing limit 42 mV, tia_cg)    -2.57
  summing resistors 1.52u long, not 15.2u (200 ohm)      5.28
  CG gate replica fed 5 uA, not 40 uA (bias leg ng=1)    3.47
  CG gate replica fed 80 uA (bias leg ng=16)             10.98
  CS PMOS gate divider resistors swapped                 10.29
  CG PMOS gate divider resistors swapped                 11.06
  Rfp 12.9u long, not 129u                               8.77
  vcm tapped at 5/8 of vdd, not 3/8                      9.26
  vcm tapped at 2/8 of vdd                               7.52
  =====================================================  ===========

  At the low levels where the intercept is taken, range L is held by the
  CG input stage, whose gm'' alone gives 10.2 dBm. Even a CG device in
  weak inversion would give only about -1 dBm, since the input node is
  matched and the ratio gm''/gm of an exponential device is 1/(6 (n Vt)^2).
  The TIA output stages clip hard rather than bend, and the tanh limit
  that models this carries a cubic term that the fit cancels, so an
  output stage moves the intercept only through what its sweep shows
  within half its swing. The 2u slip above showed -3.5 per square volt
  there, less than half of what fails the row. An eleventh slip, tia_cg's
  OTA with nout=4 in place of 24 (output stage and its current sources
  both a sixth), gave -0.55 dBm with the 5 uA sweep (model bench at tt).

- The circuit fault on iip3_l is the same slip with a dropped zero: the
  OTA output current sources drawn 1u a finger
  (``tests/faults/tia_output_starved.patch``). Each TIA output stage then
  limits at 18 mV a side (tia_cg) and 30 mV (tia_cs) in range L at tt. Two
  faults of the measurement hid it at first, and both are mended:

  - The TIA sweep's 5 uA steps left 7 points inside the +-9 mV window, so
    the fit refused the stage and the bench gave no value. The sweep now
    steps 1 uA, at a cost of about 10 s a corner.
  - Even at -60 dBm the starved stage's products rose 3.5 dB per dB, so no
    pair of levels followed the cubic slope. Below -60 dBm the clean
    model's products then met a floor 157 dB below the tones, flat over
    frequency and proportional to the level. Its cause was the sample that
    ngspice writes at the transient's start time, which was off by 2.7e-5
    of the tone amplitude. The model runs now save from one step before the
    window and drop that sample, which lowers the floor by about 50 dB, and
    the sweep starts at -70 dBm.

  With both repairs the fault gives -9.76, -10.51, -8.93 and -9.08 dBm at
  tt, ss_hot, ss_cold and ff_cold, from the -70 and -65 dBm pair (model
  bench, patched copy), and the clean design 8.98, 9.54, 8.98 and
  9.15 dBm. The fit's sign slip stays as a second fault on that row.
- The whole CI run of commit 56b092a failed on the faults: the
  model_output_cubic patch no longer applied to the changed fit, and
  signoff reported it as an error. The patch was remade against the new
  fit and gives -9.24 dBm at tt (model bench, patched copy).

Linearity
---------

The IIP3 row is judged on the model, and one transistor point in range L
backs it. ``make two-tone`` runs the two_tone bench of
``checks/golnt_checks.toml`` at tt on the extracted core, outside CI. Two
tones of equal available power sit 10 and 11 MHz above a 1 GHz LO, with
trim code 3 and a 1 us window after 40 ns of settling, so the window holds
whole periods of the 1 MHz spacing. ``golnt.iip3`` reads the level from the
source node as the available power per tone, takes the tones and the
products at 9 and 12 MHz from bb_p - bb_n by single-bin DFTs, and sets the
weaker tone against the worse product. The printed iip3_l_dbm comes from
that one level and assumes that the products follow the cubic slope. A
sweep of levels goes through ``iip3_dbm``, which uses only a neighbouring
pair whose slopes are 1 and 3 within 0.25.

The bench runs at -25 dBm per tone, the lowest level tried whose products
stand clear of the integration error at the project's tolerance of 1e-4.

.. list-table:: Two-tone points, tt, range L (two_tone bench)
   :header-rows: 1
   :widths: 14 8 10 10 10 10

   * - Netlist, tolerance
     - Level
     - Tone
     - IM3
     - IM3 to tone
     - IIP3, one point
   * - extracted, 1e-4
     - -25.00 dBm
     - -20.13 dBV
     - -80.20 dBV
     - -60.07 dBc
     - 5.04 dBm
   * - schematic core, 1e-4
     - -25.00 dBm
     - -19.64 dBV
     - -78.47 dBV
     - -58.82 dBc
     - 4.41 dBm
   * - schematic core, 1e-5
     - -25.00 dBm
     - -19.64 dBV
     - -79.07 dBV
     - -59.43 dBc
     - 4.71 dBm
   * - schematic core, 1e-6
     - -30.00 dBm
     - -24.64 dBV
     - -95.91 dBV
     - -71.28 dBc
     - 5.64 dBm
   * - schematic core, 1e-5
     - -30.00 dBm
     - -24.64 dBV
     - -95.36 dBV
     - -70.72 dBc
     - 5.36 dBm
   * - schematic core, 1e-4
     - -30.00 dBm
     - -24.64 dBV
     - -90.59 dBV
     - -65.96 dBc
     - 2.98 dBm
   * - schematic core, 1e-3
     - -30.00 dBm
     - -24.64 dBV
     - -85.07 dBV
     - -60.44 dBc
     - 0.22 dBm
   * - extracted, 1e-4
     - -30.00 dBm
     - -25.13 dBV
     - -93.62 dBV
     - -68.49 dBc
     - 4.24 dBm
   * - extracted, 1e-3
     - -30.00 dBm
     - -25.12 dBV
     - -84.77 dBV
     - -59.65 dBc
     - -0.18 dBm

Output levels are the peak of the differential output in dB re 1 V. The
-25 dBm rows and the 1e-6 row ran on 2026-12-23 on the tree of commit
0cff592 with ``signoff sim ... two_tone --corner tt --at rf_emf=35.57m``
(``--schematic`` for the schematic core), the tighter tolerances on copies of
the deck that set them. The extracted -25 dBm run took 23 minutes beside
three others, the schematic ones 7 to 16 minutes.

Comparison with the model (model bench at tt, the same tree with the
present fit, ``make im3``):

- The model's intercept, from -60 and -55 dBm with the sweep of that
  commit, was 8.91 dBm (8.98 dBm from -70 and -65 dBm since). Its one-point
  figures are 5.15 dBm at -30 dBm and 1.79 dBm at -25 dBm, because its IM3
  rises by 4.35 dB per dB between them as the tanh limit of each TIA output
  stage sets in.
- The transistors give 5.04 dBm at -25 dBm on the extracted core, and on
  the schematic core 5.64 dBm at -30 dBm and 4.71 dBm at -25 dBm, where the
  tolerance no longer moves the products by more than 0.6 dB. Between
  those two levels their IM3 rises by 3.37 dB per dB.
- So at -30 dBm the model's products are within 1.0 dB of the transistors',
  and at -25 dBm 6.5 dB above them (IM3 to tone -53.57 against
  -60.07 dBc, extracted): the model is pessimistic where the outputs
  approach their limits, as its hard-clip tanh bends sooner than the
  circuit. Its intercept lies 3.3 to 3.9 dB above the transistors'
  one-point figures, which are not intercepts. Either way range L clears
  the -6 dBm limit by more than 10 dB.
- The intercept of the transistors themselves, from levels where the
  products follow the cubic slope, is not measured: below -30 dBm the
  products sink into the integration error at any tolerance tried in a
  run of reasonable length.

- The two_tone bench first ran at the relative tolerance of 1e-3 that conv
  uses, and its products did not follow the cubic slope. On the extracted
  core the IM3 rose by 2.63 dB per dB between -36 and -30 dBm, and on the
  schematic core by 1.49. Cause: the products sit near the integration
  error. Fix: the bench keeps the project's 1e-4. Note that a 1e-3 pair at
  -42 and -36 dBm (schematic core, -74.33 and -63.41 dBc) passed the slope
  check (2.81) with an IIP3 of -4.6 dBm, so a pair within the slope
  tolerance does not by itself show a clean point.
- At 1e-4 and -30 dBm the products had not converged either: they fell by
  5.5, 4.8 and 0.6 dB from 1e-3 to 1e-6 on the schematic core, where the
  products are 16 to 30 uV at the output against node voltages near
  0.45 V. Fix: the bench moved to -25 dBm, where 1e-4 and 1e-5 agree to
  0.6 dB.

- With the TIA feedback resistors doubled (section Mixers and TIAs) the
  range-L gain rose by 5.3 dB at tt (20.37 against 15.04 dB), because the
  range-L legs were rescaled to keep the gain step. ``make two-tone`` on
  the circuit of commit 476417e gives IM3 48.23 dB below the tone at
  -25 dBm, a one-point IIP3 of -0.89 dBm on the extracted core at tt
  (22 minutes beside other runs), against 5.04 dBm before. The model bench on the same circuit
  (``make im3``) gives 38.2 dB below the tone and -5.89 dBm at that level
  and 9.79 dBm from its intercept, which is what the iip3_l row judges.
  The row keeps about 5 dB on the transistor point. Holding the range-L
  gain at its former level would move the gain step to about 18 dB,
  outside the 11 to 15 dB row, and a step at the row's 15 dB edge would
  win back only about 2.2 dB, so the loss was accepted for the NF.

Simulation time
---------------

- The first whole CI run with the drawn core failed. Both configurations
  ran side by side with eight jobs each, and an s11 run of the lnta_core
  configuration (tt, range L) had not finished after its 30 minutes. On
  its own an s11 run took about 13 minutes and a conv run 10 minutes.
- Cause: the extracted core holds 163 MOS and 65 resistor instances, one a
  finger or a segment, where the schematic has about a dozen MOS. Per
  Newton iteration the whole circuit costs 3.6 times its schematic: the
  2 GHz point of s11 (tt, range H) took 315 s against 86 s, with the same
  110,000 iterations. The fingers stay: fewer, wider ones would raise the
  CS gate resistance, which the simulation does not even see.
- Fix, in the benches. The step counts are set by the local truncation
  error at the LO edges, not by the step limit, so a relative tolerance of
  1e-3 in place of 1e-4 nearly halves them. Measured on copies of the tt
  decks: s11 at 2 GHz went from 34,433 to 18,935 time points (315 s to
  181 s) and from -11.137 to -11.135 dB; conv went from 624 s to 368 s,
  with gains of 27.68 and 15.11 dB against 27.69 and 15.10 dB. Settling
  conv for 40 ns in place of 60 ns then gave the same figures to 0.01 dB
  in 321 s. A coarser step (a 25th of the LO period in s11, 25 ps in conv)
  saved little more and moved the figures by 0.03 to 0.06 dB, so the step
  limits stay. The s11 bench now runs its LO at 0.5, 1.0 and 2.0 GHz:
  S11 was worst at 2 GHz in range H and at 0.5 or 2 GHz in range L at
  every corner, and the 1.5 GHz point took 6 of the 18 minutes. Each bench
  sets its tolerance in its own deck; the project's 1e-4 stays for the
  others, which need it against stalls and take seconds.
- The whole CI run after that fix took 1777 s, against an aim of 30
  minutes, before the model and agreement benches came in. The agreement
  bench reruns the conv deck at every corner (about 5 CPU minutes each),
  and a third planted fault left the gain_step fault 2 of the 8 jobs, so
  its four conv reruns would have run two at a time at the end. The conv
  step limit is now a 40th of the LO period, as in s11: 25 ps read the
  gains 0.05 to 0.07 dB low and the step within 0.02 dB, and a tt run took
  266 s against 321 s. The whole circuit now runs with 12 jobs on the 8
  cores, so each fault gets 4 and the conv reruns go at once.
- The two_tone bench runs 1.04 us at a 10 ps step. A short run of 140 ns
  at tt took 162 s on the extracted core and 42 s with ``--schematic``. The
  whole run took 1349 s on the extracted core at a tolerance of 1e-3, and
  330 to 360 s on the schematic core, which rose to about 570 s at 1e-4.
  At 1e-4, the bench as committed, the extracted run took 2137 s.
  ``make two-tone`` uses the extracted core because every other golnt
  bench judges it and the run stays outside CI.
- The whole CI run of commit 476417e, in a clean clone with an empty HOME,
  took 1323 s of wall time on 8 cores and 140.0 CPU minutes (138.8 user,
  1.2 sys, from ``time``). The spec group of the whole circuit took
  1006 s, its four planted faults 293 s, and the core's configuration ran
  beside it (s11 in 844 s). The doubled TIA resistors and the redrawn core
  left the budget where it was (134 CPU minutes before), and 180 CPU
  minutes, the limit for a 2-core machine, leave room for about 40 more.
