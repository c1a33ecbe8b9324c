# aon_vco

aon_vco is an always-on clock for the sleep domain of an inference accelerator, in SKY130. It
keeps the wake timer and the power sequencer running while the main PLL is off. It is a two-stage
differential ring VCO with two ranges, 0.8 to 1.25 MHz and 8 to 12.5 MHz, for 1.62 to 1.98 V and
0 to 70 °C, and its specification allows at most 3 µA on the high range.

Each delay cell is an lvt NMOS pair loaded by PMOS diodes in parallel with a cross-coupled PMOS
pair, which gives the cell its local positive feedback. All loads are the same W 2 L 0.5 unit,
two diodes and four cross-coupled units a side, so the ratio of 2 is a count. Every device runs
in weak inversion, sized by inversion coefficient (operating points in the design notes). The
cell's tail is a cascoded NMOS sink with a MIM capacitor to VDD, and nothing else touches the
tail node, so the frequency is set by the tail current and does not move with VDD.

VCTRL never enters the cells. The bias block compares it with a VSS-referred reference in three
differential pairs with spread switching points and sets the two gate lines of every tail sink
(NG and NC) through one cascoded diode, with a fixed share that keeps the ring running at
VCTRL 0.2 V. The block takes the 100 nA reference, and RANGE moves every current by 12.3 times at
once. Two level restorers, each a self-biased differential amplifier on a limit leg that follows
the tail current, bring the ring swing to full rail, and a buffer of two sense inputs, pulse
stages and a set-reset latch of cross-coupled devices drives CLK. EN only opens the restorer and
buffer legs and releases the preset of the ring, so the bias stays settled while the clock is
off. EN and RANGE are CMOS inputs: each drives one input inverter in the bias block, and every
block takes the enable and the range from there, so the pins work at 0.7 and 0.3 VDD.

```
             RANGE  EN
               |    |
IREF ---> bias_mirror ---NG, NC (tail gate lines)-----------------------------+
VCTRL -------^  |                                                             |
                +---RA, RB, SA, SB (restorer legs), BS (buffer starve)---+    |
                                                                         |    v
            delay_cell A ---AP, AN---> delay_cell B ---BP, BN---+---> level_restorer (BP/BN) --CKP--+
               ^                                               |                                   |
               +-------------- BN, BP (crossed) ---------------+---> level_restorer (BN/BP) --CKN--+
                                                                                                   v
                                                           output_buffer (sense, pulses, latch) ---> CLK
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IREF | input | 100 nA sunk through the bias block's input to VSS |
| VCTRL | input | 0.2 to 1.0 V, gate input only |
| EN | input | static CMOS input (high at least 0.7 VDD, low at most 0.3 VDD), active high; low presets the ring, parks the restorers and holds CLK low |
| RANGE | input | static CMOS input; 0 selects 0.8 to 1.25 MHz, 1 selects 8 to 12.5 MHz; change it only while EN is low |
| CLK | output | rail to rail into 20 fF |

The IP has no logic. EN and RANGE drive static inverters, whose outputs drive transistor
switches, so there is no RTL, no Icarus reset test and no digital flow. An input inverter's NMOS
is two W 0.42 L 8 devices in series, so a pin held at 0.3 VDD costs 6 nA at tt and 38 nA at
fast, 70 C (design notes, Pin inputs).

## Blocks

| block | file | ports | drawn |
|---|---|---|---|
| bias_mirror | circuit/bias_mirror.spice, typed out by circuit/bias_mirror.py | VDD VSS IREF VCTRL EN RANGE NG NC RA RB SA SB BS ENI ENB | layout/bias_mirror.tcl, 2915 um2 |
| delay_cell | circuit/delay_cell.spice | VDD VSS INP INN OUTP OUTN NG NC PRE | layout/delay_cell.tcl, 15.0 x 19.7 um (296 um2) |
| vco_ring | circuit/vco_ring.spice | VDD VSS NG NC EN BP BN | parent |
| level_restorer | circuit/level_restorer.spice | VDD VSS INP INN ILIM RESET PD PU OUT | no |
| output_buffer | circuit/output_buffer.spice | VDD VSS CKP CKN BS EN CLK | no |
| aon_vco | circuit/aon_vco.spice | VDD VSS IREF VCTRL EN RANGE CLK | parent |

Where the ports differ from the plan: the bias block also gives the buffered enable ENI and the
inverted enable ENB, which every other block takes in place of the pin, and one
output per leg (RA/RB for the restorers' limit legs, SA/SB for their reset legs, BS for the
buffer's starve). The ring takes ENI and presets cell A from it. Each restorer has RESET for its
reset leg and PD/PU in place of EN, so that the two park at opposite levels.

Both drawn blocks are built by one Magic script each from the kit's device generators (`make
layout`), and `signoff` extracts them for capacitance and simulates the extraction in every bench.
Their pictures are doc/delay_cell_layout.png and doc/bias_mirror_layout.png.

## Behavioural model

model/aon_vco.va is a phase-domain model for OpenVAF with the IP's pins. Its phase is integrated
on an internal node at the frequency that its tables give for VCTRL and RANGE, with no event
function, and CLK is a smooth function of the phase. The tables and every other parameter come
from block runs at the corner in use: the model bench (`signoff` bench `model`,
tools/model_bench.py) simulates the drawn bias block and delay cell with the restorers and the
buffer, writes the model card into its run folder, and compares the model with the whole IP at
VCTRL 0.6 V. doc/datasheet.md (Behavioural model) says how to load it.

## Results

Every figure below is from `signoff run signoff/aon_vco.toml` as `make test` runs it (ngspice 45,
the kit's models from `libs.tech/combined`), run on 2026-12-26. The kind column says what was
simulated: "extracted" is the delay cell and the bias block drawn and extracted for capacitance,
with the restorers, the buffer and the wiring between blocks on their schematics with estimated
wire loads; "model" is the phase-domain model, made by the model bench from those block runs at
the same corner. The corners are tt (1.8 V), slow (ss, 1.62 V, R and C high) and fast (ff,
1.98 V, R and C low); rows with temperatures run each corner at 0, 27 and 70 °C, and the other
rows run slow at 0 °C and fast at 70 °C.

| row | kind | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| tune_lo_min | extracted | at most 0.8 MHz | 0.618, 0.576, 0.524 | 0.562, 0.535, 0.494 | 0.625, 0.579, 0.523 | met |
| tune_lo_max | extracted | at least 1.25 MHz | 1.556, 1.454, 1.320 | 1.434, 1.355, 1.256 | 1.571, 1.456, 1.309 | met |
| tune_hi_min | extracted | at most 8 MHz | 5.86, 5.59, 5.26 | 5.48, 5.25, 5.03 | 5.75, 5.58, 5.13 | met |
| tune_hi_max | extracted | at least 12.5 MHz | 14.34, 13.85, 13.04 | 13.69, 13.34, 12.61 | 13.91, 13.45, 12.62 | met |
| current_hi | extracted | at most 3 µA | 2.985 | | | met (tt only) |
| current_lo | extracted | at most 0.6 µA | 0.307 | | | met (tt only) |
| current_lo_stretch | extracted | at most 0.3 µA | 0.307 | | | missed (stretch goal, gates nothing; 0.257 in the first cut) |
| startup_hi | extracted | at most 20 periods of 100 ns | 1.09 | 1.69 | 0.36 | met |
| startup_lo | extracted | at most 20 periods of 1 µs | 0.16 | 1.16 | 0.09 | met |
| supply_hi | extracted | at most 5% | 2.11, 2.16 | 1.08, 1.03 | 2.43, 2.87 | met |
| supply_lo | extracted | at most 5% | 2.31, 2.42 | 0.81, 1.14 | 3.33, 3.30 | met |
| duty_hi | extracted | 45 to 55% | 49.63 | 49.78 | 49.65 | met |
| duty_hi_mismatch | extracted | 45 to 55%, 20 samples | 9 samples without CLK, the others 22.3 to 72.4% | | | open |
| duty_lo | extracted | 45 to 55% | 49.49 | 49.71 | 52.49 | met |
| duty_lo_mismatch | extracted | 45 to 55%, 20 samples | 9 samples without CLK, the others 9.1 to 59.1% | | | open |
| main_typical_hi | extracted | 8 to 12.5 MHz | 9.397 | | | met (tt only) |
| main_typical_lo | extracted | 0.8 to 1.25 MHz | 0.994 | | | met (tt only) |
| main_swing | extracted | at least 90% of VDD | 100.8 | 100.9 | 100.7 | met |
| restorer_start | extracted | 1 = started | 1 | 1 | 1 | met |
| model_agreement | model against extracted | at most 5% | 1.00 | 2.90 | 0.22 | met |
| model_typical_hi | model | 8 to 12.5 MHz | 9.304 | | | met (tt only) |
| model_typical_lo | model | 0.8 to 1.25 MHz | 0.994 | | | met (tt only) |
| pins_cmos | extracted | at most 1% | 0.022 | 0.217 | 0.034 | met |
| pins_cmos_disabled | extracted | 0 edges | 0 | 0 | 0 | met |

Tuning figures are in MHz at 0, 27 and 70 °C; supply figures at 0 and 70 °C. model_typical_hi
and model_typical_lo are rows of signoff/aon_vco.toml that hold the model's own centre
frequency, the twins of main_typical_hi and main_typical_lo. The drawn blocks' own
configurations: signoff/delay_cell.toml (tune_hi_max with the delay cell extracted among the
other schematics) gives 12.60 MHz at worst (slow, 70 °C) and ends SIGNOFF PASS;
signoff/bias_mirror.toml (current_hi with the bias block extracted among the other schematics)
gives 2.968 µA. Its deck puts the drawn delay cell's extracted wiring on the ring's nets
(bench/delay_cell_wiring.inc, with its source quoted), because the cell's schematic cannot hold
capacitors; without them the schematic cell ran 14% faster than the drawn one and the row read
3.09 µA.

With the pin input inverters in place the figures moved at the bottom of the span only: the
tt, 27 °C figure of tune_hi_min went from 5.01 to 5.59 MHz and that of tune_lo_min from 0.489 to
0.576 MHz, while every top and centre figure stayed within 0.2%. The low hold of the tuning
bench is sensitive to how the enable reaches the blocks (design notes, Pin inputs).

Three planted faults are caught: a sink stack one unit short in the bias block's generator
(main_typical_hi falls to 7.72 MHz), a tail capacitor entered as a 4.3 µm square instead of
3.3 µm in the delay cell (the model made from the drawn cell runs at 6.08 MHz, and
model_typical_hi fails), and a via that shorts NG to NC in the delay cell's layout script (LVS).

doc/datasheet.md gives the tuning curves, supply current, disabled current, start-up time, duty
cycle, frequency against VDD and a jitter estimate per corner and temperature, with the model's
curves at 0.01 V steps from `make records`.

The rows that are not met are listed with their reasons in `signoff/pending`, which `make test`
prints. `signoff run` on signoff/aon_vco.toml took about 13 minutes on 8 cores (`-j 7`), most
of it the model bench (about four minutes a corner), and the two block configurations about one
minute each. `.ci/run` on a clean clone with an empty HOME, with the layouts, the unit tests and all
three configurations, took 14.4 minutes on 8 cores (2026-12-26). Every verdict is SIGNOFF OPEN or PASS: nothing is signed off until every row is met.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed (it comes with the
machine and is not fetched). It runs every bench at the corners of the locked specification and
holds each figure to its limit, extracts the drawn blocks, and checks their DRC and LVS. Its last
line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which `make test` prints at the end.

### Release check

`signoff run --release` was run on every configuration on 2026-12-26, with the figures above.

| configuration | verdict | what it still reports |
|---|---|---|
| signoff/delay_cell.toml | SIGNOFF PASS | nothing |
| signoff/bias_mirror.toml | SIGNOFF PASS | nothing |
| signoff/aon_vco.toml | SIGNOFF FAIL | duty_hi_mismatch and duty_lo_mismatch; the other 21 rows and both faults pass |

In these runs the lock check had nothing to compare, because they ran in a work tree without
shared/ beside it; `make test` in CI runs it. At a release an open row fails, unless the locked
limits mark it out of reach, which only the owner of the lock does, after review. Both open rows
have more than three recorded attempts:

- duty_hi_mismatch and duty_lo_mismatch. Best figure on the IP as it stands: 9 of 20 draws
  without a CLK edge at one end of the span on each range, the others 22.3 to 72.4% and 9.1 to
  59.1%. An earlier restorer lost only 1 of 20 draws (the others 31.1 to 72.1%) but stopped at
  the fs and sf crossings, so it was not kept. Each CLK edge follows the fall of a different
  level restorer, whose devices carry tens of nanoamperes, and the spread of ln I of those
  devices (0.15 to 1.17 over the sizes tried) decides both the edge times and, in some draws,
  whether a restorer completes its fall. Ten attempts on the restorer and five on the buffer
  are in the design notes (Under mismatch the restorers, not the ring, lose CLK). A
  divide-by-two revision, whose duty does not depend on the restorers, was built and measured
  with four more restorer attempts; it drew 4.0 µA at the top of the high range and was not
  kept (design notes, Revision 3).

## Use

The project needs ngspice 45, Magic, Netgen, KLayout and OpenVAF, the sky130A kit under
`PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`.

| command | what it does |
|---|---|
| `make sim` | runs the whole IP at typical and prints its frequency and swing on both ranges (bench main) and its supply current (bench current) |
| `make layout` | draws the delay cell and the bias block with Magic into build/layout (`make layout-png` renders the pictures in doc/) |
| `make ring` | the ring alone on ideal cascoded tails: frequency, swing and duty over VDD and the tail capacitor at tt, slow and fast, and its duty over 20 mismatch draws (a design record) |
| `make cell-op` | the operating point, node capacitance, swing and tail current of delay cell B in the whole IP at tt and slow (a design record) |
| `make current` | the current of each block at the top of both ranges at tt, schematic (a design record) |
| `make crossings` | restorer_start, main, tune_hi and tune_lo at the crossing corners that the sign-off corners leave out, schematic (a design record) |
| `make noise` | an estimate of cycle jitter and phase noise at tt, slow and fast on both ranges, from .noise of one delay cell at its balanced point and the ring's transitions in the whole IP, schematic; writes doc/records/noise.csv (a design record) |
| `make records` | runs the model bench at tt, slow and fast and at 0, 27 and 70 °C, and the model at every 0.01 V of VCTRL and of VDD; writes doc/records/ (tuning, current, disabled current, supply, agreement); 9 minutes on 8 cores |
| `make datasheet` | draws the datasheet's figures into doc/ from doc/records/ and the last `signoff run` of signoff/aon_vco.toml, and writes its results table to build/datasheet_table.md |
| `make test` | checks that the generated netlist matches its script, runs the unit tests of tools/, draws the layouts, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what it can, checks the rest, and calls `make test`.

## Repository

| path | contents |
|---|---|
| circuit/ | one subcircuit a file; bias_mirror.spice is typed out by bias_mirror.py |
| layout/ | the Magic scripts that draw delay_cell and bias_mirror from the kit's generators, their shared procedures, and the renderer of the pictures |
| model/ | aon_vco.va, the phase-domain Verilog-A model for OpenVAF |
| bench/ | ngspice decks, one a bench, dut.inc, the IP as the benches load it, the model bench's decks (model_table, model_compare), and the design-record decks (ring, cell_op, bias, blocks, noise_cell, noise_ring) |
| tools/ | clockmeas.py, which measures the waveforms that the benches write; model_bench.py, the model bench; model_records.py and noise_estimate.py, the records; datasheet_plots.py, the datasheet's figures; corner.py, the model header of a corner for the record decks; crossings.py |
| tests/ | unit tests of the measurements, with their input cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the three configurations, the copies of the locked limits, and the pending list |
| doc/ | datasheet.md and its figures, design review, design notes (failures with cause and fix, operating points, crossings, currents, the model), layout pictures, and the generated records in doc/records/ |
