"""Each block's shortest bench at the crossings of the specified ranges, then again without ng_nomodcheck."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/crossings.toml"
CORNERS = ("slow_hot", "fast_hot_low", "fast_cold", "slow_passives_low", "fast_passives_high", "typical_low",
           "tt", "slow", "fast")
# bench: the blocks that it judges
BENCHES = {
    "bias": "bias",
    "ota": "ota, composite_resistor, tap_string",
    "comparator": "comparator, sr_latch",
    "oscillator": "whole core, clock_driver, ramp, ramp_capacitor",
    "supply": "power_switch, gate-level qualifier",
    "deadlock": "sr_latch in the dead state",
}
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")
FATAL = re.compile(r"fatal|error", re.IGNORECASE)


def simulate(bench, folder, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
               "--out", str(folder), "-j", str(cores)]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == bench and match.group(2) in CORNERS:
            figures[match.group(2)] = match.group(3)
    return result.returncode, figures


def model_check(folder, bench, corner):
    """Reruns the corner's deck with the kit's parameter checks on; returns the first fatal line or None."""
    run = folder / "spec" / bench / corner
    deck = run / "run.sp"
    init = folder / "spice" / ".spiceinit"
    if not deck.exists() or not init.exists():
        return "no deck to rerun"
    lines = [line for line in init.read_text().splitlines() if "ng_nomodcheck" not in line]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=1800)
    (run / "modcheck.log").write_text(result.stdout)
    for line in result.stdout.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            return line.strip()
    return None if result.returncode == 0 else f"ngspice exited {result.returncode}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args()

    failures = 0
    print("| bench | blocks | corner | figures | parameter check |")
    print("|---|---|---|---|---|")
    for bench in args.benches:
        folder = args.folder / bench
        code, figures = simulate(bench, folder, args.cores)
        for corner in CORNERS:
            check = model_check(folder, bench, corner)
            shown = figures.get(corner, "no figure")
            failures += corner not in figures or check is not None
            print(f"| {bench} | {BENCHES.get(bench, '')} | {corner} | {shown} | {check or 'passed'} |")
        if code != 0:
            print(f"signoff sim {bench} exited {code}, see {folder / 'sim.log'}")
    print(f"crossing runs with a missing figure or a failed parameter check: {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
