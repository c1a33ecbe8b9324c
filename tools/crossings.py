#!/usr/bin/env python3
"""Runs whole-IP benches at the crossing corners that the sign-off corners leave out, and prints
what clockmeas makes of them. A design record: any failed run stops it."""
import argparse
import pathlib
import shlex
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tools import clockmeas, corner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("bias_mirror", "delay_cell", "level_restorer", "output_buffer")


def windows(config, bench):
    """The --windows argument of the bench's post command in the configuration."""
    for entry in tomllib.loads(config.read_text())["bench"]:
        if entry["name"] == bench:
            words = shlex.split(entry["post"])
            if "--windows" in words:
                return words[words.index("--windows") + 1]
            return ""
    raise KeyError(f"no bench {bench} in {config}")


def run(corner_name, bench, folder, config):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [corner.header(corner_name).rstrip("\n"), ".option method=gear"]
    lines += [f".include {ROOT / 'circuit' / cell}.spice" for cell in CELLS]
    lines.append(f".include {ROOT / 'bench' / bench}.sp")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    log = folder / "run.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or "error" in text.lower():
        raise RuntimeError(f"ngspice failed at {corner_name} for {bench}; see {log}")
    vdd = corner.CORNERS[corner_name][1]
    return clockmeas.run_bench(bench, folder, vdd, windows(config, bench))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss_hot ff_low_hot sf fs slow_swapped fast_swapped")
    parser.add_argument("--benches", default="restorer_start main tune_hi tune_lo")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "aon_vco.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    options = parser.parse_args()
    status = 0
    for corner_name in options.corners.split():
        for bench in options.benches.split():
            try:
                result = run(corner_name, bench, pathlib.Path(options.out) / corner_name / bench, pathlib.Path(options.config))
            except (RuntimeError, clockmeas.MeasureError) as error:
                print(f"{corner_name} {bench}: {error}")
                status = 1
                continue
            print(f"{corner_name} {bench}: " + ", ".join(f"{name}={value:.4g}" for name, value in result.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())
