CONFIG := signoff/golnt.toml
CORE_CONFIG := signoff/lnta_core.toml
CHECKS := checks/golnt_checks.toml
CORNER ?= tt
BENCHES := s11 conv trim tia_stb startup core_op
CI_CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ss_hot_wcs ff_hot_low ff_cold_wcs ss_cold_bcs
CROSSING_BENCHES := core_op tia_stb startup s11 trim conv
FOLDING_LO_GHZ := 0.5 2
PYTHON ?= python3
GDS := build/gds/lnta_core.gds
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all layout sim test signoff pending check plots picture crossings folding two-tone clean

all: layout sim

# The drawn core is rebuilt on every call, because a planted fault patches the script in a copy.
layout:
	@mkdir -p $(dir $(GDS))
	$(PYTHON) layout/lnta_core.py $(GDS)

# Every bench runs even when an earlier one misses a row; the exit code says whether any did.
sim: layout
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The two configurations run side by side, the core's into a log that is printed after the whole
# circuit's. The pending list is printed whatever the verdicts, and the verdicts decide the exit code.
check: test layout
	@mkdir -p build
	@status=0; \
	signoff run $(CORE_CONFIG) > build/check_lnta_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; cat build/check_lnta_core.log; \
	$(MAKE) --no-print-directory pending; exit $$status

# Datasheet curves, outside CI: the s11 and trim benches at every corner, then the plots.
plots:
	@for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim $(CONFIG) s11 --corner $$corner --out build/plots/s11_$$corner >/dev/null; \
		signoff sim $(CONFIG) trim --corner $$corner --samples 0 --out build/plots/trim_$$corner >/dev/null; \
	done
	$(PYTHON) -m golnt.plots build/plots doc

# Picture of the drawn core for the docs, outside CI.
picture: layout
	$(PYTHON) layout/render.py $(GDS) doc/lnta_core.png

# Outside CI: the shortest bench of each block at the crossings, two runs at a time.
# Every run goes ahead, and the exit code says whether any missed a row or failed.
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	xargs -P 2 -L 1 sh -c 'signoff sim $(CHECKS) $$0 --corner $$1 --samples 0 --out build/crossings/$${0}_$$1 \
		> build/crossings/$${0}_$$1.txt 2>&1; echo "$$0 $$1 exit $$?"' | tee build/crossings/summary.txt
	@! grep -qv 'exit 0$$' build/crossings/summary.txt

# Outside CI: shunts and noise folding of the running mixers at every CI corner and two LO frequencies.
folding:
	@mkdir -p build/folding
	@status=0; for lo in $(FOLDING_LO_GHZ); do \
		$(PYTHON) -m golnt.folding sources $$lo build/folding/noise.sp || exit 1; \
		for corner in $(CI_CORNERS); do echo $$corner; done | \
		xargs -P 2 -I CORNER sh -c 'signoff sim $(CHECKS) folding --corner CORNER --out build/folding/CORNER_'$$lo'ghz \
			> build/folding/CORNER_'$$lo'ghz.txt 2>&1 || exit 1' || status=1; \
	done; cat build/folding/*ghz.txt; exit $$status

# Outside CI: one two-tone point in range L on the extracted core at tt, about 20 minutes.
two-tone: layout
	signoff sim $(CHECKS) two_tone --corner tt --out build/two_tone

clean:
	rm -rf build
