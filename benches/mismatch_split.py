"""Splits the untrimmed frequency spread of the oscillator bench into its blocks.

Reruns each mismatch sample of a `signoff sim ... oscillator --corner tt`
run with the kit's mismatch left on in one block (or a group joined by '+')
and set to zero in every other: a `.param mismatch_factor=0` inside a block's
subcircuit reaches the kit devices below it. Prints each block's relative
sigma of the frequency; without correlation between blocks their squares add
up to the whole circuit's.
"""

import argparse
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from festrimclock import ngspice  # noqa: E402
from festrimclock.wakeup import CELLS as BLOCKS  # noqa: E402  the core's leaf cells
DEFAULT_GROUPS = ",".join(BLOCKS[:8]) + ",sr_latch+clock_driver+power_switch"


def with_mismatch_in(cells, keep):
    """The cells with mismatch_factor set to zero inside every block not in keep."""
    lines = cells.splitlines()
    out = []
    index = 0
    found = set()
    while index < len(lines):
        out.append(lines[index])
        match = re.match(r"(?i)^\.subckt\s+(\S+)", lines[index])
        if match:
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                out.append(lines[index])
            name = match.group(1)
            if name in BLOCKS:
                found.add(name)
                if name not in keep:
                    out.append(".param mismatch_factor=0")
        index += 1
    missing = set(keep) - found
    if missing:
        raise ValueError("no subcircuit for " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n"


def frequency(sample, group, folder):
    text = (sample / "cells.spice").read_text()
    cells = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(with_mismatch_in(text, group.split("+")))
    deck = (sample / "run.sp").read_text()
    if ".include cells.spice" not in deck:
        raise ValueError(f"{sample / 'run.sp'} does not include cells.spice")
    log = ngspice.run(deck, "run", folder)
    match = re.search(r"^freq_mhz = (\S+)", log, re.M)
    if not match:
        raise ngspice.SimulationError(f"{folder}: no freq_mhz printed")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the oscillator bench's folder of a signoff run with samples, holding tt_sample_N")
    parser.add_argument("--groups", default=DEFAULT_GROUPS)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "mismatch_split")
    args = parser.parse_args()
    groups = args.groups.split(",")
    samples = [args.spec / f"tt_sample_{n}" for n in range(1, args.samples + 1)]
    for sample in samples:
        if not (sample / "cells.spice").exists():
            sys.exit(f"error: {sample} holds no cells.spice")
    jobs = [(group, n, sample) for group in groups for n, sample in enumerate(samples, 1)]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        values = list(pool.map(lambda job: frequency(job[2], job[0], args.folder / job[0] / f"sample_{job[1]}"), jobs))
    print(f"{len(samples)} samples; relative sigma of freq_mhz with mismatch in one block alone")
    total = 0.0
    for group in groups:
        these = [value for (name, _, _), value in zip(jobs, values) if name == group]
        sigma = 100.0 * statistics.stdev(these) / statistics.mean(these)
        total += sigma ** 2
        print(f"{group:40s} {statistics.mean(these):.5f} MHz  {sigma:.3f}%")
    print(f"{'root sum of squares':40s} {'':11s}  {total ** 0.5:.3f}%")


if __name__ == "__main__":
    main()
