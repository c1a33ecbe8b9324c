# aon_vco: netlists, unit tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists check-netlists unit sim cell-op test pending clean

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

# Operating point, node capacitance, swing and tail current of delay cell B in the whole IP, at the
# typical corner (tt, 27 C, 1.8 V) and the slow corner (ss, 0 C, 1.62 V). A record for the design
# notes, not a sign-off run: any ngspice error stops it.
PDK_ROOT ?= /opt/pdk
CELL_OP_CORNERS := tt:tt:27:1.8 slow:ss:0:1.62
cell-op: netlists
	@mkdir -p build/cell_op
	@for spec in $(CELL_OP_CORNERS); do \
	  name=$${spec%%:*}; rest=$${spec#*:}; process=$${rest%%:*}; rest=$${rest#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  deck=build/cell_op/$$name.sp; \
	  { echo "* cell_op at $$name: $$process, $$temp C, $$vdd V"; \
	    echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$process"; \
	    echo ".temp $$temp"; echo ".param vdd=$$vdd"; echo ".option method=gear"; \
	    for cell in bias_mirror delay_cell level_restorer output_buffer; do echo ".include $(CURDIR)/circuit/$$cell.spice"; done; \
	    echo ".include $(CURDIR)/bench/cell_op.sp"; } > $$deck; \
	  (cd build/cell_op && ngspice -b $$name.sp > $$name.log 2>&1) || { echo "cell-op: ngspice failed at $$name"; exit 1; }; \
	  if grep -q -i "error" build/cell_op/$$name.log; then grep -i error build/cell_op/$$name.log; echo "cell-op: errors at $$name"; exit 1; fi; \
	  echo "== $$name ($$process, $$temp C, $$vdd V)"; \
	  sed -n '/^operating point of cell B/,/^node voltages/p' build/cell_op/$$name.log; \
	  grep -E "^(node capacitance|swing of BP|tail current)" build/cell_op/$$name.log; \
	done

test: check-netlists unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
