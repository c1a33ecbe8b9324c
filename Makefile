# aon_vco: netlists, unit tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists check-netlists unit sim cell-op ring current crossings noise records datasheet layout layout-png test pending clean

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

# layout
# Magic exits 0 even when the script fails, so the cell file itself is the test.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := delay_cell bias_mirror

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/common.tcl circuit/%.spice
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -f $@ || { tail -20 build/layout/$*.log; echo "layout: $* was not written"; exit 1; }

# Pictures for the docs, from the built GDS with KLayout's Python.
layout-png: layout
	for cell in $(LAYOUT_CELLS); do $${PYTHON_EXE:-python3} layout/render.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Operating point, node capacitance, swing and tail current of delay cell B in the whole IP, at
# tt and slow as tools/corner.py defines them (the sign-off corners). A record for the design
# notes, not a sign-off run: any ngspice error stops it.
CELL_OP_CORNERS := tt slow
cell-op: netlists
	@mkdir -p build/cell_op
	@for name in $(CELL_OP_CORNERS); do \
	  deck=build/cell_op/$$name.sp; \
	  { echo "* cell_op at $$name"; $(PYTHON) tools/corner.py $$name || exit 1; echo ".option method=gear"; \
	    for cell in bias_mirror delay_cell level_restorer output_buffer; do echo ".include $(CURDIR)/circuit/$$cell.spice"; done; \
	    echo ".include $(CURDIR)/bench/cell_op.sp"; } > $$deck; \
	  (cd build/cell_op && ngspice -b $$name.sp > $$name.log 2>&1) || { echo "cell-op: ngspice failed at $$name"; exit 1; }; \
	  if grep -q -i "error" build/cell_op/$$name.log; then grep -i error build/cell_op/$$name.log; echo "cell-op: errors at $$name"; exit 1; fi; \
	  echo "== $$name ($$(sed -n 2p $$deck | cut -c3-))"; \
	  sed -n '/^operating point of cell B/,/^node voltages/p' build/cell_op/$$name.log; \
	  grep -E "^(node capacitance|swing of BP|tail current)" build/cell_op/$$name.log; \
	done

# The ring alone on ideal cascoded tails (bench/ring.sp): frequency, swing, differential duty
# and current over VDD and the tail capacitor at tt, slow and fast, then the differential duty
# at 1.8 V over 20 mismatch draws at tt. A design record, not a sign-off run.
RING_CORNERS := tt slow fast
RING_SEEDS := $(shell seq 1 20)
ring:
	@mkdir -p build/ring
	@run() { folder=build/ring/$$1; mkdir -p $$folder; \
	  { echo "* ring alone at $$2 $$3"; $(PYTHON) tools/corner.py $$2 $$3 || exit 1; \
	    echo ".include $(CURDIR)/circuit/delay_cell.spice"; tail -n +2 bench/ring.sp; } > $$folder/ring.sp || return 1; \
	  (cd $$folder && rm -f ring_*.txt && ngspice -b ring.sp > ring.log 2>&1) || { echo "ring: ngspice failed in $$folder"; return 1; }; \
	  if grep -q -i "error" $$folder/ring.log; then grep -i error $$folder/ring.log; echo "ring: errors in $$folder"; return 1; fi; }; \
	for corner in $(RING_CORNERS); do \
	  run $$corner $$corner || exit 1; echo "== $$corner"; $(PYTHON) tools/clockmeas.py ring --windows settle=2.4e-6 --folder build/ring/$$corner || exit 1; \
	done; \
	echo "== tt, mismatch draws at 1.8 V"; \
	for seed in $(RING_SEEDS); do \
	  run mismatch_$$seed tt "--seed $$seed" || exit 1; \
	  $(PYTHON) tools/clockmeas.py ring --windows settle=2.4e-6 --folder build/ring/mismatch_$$seed | sed -n "s/^ring_vdd_1.8 /seed $$seed /p"; \
	done

# Current by block (bench/blocks.sp) at the top of both ranges, tt, schematic.
current: netlists
	@mkdir -p build/blocks
	@{ $(PYTHON) tools/corner.py tt || exit 1; echo ".option method=gear"; \
	  for cell in bias_mirror delay_cell level_restorer output_buffer vco_ring; do echo ".include $(CURDIR)/circuit/$$cell.spice"; done; \
	  cat bench/blocks.sp; } > build/blocks/blocks.sp
	@(cd build/blocks && ngspice -b blocks.sp > blocks.log 2>&1) || { echo "blocks: ngspice failed"; exit 1; }
	@if grep -q -i "error" build/blocks/blocks.log; then grep -i error build/blocks/blocks.log; echo "blocks: errors"; exit 1; fi
	@grep "^blocks" build/blocks/blocks.log

# Whole-IP benches at the crossing corners (ss and ff at 70 C with 1.62 V, sf, fs, and R and C
# against the transistor corner), schematic. A design record, not a sign-off run.
crossings: netlists
	$(PYTHON) tools/crossings.py

# Phase noise and jitter estimate at tt, slow and fast on both ranges, VCTRL 0.6 V, schematic:
# .noise of one delay cell at its balanced point (bench/noise_cell.sp) and the ring's transitions
# and tail current in the whole IP (bench/noise_ring.sp). Writes doc/records/noise.csv.
noise: netlists
	$(PYTHON) tools/noise_estimate.py

# Records through the phase-domain model at tt, slow and fast and at 0, 27 and 70 C: tuning curve
# and supply current at every 0.01 V of VCTRL, frequency at every 0.01 V of VDD. The model bench
# runs through signoff on the drawn blocks and leaves a model card in each run folder.
RECORD_RUN ?= make records, $(shell date -u +%Y-%m-%d)
# signoff sim also judges the typical-only rows at every corner here and then exits 1, so its
# status is printed and not used; model_records.py fails unless all nine runs left their card.
records: netlists layout
	@signoff sim signoff/aon_vco.toml model --corner tt,slow,fast --at temp=0,27,70 -j 6 --out build/records/signoff; \
	  echo "records: signoff sim exited with $$?"
	$(PYTHON) tools/model_records.py build/records/signoff --run "$(RECORD_RUN)" --out doc/records

# The datasheet's figures from the records and the last `signoff run` of signoff/aon_vco.toml
# (build/signoff/aon_vco); the results table goes to build/datasheet_table.md.
SIGNOFF_RUN ?= signoff run, $(shell date -u +%Y-%m-%d)
datasheet:
	@mkdir -p build
	$(PYTHON) tools/datasheet_plots.py --run "$(SIGNOFF_RUN)" --kind "extracted delay cell and bias block, other blocks schematic" --out doc > build/datasheet_table.md

test: check-netlists unit layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
