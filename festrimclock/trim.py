"""Two-temperature trim of the whole oscillator, run by signoff as the trim bench.

The search functions take a simulate(points) callable that returns the output
frequency in MHz for each Point, so that the same steps run on the transistor
circuit here and on any other model of the period.
"""

import os
import re
import sys
import threading
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from festrimclock import ngspice
from festrimclock.extract import crossings, period_and_duty

Point = namedtuple("Point", "freq_code tap_code temp vdd")

TARGET_MHZ = 1.000
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
HOT_TEMP = 125.0
FREQ_CODES = range(0, 128)
TAP_CODES = range(0, 32)
FIT_CODES = (16, 64)  # two codes far apart for the 1/(a + b code) fit; 96 is too slow for 8 us at the slow corner
TAP_NOMINAL = 20
TAP_SCAN = (0, 8, 16, 24, 31)  # coarse scan of the hot offset: both ends and every eighth code
# Design branch: the side of the hot-offset extremum on which a higher tap
# raises f(125 C)/f(27 C). The resistor point is chosen so that this side
# holds the target with spare at every corner (temperature compensation note).
BRANCH_SLOPE = +1
# Design constant per corner: f(125 C)/f(27 C) - 1 that centres the bow of the drift,
# from the whole-circuit characterisation (doc/notes/temperature_compensation.rst).
HOT_OFFSET_PCT = {"tt": 0.0, "slow": 0.05, "fast": -0.45}
DRIFT_TEMPS = (-40.0, 27.0, 85.0, 125.0)
DRIFT_VDDS = (1.62, 1.8, 1.98)
# Each point's period is the mean of two whole cycles from 2 us on. The loop has
# settled by then: over every point of the three trims, the period read this way
# lies within 0.003% of the one read over three cycles from 2.5 us in 8 us runs
# (doc/notes/timestep.rst).
MEASURE_FROM = 2.0e-6
MEASURE_PERIODS = 2
SHORT_STOP = 5.5e-6  # three rising edges after MEASURE_FROM at 0.86 MHz and above
LONG_STOP = 8.0e-6  # the same down to 0.5 MHz; taken when a short run holds too few edges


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


def design_run(taps, offsets, slope=BRANCH_SLOPE, corner="this corner"):
    """First and last scanned tap of the one stretch whose hot offset moves with the design slope."""
    signs = [slope * (b - a) > 0 for a, b in zip(offsets, offsets[1:])]
    starts = [index for index, sign in enumerate(signs) if sign and (index == 0 or not signs[index - 1])]
    if not starts:
        raise TrimError(f"{corner}: the hot offset never moves with the design slope over taps {list(taps)}")
    if len(starts) > 1:
        raise TrimError(f"{corner}: the hot offset has more than one design branch over taps {list(taps)}: "
                        + ", ".join(f"{offset:+.3f}%" for offset in offsets))
    first = starts[0]
    last = first
    while last + 1 < len(signs) and signs[last + 1]:
        last += 1
    return first, last + 1


def hot_offsets(simulate, freq_code, taps):
    """f(125 C)/f(27 C) - 1 in percent at each tap."""
    points = [Point(freq_code, tap, temp, TRIM_VDD) for tap in taps for temp in (TRIM_TEMP, HOT_TEMP)]
    results = simulate(points)
    return {tap: error_pct(results[2 * index + 1], results[2 * index]) for index, tap in enumerate(taps)}


def extremum(measure, low, high, slope=BRANCH_SLOPE):
    """Tap between low and high where slope times the hot offset peaks, by integer ternary search."""
    while high - low > 2:
        left = low + (high - low) // 3
        right = high - (high - low) // 3
        values = measure([left, right])
        if slope * (values[right] - values[left]) > 0:
            low = left
        else:
            high = right
    inside = list(range(low, high + 1))
    values = measure(inside)
    return max(inside, key=lambda tap: slope * values[tap])


def bracket(measure, low, high, target):
    """Adjacent taps between low and high whose hot offsets lie either side of the target, by bisection."""
    ends = measure([low, high])
    side = ends[low] - target
    if side * (ends[high] - target) > 0:
        raise TrimError(f"taps {low} and {high} do not bracket {target:+.3f}%")
    while high - low > 1:
        middle = (low + high) // 2
        if (measure([middle])[middle] - target) * side > 0:
            low = middle
        else:
            high = middle
    return low, high


def tap_for_target(measure, target, taps=TAP_SCAN, slope=BRANCH_SLOPE, corner="this corner", log=print):
    """Tap code on the design branch whose hot offset is nearest the target.

    measure(taps) returns {tap: hot offset in percent}, and repeats no run.
    """
    scanned = measure(list(taps))
    offsets = [scanned[tap] for tap in taps]
    log("tap scan: " + ", ".join(f"{tap}: {offset:+.3f}%" for tap, offset in zip(taps, offsets)))
    first, last = design_run(taps, offsets, slope, corner)
    low, high = taps[first], taps[last]

    # The branch runs on past its scanned stretch to an extremum, which is
    # searched only when the target lies beyond the stretch. The scanned tap
    # next to the extremum may already lie past it, so the bracket starts one
    # scanned tap further in.
    span = (low, high)
    if slope * (target - scanned[high]) > 0 and last + 1 < len(taps):
        high = extremum(measure, taps[last - 1], taps[last + 1], slope)
        span = (taps[last - 1], high)
    elif slope * (target - scanned[low]) < 0 and first > 0:
        low = extremum(measure, taps[first - 1], taps[first + 1], -slope)
        span = (low, taps[first + 1])
    ends = measure(list(span))
    if not slope * ends[span[0]] <= slope * target <= slope * ends[span[1]]:
        reach = measure([low, high])
        raise TrimError(f"{corner}: the design branch, taps {low} to {high}, reaches {reach[low]:+.3f}% to "
                        f"{reach[high]:+.3f}% at 125 C and does not hold the target {target:+.3f}%")

    below, above = bracket(measure, *span, target)
    values = measure([below, above])
    tap = min((below, above), key=lambda code: (abs(values[code] - target), code))

    # Neighbours of the chosen tap on the branch must lie no nearer the target.
    neighbours = [code for code in (tap - 1, tap + 1) if low <= code <= high]
    values = measure(neighbours + [tap])
    nearer = [code for code in neighbours if abs(values[code] - target) < abs(values[tap] - target)]
    if nearer:
        raise TrimError(f"{corner}: tap {nearer[0]} lies nearer the target than the bracketed tap {tap}")
    log(f"tap {tap}: {values[tap]:+.3f}% at 125 C, branch taps {low} to {high}, target {target:+.3f}%")
    return tap


class Offsets:
    """Hot offsets at one frequency code, each tap simulated once."""

    def __init__(self, simulate, freq_code):
        self.simulate = simulate
        self.freq_code = freq_code
        self.known = {}

    def __call__(self, taps):
        wanted = sorted(set(tap for tap in taps if tap not in self.known))
        if wanted:
            self.known.update(hot_offsets(self.simulate, self.freq_code, wanted))
        return {tap: self.known[tap] for tap in taps}


def worst(values):
    """The signed value of largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise TrimError("no values to pick the worst from")
    return max(values, key=abs)


def trim(simulate, target=TARGET_MHZ, corner="tt", log=print):
    """The three steps of the trim, then the drift over temperature and supply at the trimmed codes."""
    if corner not in HOT_OFFSET_PCT:
        raise TrimError(f"no hot offset is set for the corner {corner}")
    fits = simulate([Point(code, TAP_NOMINAL, TRIM_TEMP, TRIM_VDD) for code in FIT_CODES])
    guess, _, slope = fit_code(FIT_CODES, fits, target)
    first_code, _ = nearest_code(simulate, guess, TAP_NOMINAL, target)
    log(f"step 1: {fits[0]:.5f} MHz at code {FIT_CODES[0]}, {fits[1]:.5f} MHz at {FIT_CODES[1]}, code {first_code}")

    offsets = Offsets(simulate, first_code)
    tap_code = tap_for_target(offsets, HOT_OFFSET_PCT[corner], corner=corner, log=log)
    log(f"step 2: tap {tap_code} at code {first_code}")

    (moved,) = simulate([Point(first_code, tap_code, TRIM_TEMP, TRIM_VDD)])
    guess = code_for(1.0 / moved - slope * first_code, slope, target)
    freq_code, trimmed = nearest_code(simulate, guess, tap_code, target)
    log(f"step 3: {moved:.5f} MHz at code {first_code} with tap {tap_code}, code {freq_code}")

    points = [Point(freq_code, tap_code, temp, vdd) for temp in DRIFT_TEMPS for vdd in DRIFT_VDDS]
    frequencies = dict(zip(points, simulate(points)))
    drifts = [error_pct(frequencies[point], trimmed) for point in points]
    for point, drift in zip(points, drifts):
        log(f"drift at {point.temp:g} C, {point.vdd:g} V: {drift:+.3f}%")
    return {
        "freq_code": freq_code,
        "tap_code": tap_code,
        "trimmed_mhz": trimmed,
        "freq_error_pct": error_pct(trimmed, target),
        "drift_pct": worst(drifts),
        "supply_pct": supply_sensitivity(frequencies),
    }


def supply_sensitivity(frequencies):
    """Worst change in percent of a frequency from the one at TRIM_VDD and the same temperature.

    frequencies: {Point: MHz}, holding a TRIM_VDD point for every temperature
    and code pair that it holds at all.
    """
    changes = []
    for point, mhz in frequencies.items():
        if point.vdd == TRIM_VDD:
            continue
        reference = frequencies.get(point._replace(vdd=TRIM_VDD))
        if reference is None:
            raise TrimError(f"no {TRIM_VDD:g} V point beside {point}")
        changes.append(error_pct(mhz, reference))
    return worst(changes)


# TRANSISTOR CIRCUIT

ROOT = Path(__file__).resolve().parent.parent


def code_pins(freq_code, tap_code, options=""):
    """Static code pins, each driven through 1 kOhm from vdd or ground, with any resistor options."""
    level = lambda bit: "code_high" if bit else "0"
    resistor = " ".join(("1k", options)).strip()
    lines = ["vhigh code_high 0 {vdd}"]
    lines += [f"rf{bit} {level(freq_code >> bit & 1)} f{bit} {resistor}" for bit in range(7)]
    lines += [f"rt{bit} {level(tap_code >> bit & 1)} t{bit} {resistor}" for bit in range(5)]
    return lines


def bench_circuit(point, probes=("v(clock_out)",), stop="8u", waves="clock_out.txt"):
    """Core at fixed codes, pins through 1 kOhm, started from enable low as the macro starts.

    The qualifier's outputs are a stand-in that opens the gate 1 us after
    enable. Held high from the start, they would hold the core on at the
    operating point, from which it can settle with both ramps at the rail.
    """
    lines = [
        f".include {ROOT}/spice/festrimclock_core.spice",
        "vsupply vdd 0 {vdd}",
        "vreference vref_source 0 {vref}",
        "rreference vref_source vref 1k",
        "venable enable_source 0 pwl 0 0 10n 0 11n {vdd}",
        "renable enable_source enable 1k",
        *code_pins(point.freq_code, point.tap_code),
        "vlogic logic_source 0 pwl 0 0 1u 0 1.001u {vdd}",
        "rgate_open logic_source gate_open_logic 1k",
        "rclock_ready logic_source clock_ready_logic 1k",
        "xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready",
        "+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic festrimclock_core",
        "cload clock_out 0 0.5p",
        ngspice.TRANSIENT_OPTIONS,
        ".control",
        "save " + " ".join(probes),
        f"tran 2n {stop} 0 1n",
        f"wrdata {waves} " + " ".join(probes),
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


def read_clock(folder):
    """Time and clock_out of a point's run, as written by bench_circuit."""
    wave = ngspice.read_wrdata(Path(folder) / "clock_out.txt", ["clock_out"])
    return wave["time"], wave["clock_out"]


def clock_mhz(time, clock, vdd):
    """Frequency in MHz from MEASURE_PERIODS whole cycles of clock_out after MEASURE_FROM."""
    period, _ = period_and_duty(time, clock, vdd / 2, start=MEASURE_FROM, minimum_periods=MEASURE_PERIODS)
    return 1e-6 / period


class Circuit:
    """Simulates points of the transistor circuit in parallel ngspice runs of one thread each.

    A point runs for SHORT_STOP, or longer where expected(point), a frequency in
    MHz, says that it is slow; a run that holds too few rising edges for the
    period is run again for LONG_STOP.
    """

    title = "festrimclock trim point"

    def __init__(self, header, netlist, folder, workers, expected=None):
        self.header = header.read_text()
        self.netlist = netlist
        self.folder = folder
        self.workers = workers
        self.expected = expected
        self.runs = 0
        self.long_runs = 0
        self.known = {}
        self.lock = threading.Lock()

    def name(self, point):
        return f"f{point.freq_code:03d}_t{point.tap_code:02d}_{point.temp:g}C_{point.vdd:g}V"

    def stop_for(self, point):
        """Transient length: SHORT_STOP, or one and a half periods past the edges that the period needs."""
        mhz = self.expected(point) if self.expected else None
        if not mhz:
            return SHORT_STOP
        return max(SHORT_STOP, MEASURE_FROM + (MEASURE_PERIODS + 1.5) / (mhz * 1e6))

    def transient(self, point, stop):
        name = self.name(point)
        folder = self.folder / name
        deck = f"{self.title} {name}\n" + point_header(self.header, point)
        deck += f".include {self.netlist}\n" + bench_circuit(point, stop=f"{stop * 1e6:.6g}u")
        ngspice.run(deck, "point", folder)
        return read_clock(folder)

    def one(self, point):
        stop = self.stop_for(point)
        time, clock = self.transient(point, stop)
        rises = crossings(time, clock, point.vdd / 2)
        if (rises >= MEASURE_FROM).sum() < MEASURE_PERIODS + 1 and stop < LONG_STOP:
            with self.lock:
                self.long_runs += 1
            time, clock = self.transient(point, LONG_STOP)
        return clock_mhz(time, clock, point.vdd)

    def __call__(self, points):
        """Frequencies of the points in MHz; a point already simulated is not run again."""
        wanted = [point for point in dict.fromkeys(points) if point not in self.known]
        self.runs += len(wanted)
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            self.known.update(zip(wanted, pool.map(self.one, wanted)))
        return [self.known[point] for point in points]


def main():
    header, netlist, folder = ngspice.signoff_environment()
    workers = max(1, (os.cpu_count() or 1) // 3)
    circuit = Circuit(header, netlist, folder / "points", workers)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise TrimError("SIGNOFF_CORNER is unset")
    result = trim(circuit, corner=corner)
    for key in ("freq_code", "tap_code"):
        print(f"{key} = {result[key]}")
    for key in ("trimmed_mhz", "freq_error_pct", "drift_pct", "supply_pct"):
        print(f"{key} = {result[key]:.5f}")
    print(f"runs = {circuit.runs}")
    print(f"long_runs = {circuit.long_runs}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
