NF at ss_hot, attempt 2 (second sizing pass)
============================================

The second attempt resized the LNTA core from the circuit of commit cc70773
(attempt 1 with the switch noise counted once), spending the S11 margin of
the drawn core on noise. It ends at commit 5fb7690. Against cc70773 it
changed:

- range switch 120u to 200u (tried at 240u),
- CG NMOS 100u to 61.6u, with its gate replica at 1:10 of it,
- CG PMOS 90u to 55u, with its gate held a fixed offset below cg_rf by
  Moffset and Rfp (40 kohm) in place of the divider to vss,
- CS unit PMOS 24u to 28u, with its gate at 0.65 of cs_rf in place of 0.75,
- half of the CS replica current taken through rhigh from vdd, so that the
  CS current rises with temperature.

The coupling bank was tried 1.8 times larger and went back to 3.0 and
4.8 pF. The TIAs were those of cc70773.

========================================  ========  ========
Figure                                    tt        ss_hot
========================================  ========  ========
NF estimate after trim, extracted (dB)    4.816     5.786
NF estimate after trim, schematic (dB)    4.626     5.555
S11 range H, LO running, extracted (dB)   -10.70    -10.48
========================================  ========  ========

The NF figures come from the trim bench with ``--samples 0``, one ``signoff
sim`` run a corner, on the schematic core (``--schematic``) and on the
extracted core, and S11 from the s11 bench with ``--at range_h=1`` on the
extracted core. The extracted rows use the drawing of commit 8344070 with
the sizes of 5fb7690 put into its script, because the layout branch drew
these sizes itself only later (commit 82019e3, part of attempt 3). Range L
at ss_hot was not run on this drawing.

Starting point
--------------

On cc70773 the trim bench gave 4.869 dB at tt and 5.904 dB at ss_hot on the
schematic, and 5.044 dB at tt on the extracted core, so the drawing cost
0.18 dB of NF at tt. S11 in range H with the LO running read -12.76, -12.80
and -12.38 dB at tt, ss_hot and ff_cold on the schematic, against -11.13,
-11.11 and -10.99 dB extracted (whole CI run of 2c8f17f). The drawing thus
cost 1.4 to 1.7 dB of S11, and to keep 0.3 dB of margin drawn the schematic
had to read about -11.9 dB at tt, -12.0 dB at ss_hot and -11.7 dB at
ff_cold.

Single levers
-------------

Each lever was tried alone on cc70773 with the trim bench on the schematic
at tt and ss_hot. The input capacitance is the imaginary part of the rf_in
admittance at 2 GHz over omega, from an .ac of the whole receiver with the
LO static at tt. It tells the S11 cost of a change quickly, but the
LO-running S11 weighs the CS Miller capacitance more.

======================================================================  =====  =========  =======
Change from cc70773                                                     NF tt  NF ss_hot  Input C
                                                                        (dB)   (dB)       (fF)
======================================================================  =====  =========  =======
none                                                                    4.869  5.904      723
range switch 240u (3.6 ohm at tt instead of 7.3 ohm)                    4.697  5.713      784
CS current 10% higher through the bias mirror                           4.831  5.882      not run
switched bank caps 1.8 times (alpha on gn 0.925 to 0.948 at tt, 1 GHz)  4.830  5.862      730
CS PMOS gate at 0.6 of cs_rf instead of 0.75                            4.867  5.868      724
the same and the CS current 10% higher (16.37 mW at tt)                 4.826  5.836      not run
CG NMOS 80u instead of 100u                                             4.838  5.880      698
CG PMOS 70u instead of 90u                                              4.850  5.889      695
CS unit PMOS 20u instead of 24u                                         4.909  5.991      701
======================================================================  =====  =========  =======

The range switch is the strongest lever. A narrower CG device lowers both
the NF and the input capacitance, because its noise is cancelled and its
gate capacitance sits on rf_in. With the switch at 240u alone, S11 read
-12.14 dB at tt and -11.89 dB at ff_cold.

Combinations
------------

The levers were then combined, each step with the trim bench on the
schematic at tt and ss_hot and the input capacitance as above.

=============================================================================  =====  =========  =======
Combination                                                                    NF tt  NF ss_hot  Input C
                                                                               (dB)   (dB)       (fF)
=============================================================================  =====  =========  =======
switch 240u, bank 1.8 times, CG NMOS 77u, CG PMOS 70u, fixed PMOS gate offset  4.595  5.613      738
and CG NMOS 61.6u                                                              4.571  5.593      718
and CG PMOS 55u instead                                                        4.581  5.602      716
and CS unit PMOS 28u instead                                                   4.561  5.549      760
all three                                                                      4.522  5.515      719
and CS unit NMOS 45u (+0.14 mW)                                                4.471  5.447      758
all three, CG replica at 1:10 of the 61.6u device, Rfp 40 kohm                 4.526  5.518      723
and CS unit PMOS 32u                                                           4.498  5.470      745
CS unit PMOS 28u, half the CS replica current through rhigh                    4.542  5.484      not run
and the CS PMOS gate at 0.65 of cs_rf                                          4.539  5.456      724
and the bank back to 3.0 and 4.8 pF, switch 200u (chosen)                      4.626  5.555      695
=============================================================================  =====  =========  =======

S11 in range H with the LO running, on the schematic, was -12.39 dB at tt
and -12.36 dB at ff_cold for the first row, and -12.30, -12.11 and
-12.45 dB at tt, ss_hot and ff_cold for the 1:10 row. The 32u CS PMOS gave
-12.05, -11.87, -11.92 and -12.19 dB at tt, ss_hot, ss_cold and ff_cold,
which leaves too little at ss_hot once the drawing's 1.7 dB is added, so
the CS PMOS stays at 28u. The 45u CS NMOS was dropped for the same reason.
A 49u CG NMOS with a 45u CG PMOS left 85 mV of NMOS headroom at ss_cold,
and the 45u PMOS alone 92 mV, so the CG devices stop at 61.6u and 55u
(core_op).

On the drawn core
-----------------

The drawing of commit 8344070 (the sizes of c5fce55, with the 0.65 CS gate
divider added to its script) read -9.79 dB at ss_hot and -10.01 dB at tt in
range H with the LO running, so it cost 2.3 dB at ss_hot where the drawing
of cc70773 had cost 1.7 dB (it reads -10.82 dB at ss_hot). One size at a
time was then changed on the drawn core, at ss_hot in range H.

===============================================  ==============  =======  =========
Change on the drawn core                         S11 ss_hot,     NF tt    NF ss_hot
                                                 extracted (dB)  (dB)     (dB)
===============================================  ==============  =======  =========
none (bank 1.8 times, switch 240u, CS PMOS 28u)  -9.79           4.539    5.456
switch 180u                                      -10.08          not run  not run
CS unit PMOS 24u                                 -9.93           not run  not run
bank back to 3.0 and 4.8 pF                      -10.27          not run  not run
bank back, switch 200u (chosen)                  -10.48          4.626    5.555
bank back, switch 180u                           -10.58          4.650    5.583
bank back, CS unit PMOS 24u                      -10.43          4.624    5.579
===============================================  ==============  =======  =========

The NF columns are from the schematic (trim). The larger bank cost 0.48 dB
of S11 drawn against about 0.1 dB on the schematic, most likely because the
bank node, with its plates and their bar, joins rf_in through the switch in
range H. It bought 0.06 to 0.08 dB of NF, the poorest trade of the three,
so the bank went back to its first size.

The chosen core
---------------

==========================================  ========  ========  ========  ========
Figure                                      tt        ss_hot    ss_cold   ff_cold
==========================================  ========  ========  ========  ========
NF estimate after trim, schematic (dB)      4.626     5.555     4.203     4.062
NF estimate after trim, extracted (dB)      4.816     5.786     4.388     4.192
S11 range H, LO running, extracted (dB)     -10.70    -10.48    -10.70    -10.87
conversion gain range H, schematic (dB)     27.61     26.05     27.52     28.38
gain step, schematic (dB)                   12.36     12.00     11.82     13.15
supply power range H, schematic (mW)        15.60     14.66     12.70     18.38
CG headroom (mV)                            237.8     162.5     109.3     216.8
range switch Ron (ohm)                      4.27      5.44      5.32      3.40
==========================================  ========  ========  ========  ========

The eight fixed-seed mismatch samples gave 4.77 to 4.85 dB at tt on the
extracted core (trim, tt, 8 samples). The extracted core gave 27.41 dB of
gain, a 12.63 dB step and 15.60 mW at tt (conv, extracted).

Breakdown at ss_hot
-------------------

At ss_hot, a 2 GHz LO and code 3, F = 3.59 split into 1.10 from the source,
1.83 from the LNTA with the RF side of the mixer switches, and 0.66 from
the baseband (trim and .noise runs of its deck with every device listed,
schematic, commit 5fb7690).

=====================================================  ===========
Source of noise, ss_hot, 2 GHz LO, code 3               Share of F
=====================================================  ===========
CS unit PMOS, four units                               0.46
CS unit NMOS, four units                               0.42
Rbn and Rbp                                            0.39
range switch                                           0.22
CG mixer switch, RF side                               0.17
CS mixer switch, RF side                               0.11
CG devices (cancelled)                                 0.05
baseband, all sources                                  0.66
=====================================================  ===========

The range switch costs 0.040 of F an ohm (5.4 ohm at ss_hot). Rbn and Rbp
can only grow with more headroom, since both their drops come out of the
NMOS CG margin, which is 109 mV at ss_cold against the 100 mV of the
cg_headroom row.
