golnt datasheet
===============

golnt is the RF front end of a SAW-less wideband receiver on IHP SG13G2
``sg13_lv`` devices, for LO frequencies from 0.5 to 2.0 GHz. A
noise-cancelling CS-CG low-noise transconductance amplifier (LNTA) drives
one current-driven single-balanced NMOS passive mixer for each of its two
paths. Each mixer feeds a fully differential TIA, and an rppd summing
network forms the CG-path output minus the CS-path output across the
baseband load. The CG device's channel noise appears with opposite signs at
its source and drain while the CS stage inverts, so the difference cancels
that noise and adds the two signal paths.

The CG stage sets the input match with rppd bias resistors and no
inductor. The CS stage is four inverter-type units of about 20 mS, driven
through a cap_cmim coupling bank. Range H is the high-gain setting. Range L
opens a switch in the coupling bank and steps both TIA feedback resistors
down, which gives 12 to 13 dB less gain and more linearity. A 3-bit code
steps the CS-path feedback resistor R2 to hold the cancellation ratio over
process, supply and temperature, and it is chosen once per part by the
production trim below.

The LNTA core (CG stage, CS units, bias resistors and coupling bank) is
drawn by ``layout/lnta_core.py``, and the two mixers by ``layout/mixer.py``.
Every golnt testbench simulates their extracted netlists. The two TIA OTAs
(``layout/ota.py``), the two TIA feedback networks (``layout/network.py``)
and the summing network (``layout/sum_network.py``) are drawn too, and the
stability bench judges both phase-margin rows on their extracted netlists
(``signoff/baseband.toml``). The other golnt benches still simulate the
baseband and the bias mirrors as schematics.

.. figure:: lnta_core.png
   :width: 60%

   Drawn LNTA core (``make picture``).

.. figure:: mixer_cs.png
   :width: 45%

   Drawn mixer_cs, with the 32 + 32 switch fingers interleaved beside the 8 pF
   coupling cap (``make picture``). mixer_cg is the same plan with 4 + 4 fingers
   and a 3 pF cap.

.. figure:: tia_cs_ota.png
   :width: 45%

   Drawn tia_cs_ota (``make picture``). The input pair is the top row, the
   other PMOS devices the middle one, and the NMOS devices and resistors the
   bottom one, under a channel of one Metal4 track a net.
   The Miller caps stand at the two ends above, the sense caps between them.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm. It is DC-coupled to the NMOS CG source near 0.2 V, so the port needs a DC block.
   * - lo_p, lo_n
     - input
     - LO, complementary 0 to vdd squares, 50% duty
   * - iref
     - input
     - reference current, 100 uA into the pin
   * - range_h
     - input
     - high selects range H, low selects range L
   * - trim0, trim1, trim2
     - input
     - cancellation trim code, binary, trim2 most significant
   * - bb_p, bb_n
     - output
     - differential baseband output
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

The range and trim pins are static and drive switch gates directly or
through local inverters. golnt contains no synthesised logic.

Operating conditions
--------------------

The figures below hold under these conditions, which are also how the
testbenches drive the part.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - supply vdd
     - 1.14 to 1.26 V
   * - temperature
     - -20 to 85 C
   * - LO
     - 0.5 to 2.0 GHz, 0 to vdd squares with 30 ps 10 to 90% edges, 25 ohm source per phase
   * - iref
     - 100 uA from an ideal source into the pin
   * - RF source
     - 50 ohm through a DC block
   * - baseband load
     - 10 kohm in parallel with 1 pF from bb_p to bb_n
   * - IF
     - 10 MHz

The sign-off corners take the supply and temperature to their ends, with
the kit's resistor and capacitor corners where they make a row worse.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16

   * - Corner
     - MOS
     - vdd (V)
     - temp (C)
     - resistors
     - capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
     - typical
   * - ss_hot
     - ss
     - 1.14
     - 85
     - bcs
     - wcs
   * - ss_cold
     - ss
     - 1.14
     - -20
     - wcs
     - wcs
   * - ff_cold
     - ff
     - 1.26
     - -20
     - bcs
     - bcs

Results
-------

Each figure is the worst over the points that its row covers, judged
against the specification's limit. The Source column says what the bench
simulated: "extracted core and mixers" is the extracted LNTA core and
mixers with schematic TIAs, summing network and bias (tia_stb included,
whose TIAs see the core through the mixers), and "schematic" is core_op, which reads
the core's operating point from its schematic. The rows are judged after
trim at whatever code the trim picks, so conv runs at code 7 and s11 at
code 6, the codes whose rows come nearest their limits in a sweep of the
eight codes at ss_hot (``doc/code_sweep.md``). iip3_l is the model's, fitted in the
same run on the extracted core and mixers, and model_agreement is the larger of the
two ranges' differences between the model's conversion gain and that of a
transistor conv run at the same corner. tia_im3_agreement is the larger of
the two TIAs' differences between the model's IM3 and the transistors' in
a two-tone at the IF (see Linearity). The nf and nf_mismatch figures are
NF estimates (see Noise figure).

.. include:: results_table.rst

Supply power counts the vdd pin alone, without the reference current and
the LO drive. It is judged at tt, and conv prints it at the other corners
as well: 14.98 mW at ss_hot, 13.34 mW at ss_cold and 17.30 mW at ff_cold
(conv, whole CI run of commit ad62a3c). Range L conversion gain is 20.96,
19.59, 21.44 and 20.90 dB at tt, ss_hot, ss_cold and ff_cold (conv, the
same run).

S11 is worst in range H with the 2 GHz LO at every corner. The s11 bench
takes it from the pin phasors of a tone 10 MHz above a running LO, and
from an .ac sweep with the LO held, and prints the worse of the two.

.. list-table:: S11 with the LO running (dB), s11 bench, whole CI run of commit ad62a3c
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - H, 0.5 GHz
     - H, 1 GHz
     - H, 2 GHz
     - L, 0.5 GHz
     - L, 1 GHz
     - L, 2 GHz
   * - tt
     - -14.80
     - -14.18
     - -10.65
     - -15.78
     - -16.99
     - -14.73
   * - ss_hot
     - -15.20
     - -14.14
     - -10.42
     - -16.20
     - -16.87
     - -14.31
   * - ss_cold
     - -15.25
     - -14.30
     - -10.59
     - -16.29
     - -17.16
     - -14.57
   * - ff_cold
     - -14.25
     - -14.00
     - -10.87
     - -15.42
     - -17.02
     - -15.18

Production trim
---------------

The trim bench estimates the NF at LO frequencies of 0.5, 1.0, 1.5 and
2.0 GHz for all eight codes in one ngspice run of a part, and picks the
code with the lowest worst-case estimate (the lower code on a tie). The
cancellation offset compares the CG channel noise that reaches the output
through the CS path with that through the CG path, at a 1 GHz LO. Zero is
exact cancellation, and a positive offset means the CS path is too
strong. ``make trim-record`` runs the bench at the four corners and on the
eight fixed-seed mismatch samples at tt, and writes ``doc/trim_record.csv``. The record in the repository was made on commit ad46b6f, with the schematic mixers and their wire estimates, so its figures lie 0.01 to 0.05 dB below those of the CI run above.

.. list-table:: Trim by corner, trim bench, extracted core and mixers, whole CI run of commit ad62a3c
   :header-rows: 1
   :widths: 16 10 18 18 19 19

   * - Corner
     - Code
     - NF at code 3 (dB, estimate)
     - NF after trim (dB, estimate)
     - Offset at code 3 (%)
     - Offset after trim (%)
   * - tt
     - 0
     - 4.596
     - 4.585
     - -12.8
     - -17.6
   * - ss_hot
     - 2
     - 5.497
     - 5.497
     - -25.2
     - -26.6
   * - ss_cold
     - 0
     - 4.099
     - 4.089
     - -15.5
     - -19.9
   * - ff_cold
     - 0
     - 4.081
     - 4.058
     - -1.2
     - -7.3

The eight mismatch samples at tt give estimates of 4.529 to 4.669 dB
after trim (the same run). The trim buys at most 0.023 dB (ff_cold), because the estimate is flat within a few hundredths
of a dB over 10% of offset. The search therefore does not steer the offset
to zero, and the offset spread between corners (-25.2% to -1.2% at code 3)
is wider than the code range.

Noise figure
------------

ngspice has no periodic noise analysis, so every NF in this datasheet is an
estimate. The LNTA noise is simulated by .noise at the odd harmonics of the
LO into the switch on-resistance and the baseband capacitance, and the
switch and TIA noise by .noise at baseband, with the mixer-input shunts of
each LO. The two parts are combined with the folding factor of the 50%
mixer.

The switch noise is counted once, in the RF part, where the on switch's
noise folded through the mixer-node capacitance is the node's
charge-sampling noise. The mixer-input shunts of the baseband part are
noiseless loads.

The nf row (5.0 dB or less after trim) is met at tt (4.585 dB), ss_cold
(4.089 dB) and ff_cold (4.058 dB), and the eight mismatch samples at tt
read 4.529 to 4.669 dB. It is not met at 1.14 V and 85 C, where the
estimate is 5.497 dB at ss_hot and 5.146 dB with ff devices
(``make crossings`` on the circuit of commit 476417e). The estimate is
worst with the 2 GHz LO at every corner (trim, whole CI run of commit
ad62a3c). The breakdown below is from the schematic core of commit 476417e,
before the CS bias was taken off the supply, at ss_hot, a 2 GHz LO and the
trimmed code 1 (``make breakdown``), where the estimate is 5.235 dB,
F = 3.34. The drawn core adds about 0.2 of F.

.. list-table:: Noise factor by device group, ss_hot, 2 GHz LO
   :header-rows: 1
   :widths: 60 14

   * - Source of noise
     - Share of F
   * - 50 ohm source
     - 1.10
   * - CS units, PMOS and NMOS
     - 0.77
   * - bias resistors Rbn and Rbp
     - 0.39
   * - range switch
     - 0.22
   * - mixer switches, RF side (CG 0.21, CS 0.10)
     - 0.31
   * - CG devices, after cancellation
     - 0.09
   * - TIA OTAs (tia_cs 0.16, tia_cg 0.12)
     - 0.28
   * - TIA feedback networks, summing network and baseband switch sides
     - 0.17

The row needs F = 3.16 at ss_hot, against 3.55 on the extracted core and
mixers (5.497 dB), so 0.39 of F has to go. Three recorded attempts took the estimate at ss_hot
from 6.465 dB (first LNTA pass) through 5.786 dB (second sizing pass) to
5.472 dB (merged pass), counting the switch noise once on the way (0.33 dB
at ss_hot on its own). What is left is held by the other rows: Rbn and Rbp
cannot grow without CG headroom (109 mV at ss_cold against 100 mV), more CS
gm needs more current than the 16 mW power row leaves at tt, a wider range
switch or wider mixer switches cost S11 (0.41 dB of margin at ss_hot), and
larger feedback resistors cost tia_cg phase margin (57.5 degrees at ss_hot
against 55). Taking each as far as its row allows buys roughly 0.1 to 0.15
of F, so about 5.3 dB is the expected floor of this architecture at ss_hot.
The attempts, with their runs, NF, S11 and breakdowns, are recorded in NF
at ss_hot, attempts 1 to 3.

Curves
------

``make plots`` runs the s11 and trim benches at the four corners and the
conv bench at each LO frequency at tt and ss_hot, then draws the curves
with ``golnt/plots.py``. The curves below come from one such run on the
circuit of commit 476417e, with three runs at a time beside other runs,
and its S11, NF and 1 GHz conversion figures equal those of the whole CI
run of that commit to the printed digits. The
plotting needs matplotlib, which CI does not install.

.. figure:: s11.png

   S11 over frequency with the LO held, both ranges, every corner. The
   markers are the LO-running points (s11 bench, extracted core).

.. figure:: nf.png

   NF estimate after trim over LO frequency, at each corner's code (trim
   bench, extracted core).

.. figure:: conversion_gain.png

   Conversion gain over LO frequency at a 10 MHz IF, both ranges, at tt
   and ss_hot (conv bench with f_lo and f_rf set per run, extracted core).

The conversion gain rows are judged at a 1 GHz LO. Over 0.5 to 2.0 GHz
the range-H gain stays within 32.67 to 33.28 dB at tt and 30.99 to
31.78 dB at ss_hot. Range L sits 0.4 to 0.5 dB lower at 0.5 GHz than at
1 GHz, so the gain step runs from 13.40 dB at 0.5 GHz to 12.21 dB at
2.0 GHz at tt, and from 13.02 to 11.95 dB at ss_hot (conv, the same make
plots run).

Linearity
---------

Range L is judged on the equivalent-baseband model (``model/golnt_bb.va``),
fitted in the same run on the extracted core at the run's corner and at
trim code 7, the code worst for this row. The LNTA and mixer terms come
from DC and AC sweeps of the blocks. Each TIA's cubic and even terms come
from a two-tone at 10 and 11 MHz into that TIA, with the source resistance
that the running mixer shows it, because the OTA loop gain at the IF is far
below its DC value. Each TIA output stage of the model is that polynomial
with a hard clip at the swing limit of its DC sweep. The intercept is
extrapolated from -70 and -65 dBm per tone, where the products follow
slopes 1 and 3.

.. table:: Range-L IIP3 and the TIA terms at the IF (model bench, commit fca151a)

   =======  ===========  ==================  ==================
   Corner   iip3_l       k3 of tia_cg        k3 of tia_cs
            (dBm)        (1/V^2)             (1/V^2)
   =======  ===========  ==================  ==================
   tt       -1.93        -0.079              -0.208
   ss_hot   -2.47        -0.135              -0.327
   ss_cold  -2.36        -0.075              -0.198
   ff_cold  -0.66        -0.061              -0.171
   =======  ===========  ==================  ==================

The results table's iip3_l row comes from the same model, in the whole CI
run of commit ad62a3c.

.. figure:: im3_l.png

   Fundamental and IM3 at the output against available power per tone in
   range L, tones 10 and 11 MHz above a 1 GHz LO, tt (model bench through
   ``make im3`` on commit fca151a, the model fitted on the extracted core).
   The lines have slopes 1 and 3 and meet at the intercept.

One transistor point backs the model (``make two-tone``, outside CI, at
code 7 on commit 0abe2b1). At -25 dBm per tone the extracted core's IM3 is
45.42 dB below the tone at tt, a one-point IIP3 of -2.29 dBm, against
46.10 dB below and -1.95 dBm from the model at the same level. Their
products at the output agree to 0.01 dB, and the model's tone is 0.67 dB
higher. Range L is held by tia_cs, and the row keeps about 3.5 dB on the
-6 dBm limit at every corner.

The LNTA's gm' is fitted and left out of the model's signal path. Its
products at f2 - f1 and near 2 f_LO are not converted to the IF by the
mixers, and they act on the intercept only through the voltage that they
leave at rf_in. We estimate that this moves iip3_l by +0.12 dB at tt, and
by -0.13 to +0.39 dB with the CS units' share bounded. The design notes
(section Linearity) give the runs and the estimate.
