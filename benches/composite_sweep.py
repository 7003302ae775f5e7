"""Composite resistor search: triode size, gate tap voltage and shunt against drift and trim range."""

import argparse
import itertools
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from festrimclock import ngspice  # noqa: E402

V1 = 0.5
R_NOMINAL = 250e3
R_CODE0 = 0.77 * R_NOMINAL
R_CODE127 = 1.345 * R_NOMINAL
TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)
SHEET = 325.0                  # res_high_po body, Ohm per square
WIDTH = 1.41                   # the generator's width, as in the cell
HEAD = 345.8 / (WIDTH + 0.156) # one head element a resistor

RATIOS = (0.25, 0.5, 1.0, 2.0, 4.0)
TRIODE_LENGTH = 2.0
SHUNTS = (None, 25e3, 50e3, 100e3)
POLY = np.arange(90e3, 345e3, 5e3)
VGATE = np.arange(0.50, 1.2001, 0.005)


def branches():
    return list(itertools.product(range(len(RATIOS)), range(len(SHUNTS)), range(len(POLY))))


def deck(header):
    lines = ["composite resistor sweep", header, "vgate vg 0 0.8"]
    for index, (ratio, shunt, poly) in enumerate(branches()):
        width = RATIOS[ratio] * TRIODE_LENGTH
        length = (POLY[poly] - HEAD) * WIDTH / SHEET
        lines.append(f"vtop{index} top{index} 0 {V1}")
        lines.append(f"xr{index} top{index} mid{index} 0 sky130_fd_pr__res_high_po w={WIDTH} l={length:.3f}")
        lines.append(
            f"xm{index} mid{index} vg 0 0 sky130_fd_pr__nfet_01v8 w={width:.3f} l={TRIODE_LENGTH} "
            f"ad={0.29 * width:.3f} as={0.29 * width:.3f} pd={2 * width + 0.58:.3f} ps={2 * width + 0.58:.3f}"
        )
        if SHUNTS[shunt] is not None:
            shunt_length = (SHUNTS[shunt] - HEAD) * WIDTH / SHEET
            lines.append(f"xs{index} mid{index} 0 0 sky130_fd_pr__res_high_po w={WIDTH} l={shunt_length:.3f}")
    count = len(branches())
    saves = " ".join(f"i(vtop{index})" for index in range(count))
    lines += [
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"dc vgate {VGATE[0]} {VGATE[-1] + 1e-4} {VGATE[1] - VGATE[0]}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, process, res, temp):
    header = ngspice.kit_header(process=process, res=res, cap=res, temp=temp)
    name = f"sweep_{process}_{res}_{temp:+.0f}".replace("+", "p").replace("-", "m")
    run_folder = Path(folder) / name
    ngspice.run(deck(header), name, run_folder)
    data = np.loadtxt(run_folder / "sweep.txt", skiprows=1, ndmin=2)
    currents = -data[:, 1:]
    return (V1 / currents).reshape(len(VGATE), len(RATIOS), len(SHUNTS), len(POLY))


def poly_for(resistance, target):
    """Poly length (as resistance) that gives the target total at each gate voltage."""
    return np.interp(target, resistance, POLY)


def evaluate(table):
    """Drift and trim range for every triode size, shunt and gate voltage."""
    reference = table[27.0]
    results = []
    for ratio, shunt in itertools.product(range(len(RATIOS)), range(len(SHUNTS))):
        for gate_index, vgate in enumerate(VGATE):
            total = reference[gate_index, ratio, shunt]
            if not np.all(np.diff(total) > 0) or total[0] > R_NOMINAL or total[-1] < R_NOMINAL:
                continue
            poly = poly_for(total, R_NOMINAL)
            drift = {}
            for temp in TEMPERATURES:
                at_temp = np.interp(poly, POLY, table[temp][gate_index, ratio, shunt])
                drift[temp] = R_NOMINAL / at_temp - 1.0
            low = np.interp(poly - (R_NOMINAL - R_CODE0), POLY, total)
            high = np.interp(poly + (R_CODE127 - R_NOMINAL), POLY, total)
            f_max, f_min = 1.0 / low, 1.0 / high
            results.append({
                "ratio": RATIOS[ratio],
                "width": RATIOS[ratio] * TRIODE_LENGTH,
                "shunt": SHUNTS[shunt],
                "vgate": round(float(vgate), 4),
                "poly": float(poly),
                "triode_share": float(1.0 - poly / R_NOMINAL),
                "drift_pct": {f"{temp:.0f}": 100.0 * value for temp, value in drift.items()},
                "ends_pct": 100.0 * (drift[125.0] - drift[-40.0]),
                "worst_pct": 100.0 * max(abs(value) for value in drift.values()),
                "range_pct": 100.0 * (f_max - f_min) / (f_max + f_min),
            })
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/composite_sweep")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="typical")
    parser.add_argument("--output", default=None)
    arguments = parser.parse_args()

    table = {temp: simulate(arguments.folder, arguments.process, arguments.res, temp) for temp in TEMPERATURES}
    results = evaluate(table)
    if not results:
        raise SystemExit("no sweep point reaches the nominal resistance")

    # BEST POINT PER SIZE AND SHUNT
    best = {}
    for result in results:
        key = (result["ratio"], result["shunt"])
        if key not in best or result["worst_pct"] < best[key]["worst_pct"]:
            best[key] = result
    for result in sorted(best.values(), key=lambda item: item["worst_pct"]):
        shunt = "none" if result["shunt"] is None else f"{result['shunt'] / 1e3:.0f}k"
        temps = " ".join(f"{value:+.2f}" for value in result["drift_pct"].values())
        print(f"W/L {result['ratio']:5.2f} shunt {shunt:>5} vgate {result['vgate']:.3f} "
              f"triode share {result['triode_share']:.3f} drift {temps} worst {result['worst_pct']:.2f} "
              f"range {result['range_pct']:.1f}")
    if arguments.output:
        Path(arguments.output).write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
