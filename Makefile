CONFIG := signoff/golnt.toml
CORNER ?= tt
BENCHES := s11 conv trim tia_stb startup
PYTHON ?= python3

.PHONY: all sim test signoff pending check plots clean

all: sim

# Every bench runs even when an earlier one misses a row; the exit code says whether any did.
sim:
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The pending list is printed whatever the verdict, and the verdict decides the exit code.
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# Datasheet curves, outside CI: the s11 and trim benches at every corner, then the plots.
plots:
	@for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim $(CONFIG) s11 --corner $$corner --out build/plots/s11_$$corner >/dev/null; \
		signoff sim $(CONFIG) trim --corner $$corner --samples 0 --out build/plots/trim_$$corner >/dev/null; \
	done
	$(PYTHON) -m golnt.plots build/plots doc

clean:
	rm -rf build
