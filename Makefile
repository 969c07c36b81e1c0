CONFIG := signoff/golnt.toml
CORE_CONFIG := signoff/lnta_core.toml
MIXER_CONFIG := signoff/mixers.toml
BASEBAND_CONFIG := signoff/baseband.toml
CHECKS := checks/golnt_checks.toml
CORNER ?= tt
BENCHES := s11 conv trim tia_stb startup core_op model agreement
CI_CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ss_hot_wcs ff_hot_low ff_cold_wcs ss_cold_bcs
CROSSING_BENCHES := core_op tia_stb startup s11 trim conv
SUPPLY_CROSSINGS := ss_hot_high tt_bcs tt_wcs
SUPPLY_CROSSING_BENCHES := conv s11 trim
FOLDING_LO_GHZ := 0.5 2
CONV_CORNERS := tt ss_hot
CONV_TONES_GHZ := 0.5:0.51 1:1.01 1.5:1.51 2:2.01
PLOT_JOBS ?= 3
VALUES ?= build/signoff/golnt/spec/values.csv
RUN ?=
RC_CORNERS := tt ss_hot
SWEEP_CORNER ?= ss_hot
SWEEP_JOBS ?= 2
PYTHON ?= python3
GDS := build/gds/lnta_core.gds
DRAWN := lnta_core mixer_cg mixer_cs tia_cg_ota tia_cs_ota tia_cg_network tia_cs_network sum_network
RC_DRAWN := lnta_core mixer_cg mixer_cs  # the cells whose feeds golnt.feeds lists
MODEL := build/model/golnt_bb.osdi
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all layout extracted sim test signoff pending check release plots trim-record results-table picture crossings supply-crossings supply-sweep folding two-tone im3 breakdown rc-check code-sweep clean

all: layout sim

$(MODEL): model/golnt_bb.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# The drawn cells are rebuilt on every call, because a planted fault patches a script in a copy.
layout:
	@mkdir -p $(dir $(GDS))
	$(PYTHON) layout/lnta_core.py $(GDS)
	$(PYTHON) layout/mixer.py
	$(PYTHON) layout/ota.py
	$(PYTHON) layout/network.py
	$(PYTHON) layout/sum_network.py

# Netlists that every simulation of a drawn cell reads: Magic's capacitance-only extraction, with the
# parallel fingers of each device joined into one instance with m (golnt.merge). Joined, they give
# the same operating point and small-signal figures as the fingers, in under half the CPU time.
extracted: layout
	signoff extract checks/drawn.toml $(DRAWN) --to build/magic
	@for cell in $(DRAWN); do $(PYTHON) -m golnt.merge build/magic/$$cell.spice build/merged/$$cell.spice || exit 1; done

# Every bench runs and prints its figures. A missed row is named on the last line and leaves the
# exit code at 0, since make check is the gate. A bench that gives no figure (a crash, a missing
# deck or an unmeasured row) ends the job with an error.
sim: extracted $(MODEL)
	@mkdir -p build/sim
	@failed=""; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/sim/$$bench > build/sim/$$bench.txt 2>&1; \
		cat build/sim/$$bench.txt; \
		if ! grep -q '^row ' build/sim/$$bench.txt || grep -q '^row [a-z0-9_]*, not measured' build/sim/$$bench.txt || \
			grep -q 'SIGNOFF ERROR' build/sim/$$bench.txt; then failed="$$failed $$bench"; fi; \
	done; \
	missed=$$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' $(foreach bench,$(BENCHES),build/sim/$(bench).txt) | sort -u | tr '\n' ' ' | sed 's/ $$//'); \
	if [ -n "$$failed" ]; then echo "Benches that gave no figure at $(CORNER):$$failed"; exit 1; fi; \
	echo "Rows missed at $(CORNER): $${missed:-none}"

test: $(MODEL)
	$(PYTHON) -m pytest -q tests

signoff: extracted $(MODEL)
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The four configurations run one after the other, CHECK_JOBS simulations at a time. CPU time per
# run grows with the number of runs at once on this machine (conv at tt: 168 s alone, 186 s with
# four at once, about 280 s with eight), so CI keeps four to hold its CPU minutes near what a
# 2-core machine spends. The pending list is printed whatever the verdicts, and the verdicts
# decide the exit code.
CHECK_JOBS ?= 4
check: test extracted $(MODEL)
	@mkdir -p build
	@status=0; \
	signoff run $(CONFIG) -j $(CHECK_JOBS) || status=1; \
	signoff run $(CORE_CONFIG) -j $(CHECK_JOBS) || status=1; \
	signoff run $(MIXER_CONFIG) -j $(CHECK_JOBS) || status=1; \
	signoff run $(BASEBAND_CONFIG) -j $(CHECK_JOBS) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# Release run, outside CI and not part of make check: every configuration in signoff/ with
# --release, side by side, each into its own log. A verdict other than PASS or
# OPEN, or a log with no verdict, fails the target after every run has ended.
RELEASE_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
release: extracted $(MODEL)
	@mkdir -p build/release
	@for config in $(RELEASE_CONFIGS); do \
		jobs=""; [ "$$config" = "$(CONFIG)" ] && jobs="-j 12"; \
		signoff run $$config --release $$jobs > build/release/$$(basename $$config .toml).log 2>&1 & \
	done; wait; \
	status=0; for config in $(RELEASE_CONFIGS); do \
		log=build/release/$$(basename $$config .toml).log; \
		verdict=$$(grep '^SIGNOFF ' $$log | tail -n 1); \
		echo "$$config: $${verdict:-no verdict, see $$log}"; \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

# Datasheet curves, outside CI: s11 and trim at every CI corner, conv at each LO tone pair (LO:RF)
# at CONV_CORNERS, then the plots. signoff sim also exits 1 on a missed row (nf), so a run's exit
# code is only listed, and the plots fail instead on any run that left a table out.
plots: extracted
	@mkdir -p build/plots
	@{ for corner in $(CONV_CORNERS); do for tones in $(CONV_TONES_GHZ); do \
		echo "conv_$${corner}_$${tones%%:*}ghz conv $$corner $$tones"; done; done; \
	for corner in $(CI_CORNERS); do echo "s11_$$corner s11 $$corner"; echo "trim_$$corner trim $$corner"; done; } | \
	xargs -P $(PLOT_JOBS) -L 1 sh -c 'tones=""; [ -n "$$3" ] && tones="--at f_lo=$${3%%:*}g --at f_rf=$${3##*:}g"; \
		signoff sim $(CONFIG) $$1 --corner $$2 --samples 0 -j 1 $$tones --out build/plots/$$0 \
		> build/plots/$$0.txt 2>&1; echo "$$0 exit $$?"' | tee build/plots/summary.txt
	$(PYTHON) -m golnt.plots build/plots doc

# Range-L IM3 curve of the datasheet, outside CI: the model bench at tt, whose fit runs on the
# extracted core, then the two-tone sweep that it wrote.
im3: extracted $(MODEL)
	signoff sim $(CONFIG) model --corner tt --out build/im3
	$(PYTHON) -m golnt.plots --im3 build/im3/spec/model/tt/im3_l.csv doc/im3_l.png

# Production trim record, outside CI: the trim bench at every CI corner and its mismatch samples.
# signoff sim exits non-zero while the nf rows miss, so its status is reported and the record is
# written only when every corner and sample has its run.
trim-record: extracted
	@signoff sim $(CONFIG) trim --samples 8 -j 3 --out build/trim_record || \
		echo "trim-record: signoff sim reports a missed row or a failed run"
	$(PYTHON) -m golnt.trim_record build/trim_record/spec/values.csv build/trim_record/spec/trim \
		"make trim-record" doc/trim_record.csv

# Results include of the datasheet from a whole run's values table. RUN names that run.
results-table:
	@test -n "$(RUN)" || { echo "results-table: set RUN to the run that made $(VALUES)" >&2; exit 1; }
	$(PYTHON) -m golnt.results $(VALUES) signoff/golnt.limits.toml signoff/golnt.toml > build/results.md
	$(PYTHON) -m golnt.datasheet "$(RUN)" < build/results.md > build/results_table.rst
	cp build/results_table.rst doc/results_table.rst

# Pictures of the drawn cells for the docs, outside CI.
picture: layout
	$(PYTHON) layout/render.py $(GDS) doc/lnta_core.png
	$(PYTHON) layout/render.py build/gds/mixer_cg.gds doc/mixer_cg.png
	$(PYTHON) layout/render.py build/gds/mixer_cs.gds doc/mixer_cs.png
	$(PYTHON) layout/render.py build/gds/tia_cs_ota.gds doc/tia_cs_ota.png
	$(PYTHON) layout/render.py build/gds/sum_network.gds doc/sum_network.png

# Outside CI: the shortest bench of each block at the crossings, and power, S11 and NF at the
# supply-end crossings, two runs at a time. supply-crossings runs the latter alone. Every run goes
# ahead, and the exit code says whether any missed a row or failed.
CROSSING_RUNS = for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done; \
	for corner in $(SUPPLY_CROSSINGS); do for bench in $(SUPPLY_CROSSING_BENCHES); do echo "$$bench $$corner"; done; done
SUPPLY_CROSSING_RUNS = for corner in $(SUPPLY_CROSSINGS); do for bench in $(SUPPLY_CROSSING_BENCHES); do \
	echo "$$bench $$corner"; done; done
RUN_CROSSINGS = xargs -P 2 -L 1 sh -c 'signoff sim $(CHECKS) $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$${0}_$$1 \
	> build/crossings/$${0}_$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'

crossings: extracted
	@mkdir -p build/crossings
	@{ $(CROSSING_RUNS); } | $(RUN_CROSSINGS) | tee build/crossings/summary.txt
	@! grep -qv 'exit 0$$' build/crossings/summary.txt

supply-crossings: extracted
	@mkdir -p build/crossings
	@{ $(SUPPLY_CROSSING_RUNS); } | $(RUN_CROSSINGS) | tee build/crossings/supply_summary.txt
	@! grep -qv 'exit 0$$' build/crossings/supply_summary.txt

# Outside CI: CS current and gm per unit of the schematic bias and CS stage over the supply range.
SUPPLY_CORNERS := tt ss_hot
supply-sweep: extracted
	@mkdir -p build/supply_sweep
	@for corner in $(SUPPLY_CORNERS); do \
		signoff sim $(CHECKS) cs_supply --corner $$corner --at vdd=1.14,1.2,1.26 -j 2 \
			--out build/supply_sweep/$$corner > build/supply_sweep/$$corner.txt 2>&1 || exit 1; \
		grep '^cs_supply' build/supply_sweep/$$corner.txt; \
	done

# Outside CI: the share of F of every device and block at one corner, LO and trim code. The
# schematic core is the default, because the extracted one has no device names to group by.
CODE ?= 3
LO_GHZ ?= 2
CORE_VIEW ?= --schematic
breakdown: extracted $(MODEL)
	BREAKDOWN_CODE=$(CODE) BREAKDOWN_LO_GHZ=$(LO_GHZ) signoff sim $(CHECKS) breakdown --corner $(CORNER) \
		--samples 0 -j 1 $(CORE_VIEW) --out build/breakdown/$(CORNER)
	@cat build/breakdown/$(CORNER)/spec/breakdown/$(CORNER)/command.log

# Outside CI: shunts and noise folding of the running mixers at every CI corner and two LO frequencies.
folding: extracted
	@mkdir -p build/folding
	@status=0; for lo in $(FOLDING_LO_GHZ); do \
		$(PYTHON) -m golnt.folding sources $$lo build/folding/noise.sp || exit 1; \
		for corner in $(CI_CORNERS); do echo $$corner; done | \
		xargs -P 2 -I CORNER sh -c 'signoff sim $(CHECKS) folding --corner CORNER --out build/folding/CORNER_'$$lo'ghz \
			> build/folding/CORNER_'$$lo'ghz.txt 2>&1 || exit 1' || status=1; \
	done; cat build/folding/*ghz.txt; exit $$status

# Outside CI: one two-tone point in range L on the extracted core at tt, about 25 minutes.
two-tone: extracted
	signoff sim $(CHECKS) two_tone --corner tt --out build/two_tone

# Outside CI: an RC extraction of every drawn cell, the resistance of each feed that carries
# uncancelled signal in the cells that golnt.feeds lists (RC_DRAWN), and the NF estimate and
# cancellation offset on that netlist at RC_CORNERS, two runs at a time.
# The trim bench exits 1 while the nf rows miss, so its exit code is only listed.
rc-check: layout $(MODEL)
	@mkdir -p build/rc_check
	signoff extract checks/drawn_rc.toml $(DRAWN) --to build/rc_check/magic
	@for cell in $(RC_DRAWN); do $(PYTHON) -m golnt.feeds build/rc_check/magic/$$cell.spice || exit 1; done
	@for cell in $(DRAWN); do \
		$(PYTHON) -m golnt.merge build/rc_check/magic/$$cell.spice build/rc_check/$$cell.spice || exit 1; \
	done
	@for corner in $(RC_CORNERS); do echo $$corner; done | \
	xargs -P 2 -I CORNER sh -c 'signoff sim checks/golnt_rc.toml trim --corner CORNER --samples 0 -j 1 \
		--out build/rc_check/trim_CORNER > build/rc_check/trim_CORNER.txt 2>&1; echo "trim CORNER exit $$?"'
	@grep -h "^trim" build/rc_check/trim_*.txt

# Outside CI: conv and s11 at each of the eight trim codes at SWEEP_CORNER, SWEEP_JOBS runs at a time,
# then the table of their figures and the code worst for each bench's rows in doc/code_sweep.md.
# signoff sim exits 1 on a missed row, so its exit code and CPU time are only listed, and the
# table fails on a missing run.
code-sweep: extracted $(MODEL)
	@mkdir -p build/code_sweep
	@for bench in conv s11; do \
		/usr/bin/time -f "$$bench CPU %U s user %S s sys, %e s wall" -o build/code_sweep/$$bench.time \
		signoff sim $(CONFIG) $$bench --corner $(SWEEP_CORNER) --samples 0 --at code=0,1,2,3,4,5,6,7 -j $(SWEEP_JOBS) \
			--out build/code_sweep/$$bench > build/code_sweep/$$bench.txt 2>&1; \
		echo "$$bench exit $$?"; cat build/code_sweep/$$bench.time; \
	done
	$(PYTHON) -m golnt.code_sweep build/code_sweep/conv build/code_sweep/s11 signoff/golnt.limits.toml \
		$(SWEEP_CORNER) "make code-sweep at $(SWEEP_CORNER) on commit $$(git rev-parse --short HEAD)" \
		> build/code_sweep/table.md
	@{ echo; echo "CPU time of the runs, one ngspice thread each:"; echo; \
		sed 's/^/- /' build/code_sweep/conv.time build/code_sweep/s11.time; } >> build/code_sweep/table.md
	cp build/code_sweep/table.md doc/code_sweep.md
	@cat doc/code_sweep.md

clean:
	rm -rf build
