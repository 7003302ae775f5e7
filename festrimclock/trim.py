"""Two-temperature trim of the whole oscillator, run by signoff as the trim bench.

The search functions take a simulate(points) callable that returns the output
frequency in MHz for each Point, so that the same steps run on the transistor
circuit here and on any other model of the period.
"""

import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from festrimclock import ngspice
from festrimclock.extract import period_and_duty

Point = namedtuple("Point", "freq_code tap_code temp vdd")

TARGET_MHZ = 1.000
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
HOT_TEMP = 125.0
FREQ_CODES = range(0, 128)
TAP_CODES = range(0, 32)
FIT_CODES = (32, 96)  # two codes far apart for the 1/(a + b code) fit
TAP_PAIR = (8, 16)  # two tap codes around the nominal gate voltage
TAP_NOMINAL = 12
# Design constant: f(125 C)/f(27 C) - 1 that centres the bow of the drift.
# From the composite-resistor sweep at tt, vgate 0.550 V (doc/notes/temperature_compensation.rst).
HOT_OFFSET_PCT = -0.12
DRIFT_TEMPS = (-40.0, 27.0, 85.0, 125.0)
DRIFT_VDDS = (1.62, 1.8, 1.98)


class TrimError(RuntimeError):
    pass


def error_pct(mhz, target=TARGET_MHZ):
    return 100.0 * (mhz / target - 1.0)


def fit_code(codes, mhz, target=TARGET_MHZ):
    """Code for the target from two runs, with the period linear in the code: 1/f = a + b code."""
    (c1, c2), (f1, f2) = codes, mhz
    if c1 == c2:
        raise TrimError("the fit needs two different codes")
    slope = (1.0 / f2 - 1.0 / f1) / (c2 - c1)
    if slope <= 0:
        raise TrimError(f"the period does not rise with the code: {f1:g} MHz at {c1}, {f2:g} MHz at {c2}")
    offset = 1.0 / f1 - slope * c1
    return code_for(offset, slope, target), offset, slope


def code_for(offset, slope, target=TARGET_MHZ):
    """Frequency code whose period a + b code is nearest the target's."""
    return clamp(round((1.0 / target - offset) / slope), FREQ_CODES)


def clamp(code, codes):
    return max(codes[0], min(codes[-1], int(code)))


def nearest_code(simulate, guess, tap_code, target=TARGET_MHZ):
    """Walk from the guess to the frequency code nearest the target at 27 C and 1.8 V."""
    tried = {}
    wanted = [clamp(guess + step, FREQ_CODES) for step in (-1, 0, 1)]
    while True:
        wanted = sorted(set(code for code in wanted if code not in tried))
        if wanted:
            results = simulate([Point(code, tap_code, TRIM_TEMP, TRIM_VDD) for code in wanted])
            tried.update(zip(wanted, results))
        best = min(sorted(tried), key=lambda code: abs(tried[code] - target))
        if best == min(tried) and best > FREQ_CODES[0]:
            wanted = [best - 1]
        elif best == max(tried) and best < FREQ_CODES[-1]:
            wanted = [best + 1]
        else:
            return best, tried[best]


def tap_for_offset(taps, offsets_pct, wanted_pct=HOT_OFFSET_PCT):
    """Tap code that puts f(125 C)/f(27 C) - 1 at the design constant, interpolated between two taps."""
    (t1, t2), (o1, o2) = taps, offsets_pct
    if o1 == o2:
        raise TrimError(f"the hot offset does not move with the tap: {o1:g}% at taps {t1} and {t2}")
    return clamp(round(t1 + (wanted_pct - o1) * (t2 - t1) / (o2 - o1)), TAP_CODES)


def worst(values):
    """The signed value of largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise TrimError("no values to pick the worst from")
    return max(values, key=abs)


def trim(simulate, target=TARGET_MHZ, log=print):
    """The three steps of the trim, then the drift over temperature and supply at the trimmed codes."""
    fits = simulate([Point(code, TAP_NOMINAL, TRIM_TEMP, TRIM_VDD) for code in FIT_CODES])
    guess, _, slope = fit_code(FIT_CODES, fits, target)
    first_code, _ = nearest_code(simulate, guess, TAP_NOMINAL, target)
    log(f"step 1: {fits[0]:.5f} MHz at code {FIT_CODES[0]}, {fits[1]:.5f} MHz at {FIT_CODES[1]}, code {first_code}")

    corners = [Point(first_code, tap, temp, TRIM_VDD) for tap in TAP_PAIR for temp in (TRIM_TEMP, HOT_TEMP)]
    cold1, hot1, cold2, hot2 = simulate(corners)
    offsets = (error_pct(hot1, cold1), error_pct(hot2, cold2))
    tap_code = tap_for_offset(TAP_PAIR, offsets)
    log(f"step 2: hot offset {offsets[0]:+.3f}% at tap {TAP_PAIR[0]}, {offsets[1]:+.3f}% at tap {TAP_PAIR[1]}, tap {tap_code}")

    (moved,) = simulate([Point(first_code, tap_code, TRIM_TEMP, TRIM_VDD)])
    guess = code_for(1.0 / moved - slope * first_code, slope, target)
    freq_code, trimmed = nearest_code(simulate, guess, tap_code, target)
    log(f"step 3: {moved:.5f} MHz at code {first_code} with tap {tap_code}, code {freq_code}")

    points = [Point(freq_code, tap_code, temp, vdd) for temp in DRIFT_TEMPS for vdd in DRIFT_VDDS]
    drifts = [error_pct(mhz, trimmed) for mhz in simulate(points)]
    for point, drift in zip(points, drifts):
        log(f"drift at {point.temp:g} C, {point.vdd:g} V: {drift:+.3f}%")
    return {
        "freq_code": freq_code,
        "tap_code": tap_code,
        "trimmed_mhz": trimmed,
        "freq_error_pct": error_pct(trimmed, target),
        "drift_pct": worst(drifts),
    }


# TRANSISTOR CIRCUIT

ROOT = Path(__file__).resolve().parent.parent


def code_pins(freq_code, tap_code):
    """Static code pins, each driven through 1 kOhm from vdd or ground."""
    level = lambda bit: "code_high" if bit else "0"
    lines = ["vhigh code_high 0 {vdd}"]
    lines += [f"rf{bit} {level(freq_code >> bit & 1)} f{bit} 1k" for bit in range(7)]
    lines += [f"rt{bit} {level(tap_code >> bit & 1)} t{bit} 1k" for bit in range(5)]
    return lines


def bench_circuit(point):
    """Core at fixed codes, pins through 1 kOhm, qualifier outputs held high as after wake-up."""
    lines = [
        f".include {ROOT}/spice/festrimclock_core.spice",
        "vsupply vdd 0 {vdd}",
        "vreference vref_source 0 {vref}",
        "rreference vref_source vref 1k",
        "venable enable_source 0 pwl 0 0 10n 0 11n {vdd}",
        "renable enable_source enable 1k",
        *code_pins(point.freq_code, point.tap_code),
        "rgate_open vdd_logic gate_open_logic 1k",
        "rclock_ready vdd_logic clock_ready_logic 1k",
        "xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready",
        "+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic festrimclock_core",
        "cload clock_out 0 0.5p",
        ".control",
        "save v(clock_out)",
        "tran 2n 8u",
        "wrdata clock_out.txt v(clock_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point_header(header, point):
    """The signoff header with its temperature and supply replaced by the point's."""
    text, temps = re.subn(r"(?im)^\.temp\s+.*$", f".temp {point.temp:g}", header)
    text, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={point.vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise TrimError(f"the header holds {temps} .temp and {vdds} vdd lines, expected one each")
    return text


class Circuit:
    """Simulates points of the transistor circuit in parallel ngspice runs of one thread each."""

    def __init__(self, header, netlist, folder, workers):
        self.header = header.read_text()
        self.netlist = netlist
        self.folder = folder
        self.workers = workers
        self.runs = 0

    def name(self, point):
        return f"f{point.freq_code:03d}_t{point.tap_code:02d}_{point.temp:g}C_{point.vdd:g}V"

    def one(self, point):
        name = self.name(point)
        folder = self.folder / name
        deck = f"festrimclock trim point {name}\n" + point_header(self.header, point)
        deck += f".include {self.netlist}\n" + bench_circuit(point)
        ngspice.run(deck, "point", folder)
        wave = ngspice.read_wrdata(folder / "clock_out.txt", ["clock_out"])
        period, _ = period_and_duty(wave["time"], wave["clock_out"], point.vdd / 2, start=2.5e-6, minimum_periods=3)
        return 1e-6 / period

    def __call__(self, points):
        self.runs += len(points)
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self.one, points))


def main():
    header, netlist, folder = ngspice.signoff_environment()
    workers = max(1, (os.cpu_count() or 1) // 3)
    circuit = Circuit(header, netlist, folder / "points", workers)
    result = trim(circuit)
    for key in ("freq_code", "tap_code"):
        print(f"{key} = {result[key]}")
    for key in ("trimmed_mhz", "freq_error_pct", "drift_pct"):
        print(f"{key} = {result[key]:.5f}")
    print(f"runs = {circuit.runs}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
