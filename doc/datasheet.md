# aon_vco datasheet

aon_vco is an always-on clock for a sleep domain in SKY130. It is a two-stage differential ring
VCO whose delay cells have local positive feedback, biased in weak inversion from a 100 nA
reference, with a low range around 1 MHz and a high range around 10 MHz selected by RANGE. The
control voltage VCTRL sets the tail current of both cells through a bias block, two level
restorers bring the ring to full swing, and a buffer drives CLK. EN gates the clock and leaves
the bias running, so the clock starts within two periods of EN.

Every figure below names its source. We use three kinds.

| kind | what was simulated | run |
|---|---|---|
| extracted | the delay cell and the bias block drawn and extracted for capacitance, the level restorers and the output buffer on their schematics with estimated wire loads | `signoff run signoff/aon_vco.toml`, 2026-12-26 (the sign-off run), and the model bench's block runs within `make records`, 2026-12-26 |
| model | model/aon_vco.va, the phase-domain Verilog-A model, with tables taken from those block runs at the same corner and temperature | `make records`, 2026-12-26 |
| schematic | every block on its schematic | `make noise`, 2026-12-25, before EN and RANGE got their input inverters, which the noise estimate does not involve, and with the bench's reference then 1% high |

The corners are those of the sign-off: tt (1.8 V, 27 °C), slow (ss devices, R and C high,
1.62 V, 0 °C) and fast (ff devices, R and C low, 1.98 V, 70 °C). Tables that give a
temperature ran that corner's devices and supply at 0, 27 and 70 °C, and the tuning spans ran
each corner at both 1.62 and 1.98 V.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IREF | input | 100 nA sunk to VSS through the bias block's input diode (about 0.55 V at tt) |
| VCTRL | input | 0.2 to 1.0 V, gate input only |
| EN | input | static CMOS input (high at least 0.7 VDD, low at most 0.3 VDD), active high; low presets the ring, parks the restorers and holds CLK low |
| RANGE | input | static CMOS input; low selects the low range, high the high range; change it only while EN is low |
| CLK | output | rail to rail into 20 fF |

The IP has no logic. EN and RANGE each drive one input inverter, whose output drives transistor
switches. A pin held at 0.3 VDD costs 6 nA at tt and 38 nA at fast, 70 C (schematic, bias block
alone), and CLK's frequency moves by at most 0.21% with the pins at 0.7 and 0.3 VDD against
the rails (row pins_cmos, slow corner, sign-off run, extracted).

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | 0 to 70 °C |
| reference current into IREF | 100 nA |
| control voltage VCTRL | 0.2 to 1.0 V |
| CLK load | 20 fF |

## Specification summary

Every row of the specification, worst over the corners (and temperatures where the row has
them), from the sign-off run on the extracted netlists. The model rows judge the model's output.

| row | limit | worst | where | status |
|---|---|---|---|---|
| tune_lo_min | at most 0.8 MHz | 0.622 MHz | tt, 0 °C, 1.98 V | met |
| tune_lo_max | at least 1.25 MHz | 1.245 MHz | slow, 70 °C, 1.62 V | not met |
| tune_hi_min | at most 8 MHz | 5.88 MHz | tt, 0 °C, 1.98 V | met |
| tune_hi_max | at least 12.5 MHz | 12.07 MHz | fast, 70 °C, 1.62 V | not met |
| current_hi | at most 3 µA (tt) | 2.936 µA | tt | met |
| current_lo | at most 0.6 µA (tt) | 0.307 µA | tt | met |
| current_lo_stretch | at most 0.3 µA (tt, stretch goal) | 0.307 µA | tt | missed, gates nothing |
| startup_hi | at most 20 periods of 100 ns | 1.71 periods | slow | met |
| startup_lo | at most 20 periods of 1 µs | 1.16 periods | slow | met |
| supply_hi | at most 5% | 2.60% | fast, 70 °C | met |
| supply_lo | at most 5% | 3.07% | fast, 0 °C | met |
| duty_hi | 45 to 55% | 49.61% | tt | met |
| duty_hi_mismatch | 45 to 55%, 20 draws at tt | 9 draws without CLK, others 22.4 to 73.1% | tt | not met |
| duty_lo | 45 to 55% | 52.36% | fast | met |
| duty_lo_mismatch | 45 to 55%, 20 draws at tt | 9 draws without CLK, others 9.3 to 58.3% | tt | not met |
| main_typical_hi | 8 to 12.5 MHz (tt) | 9.313 MHz | tt | met |
| main_typical_lo | 0.8 to 1.25 MHz (tt) | 0.985 MHz | tt | met |
| main_swing | at least 90% of VDD | 100.7% | fast | met |
| restorer_start | starts | starts | every corner | met |
| model_agreement | at most 5% | 2.63% | slow | met |
| model_typical_hi | 8 to 12.5 MHz (tt, model) | 9.229 MHz | tt | met |
| model_typical_lo | 0.8 to 1.25 MHz (tt, model) | 0.986 MHz | tt | met |
| pins_cmos | at most 1% | 0.21% | slow | met |
| pins_cmos_disabled | no CLK edge with EN at 0.3 VDD | none | every corner | met |

Four rows are not met. The top of both ranges falls short at 70 °C and 1.62 V (Tuning, below),
and the design notes record four attempts (The top of the span at 70 C and 1.62 V). Under
mismatch the level restorers, not the ring, lose the clock, and the design notes record those
attempts too (Under mismatch the restorers, not the ring, lose CLK). Until the mismatch rows are
met, a user should expect a duty cycle anywhere between about 9 and 73% on a given die, and some
dice without a clock at all.

## Tuning

![Tuning curves](datasheet_tuning.png)

The tuning curve is S-shaped. It is nearly flat below VCTRL 0.4 V, where the fixed share of the
converter sets the tails, steep from 0.4 to 0.8 V, and flat again above 0.8 V where the
converter's pairs have all switched. The steepest gain is
29 to 40 MHz/V on the high range and 2.9 to 3.9 MHz/V on the low range (model, `make records`).
Both ranges cover their band at 0 and 27 °C at every corner and supply. At 70 °C the top falls
short: the high range reaches 12.07 MHz at fast and 12.48 MHz at slow with 1.62 V, and 12.46 MHz
at fast with 1.98 V, and the low range 1.245 MHz at slow and 1.246 MHz at fast with 1.62 V.

| corner | temperature (°C) | low range at 1.62 / 1.98 V (MHz) | high range at 1.62 / 1.98 V (MHz) | at VCTRL 0.6 V, low / high (MHz) |
|---|---|---|---|---|
| tt | 0 | 0.599 to 1.514 / 0.622 to 1.563 | 5.73 to 14.04 / 5.88 to 14.38 | 0.981 / 8.88 |
| tt | 27 | 0.559 to 1.415 / 0.580 to 1.459 | 5.46 to 13.54 / 5.65 to 13.89 | 0.986 / 9.23 |
| tt | 70 | 0.509 to 1.285 / 0.526 to 1.324 | 5.15 to 12.71 / 5.31 to 13.06 | 0.974 / 9.45 |
| slow | 0 | 0.560 to 1.422 / 0.575 to 1.441 | 5.43 to 13.57 / 5.57 to 14.00 | 0.828 / 7.67 |
| slow | 27 | 0.530 to 1.343 / 0.542 to 1.364 | 5.29 to 13.22 / 5.37 to 13.48 | 0.848 / 8.05 |
| slow | 70 | 0.497 to 1.245 / 0.504 to 1.267 | 4.98 to 12.48 / 4.99 to 12.70 | 0.872 / 8.48 |
| fast | 0 | 0.590 to 1.489 / 0.621 to 1.551 | 5.51 to 13.41 / 5.72 to 13.75 | 1.075 / 9.48 |
| fast | 27 | 0.550 to 1.382 / 0.572 to 1.437 | 5.27 to 12.90 / 5.51 to 13.29 | 1.059 / 9.72 |
| fast | 70 | 0.496 to 1.246 / 0.516 to 1.292 | 4.94 to 12.07 / 5.07 to 12.46 | 1.015 / 9.70 |

The spans are the tune rows of the sign-off run (extracted). The column at VCTRL 0.6 V is the
model at the corner's own supply (`make records`). The untrimmed centre at 0.6 V is a typical figure, and at slow and 0 °C
the high range's centre (7.67 MHz) lies below 8 MHz, so a user who needs the centre of the band
must set VCTRL per die.

## Supply current

![Supply current](datasheet_current.png)

The current follows the tail current, so it follows the tuning curve. The limits hold at tt,
where the sign-off run reads 2.936 µA on the high range and 0.307 µA on the low range (worst of
VCTRL 0.2, 0.6 and 1.0 V, extracted). Over the corners the model gives these figures.

| corner | temperature (°C) | low range, 0.2 V / 0.6 V / highest (µA) | high range, 0.2 V / 0.6 V / highest (µA) |
|---|---|---|---|
| tt | 0 | 0.134 / 0.202 / 0.305 | 1.12 / 1.82 / 2.95 |
| tt | 27 | 0.136 / 0.215 / 0.316 | 1.14 / 1.97 / 2.96 |
| tt | 70 | 0.135 / 0.226 / 0.306 | 1.12 / 2.15 / 2.99 |
| slow | 0 | 0.119 / 0.166 / 0.261 | 1.03 / 1.50 / 2.70 |
| slow | 27 | 0.120 / 0.178 / 0.262 | 1.02 / 1.64 / 2.74 |
| slow | 70 | 0.116 / 0.190 / 0.261 | 1.03 / 1.86 / 2.75 |
| fast | 0 | 0.161 / 0.268 / 0.390 | 1.33 / 2.33 / 3.42 |
| fast | 27 | 0.161 / 0.288 / 0.391 | 1.35 / 2.50 / 3.45 |
| fast | 70 | 0.173 / 0.323 / 0.399 | 1.37 / 2.68 / 3.50 |

At the fast corner the top of the high range draws up to 3.50 µA, and at tt and 70 °C 2.99 µA.
The specification bounds the current at tt and 27 °C only.

### Disabled current

EN low stops the ring and parks the restorers and the buffer, but the bias block and the ring's
tails keep running, so the clock restarts quickly and the disabled current follows VCTRL. The
supply current with EN low, from the model bench's block runs (extracted, `make records`):

| corner | temperature (°C) | low range, VCTRL 0.2 / 0.6 / 1.0 V (µA) | high range, VCTRL 0.2 / 0.6 / 1.0 V (µA) |
|---|---|---|---|
| tt | 0 | 0.063 / 0.087 / 0.123 | 0.426 / 0.717 / 1.22 |
| tt | 27 | 0.062 / 0.091 / 0.123 | 0.428 / 0.789 / 1.23 |
| tt | 70 | 0.063 / 0.098 / 0.123 | 0.431 / 0.885 / 1.25 |
| slow | 0 | 0.063 / 0.082 / 0.124 | 0.424 / 0.646 / 1.22 |
| slow | 27 | 0.063 / 0.087 / 0.124 | 0.428 / 0.718 / 1.23 |
| slow | 70 | 0.063 / 0.094 / 0.124 | 0.432 / 0.824 / 1.26 |
| fast | 0 | 0.063 / 0.093 / 0.124 | 0.428 / 0.791 / 1.22 |
| fast | 27 | 0.063 / 0.097 / 0.123 | 0.430 / 0.858 / 1.23 |
| fast | 70 | 0.070 / 0.108 / 0.129 | 0.438 / 0.943 / 1.25 |

For the lowest standby current, select the low range and set VCTRL to 0.2 V before taking EN
low.

The 100 nA into IREF comes from the user's reference and is not counted in any current above.

## Start-up time

Time to the first of the sustained full-swing CLK edges after EN rises with VCTRL at either end
of the span, and after VDD rises with EN high. The sign-off rows take the worst of the three
cases (1.71 periods of 100 ns and 1.16 periods of 1 us at slow). The cases below are the same
measurement (tools/clockmeas.py) on the sign-off run's waveforms. In the VDD rising case, VDD
and EN rise together over 1 µs while the reference is already flowing. A faster supply ramp with
the reference rising together with VDD fails the start-up row at the slow corner, because the
clock runs slow while the bias settles.

| corner | range | EN rising, VCTRL 0.2 V | EN rising, VCTRL 1.0 V | VDD rising |
|---|---|---|---|---|
| tt | high | 0.053 µs | 0.044 µs | 0.111 µs |
| slow | high | 0.081 µs | 0.059 µs | 0.171 µs |
| fast | high | 0.036 µs | 0.034 µs | 0.015 µs |
| tt | low | 0.17 µs | 0.10 µs | 0.12 µs |
| slow | low | 0.30 µs | 0.18 µs | 1.16 µs |
| fast | low | 0.078 µs | 0.058 µs | 0.089 µs |

Because the bias keeps running while EN is low, the first CLK edge comes well under a period
after EN on the high range. After EN rises the clock runs several times faster than its settled
frequency for its first periods, until the bias lines recover from the switches' charge, so a
counter that times from EN sees too many edges at first. After power-up the bias lines settle
with the supply first, which takes 1.2 µs at slow on the low range.

## Duty cycle

![Duty cycle](datasheet_duty.png)

At the corners the duty cycle at VDD/2 is 49.6 to 49.8% on the high range and 49.5 to 52.4% on the
low range, the end of the span farther from 50% (sign-off run, extracted). The 20 fixed-seed
mismatch draws at tt spread much wider, and 9 draws on each range give
no CLK edge at one end of the span or at both (the specification summary above).

## Frequency against supply

![Frequency against supply](datasheet_supply.png)

At VCTRL 0.6 V the frequency moves by at most 2.60% on the high range and 3.07% on the low range
over 1.62 to 1.98 V (peak to peak, fast corner, sign-off run, extracted). The model's
curves between the three supplies are its quadratic fit through them.

| corner | temperature (°C) | high range (%) | low range (%) |
|---|---|---|---|
| tt | 0 | 1.88 | 2.06 |
| tt | 70 | 1.90 | 2.19 |
| slow | 0 | 0.82 | 0.55 |
| slow | 70 | 0.71 | 0.88 |
| fast | 0 | 2.22 | 3.07 |
| fast | 70 | 2.60 | 3.01 |

## Jitter and phase noise (estimate)

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so these
figures are estimates. `make noise` takes the noise current of one delay cell at its balanced
point from .noise, turns it into a timing error per transition with the cell's tail current and
transition time from a transient of the ring, and adds four independent transitions a period.
Phase noise follows from the cycle jitter for white noise only. All of it is schematic, at VCTRL
0.6 V, and the schematic ring runs about 14% faster than the drawn one.

| corner | range | f0 (MHz) | cycle jitter (ps rms) | phase noise | 1/f corner of the cell noise |
|---|---|---|---|---|---|
| tt | high | 10.73 | 332 | -78.7 dBc/Hz at 100 kHz | 4.8 kHz |
| tt | low | 1.126 | 3950 | -66.5 dBc/Hz at 10 kHz | 0.41 kHz |
| slow | high | 7.89 | 401 | -81.0 dBc/Hz at 100 kHz | 4.8 kHz |
| slow | low | 0.848 | 4600 | -68.9 dBc/Hz at 10 kHz | 0.43 kHz |
| fast | high | 11.63 | 313 | -78.1 dBc/Hz at 100 kHz | 4.5 kHz |
| fast | low | 1.222 | 3790 | -65.8 dBc/Hz at 10 kHz | 0.38 kHz |

The estimate leaves out the noise of the bias block, the tail sinks, the restorers, the buffer
and the reference. The bias lines' noise moves every tail at once and is larger than the cells'
own at the offsets quoted, so the table's phase-noise and jitter figures are lower bounds and the
IP's are worse. doc/records/noise.csv holds every term.

## Behavioural model

model/aon_vco.va is a phase-domain model for OpenVAF. Its phase, in cycles, is integrated on an
internal node at the frequency looked up from VCTRL and RANGE (nine points a range, interpolated
in ln f), scaled by the supply and by the current into IREF. CLK is a smooth function of the phase
with the measured edge time, EN low holds the phase and CLK low, and the supply current is the
table of the bias block, ring and restorers plus the buffer's charge per cycle times the
frequency. The model bench (`signoff` bench `model`, tools/model_bench.py) makes every parameter
from block runs at the corner in use, writes the card aon_vco_card.spice into its run folder, and
compares the model with the whole IP at VCTRL 0.6 V.

| corner | temperature (°C) | high range, model / transistors (MHz) | low range, model / transistors (MHz) | worse error (%) |
|---|---|---|---|---|
| tt | 0 | 8.880 / 9.003 | 0.9808 / 0.9816 | 1.37 |
| tt | 27 | 9.229 / 9.313 | 0.9856 / 0.9851 | 0.90 |
| tt | 70 | 9.450 / 9.489 | 0.9743 / 0.9726 | 0.41 |
| slow | 0 | 7.667 / 7.874 | 0.8278 / 0.8325 | 2.63 |
| slow | 27 | 8.052 / 8.204 | 0.8476 / 0.8495 | 1.85 |
| slow | 70 | 8.484 / 8.558 | 0.8719 / 0.8707 | 0.86 |
| fast | 0 | 9.476 / 9.546 | 1.0753 / 1.0747 | 0.74 |
| fast | 27 | 9.719 / 9.761 | 1.0592 / 1.0577 | 0.43 |
| fast | 70 | 9.698 / 9.709 | 1.0150 / 1.0129 | 0.20 |

The specification allows 5%. The sign-off run holds the rows at tt, slow and fast, and `make
records` ran the same bench at every temperature above. The model does not model mismatch, the
duty cycle (it gives 50%) or noise.

To use it, compile it with `openvaf model/aon_vco.va`, load the result with `pre_osdi
aon_vco.osdi` in a .control block ahead of the netlist, include a card from the model bench, and
instantiate it as `N1 VDD VSS IREF VCTRL EN RANGE CLK aon_vco_card`.
