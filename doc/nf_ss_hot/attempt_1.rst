NF at ss_hot, attempt 1 (first LNTA pass)
=========================================

The first attempt at the ss_hot part of the nf row sized the LNTA core
against the NF estimate and S11 together, in two rounds, first on the wire
loads estimated before any drawing, then on the loads of the first
extraction, which included the MIM bottom plates. The circuit is that of
commit 11f6310. Its figures come from the whole CI run of commit 2c8f17f
(``.ci/run`` in a clean clone with an empty HOME), whose circuit 11f6310
leaves as it is, because the commits between them change documents and the
header of a fault patch only.

==================================  ========  ========
Figure, whole CI run of 2c8f17f     tt        ss_hot
==================================  ========  ========
NF estimate after trim (dB)         5.344     6.465
trim code                           0         4
S11, worst of both ranges (dB)      -11.13    -11.11
==================================  ========  ========

The eight mismatch samples at tt gave 5.257 to 5.388 dB. This run still
counted the mixer-node charge noise twice (design review, case 19).

Starting point
--------------

The mixer and TIA noise pass (design notes, section Mixers) had left
6.61 dB at ss_hot and 5.49 dB at tt (trim, schematic). The smaller mixer
switches of that pass made S11 miss at ss_hot and ss_cold, so the CS unit
PMOS went from 56u to 40u with 14% more CS current, the range switch from
240u to 200u and the PMOS CG device from 140u to 90u with the CG current
raised from 0.40 to 0.44 mA. With the CG headroom fixes of the same pass
(design notes, section LNTA core) the estimate was 6.50 dB at ss_hot and
5.35 dB at tt (signoff run, schematic), and 5.73 dB at ss_hot once the
mixer-input shunts were corrected (design review, case 13). At a 2 GHz LO
and code 7 its F = 3.74 was 1.06 from the source, 1.79 from the LNTA with
the RF side of the mixer switches, and 0.88 from the baseband. The LNTA
part was the four CS units (0.87), both Rb (0.32), the range switch (0.24),
the CG mixer switch (0.20), the CS mixer switch (0.11) and the CG devices
(0.04).

First round, estimated wire loads
---------------------------------

Each candidate was run on the schematic with the first wire-load estimates
(40 fF on rf_in, 20 fF on gn, gp and xp), with the trim bench and with the
s11 deck cut to its 2 GHz point and the LO running, both at ss_hot in range
H.

==============================================================  ========  ===================
Change from the starting point                                  NF (dB)   S11 at 2 GHz (dB)
==============================================================  ========  ===================
none                                                            5.73      -9.92
switched bank caps doubled (alpha 0.91 to 0.96 on gn)           5.65      -9.79
range switch 400u instead of 200u                               5.61      -9.09
CS current 14% higher (1 mW more at tt)                         5.67      not run
CS unit PMOS 60u instead of 40u                                 5.68      not run
CG current 10% higher                                           5.73      not run
CG current 20% higher with Rb 17% lower                         5.91      -10.17
CG and CS mixer switches 5 and 18 fingers                       5.84      not run
CG mixer switch 2 fingers                                       5.71      not run
CS mixer switch 18 fingers                                      5.75      -10.20
CS mixer switch 24 fingers                                      5.79      -10.36
CS mixer switch 32 fingers                                      5.85      -10.48
NMOS cascode in each CS unit, ideal gate and level-shift        5.77      -10.30
bank doubled, CS mixer 24 fingers                               5.71      -10.24
the same with the bank tripled                                  5.69      -10.20
bank doubled, CS mixer 24, NMOS cascode from rppd dividers      5.83      -10.30
bank doubled, CS mixer 24, CG mixer 4 fingers                   5.76      -10.37
bank doubled, CS mixer 24, CG current 8% up, Rb 7% down         5.79      -10.36
bank doubled, CS mixer 24, CS unit PMOS 32u (chosen)            5.79      -10.61
==============================================================  ========  ===================

The round settled on the bank caps doubled (alpha 0.96 on gn and 0.97 on gp
at ss_hot and 1 GHz), the CS mixer switch at 24 fingers and the CS unit
PMOS at 32u. Drawn, it read -8.97 dB at ss_hot in range H with the LO
running (s11, signoff sim on the extracted core), with 130 fF on gn, 143 fF
on gp and 124 fF on xp against the 20 fF each of the estimates, because the
cap_cmim model leaves out the bottom plates (design notes, section Coupling
bank). With the extracted loads scaled to its cap sizes, its schematic read
-8.72 dB (s11 deck cut to the 2 GHz point).

Second round, extracted wire loads
----------------------------------

The schematic then carried the extracted loads, scaled to the cap sizes,
and the round ran at ss_hot in range H as before.

==================================================================  ========  ===================
Change, with the extracted wire loads                               NF (dB)   S11 at 2 GHz (dB)
==================================================================  ========  ===================
first-round core                                                    not run   -8.72
Cxp halved to one 7.4 pF cap                                        5.96      -8.84
and the bank caps back to their first size                          6.02      -9.30
and CS unit PMOS 24u, CS mixer 32 fingers, CG mixer 4 fingers       6.29      -9.79
and CG current 20% higher with every Rb unit 17% lower              6.47      -10.05
the same with Cxp at 3.75 pF                                        6.46      -9.76
and range switch 150u                                               6.55      -10.30
and 5u fingers on the CG devices and switch, 3.75u and 4u on CS     6.51      -10.22
and range switch 120u                                               6.58      -10.38
and replicas at their mirrors' finger widths, CS PMOS gate 0.75     6.50      -10.38
the chosen core with R2 and its trim bank 20% higher                6.50      -10.34
==================================================================  ========  ===================

Every step that bought S11 cost NF, at 0.3 to 0.7 dB of NF for each dB of
S11, and no sizing tried met both rows with the bottom plates counted. The
chosen core (the last row but one) gave these figures on the schematic with
the extracted wire loads (trim with ``--samples 0``, conv, s11 and startup,
one ``signoff sim`` run each).

========================================  ========  ========  ========  ========
Figure                                    tt        ss_hot    ss_cold   ff_cold
========================================  ========  ========  ========  ========
NF estimate after trim (dB)               5.36      6.50      4.86      4.73
trim code                                 0         5         0         0
cancellation offset at code 3 (%)         -0.6      -17.7     -2.2      +12.4
cancellation offset after trim (%)        -7.1      -13.8     -8.3      +4.4
S11 range H, LO running (dB)              -10.61    -10.38    -10.33    -10.67
S11 range L, worse of both (dB)           -14.81    -14.51    -14.46    -14.29
conversion gain range H (dB)              27.67     25.86     28.05     28.10
gain step (dB)                            13.34     13.02     12.94     13.81
supply power range H (mW)                 15.46     13.95     13.66     17.09
CG headroom (mV)                          194       216       110       126
========================================  ========  ========  ========  ========

Drawn, this core read -11.09 dB at ss_hot, -11.07 dB at ss_cold, -11.14 dB
at tt and -10.98 dB at ff_cold in range H with the LO running (s11, signoff
sim on the extracted core). The whole run of ``signoff/lnta_core.toml`` on
these sizes gave the same range-H figures and -14.71, -14.59, -14.59 and
-14.17 dB in range L at tt, ss_hot, ss_cold and ff_cold, and signed off.

Breakdown at ss_hot
-------------------

At ss_hot, a 2 GHz LO and code 5, F = 4.47 (6.50 dB) split into 1.07 from
the source, 2.27 from the LNTA with the RF side of the mixer switches, and
1.14 from the baseband (trim and .noise runs of its deck with every device
listed, schematic with the extracted wire loads, switch noise still counted
twice).

========================================================  ===========
Source of noise, ss_hot, 2 GHz LO, code 5                  Share of F
========================================================  ===========
CS unit PMOS, four units                                  0.53
CS unit NMOS, four units                                  0.50
Rbn and Rbp                                               0.38
range switch                                              0.34
CG mixer switch, RF side                                  0.27
CS mixer switch, RF side                                  0.15
CG devices (cancelled)                                    0.08
tia_cs OTA                                                0.25
summing network                                           0.20
switched-capacitor shunt, CG path                         0.19
tia_cg OTA                                                0.17
switched-capacitor shunt, CS path                         0.12
tia_cg feedback network                                   0.11
tia_cs feedback network, baseband sides of the switches   0.08
========================================================  ===========

The two switched-capacitor shunts were the second count of the charge
noise. With the shunts made noiseless loads (commit cc70773, otherwise this
circuit) the estimate on the extracted core was 6.136 dB at ss_hot
(code 2) and 5.044 dB at tt (code 0), and on the schematic 5.904 and
4.869 dB (trim, one run each). That circuit is the starting point of
attempt 2, and its breakdown is set against the final one in attempt 3.
