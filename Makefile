CONFIG := signoff/golnt.toml
CORE_CONFIG := signoff/lnta_core.toml
CORNER ?= tt
BENCHES := s11 conv trim tia_stb startup
PYTHON ?= python3
GDS := build/gds/lnta_core.gds
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all layout sim test signoff pending check plots picture clean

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

# The pending list is printed whatever the verdicts, and the verdicts decide the exit code.
check: test layout
	@status=0; for config in $(CONFIG) $(CORE_CONFIG); do signoff run $$config || status=1; done; \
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

clean:
	rm -rf build
