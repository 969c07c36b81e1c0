CONFIG := signoff/golnt.toml
CORNER ?= tt
BENCHES := s11 conv trim tia_stb startup
PYTHON ?= python3

.PHONY: all sim test signoff pending check clean

all: sim

sim:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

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

clean:
	rm -rf build
