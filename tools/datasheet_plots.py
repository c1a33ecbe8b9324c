#!/usr/bin/env python3
"""Datasheet figures and results table from the sign-off output and the model records."""
import argparse
import csv
import math
import pathlib
import re
import sys
import textwrap
import tomllib
from itertools import cycle, islice

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RANGES = ("lo", "hi")
RANGE_NAMES = {"lo": "low range", "hi": "high range"}
SOURCES = ("model", "extracted")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
RECORD_COLUMNS = {
    "tuning": ("corner", "temp_c", "range", "vctrl_v", "f_mhz", "source"),
    "supply": ("corner", "temp_c", "range", "vdd_v", "f_mhz", "source"),
    "current": ("corner", "temp_c", "range", "vctrl_v", "i_ua", "source"),
}
NUMERIC = {"temp_c", "vctrl_v", "vdd_v", "f_mhz", "i_ua"}
WHERE = re.compile(r"^(?P<corner>\w+)(?: temp=(?P<temp>-?\d+(?:\.\d+)?))?(?: vdd=(?P<vdd>\d+(?:\.\d+)?))?$")
PCT = re.compile(r"^pct = (?P<value>\S+)$")
NOMINAL_VDD = 1.8

LINE_STYLES = (":", "-", "-.", (0, (5, 1, 1, 1, 1, 1)))
MARKERS = ("v", "o", "^", "s")
DPI = 100


class DataError(Exception):
    pass


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{place}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{place}: '{text}' is not a finite number")
    return value


def read_table(path, columns, comment=False):
    """Rows of a CSV file as dicts of text, with the file and line of each for messages."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    first = 1
    if comment:
        if not lines or not lines[0].startswith("#"):
            raise DataError(f"{path}:1: the first line is not a comment starting with '#'")
        lines, first = lines[1:], 2
    if not lines:
        raise DataError(f"{path}: no header")
    header = next(csv.reader([lines[0]]))
    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path}:{first}: no column {', '.join(missing)}")
    rows = []
    for line, fields in enumerate(csv.reader(lines[1:]), start=first + 1):
        place = f"{path}:{line}"
        if len(fields) != len(header):
            raise DataError(f"{place}: {len(fields)} fields where the header has {len(header)}")
        row = dict(zip(header, (field.strip() for field in fields)))
        row["place"] = place
        rows.append(row)
    if not rows:
        raise DataError(f"{path}: a header and no data")
    return rows


# limits

def load_limits(paths):
    """Corners and rows of the locked limits and of the configuration that adds to them."""
    corners, specs = {}, {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DataError(f"{path}: {error}") from None
        try:
            for kind, found in (("corner", corners), ("spec", specs)):
                for entry in data.get(kind, []):
                    if entry["name"] in found:
                        raise DataError(f"{path}: {kind} {entry['name']} is defined twice")
                    found[entry["name"]] = entry
        except KeyError as error:
            raise DataError(f"{path}: no {error} in a corner or spec entry") from None
    if not corners or not specs:
        raise DataError(f"{', '.join(map(str, paths))}: no corners or no rows")
    return {"corners": corners, "specs": specs}


def limit(limits, name):
    spec = limits["specs"].get(name)
    if spec is None:
        raise DataError(f"row {name} has no spec entry in the limits")
    if "min" not in spec and "max" not in spec:
        raise DataError(f"row {name} has neither min nor max in the limits")
    return spec


def margin(spec, value):
    """Distance inside the limit in the row's unit, negative when the value fails."""
    room = []
    if "min" in spec:
        room.append(value - spec["min"])
    if "max" in spec:
        room.append(spec["max"] - value)
    return min(room)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = f"at most {spec['max']:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


# sign-off values

def load_values(path, limits):
    values, seen = [], set()
    for row in read_table(path, VALUE_COLUMNS):
        place = row["place"]
        match = WHERE.match(row["where"])
        if not match:
            raise DataError(f"{place}: where '{row['where']}' is not 'corner', 'corner temp=T' or 'corner temp=T vdd=V'")
        corner = match["corner"]
        if corner not in limits["corners"]:
            raise DataError(f"{place}: corner '{corner}' is not in the limits")
        spec = limit(limits, row["row"])
        if row["unit"] != spec.get("unit"):
            raise DataError(f"{place}: unit '{row['unit']}' where the limits give '{spec.get('unit')}'")
        key = (row["row"], row["where"])
        if key in seen:
            raise DataError(f"{place}: {row['row']} at {row['where']} appears twice")
        seen.add(key)
        temp = number(match["temp"], place) if match["temp"] else float(limits["corners"][corner]["temp"])
        vdd = number(match["vdd"], place) if match["vdd"] else float(limits["corners"][corner]["vdd"])
        values.append({"row": row["row"], "where": row["where"], "corner": corner, "temp_c": temp, "vdd_v": vdd,
                       "value": number(row["value"], place), "unit": row["unit"], "place": place})
    return values


def pick(values, name):
    found = [value for value in values if value["row"] == name]
    if not found:
        raise DataError(f"values: no row {name}")
    return found


# mismatch draws

def load_draws(spec_folder, bench, count):
    """Duty in percent of each draw tt_sample_1 to tt_sample_count, None where it gave no clock."""
    folder = pathlib.Path(spec_folder) / bench
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder")
    expected = {f"tt_sample_{index}" for index in range(1, count + 1)}
    extra = sorted(path.name for path in folder.glob("tt_sample_*") if path.name not in expected)
    if extra:
        raise DataError(f"{folder}: {', '.join(extra)} beyond the {count} draws in the limits")
    draws = []
    for index in range(1, count + 1):
        path = folder / f"tt_sample_{index}" / "post.log"
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        results = [line for line in lines if line.startswith("pct")]
        if len(results) > 1:
            raise DataError(f"{path}: {len(results)} 'pct =' lines")
        if results:
            match = PCT.match(results[0])
            if not match:
                raise DataError(f"{path}: unreadable line '{results[0]}'")
            draws.append(number(match["value"], path))
        elif any(line.startswith(f"clockmeas: {bench}:") for line in lines):
            draws.append(None)
        else:
            # An empty log or a traceback means the post command never judged the waveform.
            raise DataError(f"{path}: neither a 'pct =' line nor a clockmeas message")
    return draws


# model records

def load_record(path, name, limits):
    points, seen = [], set()
    columns = RECORD_COLUMNS[name]
    for row in read_table(path, columns, comment=True):
        place = row["place"]
        if row["corner"] not in limits["corners"]:
            raise DataError(f"{place}: corner '{row['corner']}' is not in the limits")
        if row["range"] not in RANGES:
            raise DataError(f"{place}: range '{row['range']}' is not lo or hi")
        if row["source"] not in SOURCES:
            raise DataError(f"{place}: source '{row['source']}' is not model or extracted")
        point = {column: number(row[column], place) if column in NUMERIC else row[column] for column in columns}
        key = tuple(point[column] for column in columns[:4]) + (point["source"],)
        if key in seen:
            raise DataError(f"{place}: the same point appears twice")
        seen.add(key)
        points.append(point)
    for band in RANGES:
        if not any(point["range"] == band for point in points):
            raise DataError(f"{path}: no points on the {RANGE_NAMES[band]}")
    return points


def load_records(folder, limits):
    folder = pathlib.Path(folder)
    return {name: load_record(folder / f"{name}.csv", name, limits) for name in RECORD_COLUMNS}


def records_origin(folder):
    """The records' own first line, which names the run and the kind of each point."""
    lines = {name: (pathlib.Path(folder) / f"{name}.csv").read_text().split("\n", 1)[0].lstrip("# ").strip()
             for name in RECORD_COLUMNS}
    if len(set(lines.values())) != 1:
        raise DataError(f"{folder}: the records do not come from one run ({'; '.join(sorted(set(lines.values())))})")
    text = next(iter(lines.values()))
    return text[0].upper() + text[1:]


def curves(points, x, y):
    """Points grouped by corner, temperature and source, each group sorted along x."""
    groups = {}
    for point in points:
        key = (point["corner"], point["temp_c"], point["source"])
        groups.setdefault(key, []).append((point[x], point[y]))
    return {key: sorted(pairs) for key, pairs in groups.items()}


# figures

class Style:
    """Colour by corner, line style and marker by temperature."""

    def __init__(self, limits, points):
        self.corners = list(limits["corners"])
        self.colours = {name: f"C{index}" for index, name in enumerate(self.corners)}
        self.present = [name for name in self.corners if any(point["corner"] == name for point in points)]
        temps = sorted({point["temp_c"] for point in points})
        self.lines = dict(zip(temps, islice(cycle(LINE_STYLES), len(temps))))
        self.markers = dict(zip(temps, islice(cycle(MARKERS), len(temps))))

    def order(self, key):
        corner, temp, source = key
        return (self.corners.index(corner), temp, SOURCES.index(source))

    def legend(self, axes, **options):
        handles = [Line2D([], [], color=self.colours[name], label=name) for name in self.present]
        handles += [Line2D([], [], color="0.35", linestyle=self.lines[temp], marker=self.markers[temp],
                           markerfacecolor="none", markersize=4, label=f"{temp:g} °C") for temp in self.lines]
        axes.legend(handles=handles, fontsize=7, ncol=2, **options)


def draw(axes, points, x, y, style, shift=None):
    for key, pairs in sorted(curves(points, x, y).items(), key=lambda item: style.order(item[0])):
        corner, temp, source = key
        xs = [pair[0] for pair in pairs]
        ys = [pair[1] for pair in pairs]
        if shift:
            ys = shift(key, xs, ys)
        if source == "model":
            axes.plot(xs, ys, color=style.colours[corner], linestyle=style.lines[temp], linewidth=1.2)
        else:
            axes.plot(xs, ys, linestyle="none", color=style.colours[corner], marker=style.markers[temp],
                      markerfacecolor="none", markersize=4, markeredgewidth=0.9)


def finish(figure, caption, path):
    lines = textwrap.wrap(caption, 125)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.25", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03 + 0.025 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def caption(run, kind, text):
    return f"Run {run}, {kind}. {text}"


def against_control(points, column, label, lines, style):
    """Both ranges against VCTRL, each panel with its limit lines."""
    figure, panels = plt.subplots(1, 2, figsize=(7, 4))
    for axes, band in zip(panels, RANGES):
        chosen = [point for point in points if point["range"] == band]
        draw(axes, chosen, "vctrl_v", column, style)
        for level in lines(band):
            axes.axhline(level, color="0.4", linestyle="--", linewidth=0.9)
        axes.set_title(RANGE_NAMES[band], fontsize=9)
        axes.set_xlabel("VCTRL (V)")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    return figure, panels


def plot_tuning(points, limits, origin, out):
    style = Style(limits, points)

    def bounds(band):
        specs = [limit(limits, f"tune_{band}_{end}") for end in ("min", "max")]
        return [spec.get("max", spec.get("min")) for spec in specs]

    figure, panels = against_control(points, "f_mhz", "frequency (MHz)", bounds, style)
    style.legend(panels[0], loc="upper left")
    return finish(figure, f"{origin}. Dashed lines bound the range.", pathlib.Path(out) / "datasheet_tuning.png")


def plot_current(points, limits, origin, out):
    style = Style(limits, points)
    ceilings = {band: limit(limits, f"current_{band}")["max"] for band in RANGES}
    figure, panels = against_control(points, "i_ua", "I(VDD) (µA)", lambda band: [ceilings[band]], style)
    for axes, band in zip(panels, RANGES):
        axes.set_ylim(0, max([ceilings[band]] + [point["i_ua"] for point in points if point["range"] == band]) * 1.15)
    style.legend(panels[0], loc="lower right")
    return finish(figure, f"{origin}. Dashed lines are the limits, which hold at tt.",
                  pathlib.Path(out) / "datasheet_current.png")


def relative(points):
    """Shift function giving each curve of one range in percent of its own value at 1.8 V."""
    nominal = {}
    for point in points:
        if abs(point["vdd_v"] - NOMINAL_VDD) < 1e-9:
            nominal[(point["corner"], point["temp_c"], point["source"])] = point["f_mhz"]

    def shift(key, xs, ys):
        if key not in nominal:
            raise DataError(f"supply record: no {NOMINAL_VDD} V point for {key[0]} at {key[1]:g} °C ({key[2]})")
        return [(value / nominal[key] - 1) * 100 for value in ys]

    return shift


def spread(points):
    """Largest peak-to-peak frequency over VDD of any curve of one range, in percent of its 1.8 V value."""
    worst = 0.0
    shift = relative(points)
    for key, pairs in curves(points, "vdd_v", "f_mhz").items():
        shifted = shift(key, [pair[0] for pair in pairs], [pair[1] for pair in pairs])
        worst = max(worst, max(shifted) - min(shifted))
    return worst


def plot_supply(points, limits, origin, out):
    style = Style(limits, points)
    figure, panels = plt.subplots(1, 2, figsize=(7, 4), sharey=True)
    for axes, band in zip(panels, RANGES):
        chosen = [point for point in points if point["range"] == band]
        draw(axes, chosen, "vdd_v", "f_mhz", style, relative(chosen))
        ceiling = limit(limits, f"supply_{band}")["max"]
        axes.axhspan(-ceiling, ceiling, color="0.9", zorder=0)
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.set_ylim(-1.6 * ceiling, 1.6 * ceiling)
        axes.set_title(f"{RANGE_NAMES[band]}, widest spread {spread(chosen):.2g}%", fontsize=9)
        axes.set_xticks([1.62, 1.7, 1.8, 1.9, 1.98])
        axes.set_xlabel("VDD (V)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel(f"frequency against {NOMINAL_VDD} V (%)")
    style.legend(panels[0], loc="lower left")
    ceiling = limit(limits, "supply_hi")["max"]
    text = f"The grey band is ±{ceiling:g}%, and the limit is {ceiling:g}% peak to peak."
    return finish(figure, f"{origin}. {text}", pathlib.Path(out) / "datasheet_supply.png")


def plot_duty(values, draws, limits, run, kind, out):
    corners = list(limits["corners"])
    figure, panels = plt.subplots(1, 2, figsize=(7, 4), sharey=True)
    floor = 4
    for axes, band in zip(panels, RANGES):
        row = f"duty_{band}"
        spec = limit(limits, row)
        axes.axhspan(spec["min"], spec["max"], color="0.88", zorder=0)
        by_corner = {value["corner"]: value["value"] for value in pick(values, row)}
        for index, corner in enumerate(corners):
            if corner not in by_corner:
                raise DataError(f"values: no {row} at {corner}")
            axes.plot(index, by_corner[corner], "o", color=f"C{index}", markersize=6)

        samples = draws[band]
        place = len(corners) + 0.5
        offsets = [(index / max(len(samples) - 1, 1) - 0.5) * 0.6 for index in range(len(samples))]
        clocked = [(place + offset, value) for offset, value in zip(offsets, samples) if value is not None]
        silent = [place + offset for offset, value in zip(offsets, samples) if value is None]
        if clocked:
            axes.plot([item[0] for item in clocked], [item[1] for item in clocked], "o", color="C0",
                      markerfacecolor="none", markersize=4)
        if silent:
            axes.plot(silent, [floor] * len(silent), "x", color="C3", markersize=5)
        axes.text(place, floor + 4, f"no clock: {len(silent)} of {len(samples)}", fontsize=7,
                  ha="center", color="C3")
        axes.set_xticks(list(range(len(corners))) + [place], corners + ["tt draws"])
        axes.set_xlim(-0.6, place + 0.6)
        axes.set_ylim(0, 100)
        axes.set_title(RANGE_NAMES[band], fontsize=9)
        axes.grid(axis="y", alpha=0.3)
    panels[0].set_ylabel("CLK duty at VDD/2 (%)")
    spec = limit(limits, "duty_hi")
    text = (f"Corners from sign-off, and {len(draws['hi'])} mismatch draws at tt. "
            f"The grey band is {spec['min']:g} to {spec['max']:g}%.")
    return finish(figure, caption(run, kind, text), pathlib.Path(out) / "datasheet_duty.png")


# results table

def results_table(values, limits):
    lines = ["| Row | Corner | Temperature (°C) | VDD (V) | Value | Unit | Limit | Margin |",
             "|---|---|---|---|---|---|---|---|"]
    names = list(dict.fromkeys(value["row"] for value in values))
    for name in names:
        spec = limit(limits, name)
        entries = sorted(pick(values, name), key=lambda value: margin(spec, value["value"]))
        for value in entries:
            lines.append(f"| {name} | {value['corner']} | {value['temp_c']:g} | {value['vdd_v']:g} | {value['value']:.5g} | "
                         f"{value['unit']} | {limit_text(spec)} | {margin(spec, value['value']):.3g} |")
    return "\n".join(lines)


def draws_summary(draws, limits):
    lines = []
    for band in RANGES:
        spec = limit(limits, f"duty_{band}_mismatch")
        samples = draws[band]
        clocked = [value for value in samples if value is not None]
        inside = sum(spec["min"] <= value <= spec["max"] for value in clocked)
        text = f"duty_{band}_mismatch: {len(samples) - len(clocked)} of {len(samples)} draws give no clock"
        if len(clocked) == 1:
            text += f", the other gives {clocked[0]:.3g}%"
        elif clocked:
            text += f", the other {len(clocked)} lie between {min(clocked):.3g} and {max(clocked):.3g}%"
        if clocked:
            text += f" ({inside} within {spec['min']:g} to {spec['max']:g}%)"
        lines.append(text + ".")
    return "\n".join(lines)


# command line

def load_all(options):
    limits = load_limits(options.limits)
    values = load_values(pathlib.Path(options.spec) / "values.csv", limits)
    draws = {}
    for band in RANGES:
        spec = limit(limits, f"duty_{band}_mismatch")
        if "samples" not in spec:
            raise DataError(f"duty_{band}_mismatch has no number of samples in the limits")
        draws[band] = load_draws(options.spec, f"duty_{band}", spec["samples"])
    records = load_records(options.records, limits)
    return limits, values, draws, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/aon_vco/spec"),
                        help="sign-off spec folder holding values.csv and the duty draws")
    parser.add_argument("--records", default=str(ROOT / "doc/records"),
                        help="folder holding tuning.csv, supply.csv and current.csv")
    parser.add_argument("--limits", action="append",
                        help="limits or configuration file with [[spec]] rows; by default the locked limits "
                             "and signoff/aon_vco.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--run", help="short name of the sign-off run, shown under every figure")
    parser.add_argument("--kind", help="netlists the benches simulated, e.g. 'extracted delay cell and bias block'")
    parser.add_argument("--check", action="store_true", help="read and check the inputs, and write nothing")
    options = parser.parse_args(argv)
    options.limits = options.limits or [str(ROOT / "signoff/aon_vco.limits.toml"), str(ROOT / "signoff/aon_vco.toml")]
    if not options.check and not (options.run and options.kind):
        parser.error("--run and --kind are needed for the figures")

    try:
        limits, values, draws, records = load_all(options)
        if options.check:
            counts = ", ".join(f"{name} {len(points)}" for name, points in records.items())
            print(f"values.csv: {len(values)} values; records: {counts} points")
            print(draws_summary(draws, limits))
            return 0
        origin = records_origin(options.records)
        out = pathlib.Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        written = [
            plot_tuning(records["tuning"], limits, origin, out),
            plot_current(records["current"], limits, origin, out),
            plot_supply(records["supply"], limits, origin, out),
            plot_duty(values, draws, limits, options.run, options.kind, out),
        ]
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    print(f"Sign-off run {options.run}, {options.kind}.\n")
    print(results_table(values, limits))
    print()
    print(draws_summary(draws, limits))
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
