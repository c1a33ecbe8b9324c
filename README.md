# aon_vco

aon_vco is an always-on clock for the sleep domain of an inference accelerator, in SKY130. It
keeps the wake timer and the power sequencer running while the main PLL is off. It is a two-stage
differential ring VCO with two ranges, 0.8 to 1.25 MHz and 8 to 12.5 MHz, for 1.62 to 1.98 V and
0 to 70 °C, and its specification allows at most 3 µA on the high range (2.22 µA at tt on the
schematic, in the run of the Results table).

Each delay cell is an lvt NMOS pair loaded by PMOS diodes in parallel with a cross-coupled PMOS
pair, which gives the cell its local positive feedback. The pair is two units of the diode's size,
so the cell latches in every model bin, and every device of the cell runs in weak inversion,
sized by inversion coefficient (operating points in the design notes). VCTRL steers a bounded control current into each cell's tail through
three lvt pairs whose switching points are spread around one reference, so the cell current, and
with it the strength of the cross-coupled pair, follows VCTRL over the span. A cascoded mirror
takes the 100 nA reference and scales every current by ten with RANGE. Two level restorers, each
a differential pair on a range-switched current leg with a mirrored push-pull output, bring the
ring swing to full rail, and a buffer of two sense inputs, pulse stages and a set-reset latch of
cross-coupled devices drives CLK.

This is a first cut on schematics. It meets its typical-corner function rows, but several rows
of the specification are not met yet at other corners and temperatures, nothing is drawn, and
the behavioural model does not exist yet: the table below and `signoff/pending` say which.

```
             RANGE  EN
               |    |
IREF ---> bias_mirror ---fixed and control legs, VREF, VCAS, restorer legs, buffer starve---+
                                                                                            |
VCTRL ---> delay_cell A ---AP, AN---> delay_cell B ---BP, BN---+---> level_restorer (BP/BN) --CKP--+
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
| IREF | input | 100 nA sunk through the mirror's input to VSS |
| VCTRL | input | 0.2 to 1.0 V, gate input only |
| EN | input | static, active high; low presets the ring, parks the restorers and holds CLK low |
| RANGE | input | static; 0 selects 0.8 to 1.25 MHz, 1 selects 8 to 12.5 MHz; change it only while EN is low |
| CLK | output | rail to rail into 20 fF |

## Blocks

| block | file | ports | drawn |
|---|---|---|---|
| bias_mirror | circuit/bias_mirror.spice, typed out by circuit/bias_mirror.py | VDD VSS IREF EN RANGE ENB VREF VCAS TAILA CTLA1 CTLA2 CTLA3 TAILB CTLB1 CTLB2 CTLB3 RA RB SA SB BS | not yet |
| delay_cell | circuit/delay_cell.spice | VDD VSS INP INN OUTP OUTN VCTRL VREF VCAS TAIL CTL1 CTL2 CTL3 PRE | not yet |
| vco_ring | circuit/vco_ring.spice | VDD VSS VCTRL VREF VCAS TAILA CTLA1 CTLA2 CTLA3 TAILB CTLB1 CTLB2 CTLB3 EN BP BN | parent |
| level_restorer | circuit/level_restorer.spice | VDD VSS INP INN ILIM RESET PD PU OUT | no |
| output_buffer | circuit/output_buffer.spice | VDD VSS CKP CKN BS EN CLK | no |
| aon_vco | circuit/aon_vco.spice | VDD VSS IREF VCTRL EN RANGE CLK | parent |

Where the ports differ from the plan: the mirror also gives VREF and VCAS, the reference and
cascode gates of the cells' control pairs, the inverted enable ENB, and one output per leg (TAIL
and CTL1 to CTL3 per cell, RA/RB for the restorer caps, SA/SB for their reset legs, BS for the
buffer's starve). The cells have no bleed legs, since the bleeds were dropped (design review,
S1). The ring takes EN and presets cell A from it. Each restorer has RESET for its reset leg and
PD/PU in place of EN, so that the two park at opposite levels. The buffer's starve input is BS.

## Results

Every figure below is from the schematic (ngspice 45, the kit's models from
`libs.tech/combined`, junction areas and estimated wire loads on the netlists), at the typical
corner (tt, 1.8 V, 27 °C unless the row names another temperature), made by
`signoff run signoff/aon_vco.toml` as `make test` runs it; the same figures come from
`signoff sim signoff/aon_vco.toml BENCH --corner tt`. Rows that fail at other corners are
listed with their worst figure in `signoff/pending`.

| row | limit | figure at tt | met at tt | at every corner |
|---|---|---|---|---|
| tune_lo_min | at most 0.8 MHz | 0.324, 0.279, 0.280 MHz (0, 27, 70 °C) | yes | met (worst 0.460 MHz, slow 0 °C) |
| tune_lo_max | at least 1.25 MHz | 2.52, 1.38, 1.24 MHz (0, 27, 70 °C) | no, at 70 °C | pending |
| tune_hi_min | at most 8 MHz | 4.13, 2.73, 2.26 MHz (0, 27, 70 °C) | yes | met (worst 4.13 MHz, tt 0 °C) |
| tune_hi_max | at least 12.5 MHz | 19.1, 19.6, 10.4 MHz (0, 27, 70 °C) | no, at 70 °C | pending (worst 10.2 MHz, fast 70 °C) |
| current_hi | at most 3 uA | 2.22 uA | yes | specified at tt only |
| current_lo | at most 0.6 uA | 0.257 uA | yes | specified at tt only |
| current_lo_stretch | at most 0.3 uA | 0.257 uA | yes (stretch) | specified at tt only |
| startup_hi | at most 20 periods of 100 ns | 2.49 | yes | met (worst 3.41, slow) |
| startup_lo | at most 20 periods of 1 us | 2.21 | yes | met (worst 2.41, slow) |
| supply_hi | at most 5% | 34.3%, 76.4% (0, 70 °C) | no | pending |
| supply_lo | at most 5% | 42.4%, 5.15% (0, 70 °C) | no | pending (worst 89.3%, fast 0 °C) |
| duty_hi | 45 to 55% | 50.7% | yes | met (worst 50.9%, fast) |
| duty_hi_mismatch | 45 to 55%, 20 samples | no CLK edge at one end of the span in 16 of 20 samples | no | pending |
| duty_lo | 45 to 55% | 50.2% | yes | pending (57.0% at fast) |
| duty_lo_mismatch | 45 to 55%, 20 samples | no CLK edge in 13 of 20 samples | no | pending |
| main_typical_hi | 8 to 12.5 MHz | 11.78 MHz | yes | specified at tt only |
| main_typical_lo | 0.8 to 1.25 MHz | 0.839 MHz | yes | specified at tt only |
| main_swing | at least 90% of VDD | 100.7% | yes | met |
| restorer_start | 1 = started | 1 (both restorers draw 0.654 uA) | yes | met (0.545 uA slow, 1.04 uA fast) |
| model_agreement | at most 5% | no model yet | no | pending |

The whole run takes 8.3 minutes on 8 cores (89 ngspice runs; `signoff run` with `-j 8`). Its
verdict is SIGNOFF OPEN: nothing is signed off until every row is met.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed (it comes with the
machine and is not fetched). It runs every bench at the corners of the locked specification and
holds each figure to its limit. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test`
prints at the end.

## Use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, the sky130A
kit under `PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`):

| command | what it does |
|---|---|
| `make sim` | runs the whole IP at typical and prints its frequency and swing on both ranges (bench main) and its supply current (bench current) |
| `make cell-op` | prints the operating point, node capacitance, swing and tail current of delay cell B in the whole IP at tt and slow (a design record, not a sign-off run) |
| `make test` | checks that the generated netlist matches its script, runs the unit tests of tools/, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what it can, checks the rest, and calls `make test`.

## Repository

| path | contents |
|---|---|
| circuit/ | one subcircuit a file |
| bench/ | ngspice decks, one a bench, dut.inc, the IP as the benches load it, and cell_op.sp, the operating-point record of `make cell-op` |
| tools/ | clockmeas.py, which measures the waveforms that the benches write |
| tests/ | unit tests of the measurements, with their input cases in tests/cases/ |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, design notes (failures with cause and fix, operating points, run times) |
