"""Splits the off current of a supply bench run by block, each block on its own 0 V source on vdd."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

WINDOW = ("12u", "14u")  # the supply bench's off window


def split_deck(text):
    """The run's deck with a sense source in each block's vdd and in the qualifier's switched supply."""
    core = re.search(r"(?s)\.subckt festrimclock_core .*?\n\.ends", text)
    if core is None:
        raise ValueError("no festrimclock_core subcircuit in the deck")
    lines, blocks = [], []
    for line in core.group(0).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and " vdd " in f" {line} ":
            blocks.append(words[0][1:])
            lines += [re.sub(r"(?<= )vdd(?= |$)", f"vdd_{blocks[-1]}", line), f"vsense_{blocks[-1]} vdd vdd_{blocks[-1]} 0"]
        elif words and words[0] == "+" and blocks and " vdd " in f" {line} ":
            lines.append(re.sub(r"(?<= )vdd(?= |$)", f"vdd_{blocks[-1]}", line))
        else:
            lines.append(line)
    text = text.replace(core.group(0), "\n".join(lines))
    text, count = re.subn(r"(?m)^(xqualifier .*) vdd_logic vss qualifier$",
                          r"\1 vdd_logic_sense vss qualifier\nvsense_qualifier vdd_logic vdd_logic_sense 0", text)
    if count != 1:
        raise ValueError("no gate-level qualifier instance in the deck")
    sources = [f"v.xdut.xcore.vsense_{block}" for block in blocks] + ["v.xdut.vsense_qualifier", "vsupply", "vreference"]
    names = blocks + ["qualifier", "supply", "reference"]
    control = [".control", "save " + " ".join(f"i({source})" for source in sources), "tran 2n 14u"]
    control += [f"meas tran {name} avg i({source}) from={WINDOW[0]} to={WINDOW[1]}" for name, source in zip(names, sources)]
    control.append(".endc")
    text, count = re.subn(r"(?s)\.control.*\.endc", "\n".join(control), text)
    if count != 1:
        raise ValueError("no .control block in the deck")
    return text, names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a supply run folder of signoff sim, holding run.sp and cells.spice")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    text, names = split_deck((args.run / "run.sp").read_text())
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "split.sp").write_text(text)
    (args.out / "cells.spice").write_text((args.run / "cells.spice").read_text())
    (args.out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=args.out, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (args.out / "split.log").write_text(result.stdout)
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+.\deE]+)", result.stdout))
    missing = [name for name in names if name not in values]
    if result.returncode != 0 or missing:
        raise ValueError("split run failed, no value for " + ", ".join(missing or ["(ngspice error)"]))
    for name in names:
        sign = -1 if name == "supply" else 1
        print(f"{name} = {sign * float(values[name]) * 1e9:.2f} nA")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
