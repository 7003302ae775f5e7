"""Splits the change of the half period between 1.62, 1.8 and 1.98 V into its contributors."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from festrimclock import ngspice, trim  # noqa: E402
from festrimclock.extract import crossings  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
PROBES = ("v(xdut.ramp_a)", "v(xdut.v1)", "v(xdut.r_top)", "v(clock_raw)")
NAMES = ("ramp_a", "v1", "r_top", "clock_raw")
MEASURE_FROM = 2.0e-6
STOP = 6.0e-6
SLOPE_LEVELS = (0.1, 0.4)       # V, the part of ramp A that gives its slope
RESISTOR = re.compile(r"(?m)^(xresistor r_top vgate f0 f1 f2 f3 f4 f5 f6) (\S+) (vss composite_resistor)$")


def header_of(run):
    """The models and options of a signoff run folder, without its temperature and supply.

    A command bench's folder holds them in header.spice, a deck's folder at the
    top of run.sp.
    """
    if (run / "header.spice").exists():
        return (run / "header.spice").read_text()
    lines = []
    for line in (run / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            return "\n".join(lines) + "\n.temp 27\n.param vdd=1.8\n"
        if not re.match(r"(?i)^\.(temp|param\s+vdd\s*=)", line):
            lines.append(line)
    raise ValueError(f"{run / 'run.sp'} does not include cells.spice")


def core_text(hold):
    """The core, with the array's switch drivers on a fixed source when hold is a voltage."""
    text = (ROOT / "spice" / "festrimclock_core.spice").read_text()
    if hold is None:
        return text
    text, count = RESISTOR.subn(rf"\1 switch_hold \3\nvhold switch_hold vss {hold:g}", text)
    if count != 1:
        raise ValueError("no composite_resistor instance to rewire in the core")
    return text


def simulate(run, folder, point, hold):
    deck = f"festrimclock supply decomposition {point}\n" + trim.point_header(header_of(run), point)
    deck += f".include {(run / 'cells.spice').resolve()}\n"
    deck += trim.bench_circuit(point, probes=PROBES, stop=f"{STOP * 1e6:g}u", waves="waves.txt")
    deck = deck.replace(f".include {ROOT}/spice/festrimclock_core.spice\n", core_text(hold) + "\n")
    ngspice.run(deck, "point", folder)
    return ngspice.read_wrdata(folder / "waves.txt", NAMES)


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise ValueError(f"no edge after {start:g} s")
    return later[0]


def half_periods(wave, vdd):
    """Mean of each part of ramp A's half period over the whole ones after MEASURE_FROM."""
    time, ramp, v1, top = wave["time"], wave["ramp_a"], wave["v1"], wave["r_top"]
    released = crossings(time, wave["clock_raw"], vdd / 2, rising=False)
    released = released[released > MEASURE_FROM]
    rows = []
    for start in released:
        try:
            end = first_after(crossings(time, wave["clock_raw"], vdd / 2), start)
            cross = first_after(crossings(time, ramp - v1, 0.0), start)
            low, high = (first_after(crossings(time, ramp, level), start) for level in SLOPE_LEVELS)
        except ValueError:
            break
        if not start < low < high < cross < end:
            break
        slope = (SLOPE_LEVELS[1] - SLOPE_LEVELS[0]) / (high - low)
        threshold = float(np.interp(cross, time, v1))
        window = (time > low) & (time < high)
        rows.append({
            "half_ns": 1e9 * (end - start),
            "delay_ns": 1e9 * (end - cross),
            "threshold_mv": 1e3 * threshold,
            "slope_v_us": 1e-6 * slope,
            "start_ns": 1e9 * (cross - start - threshold / slope),
            "top_mv": 1e3 * float(np.mean(top[window])),
        })
    if len(rows) < 2:
        raise ValueError("fewer than two whole half periods after the settling time")
    return {key: float(np.mean([row[key] for row in rows])) for key in rows[0]}


def decompose(parts):
    """Contributors to the change of the half period from 1.8 V, in percent of it."""
    nominal = parts[1.8]
    rows = {}
    for vdd in (1.62, 1.98):
        here = parts[vdd]
        ramp_nominal = nominal["threshold_mv"] / 1e3 / nominal["slope_v_us"] * 1e3
        rows[vdd] = {
            "half period": here["half_ns"] - nominal["half_ns"],
            "loop t_d": here["delay_ns"] - nominal["delay_ns"],
            "threshold at the crossing": (here["threshold_mv"] - nominal["threshold_mv"]) / 1e3 / nominal["slope_v_us"] * 1e3,
            "ramp current": ramp_nominal * (nominal["slope_v_us"] / here["slope_v_us"] - 1.0),
            "ramp start": here["start_ns"] - nominal["start_ns"],
        }
        rows[vdd] = {key: 100.0 * value / nominal["half_ns"] for key, value in rows[vdd].items()}
        rows[vdd]["r_top, mean over the ramp"] = 100.0 * (here["top_mv"] / nominal["top_mv"] - 1.0)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder of a whole-circuit bench, holding cells.spice and run.sp or header.spice")
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--codes", default="1,23", help="frequency code and tap code")
    parser.add_argument("--hold", type=float, help="drive the array's switch drivers from this fixed voltage")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "supply_decomposition")
    args = parser.parse_args()
    freq_code, tap_code = (int(code) for code in args.codes.split(","))

    def one(vdd):
        point = trim.Point(freq_code, tap_code, args.temp, vdd)
        name = f"f{freq_code:03d}_t{tap_code:02d}_{args.temp:g}C_{vdd:g}V" + ("" if args.hold is None else f"_hold{args.hold:g}")
        return vdd, half_periods(simulate(args.run, args.folder / name, point, args.hold), vdd)

    with ThreadPoolExecutor(max_workers=3) as pool:
        parts = dict(pool.map(one, SUPPLIES))
    print(f"codes {freq_code}, {tap_code} at {args.temp:g} C" + ("" if args.hold is None else f", switch drivers on {args.hold:g} V"))
    print("supply  half_ns  delay_ns  threshold_mv  slope_v_us  start_ns  top_mv")
    for vdd in SUPPLIES:
        row = parts[vdd]
        print(f"{vdd:6.2f}  {row['half_ns']:7.2f}  {row['delay_ns']:8.3f}  {row['threshold_mv']:12.3f}  "
              f"{row['slope_v_us']:10.5f}  {row['start_ns']:8.3f}  {row['top_mv']:6.2f}")
    rows = decompose(parts)
    print("change from 1.8 V, % of the half period     1.62 V    1.98 V")
    for key in rows[1.62]:
        print(f"{key:40s}  {rows[1.62][key]:+8.3f}  {rows[1.98][key]:+8.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
