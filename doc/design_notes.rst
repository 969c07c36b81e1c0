Design notes
============

Each note records a failure met while designing golnt, its cause, its fix
and the figure that showed it, with the bench or run that made the figure.
The sizing passes for the ss_hot part of the nf row, with their tables and
noise breakdowns, are recorded apart in NF at ss_hot, attempts 1 to 3
(``doc/nf_ss_hot/``).

LNTA core
---------

CG headroom at ss_cold. With the PMOS CG device a plain diode at DC, the
NMOS CG device had 69 mV of Vds above Vdsat at ss_cold, because its Vds is
vdd less both Rb drops and Vsg_p (0.59 V there). An rppd divider that held
the PMOS gate about 0.1 V below cg_rf gave 151 mV (conv, ss_cold). A 20%
rise of the CG current later left 50 mV, and a narrower NMOS CG device
(80u) 92 mV, so the current rose by 10% only and the divider went to
66 kohm over 148 kohm. A divider holds a fixed fraction, so it trades the
NMOS margin at ss_cold against the PMOS margin at ff_cold, and both sat
near 116 mV (conv, cg_headroom) until the crossings found ff_hot_low.

PMOS CG gate offset. The divider to vss set vbp at 0.69 of cg_rf, so the
Vsd of Mp was its Vsg times 1.45 less a fraction of xp, which widened the
Vsg spread between ss_cold and ff at 1.14 V and 85 C. Mp starved at
ff_hot_low while Mn starved at ss_cold. The divider's lower resistor was
replaced by a small NMOS (Moffset) on the CG gate bias vbn, with ten times
the replica string as its source resistor (Roffset). It was sized to sink
5 uA, a tenth of the replica current at the same density, through Rfp, so
that vbp sits 0.2 V below cg_rf and Vsd of Mp follows its Vsg one for one.
A 35 kohm Rfp left 93 mV on the NMOS at ss_cold and 131 mV on the PMOS at
ff_hot_low, and 40 kohm balances the two at 109.3 mV at ss_cold and
112.4 mV at ff_hot_low (core_op, commit 5fb7690).

Offset device in the core. Moffset was one 0.62 um finger against the
replica's 3.08 um fingers, so it needed about 49 mV more Vgs, sat in the
linear region at ss_cold and 1.14 V, and gave an offset of 0.165 V in
place of 0.2 V (design review, case 28). A copy at the replica's finger
width needs the 0.19 V string drop at its source, and vbp is near 0.27 V at
ss_cold and 1.14 V, which leaves it 0.03 to 0.07 V of Vds. Moffset and
Roffset therefore left the core, and a 10 uA leg of the bias mirror sinks
the offset current from vbp through Rfp, on a new core pin. A plain copy of
the reference fingers kept only 31.5 and 36.7 mV above Vdsat at ss_hot and
ss_cold. A single 16u/2u device kept 150 mV, but its current followed vbp,
so the offset rose from 181 to 194 mV over the supply at ss_cold and the CG
headroom fell to 94 mV at ff_hot_low. The leg is now a self-cascode copy of
its own 10 uA diode at a quarter of the reference density, and Rfp is
16.6 kohm. The leg keeps 84.7 mV above Vdsat at ss_cold, the offset is
169.3 mV at tt and 151.8 to 179.1 mV over the CI corners, and the CG
headroom is 117.5 mV at ss_cold and 116 mV at ff_hot_low (core_op, commit
08c8b56). With the 8 fixed-seed mismatch samples at ss_cold the least CG
headroom is 104.1 mV, the leg keeps 78.4 mV, and the offset has a sigma of
2.5 mV (core_op through ``checks/golnt_checks.toml``, 08c8b56). core_op
prints the leg's margin and the offset in CI.

Input conductance in the two ranges. The CS Miller term with its capacitive
mixer load adds about 3.5 mS of real part in range H, so no single CG size
holds 18 to 22 mS in both ranges at every corner. At ff_cold the range-H
conductance at 2 GHz is 25.5 mS.

Input capacitance. S11 at 2 GHz was -9.3 dB in range H on the first sizing,
with 1.12 pF at rf_in, of which the CS gates with their Miller term gave
about 0.8 pF. The CS unit PMOS went from 80u to 56u, the range switch from
400u to 240u, and the CG devices were widened to raise the input
conductance, which gave -10.5 to -10.8 dB in range H at the four CI corners
(s11 bench, LO static). Every later step that bought S11 cost NF, and the
sizing passes that traded the two are in the attempt records.

S11 with the LO running. S11 with the LO held static read 0.8 dB better
than in operation, -10.68 dB at ss_hot in range H on the static bench,
while the tone 10 MHz above a running 2 GHz LO saw 35.9 - j24.8 ohm at the
pin (1.03 pF with 18.8 mS), which is -9.92 dB (s11 bench with the LO
running, ss_hot, schematic core of the time). With the LO running, each
LNTA output sees the TIA input at the IF through its switch, so the CS
stage has more voltage gain and more Miller capacitance. The s11 bench
takes S11 from the pin phasors of that tone and prints the worse of the
static-LO sweep and the LO-running points.

Settling of the LO-running points. They settle from the static-LO operating
point. At ss_hot, range H and a 2 GHz LO, 20 ns and 40 ns of settling gave
S11 within 0.003 dB, and a step limit of an 80th of the LO period instead
of a 40th moved it by 0.01 dB (the s11 deck run on its own).

No cascode in the CS units. With ideal gate biases at ss_hot a full cascode
needs 1.03 V of Vdsat in all against 1.14 V, and the main PMOS sat in
triode (operating point, ss_hot). An NMOS-only cascode fits, but it moved
the output up and the PMOS Vsd down, and the PMOS noise rose by 20%. It
bought less S11 than a narrower PMOS and cost NF (attempt 1), so the units
stay single devices.

Replica finger width. Wider fingers on the CS NMOS with the old two-finger
replica raised the CS current by 13% at tt and put the supply power over
16 mW, because the replica fingers were 1.25u against 3.75u. The units now
have 2.5u NMOS fingers and the CS replica is one such finger, and the CG
replica has the finger width of Mn. The CS NMOS then kept 0.13 V above
Vdsat at ss_hot and 0.14 V at ss_cold (operating point).

CS current at ss_hot. At 1.14 V the CS NMOS sits 130 mV above Vdsat at
ss_hot, and 8% more current raised its gm by 4% only (operating point,
ss_hot). Lifting cs_rf with a lower PMOS gate ratio (0.65 of cs_rf, from
0.75) gives the current room to act. The current that rises with
temperature is in section Bias.

Coupling bank
-------------

MIM bottom plates. The first S11 budget left out the bottom plates of the
cap_cmim capacitors, which the PDK model does not hold. The first
extraction of the drawn core put 34 fF on rf_in, 86 fF on xp (the Cxp
bottom plates), and 90 and 101 fF on gn and gp (the bank bottom plates and
the gate feeds), where the schematic carried 40, 20, 20 and 20 fF. The
plates come to about 6 fF a pF. With these loads the first-round core of
attempt 1 lost nearly 2 dB of S11 at ss_hot (attempt 1). The schematic
carried the extracted loads until the core was drawn for good, Cxp was
halved to one 7.4 pF cap, and the bank keeps its bottom plates on the gate
side, where the CS gate capacitance divides them down.

Bank size. A bank 1.8 times larger (alpha on gn from 0.925 to 0.948 at tt
and 1 GHz) cost about 0.1 dB of S11 on the schematic and 0.48 dB drawn,
most likely because the bank node with its plates and their bar joins rf_in
through the switch in range H. It bought 0.06 to 0.08 dB of NF, so the bank
is back at 3.0 and 4.8 pF (attempt 2). The larger bank had also raised the
restart errors to 0.84 mV at ss_cold and 0.30 mV at tt, against 0.019 and
0.003 mV at the first size (startup, schematic), because its caps settle
through the high-ohmic CS gate feeds.

Range switch. The series switch carries most of the range-H coupling
current, and its noise is not cancelled, at 0.040 of F an ohm at ss_hot
(trim and .noise runs with every device listed, schematic, commit 5fb7690).
Each added width puts its junction and the bank node on rf_in. It is 170u,
5.0 ohm at tt and 6.4 ohm at ss_hot, which keeps 0.3 dB of S11 margin at
ss_hot with the doubled TIA resistors (attempt 3).

Mixers
------

Switch length. Switches at 0.13u had 6.5 kohm um against 4.2 kohm um at
0.2u at ss_cold, because the halo implant raises Vth at minimum length. The
switches use L = 0.2u.

Switch size against the TIA noise. The first integrated NF estimate was
10.0 dB at ss_hot (trim, 2 GHz LO, code 7), with F = 10.7 made of 1.08 from
the source, 2.65 from the LNTA and 6.95 from the baseband. The
switched-capacitor noise of the CG mixer input node (0.59 pF, 211 ohm at
2 GHz) and the tia_cg OTA noise that this low shunt amplifies dominated,
with a cancellation offset of -42% at code 3. The mixer switches went to 3
fingers of 10u on the CG path and 12 on the CS path, R2 was scaled by 1.87
in range H and 2.35 in range L with Cf scaled to keep R2 Cf, and the OTA
input pairs went to twice the tail width with half-width loads. The
estimate after trim became 6.61 dB at ss_hot and 5.49 dB at tt (trim,
schematic).

Switch size against S11. The smaller switches raised the load impedance of
both LNTA outputs, so the CS Miller capacitance rose, the CG input
conductance fell, and S11 in range H went from -10.58 to -9.69 dB at ss_hot
(s11 bench). The LNTA was resized for it (attempt 1), and the mixers ended
at 4 fingers on the CG path and 32 on the CS path, which also lowers the IF
impedance that the CS stage sees.

TIAs and OTA
------------

Second stable state. A pull-down gated from the first-stage output was too
weak, and the loop found a state between stuck and normal. It was replaced
by a long-channel inverter on the sensed common mode that turns on PMOS
pull-downs at the OTA inputs while both outputs sit near vdd (design
review, case 18, and the project row restart).

First-stage load. With a fixed share of the first-stage NMOS load, the loop
could rest near 0.75 V, where the starved pair cannot lift the first-stage
outputs above that share. The whole load now follows the CMFB.

CMFB tail. A 10 kohm CMFB degeneration pushed the CMFB tail into triode,
and the output common mode sat at 0.24 V. It is 2 kohm now, with a 100 uA
tail.

Mirror fingers. Load fingers of 5u mirrored from a 10u-finger diode gave a
10% current error from the narrow-width effect and a 90 mV common-mode
error. Every mirror now uses equal finger widths.

Common-mode margin. The common-mode loop had 25 degrees of margin from a
pole near 50 MHz at the CMFB diode node. The CMFB runs at 100 uA with
L = 0.3u loads.

Range-L margin of tia_cg. tia_cg in range L had 38 degrees of differential
margin, because the feedback zero sat above the crossover. The feedback cap
went to 2.5 pF with 7.5 pF more switched in with the range-L resistor,
halved since to 1.25 and 3.75 pF. Doubling the OTA input pair for noise
later dropped that margin at ss_hot to 56.6 degrees, and a larger output
stage (nout 24) and Miller cap (cside 60u) with the larger tail brought it
to 64.7 degrees (tia_stb, ss_hot).

Gain step at ff_cold. After R2 was re-centred, the gain step at ff_cold was
14.83 dB against the 15 dB limit. The range-L R1 leg went from 580 to
640 ohm and the range-L R2 bank up by 1.25, which gave 14.48 dB (conv,
ff_cold).

OTA sizes in one place. The stability bench carried its own copy of the OTA
sizes of both TIAs (design review, case 17). Each TIA now takes its OTA
from one cell (``tia_cg_ota`` and ``tia_cs_ota``), ``ota`` has its sense
inputs as separate ports, and the stability bench instantiates the same two
cells with the loops broken between the ports. Its tables at tt were
identical byte for byte to those before the change (tia_stb, tt).

Loads of the stability bench. The stability bench still instantiated the
mixers with 3 and 12 fingers where the top level has 4 and 32, and stood
the LNTA outputs in as fixed resistors and capacitors (design review, case
29). The mixers are now two fixed cells, ``mixer_cg`` and ``mixer_cs``,
which the top level and every bench instantiate with no sizes on the line,
and a pytest case fails on a bench that copies sizes onto a mixer. The
stability bench drives them from the extracted core with the bias block, so
the TIAs see the core's own output impedance at the corner. The least
differential margin at ss_hot fell from 57.51 to 56.45 degrees, now on
tia_cs at code 0 in range L. In copies of the bench at ss_hot in range L,
golnt's mixers with the old stand-ins gave 58.25 degrees, a 197 ohm and
0.77 pF stand-in 57.44, and the real core with ideal TIA bias currents
56.18, against 58.63 on the old bench (tia_stb, commit 5f35516). A run now
takes about 46 CPU seconds against 11, because it simulates the extracted
core.

Feedback resistors doubled for noise (commit 9f868da). R1 went from 2.4 to
4.8 kohm and R2 with its trim bank from 1.18 to 2.36 kohm at code 3, with
every feedback cap halved, so R Cf stays 6 ns. The range-L legs were
doubled with their 13 ohm switches counted, so one LSB stays 3.1% of R2 in
both ranges. The factor and its NF are in attempt 3, and the phase margin
is what limits it. The least margin, the differential one of tia_cg in
range H at ss_hot, went from 66.47 to 57.51 degrees. Its crossover fell
from 40 to 25 MHz, because the feedback factor above the R1 Cf zero
(26 MHz) is Cf/(Cf + Cin) and halved, and at 10 to 25 MHz the loop phase is
near its lowest (-131 degrees at 10 MHz). The four crossings keep at least
60.58 degrees (ff_hot_low, dm).

Side effects of the doubled resistors. The TIA input resistance in range H
at tt rose from 96.6 to 152 ohm on the CG path and from 34.5 to 59.7 ohm on
the CS path (model fit), so S11 rose by 0.08 to 0.20 dB and the range
switch had to narrow (attempt 3). At twice the gain the CS path reaches its
output limit at 0.6 of the input it did before, so its range-L compression
point is about 4 dB lower, and the two-tone point fell with it (section
Linearity).

Summing network
---------------

The summing network is four 2 kohm rppd with the CS outputs crossed. Its
noise, referred to the input through the TIA gain ahead of it, was 0.20 of
F at ss_hot in attempt 1, and the doubled TIA feedback resistors took it
from 0.211 to 0.052 (make breakdown at ss_hot and a 2 GHz LO, schematic
core, commits cc70773 and 476417e).

Bias
----

Mirror accuracy. Plain mirrors with L = 1u or 2u gave currents 8 to 10%
high at tt and about 15% high at ff_cold, because the outputs sit 0.15 to
0.37 V higher in Vds than the diode. Self-cascode legs hold every output
within 2.6%.

Parameter names. A subcircuit parameter named ``ln`` collides with the
natural logarithm in ngspice expressions and breaks the kit's model cards
with "Undefined parameter [l]". Parameter names avoid function names.

CS current that rises with temperature. The CS gm falls about 10% at 85 C
at a fixed current. The first fix fed the CS replica through an rhigh
resistor from vdd beside a mirror leg of half its former size. With rhigh
falling 2300 ppm/K, the CS current was 5.77, 5.74, 4.22 and 7.19 mA at tt,
ss_hot, ss_cold and ff_cold, against 5.74, 5.23, 5.13 and 6.24 mA with the
mirror alone (operating point).

CS current against the supply. The resistor from vdd made the CS current
follow the supply, 5.32, 5.77 and 6.22 mA at 1.14, 1.20 and 1.26 V at tt
(+17%) and +19.8% at ss_hot (``make supply-sweep``, commit 0b8ace7, design
review, case 27). The rising share now comes from the gate-voltage
difference between the reference diode and a copy at a fourteenth of its
density, across rhigh (about 28 uA at tt), and 70 uA come from the PMOS
mirror, so both are referred to iref and vss. Over 1.14 to 1.26 V the CS
current now moves 8.0% at tt (5.545 to 5.988 mA, gm per unit 18.23 to
18.98 mS) and 8.6% at ss_hot (5.968 to 6.482 mA), and it is 5.77, 5.97,
4.74 and 6.31 mA at tt, ss_hot, ss_cold and ff_cold at their own supplies
(``make supply-sweep``, commit 08c8b56). What is left comes from the units'
channel-length modulation. cs_rf moves about 155 mV over the supply while
the replica sits at its own Vgs, and with the rhigh leg replaced by an
ideal current the spread is still 7.4%. No passive divider on the PMOS
gates gives cs_rf a slope below 1 V/V against vdd, and a lower cs_rf takes
NMOS headroom, so this part stays.

Size of the rising share. The gate-voltage difference stays at 143 to
157 mV over the corners, because the reference fingers are in moderate
inversion, so the rise with temperature comes from rhigh alone, and the CS
current also follows the rhigh corner (6.11 mA at tt_bcs, 5.55 mA at
tt_wcs). A first split of 50 uA from each leg gave 6.36 mA at ss_hot with
cs_rf down to 0.39 V, which put the 0.41 dB of S11 margin at ss_hot at risk
through the Miller capacitance, so the rhigh share is 28 uA. The NF
estimate at ss_hot went from 5.472 to 5.46 dB and at tt from 4.552 to
4.557 dB (trim, commit 08c8b56), and the power at tt from 15.60 to
15.65 mW (conv, code 3, 08c8b56).

Warning from the rhigh leg. Runs that include the bias print an r3_cmc
warning that V(i1,c) of Xr_rise exceeds vmax, at the start of an analysis
(CI run of commit aac797e, conv at tt and ss_cold, core_op at ss_cold, the
trim and model-fit harnesses). The kit's model card leaves vmax at its
default of 9.9e9 V, so only a Newton iterate of the operating-point search
can cross it, while the converged leg sits near 0.15 V.

No CG current that rises with temperature. A CG bias leg 10% wider (6% more
CG current) took 38 mV of NMOS CG margin at ss_cold and 42 mV at ss_hot_wcs
(core_op, commit cc70773), and the CG devices' noise is cancelled, so their
gm buys little NF.

Noise estimate
--------------

Plot lookup. The first trim deck looked up the noise spectra by plot name,
but ngspice numbers its plots across analysis types, so the names did not
follow the count of noise runs. The deck now steps back one plot after each
multi-point noise analysis and stays on the current plot after a
single-point one, for which ngspice makes no integrated-noise plot.

Baseband operating point. The baseband harness needed gmin and source
stepping for most operating points, and at ff_cold a run ended on a
singular matrix. Nodesets at the common mode on every TIA node settle it.
At the ff_cold_wcs crossing some operating points still converged only by
source stepping, which the run check took as a failed run. The check now
fails only when source stepping fails too, and the trim command checks that
both TIA outputs sit within 100 mV of vcm at every code and LO before any
figure is taken.

Mixer-input shunts. The first harness put R_out in parallel with 1/(4 f_LO
C) on each TIA input, half of what an ideal-switch transient draws (design
review, case 13). Each TIA input now sees, through its on switch, 2 R_out
in parallel with 1/(2 f_LO C), read at each LO from the node's admittance
with both switches off, and a pytest case checks the formula against the
transient of ``tests/cases/switched_node.sp``.

Charge noise counted twice. The RF harness keeps one switch on and noisy,
and its noise through the node capacitance, folded over the odd harmonics
to 15 f_LO with the tail, is the charge-sampling noise of that node, about
4kT 4 f_LO C of i_p - i_n. The baseband harness then added the same noise
through noisy 1/(2 f_LO C) shunts. The shunts are noiseless loads since
commit cc70773. On that commit the estimate after trim is 5.044 dB at tt
and 6.136 dB at ss_hot, 0.300 and 0.329 dB below the 5.344 and 6.465 dB of
the whole CI run of 2c8f17f, and 4.525 and 4.474 dB at ss_cold and ff_cold
against 4.818 and 4.732 dB (trim, extracted core, one run each).

Test of the count. ``tests/test_charge_noise.py`` commutates eight copies
of one 0.2 pF mixer node at 2 GHz by ideal 50 ohm switches into 0 V virtual
grounds. Each switch carries a series noise voltage of 4kTR from a fixed
seed, interpolated from 400 samples a period, and the fold gives 0.953 of
4kT 4 f_LO C. Over 500 periods the density of i_p - i_n reads 0.981 of the
estimate's count and 0.49 of a count of two, and the test asks for 15%. The
noise enters through an XSPICE filesource, because a PWL source of that
length made ngspice search its points at every step (13 s of matrix load
for 50 periods against 0.1 s). The filesource sets no breakpoints, so the
step is held to half a noise sample (a whole sample read 2.4% higher).

Fold at low LO frequencies. Past 15 f_LO the fold takes the density as
flat, but a node whose RC corner lies above 15 f_LO still rises there. With
the switches of the model fit at tt (68.6 and 18.4 ohm) and the node
capacitances at ss_hot (0.211 and 0.769 pF), the closed form gives 0.98 of
the charge noise at 2 GHz, 0.96 at 1.5 GHz, 0.90 at 1 GHz and 0.67 at
0.5 GHz. nf_db is worst at 2 GHz, so it keeps nearly all of that noise, but
the estimate at 0.5 and 1 GHz leaves part of it out.

Cancellation offset probe. The offset took the channel-noise vector of the
NMOS CG device by its device name, which an extracted core no longer has.
It now comes from a test current between cg_rf and rf_in, where the channel
noise of both CG devices enters at RF (the PMOS source is bypassed to rf_in
by Cxp), and its transfers to the two path currents at the 1 GHz
fundamental. At tt and code 3 both probes gave 10.728067% (trim, schematic,
one run each).

Trim harness. The trim command includes ``benches/trim_harness.sp`` after
the kit header and the cell netlist, and lnta_core comes from the cell
netlist alone. The run log names the core that was simulated (``lnta_core:
schematic`` or ``lnta_core: extracted``), and a netlist that defines
lnta_core twice or not at all fails.

The trim does not steer the offset to zero. More CS-path gain keeps
lowering the baseband share at a 2 GHz LO, so the NF-optimal code is not
the cancellation code, and the estimate is flat within about 0.01 dB over
10% of offset. One LSB moves the offset by about 2% although R2 steps 3.4%,
because the mixer-node shunts take current from the tia_cs input and Cf
stays fixed. On the core of attempt 1 the offset at code 3 spread from
-17.7% at ss_hot to +12.4% at ff_cold, more than the codes span, and a
range-H R2 bank of 0.85 to 1.55 kohm in place of 1.08 to 1.34 kohm left
every estimate within 0.001 dB (trim, every corner), so R2 and its span
were kept. With the doubled TIA resistors (on cc70773) the trim picked code
0 at tt and ss_hot at offsets of -14% and -30%, with codes 0 to 7 spanning
0.07 dB at tt and 0.04 dB at ss_hot at 2 GHz.

Folding check. ``make folding`` drives the kit's mixer switches from the
biased core with the four TIA inputs held at 3/8 vdd, at the four CI
corners and at 0.5 and 2 GHz, and takes each side's baseband shunt from the
change of its mean current for held inputs 10 mV apart. The shunt is set
against the harness's shunt plus the switch on-resistance, within 10%.

Folding check drive. The first version offset the held inputs of both paths
at once and in phase, so the CS node swung with the CG node, while the
estimate reads the CG node with the CS switches off. The CG shunt then read
9.4 to 17.5% above the estimate (make folding on commit f5dba9f).
Ideal-switch transients on the core's two-port admittance at f_LO (tt,
extracted core, commit 9f868da) gave 7 to 18% above the estimate in phase
and 3 to 5% with the CG path alone, which is how the CG TIA's own OTA noise
sees it. A copy of the bench with the CS inputs held at the common mode
read 806 and 814 ohm against the estimate's 781 ohm (tt, 2 GHz), and 893
and 902 ohm with both paths offset. The bench now offsets one path at a
time, in two more shunt transients a run.

.. table:: Baseband shunt against the estimate's, worse of the p and n sides, make folding on the circuit of 476417e

   =======  =======  =======  =======  ====================
   Corner   LO       CG path  CS path  CS path, node summed
                                       over the harmonics
   =======  =======  =======  =======  ====================
   tt       0.5 GHz  +5.2%    +13.6%   +4.2%
   tt       2 GHz    +4.2%    +11.1%   +5.4%
   ss_hot   0.5 GHz  +5.6%    +13.3%   +4.9%
   ss_hot   2 GHz    +3.8%    +12.0%   +6.6%
   ss_cold  0.5 GHz  +6.6%    +10.5%   +4.3%
   ss_cold  2 GHz    +4.8%    +10.3%   +5.3%
   ff_cold  0.5 GHz  +4.9%    +17.5%   +4.5%
   ff_cold  2 GHz    +4.6%    +13.2%   +6.7%
   =======  =======  =======  =======  ====================

The CG path meets the 10% of the check everywhere. The CS path reads 10.3
to 17.5% above the estimate, because its output conductance is not flat
over the LO harmonics and the estimate reads it at f_LO alone. Summed over
the odd harmonics to 15 f_LO, the gap falls to 4.2 to 6.7%. The lower CS
shunt of the estimate overstates that path's switched-capacitor noise and
OTA noise gain, so the NF estimate errs on the high side. The gap stays in
the pending list (``folding_shunt``). The 0.5 GHz runs took 22 minutes a
pair, and the four 2 GHz runs 20 minutes side by side.

Folding of a seeded noise. The same bench injects a seeded noise current at
each mixer input (a PWL at 64 f_LO, white to 16 f_LO, at 100 times the
circuit's own density there) and sets the baseband density of i_p - i_n
against the same noise passed in Python through the held-LO transfer and an
ideal +-1 square wave. An early run of 100 periods read 2.0 on the CG path
against the harmonic weights, from 23 bins, while the same realization
through ideal switches gave 1.01 of the transient, so the comparison uses
the same noise and not the weights. On the circuit of 476417e the running
switches fold 0.998 to 1.025 of ideal ones on the CG path and 0.961 to
1.007 on the CS path, so the harmonic weights hold.

Model
-----

Mixer conversion in the fit. The first fit read the conversion gain 1.06 dB
high in range H and 1.12 dB high in range L (agreement, tt), because it
converted all the current that entered the mixer. A run of the fit harness
with the LO running (tt, range H, outside CI) reproduced the conv gain of
27.68 dB and showed that only 0.617 (CG) and 0.573 (CS) of the current into
the coupling capacitor reached the TIAs as differential current, against
2/pi = 0.637. The rest charges the switch node's capacitance, which each LO
period hands from one TIA input to the other. The fit now divides the
converted current between that switched capacitance, 1/(2 f_LO C), and the
on switch with the TIA input at the IF, and the error fell to 0.55 and
0.65 dB (agreement, tt).

Output-stage limit. A tanh limit sized from the cubic term of the TIA DC
sweep within +-0.15 V a side gave limits of 2.3 to 3.8 V, while the sweep
shows the outputs clip hard near 0.28 V (tia_cs, ss_hot) and fold back
beyond. The limit is now the smaller excursion of the sweep. The cubic
term was first taken from the same sweep, less the tanh's -1/(3 vsw^2),
until the fit at the IF replaced both (section Linearity).

A fault on iip3_l. The range-L bank polarity fault does not reach the model
bench, whose fit harness drives the core's range pin itself, and it would
not fail iip3_l either (1.2 dBm with the range-H parameters in range L,
ss_hot model run, against -6 dBm). A slip in the model is planted
instead (``tests/faults/model_output_cubic.patch``), which first added the
tanh's own cubic where it should have been removed. With the polynomial
stage the patch applies each fitted cubic to the TIA's differential node
voltage rather than to the side voltage, eight times the fitted term, and
gives -10.81 dBm at tt against -1.93 dBm clean (model bench, patched copy
of commit fca151a). Ten circuit slips did not fail the row (patched
copies, model bench at tt, fit of commit 56b092a, clean 8.91 dBm), each
made in the core's schematic and layout script alike.

=====================================================================  ============
Slip                                                                   iip3_l (dBm)
=====================================================================  ============
tia_cg range-L switches on range_h, not its inverse                    8.32
OTA output current sources 2u a finger, not 10u (limit 42 mV, tia_cg)  -2.57
summing resistors 1.52u long, not 15.2u (200 ohm)                      5.28
CG gate replica fed 5 uA, not 40 uA (bias leg ng=1)                    3.47
CG gate replica fed 80 uA (bias leg ng=16)                             10.98
CS PMOS gate divider resistors swapped                                 10.29
CG PMOS gate divider resistors swapped                                 11.06
Rfp 12.9u long, not 129u                                               8.77
vcm tapped at 5/8 of vdd, not 3/8                                      9.26
vcm tapped at 2/8 of vdd                                               7.52
=====================================================================  ============

At the low levels where the intercept is taken, range L is held by the CG
input stage, whose gm'' alone gives 10.2 dBm, and even a CG device in weak
inversion would give only about -1 dBm. The output stages clip hard rather
than bend, so an output stage moves the intercept only through what its
sweep shows within half its swing. An eleventh slip, tia_cg's OTA with
nout=4 in place of 24, gave -0.55 dBm with the 5 uA sweep.

Starved output stages. The circuit fault on iip3_l is the OTA output
current sources drawn 1u a finger
(``tests/faults/tia_output_starved.patch``), so each TIA output stage
limits at 18 mV a side (tia_cg) and 30 mV (tia_cs) in range L at tt. Two
faults of the measurement hid it at first. The TIA sweep's 5 uA steps left
7 points inside the +-9 mV window, so the fit refused the stage, and the
sweep now steps 1 uA. Below -60 dBm the clean model met a floor 157 dB
below the tones, flat over frequency, from the sample that ngspice writes
at the transient's start time. The model runs now save from one step before
the window and drop that sample, which lowers the floor by about 50 dB, and
the sweep starts at -70 dBm. The fault then gives -9.76, -10.51, -8.93 and
-9.08 dBm at tt, ss_hot, ss_cold and ff_cold (model bench, patched copy),
against 8.98, 9.54, 8.98 and 9.15 dBm clean.

Fault patch against a changed fit. The whole CI run of commit 56b092a
failed on the faults, because the model_output_cubic patch no longer
applied to the changed fit. A fault patch must be remade with every change
of the file it patches.

Linearity
---------

The IIP3 row is judged on the model, and one transistor point in range L
backs it: ``make two-tone`` runs the two_tone bench at tt on the extracted
core, outside CI, with tones 10 and 11 MHz above a 1 GHz LO at the model's
trim code, and reads the weaker tone against the worse product.

Tolerance of the two-tone bench. At the relative tolerance of 1e-3 that
conv uses, the products did not follow the cubic slope. Between -36 and
-30 dBm the IM3 rose by 2.63 dB per dB on the extracted core and by 1.49 on
the schematic core, because the products sit near the integration error. A
1e-3 pair at -42 and -36 dBm still passed the slope check (2.81) with an
IIP3 of -4.6 dBm, so a pair within the slope tolerance does not by itself
show a clean point. At 1e-4 and -30 dBm the products had not converged
either, and fell by 5.5, 4.8 and 0.6 dB from 1e-3 to 1e-6 on the schematic
core. The bench keeps the project's 1e-4 and runs at -25 dBm per tone,
where 1e-4 and 1e-5 agree to 0.6 dB.

.. table:: Two-tone points, tt, range L (two_tone bench)

   ==============  =========  ======  ======  ======  ===========  ===========
   Netlist         Tolerance  Level   Tone    IM3     IM3 to tone  IIP3, one
                              (dBm)   (dBV)   (dBV)   (dBc)        point (dBm)
   ==============  =========  ======  ======  ======  ===========  ===========
   extracted       1e-4       -25.00  -20.13  -80.20  -60.07       5.04
   schematic core  1e-4       -25.00  -19.64  -78.47  -58.82       4.41
   schematic core  1e-5       -25.00  -19.64  -79.07  -59.43       4.71
   schematic core  1e-6       -30.00  -24.64  -95.91  -71.28       5.64
   schematic core  1e-5       -30.00  -24.64  -95.36  -70.72       5.36
   schematic core  1e-4       -30.00  -24.64  -90.59  -65.96       2.98
   schematic core  1e-3       -30.00  -24.64  -85.07  -60.44       0.22
   extracted       1e-4       -30.00  -25.13  -93.62  -68.49       4.24
   extracted       1e-3       -30.00  -25.12  -84.77  -59.65       -0.18
   ==============  =========  ======  ======  ======  ===========  ===========

Output levels are the peak of the differential output in dB re 1 V. The
-25 dBm rows and the 1e-6 row ran on the tree of commit 0cff592 with
``signoff sim ... two_tone --corner tt --at rf_emf=35.57m``
(``--schematic`` for the schematic core), the tighter tolerances on copies
of the deck that set them.

Model against the transistor point. On that tree the model's intercept was
8.91 dBm, and its one-point figures 5.15 dBm at -30 dBm and 1.79 dBm at
-25 dBm, as the limit of each TIA output stage sets in. The transistors
gave 5.04 dBm at -25 dBm on the extracted core. At -25 dBm the model's
products were 6.5 dB above the transistors' (IM3 to tone -53.57 against
-60.07 dBc), so the model is the pessimistic one near the output limits.
The intercept of the transistors themselves is not measured, because below
-30 dBm the products sink into the integration error at any tolerance tried
in a run of reasonable length.

Doubled TIA resistors. The range-L gain rose by 5.3 dB at tt (20.37 against
15.04 dB), because the range-L legs were rescaled to keep the gain step.
``make two-tone`` on the circuit of commit 476417e gives IM3 48.23 dB below
the tone at -25 dBm, a one-point IIP3 of -0.89 dBm on the extracted core at
tt, against 5.04 dBm before. The model bench on the same circuit (``make
im3``) gives 38.2 dB below the tone and -5.89 dBm at that level, and
9.79 dBm from its intercept, which is what the iip3_l row judges. The
transistor point keeps about 5 dB on the limit. Holding the range-L gain at
its former level would move the gain step to about 18 dB, outside the 11 to
15 dB row, and a step at the row's 15 dB edge would win back only about
2.2 dB, so the loss was accepted for the NF.

TIA cubic at the IF. The model printed 9.79 dBm while the transistor point
gave -0.89 dBm at -25 dBm per tone (above), so the model was about 10 dB
optimistic where the row is judged. Three causes were found:

- Each TIA's cubic came from its DC sweep, but the OTA loop gain at 10 MHz
  is far below its DC value, so the products at the IF are much larger.
  The fitted term at the IF is 4 to 31 times the DC one (table below).
- The tanh limit with the fitted cubic ahead of it left a fifth-order term
  of -x^5/(5 vsw^4) that no fit had seen. It set the model's one-point
  figures near the output limit and made the model look pessimistic there.
- A first fit at the IF, with the LNTA outputs held and one switch of each
  mixer on, showed each TIA about 2 kohm at its inputs. With the LO running,
  tia_cs sees its on switch, the CS output and the switched node
  capacitance, 226 ohm differential at tt, which lowers its loop gain
  further. That fit gave 3.65 dBm at code 3 (model bench at tt, on a
  working copy before the source resistor was added), and the fit with
  the running mixer's source resistance gives -1.07 dBm (code 3, below).

The fit harness now drives each TIA in range L with two tone currents at
10 and 11 MHz at two levels, aimed at a quarter and a half of its swing
limit. Both mixers are off and a differential resistor across the TIA
inputs stands for the running mixer, twice the on switch plus the LNTA
output (2 R_out) in parallel with 1/(2 f_LO C), as the noise estimate
takes them. The side voltage is resampled from ngspice's own time points by
cubic interpolation, because linear interpolation left spurs about 70 dB
below the tones, level with the products. Each product gives a complex
cubic term, the two levels are extrapolated to zero amplitude, and the
worse product is kept. The products lie 93 to 151 degrees off the tones, so
the real k3 of the model takes the size of the term and the sign of its
in-phase part. At tt that sign is the pessimistic one, since both signs
reversed give -1.59 dBm against -1.93 dBm. Each output stage of the model
is now x + k3 x^3 with a hard clip at the swing limit of the DC sweep, and
the even term k2 x^2 on both sides. A compressive cubic is held at its turning point, where it
would otherwise fold back. No order is left in the stage that the fit did
not see.

.. table:: TIA output-stage terms in range L at code 7 (model bench, commit fca151a)

   =======  =======  ==========  =========  ===========  ==========  ========
   Corner   TIA      k3 at IF    Phase      k3 at DC     k2 at IF    Source
                     (1/V^2)     (deg)      (1/V^2)      (1/V)       (ohm)
   =======  =======  ==========  =========  ===========  ==========  ========
   tt       tia_cg   -0.0788     -97.4      -0.0156      -0.0383     3143
   tt       tia_cs   -0.2076     -150.9     -0.0073      -0.0223     226.5
   ss_hot   tia_cg   -0.1354     -92.7      -0.0279      -0.0453     3179
   ss_hot   tia_cs   -0.3268     -144.3     -0.0138      -0.0263     241.0
   ss_cold  tia_cg   -0.0752     -93.6      -0.0122      -0.0262     3177
   ss_cold  tia_cs   -0.1983     -144.0     -0.0064      -0.0160     249.7
   ff_cold  tia_cg   -0.0611     -100.7     -0.0147      -0.0371     3144
   ff_cold  tia_cs   -0.1707     -145.0     -0.0063      -0.0203     200.3
   =======  =======  ==========  =========  ===========  ==========  ========

With the fit at the IF, range L is held by tia_cs. At tt its stage alone
gives -1.69 dBm, tia_cg alone 16.24 dBm and the LNTA alone 11.83 dBm (the
fitted model of the tt model run below, the other terms set to zero
outside CI), so the CG input stage no longer sets the intercept as it did
with the DC fit. The same model with the DC-sweep terms in its stages gives
9.20 dBm.

Trim code of the fit. The larger R2 of a higher code swings tia_cs further
in range L. At tt the model gives -0.45, -1.07 and -1.93 dBm at codes 0, 3
and 7 (model bench on commit fca151a, the code set in a copy for 0 and 3),
so the fit, the agreement bench and ``make two-tone`` run at code 7. With
it iip3_l is -1.93, -2.47, -2.36 and -0.66 dBm at tt, ss_hot, ss_cold and
ff_cold (model bench, commit fca151a).

Model against the transistor point. ``make two-tone`` at code 7 on commit
0abe2b1 gives IM3 45.42 dB below the tone at -25 dBm per tone, a one-point
IIP3 of -2.29 dBm (extracted core, tt). The model at the same level gives
46.10 dB below the tone, -1.95 dBm, and -1.93 dBm from its intercept
(model bench, tt, commit fca151a). The products at the output agree to
0.01 dB (-59.25 and -59.26 dB re 1 V). The 0.34 dB between the one-point
figures comes from the tone, which the model puts 0.67 dB higher, as the
range-L gain error of the agreement bench shows.

TIA agreement row. The agreement bench also runs each TIA's two-tone at a
third level, aimed at 3/8 of its swing, and drives the model's stage to
the same side amplitude with the other path and the LNTA cubic terms off.
tia_im3_agreement holds the difference of the worse products against the
weaker tone to 2 dB, which keeps the stage's share of the intercept within
1 dB. The old model fails it at every TIA.

.. table:: TIA IM3 of the model against transistors, range L, code 7 (agreement bench, commit fca151a)

   ========  =======  ============  ===========  ==========  ==============  ============
   Corner    TIA      Transistors   IF fit       Error       DC fit, tanh    DC terms,
                      (dBc)         (dBc)        (dB)        error (dB)      clip (dB)
   ========  =======  ============  ===========  ==========  ==============  ============
   tt        tia_cg   -68.34        -69.38       1.04        5.76            15.13
   tt        tia_cs   -66.03        -66.43       0.41        8.08            29.45
   ss_hot    tia_cg   -65.49        -66.59       1.10
   ss_hot    tia_cs   -64.56        -64.91       0.34
   ss_cold   tia_cg   -70.59        -71.50       0.91
   ss_cold   tia_cs   -68.15        -68.57       0.42
   ff_cold   tia_cg   -71.82        -72.50       0.69
   ff_cold   tia_cs   -65.50        -65.66       0.16
   ========  =======  ============  ===========  ==========  ==============  ============

The "DC fit, tanh" column is the model file of commit f8ccf88 with its DC-fit
terms, driven from the tables of the tt agreement run outside CI. The last
column is the bench's own note, the polynomial stage with the DC-sweep
terms. The IF fit errs by 0.2 to 1.1 dB, most on tia_cg, whose products
grow about 17% between the fit levels and which the model takes at zero
amplitude.

A slip that only the IF fit sees. ``tests/faults/tia_cs_miller_large.patch``
draws the tia_cs OTA's Miller capacitors at 140u a side, not 70u. The DC
sweep does not move (k3 at DC -0.0073 per square volt with and without the
slip), while k3 at the IF goes from -0.21 to -3.99, and iip3_l falls from
-1.93 to -8.16 dBm at tt (model bench, patched copy of fca151a). With the
DC-sweep terms in its stages the model would have read 15.08 dBm. The
starved output fault still fails the row at -21.81 dBm (the same run on
its own patched copy).

LNTA gm'. The fit measures gm' of both LNTA paths (-21.6 and -91.0 mA/V^2
at tt) and keeps it out of the model, whose baseband signal path would pass
the second-order products at 1 and 21 MHz to the output. In the circuit
those products leave the LNTA at f2 - f1 and near 2 f_LO, where the mixers
do not convert them to the IF. They reach iip3_l only through the voltage
that they leave at rf_in, which mixes with the tones again. The node
impedance from an .ac of the fit harness at tt is 116 ohm at 1 MHz and
25 ohm near 2.02 GHz, and the second-order interaction term
-(2/3) gm'^2 (2 Z(f2 - f1) + Z(2 f_LO)) moves the CG cubic from 0.106 to
0.026 A/V^3, which moves iip3_l from -1.93 to -1.81 dBm. The CS units see
the voltage near 2 f_LO through the bank. Taking their share with either
sign, and with the 1 MHz voltage passed to their gates fully or not at all,
moves iip3_l by -0.13 to +0.39 dB in all (the fitted model of the tt model
run on commit fca151a, the terms changed outside CI). The transistor point
above, which holds every order, agrees with the model's products to
0.01 dB.

Drawn core
----------

Extracted S11. The extracted core first lost about 2 dB of S11 in range H
against its schematic with no wire load, -9.50 dB against -11.59 dB at
ss_hot and -9.79 dB against -11.90 dB at tt (s11 with the LO static,
signoff sim on the extracted core). Dropping the bottom-plate capacitors
from the extracted netlist gained 0.72 dB (xp) and 0.96 dB (gn and gp) at
ss_hot, and the rf_in wiring another 0.35 dB. The fix belonged to the core
sizing (section Coupling bank and attempt 1).

Rules met on the kit's decks. TopMetal1 may not cross a MIM edge (MIM.e),
so a top plate is reached only through TopVia2 from TopMetal2. TopMetal2
over a 70 um plate is combed into 4 um straps, because a sheet wider than
30 um needs slits (Slt.c.TM2). Stacked rppd segments are spaced 0.3 um, so
that their pSD and EXTBlock merge instead of failing pSD.b and EXTB.b.
Every part of each N+ active outside the NWell lies within 20 um of a
substrate tie, as LU.b is written. The kit's deck flags only an active that
lies wholly beyond 20 um, so the sign-off DRC passes an active that is only
partly out of reach. The range switch, 21.6 um above the substrate rail and
17.6 um long, has a tie at each end.

Redrawn core. The core was redrawn after the review of the drawn core
(design review, cases 20 to 23). The CS rows sit under the middle column of
the bank at a 9.4 um pitch, with Mrep_cs at the end of the NMOS row and
every dummy at the units' own gap. Each CS gate strap has vias along its
whole length onto a Metal2 bus, doubled on Metal3 and Metal4 on its outer
part. The bank is five columns of three slots, P N P N P, with the fixed
pair in unit slots in the middle of the top row. Each column drops its
bottom plates on Metal5 straight onto its own row's bus, and the gn drops
land inside the NMOS row. Mrep_cg continues the Mn row at the Mn finger
width, and Rbn is one segment of the Rrep row, with a shorted dummy at each
end.

Feed resistance. A feed is the resistance between node groups of the
RC-extracted netlist, with the sources shorted, to each end alone and to
all ends together (``golnt/feeds.py``). ``make rc-check`` extracts the core
through ``checks/drawn_rc.toml``, prints the feeds and runs the trim
bench at tt and ss_hot on the whole circuit through
``checks/golnt_rc.toml``. On the final drawing (82019e3, the sizes of
5fb7690) every CS gate finger is under 3 ohm from its bank plates, and the
mean finger sees 1.42 ohm on gn and 2.21 ohm on gp (29.6 and 15.6 ohm on
cc70773). The circuit of 476417e shows the same feeds and 1.06 ohm from the
rf_in pin to the 34 switch fingers. The drawing of 08c8b56, with Moffset
and Roffset moved out of the core, gives every feed of the table to the
printed digits (make rc-check, commit 1ef62ee). The drawing of 9126c61,
with a substrate tie at each end of the range switch, gives the same feeds
as that of f620631 to the printed digits (golnt.feeds on the RC extraction
through checks/drawn_rc.toml). The trim bench of make rc-check, which now
simulates every drawn cell in RC, did not finish within 20 minutes at tt or
ss_hot on that drawing, so no RC noise figure stands for it.

.. table:: Feeds of the RC-extracted core (make rc-check)

   =========================================  ===========  ===========
   Feed, ohm (all ends together / worst end)  cc70773      82019e3
   =========================================  ===========  ===========
   gn plates to the NMOS CS gates             25.3 / 33.4  0.82 / 1.44
   gp plates to the PMOS CS gates             9.2 / 19.7   0.91 / 2.26
   rf_in pin to the fixed caps                1.32 / 1.44  0.54 / 0.67
   rf_in pin to the range switch              1.56 / 4.89  1.05 / 4.48
   range switch to the switched caps          1.76 / 1.98  1.02 / 1.18
   rf_in pin to the Mn sources                2.11 / 7.04  1.52 / 6.36
   Cbn plate to the Mn gates                  20.8         21.9
   Cbp plate to the Mp gates                  32.1         33.8
   vss pin to the NMOS CS sources             11.9 / 21.3  0.52 / 7.88
   vdd pin to the PMOS CS sources             21.8 / 26.7  0.41 / 4.41
   =========================================  ===========  ===========

Supply paths. On cc70773 the vss and vdd pins sat at the left end of the
rails, 12 and 22 ohm from the CS sources, which degenerates the CS stage.
The trim bench on that RC netlist gave 6.49 dB at tt and 7.62 dB at ss_hot,
with cancellation offsets of -48% and -52%. The source straps of both CS
rows are now tripled on Metal3 and Metal4, and the vss and vdd pins sit on
them at the row centre, so the top level must bring vss and vdd to these
pins. The rails still feed the CG side, whose bias resistors are 375 ohm or
more. A per-finger worst of 7.9 ohm on vss comes from the single via column
of each source stripe, and the row as a whole sees 0.52 ohm.

.. table:: NF estimate after trim on the C and RC extractions (trim, --samples 0)

   =======================================================  ==========  =====  =========
   Drawing, sizes and bias.spice                            Extraction  NF tt  NF ss_hot
                                                                        (dB)   (dB)
   =======================================================  ==========  =====  =========
   cc70773, old drawing and sizes                           C           5.044  6.136
   cc70773, old drawing and sizes                           RC          6.490  7.616
   485c37f, new drawing, old sizes                          C           5.070  6.168
   485c37f, new drawing, old sizes                          RC          5.198  6.307
   8344070, c5fce55 sizes, bias.spice of the layout branch  RC          4.878  5.937
   82019e3, 5fb7690 sizes, bias.spice of the layout branch  RC          4.943  5.984
   cc0ddb9, merged circuit, 200u range switch               C           4.518  5.432
   cc0ddb9, merged circuit, 200u range switch               RC          4.686  5.615
   476417e, 170u range switch (whole CI run for C)          C           4.552  5.472
   476417e, 170u range switch                               RC          4.707  5.641
   08c8b56, offset leg in the bias, CS share off supply     C           4.557  5.460
   1ef62ee, the same circuit                                RC          4.710  5.630
   =======================================================  ==========  =====  =========

On the redrawn core the RC extraction costs 0.13 to 0.18 dB against the
capacitance-only one, where it cost 1.45 and 1.48 dB on cc70773. The
bias.spice of the core branch in place of the layout branch's moved these
figures by 0.04 dB or less (8344070, 4df1f11 and 82019e3, one trim run
each). Most of what is left sits in series with the source and is not
cancelled, about 1.5 ohm from the rf_in pin to the Mn sources and about
2 ohm from the pin through the range switch to the bank.

Capacitance of the wide feeds. On the old sizes the first wide buses
(6b6dedc) carried 107 fF on gn and 119 fF on gp against 73 and 74 fF on
cc70773, and the C-only NF at tt rose from 5.044 to 5.090 dB (e965c41).
Keeping the Metal3 and Metal4 parts of the buses 1 um off the source straps
took that to 88 and 101 fF (a85faa9) for about 0.2 ohm more on each feed. A
bank bar of 6 um doubled on TopMetal2 took the switch-to-bank feed from
0.90 to 0.67 ohm but added 11 fF on the bank, which sits on rf_in in range
H, so the bar is 2 um of TopMetal1 again. The upper-metal copies of the Mn
source strap and the switch drain strap cost rf_in 3.4 fF, and without them
those feeds rise from 1.52 and 1.04 to 2.51 and 1.38 ohm, so they stay. The
bank's Metal5 plates are most of what rf_in, bank, gn and gp carry to the
supplies (266 fF with the 1.8 times bank, 213 fF at its first size, 192 fF
on cc70773).

Left open. The CG gate feeds keep their 0.3 um Metal2 bias buses, 22 and
34 ohm from Cbn and Cbp. The CG noise is cancelled, so they were left.

Drawn mixers
------------

Each mixer is one leaf cell drawn by ``layout/mixer.py``. The two switches
of a path share one finger row in lo_p, lo_n, lo_n, lo_p order, so both
gates have the same centroid and every sw stripe lies between a lo_p and a
lo_n finger. lo_p leaves the row at the top and lo_n at the bottom as
mirror images, each a poly bar over the whole row under a Metal1 strap and
a Metal2 line, so the two LO lines load the LO buffer alike (3.87 ohm from
each pin to its gates on mixer_cg and 1.39 ohm on mixer_cs). A substrate
tie ring surrounds the row, and the MIM coupling cap sits beside it on the
row axis.

.. table:: Drawn mixers (signoff run signoff/mixers.toml, commit 973b7af)

   ========  ===========  ===========  =============================
   Cell      Area (um2)   Wiring on    Largest wiring capacitances
                          sw (fF)      (fF)
   ========  ===========  ===========  =============================
   mixer_cg  2751         22           rf to vss 20.4, sw to vss 8.2
   mixer_cs  8906         111          sw to bb_p and bb_n 39.5 each
   ========  ===========  ===========  =============================

Coupling cap plates. The Metal5 bottom plate carries the larger parasitic
to the substrate, and either side of the cap can take it. With 10 fF on
the CG side and 27 fF on the CS side added once on sw and once on rf, the
trim bench gave 5.487 and 5.489 dB at ss_hot (--samples 0, circuit of
9a30245). The bottom plate is on rf, the LNTA output, because that keeps
the switched node small, and its capacitance sets the charge noise that
the estimate folds and the Miller load of the CS stage. The drawn bottom
plates put 20.4 fF (CG) and 47.6 fF (CS) on the LNTA outputs. The
schematic lists sw first, as the LVS needs for the top plate.

Switch feed. The first drawing had a 1 um Metal2 sw strap and 2 um via
risers to TopMetal2, four on the CS row and one on the CG row. The RC
extraction gave 2.24 ohm from the cap to the 64 CS switch sources
together, against the 8 ohm Ron of the CS switches at ss_hot, and 8.40 ohm
on the CG side against 68 ohm. Most of it sat in the via stacks, which had
a single TopVia1 each. The strap is now 2 um, the risers are 4 um stacks
under one TopMetal1 bar, and the CS row has eight, which gives 0.59 and
2.36 ohm for about 14 fF more on the CS node and 2 fF on the CG node.

.. table:: Feeds of the RC-extracted mixers (make rc-check, commit 973b7af)

   ===================================  ==================  ==================
   Feed, ohm (all ends / worst end)     mixer_cg            mixer_cs
   ===================================  ==================  ==================
   rf pin to the coupling cap           0.09                0.09
   coupling cap to the switch sources   2.36 / 4.76         0.59 / 3.94
   lo_p drains to the bb_p pin          0.87                0.41
   lo_n drains to the bb_n pin          1.27                0.45
   lo_p or lo_n pin to the gates        3.87                1.39
   ===================================  ==================  ==================

NF cost. The trim bench (--samples 0) on the circuit of 973b7af gave the
figures below. Against the schematic mixers with their 30 fF switch-node
estimate (4.557 and 5.460 dB, whole CI run of d0432d7), the extracted
mixers cost 0.03 dB at tt and 0.04 dB at ss_hot, most of it from the sw
to bb capacitance of the CS row. Resistance in the core and the mixers
together costs 0.18 dB at tt and 0.20 dB at ss_hot, against 0.15 and
0.17 dB for the core alone (1ef62ee), so the mixer wiring resistance costs
about 0.03 dB.

.. table:: NF estimate after trim with drawn mixers (trim, --samples 0, commit 973b7af)

   ==========================  =====  =========  ==================
   Extraction of core, mixers  NF tt  NF ss_hot  Code tt / ss_hot
                               (dB)   (dB)
   ==========================  =====  =========  ==================
   C, C                        4.590  5.501      0 / 1
   RC, RC                      4.772  5.700      0 / 3
   ==========================  =====  =========  ==================

Drawn baseband
--------------

The baseband is five leaf cells that meet at the OTA output pins, where
the stability bench breaks each loop: ``tia_cg_ota`` and ``tia_cs_ota``
(``layout/ota.py``), ``tia_cg_network`` and ``tia_cs_network``
(``layout/network.py``) and ``sum_network`` (``layout/sum_network.py``).
Every cell passes DRC and LVS through ``signoff/baseband.toml``, which also
judges both phase-margin rows on the extracted baseband with the drawn core
and mixers.

.. table:: Drawn baseband cells (signoff run signoff/baseband.toml, drc and lvs)

   ==============  ===========  ==========================================
   Cell            Area (um2)   Matching
   ==============  ===========  ==========================================
   tia_cg_ota      30444        pair a b b a with end dummies, loads and
                                output devices interleaved alike
   tia_cs_ota      37849        as tia_cg_ota
   tia_cg_network  54962        R1 units of one width, p and n alternating,
                                end dummies
   tia_cs_network  93274        as tia_cg_network, trim switches on the
                                virtual-ground side
   sum_network     345          eight 1 kohm units, A B C D D C B A
   ==============  ===========  ==========================================

Schematic units. The resistors were rewritten as the drawn units, and the
10 pF baseband caps as two MIMs each, because one MIM may not exceed
5625 um2 (MIM.g). R1 moved by +0.34%, R1l by -0.17%, the trim shunts by
-0.28% to +0.31% and each summing resistor by +0.07%. conv at tt moved by
0.04 dB or less (33.61 and 21.08 dB against 33.61 and 21.12 dB).

Zero resistor of tia_cs_ota. On the first drawing the stability bench gave
53.92 degrees of differential margin for tia_cs at ss_hot in range L, code 0,
against 56.35 degrees on the schematic, with 180 to 196 fF between each
pair drain and the tail in the extraction. The zero resistor went from
2 to 3 um (near 450 ohm), which moves the zero into the left half plane, and
the same case reads 64.61 degrees (tia_stb, signoff/baseband.toml, ss_hot,
circuit of 85ace63). The least margin at ss_hot is then 56.52 degrees, in
range H, as on the schematic.

Benches
-------

Trim code of the rows. conv and s11 ran at code 3, while the trim picks
code 0 at tt, ss_cold and ff_cold and code 1 at ss_hot, and the rows are
judged after trim at whatever code it picks (design review, case 30). Both
decks now take the code as a parameter, and ``make code-sweep`` runs them
at the eight codes (``doc/code_sweep.md``, written by the target). At
ss_hot the range-H gain rises from 31.32 dB at code 0 to 32.15 dB at code 7
and the step falls from 12.50 to 12.35 dB, while S11 moves by 0.04 dB in
range H and 0.01 dB in range L (make code-sweep at ss_hot, commit bf5f3ad,
which has the circuit of 08c8b56). Each bench runs in CI at the code whose
row comes nearest its limit. For conv that is the step at code 7, with
1.35 dB of margin against 7.32 dB for the gain at code 0, so the printed
range-H gain is up to 0.83 dB above that of code 0. For s11 it is range H
at code 6, which ties with code 7 at -10.38 dB. The model fit, the
agreement bench's own conv run and ``make two-tone`` run at code 7, the
worst code for iip3_l (section Linearity).

Simulation time
---------------

Run time on the extracted core. conv took 20 minutes a corner with 150 ns
of settling and a 4 ps step limit, and 10 minutes with 60 ns and 10 ps,
with the same figures to the printed digits (conv at tt). The first whole
CI run with the drawn core failed, because an s11 run of the lnta_core
configuration had not finished after its 30 minutes. The extracted core
holds 163 MOS and 65 resistor instances, one a finger or a segment, and per
Newton iteration the whole circuit costs 3.6 times its schematic (the 2 GHz
point of s11 at tt took 315 s against 86 s, with the same 110,000
iterations). The fingers stay, because fewer and wider ones would raise the
CS gate resistance.

Bench tolerance. The step counts are set by the local truncation error at
the LO edges, not by the step limit, so a relative tolerance of 1e-3 in
place of 1e-4 nearly halves them. On copies of the tt decks s11 at 2 GHz
went from 315 s to 181 s and from -11.137 to -11.135 dB, and conv from
624 s to 368 s with the gains within 0.01 dB. Settling conv for 40 ns in
place of 60 ns gave the same figures to 0.01 dB in 321 s. A coarser step
limit moved the figures by 0.03 to 0.06 dB, so the step limits stay. The
s11 bench runs its LO at 0.5, 1.0 and 2.0 GHz, because S11 was worst at
2 GHz in range H and at 0.5 or 2 GHz in range L at every corner, and the
1.5 GHz point took 6 of the 18 minutes. The other benches keep the
project's 1e-4, which they need against stalls. A truncation-error factor
(trtol) of 20 in place of 7 took a quarter fewer time points in s11, but
moved S11 at 0.5 GHz in range L by 0.06 dB at tt (on the circuit of
bbf2624), so it was not taken either.

Jobs and the conv step. With three planted faults the gain_step fault got 2
of the 8 jobs, so its four conv reruns would have run two at a time at the
end of CI. The conv step limit is now a 40th of the LO period, as in s11 (a
tt run took 266 s against 321 s), and the whole circuit runs with 12 jobs
on the 8 cores, so each fault gets 4 and the conv reruns go at once.

Other benches. The model bench took 35 s a corner, and the agreement bench
6.7 to 7.7 CPU minutes a corner, most of it the conv deck (timed before the
TIA sweep went to 1 uA steps). The two_tone bench runs 1.04 us at a 10 ps
step, 2137 s on the extracted core at 1e-4 and about 570 s on the schematic
core. ``make two-tone`` uses the extracted core, which every other golnt
bench judges, because the run stays outside CI.

CI time. The whole CI run of commit 476417e, in a clean clone with an empty
HOME, took 1323 s of wall time on 8 cores and 140.0 CPU minutes, with the
whole circuit at 12 jobs beside the core's configuration. On the circuit
of 4fcff77 the same arrangement (``make release``) took 2081 s and
229.6 CPU minutes. The CPU time of one run grows with the number of runs
at once on this machine: conv at tt took 168 s alone and 185 to 187 s
each with four at once, and the code sweep's conv runs about 280 s each
with eight at once, against about 205 s with two. ``make check`` therefore
runs the two configurations one after the other, four simulations at a
time. The whole CI run of commit aac797e then took 3560 s and 198.4 CPU
minutes (197.1 user, 1.3 sys), still over the 180 CPU minutes of the
2-core budget. Against 476417e the stability bench now simulates the
extracted core (about 46 CPU s a run against 11, 16 runs with its planted
fault), and the rest of the work is unchanged, so most of the rise is the
dependence on load above. With the operating-point guess in the trim and
fit harnesses (below) the whole CI run of commit d0432d7 took 3088 s and
166.5 CPU minutes (165.4 user, 1.1 sys), with the same figures except
iip3_l, which moved by 0.02 dB or less. By the times of the run folders,
the 12 trim runs took 562 s against about 2300 s before, and the 16 s11
runs of the two configurations, 5937 s, are now close to 60% of the whole.
With the fingers joined, the extracted mixers, the IF two-tone of the fit
and the third configuration (signoff/mixers.toml), the whole CI run of
commit 942b3b4 took 713 s of wall time and 39.8 CPU minutes (2331 s user,
59 s sys), and ``make release`` on the same commit took 467 s and
49.9 CPU minutes.

Operating points. Newton iteration from zero does not converge on the
whole circuit, so every .op, .ac and .noise stepped gmin, about 400
iterations and 1.1 s on the extracted core, and the trim bench's 148
small-signal analyses took 178 s a run at tt. The trim and model-fit
harnesses now solve the operating point once in a short run of their own
and start every analysis there with ``.nodeset`` lines
(``golnt.ngspice.operating_guess``), which takes 5 to 11 iterations. The
first version set the trim pins too, at code 0, and every code with two or
more bits set stepped gmin again at 3.7 to 5 s, because the nodesets held
the inverted trim lines on the wrong side. A node that moves by more than
10 mV between code 0 and code 7 (range H and L for the fit) is now left
out. The nodesets only set where each iteration starts: the trim table at
tt came out identical to the CI run of aac797e, and a trim run took 62 s
against 178 s. The fit parameters agree to the printed four digits, and
iip3_l at tt moved from 9.802 to 9.818 dBm, because it is taken where the
model's IM3 lies near -218 dB and the last digits of the operating point
reach it.

Joined fingers. Magic writes every finger as its own device, and the 170
MOS fingers of the core cost two thirds of a golnt run: conv at tt took
219 s on Magic's netlist and 72 s with the schematic core (three runs at
once, the same 7,700 time points). ``make extracted`` now joins the
fingers that share their four nets, model, w and l into one instance with
``m`` (``golnt.merge``), and signoff simulates that netlist through each
drawn cell's ``extracted`` key. Every parasitic capacitor and resistor
stays. We first joined them with ``ng``, which gave conv at tt a range-L
gain 0.9 dB higher: the model's ``ng`` leaves out about 1 fF of gate
capacitance a finger (60 fingers of 2.5u at 1 GHz, 179 fF as fingers and
120 fF with ``ng=60``), while ``m`` repeats the finger exactly, in a .op and
an .ac of the two forms side by side. With ``m`` the trim bench at tt gives
the same figures to the last printed digit, and conv at tt takes 106 s
against 219 s, with gains within 0.04 dB in range H and 0.1 dB in range L,
which is the scatter of the transient's time steps. The same holds for the
schematic cells, whose ``ng`` devices carry less gate capacitance than
their drawn fingers, and is one reason the extracted core reads
differently.

Crossings
---------

The CI corners take each row to its worst case, but the specification's
ranges also allow four crossings of process, supply, temperature and the
passives. ``make crossings`` runs the shortest bench of each block once at
each of them through ``checks/golnt_checks.toml``, which CI never runs.

===========  =======  ======  =====  =============
Corner       Process  VDD     Temp   res, cap, hbt
===========  =======  ======  =====  =============
ss_hot_wcs   ss       1.14 V  85 C   wcs, wcs, wcs
ff_hot_low   ff       1.14 V  85 C   typ
ff_cold_wcs  ff       1.26 V  -20 C  wcs, wcs, wcs
ss_cold_bcs  ss       1.14 V  -20 C  bcs, bcs, bcs
===========  =======  ======  =====  =============

CG headroom at ff_hot_low. The first run (schematic, before the second
round of attempt 1) found the PMOS CG device at 253 mV of Vds against
198 mV of Vdsat, 55 mV of margin against the 100 mV row, while the NMOS
kept 306 mV (core_op). No CI corner combines a fast process with the low
supply and the hot end. core_op on the core of attempt 1 gave 66.8 mV
there, and the fixed PMOS gate offset (section LNTA core) 112.4 mV.

``make crossings`` on the circuit of commit 476417e, with the extracted
core in s11, trim and conv and the LO running in s11, gives the figures
below. Each is the worst of the run (both ranges for s11 and tia_stb).

==============================  ==========  ==========  ===========  ===========
Figure (bench)                  ss_hot_wcs  ff_hot_low  ff_cold_wcs  ss_cold_bcs
==============================  ==========  ==========  ===========  ===========
cg_vds_margin_mv (core_op)      119.3       112.4       189.4        152.2
range_switch_ron_ohm (core_op)  6.99        5.80        4.24         5.63
s11_worst_db (s11, LO running)  -10.17      -10.45      -10.77       -10.74
gain_h_db (conv)                32.13       32.85       34.36        32.53
gain_step_db (conv)             12.19       12.75       12.36        13.11
power_h_mw (conv)               13.55       15.80       16.71        13.57
pm_dm_deg (tia_stb)             63.29       60.58       70.38        62.15
pm_cm_deg (tia_stb)             76.12       73.20       82.26        69.87
restart_error_mv (startup)      0.031       0.0043      0.027        0.00028
nf_db, estimate (trim)          5.349       5.146       3.853        4.257
trim_code (trim)                2           0           0            0
==============================  ==========  ==========  ===========  ===========

Every project and specification row that CI judges holds at the four
crossings except the NF estimate at ss_hot_wcs and ff_hot_low, which misses
5.0 dB as it does at the ss_hot CI corner, and the power, which is judged at
tt only (16.71 mW at ff_cold_wcs). signoff sim prints both as missed, so
the trim and conv runs there exit 1. S11 keeps 0.17 dB of margin at
ss_hot_wcs in range H, against 0.41 dB at the ss_hot CI corner, from which
it differs in the resistor and capacitor corners.
