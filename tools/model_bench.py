#!/usr/bin/env python3
"""Model bench: tables from block runs, the phase-domain model made from them, and its agreement with the whole IP."""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.clockmeas import MeasureError, average, crossings, frequency, load, rising_edges  # noqa: E402

CONTROLS = [round(0.2 + 0.1 * step, 1) for step in range(9)]
SUPPLIES = (1.62, 1.8, 1.98)
RANGES = ("hi", "lo")
SCALE = {"hi": 1, "lo": 10}

# staircase of bench/model_table.sp, in seconds of the high range
FIRST = 3e-6
HOLD = 2e-6
# the second half of a hold: the bias lines take about a microsecond to settle after a step
MEASURED = 0.5

# whole-IP and model windows, as in the main bench
SETTLE = {"hi": 1.6e-6, "lo": 18e-6}

BLOCKS = ("level_restorer", "output_buffer", "vco_ring")


class BenchError(Exception):
    pass


# measurements

def hold_window(range_name, step):
    scale = SCALE[range_name]
    end = (FIRST + step * HOLD) * scale
    return end - MEASURED * HOLD * scale, end


def edge_time(time, value, vdd, start, stop):
    """Mean 10 to 90% time of the rising and falling edges between start and stop."""
    low, high = 0.1 * vdd, 0.9 * vdd
    times = []
    for rising in (True, False):
        first = crossings(time, value, low if rising else high, rising)
        second = crossings(time, value, high if rising else low, rising)
        for begin in first[(first >= start) & (first <= stop)]:
            after = second[second > begin]
            if len(after) and after[0] <= stop:
                times.append(after[0] - begin)
    if len(times) < 4:
        raise MeasureError(f"{len(times)} whole edges between {start:.4g} s and {stop:.4g} s, at least 4 needed")
    return float(np.mean(times))


def staircase_table(wave, vdd, range_name):
    """Frequency, core current and buffer charge per cycle at each hold of a staircase run."""
    for name in ("v(clk)", "i(vcore)", "i(vbuf)"):
        if name not in wave:
            raise MeasureError(f"staircase {range_name}: no column {name}")
    time, clock = wave["time"], wave["v(clk)"]
    rows = []
    for step, control in enumerate(CONTROLS):
        start, stop = hold_window(range_name, step)
        edges = rising_edges(time, clock, vdd / 2, start, stop)
        rate = frequency(time, clock, vdd / 2, start, stop)
        core = -average(time, wave["i(vcore)"], edges[0], edges[-1])
        buffer = -average(time, wave["i(vbuf)"], edges[0], edges[-1])
        if core <= 0 or buffer <= 0:
            raise MeasureError(f"staircase {range_name} at {control} V: supply current not positive")
        rows.append({"vctrl": control, "f": rate, "i_core": core, "q_buf": buffer / rate})
    return rows


def disabled_table(wave, range_name):
    """Supply current at each hold of a staircase run with EN low."""
    for name in ("i(vcore)", "i(vbuf)"):
        if name not in wave:
            raise MeasureError(f"disabled staircase {range_name}: no column {name}")
    rows = []
    for step, control in enumerate(CONTROLS):
        start, stop = hold_window(range_name, step)
        current = -average(wave["time"], wave["i(vcore)"] + wave["i(vbuf)"], start, stop)
        if current <= 0:
            raise MeasureError(f"disabled staircase {range_name} at {control} V: supply current not positive")
        rows.append(current)
    return rows


def supply_fit(rates, vtab):
    """Relative slope and curvature of f against VDD about vtab, through three supplies."""
    if len(rates) != 3:
        raise MeasureError(f"{len(rates)} supply points, three needed")
    offsets = np.array([supply - vtab for supply in rates])
    values = np.array(list(rates.values()))
    curvature, slope, centre = np.polyfit(offsets, values, 2)
    if centre <= 0:
        raise MeasureError("fitted frequency at the tables' supply is not positive")
    return slope / centre, curvature / centre


def reference_fit(currents, volts, at):
    """Pin voltage at the pin current 'at' and its slope per e-fold of current, from a DC sweep."""
    currents, volts = np.asarray(currents, float), np.asarray(volts, float)
    if len(currents) < 2 or np.any(currents <= 0) or at <= 0:
        raise MeasureError("reference sweep needs two or more positive currents")
    slope, intercept = np.polyfit(np.log(currents), volts, 1)
    if slope <= 0:
        raise MeasureError(f"reference pin voltage falls with current ({slope:.3g} V per e-fold)")
    return intercept + slope * math.log(at), slope


def model_card(parameters, name="aon_vco_card"):
    words = [f"{key}={value:.6g}" for key, value in parameters.items()]
    lines = [f".model {name} aon_vco"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines) + "\n"


def card_parameters(tables, vtab, supply_terms, reference, edges):
    parameters = {"vmin": CONTROLS[0], "vstep": 0.1}
    for prefix, key in (("f", "f"), ("i", "i_core"), ("q", "q_buf"), ("ioff", "i_off")):
        for range_name in RANGES:
            for step, row in enumerate(tables[range_name]):
                parameters[f"{prefix}{range_name}{step}"] = row[key]
    parameters["vtab"] = vtab
    for range_name in RANGES:
        parameters[f"s1{range_name}"], parameters[f"s2{range_name}"] = supply_terms[range_name]
    parameters["i_ref0"], parameters["v_ref0"], parameters["v_slope"] = reference
    parameters["t_edge"] = edges
    return parameters


def write_tables(path, tables, supply_rates):
    """The block-run points behind the card, for the records."""
    lines = ["kind,range,x,f_hz,i_core_a,q_buf_c,i_off_a"]
    for name in RANGES:
        for row in tables[name]:
            lines.append(f"vctrl,{name},{row['vctrl']:g},{row['f']:.6g},{row['i_core']:.6g},{row['q_buf']:.6g},"
                         f"{row['i_off']:.6g}")
        for supply, rate in supply_rates[name].items():
            lines.append(f"vdd,{name},{supply:g},{rate:.6g},,,")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def agreement(model, transistors):
    """Worse relative frequency error of the two ranges, in percent."""
    for name in RANGES:
        if not (model.get(name, 0) > 0 and transistors.get(name, 0) > 0):
            raise MeasureError(f"no positive frequency on the {name} range to compare")
    return max(abs(model[name] - transistors[name]) / transistors[name] * 100 for name in RANGES)


# runs

def deck(title, parts, body):
    """A deck: title line, then the given text parts, then the body without its own title line."""
    text = pathlib.Path(body).read_text().split("\n", 1)[1]
    return "\n".join([title, *parts, text])


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        shown = "\n".join(errors[:5])
        raise BenchError(f"ngspice failed on {path} (exit {status}); see {log}\n{shown}")


def compile_model(folder):
    source = ROOT / "model" / "aon_vco.va"
    target = folder / "aon_vco.osdi"
    log = folder / "openvaf.log"
    with open(log, "w") as output:
        status = subprocess.run(["openvaf", str(source), "-o", str(target)], stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {source} (exit {status}); see {log}")
    return target


def measure_clock(folder, vdd):
    rates, currents = {}, {}
    for name in RANGES:
        wave = load(folder / f"clock_{name}.txt")
        for column in ("v(clk)", "i(vdd)"):
            if column not in wave:
                raise MeasureError(f"{folder}/clock_{name}.txt: no column {column}")
        time, clock = wave["time"], wave["v(clk)"]
        rates[name] = frequency(time, clock, vdd / 2, SETTLE[name], time[-1])
        edges = rising_edges(time, clock, vdd / 2, SETTLE[name], time[-1])
        currents[name] = -average(time, wave["i(vdd)"], edges[0], edges[-1])
    return rates, currents


def compare(folder, parts, instance, vdd):
    """The model or the whole IP, given by parts and its instance, at VCTRL 0.6 V in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(folder, "compare", deck("* aon_vco at VCTRL 0.6 V", [*parts, instance], ROOT / "bench" / "model_compare.sp"))
    return measure_clock(folder, vdd)


def build_tables(folder, header, netlist, vdd):
    includes = [pathlib.Path(header).read_text(), pathlib.Path(netlist).read_text()]
    includes += [f".include {ROOT / 'circuit' / block}.spice" for block in BLOCKS]
    run_ngspice(folder, "model_table", deck("* aon_vco model tables", includes, ROOT / "bench" / "model_table.sp"))

    tables, edges = {}, []
    for name in RANGES:
        wave = load(folder / f"model_stair_{name}.txt")
        tables[name] = staircase_table(wave, vdd, name)
        start, stop = hold_window(name, CONTROLS.index(0.6))
        edges.append(edge_time(wave["time"], wave["v(clk)"], vdd, start, stop))
        for row, current in zip(tables[name], disabled_table(load(folder / f"model_off_{name}.txt"), name)):
            row["i_off"] = current

    supply_terms, supply_rates = {}, {}
    for name in RANGES:
        rates = {}
        for supply in SUPPLIES:
            wave = load(folder / f"model_supply_{name}_{supply:g}.txt")
            rates[supply] = frequency(wave["time"], wave["v(clk)"], supply / 2, SETTLE[name], wave["time"][-1])
        supply_terms[name] = supply_fit(rates, vdd)
        supply_rates[name] = rates
    write_tables(folder / "model_tables.csv", tables, supply_rates)

    # the pin takes the bench's 100 nA and its source resistance's share; the tables were made at the middle point
    sweep = load(folder / "model_iref.txt", scale="i-sweep")
    for column in ("v(iref)", "i(vpin)"):
        if column not in sweep:
            raise MeasureError(f"model_iref.txt: no column {column}")
    sources, volts, pins = sweep["i-sweep"], sweep["v(iref)"], sweep["i(vpin)"]
    middle = int(np.argmin(abs(sources - 100e-9)))
    reference = (pins[middle], *reference_fit(pins, volts, pins[middle]))
    return card_parameters(tables, vdd, supply_terms, reference, min(edges))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    options = parser.parse_args(argv)

    for name in ("folder", "header", "netlist"):
        if not getattr(options, name):
            parser.error(f"no --{name}, and no SIGNOFF_{name.upper() if name != 'folder' else 'DIR'} set")
    if math.isnan(options.vdd) or math.isnan(options.temp):
        parser.error("no supply or temperature: give --vdd and --temp or set SIGNOFF_VDD and SIGNOFF_TEMP")
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            print(f"model_bench: {tool} is not installed", file=sys.stderr)
            return 1
    folder = pathlib.Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        parameters = build_tables(folder, options.header, options.netlist, options.vdd)
        (folder / "aon_vco_card.spice").write_text(
            f"* aon_vco model card, written by tools/model_bench.py from the block runs in this folder\n"
            + model_card(parameters))

        osdi = compile_model(folder)
        model_parts = [".control", f"pre_osdi {osdi}", ".endc", f".param vdd={options.vdd:g}",
                       f".temp {options.temp:g}", f".include {folder / 'aon_vco_card.spice'}"]
        model_rates, model_currents = compare(folder / "model", model_parts,
                                              "NDUT vdd 0 iref vctrl en range clk aon_vco_card", options.vdd)

        ip_parts = [pathlib.Path(options.header).read_text(), pathlib.Path(options.netlist).read_text()]
        ip_parts += [f".include {ROOT / 'circuit' / block}.spice" for block in (*BLOCKS, "aon_vco")]
        ip_rates, ip_currents = compare(folder / "ip", ip_parts, "XDUT vdd 0 iref vctrl en range clk aon_vco", options.vdd)
        error = agreement(model_rates, ip_rates)
    except (BenchError, MeasureError, OSError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1

    for name in RANGES:
        print(f"f_{name}_mhz = {model_rates[name] / 1e6:.6g}")
        print(f"ip_f_{name}_mhz = {ip_rates[name] / 1e6:.6g}")
        print(f"i_{name}_ua = {model_currents[name] * 1e6:.6g}")
        print(f"ip_i_{name}_ua = {ip_currents[name] * 1e6:.6g}")
    print(f"error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
