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
off. After EN rises the clock runs several times faster than its settled frequency for its
first periods, until the bias lines recover from the switches' charge, so a counter that times
from EN sees too many edges at first. EN and RANGE are CMOS inputs: each drives one input
inverter in the bias block, and every block takes the enable and the range from there, so the
pins work at 0.7 and 0.3 VDD.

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
1.98 V, R and C low). The tuning rows run each corner at 0, 27 and 70 °C and at both ends of
the supply, 1.62 and 1.98 V; the supply rows run each corner at 0 and 70 °C; the other rows run
slow at 0 °C and fast at 70 °C.

| row | kind | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| tune_lo_min | extracted | at most 0.8 MHz | 0.622, 0.580, 0.526 | 0.575, 0.542, 0.504 | 0.621, 0.572, 0.516 | met |
| tune_lo_max | extracted | at least 1.25 MHz | 1.514, 1.415, 1.285 | 1.422, 1.343, 1.245 | 1.489, 1.382, 1.246 | open |
| tune_hi_min | extracted | at most 8 MHz | 5.88, 5.65, 5.31 | 5.57, 5.37, 4.99 | 5.72, 5.51, 5.07 | met |
| tune_hi_max | extracted | at least 12.5 MHz | 14.04, 13.54, 12.71 | 13.57, 13.22, 12.48 | 13.41, 12.90, 12.07 | open |
| current_hi | extracted | at most 3 µA | 2.936 | | | met (tt only) |
| current_lo | extracted | at most 0.6 µA | 0.307 | | | met (tt only) |
| current_lo_stretch | extracted | at most 0.3 µA | 0.307 | | | missed (stretch goal, gates nothing; 0.257 in the first cut) |
| startup_hi | extracted | at most 20 periods of 100 ns | 1.11 | 1.71 | 0.36 | met |
| startup_lo | extracted | at most 20 periods of 1 µs | 0.17 | 1.16 | 0.09 | met |
| supply_hi | extracted | at most 5% | 1.88, 1.90 | 0.82, 0.71 | 2.22, 2.60 | met |
| supply_lo | extracted | at most 5% | 2.06, 2.19 | 0.55, 0.88 | 3.07, 3.01 | met |
| duty_hi | extracted | 45 to 55% | 49.61 | 49.76 | 49.66 | met |
| duty_hi_mismatch | extracted | 45 to 55%, 20 samples | 9 samples without CLK, the others 22.4 to 73.1% | | | open |
| duty_lo | extracted | 45 to 55% | 49.50 | 49.67 | 52.36 | met |
| duty_lo_mismatch | extracted | 45 to 55%, 20 samples | 9 samples without CLK, the others 9.3 to 58.3% | | | open |
| main_typical_hi | extracted | 8 to 12.5 MHz | 9.313 | | | met (tt only) |
| main_typical_lo | extracted | 0.8 to 1.25 MHz | 0.985 | | | met (tt only) |
| main_swing | extracted | at least 90% of VDD | 101.1 | 100.9 | 100.7 | met |
| restorer_start | extracted | 1 = started | 1 | 1 | 1 | met |
| model_agreement | model against extracted | at most 5% | 0.90 | 2.63 | 0.20 | met |
| model_typical_hi | model | 8 to 12.5 MHz | 9.229 | | | met (tt only) |
| model_typical_lo | model | 0.8 to 1.25 MHz | 0.986 | | | met (tt only) |
| pins_cmos | extracted | at most 1% | 0.024 | 0.213 | 0.043 | met |
| pins_cmos_disabled | extracted | 0 edges | 0 | 0 | 0 | met |

Tuning figures are in MHz at 0, 27 and 70 °C, each the worse of 1.62 and 1.98 V; supply
figures are at 0 and 70 °C. model_typical_hi and model_typical_lo are rows of
signoff/aon_vco.toml that hold the model's own centre frequency, the twins of main_typical_hi and main_typical_lo. The drawn blocks' own
configurations: signoff/delay_cell.toml (tune_hi_max with the delay cell extracted among the
other schematics) gives 12.06 MHz at worst (fast, 70 °C, 1.62 V) and ends SIGNOFF OPEN on that
row; signoff/bias_mirror.toml (current_hi with the bias block extracted among the other
schematics) gives 2.895 µA and ends SIGNOFF PASS. Its deck puts the drawn delay cell's
extracted wiring on the ring's nets (bench/delay_cell_wiring.inc, with its source quoted), because the cell's schematic cannot hold
capacitors; without them the schematic cell ran 14% faster than the drawn one and the row read
3.09 µA.

The top of both ranges misses at 70 °C, by 3.4% on the high range at fast and 1.62 V (and
by 0.3% there at 1.98 V) and by 0.4% on the low range at slow and 1.62 V. The ring runs 3%
slower at 1.62 V than at 1.98 V there, because the input pair's source follows VDD while its
bulk stays at VSS, and about 6% slower at 70 °C than at 27 °C at a fixed tail, while the
reference and the tails do not rise with temperature (design notes, The top of the span at 70 C
and 1.62 V).

Three planted faults are caught: a sink stack one unit short in the bias block's generator
(main_typical_hi falls to 7.65 MHz), a tail capacitor entered as a 4.3 µm square instead of
3.3 µm in the delay cell (the model made from the drawn cell runs at 6.04 MHz, and
model_typical_hi fails), and a via that shorts NG to NC in the delay cell's layout script (LVS).

doc/datasheet.md gives the tuning curves, supply current, disabled current, start-up time, duty
cycle, frequency against VDD and a jitter estimate per corner and temperature, with the model's
curves at 0.01 V steps from `make records`.

The rows that are not met are listed with their reasons in `signoff/pending`, which `make test`
prints. `signoff run` on signoff/aon_vco.toml took about 35 minutes on 8 cores (`-j 7`), of
which 28 minutes are the benches and 6.5 minutes the two planted faults; signoff/delay_cell.toml
took 3 minutes and signoff/bias_mirror.toml 1.5 minutes. The tuning rows run 36 tuning benches
since they take both ends of the supply. `.ci/run` on a clean clone with an empty HOME, with
the layouts, the unit tests and all three configurations, took 44 minutes on 8 cores
(2026-12-26), over the 30 minutes that CI aims at. Every verdict is SIGNOFF OPEN or PASS:
nothing is signed off until every row is met.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed (it comes with the
machine and is not fetched). It runs every bench at the corners of the locked specification and
holds each figure to its limit, extracts the drawn blocks, and checks their DRC and LVS. Its last
line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which `make test` prints at the end.

### Release check

`signoff run --release` was not run on the figures above. The plain `signoff run` of each
configuration (2026-12-26) ends as follows, and at a release every open row fails, unless the
locked limits mark it out of reach, which only the owner of the lock does, after review.

| configuration | verdict of `signoff run` | open rows |
|---|---|---|
| signoff/delay_cell.toml | SIGNOFF OPEN | tune_hi_max |
| signoff/bias_mirror.toml | SIGNOFF PASS | none |
| signoff/aon_vco.toml | SIGNOFF OPEN | tune_hi_max, tune_lo_max, duty_hi_mismatch and duty_lo_mismatch; the other 19 rows and both faults pass |

Every open row has at least three recorded attempts:

- tune_hi_max and tune_lo_max. Best figure on the IP as it stands: 12.07 MHz (fast, 70 °C,
  1.62 V) and 1.245 MHz (slow, 70 °C, 1.62 V). Three attempts, a faster ring with lower tails
  and two tail currents that rise with temperature, are in the design notes (The top of the
  span at 70 C and 1.62 V). The second drew 3.54 µA at tt, and the other two moved the duty
  draws by more than a tenth, so none was kept. The notes also show that adding one unconnected
  device to the bias block moves those 20-draw figures as much.

- duty_hi_mismatch and duty_lo_mismatch. Best figure on the IP as it stands: 9 of 20 draws
  without a CLK edge at one end of the span or at both on each range, the others 22.4 to
  73.1% and 9.3 to 58.3%. An earlier restorer lost only 1 of 20 draws (the others 31.1 to
  72.1%) but stopped at the fs and sf crossings, so it was not kept. Each CLK edge follows the
  fall of a different level restorer, whose devices carry tens of nanoamperes, and the spread
  of ln I of those devices (0.15 to 1.17 over the sizes tried) decides both the edge times and,
  in some draws, whether a restorer completes its fall. Ten attempts on the restorer and five on the buffer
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
| `make records` | runs the model bench at tt, slow and fast and at 0, 27 and 70 °C, and the model at every 0.01 V of VCTRL and of VDD; writes doc/records/ (tuning, current, disabled current, supply, agreement); about 20 minutes on 8 cores |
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
