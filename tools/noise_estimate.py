#!/usr/bin/env python3
"""Phase noise and jitter of the ring, estimated from .noise of one delay cell at its balanced
point and from a short transient of the whole IP. ngspice has no periodic noise analysis, so
every figure here is an estimate, not a simulation of the oscillator's noise."""
import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys
import time as clock_time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tools import clockmeas, corner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Two stages, each output pair crossing twice a period: four transitions a period, each set by
# different devices or a different window of the same devices, so their variances add.
TRANSITIONS_PER_PERIOD = 4

# The white band ends about a decade under the range's frequencies. The noise bench holds the
# outputs, so the cell's output pole does not shape the band.
RANGES = {
    "high": {"level": 1, "band": (1e5, 1e6), "offsets": (1e4, 1e5)},
    "low": {"level": 0, "band": (1e4, 1e5), "offsets": (1e3, 1e4)},
}
CELL_BLOCKS = ("bias_mirror", "delay_cell")
RING_BLOCKS = ("bias_mirror", "delay_cell", "level_restorer", "output_buffer", "vco_ring", "aon_vco")

# a band is white if it stays within this ratio, and starts this far above the 1/f corner
FLATNESS = 1.1
CORNER_MARGIN = 10
# held-resistor copy against the shorted copy, and ring tail against the noise bench's tail
CROSS_CHECK = 0.02
TAIL_AGREEMENT = 0.05
SETTLE = 0.01


class NoiseError(Exception):
    pass


# arithmetic

def transition_sigma(s_white, t_transition, i_tail):
    """Time jitter of one transition: white current noise (single-sided A^2/Hz) integrated over
    the transition, over the slew that the tail current gives."""
    return math.sqrt(s_white * t_transition / 2) / i_tail


def period_sigma(sigma_transition, transitions=TRANSITIONS_PER_PERIOD):
    return math.sqrt(transitions) * sigma_transition


def phase_noise(f0, sigma_period, offset):
    """Single-sideband phase noise in 1/Hz in the 1/f^2 region."""
    return f0 ** 3 * sigma_period ** 2 / offset ** 2


def dbc(value):
    return 10 * math.log10(value)


def flicker_note(offset, knee):
    """Where an offset stands against the 1/f corner of S_i. Under the corner the white-noise
    figure reads low. Above it flicker can still add up to the corner over the offset, which is
    10% a decade above."""
    if offset < knee:
        return "under 1/f corner"
    if offset < 10 * knee:
        return "within a decade of 1/f corner"
    return "white"


# spectra

def read_spectrum(path):
    """frequency and onoise_spectrum (V/sqrt(Hz)) of a wrdata file of a .noise run."""
    try:
        columns = clockmeas.load(path, scale="frequency")
    except clockmeas.MeasureError as error:
        raise NoiseError(str(error)) from None
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no column onoise_spectrum")
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if len(frequency) < 10:
        raise NoiseError(f"{path}: {len(frequency)} frequencies, at least 10 needed")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError(f"{path}: a frequency or density is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return frequency, density


def white_level(frequency, density, band):
    """Mean of a power density over the band, which must be flat."""
    low, high = band
    inside = density[(frequency >= low) & (frequency <= high)]
    if len(inside) < 5:
        raise NoiseError(f"{len(inside)} points between {low:.3g} and {high:.3g} Hz, at least 5 needed")
    if inside.max() > FLATNESS * inside.min():
        raise NoiseError(f"the band {low:.3g} to {high:.3g} Hz is not flat (max/min {inside.max() / inside.min():.3f})")
    return float(inside.mean())


def flicker_corner(frequency, density, white, below):
    """Highest frequency under `below` at which the density falls through twice the white level,
    interpolated on log scales. For S = W (1 + fc/f) this is fc."""
    target = 2 * white
    index = np.nonzero((density[:-1] >= target) & (density[1:] < target) & (frequency[1:] <= below))[0]
    if len(index) == 0:
        raise NoiseError(f"the density never falls through twice its white level below {below:.3g} Hz")
    k = index[-1]
    x = np.log(frequency[k:k + 2])
    y = np.log(density[k:k + 2])
    return float(np.exp(x[0] + (math.log(target) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


# waveforms

def transition_time(time, value, start, stop, low=0.1, high=0.9):
    """Mean 10 to 90% time of the rising and falling edges of a differential output, between its
    lowest and highest value in the window."""
    inside = (time >= start) & (time <= stop)
    bottom, top = value[inside].min(), value[inside].max()
    if top - bottom <= 0:
        raise NoiseError("the output does not move in the window")
    level_low = bottom + low * (top - bottom)
    level_high = bottom + high * (top - bottom)
    durations = []
    for rising in (True, False):
        first = clockmeas.crossings(time, value, level_low if rising else level_high, rising)
        last = clockmeas.crossings(time, value, level_high if rising else level_low, rising)
        first = first[(first >= start) & (first <= stop)]
        for moment in last[(last >= start) & (last <= stop)]:
            earlier = first[first < moment]
            if len(earlier):
                durations.append(moment - earlier[-1])
    if len(durations) < 4:
        raise NoiseError(f"{len(durations)} whole transitions in the window, at least 4 needed")
    return float(np.mean(durations))


def periods_average(time, value, edges):
    """Average over whole periods, from the first to the last edge."""
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    values = np.concatenate([[np.interp(edges[0], time, value)], value[inside], [np.interp(edges[-1], time, value)]])
    return float(np.trapezoid(values, points) / (edges[-1] - edges[0]))


# logs

def check_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    errors = [line for line in text.split("\n") if "error" in line.lower()]
    if errors:
        raise NoiseError(f"{path}: {errors[0].strip()}")
    return text


def read_log(path, prefix):
    """key=value figures of the line that starts with prefix; any ngspice error fails."""
    text = check_log(path)
    for line in text.split("\n"):
        if line.startswith(prefix + " "):
            figures = {}
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                try:
                    figures[key] = float(value)
                except ValueError:
                    raise NoiseError(f"{path}: unreadable figure '{word}'") from None
            return figures
    raise NoiseError(f"{path}: no line starting with '{prefix}'")


# runs

def compose(kind, corner_name, range_name):
    blocks = CELL_BLOCKS if kind == "cell" else RING_BLOCKS
    body = (ROOT / "bench" / f"noise_{kind}.sp").read_text().split("\n", 1)[1]
    lines = [f"* noise_{kind} at {corner_name}, {range_name} range", corner.header(corner_name).rstrip("\n")]
    lines.append(f".param high_range={RANGES[range_name]['level']}")
    lines += [f".include {ROOT / 'circuit' / block}.spice" for block in blocks]
    return "\n".join(lines) + "\n" + body


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "run.sp").write_text(deck)
    with (folder / "run.log").open("w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise NoiseError(f"ngspice exited with {status} in {folder}")
    check_log(folder / "run.log")


def measure_cell(folder, band):
    figures = read_log(folder / "run.log", "noise_cell")
    for key in ("tail", "common", "offset_r", "sense_ohms", "hold_ohms"):
        if key not in figures:
            raise NoiseError(f"{folder / 'run.log'}: no figure {key}")
    if abs(figures["offset_r"]) > 1e-3:
        raise NoiseError(f"{folder}: the held copy is {figures['offset_r']:.3g} V off balance")

    frequency, short = read_spectrum(folder / "noise_short.txt")
    held_frequency, held = read_spectrum(folder / "noise_resistor.txt")
    if len(held_frequency) != len(frequency) or np.any(held_frequency != frequency):
        raise NoiseError(f"{folder}: the two noise runs have different frequencies")
    s_current = (short / figures["sense_ohms"]) ** 2
    # The resistor across the outputs sees half the difference current.
    s_held = 4 * (held / figures["hold_ohms"]) ** 2

    white = white_level(frequency, s_current, band)
    held_white = white_level(frequency, s_held, band)
    if abs(held_white / white - 1) > CROSS_CHECK:
        raise NoiseError(f"{folder}: held-resistor copy gives {held_white:.4g} A^2/Hz against {white:.4g}")
    knee = flicker_corner(frequency, s_current, white, band[0])
    if knee * CORNER_MARGIN > band[0]:
        raise NoiseError(f"{folder}: 1/f corner {knee:.3g} Hz is not a decade below the white band")
    return {"s_white": white, "flicker_corner": knee, "cell_tail": figures["tail"], "cell_common": figures["common"]}


def measure_ring(folder):
    wave = clockmeas.load(folder / "noise_ring.txt")
    for name in ("stage_a", "stage_b", "common_b", "tail_a", "tail_b"):
        if name not in wave:
            raise NoiseError(f"{folder / 'noise_ring.txt'}: no column {name}")
    time = wave["time"]
    start, stop = time[0], time[-1]
    edges = clockmeas.rising_edges(time, wave["stage_b"], 0.0, start, stop, least=10)
    middle = edges[len(edges) // 2]
    first = clockmeas.frequency(time, wave["stage_b"], 0.0, start, middle)
    second = clockmeas.frequency(time, wave["stage_b"], 0.0, middle, stop)
    if abs(second / first - 1) > SETTLE:
        raise NoiseError(f"{folder}: the ring is still settling ({first:.5g} then {second:.5g} Hz)")
    transitions = [transition_time(time, wave[stage], edges[0], edges[-1]) for stage in ("stage_a", "stage_b")]
    tails = [periods_average(time, wave[stage], edges) for stage in ("tail_a", "tail_b")]
    return {
        "f0": (len(edges) - 1) / (edges[-1] - edges[0]),
        "t_transition": float(np.mean(transitions)),
        "i_tail": float(np.mean(tails)),
        "ring_common": periods_average(time, wave["common_b"], edges),
    }


def estimate(corner_name, range_name, cell, ring):
    settings = RANGES[range_name]
    if abs(cell["cell_tail"] / ring["i_tail"] - 1) > TAIL_AGREEMENT:
        raise NoiseError(f"{corner_name} {range_name}: noise bench tail {cell['cell_tail']:.4g} A against {ring['i_tail']:.4g} A in the ring")
    sigma_t = transition_sigma(cell["s_white"], ring["t_transition"], ring["i_tail"])
    sigma_period = period_sigma(sigma_t)
    row = {"corner": corner_name, "range": range_name, **ring, **cell, "band": settings["band"],
           "sigma_transition": sigma_t, "sigma_period": sigma_period, "phase_noise": []}
    for offset in settings["offsets"]:
        level = dbc(phase_noise(ring["f0"], sigma_period, offset))
        row["phase_noise"].append((offset, level, flicker_note(offset, cell["flicker_corner"])))
    return row


# report

def corner_definitions(names):
    parts = []
    for name in names:
        process, vdd, temp, res, cap = corner.CORNERS[name]
        parts.append(f"{name} = {process} {vdd} V {temp} C R {res} C {cap}")
    return "; ".join(parts)


def table(rows):
    lines = [f"{'corner':7}{'range':6}{'f0 MHz':>9}{'tail nA':>9}{'t_tr ns':>9}{'S_i A2/Hz':>11}{'1/f Hz':>9}"
             f"{'sig_t ps':>10}{'sig_T ps':>10}   phase noise dBc/Hz at offset"]
    for row in rows:
        marks = []
        for offset, level, note in row["phase_noise"]:
            flag = "" if note == "white" else f" ({note})"
            marks.append(f"{offset / 1e3:g} kHz {level:.1f}{flag}")
        lines.append(f"{row['corner']:7}{row['range']:6}{row['f0'] / 1e6:9.4g}{row['i_tail'] * 1e9:9.1f}"
                     f"{row['t_transition'] * 1e9:9.2f}{row['s_white']:11.3e}{row['flicker_corner']:9.0f}"
                     f"{row['sigma_transition'] * 1e12:10.1f}{row['sigma_period'] * 1e12:10.1f}   " + ", ".join(marks))
    return "\n".join(lines)


def write_record(path, rows, corner_names):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# Generated by `make noise` (tools/noise_estimate.py). Estimates from .noise of one delay cell at its "
        "balanced point on schematic netlists, not a periodic noise simulation. Corners: "
        + corner_definitions(corner_names) + ".",
        f"# VCTRL 0.6 V. S_i is the white density of the difference of the noise currents into OUTP and OUTN "
        f"(outputs held). sigma_period^2 = {TRANSITIONS_PER_PERIOD} sigma_t^2. Phase noise from the white part only, "
        "so it reads low at offsets under or near the 1/f corner of S_i (note columns).",
        "corner,range,f0_MHz,tail_nA,cell_tail_nA,common_mode_cell_V,common_mode_ring_V,t_transition_ns,"
        "s_white_A2_per_Hz,white_band_low_Hz,white_band_high_Hz,flicker_corner_Hz,sigma_transition_ps,"
        "sigma_period_ps,offset_1_Hz,phase_noise_1_dBc_Hz,note_1,offset_2_Hz,phase_noise_2_dBc_Hz,note_2",
    ]
    for row in rows:
        lines.append(",".join([
            row["corner"], row["range"], f"{row['f0'] / 1e6:.4f}", f"{row['i_tail'] * 1e9:.1f}",
            f"{row['cell_tail'] * 1e9:.1f}", f"{row['cell_common']:.4f}", f"{row['ring_common']:.4f}",
            f"{row['t_transition'] * 1e9:.2f}", f"{row['s_white']:.4e}", f"{row['band'][0]:g}", f"{row['band'][1]:g}",
            f"{row['flicker_corner']:.0f}", f"{row['sigma_transition'] * 1e12:.1f}", f"{row['sigma_period'] * 1e12:.1f}",
        ] + [f"{offset:g},{level:.1f},{note}" for offset, level, note in row["phase_noise"]]))
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt slow fast")
    parser.add_argument("--ranges", default="high low")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise"))
    parser.add_argument("--record", default=str(ROOT / "doc" / "records" / "noise.csv"))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    options = parser.parse_args()
    corners, ranges = options.corners.split(), options.ranges.split()
    for name in corners:
        if name not in corner.CORNERS:
            parser.error(f"unknown corner {name}")
    for name in ranges:
        if name not in RANGES:
            parser.error(f"unknown range {name}")

    began = clock_time.monotonic()
    out = pathlib.Path(options.out)
    cases = [(name, band) for name in corners for band in ranges]
    # rings first, because they take most of the time
    jobs = {(kind, name, band): out / f"{name}_{band}_{kind}" for kind in ("ring", "cell") for name, band in cases}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run, folder, compose(*key)): key for key, folder in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except NoiseError as error:
                failures.append(str(error))

    rows = []
    if not failures:
        for name, band in cases:
            try:
                cell = measure_cell(jobs[("cell", name, band)], RANGES[band]["band"])
                ring = measure_ring(jobs[("ring", name, band)])
                rows.append(estimate(name, band, cell, ring))
            except (NoiseError, clockmeas.MeasureError) as error:
                failures.append(f"{name} {band}: {error}")
    if failures:
        for failure in failures:
            print(f"noise: {failure}", file=sys.stderr)
        return 1

    print("Estimate from .noise of one delay cell at its balanced point, schematic, VCTRL 0.6 V")
    print(table(rows))
    write_record(pathlib.Path(options.record), rows, corners)
    print(f"written {options.record}; {len(jobs)} ngspice runs in {clock_time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
