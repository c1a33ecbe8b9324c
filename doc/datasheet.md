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
| extracted | the delay cell and the bias block drawn and extracted for capacitance, the level restorers and the output buffer on their schematics with estimated wire loads | `signoff run --release signoff/aon_vco.toml`, 2026-12-26 (the sign-off run), and the model bench's block runs within `make records`, 2026-12-26 |
| model | model/aon_vco.va, the phase-domain Verilog-A model, with tables taken from those block runs at the same corner and temperature | `make records`, 2026-12-26 |
| schematic | every block on its schematic | `make noise`, 2026-12-25, before EN and RANGE got their input inverters, which the noise estimate does not involve |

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
alone), and CLK's frequency moves by at most 0.22% with the pins at 0.7 and 0.3 VDD against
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
| tune_lo_min | at most 0.8 MHz | 0.625 MHz | fast, 0 °C | met |
| tune_lo_max | at least 1.25 MHz | 1.256 MHz | slow, 70 °C | met |
| tune_hi_min | at most 8 MHz | 5.86 MHz | tt, 0 °C | met |
| tune_hi_max | at least 12.5 MHz | 12.61 MHz | slow, 70 °C | met |
| current_hi | at most 3 µA (tt) | 2.985 µA | tt | met |
| current_lo | at most 0.6 µA (tt) | 0.307 µA | tt | met |
| current_lo_stretch | at most 0.3 µA (tt, stretch goal) | 0.307 µA | tt | missed, gates nothing |
| startup_hi | at most 20 periods of 100 ns | 1.69 periods | slow | met |
| startup_lo | at most 20 periods of 1 µs | 1.16 periods | slow | met |
| supply_hi | at most 5% | 2.87% | fast, 70 °C | met |
| supply_lo | at most 5% | 3.33% | fast, 0 °C | met |
| duty_hi | 45 to 55% | 49.63% | tt | met |
| duty_hi_mismatch | 45 to 55%, 20 draws at tt | 9 draws without CLK, others 22.3 to 72.4% | tt | not met |
| duty_lo | 45 to 55% | 52.49% | fast | met |
| duty_lo_mismatch | 45 to 55%, 20 draws at tt | 9 draws without CLK, others 9.1 to 59.1% | tt | not met |
| main_typical_hi | 8 to 12.5 MHz (tt) | 9.397 MHz | tt | met |
| main_typical_lo | 0.8 to 1.25 MHz (tt) | 0.994 MHz | tt | met |
| main_swing | at least 90% of VDD | 100.7% | fast | met |
| restorer_start | starts | starts | every corner | met |
| model_agreement | at most 5% | 2.90% | slow | met |
| model_typical_hi | 8 to 12.5 MHz (tt, model) | 9.304 MHz | tt | met |
| model_typical_lo | 0.8 to 1.25 MHz (tt, model) | 0.994 MHz | tt | met |
| pins_cmos | at most 1% | 0.22% | slow | met |
| pins_cmos_disabled | no CLK edge with EN at 0.3 VDD | none | every corner | met |

The two mismatch rows are not met. Under mismatch the level restorers, not the ring, lose the
clock, and the design notes record the attempts (Under mismatch the restorers, not the ring,
lose CLK). Until they are met, a user should expect a duty cycle anywhere between about 9 and
72% on a given die, and some dice without a clock at one end of the span.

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
| tt | 0 | 0.618 to 1.556 | 5.86 to 14.34 | 0.989 / 8.94 |
| tt | 27 | 0.576 to 1.454 | 5.59 to 13.85 | 0.994 / 9.30 |
| tt | 70 | 0.524 to 1.320 | 5.26 to 13.04 | 0.983 / 9.55 |
| slow | 0 | 0.562 to 1.434 | 5.48 to 13.69 | 0.833 / 7.70 |
| slow | 27 | 0.535 to 1.355 | 5.25 to 13.34 | 0.853 / 8.13 |
| slow | 70 | 0.494 to 1.256 | 5.03 to 12.61 | 0.878 / 8.55 |
| fast | 0 | 0.625 to 1.571 | 5.75 to 13.91 | 1.085 / 9.56 |
| fast | 27 | 0.579 to 1.456 | 5.58 to 13.45 | 1.070 / 9.82 |
| fast | 70 | 0.523 to 1.309 | 5.13 to 12.62 | 1.027 / 9.81 |

The spans are the tune rows of the sign-off run (extracted). The column at VCTRL 0.6 V is the
model (`make records`). The untrimmed centre at 0.6 V is a typical figure, and at slow and 0 °C
the high range's centre (7.70 MHz) lies below 8 MHz, so a user who needs the centre of the band
must set VCTRL per die.

## Supply current

![Supply current](datasheet_current.png)

The current follows the tail current, so it follows the tuning curve. The limits hold at tt,
where the sign-off run reads 2.985 µA on the high range and 0.307 µA on the low range (worst of
VCTRL 0.2, 0.6 and 1.0 V, extracted). Over the corners the model gives these figures.

| corner | temperature (°C) | low range, 0.2 V / 0.6 V / highest (µA) | high range, 0.2 V / 0.6 V / highest (µA) |
|---|---|---|---|
| tt | 0 | 0.134 / 0.201 / 0.315 | 1.13 / 1.82 / 2.98 |
| tt | 27 | 0.134 / 0.217 / 0.311 | 1.13 / 1.99 / 3.00 |
| tt | 70 | 0.135 / 0.236 / 0.314 | 1.13 / 2.18 / 3.00 |
| slow | 0 | 0.121 / 0.169 / 0.268 | 1.01 / 1.50 / 2.71 |
| slow | 27 | 0.119 / 0.178 / 0.265 | 1.03 / 1.66 / 2.74 |
| slow | 70 | 0.118 / 0.193 / 0.262 | 1.04 / 1.87 / 2.77 |
| fast | 0 | 0.163 / 0.270 / 0.386 | 1.37 / 2.35 / 3.47 |
| fast | 27 | 0.163 / 0.290 / 0.386 | 1.36 / 2.51 / 3.49 |
| fast | 70 | 0.173 / 0.331 / 0.406 | 1.38 / 2.71 / 3.54 |

At the fast corner the top of the high range draws up to 3.54 µA, and at tt and 70 °C 3.00 µA.
The specification bounds the current at tt and 27 °C only.

### Disabled current

EN low stops the ring and parks the restorers and the buffer, but the bias block and the ring's
tails keep running, so the clock restarts quickly and the disabled current follows VCTRL. The
supply current with EN low, from the model bench's block runs (extracted, `make records`):

| corner | temperature (°C) | low range, VCTRL 0.2 / 0.6 / 1.0 V (µA) | high range, VCTRL 0.2 / 0.6 / 1.0 V (µA) |
|---|---|---|---|
| tt | 0 | 0.064 / 0.088 / 0.125 | 0.431 / 0.725 / 1.23 |
| tt | 27 | 0.063 / 0.092 / 0.124 | 0.434 / 0.797 / 1.25 |
| tt | 70 | 0.063 / 0.099 / 0.125 | 0.437 / 0.896 / 1.27 |
| slow | 0 | 0.064 / 0.083 / 0.125 | 0.428 / 0.652 / 1.23 |
| slow | 27 | 0.063 / 0.088 / 0.125 | 0.432 / 0.725 / 1.25 |
| slow | 70 | 0.063 / 0.095 / 0.125 | 0.437 / 0.832 / 1.27 |
| fast | 0 | 0.064 / 0.094 / 0.125 | 0.434 / 0.801 / 1.24 |
| fast | 27 | 0.064 / 0.098 / 0.125 | 0.436 / 0.869 / 1.25 |
| fast | 70 | 0.070 / 0.110 / 0.131 | 0.445 / 0.956 / 1.27 |

For the lowest standby current, select the low range and set VCTRL to 0.2 V before taking EN
low.

The 100 nA into IREF comes from the user's reference and is not counted in any current above.

## Start-up time

Time to the first of the sustained full-swing CLK edges after EN rises with VCTRL at either end
of the span, and after VDD rises with EN high. The sign-off rows take the worst of the three
cases (1.69 periods of 100 ns and 1.16 periods of 1 us at slow). The cases below are the same
measurement (tools/clockmeas.py) on the sign-off run's waveforms.

| corner | range | EN rising, VCTRL 0.2 V | EN rising, VCTRL 1.0 V | VDD rising |
|---|---|---|---|---|
| tt | high | 0.053 µs | 0.044 µs | 0.109 µs |
| slow | high | 0.081 µs | 0.059 µs | 0.169 µs |
| fast | high | 0.036 µs | 0.033 µs | 0.013 µs |
| tt | low | 0.16 µs | 0.10 µs | 0.12 µs |
| slow | low | 0.30 µs | 0.18 µs | 1.16 µs |
| fast | low | 0.078 µs | 0.058 µs | 0.088 µs |

Because the bias keeps running while EN is low, enabling the clock takes well under a period on
the high range. After power-up the bias lines settle with the supply first, which takes 1.2 µs at
slow on the low range.

## Duty cycle

![Duty cycle](datasheet_duty.png)

At the corners the duty cycle at VDD/2 is 49.6 to 49.8% on the high range and 49.5 to 52.5% on the
low range, the end of the span farther from 50% (sign-off run, extracted). The 20 fixed-seed
mismatch draws at tt spread much wider, and 9 draws on each range give
no CLK edge at one end of the span (the specification summary above).

## Frequency against supply

![Frequency against supply](datasheet_supply.png)

At VCTRL 0.6 V the frequency moves by at most 2.87% on the high range and 3.33% on the low range
over 1.62 to 1.98 V (peak to peak, fast corner, sign-off run, extracted). The model's
curves between the three supplies are its quadratic fit through them.

| corner | temperature (°C) | high range (%) | low range (%) |
|---|---|---|---|
| tt | 0 | 2.11 | 2.31 |
| tt | 70 | 2.16 | 2.42 |
| slow | 0 | 1.08 | 0.81 |
| slow | 70 | 1.03 | 1.14 |
| fast | 0 | 2.43 | 3.33 |
| fast | 70 | 2.87 | 3.30 |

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
| tt | 0 | 8.940 / 9.081 | 0.9890 / 0.9901 | 1.55 |
| tt | 27 | 9.304 / 9.398 | 0.9943 / 0.9938 | 1.00 |
| tt | 70 | 9.546 / 9.587 | 0.9839 / 0.9817 | 0.43 |
| slow | 0 | 7.703 / 7.933 | 0.8337 / 0.8385 | 2.90 |
| slow | 27 | 8.136 / 8.268 | 0.8535 / 0.8559 | 1.59 |
| slow | 70 | 8.546 / 8.627 | 0.8790 / 0.8775 | 0.94 |
| fast | 0 | 9.560 / 9.642 | 1.0856 / 1.0855 | 0.85 |
| fast | 27 | 9.813 / 9.863 | 1.0702 / 1.0690 | 0.51 |
| fast | 70 | 9.810 / 9.822 | 1.0268 / 1.0246 | 0.22 |

The specification allows 5%. The sign-off run holds the rows at tt, slow and fast, and `make
records` ran the same bench at every temperature above. The model does not model mismatch, the
duty cycle (it gives 50%) or noise.

To use it, compile it with `openvaf model/aon_vco.va`, load the result with `pre_osdi
aon_vco.osdi` in a .control block ahead of the netlist, include a card from the model bench, and
instantiate it as `N1 VDD VSS IREF VCTRL EN RANGE CLK aon_vco_card`.
