Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. They worked concrete cases through it by hand and
reported only faults they could show (cases 1 to 12). A second reading of the
plan added case 18. The first working circuit was then reviewed by reading
its netlists and benches and rerunning them (cases 13 to 17). Case 13 takes
the place of an earlier case on the mixer-input capacitance, whose fix had
halved the shunts. The drawn core, the model and the NF bound were reviewed
next (cases 19 to 26). The third NF pass and the redrawn core were
reviewed last, by a whole CI run in a clean clone, a reading of the changed
netlists and benches, and DC sweeps of the supply at tt and ss_cold
(cases 27 to 30). The table keeps each failing case, its severity, the fix,
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The NF sum gave each RF density one sideband while the baseband
       density is a true baseband one. A 4.4 dB design printed 5.1 dB.
     - serious
     - Each RF density at n f_LO counts 2 (2/(n pi))^2 w^2, and the source
       reference is DSB at the fundamental.
     - ``tests/test_noise.py``: a case that gives F = 3 and would give 4
       with one sideband, and the harmonic weight itself. ``make
       folding`` (outside CI) folds a seeded noise current through the
       running kit switches: within 2.5% of ideal switches on the CG path
       and 4% on the CS path at every CI corner and at 0.5 and 2 GHz
       (make folding on the circuit of commit 476417e, design notes, Noise
       estimate).
   * - 2
     - The ss_hot NF budget used 290 K sums. At 85 C every circuit source
       is 1.235 times noisier, rppd moves and gm_cs falls.
     - serious
     - Budget redone at 358 K with low rppd. Levers: alpha 0.95, more OTA
       gm, more gain ahead of the summing network.
     - The nf row at ss_hot in CI (the trim bench). Not met yet, see
       ``signoff/pending``.
   * - 3
     - The harmonic sum stopped at 7 f_LO, which reads 0.05 to 0.17 dB
       low at a 0.5 GHz LO.
     - moderate
     - Sum to 15 f_LO and add the analytic tail.
     - ``tests/test_noise.py``: a flat density folds to pi^2/8, and the
       tail equals pi^2/8 less the sum to 15.
   * - 4
     - CG stack at ss_cold with high rppd at 0.5 mA left Vds_n at Vdsat
       before any signal swing.
     - serious
     - Stack near 0.5 mA. The PMOS CG gate sits a fixed 0.2 V below cg_rf
       (a 5 uA sink through 40 kohm), which hands Vds margin to the NMOS.
     - Project row ``cg_headroom`` (core_op bench, at least 100 mV) at
       every CI corner. The crossings give 112 mV or more, the least at
       ff_hot_low (ff, 1.14 V, 85 C) on the PMOS CG device
       (``make crossings``, design notes).
   * - 5
     - Under cancellation the gain follows R1 and R2. At ss, 85 C, 1.14 V
       with low resistors it fell to 23.0 dB, and no CI corner had that
       combination.
     - serious
     - ss_hot uses bcs resistors. R1 and R2 sized above the bare gain need.
     - conversion_gain at ss_hot in CI.
   * - 6
     - A source resistor at 290 K by ``temp=`` relies on ngspice applying
       instance temperature in .noise.
     - serious
     - The source resistor is noiseless (``noisy=0``) and its 290 K noise
       is added from the simulated transfer.
     - ``tests/test_noise.py``: an ngspice deck with a noiseless 50 ohm
       source into a 50 ohm termination at 85 C and -20 C gives
       F = 1 + T/290 through the project's NF code.
   * - 7
     - Range L was judged on the model alone and agreement compared range H
       only. A 20% alpha error in range L would go unseen.
     - moderate
     - Agreement prints a gain error for each range. A second fault entry
       fails gain_step.
     - The fault ``bank_polarity_step`` fails gain_step in CI. The
       agreement bench prints gain_error_db for range H and for range L
       at every corner against the conv deck on the extracted core. The
       bank polarity does not fail iip3_l (+1.2 dBm in the model against
       -6 dBm), nor do ten other circuit slips tried (-2.6 to +11.1 dBm,
       design notes, section Model). The circuit fault on iip3_l is
       ``tia_output_starved``, OTA output current sources drawn at a tenth
       of their width, and a sign slip in the fit is a second fault on
       that row. Both fail it in CI.
   * - 8
     - The start-up row read only the baseband common mode, which the TIAs
       hold whatever the AC-coupled LNTA does.
     - moderate
     - settle_error_mv is printed for every self-biased node.
     - startup bench in CI: the baseband common mode, both CG gates, the
       CS PMOS gates, xp, cg_rf, cs_rf and the TIA outputs.
   * - 9
     - The range-L bank switch carries most of the CS coupling current but
       was in neither budget. Its noise is not cancelled.
     - serious
     - Series switch on the rf_in side with a bootstrapped gate, counted in
       the S11 and NF budgets.
     - s11 and nf rows in CI, which simulate the switch, and the core_op
       bench prints its on-resistance. It is 7.3 ohm at tt, above the
       2 ohm aim, because a wider switch costs S11 once the MIM bottom
       plates are counted. It gives 0.34 of F at ss_hot and a 2 GHz LO.
   * - 10
     - The input capacitance budget left out the CS Miller capacitance,
       and S11 at 2 GHz came to -9.7 dB.
     - serious
     - CS units at gm/Id near 8 with a narrower PMOS, a narrower range
       switch, input conductance near 20 mS.
     - s11 row in CI, both ranges, every corner, on the extracted core
       with the LO running. The worst S11 of the last whole CI run is
       -10.99 dB (range H, ff_cold, 2 GHz LO).
   * - 11
     - The TIA power lines were half of what the OTAs need.
     - moderate
     - OTA currents budgeted from gm and bandwidth, a smaller pair for
       tia_cg.
     - power row in CI.
   * - 12
     - In range L at 1.14 V tia_cs clips near -19 dBm a tone, which a
       model with linear TIAs cannot show.
     - moderate
     - The model holds the TIA output limit. Range-L step near 14 dB.
     - iip3_l in CI on the model, whose TIA output stages are fitted at
       the IF and clip at the limit of each TIA's DC sweep (cases 24 and
       25). ``make two-tone`` runs the transistor point outside CI at
       -25 dBm a tone, where its products settle at the project's
       tolerance: -2.29 dBm one-point on the extracted core at tt, against
       -1.95 dBm from the model at that level (design notes, section
       Linearity).
   * - 13
     - The NF estimate halved the shunts at the mixer inputs. It put R_out
       in parallel with 1/(4 f_LO C) on each side, where a 1 kohm, 0.5 pF
       node toggled at 2 GHz by ideal 20 ohm switches between nodes held
       at +-0.1 V draws 0.241 mA from each, 414 ohm per side. Both the
       switched-capacitor noise current and the OTA noise gain were
       overstated, and the printed 6.50 dB at ss_hot was 5.73 dB with the
       corrected shunts.
     - serious
     - Each TIA input sees, through its on switch, 2 R_out in parallel
       with 1/(2 f_LO C), both read at each LO from the node's simulated
       admittance with the switches off. The shunt is a noiseless load
       (case 19).
     - ``tests/test_trim.py``: the shunt formula against the transient of
       ``tests/cases/switched_node.sp`` (414 ohm at 2 GHz, 1030 ohm at
       0.5 GHz), so a formula off by 2 fails, and the deck's echoed shunts
       against the tables. ``make folding`` (outside CI) drives the kit's
       switches from the biased core, one path at a time: the
       transient shunts read 2.3 to 6.6% above the estimate's on the CG
       path and 10.3 to 17.5% above it on the CS path, which is listed as
       unmet in the pending file (4.2 to 6.7% with the CS node summed over
       the harmonics); the seeded noise folds within 4% of ideal switches
       (make folding on the circuit of commit 476417e, design notes).
   * - 14
     - The s11 bench held the LO static, so each LNTA output saw a switch
       into 10 pF at RF. With the LO running it sees the TIA input at the
       IF, the CS voltage gain rises and its Miller capacitance with it.
       At ss_hot, range H and a 2 GHz LO, S11 from the port phasor was
       -9.75 dB against -10.68 dB on the bench.
     - serious
     - S11 from the port phasor of a tone 10 MHz above a running LO,
       at LO frequencies from 0.5 to 2.0 GHz in both ranges, judged as
       the worse of this and the static .ac.
     - s11 in CI in both configurations (``signoff/golnt.toml`` and
       ``signoff/lnta_core.toml``), both ranges, every corner, on the
       extracted core, with the LO at 0.5, 1.0 and 2.0 GHz. On the
       extracted core the static .ac read up to 0.5 dB better than the
       running LO in range H (last whole CI run).
   * - 15
     - The CS path is not a current source. Its output resistance at the
       mixer input is 142 to 176 ohm against 60 to 80 ohm of switch and
       TIA input at the IF, so gain, cancellation and Miller capacitance
       move with the IF impedance, and the cancellation offset at code 3
       spread from -8% (ss_hot) to +25% (ff_cold), more than the trim spans.
     - moderate
     - Not fixed in the LNTA. A full cascode needs 1.03 V of Vdsat
       against 1.14 V at ss_hot, and an NMOS-only cascode cost NF. A wider
       trim span left the NF estimate unchanged, because the estimate is
       flat over about 10% of offset. The CS mixer switch went to 32
       fingers, which lowers the IF impedance the CS stage sees.
     - ``cancel_offset_pct`` printed by the trim bench before and after
       trim at every corner. After trim it is -7.5% at tt (trim, extracted
       core) and -13.8%, -8.3% and +4.4% at ss_hot, ss_cold and ff_cold
       (trim, schematic with the extracted wire loads), so the spread is
       still open.
   * - 16
     - Probes by device name break on the extracted core, whose devices are
       renumbered: the CG headroom, the range-switch on-resistance and the
       CG channel-noise vector of the trim bench. The trim deck also
       included the core's schematic, which ngspice would have kept in
       place of an extracted one with only a warning.
     - moderate
     - The headroom and the on-resistance come from a ``core_op`` bench on
       the core's schematic, whose DC operating point the capacitance-only
       extraction keeps. The cancellation offset comes from a test current
       between the core's ports cg_rf and rf_in. The trim harness takes
       lnta_core from the cell netlist alone and names the core it ran in
       its log.
     - ``core_op`` in CI at every corner (project row ``cg_headroom``),
       and conv, s11 and trim in CI on the extracted core. The trim log
       names the core it ran (``lnta_core: extracted``).
   * - 17
     - The stability bench copied the OTA sizes of both TIAs to break the
       loops at the OTA outputs, so a change in one file left the bench
       judging another OTA.
     - moderate
     - One cell a TIA holds its OTA sizes, and the TIAs and the stability
       bench instantiate it.
     - tia_stb in CI, both TIAs, both ranges, every corner.
   * - 18
     - A TIA can rest with inputs and outputs at vdd. The pair is off and
       the CMFB can only remove current, so a supply dip or a late bias
       current can leave the receiver dead.
     - serious
     - A long-channel inverter on the sensed output common mode turns on
       PMOS pull-downs at the OTA inputs while both outputs sit near vdd.
     - Project row ``restart`` (startup bench in CI): a start with every
       TIA input and output at vdd, and a start with iref arriving 2 us
       after the ramp, both judged against the operating point. The case
       held: with the pull-downs removed in a copy, even the plain supply
       ramp ends with the TIAs at vdd, and the startup and restart rows miss
       by up to 1017 mV at tt.
   * - 19
     - The NF estimate counted the mixer-node charge noise twice. The RF
       harness folds the on switch's noise through the node capacitance
       over the LO harmonics, which is the charge-sampling noise of the
       node (about 4kT 4 f_LO C), and the baseband harness added it again
       through noisy 1/(2 f_LO C) shunts.
     - serious
     - The shunts are noiseless loads, and the RF fold keeps the switch
       noise. The estimate fell by 0.26 to 0.33 dB at the four corners
       (trim, extracted core, commit cc70773).
     - ``tests/test_charge_noise.py``: eight copies of a 0.2 pF node
       commutated by ideal 50 ohm switches at 2 GHz, whose switch
       resistances carry seeded 4kTR noise sampled 400 times a period.
       The baseband density reads 0.981 of the estimate's count and 0.49
       of a count of two, which fails the 15% check.
   * - 20
     - The CS gate feeds were resistive, which the capacitance-only
       extraction hides: 25 ohm from the gn bank plates to the NMOS CS
       gates and 9 ohm on gp, over thin Metal2 and a long detour.
     - serious
     - Gate buses on Metal2 doubled on Metal3 and Metal4 with a tap along
       every gate strap, each bank column dropping on Metal5 onto its own
       row, and the gn drops landing inside the NMOS row. The RC check
       also showed 12 and 22 ohm from the vss and vdd pins to the CS
       sources, so the supply pins now sit on the CS source straps.
     - ``make rc-check`` (outside CI) after each drawing. On the final
       drawing the gn feed is 0.82 ohm (1.44 ohm to the worst finger) and
       gp 0.91 ohm (2.26 ohm), against 25.3 and 9.2 ohm before; its NF
       figures are in the design notes, section Drawn core.
   * - 21
     - The replicas did not match what they copy: Mrep_cs stood alone 37
       to 56 um from the CS row, Mrep_cg 95 um from Mn, and the Rrep chain
       50 to 113 um from Rbn, with dummies off the units' spacing.
     - serious
     - Mrep_cs is placed at the end of the NMOS CS row at unit pitch
       between dummies, Mrep_cg continues the Mn row, Rbn is one segment
       of the Rrep row with a dummy at each end, and every row dummy keeps
       the units' own gap.
     - The layout script and ``doc/lnta_core.png``, read here; LVS in CI
       (``signoff/lnta_core.toml``). ``tests/test_layout_sizes.py`` checks
       that the script's size table matches the four netlists, which LVS
       does not do for resistor bodies.
   * - 22
     - The coupling bank was not interleaved: the PMOS-gate units filled
       the top rows and the NMOS-gate units the bottom ones, and the fixed
       caps were single squares.
     - moderate
     - Five columns of three slots alternate P and N around the fixed
       pair, which sits in unit slots in the middle of the top row. The
       fixed caps (8 and 10 um) are centred in unit-size slots but not made
       of units, because their sizes are no multiple of one.
     - The layout script and ``doc/lnta_core.png``, read here.
   * - 23
     - The layout script was turning into a generator, with a row-joining
       loop for a cascode row that does not exist, an area-to-squares
       splitter and size settings that were always 1.
     - moderate
     - The script writes out the two CS rows and the bank slots and keeps
       one size table that mirrors the netlists. The loop, the splitter
       and the constant settings are gone.
     - The layout script, read here (709 lines, most of them the routing
       of the feeds above).
   * - 24
     - The model took each TIA's nonlinearity from a DC sweep, but the OTA
       loop gain at 10 MHz is far below its DC value. A two-tone into
       tia_cs alone gave IM3 15 dB above its DC fit, and the range-L IIP3
       came near 5 dBm against the 9 dBm printed.
     - serious
     - Each TIA's cubic and even terms come from a two-tone at 10 and
       11 MHz in the fit harness, at two levels extrapolated to zero
       amplitude, at trim code 7. The TIA sees the source resistance of
       the running mixer (226 ohm differential for tia_cs at tt), which
       lowers its loop gain further. iip3_l is now -1.93 dBm at tt, and
       -0.66 to -2.47 dBm over the corners.
     - iip3_l in CI, and ``make two-tone`` at code 7 (-2.29 dBm one-point
       on transistors against -1.95 dBm from the model at -25 dBm a tone).
   * - 25
     - The tanh output stage left a fifth-order term of -x^5/(5 vsw^4)
       that no fit had seen, and it set the model's one-point figures near
       the output limit.
     - moderate
     - Each output stage is the fitted polynomial with a hard clip at the
       swing limit, held at the turning point of a compressive cubic.
     - ``tests/test_model.py``, which compiles the model with OpenVAF and
       checks the stage against a known polynomial and limit in ngspice.
   * - 26
     - Nothing in CI compared the model's nonlinear terms with transistors.
       model_agreement checks linear gain, and both iip3_l faults caught
       only DC damage.
     - moderate
     - The agreement bench compares each TIA's IF two-tone in the model
       with the transistors' at a third level. A tia_cs Miller capacitor
       at four times its area, which the DC sweep does not see, is
       planted and fails iip3_l (-8.16 dBm at tt).
     - tia_im3_agreement in CI (at most 2 dB, 0.69 to 1.10 dB over the
       corners, where the earlier model errs by 5.76 and 8.08 dB at tt),
       and the tia_cs_miller_large fault.
   * - 27
     - The CS bias moves with the supply. Half of the CS replica current
       comes through rhigh from vdd, and cs_rf rises with vdd through the
       PMOS gate divider, so the 1:60 mirror's Vds moves too. From 1.14 to
       1.26 V at tt the CS current goes from 5.32 to 6.22 mA (+17%, gm per
       unit 17.8 to 19.4 mS), and at ss_hot the low supply takes about 8%
       of the CS current away where the NF row binds.
     - serious
     - The rising share is the gate-voltage difference between the
       reference diode and a low-density copy across rhigh, referred to
       iref and vss. The CS current now moves 8.0% at tt and 8.6% at
       ss_hot over the supply range. The rest is the units' channel-length
       modulation, because cs_rf still follows vdd, and no passive divider
       holds it (design notes, Bias).
     - ``make supply-sweep`` (CS current and gm at 1.14, 1.20 and 1.26 V at
       tt and ss_hot) and ``make supply-crossings`` (ss_hot at 1.26 V, tt
       with bcs and with wcs resistors) for power, S11 and NF, both outside
       CI and recorded in the design notes.
   * - 28
     - The PMOS CG gate offset is neither 5 uA nor fixed. Moffset is one
       0.62 um finger against the replica's 3.08 um fingers and needs about
       49 mV more Vgs, so at ss_cold and 1.14 V it carries 3.86 uA with a
       Vds of 114.5 mV against a Vdsat of 145.8 mV, and cg_rf - vbp is
       0.165 V, not 0.2 V. Its threshold sigma near 14 mV gives about
       10 mV of offset, against the 9 mV that cg_headroom keeps at ss_cold.
     - moderate
     - A copy at the replica's finger width has no room to saturate inside
       the core, so Moffset and Roffset left it. A 10 uA self-cascode leg of
       the bias mirror, copying its own diode at a quarter of the reference
       density, sinks the offset current from vbp through Rfp (16.6 kohm).
     - core_op in CI, which prints the leg's Vds minus Vdsat and the offset
       at every corner, and one core_op run at ss_cold with 8 fixed-seed
       mismatch samples outside CI (least CG headroom 104.1 mV).
   * - 29
     - The stability bench judges the TIAs with stale loads. Its mixers
       have 3 and 12 fingers where ``spice/golnt.spice`` has 4 and 32, and
       its CS output stand-in is 300 ohm and 0.45 pF where the core's
       operating point gives about 197 ohm and 0.77 pF. With golnt's sizes
       the least margin is 57.44 degrees at ss_hot and 63.37 at tt, so no
       verdict moves, but the bench would not see a change of the mixers.
     - moderate
     - The mixers are two fixed cells, ``mixer_cg`` and ``mixer_cs``, which
       the top level and every bench instantiate with no sizes. The
       stability bench drives them from the extracted core and the bias
       block in place of stand-ins. The least margin at ss_hot is now
       56.45 degrees, on tia_cs in range L.
     - tia_stb in CI, and ``tests/test_mixers.py``, which fails on a bench
       that copies sizes onto a mixer or defines its own.
   * - 30
     - The gain and S11 rows are judged at trim code 3, while rows are
       judged after trim and the trim picks code 0 at tt, ss_cold and
       ff_cold and code 1 at ss_hot. Code 0 lowers R2 by 8.2% (2307 to
       2118 ohm), which costs about 0.35 dB of gain in both ranges. No
       verdict changes, and the model fit runs at code 3 too.
     - moderate
     - conv and s11 take the code as a parameter. A sweep over the eight
       codes at ss_hot put conv at code 7, where the step comes nearest its
       limit, and s11 at code 6, where range H is worst. The model fit,
       the agreement bench and ``make two-tone`` run at code 7, the worst
       of codes 0, 3 and 7 for iip3_l at tt (-0.45, -1.07 and -1.93 dBm).
     - conv and s11 in CI at those codes, and ``make code-sweep`` at ss_hot,
       recorded in ``doc/code_sweep.md`` and the design notes (Benches).
