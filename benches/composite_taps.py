"""Tap response of the composite resistor cell: current offsets from 27 C at every tap, trim range and switch figures."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))
from festrimclock import ngspice  # noqa: E402
from composite_resistor import BITS, SWITCH_LENGTH, SWITCH_MODEL, SWITCH_WIDTH, UNIT_OHMS  # noqa: E402

V1 = 0.5
R_NOMINAL = 250e3
VREF = 1.2
STRING_UNITS = 144
FIRST_TAP = 54
TAPS = 32
CODES = (*range(0, 128, 8), 127)  # R is linear in the code, so the rest is interpolated
TEMPERATURES = (-40.0, 27.0, 125.0)
TARGET_PCT = 1.5                # expected 125 C offset that cancels the rest of the loop
ENDS = (0.8, 1.3)               # code ends that the slow and fast corners use, in tt resistance
CORNERS = {"tt": ("tt", "typical", 1.8), "ss": ("ss", "high", 1.62), "ff": ("ff", "low", 1.98)}
SWITCH_TOP = 0.45               # highest switch source, at the top of the array
SWITCH_LEVEL = 1.45             # V, the switch supply's output
SWITCHES = sum(count for _, count in BITS)


def tap_voltages():
    return (FIRST_TAP + np.arange(TAPS)) * VREF / STRING_UNITS


def deck(header, vdd):
    taps = tap_voltages()
    lines = ["composite resistor tap response", header,
             f".include {ROOT}/build/cells/composite_resistor.spice",
             f"vsupply vdd 0 {vdd}", f"vswitch vswitch 0 {SWITCH_LEVEL}", "vgate_source gate_source 0 0.55", "rgate gate_source gate 1k",
             "vhigh high_source 0 {vdd}".replace("{vdd}", str(vdd)), "vlow low_source 0 0"]
    for code in CODES:
        pins = " ".join(f"c{code}_{bit}" for bit in range(7))
        for bit in range(7):
            level = "high_source" if code >> bit & 1 else "low_source"
            lines.append(f"rc{code}_{bit} {level} c{code}_{bit} 1k")
        lines.append(f"vtop{code} top{code} 0 {V1}")
        lines.append(f"xr{code} top{code} gate {pins} vswitch 0 composite_resistor")

    # unit switch on and off, worst source level
    area, perimeter = 0.29 * SWITCH_WIDTH, 2 * (SWITCH_WIDTH + 0.29)
    geometry = f"w={SWITCH_WIDTH:g} l={SWITCH_LENGTH:g} ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"
    lines += [f"von_drain on_drain 0 {SWITCH_TOP + 0.01}", f"von_source on_source 0 {SWITCH_TOP}",
              f"xswitch_on on_drain vswitch on_source 0 sky130_fd_pr__{SWITCH_MODEL} {geometry}",
              "voff_drain off_drain 0 0.33", "voff_source off_source 0 0.3",
              f"xswitch_off off_drain 0 off_source 0 sky130_fd_pr__{SWITCH_MODEL} {geometry}"]
    saves = " ".join(f"i(vtop{code})" for code in CODES)
    lines += [".control", f"save {saves} i(von_drain) i(voff_drain)", "op",
              "print i(von_drain) i(voff_drain)",
              f"dc vgate_source {taps[0]:.6f} {taps[-1] + 1e-5:.6f} {taps[1] - taps[0]:.6f}",
              "set wr_singlescale", f"wrdata taps.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, corner, temp):
    process, res, vdd = CORNERS[corner]
    header = ngspice.kit_header(process=process, res=res, cap=res, temp=temp, vdd=vdd)
    run_folder = Path(folder) / f"{corner}_{temp:g}"
    log = ngspice.run(deck(header, vdd), "taps", run_folder)
    switch = {}
    for line in log.splitlines():
        for key in ("von_drain", "voff_drain"):
            if line.strip().startswith(f"i({key})"):
                switch[key] = float(line.split("=")[1])
    if len(switch) != 2:
        raise ngspice.SimulationError(f"{corner} {temp:g} C: switch currents missing from the log")
    data = np.loadtxt(run_folder / "taps.txt", skiprows=0, ndmin=2)
    if data.shape != (TAPS, len(CODES) + 1):
        raise ngspice.SimulationError(f"{run_folder}/taps.txt: shape {data.shape}, expected {(TAPS, len(CODES) + 1)}")
    simulated = -data[:, 1:]
    current = np.array([np.interp(np.arange(128), CODES, 1.0 / row) for row in simulated])
    current = 1.0 / current
    return current, 0.01 / -switch["von_drain"], -switch["voff_drain"]


def code_for(resistance, target):
    """Integer code whose 27 C resistance is nearest the target."""
    return int(np.argmin(np.abs(resistance - target)))


def response(currents, code_of_tap):
    hot, cold = [], []
    for tap in range(TAPS):
        code = code_of_tap[tap]
        reference = currents[27.0][tap, code]
        hot.append(100 * (currents[125.0][tap, code] / reference - 1))
        cold.append(100 * (currents[-40.0][tap, code] / reference - 1))
    hot, cold = np.array(hot), np.array(cold)
    departure = cold - hot * (-40.0 - 27.0) / (125.0 - 27.0)
    return hot, cold, departure


def design_branch(hot):
    """Taps of the rising stretch that ends at the largest 125 C offset."""
    top = int(np.argmax(hot))
    first = top
    while first > 0 and hot[first - 1] < hot[first]:
        first -= 1
    return first, top


def at_target(hot, departure, first, top):
    taps = np.arange(first, top + 1)
    if not hot[first] <= TARGET_PCT <= hot[top]:
        return None
    tap = float(np.interp(TARGET_PCT, hot[taps], taps))
    low = int(np.floor(tap))
    steps = np.abs(np.diff(departure[max(first, low - 1):min(top, low + 2) + 1]))
    return tap, float(np.interp(TARGET_PCT, hot[taps], departure[taps])), float(steps.max()), \
        float(np.diff(hot[max(first, low - 1):min(top, low + 2) + 1]).max())


def trim_range(resistance):
    steps = np.diff(resistance) / resistance[:-1]
    span = (resistance[-1] - resistance[0]) / (resistance[-1] + resistance[0])
    return resistance[0], resistance[-1], 100 * span, 100 * steps.max(), bool(np.all(steps > 0))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/composite_taps")
    parser.add_argument("--corners", default="tt,ss,ff")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    jobs = [(corner, temp) for corner in corners for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: simulate(arguments.folder, *job), jobs)))

    volts = tap_voltages()
    ends = None
    for corner in corners:
        currents = {temp: runs[corner, temp][0] for temp in TEMPERATURES}
        resistance = V1 / currents[27.0]
        nominal = [code_for(resistance[tap], R_NOMINAL) for tap in range(TAPS)]
        hot, cold, departure = response(currents, nominal)
        first, top = design_branch(hot)
        found = at_target(hot, departure, first, top)

        print(f"\n{corner}: 0.5 V across r_top, code for 250 kOhm at 27 C at each tap")
        print(" tap  vgate/V  code  -40 C/%  125 C/%  -40 C from line/%")
        for tap in range(TAPS):
            mark = "*" if first <= tap <= top else " "
            print(f"{tap:4d}{mark} {volts[tap]:.4f}  {nominal[tap]:4d}  {cold[tap]:+7.2f}  {hot[tap]:+7.2f}  {departure[tap]:+7.2f}")
        print(f"design branch (*): taps {first} to {top}, 125 C offset {hot[first]:+.2f} to {hot[top]:+.2f}%")
        if found is None:
            print(f"target {TARGET_PCT:+.1f}% not on the design branch")
            continue
        tap, centre, departure_step, hot_step = found
        print(f"target {TARGET_PCT:+.1f}%: tap {tap:.2f}, -40 C from line {centre:+.2f}%, "
              f"largest step of that near the target {departure_step:.2f}%, of the 125 C offset {hot_step:.2f}%")

        chosen = int(round(tap))
        if corner == corners[0]:
            ends = [code_for(resistance[chosen], end * R_NOMINAL) for end in ENDS]
        for code in ends:
            hot_end, cold_end, departure_end = response(currents, [code] * TAPS)
            first_end, top_end = design_branch(hot_end)
            found_end = at_target(hot_end, departure_end, first_end, top_end)
            text = "target off the branch" if found_end is None else \
                f"target at tap {found_end[0]:.2f}, -40 C from line {found_end[1]:+.2f}%, step {found_end[2]:.2f}%"
            print(f"code {code:3d} ({resistance[chosen, code] / 1e3:.1f} kOhm at 27 C): branch taps {first_end} to {top_end}, "
                  f"{hot_end[first_end]:+.2f} to {hot_end[top_end]:+.2f}%, {text}")

        for temp in (27.0, 125.0):
            low, high, span, step, monotonic = trim_range(V1 / currents[temp][chosen])
            print(f"trim at tap {chosen}, {temp:g} C: code 0 {low / 1e3:.1f} kOhm, code 127 {high / 1e3:.1f} kOhm, "
                  f"ratio {high / low:.4f}, range {span:.2f}%, largest step {step:.3f}%, monotonic {monotonic}")
        _, switch_ohms, leakage = runs[corner, 125.0]
        print(f"125 C: unit switch {switch_ohms:.1f} Ohm at {SWITCH_TOP} V source ({switch_ohms / UNIT_OHMS:.4f} of a unit, "
              f"which is r / R_lsb), off drain current {leakage * 1e12:.2f} pA per unit, "
              f"{SWITCHES * leakage * 1e9:.3f} nA for all {SWITCHES} with code 127")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
