"""Converts a leaf netlist in the project's SPICE style into an xschem schematic."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import sheet  # noqa: E402

SUPPLIES = {"vdd", "vss", "vdd_logic"}
OUTPUTS = {
    "bias": {"ibias_ota", "ibias_comp_a", "ibias_comp_b"},
    "clock_driver": {"clock_out"},
    "comparator": {"out"},
    "ota": {"out"},
    "power_switch": {"power_good", "core_on", "core_off", "latch_clear", "gate_open", "clock_ready", "vdd_logic"},
    "sr_latch": {"q", "qb"},
    "switch_supply": {"vswitch"},
    "tap_string": {"v1", "vgate"},
}
BOTH_WAYS = {
    "composite_resistor": {"r_top"},
    "ramp": {"r_top", "ramp_a", "ramp_b"},
    "ramp_capacitor": {"ramp_a", "ramp_b"},
}


def directions(cell):
    result = {}
    for port in cell.ports:
        if port in OUTPUTS.get(cell.name, ()):
            result[port] = "out"
        elif port in SUPPLIES or port in BOTH_WAYS.get(cell.name, ()):
            result[port] = "inout"
        else:
            result[port] = "in"
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("schematic", type=Path)
    args = parser.parse_args()
    cell = sheet.parse(args.netlist.read_text())
    args.schematic.write_text(sheet.draw(cell, directions(cell)))


if __name__ == "__main__":
    try:
        main()
    except (sheet.SheetError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
