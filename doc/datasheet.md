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
| extracted | the delay cell and the bias block drawn and extracted for capacitance, the level restorers and the output buffer on their schematics with estimated wire loads | `signoff run signoff/aon_vco.toml`, 2026-12-25 (the sign-off run), and the model bench's block runs within `make records`, 2026-12-25 |
| model | model/aon_vco.va, the phase-domain Verilog-A model, with tables taken from those block runs at the same corner and temperature | `make records`, 2026-12-25 |
| schematic | every block on its schematic | `make noise`, 2026-12-25 |

The corners are those of the sign-off: tt (1.8 V, 27 °C), slow (ss devices, R and C high,
1.62 V, 0 °C) and fast (ff devices, R and C low, 1.98 V, 70 °C). Tables that give a
temperature ran that corner's devices and supply at 0, 27 and 70 °C.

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
alone), and CLK's frequency moves by at most PINSHIFT% with the pins at 0.7 and 0.3 VDD against
the rails (row pins_cmos, PINRUN).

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
| tune_lo_min | at most 0.8 MHz | 0.534 MHz | tt, 0 °C | met |
| tune_lo_max | at least 1.25 MHz | 1.256 MHz | slow, 70 °C | met |
| tune_hi_min | at most 8 MHz | 5.27 MHz | tt, 0 °C | met |
| tune_hi_max | at least 12.5 MHz | 12.59 MHz | fast, 70 °C | met |
| current_hi | at most 3 µA (tt) | 2.983 µA | tt | met |
| current_lo | at most 0.6 µA (tt) | 0.310 µA | tt | met |
| current_lo_stretch | at most 0.3 µA (tt, stretch goal) | 0.310 µA | tt | missed, gates nothing |
| startup_hi | at most 20 periods of 100 ns | 14.1 periods | slow | met |
| startup_lo | at most 20 periods of 1 µs | 1.29 periods | slow | met |
| supply_hi | at most 5% | 2.81% | fast, 70 °C | met |
| supply_lo | at most 5% | 3.27% | fast, 70 °C | met |
| duty_hi | 45 to 55% | 50.55% | fast | met |
| duty_hi_mismatch | 45 to 55%, 20 draws at tt | 9 draws without CLK, others 15.3 to 84.9% | tt | not met |
| duty_lo | 45 to 55% | 53.56% | fast | met |
| duty_lo_mismatch | 45 to 55%, 20 draws at tt | 11 draws without CLK, others 25.9 to 91.5% | tt | not met |
| main_typical_hi | 8 to 12.5 MHz (tt) | 9.364 MHz | tt | met |
| main_typical_lo | 0.8 to 1.25 MHz (tt) | 0.990 MHz | tt | met |
| main_swing | at least 90% of VDD | 100.7% | fast | met |
| restorer_start | starts | starts | every corner | met |
| model_agreement | at most 5% | 1.27% | slow | met |
| model_typical_hi | 8 to 12.5 MHz (tt, model) | 9.320 MHz | tt | met |
| model_typical_lo | 0.8 to 1.25 MHz (tt, model) | 0.994 MHz | tt | met |

The two mismatch rows are not met. Under mismatch the level restorers, not the ring, lose the
clock, and the design notes record the attempts (Under mismatch the restorers, not the ring,
lose CLK). Until they are met, a user should expect a duty cycle anywhere between about 15 and
90% on a given die, and some dice without a clock at one end of the span.

## Tuning

![Tuning curves](datasheet_tuning.png)

The tuning curve is S-shaped. It is nearly flat below VCTRL 0.4 V, where the fixed share of the
converter sets the tails, steep from 0.4 to 0.8 V, and flat again above 0.8 V where the
converter's pairs have all switched. The steepest gain is
29 to 40 MHz/V on the high range and 3.0 to 4.0 MHz/V on the low range (model, `make records`).
Both ranges cover their band at every corner and temperature. The margin is smallest at the top of
both ranges at 70 °C.

| corner | temperature (°C) | low range (MHz) | high range (MHz) | at VCTRL 0.6 V, low / high (MHz) |
|---|---|---|---|---|
| tt | 0 | 0.534 to 1.555 | 5.27 to 14.34 | 0.989 / 8.97 |
| tt | 27 | 0.489 to 1.452 | 5.01 to 13.85 | 0.994 / 9.32 |
| tt | 70 | 0.441 to 1.319 | 4.65 to 13.02 | 0.983 / 9.54 |
| slow | 0 | 0.501 to 1.434 | 4.99 to 13.69 | 0.835 / 7.73 |
| slow | 27 | 0.470 to 1.355 | 4.78 to 13.34 | 0.854 / 8.12 |
| slow | 70 | 0.429 to 1.256 | 4.47 to 12.60 | 0.878 / 8.56 |
| fast | 0 | 0.521 to 1.565 | 5.16 to 13.89 | 1.084 / 9.55 |
| fast | 27 | 0.475 to 1.451 | 4.90 to 13.43 | 1.069 / 9.80 |
| fast | 70 | 0.429 to 1.306 | 4.52 to 12.59 | 1.026 / 9.79 |

The spans are the tune rows of the sign-off run (extracted). The column at VCTRL 0.6 V is the
model (`make records`). The untrimmed centre at 0.6 V is a typical figure, and at slow and 0 °C
the high range's centre (7.73 MHz) lies below 8 MHz, so a user who needs the centre of the band
must set VCTRL per die.

## Supply current

![Supply current](datasheet_current.png)

The current follows the tail current, so it follows the tuning curve. The limits hold at tt,
where the sign-off run reads 2.983 µA on the high range and 0.310 µA on the low range (worst of
VCTRL 0.2, 0.6 and 1.0 V, extracted). Over the corners the model gives these figures.

| corner | temperature (°C) | low range, 0.2 V / 0.6 V / highest (µA) | high range, 0.2 V / 0.6 V / highest (µA) |
|---|---|---|---|
| tt | 0 | 0.128 / 0.203 / 0.312 | 1.10 / 1.83 / 2.98 |
| tt | 27 | 0.129 / 0.219 / 0.311 | 1.07 / 1.98 / 2.99 |
| tt | 70 | 0.124 / 0.231 / 0.314 | 1.06 / 2.17 / 3.01 |
| slow | 0 | 0.116 / 0.166 / 0.266 | 0.98 / 1.51 / 2.72 |
| slow | 27 | 0.115 / 0.179 / 0.262 | 0.98 / 1.65 / 2.74 |
| slow | 70 | 0.114 / 0.190 / 0.261 | 0.97 / 1.87 / 2.77 |
| fast | 0 | 0.153 / 0.266 / 0.395 | 1.27 / 2.34 / 3.47 |
| fast | 27 | 0.152 / 0.288 / 0.390 | 1.28 / 2.52 / 3.48 |
| fast | 70 | 0.161 / 0.320 / 0.399 | 1.29 / 2.72 / 3.54 |

At the fast corner the top of the high range draws up to 3.54 µA, and at tt and 70 °C 3.01 µA.
The specification bounds the current at tt and 27 °C only.

### Disabled current

EN low stops the ring and parks the restorers and the buffer, but the bias block and the ring's
tails keep running, so the clock restarts quickly and the disabled current follows VCTRL. The
supply current with EN low, from the model bench's block runs (extracted, `make records`):

| corner | temperature (°C) | low range, VCTRL 0.2 / 0.6 / 1.0 V (µA) | high range, VCTRL 0.2 / 0.6 / 1.0 V (µA) |
|---|---|---|---|
| tt | 0 | 0.064 / 0.088 / 0.125 | 0.431 / 0.725 / 1.23 |
| tt | 27 | 0.063 / 0.092 / 0.124 | 0.434 / 0.798 / 1.25 |
| tt | 70 | 0.063 / 0.099 / 0.125 | 0.437 / 0.896 / 1.27 |
| slow | 0 | 0.064 / 0.083 / 0.125 | 0.428 / 0.653 / 1.23 |
| slow | 27 | 0.063 / 0.088 / 0.125 | 0.432 / 0.725 / 1.25 |
| slow | 70 | 0.063 / 0.095 / 0.125 | 0.437 / 0.833 / 1.27 |
| fast | 0 | 0.064 / 0.094 / 0.125 | 0.434 / 0.801 / 1.24 |
| fast | 27 | 0.064 / 0.098 / 0.125 | 0.436 / 0.870 / 1.25 |
| fast | 70 | 0.070 / 0.110 / 0.131 | 0.445 / 0.957 / 1.27 |

For the lowest standby current, select the low range and set VCTRL to 0.2 V before taking EN
low.

The 100 nA into IREF comes from the user's reference and is not counted in any current above.

## Start-up time

Time to the first of the sustained full-swing CLK edges after EN rises with VCTRL at either end
of the span, and after VDD rises with EN high. The sign-off rows take the worst of the three
cases (14.1 periods of 100 ns and 1.29 periods of 1 us at slow). The cases below are the same
measurement (tools/clockmeas.py) on the sign-off run's waveforms.

| corner | range | EN rising, VCTRL 0.2 V | EN rising, VCTRL 1.0 V | VDD rising |
|---|---|---|---|---|
| tt | high | 0.026 µs | 0.017 µs | 0.69 µs |
| slow | high | 0.043 µs | 0.030 µs | 1.41 µs |
| fast | high | 0.014 µs | 0.010 µs | 0.037 µs |
| tt | low | 0.12 µs | 0.078 µs | 0.19 µs |
| slow | low | 0.24 µs | 1.29 µs | 0.41 µs |
| fast | low | 0.051 µs | 0.029 µs | 0.11 µs |

Because the bias keeps running while EN is low, enabling the clock takes well under a period on
the high range. After power-up the bias lines settle with the supply first, which takes 1.4 µs at
slow.

## Duty cycle

![Duty cycle](datasheet_duty.png)

At the corners the duty cycle at VDD/2 is 49.4 to 50.6% on the high range and 49.4 to 53.6% on the
low range, the end of the span farther from 50% (sign-off run, extracted). The 20 fixed-seed
mismatch draws at tt spread much wider, and 9 draws on the high range and 11 on the low range give
no CLK edge at one end of the span (the specification summary above).

## Frequency against supply

![Frequency against supply](datasheet_supply.png)

At VCTRL 0.6 V the frequency moves by at most 2.81% on the high range and 3.27% on the low range
over 1.62 to 1.98 V (peak to peak, fast corner at 70 °C, sign-off run, extracted). The model's
curves between the three supplies are its quadratic fit through them.

| corner | temperature (°C) | high range (%) | low range (%) |
|---|---|---|---|
| tt | 0 | 1.74 | 2.11 |
| tt | 70 | 2.09 | 2.33 |
| slow | 0 | 0.63 | 0.22 |
| slow | 70 | 0.89 | 0.90 |
| fast | 0 | 2.31 | 3.22 |
| fast | 70 | 2.81 | 3.27 |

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
and the reference. The tail and bias noise modulates the frequency and is likely to dominate close
to the carrier, so the figures are optimistic there. doc/records/noise.csv holds every term.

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
| tt | 0 | 8.967 / 9.005 | 0.9892 / 0.9850 | 0.43 |
| tt | 27 | 9.320 / 9.364 | 0.9936 / 0.9898 | 0.47 |
| tt | 70 | 9.544 / 9.595 | 0.9829 / 0.9792 | 0.53 |
| slow | 0 | 7.732 / 7.831 | 0.8348 / 0.8323 | 1.27 |
| slow | 27 | 8.121 / 8.221 | 0.8539 / 0.8510 | 1.22 |
| slow | 70 | 8.561 / 8.641 | 0.8785 / 0.8752 | 0.93 |
| fast | 0 | 9.550 / 9.570 | 1.0839 / 1.0801 | 0.36 |
| fast | 27 | 9.798 / 9.826 | 1.0683 / 1.0641 | 0.40 |
| fast | 70 | 9.793 / 9.815 | 1.0259 / 1.0222 | 0.36 |

The specification allows 5%. The sign-off run holds the rows at tt, slow and fast, and `make
records` ran the same bench at every temperature above. The model does not model mismatch, the
duty cycle (it gives 50%) or noise.

To use it, compile it with `openvaf model/aon_vco.va`, load the result with `pre_osdi
aon_vco.osdi` in a .control block ahead of the netlist, include a card from the model bench, and
instantiate it as `N1 VDD VSS IREF VCTRL EN RANGE CLK aon_vco_card`.
