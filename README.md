# golnt

golnt is the RF front end of a SAW-less wideband receiver on IHP SG13G2
`sg13_lv` devices. A noise-cancelling complementary CS-CG low-noise
transconductance amplifier (LNTA) drives two current-driven single-balanced
NMOS passive mixers, one for each path. Each mixer feeds a fully
differential Miller-compensated TIA, and a cross-wired rppd network forms
the CG-path output minus the CS-path output into the 1 pF, 10 kohm load.
The CG device's channel noise appears with opposite signs at its source and
drain while the CS stage inverts, so the difference cancels it and adds the
two signal paths.

```
              +---------------- lnta_core* ----------------+
 50 ohm       |  lnta_cg (Mn, Mp, Rbn, Rbp) ---------------|-- cg_rf -- mixer_cg* -- tia_cg (tia_cg_ota*, tia_cg_network*) --+
 rf_in -------|                                            |            lo_p/lo_n                                           +-- sum_network* -- bb_p/bb_n
              |  coupling_bank -- lnta_cs (4 x lnta_cs_unit)|-- cs_rf -- mixer_cs* -- tia_cs (tia_cs_ota*, tia_cs_network*) --+    (1 pF, 10 kohm)
              +--------------------------------------------+            lo_p/lo_n                            trim[2:0]
 iref -- bias (mirrors) -- CG and CS gate replicas, OTA bias, vcm         range_h -- coupling_bank, tia_cg_network, tia_cs_network

 * drawn cell: signoff/golnt.toml simulates the extracted core and mixers, signoff/baseband.toml the extracted baseband
```

The range bit and the trim code are static pins that drive switch gates
directly or through local inverters inside the blocks. golnt contains no
synthesised logic, so there is no RTL, logic bench or digital flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, DC-coupled to the NMOS CG source near 0.2 V (the port needs a DC block) |
| lo_p, lo_n | input | LO, complementary 0 to VDD squares, 50% duty |
| iref | input | reference current, 100 uA into the pin |
| range_h | input | 1 selects range H (high gain), 0 range L (high linearity) |
| trim0, trim1, trim2 | input | cancellation trim, binary, trim2 most significant |
| bb_p, bb_n | output | differential baseband output |
| vdd, vss | supply | 1.14 to 1.26 V |

## Blocks

| Block | File | Contents |
|---|---|---|
| lnta_cg | `spice/lnta_cg.spice` | NMOS CG (61.6u) with Rbn, PMOS CG (55u) with Rbp, gate replica at 1:10 from ib_cg, PMOS gate held 0.17 V below cg_rf by a 10 uA leg of the bias mirror through Rfp |
| coupling_bank | `spice/coupling_bank.spice` | cap_cmim to the CS gates, series range switch (170u, bootstrapped gate) for range L |
| lnta_cs_unit | `spice/lnta_cs_unit.spice` | one 20 mS inverter-type unit at minimum length |
| lnta_cs | `spice/lnta_cs.spice` | four units, NMOS gates from a replica, PMOS gates self-biased from cs_rf |
| lnta_core | `spice/lnta_core.spice`, `layout/lnta_core.py` | the three blocks above, drawn as one cell; benches simulate its extracted netlist |
| mixer_cg, mixer_cs | `spice/mixer_cg.spice`, `spice/mixer_cs.spice`, `layout/mixer.py` | coupling cap and two NMOS switches, one fixed cell a path (4 and 32 fingers), each drawn as its own cell |
| tia_cg_ota, tia_cs_ota | `spice/tia_cg_ota.spice`, `spice/tia_cs_ota.spice`, `layout/ota.py` | two-stage Miller OTA, PMOS pair, resistive-sense CMFB, release of the stuck state, one sizing a path, each drawn as its own cell |
| tia_cg_network, tia_cs_network | `spice/tia_cg_network.spice`, `spice/tia_cs_network.spice`, `layout/network.py` | R1 or R2 as rppd units, feedback and baseband caps, range-L steps, 3-bit R2 trim, each drawn as its own cell |
| tia_cg, tia_cs | `spice/tia_cg.spice`, `spice/tia_cs.spice` | the OTA of each path with its feedback network |
| sum_network | `spice/sum_network.spice`, `layout/sum_network.py` | four 2 kohm resistors of two rppd units each in common centroid, CS outputs crossed |
| bias | `spice/bias.spice` | self-cascode mirrors from iref, a gate-voltage difference across rhigh that makes the CS current rise with temperature, an offset leg for the PMOS CG gate, vcm divider at 3/8 of vdd |
| golnt | `spice/golnt.spice` | top level, connections only |

## Results

The table below is the last whole CI run: `.ci/run` in a clean clone of
commit ad62a3c with an empty HOME on 2026-12-24. It ran the four
configurations one after the other, four simulations at a time, and took
1074 s of wall time on 8 cores and 59.6 CPU minutes (3491 s user, 84 s sys,
from `time`), inside the 180 CPU minutes that let CI fit its 120 minutes on
a 2-core machine. Two RC trim runs outside CI shared the machine for most of
it, which raises the CPU time of each run; the run of 942b3b4, alone on the
machine, took 39.8 CPU minutes. `signoff/lnta_core.toml`,
`signoff/mixers.toml` and `signoff/baseband.toml` signed off (DRC 0 and LVS
match on all eight drawn cells, S11 -10.42 to -15.18 dB, range-H conversion
gain 31.93 to 34.07 dB with the LO running, TIA phase margins on the
extracted baseband of at least 56.52 degrees differential and 64.32 degrees
common mode, and the open gate-strap, open LO-gate and open Miller-cap
faults caught). `signoff/golnt.toml` ended open, on the nf row at ss_hot
that the pending list holds, with its five planted faults caught. The table
was made from that run's values with `python3 -m golnt.results`. signoff's
own table calls every figure of a models configuration schematic, so the
Source column says what each bench simulated: the extracted LNTA core and
mixers with schematic TIAs and bias (tia_stb included, whose TIAs see the
core through the mixers), the schematic alone (core_op, which holds the
core's schematic apart), or the model, fitted in the same run on the
extracted core and mixers. NF figures are estimates (see below).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| s11 | at most -10 dB | -10.65 | -10.42 | -10.59 | -10.87 | extracted core and mixers |
| conversion_gain_tt | at least 24 dB | 33.51 |  |  |  | extracted core and mixers |
| conversion_gain | at least 24 dB | 33.51 | 31.93 | 33.69 | 34.07 | extracted core and mixers |
| gain_step | 11 to 15 dB | 12.55 | 12.34 | 12.25 | 13.17 | extracted core and mixers |
| power | at most 16 mW | 15.65 |  |  |  | extracted core and mixers |
| nf (estimate) | at most 5 dB | 4.585 | 5.497 | 4.089 | 4.058 | extracted core and mixers |
| nf_mismatch (estimate) | at most 5 dB | 4.669 |  |  |  | extracted core and mixers |
| iip3_l | at least -6 dBm | -1.896 | -2.393 | -2.338 | -0.6886 | model, fitted on the extracted core and mixers |
| model_agreement | at most 1 dB | 0.7448 | 0.7154 | 0.7918 | 0.9446 | model against the extracted core and mixers |
| tia_pm_dm | at least 55 deg | 63.66 | 57.74 | 69.54 | 63.69 | extracted core and mixers |
| tia_pm_cm | at least 55 deg | 76.04 | 71.81 | 79.56 | 73.43 | extracted core and mixers |
| startup | at most 30 mV | 0.0006684 | 0.001031 | 0.008582 | 2.099e-05 | extracted core and mixers |
| cg_headroom | at least 100 mV | 235.5 | 169 | 117.5 | 223.6 | schematic |
| restart | at most 30 mV | 0.005267 | 0.004982 | 0.04744 | 0.0003618 | extracted core and mixers |
| tia_im3_agreement | at most 2 dB | 1.021 | 1.1 | 0.9081 | 0.685 | model against the extracted core and mixers |

Rows that are not met are listed with their reasons in `signoff/pending`.
The NF estimate meets 5.0 dB at tt, ss_cold and ff_cold and in all 8
mismatch samples at tt (4.529 to 4.669 dB). It misses 5.0 dB at 1.14 V and
85 C, with 5.497 dB at ss_hot and 5.146 dB with ff devices
(`make crossings` on the circuit of commit 476417e). The drawn mixers cost
0.03 to 0.04 dB of it against their schematics with estimated wiring
(design notes, Drawn mixers). The stretch rows (S11 of -14 dB, NF of
4.0 dB) are not met. The three attempts at the ss_hot figure, with the
noise breakdown, are recorded in `doc/nf_ss_hot/` (NF at ss_hot, attempts
1 to 3). The pending list also holds one figure of a check outside CI (the
folding check) and the drawn baseband in `signoff/golnt.toml`, which still
simulates its schematics.

At a release (`make release`) golnt is expected to end SIGNOFF OPEN on the
nf row alone. The ss_hot part of that row is out of reach, and the locked
limits name its three recorded attempts, so the row stands printed as
unmet, now at 5.497 dB. At 1.14 V and 85 C every share of the noise factor
that is left is held by another row (CG headroom, the 16 mW power row, S11
and the tia_cg phase margin), and taking each as far as its row allows
stops near 5.3 dB. `signoff/lnta_core.toml`, `signoff/mixers.toml` and
`signoff/baseband.toml` have no open row. The last release run (`make
release` on commit 942b3b4, before the baseband was drawn, 467 s of wall
time and 49.9 CPU minutes) ended with these verdicts:

```
signoff/golnt.toml: SIGNOFF OPEN golnt (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
signoff/lnta_core.toml: SIGNOFF PASS lnta_core: 6 passed; not applicable: lef, rebuilt, goals
signoff/mixers.toml: SIGNOFF PASS mixers: 6 passed; not applicable: lef, rebuilt, goals
```

Its spec group failed on the nf row alone (5.501 dB at ss_hot), which
signoff printed as unmet and recorded as out of reach with the three
records, and its five planted faults were caught. Its figures were those of
the CI run of 942b3b4 to the printed digits. No release run was made on
the drawn baseband.

| Trim, same run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| code chosen (3 is nominal) | 0 | 2 | 0 | 0 |
| NF estimate at code 3, dB | 4.596 | 5.497 | 4.099 | 4.081 |
| cancellation offset at code 3 | -12.8% | -25.2% | -15.5% | -1.2% |
| cancellation offset after trim | -17.6% | -26.6% | -19.9% | -7.3% |

The trim picks the lowest NF estimate, which at these corners lies within
0.03 dB of the NF at code 3, so the chosen code need not bring the offset
nearest zero.

The curves below come from `make plots` (the s11 and trim benches through
`signoff sim` at each corner, no mismatch) on the circuit of commit
476417e, on the extracted core, and from `make im3` (the model bench at tt). The datasheet
`doc/datasheet.rst` has them with the conversion gain over LO frequency.

![S11 over frequency at every corner, both ranges](doc/s11.png)

![NF estimate after trim over LO frequency at every corner](doc/nf.png)

![Range-L IM3 against input level, model at tt](doc/im3_l.png)

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every NF figure of golnt is an estimate and is printed as one.
The trim bench (`golnt/trim.py`, which writes the control part around the
harness netlist `benches/trim_harness.sp`) builds it from two harnesses in one
ngspice run a mismatch sample. The core in the RF harness is the extracted one,
and the run's log names it.

- RF part. `.noise` of the LNTA core at the odd harmonics 1 to 15 of each LO,
  with each output driving its mixer (LO held static, one switch on) into the
  baseband capacitance. The densities of the two path currents and of their
  sum give the real part of the cross density, so cancellation is kept. The
  on switch is noisy here, and its noise through the mixer input capacitance,
  folded over the harmonics, is the charge-sampling noise of that node
  (about 4kT 4 f_LO C of i_p - i_n).
- Baseband part. `.noise` at 10 MHz of the switches, both TIAs and the
  summing network. Each TIA input sees, through its on switch, 2 R_out in
  parallel with 1/(2 f_LO C), both noiseless, because the RF part already
  holds the noise of the switched capacitance. R_out and C are the real and
  imaginary parts of the mixer input node admittance with both switches off,
  read at each LO. The factor 2 on R_out holds because each baseband node
  sees the LNTA output half of the time, and 1/(2 f_LO C) because the node
  moves C (v_p - v_n) between the two TIA inputs once each LO period. A
  pytest case checks the formula against a transient of an RC node toggled by
  ideal switches, and `make folding` compares it with the kit's switches.
  Another pytest case runs ideal switches with seeded thermal noise on a
  mixer node and checks that the estimate counts that noise once.
- Weights. A `.ac` of the baseband harness gives the transimpedance w of each
  path at 10 MHz. An RF density at n f_LO reaches the IF from both sidebands
  with a weight 2 (2/(n pi))^2 |w|^2. Harmonics past the 15th are added as a
  flat tail.
- The 50 ohm source is noiseless in the deck, and its 290 K noise is added
  from the simulated transfer, so the figure follows the IEEE definition at
  every corner. F is DSB, referred to the source share at the fundamental.

The production trim runs every code 0 to 7 and keeps the one with the lowest
worst-case NF over LO frequencies of 0.5, 1.0, 1.5 and 2.0 GHz. The
cancellation offset is the transfer of a test current between cg_rf and
rf_in (where the channel noise of both CG devices enters at RF) to the CS-path
term over its transfer to the CG-path term, less one. The term with the imaginary
parts of both the weight product and the cross density is left out, which
holds while the two TIAs have nearly the same phase at 10 MHz. The two
weights are 172 degrees apart here, so the term left out carries a factor of
sin 8 degrees = 0.14 against the one that is kept.

## Model

`model/golnt_bb.va` is a continuous-time equivalent-baseband model in
Verilog-A, compiled by OpenVAF into `build/model/golnt_bb.osdi`. A baseband
tone at f stands for an RF tone f above the LO. It holds the input node with
Rb and the CG current, the CS current through the range's alpha, gm and gm''
of both LNTA stages, the current dividers of the LNTA outputs against the
mixer inputs and of the switch-node capacitance against the TIA inputs, the
2/pi conversion, and each TIA's transimpedance with its pole. Each TIA
output stage is its fitted cubic and even terms with a hard clip at its
swing limit, so no order is left that the fit did not see. The LNTA's gm'
terms are fitted and printed but left out of the signal path, because a
real-valued baseband model would pass their 1 to 21 MHz products to the
output, where the mixers keep the circuit's away. They move iip3_l by
about +0.1 dB (datasheet, Linearity).

Nothing is fitted once and kept. The model and agreement benches
(`golnt/model.py`, `golnt/agreement.py`) first run the harness
`benches/model_fit.sp` on the extracted core at the run's corner and at
trim code 7, the code worst for iip3_l: DC sweeps of the CG path, of the CS
gates and of each TIA's input current, .ac with the LO held, and a two-tone
at 10 and 11 MHz into each TIA in range L at two levels, with the source
resistance that the running mixer shows it. The TIA terms come from that
two-tone, because the OTA loop gain at the IF is far below its DC value.
The model bench then runs a two-tone in range L and takes iip3_l from
levels whose products follow slopes 1 and 3. The agreement bench runs the
conv deck itself on transistors and prints the gain error of each range,
and compares each TIA's two-tone at a third level with the model's
(tia_im3_agreement). `make im3` draws the model's IM3 curve, and
`make two-tone` runs one transistor point at -25 dBm per tone to compare
with it: -2.29 dBm one-point IIP3 on the extracted core at tt, against
-1.95 dBm from the model at the same level and -1.93 dBm from its
intercept (make two-tone at code 7 on commit 0abe2b1, model bench on
commit fca151a). The earlier model, with TIA terms from DC sweeps under a
tanh limit, printed 9.79 dBm where the transistor point was -0.89 dBm
(design notes, section Linearity).

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, OpenVAF,
Python 3 with numpy, pytest and KLayout's `klayout` module, and the sign-off
command `signoff`, which judges every row of `signoff/golnt.toml` against the
locked limits in `signoff/golnt.limits.toml`, and the drawn LNTA core in
`signoff/lnta_core.toml` against `signoff/lnta_core.limits.toml`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | draws the LNTA core, then runs every bench once at the typical corner through `signoff sim`, prints its figures and ends with a line naming the rows that miss (`CORNER=ss_hot make` for another corner); it fails only when a bench gives no figure, since `make check` is the gate |
| `make layout` | draws the LNTA core with `layout/lnta_core.py`, the two mixers with `layout/mixer.py`, the two TIA OTAs with `layout/ota.py`, the two TIA networks with `layout/network.py` and the summing network with `layout/sum_network.py`, each into `build/gds/CELL.gds` |
| `make picture` | renders the drawn core, mixers, CS-path OTA and summing network into `doc/lnta_core.png`, `doc/mixer_cg.png`, `doc/mixer_cs.png`, `doc/tia_cs_ota.png` and `doc/sum_network.png` |
| `make rc-check` | outside CI: an RC extraction of every drawn cell, the resistance of each feed that carries signal in the core and mixers, and the NF estimate and cancellation offset on that netlist at tt and ss_hot |
| `make crossings` | outside CI: the shortest bench of each block at the four crossing corners, and conv, s11 and trim at the three supply-end crossings, results in `doc/design_notes.rst` |
| `make supply-crossings` | outside CI: conv, s11 and trim alone at the supply-end crossings (ss_hot at 1.26 V, tt with bcs and with wcs resistors) |
| `make supply-sweep` | outside CI: CS current and gm per unit of the schematic bias and CS stage at vdd 1.14, 1.20 and 1.26 V, at tt and ss_hot |
| `make folding` | outside CI: the mixer-input shunts and noise folding of the running switches against the noise estimate |
| `make two-tone` | outside CI: one transistor two-tone point in range L at tt, -25 dBm per tone |
| `make im3` | outside CI: the model bench at tt and its range-L IM3 curve in `doc/im3_l.png` (needs matplotlib) |
| `make breakdown` | outside CI: the share of F of every device and block from the trim deck at one corner, LO and code (`CORNER=ss_hot CODE=5 LO_GHZ=2`), schematic core unless `CORE_VIEW=` is set empty |
| `make code-sweep` | outside CI: conv and s11 at each of the eight trim codes at ss_hot (`SWEEP_CORNER=` for another), the table of their figures in `doc/code_sweep.md` and the code worst for each bench's rows, which the two decks take as their default |
| `make trim-record` | outside CI: the trim bench at every corner and with the 8 mismatch samples, written to `doc/trim_record.csv` |
| `make plots` | outside CI: the datasheet curves in `doc/` (needs matplotlib) |
| `make results-table` | the datasheet's results table from a run's values (`VALUES=`, `RUN=`) |
| `make check` | the test command: pytest, the drawn cells, then `signoff run` whole on `signoff/golnt.toml`, `signoff/lnta_core.toml`, `signoff/mixers.toml` and `signoff/baseband.toml`, then the pending list |
| `make release` | outside CI, not called by `make check`: the drawn core and the model, then `signoff run --release` on each configuration in `signoff/`, side by side, with a log each in `build/release/`. It prints each verdict line and fails on FAIL, ERROR or a missing verdict (about 20 minutes) |

`.ci/run` installs what the checks use and calls `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, the top `golnt` in `golnt.spice` |
| `benches/` | ngspice testbenches (s11, conv, tia_stb, startup, core_op, two_tone, folding) and the trim and model-fit harnesses |
| `model/` | the Verilog-A equivalent-baseband model |
| `checks/` | configurations outside CI: `golnt_checks.toml` (crossing corners, folding, two-tone and breakdown benches), `drawn.toml` (capacitance-only extraction for `make extracted`), `drawn_rc.toml` and `golnt_rc.toml` (RC extraction for `make rc-check`) |
| `layout/` | the scripts that draw the LNTA core and the mixers with the kit's PCells, and their picture renderer |
| `golnt/` | measurement, NF estimate, trim, model fit and datasheet code in Python |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted-fault patches in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, trim record, design review, design notes, and the records of the three attempts at the ss_hot NF in `doc/nf_ss_hot/` |
