NF at ss_hot, attempt 3 (merged pass)
=====================================

The third attempt joined three branches on commit cc0ddb9 and then narrowed
the range switch. The circuit is that of commit 476417e. Against attempt 2
(commit 5fb7690) it changed:

- TIA feedback resistors doubled with half the feedback caps (commit
  9f868da), R1 from 2.4 to 4.8 kohm and R2 with its trim bank from 1.18 to
  2.36 kohm at code 3, so R Cf stays 6 ns,
- the LNTA core redrawn with wide CS gate feeds, the supply pins on the CS
  source straps and the replicas beside their devices (commit 82019e3, the
  sizes of 5fb7690, design notes, section Drawn core),
- range switch from 200u to 170u (commit 3834b36), to win back the S11 that
  the doubled resistors took.

Its figures come from the whole CI run of commit 476417e (``.ci/run`` in a
clean clone with an empty HOME, on the extracted core).

===============================  ======  ======  =======  =======
Figure, whole CI run of 476417e  tt      ss_hot  ss_cold  ff_cold
===============================  ======  ======  =======  =======
NF estimate after trim (dB)      4.552   5.472   4.136    3.966
trim code                        0       1       0        0
S11, worst of both ranges (dB)   -10.63  -10.41  -10.64   -10.84
===============================  ======  ======  =======  =======

The eight mismatch samples at tt gave 4.535 to 4.650 dB, so the nf row is
met at tt, ss_cold and ff_cold and nf_mismatch is met. The ss_hot part
misses by 0.47 dB.

TIA feedback resistors
----------------------

A larger R1 and R2 lower the feedback networks' noise current and the
summing network's share against the higher TIA gain. The factor was tried
on both TIAs in a copy of commit cc70773 with the TIA sizes scaled the same
way (trim at ss_hot and tt on the extracted core, tia_stb at ss_hot).

==========  =========  =====  ============
Factor      NF ss_hot  NF tt  pm_dm ss_hot
            (dB)       (dB)   (deg)
==========  =========  =====  ============
1 (before)  6.136      5.044  64.73
1.5         5.868      4.836  61.48
1.7         5.808      4.789  59.78
2 (chosen)  5.742      4.736  57.51
2.5         5.670      4.674  54.48, fails
==========  =========  =====  ============

At a factor of 2, F fell by 0.356 at ss_hot and 0.218 at tt, as the
first-order scaling of the review of the drawn core gave (0.34 and 0.21).
At 2 the least margin, the differential one of tia_cg in range H at
ss_hot, is 57.51 degrees, 2.5 degrees above the limit. Above it each step of 0.5 buys about
0.07 dB and 3 degrees. R2 at 1.8 with R1 at 2 gave 5.739 dB at ss_hot and
4.714 dB at tt (codes 2 and 0) with 57.52 degrees, a gain of 0.02 dB at tt,
so R2 stays at twice its old value.

On that copy at a factor of 2 the other rows moved little (one run a
figure, extracted core except tia_stb). Range-H gain rose from 27.63 to
33.45 dB at tt and from 25.82 to 31.60 dB at ss_hot, the gain step stayed
within 0.1 dB (12.67 dB at tt), power stayed at 15.47 mW, and S11 rose by
0.08 to 0.20 dB (-10.97 dB at tt, -10.92 dB at ss_hot). iip3_l read
9.174 dBm at tt on the model, and the eight mismatch samples 4.670 to
4.769 dB at tt. The figures before the change are those of the whole CI run
of 2c8f17f.

Range switch on the merged circuit
----------------------------------

On the drawn core the doubled resistors took S11 at ss_hot in range H from
-10.48 to -10.25 dB, because the higher TIA input impedance at the IF
raises the CS stage's voltage gain and its Miller capacitance. The range
switch was narrowed until 0.3 dB of margin came back. Every figure below is
from the extracted core (s11 with ``--at range_h=1`` and trim at ss_hot,
one ``signoff sim`` run each, on cc0ddb9 and two copies of it with the
switch changed in the netlist and the drawing). At 200u the same commit
gave 4.518 dB at tt.

====================  ============  =========  ===============
Range switch          S11 ss_hot,   NF ss_hot  Ron tt / ss_hot
                      range H (dB)  (dB)       (ohm)
====================  ============  =========  ===============
200u, ng=40           -10.25        5.432      4.3 / 5.4
170u, ng=34 (chosen)  -10.41        5.472      5.0 / 6.4
160u, ng=32           -10.47        5.489      not run
====================  ============  =========  ===============

On the RC-extracted core (``make rc-check`` on the circuit of 476417e) the
estimate is 4.707 dB at tt and 5.641 dB at ss_hot, so the wire resistance
that the capacitance-only extraction of CI hides costs 0.16 dB at tt and
0.17 dB at ss_hot.

Breakdown at ss_hot
-------------------

The breakdown compares the circuit before attempt 2 (commit cc70773,
attempt 1 with the switch noise counted once) with this one, at ss_hot, a
2 GHz LO and the code that the trim picked on each (``make breakdown``,
schematic core, because the extracted one has no device names). The shares
add up to the trim bench's estimate at that code and LO. The last row is
the trim bench on the extracted core at ss_hot, each at its own trimmed
code (cc70773, and the whole CI run of 476417e), so the drawing adds about
0.2 of F on both.

=============================================================  ================  ================
Source of noise                                                cc70773,          476417e,
                                                               code 0            code 1
=============================================================  ================  ================
50 ohm source                                                  1.094             1.097
CS unit PMOS, four units                                       0.438             0.407
CS unit NMOS, four units                                       0.420             0.367
Rbn and Rbp                                                    0.392             0.394
range switch                                                   0.328             0.223
CG mixer switch, RF side                                       0.243             0.211
CS mixer switch, RF side                                       0.120             0.102
CG devices, after cancellation                                 0.067             0.091
tia_cs OTA                                                     0.212             0.160
tia_cg OTA                                                     0.167             0.119
tia_cg feedback network                                        0.115             0.060
summing network                                                0.211             0.052
tia_cs feedback network, baseband sides of the switches, rest  0.086             0.054
F, schematic                                                   3.894 (5.904 dB)  3.338 (5.235 dB)
F, extracted core                                              4.11              3.52
=============================================================  ================  ================

What is left
------------

The row needs F = 3.16 at ss_hot, and the extracted core gives 3.52, so
0.36 of F has to go. No single share that is left can give that within the
other rows:

- Rbn and Rbp (0.39) would need twice the resistance to halve their share,
  and their drop comes out of the NMOS CG headroom, which is 109 mV at
  ss_cold against the 100 mV of the cg_headroom row. A MOS current source in their place is
  noisier at the same headroom, and the specification leaves no inductor in
  this front end.
- The CS units (0.77) would need about half as much gm again at ss_hot to
  give 0.26, which costs more current than the 0.4 mW left under the
  16 mW power row at tt. The current that rises with temperature is already
  in, and at 1.14 V the CS NMOS has little Vds left for more, so 8% more
  current raised its gm by 4% only (design notes, section LNTA core).
- The range switch (0.22) halves again only with about 85 fF more at rf_in,
  about 0.6 dB of S11, where 0.41 dB is left at ss_hot.
- The RF sides of the mixer switches (0.31) fall with wider switches, which
  add capacitance at both LNTA outputs and so raise the CS Miller
  capacitance and lower the CG input conductance, both of which S11 pays.
- The baseband (0.45 in all, mostly the two OTAs) falls with more OTA
  current, which the power row holds back, or with larger feedback
  resistors, which the 57.5 degrees of tia_cg at ss_hot hold back (a
  factor of 2.5 gave 54.48 degrees against the 55 degree limit).
- The CG devices' residue (0.09) follows the cancellation offset of -26% at
  ss_hot, which lies below the trim range. The estimate is flat in the
  offset, and R2 10% lower gained 0.02 dB.
- A shunt range switch, open in range H, would take the series switch out
  of the input path, but in range L it would put the whole bank, about
  2 pF, on rf_in.

Taking every one of these as far as its row allows buys roughly 0.1 to
0.15 of F, which leaves F near 3.37 to 3.42, about 5.3 dB. That is the
first-order bound of the review of the drawn core (5.2 to 5.5 dB at
ss_hot) for this architecture at 1.14 V, 85 C and 16 mW at tt with S11
held. The best figure of the row at ss_hot is therefore 5.472 dB, from the
whole CI run of 476417e on the extracted core.

Run after the third attempt
---------------------------

The CS bias was then taken off the supply and the PMOS CG gate offset
moved into the bias block (design notes, sections Bias and LNTA core). The
CS current at ss_hot rose from 5.74 to 5.97 mA, and the rest of the
circuit is that of this attempt. The whole CI run of commit aac797e, on the
extracted core, gives these figures.

==================================  ========  ========
Figure, whole CI run of aac797e     tt        ss_hot
==================================  ========  ========
NF estimate after trim (dB)         4.557     5.46
trim code                           0         1
S11, worst of both ranges (dB)      -10.61    -10.38
==================================  ========  ========

The 4% of CS current bought 0.012 dB at ss_hot. At 1.14 V it gives the
CS units about 2% more gm, which on their share of 0.77 is about 0.015 of
F, or 0.02 dB, so the run agrees with the breakdown above. 5.46 dB is the
row's best figure at ss_hot. The RC extraction of the same drawing gives 5.63 dB at ss_hot
(make rc-check, commit 1ef62ee).

