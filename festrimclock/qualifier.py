"""The qualifier's logic bench around the real-number model and its reset test in Icarus, run by signoff as the qualifier bench."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/wakeup_qualifier.sv"
MODEL = ROOT / "model/festrimclock_model.sv"
BENCH = ROOT / "benches/qualifier_tb.sv"
RESET = ROOT / "benches/qualifier_reset_tb.sv"


class BenchError(RuntimeError):
    pass


def count(log, name):
    """The one 'name = N' line of a log."""
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = N' in the log, expected 1")
    return int(found[0])


def failures(log):
    """The bench's failure count, which must agree with its FAIL lines."""
    total = count(log, "failures")
    listed = len(re.findall(r"^FAIL", log, re.MULTILINE))
    if listed != total:
        raise BenchError(f"failures = {total}, but {listed} FAIL lines")
    return total


def simulate(name, top, sources, folder):
    """Compile with Icarus, run, and return the log; a compile error or an unfinished run raises."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    steps = (
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)] + [str(source) for source in sources],
        ["vvp", "-n", str(image)],
    )
    outputs = []
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as exc:
            raise BenchError(f"{command[0]} cannot run: {exc}") from exc
        outputs.append(result.stdout)
        (folder / f"{name}.log").write_text("".join(outputs))
        if result.returncode != 0:
            raise BenchError(f"{name}: {command[0]} exited with {result.returncode}:\n" + result.stdout[-2000:])
    log = outputs[-1]
    if "$finish called" not in log:
        raise BenchError(f"{name}: the simulation stopped before $finish")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="model source (default: %(default)s)")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise BenchError("no run folder: SIGNOFF_DIR unset and no --out")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    bench = simulate("qualifier_tb", "qualifier_tb", [RTL, args.model.resolve(), BENCH], folder)
    reset = simulate("qualifier_reset_tb", "qualifier_reset_tb", [RTL, RESET], folder)
    failed = failures(bench) + failures(reset)
    unknown = count(reset, "unknown_outputs")
    for line in bench.splitlines() + reset.splitlines():
        if not re.match(r"(failures|unknown_outputs) = ", line):
            print(line)
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
