#!/usr/bin/env python3
"""Prints the model header of one corner for the design-record decks (ring, cell_op)."""
import argparse
import os
import sys

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "slow": ("ss", 1.62, 0, "high", "high"),
    "fast": ("ff", 1.98, 70, "low", "low"),
    "ss_hot": ("ss", 1.62, 70, "high", "high"),
    "ff_low_hot": ("ff", 1.62, 70, "low", "low"),
    "sf": ("sf", 1.8, 27, "nom", "nom"),
    "fs": ("fs", 1.8, 27, "nom", "nom"),
    "slow_swapped": ("ss", 1.62, 0, "low", "low"),
    "fast_swapped": ("ff", 1.98, 70, "high", "high"),
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(name, seed=0):
    if name not in CORNERS:
        raise KeyError(f"unknown corner '{name}'; known: {', '.join(CORNERS)}")
    process, vdd, temp, res, cap = CORNERS[name]
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    lines = [
        f"* corner {name}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}" + (f", mismatch seed {seed}" if seed else ""),
        f".param MC_MM_SWITCH={1 if seed else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{res}.spice",
        f".include {root}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".option seed={seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param mismatch={1 if seed else 0}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int, default=0, help="mismatch draw; 0 for none")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(header(arguments.corner, arguments.seed))
    except KeyError as error:
        sys.exit(f"corner: {error.args[0]}")


if __name__ == "__main__":
    main()
