"""Comparator threshold at the ramp crossing and V1 settling, run by signoff as the threshold bench.

The threshold that sets the period is V1 at the moment a ramp crosses it,
while the OTA holds the resistor at the mean of V1. Their difference must not
move with temperature or supply.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from festrimclock import ngspice
from festrimclock.extract import ExtractionError, crossings
from festrimclock.trim import Point, bench_circuit, point_header

FREQ_CODE = 64
TAP_CODE = 20
TEMPS = (-40.0, 27.0, 125.0)
VDDS = (1.62, 1.8, 1.98)
ENABLE = 11e-9  # enable edge of the trim bench's circuit
SETTLE_AT = 1.5e-6  # after enable
SETTLED_FROM = 4.0e-6
PROBES = ("v(xdut.v1)", "v(xdut.ramp_a)", "v(xdut.ramp_b)")
NAMES = ("v1", "ramp_a", "ramp_b")


class ThresholdError(RuntimeError):
    pass


def average(time, values):
    """Time average by the trapezoid rule."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def crossing_offset(time, v1, ramps, start):
    """Mean of V1 at the rising crossings of the ramps after start, less the mean of V1 over those whole cycles."""
    values, marks = [], []
    for ramp in ramps:
        found = crossings(time, ramp - v1, 0.0, rising=True)
        found = found[found >= start]
        marks.extend(found)
        values.extend(np.interp(found, time, v1))
    if len(values) < 4:
        raise ThresholdError(f"{len(values)} ramp crossings after {start:g} s, need 4")
    marks = np.sort(marks)
    inside = (time >= marks[0]) & (time <= marks[-1])
    mean = average(time[inside], v1[inside])
    return float(np.mean(values) - mean)


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ThresholdError(f"no samples between {start:g} and {stop:g} s")
    return average(time[inside], values[inside])


def settling_error_pct(time, v1, period):
    """Mean V1 over one period from 1.5 us after enable, against its settled mean, in percent."""
    early = window_mean(time, v1, ENABLE + SETTLE_AT, ENABLE + SETTLE_AT + period)
    settled = window_mean(time, v1, SETTLED_FROM, time[-1])
    return 100.0 * (early / settled - 1.0)


def worst_spread(values):
    values = list(values)
    if not values:
        raise ThresholdError("no values")
    return max(values) - min(values)


def measure(wave):
    time, v1 = wave["time"], wave["v1"]
    ramps = (wave["ramp_a"], wave["ramp_b"])
    rises = crossings(time, wave["ramp_a"] - v1, 0.0, rising=True)
    rises = rises[rises >= SETTLED_FROM]
    if rises.size < 2:
        raise ThresholdError("ramp A crosses V1 fewer than twice in the settled window")
    period = float(np.mean(np.diff(rises)))
    return crossing_offset(time, v1, ramps, SETTLED_FROM), settling_error_pct(time, v1, period)


def main():
    header, netlist, folder = ngspice.signoff_environment()
    text = header.read_text()

    def one(point):
        name = f"t{point.temp:g}C_{point.vdd:g}V"
        deck = f"festrimclock threshold {name}\n" + point_header(text, point)
        deck += f".include {netlist}\n" + bench_circuit(point, PROBES, "8u", "waves.txt")
        ngspice.run(deck, "point", folder / name)
        return measure(ngspice.read_wrdata(folder / name / "waves.txt", NAMES))

    points = [Point(FREQ_CODE, TAP_CODE, temp, vdd) for temp in TEMPS for vdd in VDDS]
    workers = max(1, (os.cpu_count() or 1) // 2)  # nine points, and the bench often runs last
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, points))
    for point, (offset, settling) in zip(points, results):
        print(f"at {point.temp:g} C, {point.vdd:g} V: threshold {1000 * offset:+.3f} mV from mean V1, "
              f"V1 {settling:+.3f}% at 1.5 us")
    print(f"threshold_change_mv = {1000 * worst_spread(offset for offset, _ in results):.4f}")
    print(f"v1_settling_pct = {max(abs(settling) for _, settling in results):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ThresholdError, ExtractionError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
