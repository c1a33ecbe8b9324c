#!/usr/bin/env python3
"""Records through the phase-domain model: tuning curves and supply current at 0.01 V of VCTRL, and frequency at 0.01 V of VDD."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.clockmeas import MeasureError, average, frequency, load, rising_edges  # noqa: E402
from tools.model_bench import BenchError, RANGES, compile_model, run_ngspice  # noqa: E402

CONTROLS = np.round(np.arange(0.2, 1.0 + 1e-9, 0.01), 2)
SUPPLIES = np.round(np.arange(1.62, 1.98 + 1e-9, 0.01), 2)
PERIODS = 12
EDGE = 1e-9


def slowest(card, range_name):
    """Lowest table frequency of a range, from the card's text."""
    rates = [float(value) for key, value in re.findall(r"\b(f(?:hi|lo)\d)=(\S+)", card) if key.startswith(f"f{range_name}")]
    if len(rates) != 9:
        raise MeasureError(f"{len(rates)} table frequencies on the {range_name} range, nine expected")
    return min(rates)


def staircase(levels, hold):
    """PWL words holding each level for one hold, with 1 ns steps between them."""
    words = [f"0 {levels[0]:g}"]
    for index, level in enumerate(levels[1:], start=1):
        words.append(f"{index * hold:.6g} {levels[index - 1]:g} {index * hold + EDGE:.6g} {level:g}")
    return " ".join(words)


def sweep_deck(osdi, vdd, temp, range_name, hold, control, supply):
    """The model in the clock benches' sources, with VCTRL or VDD as a staircase."""
    level = "supply_node" if range_name == "hi" else "0"
    stop = hold * max(len(control), len(supply))
    return "\n".join([
        f"* aon_vco model sweep, {range_name} range",
        ".control", f"pre_osdi {osdi}", ".endc",
        f".temp {temp:g}",
        ".include aon_vco_card.spice",
        f"VDD supply_node 0 pwl({staircase(supply, hold)})",
        "REN supply_node en 1k",
        f"RRANGE {level} range 1k",
        f"VCTRL vctrl_source 0 pwl({staircase(control, hold)})",
        "RCTRL vctrl_source vctrl 10k",
        f"VBENCH bench 0 {vdd:g}",
        "IREF bench iref 100n",
        "RIREF bench iref 1g",
        "NDUT supply_node 0 iref vctrl en range clk aon_vco_card",
        "CLOAD clk 0 20f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk) v(supply_node) i(vdd)",
        f"tran {hold / PERIODS / 100:.4g} {stop:.6g} 0 {hold / PERIODS / 100:.4g}",
        f"wrdata sweep_{range_name}.txt v(clk) v(supply_node) i(vdd)",
        ".endc",
        ".end",
    ])


def holds(wave, hold, count):
    """Frequency and supply current over the last three quarters of each hold."""
    time, clock, supply = wave["time"], wave["v(clk)"], wave["v(supply_node)"]
    points = []
    for index in range(count):
        start, stop = (index + 0.25) * hold, (index + 1) * hold - 2 * EDGE
        level = float(np.median(supply[(time >= start) & (time <= stop)])) / 2
        edges = rising_edges(time, clock, level, start, stop)
        points.append((frequency(time, clock, level, start, stop),
                       -average(time, wave["i(vdd)"], edges[0], edges[-1])))
    return points


def run_folder(folder, vdd, temp, work):
    """Sweeps of one corner's card, from the model bench's folder."""
    card = (folder / "aon_vco_card.spice").read_text()
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "aon_vco_card.spice").write_text(card)
    osdi = compile_model(work)
    tuning, supply = [], []
    for range_name in RANGES:
        hold = PERIODS / slowest(card, range_name)
        run_ngspice(work, f"tuning_{range_name}", sweep_deck(osdi, vdd, temp, range_name, hold, CONTROLS, [vdd] * len(CONTROLS)))
        for control, (rate, current) in zip(CONTROLS, holds(load(work / f"sweep_{range_name}.txt"), hold, len(CONTROLS))):
            tuning.append((range_name, control, rate, current))
        run_ngspice(work, f"supply_{range_name}", sweep_deck(osdi, vdd, temp, range_name, hold, [0.6] * len(SUPPLIES), SUPPLIES))
        for level, (rate, _) in zip(SUPPLIES, holds(load(work / f"sweep_{range_name}.txt"), hold, len(SUPPLIES))):
            supply.append((range_name, level, rate))
    return tuning, supply


def corner_of(folder):
    """Corner, supply and temperature of a model bench run, from its header."""
    header = (folder / "header.spice").read_text()
    corner = header.splitlines()[0].lstrip("* ").split()[0]
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    temp = re.search(r"^\.temp (\S+)", header, re.MULTILINE)
    if not (corner and vdd and temp):
        raise MeasureError(f"{folder}/header.spice: no corner, .param vdd or .temp")
    return corner, float(vdd.group(1)), float(temp.group(1))


def block_points(folder):
    rows = (folder / "model_tables.csv").read_text().splitlines()
    if not rows or rows[0] != "kind,range,x,f_hz,i_core_a,q_buf_c,i_off_a":
        raise MeasureError(f"{folder}/model_tables.csv: unexpected header")
    return [row.split(",") for row in rows[1:] if row.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of model bench runs (signoff sim ... model --out)")
    parser.add_argument("--out", default="doc/records")
    parser.add_argument("--run", required=True, help="name of the run, for the records' first line")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--temps", default="0,27,70")
    options = parser.parse_args(argv)

    # every corner and temperature must have its run, so a failed one cannot drop out of the records
    folders = [pathlib.Path(options.runs) / "spec" / "model" / f"{corner}_temp_{float(temp):.1f}"
               for corner in options.corners.split(",") for temp in options.temps.split(",")]
    missing = [str(folder) for folder in folders if not (folder / "aon_vco_card.spice").is_file()]
    if missing:
        print(f"model_records: no model card in {', '.join(missing)}", file=sys.stderr)
        return 1
    tuning_lines, current_lines, supply_lines, agreement_lines, disabled_lines = [], [], [], [], []
    try:
        for folder in folders:
            corner, vdd, temp = corner_of(folder)
            tuning, supply = run_folder(folder, vdd, temp, pathlib.Path("build/records/model") / f"{corner}_{temp:g}")
            where = f"{corner},{temp:g}"
            for range_name, control, rate, current in tuning:
                tuning_lines.append(f"{where},{range_name},{control:.2f},{rate / 1e6:.6g},model")
                current_lines.append(f"{where},{range_name},{control:.2f},{current * 1e6:.6g},model")
            for range_name, level, rate in supply:
                supply_lines.append(f"{where},{range_name},{level:.2f},{rate / 1e6:.6g},model")
            for kind, range_name, x, rate, core, charge, off in block_points(folder):
                if kind == "vctrl":
                    tuning_lines.append(f"{where},{range_name},{float(x):.2f},{float(rate) / 1e6:.6g},extracted")
                    current_lines.append(f"{where},{range_name},{float(x):.2f},{(float(core) + float(charge) * float(rate)) * 1e6:.6g},extracted")
                    disabled_lines.append(f"{where},{range_name},{float(x):.2f},{float(off) * 1e6:.6g},extracted")
                else:
                    supply_lines.append(f"{where},{range_name},{float(x):.2f},{float(rate) / 1e6:.6g},extracted")
            figures = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "command.log").read_text(), re.MULTILINE))
            if "error_pct" not in figures:
                raise MeasureError(f"{folder}/command.log: no error_pct")
            agreement_lines.append(f"{where},{figures['f_hi_mhz']},{figures['ip_f_hi_mhz']},{figures['f_lo_mhz']},"
                                   f"{figures['ip_f_lo_mhz']},{figures['error_pct']}")
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        return 1

    source = (f"# generated by make records (tools/model_records.py), run {options.run}: 'model' points from the "
              f"phase-domain model, 'extracted' points from the model bench's block runs (extracted delay cell and "
              f"bias block, other blocks schematic)")
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "tuning.csv").write_text("\n".join([source, "corner,temp_c,range,vctrl_v,f_mhz,source", *tuning_lines]) + "\n")
    (out / "current.csv").write_text("\n".join([source, "corner,temp_c,range,vctrl_v,i_ua,source", *current_lines]) + "\n")
    (out / "supply.csv").write_text("\n".join([source, "corner,temp_c,range,vdd_v,f_mhz,source", *supply_lines]) + "\n")
    (out / "agreement.csv").write_text("\n".join([
        f"# generated by make records (tools/model_records.py), run {options.run}: the model bench's figures at VCTRL 0.6 V",
        "corner,temp_c,model_hi_mhz,ip_hi_mhz,model_lo_mhz,ip_lo_mhz,error_pct", *agreement_lines]) + "\n")
    (out / "disabled.csv").write_text("\n".join([
        f"# generated by make records (tools/model_records.py), run {options.run}: supply current with EN low in the "
        f"model bench's block runs (extracted delay cell and bias block, other blocks schematic)",
        "corner,temp_c,range,vctrl_v,i_ua,source", *disabled_lines]) + "\n")
    for folder in folders:
        print(f"model_records: {folder}")
    print(f"model_records: {len(tuning_lines)} tuning, {len(supply_lines)} supply and {len(agreement_lines)} agreement rows in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
