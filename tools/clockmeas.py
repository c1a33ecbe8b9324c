#!/usr/bin/env python3
"""Clock measurements on waveforms that the benches write with ngspice's wrdata."""
import argparse
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


# waveform files

def load(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: first line is not a header starting with '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value in '{line.strip()}'") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


# edges

def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def rising_edges(time, value, level, start, stop, least=3):
    edges = window(crossings(time, value, level, True), start, stop)
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} rising edges between {start:.4g} s and {stop:.4g} s, at least {least} needed")
    return edges


def frequency(time, value, level, start, stop, least=3):
    """Frequency from whole periods between the first and last rising edge of the window."""
    edges = rising_edges(time, value, level, start, stop, least)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start, stop, least=3):
    """High time over whole periods, as a fraction."""
    edges = rising_edges(time, value, level, start, stop, least)
    falls = crossings(time, value, level, False)
    high = 0.0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period starting at {begin:.4g} s")
        high += inside[0] - begin
    return high / (edges[-1] - edges[0])


def swing(time, value, level, start, stop, least=3):
    """Lowest high level less highest low level over whole periods."""
    edges = rising_edges(time, value, level, start, stop, least)
    highs, lows = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = value[(time >= begin) & (time <= end)]
        highs.append(inside.max())
        lows.append(inside.min())
    return min(highs) - max(lows)


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def full_swing_rises(time, value, low, high):
    """Times at which value passes high, having last been below low."""
    times, armed = [], False
    ups = crossings(time, value, high, True)
    downs = crossings(time, value, low, False)
    events = sorted([(moment, "down") for moment in downs] + [(moment, "up") for moment in ups])
    if value[0] < low:
        armed = True
    for moment, kind in events:
        if kind == "down":
            armed = True
        elif armed:
            times.append(moment)
            armed = False
    return np.array(times)


def startup(time, value, vdd, origin, least=8):
    """Time from origin to the first rise of a full-swing train that lasts to the end of the run."""
    rises = full_swing_rises(time, value, 0.1 * vdd, 0.9 * vdd)
    rises = rises[rises >= origin]
    if len(rises) < least:
        raise MeasureError(f"{len(rises)} full-swing rises after {origin:.4g} s, at least {least} needed")
    final = float(np.median(np.diff(rises[-5:])))
    if time[-1] - rises[-1] > 1.5 * final:
        raise MeasureError(f"the clock stops {time[-1] - rises[-1]:.4g} s before the end of the run")
    first = len(rises) - 1
    while first > 0 and rises[first] - rises[first - 1] <= 1.5 * final:
        first -= 1
    if len(rises) - first < least:
        raise MeasureError(f"the last train has {len(rises) - first} rises, at least {least} needed")
    return rises[first] - origin


def check_gaps(time, value, level, start, stop, longest):
    """Fail if any interval between rising edges exceeds longest, or the clock stops early."""
    edges = rising_edges(time, value, level, start, stop)
    gaps = np.diff(np.concatenate([[start], edges, [stop]]))
    if gaps.max() > longest:
        where = edges[min(int(np.argmax(gaps)), len(edges) - 1)]
        raise MeasureError(f"a gap of {gaps.max():.4g} s near {where:.4g} s, longer than {longest:.4g} s")


def farthest(values, target):
    """The value farthest from target; the first one on a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


# benches

def clock(folder, name):
    columns = load(pathlib.Path(folder) / name)
    if "v(clk)" not in columns:
        raise MeasureError(f"{name}: no column v(clk)")
    return columns


def bench_tune(folder, settle, hold, top, stop, vdd):
    """Frequencies of the two holds, VCTRL low over [settle, hold] and high over [top, stop].
    Each window starts late in its hold, because the frequency runs high after EN and after a
    step while the bias lines and the restorers settle. A gap longer than 1.5 of the
    slower hold's period anywhere from settle to stop voids the run."""
    wave = clock(folder, "tune.txt")
    time, value = wave["time"], wave["v(clk)"]
    level = vdd / 2
    ends = (frequency(time, value, level, settle, hold), frequency(time, value, level, top, stop))
    check_gaps(time, value, level, settle, stop, 1.5 / min(ends))
    return {"fmin_mhz": min(ends) / 1e6, "fmax_mhz": max(ends) / 1e6}


def bench_current(folder, settle, vdd):
    result = {}
    for band in ("hi", "lo"):
        worst = []
        for control in ("0.2", "0.6", "1.0"):
            wave = clock(folder, f"current_{band}_{control}.txt")
            if "i(vdd)" not in wave:
                raise MeasureError(f"current_{band}_{control}.txt: no column i(vdd)")
            time = wave["time"]
            # one whole period is enough for an average in steady state
            edges = rising_edges(time, wave["v(clk)"], vdd / 2, settle[band], time[-1], least=2)
            worst.append(-average(time, wave["i(vdd)"], edges[0], edges[-1]) * 1e6)
        result[f"{band}_ua"] = max(worst)
    return result


def bench_startup(folder, nominal, origins, vdd):
    times = []
    for case, origin in origins.items():
        wave = clock(folder, f"startup_{case}.txt")
        times.append(startup(wave["time"], wave["v(clk)"], vdd, origin) / nominal)
    return {"periods": max(times)}


def bench_pins(folder, settle, enable, vdd):
    """CLK frequency with EN and RANGE at the CMOS input levels against the rail-driven case, the
    larger shift of the two ranges in percent, and the CLK edges while EN sits at its low level."""
    shifts, idle = [], 0
    for band in ("hi", "lo"):
        rates = {}
        for drive in ("rail", "cmos"):
            wave = clock(folder, f"pins_{drive}_{band}.txt")
            time, value = wave["time"], wave["v(clk)"]
            rates[drive] = frequency(time, value, vdd / 2, settle[band], time[-1])
            idle += len(window(crossings(time, value, vdd / 2, True), 0, enable[band]))
        shifts.append(abs(rates["cmos"] / rates["rail"] - 1) * 100)
    return {"shift_pct": max(shifts), "idle_edges": idle}


def bench_supply(folder, settle):
    rates = {}
    for supply in ("1.62", "1.8", "1.98"):
        wave = clock(folder, f"supply_{supply}.txt")
        rates[supply] = frequency(wave["time"], wave["v(clk)"], float(supply) / 2, settle, wave["time"][-1])
    return {"shift_pct": (max(rates.values()) - min(rates.values())) / rates["1.8"] * 100}


def bench_duty(folder, settle, vdd):
    values = []
    for control in ("0.2", "1.0"):
        wave = clock(folder, f"duty_{control}.txt")
        values.append(duty(wave["time"], wave["v(clk)"], vdd / 2, settle, wave["time"][-1]) * 100)
    return {"pct": farthest(values, 50)}


def bench_main(folder, settle, vdd):
    result, swings = {}, []
    for band in ("hi", "lo"):
        wave = clock(folder, f"main_{band}.txt")
        time, value = wave["time"], wave["v(clk)"]
        result[f"f_{band}_mhz"] = frequency(time, value, vdd / 2, settle[band], time[-1]) / 1e6
        swings.append(swing(time, value, vdd / 2, settle[band], time[-1]) / vdd * 100)
    result["swing_pct"] = min(swings)
    return result


def started(time, value, vdd, release, deadline):
    """1 if value swings from below 10% to above 90% of vdd and back between release and deadline."""
    lows = crossings(time, value, 0.1 * vdd, False)
    highs = full_swing_rises(time, value, 0.1 * vdd, 0.9 * vdd)
    highs = highs[(highs >= release) & (highs <= deadline)]
    if len(highs) == 0:
        return 0
    later = lows[(lows > highs[0]) & (lows <= deadline)]
    return int(len(later) > 0)


def bench_restorer(folder, release, vdd):
    """Whether CKP swings rail to rail within three ring periods of EN, and the restorers'
    and the shorted core's currents over the last ten ring periods."""
    wave = load(pathlib.Path(folder) / "restorer.txt")
    for column in ("v(ckp)", "v(bp)", "v(bn)", "i(vrestorer)", "i(vcore)"):
        if column not in wave:
            raise MeasureError(f"restorer.txt: no column {column}")
    time = wave["time"]
    edges = rising_edges(time, wave["v(bp)"] - wave["v(bn)"], 0.0, release, time[-1], least=14)
    start, stop = edges[-11], edges[-1]
    period = (stop - start) / 10
    return {"started": started(time, wave["v(ckp)"], vdd, release, release + 3 * period),
            "current_ua": -average(time, wave["i(vrestorer)"], start, stop) * 1e6,
            "core_ua": -average(time, wave["i(vcore)"], start, stop) * 1e6,
            "ring_mhz": 1 / period / 1e6}


def ring_point(path, start):
    """Frequency, swing of BP, differential duty and supply current of one ring-alone run,
    over whole periods of BP - BN from start to the end."""
    wave = load(path)
    for column in ("v(bp)", "v(bn)", "i(vdd)"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    time = wave["time"]
    difference = wave["v(bp)"] - wave["v(bn)"]
    edges = rising_edges(time, difference, 0.0, start, time[-1])
    inside = (time >= edges[0]) & (time <= edges[-1])
    return {"f_mhz": frequency(time, difference, 0.0, start, time[-1]) / 1e6,
            "swing_v": float(np.ptp(wave["v(bp)"][inside])),
            "duty_pct": duty(time, difference, 0.0, start, time[-1]) * 100,
            "current_ua": -average(time, wave["i(vdd)"], edges[0], edges[-1]) * 1e6}


def ring_record(folder, start):
    """One row for each ring_*.txt in folder, by file name."""
    paths = sorted(pathlib.Path(folder).glob("ring_*.txt"))
    if not paths:
        raise MeasureError(f"{folder}: no ring_*.txt waveform files")
    return {path.stem: ring_point(path, start) for path in paths}


# window names that each bench needs, in seconds from the start of its run
WINDOWS = {
    "tune": ("settle", "hold", "top", "stop"),
    "current": ("settle_hi", "settle_lo"),
    "startup": ("period", "enable", "power"),
    "supply": ("settle",),
    "duty": ("settle",),
    "main": ("settle_hi", "settle_lo"),
    "restorer_start": ("release",),
    "pins": ("settle_hi", "settle_lo", "enable_hi", "enable_lo"),
    "ring": ("settle",),
}


def parse_windows(text, needed):
    """'name=seconds,...' into a dict holding exactly the names needed."""
    windows = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        name, equals, value = item.partition("=")
        if not equals:
            raise MeasureError(f"window '{item}' is not name=seconds")
        try:
            windows[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"window '{item}' has no number of seconds") from None
    if sorted(windows) != sorted(needed):
        raise MeasureError(f"windows {', '.join(sorted(windows)) or 'none'} given, {', '.join(needed)} needed")
    return windows


def run_bench(bench, folder, vdd, windows):
    kind = bench.rsplit("_", 1)[0] if bench.endswith(("_hi", "_lo")) else bench
    window = parse_windows(windows, WINDOWS[kind])
    if kind == "tune":
        return bench_tune(folder, window["settle"], window["hold"], window["top"], window["stop"], vdd)
    if kind == "current":
        return bench_current(folder, {"hi": window["settle_hi"], "lo": window["settle_lo"]}, vdd)
    if kind == "startup":
        origins = {"low": window["enable"], "high": window["enable"], "power": window["power"]}
        return bench_startup(folder, window["period"], origins, vdd)
    if kind == "pins":
        return bench_pins(folder, {"hi": window["settle_hi"], "lo": window["settle_lo"]},
                          {"hi": window["enable_hi"], "lo": window["enable_lo"]}, vdd)
    if kind == "supply":
        return bench_supply(folder, window["settle"])
    if kind == "duty":
        return bench_duty(folder, window["settle"], vdd)
    if kind == "main":
        return bench_main(folder, {"hi": window["settle_hi"], "lo": window["settle_lo"]}, vdd)
    return bench_restorer(folder, window["release"], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tune_hi", "tune_lo", "current", "startup_hi", "startup_lo",
                                          "supply_hi", "supply_lo", "duty_hi", "duty_lo", "main", "restorer_start", "pins",
                                          "ring"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--windows", default="", help="name=seconds,... as the bench's deck sets them")
    options = parser.parse_args(argv)
    if options.bench == "ring":
        try:
            rows = ring_record(options.folder, parse_windows(options.windows, WINDOWS["ring"])["settle"])
        except MeasureError as error:
            print(f"clockmeas: ring: {error}", file=sys.stderr)
            return 1
        print(f"{'run':<18} {'f (MHz)':>8} {'swing (V)':>9} {'duty (%)':>8} {'I (uA)':>7}")
        for name, row in rows.items():
            print(f"{name:<18} {row['f_mhz']:8.4g} {row['swing_v']:9.3f} {row['duty_pct']:8.2f} {row['current_ua']:7.3f}")
        return 0
    if math.isnan(options.vdd):
        parser.error("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        result = run_bench(options.bench, options.folder, options.vdd, options.windows)
    except MeasureError as error:
        print(f"clockmeas: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
