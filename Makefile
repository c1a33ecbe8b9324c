# aon_vco: netlists, unit tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists check-netlists unit sim test pending clean

all: netlists

netlists: circuit/bias_mirror.spice

circuit/bias_mirror.spice: circuit/bias_mirror.py
	$(PYTHON) circuit/bias_mirror.py

# The committed netlist must be exactly what its script writes.
check-netlists:
	$(PYTHON) circuit/bias_mirror.py
	git diff --exit-code -- circuit/bias_mirror.spice

unit:
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim signoff/aon_vco.toml main --corner tt
	signoff sim signoff/aon_vco.toml current --corner tt

test: check-netlists unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
