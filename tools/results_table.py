"""Results table of a whole signoff run, from its values.csv, for the README and the datasheet."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# Where each row's figure comes from. "extracted core": the OTA, composite
# resistor, ramp capacitors and comparators from their extracted layouts, and
# the other blocks from their schematics.
SOURCES = {
    "trim_range": "model",
    "trim_step": "model",
    "trim_monotonic": "model",
    "model_agreement": "model against extracted core",
    "qualifier_bench": "RTL and model",
    "qualifier_reset": "RTL",
    "flow_violations": "routed gates",
    "setup_slack_slow": "routed gates",
    "hold_slack_slow": "routed gates",
    "setup_slack_fast": "routed gates",
    "hold_slack_fast": "routed gates",
    "bias_startup": "schematic",
    "switch_supply_phase_margin": "schematic",
    "switch_level_supply": "schematic",
    "switch_supply_settling": "schematic",
    "loop_delay_supply": "model's block runs of the extracted core",
    "loop_delay_curvature": "model's block runs of the extracted core",
}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    unit = "" if not unit else (unit if unit == "%" else " " + unit)
    if low is not None and high is not None and low == -high:
        return f"±{high:g}{unit}"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return f"at least {low:g}{unit}"


def met(row, texts):
    low, high = row.get("min"), row.get("max")
    return all((low is None or float(text) >= low) and (high is None or float(text) <= high) for text in texts)


def number(text):
    value = float(text)
    if value == int(value) and abs(value) < 1e4:
        return f"{int(value)}"
    return f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/festrimclock/spec"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/festrimclock.limits.toml"))
    parser.add_argument("--project", type=Path, default=Path("signoff/festrimclock.toml"))
    args = parser.parse_args()

    rows = tomllib.loads(args.limits.read_text()).get("spec", [])
    rows += tomllib.loads(args.project.read_text()).get("spec", [])
    values = defaultdict(dict)
    with open(args.spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0]
            values[record["row"]][corner] = record["value"]

    print("| row | limit | tt | slow | fast | status | source | bench |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        found = values.get(name)
        if not found:
            raise SystemExit(f"error: no value of row {name} in {args.spec / 'values.csv'}")
        cells = [number(found[corner]) if corner in found else "" for corner in CORNERS]
        samples = f", {row['samples']} samples" if "samples" in row else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        source = SOURCES.get(name, "extracted core")
        bench = row["figure"].split(".")[0]
        status = "met" if met(row, found.values()) else "missed"
        print(f"| {name}{stretch}{samples} | {limit_text(row)} | " + " | ".join(cells)
              + f" | {status} | {source} | {bench} |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
