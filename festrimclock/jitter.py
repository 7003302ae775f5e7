"""Cycle jitter estimated from .noise at the ramp crossing, run by signoff as the jitter bench."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from festrimclock import ngspice
from festrimclock.extract import ExtractionError, crossings
from festrimclock.trim import FIT_CODES, ROOT, TrimError, Point, bench_circuit, code_pins, fit_code

NOTE = ("note: an estimate from .noise at the operating point of the ramp crossing, "
        "since ngspice has no periodic noise analysis")

TAP_CODE = 20  # the trim's nominal tap; the frequency code is fitted to 1.000 MHz at each corner
BOLTZMANN = 1.380649e-23

# INTEGRATION BAND
# Noise below F_LOW moves the frequency over more than a record of 1000
# periods, which is wander for the drift rows rather than cycle jitter. The
# sweep starts a decade lower so that the log can show what that part adds.
F_LOW = 1e3
F_HIGH = 1e10
SWEEP_FROM = 100.0
POINTS_PER_DECADE = 10
GRID_POINTS = 20000
AVERAGED_FROM = 20.0  # radians; beyond this sin^2 and cos^2 are taken at their mean of 1/2
PROBE_FREQUENCY = 1e5  # ac frequency for the ramp capacitance, and for the poly noise check

# TRANSIENT
SETTLED_FROM = 4.0e-6
STOP = "8u"
PROBES = ("v(xdut.ramp_a)", "v(xdut.ramp_b)", "v(xdut.v1)", "v(xdut.set)", "v(xdut.reset)")
NAMES = ("ramp_a", "ramp_b", "v1", "set", "reset")
# The slope is fitted over the span before a crossing only, since the ramp
# is reset one comparator delay after it.
SLOPE_SPAN = 40e-9
SLOPE_AGREEMENT = 0.2  # transient slope against I/C of the held operating point

# CROSSING CIRCUIT
CORE = ROOT / "spice" / "festrimclock_core.spice"
CROSSING_BLOCKS = ("xtap", "xbias", "xswitch_supply", "xota", "xresistor", "xramp", "xcapacitor", "xcompare_a", "xcompare_b")
COMPARATOR = ("xcompare_a.", "xbias.xsink_comp_a.")  # comparator A and its own bias sink
# Sources that reach ramp A alone: its mirror copy, its switches and the kick
# of its comparator. Ramp B's twins act in the other half period.
RAMP_A_ALONE = ("xramp.xmirror_a.", "xramp.xcascode_a.", "xramp.xreset_a.", "xramp.xpark_ramp_a.") + COMPARATOR
POLY = (".rbody", ".rhead")
POLY_SHARE = 0.25  # least share of 4kT/R that the composite resistor's poly must give


class JitterError(RuntimeError):
    pass


# SPECTRA AND WINDOWS


def boxcar_power(freq, length):
    """|H|^2 in s^2 of the integral over a window of the given length."""
    freq = np.asarray(freq, dtype=float)
    angle = np.pi * freq * length
    exact = np.sinc(freq * length) ** 2
    mean = 0.5 / np.maximum(angle, AVERAGED_FROM) ** 2
    return length ** 2 * np.where(angle < AVERAGED_FROM, exact, mean)


def pair_power(freq, spacing):
    """|H|^2 of the sum of two samples spacing apart: 4 cos^2, 4 at low frequency, 2 where it is averaged."""
    angle = np.pi * np.asarray(freq, dtype=float) * spacing
    return np.where(angle < AVERAGED_FROM, 4.0 * np.cos(angle) ** 2, 2.0)


def grid(low=F_LOW, high=F_HIGH, points=GRID_POINTS):
    return np.logspace(np.log10(low), np.log10(high), points)


def resample(freq, power, onto):
    """Log-log interpolation of a power density onto other frequencies inside its sweep."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if onto[0] < freq[0] * (1 - 1e-9) or onto[-1] > freq[-1] * (1 + 1e-9):
        raise JitterError(f"{onto[0]:g} to {onto[-1]:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(onto), np.log(freq), np.log(np.maximum(power, floor))))


def ramp_variance(freq, common, alone, current, ramp_time, half_period):
    """Period variance in s^2 from ramp current noise (A^2/Hz, one-sided).

    Each ramp integrates its current for ramp_time, and its crossing moves by
    the charge error over the current. Common sources act on both ramps of a
    period, half_period apart; sources of ramp A alone have a twin on ramp B.
    """
    if current <= 0 or ramp_time <= 0 or half_period < ramp_time:
        raise JitterError(f"ramp current {current:g} A, ramp time {ramp_time:g} s, half period {half_period:g} s")
    one = boxcar_power(freq, ramp_time)
    both = one * pair_power(freq, half_period)
    charge = np.trapezoid(np.asarray(common) * both + 2.0 * np.asarray(alone) * one, freq)
    return float(charge) / current ** 2


def decision_window(freq, shaping, delay):
    """Weight of input noise at the decision: the first stage's |G/G0|^2, then a mean over the comparator delay."""
    if delay <= 0:
        raise JitterError(f"comparator delay {delay:g} s")
    return np.asarray(shaping) * boxcar_power(freq, delay) / delay ** 2


def threshold_variance(freq, threshold, window, half_period, slope):
    """Period variance in s^2 from threshold noise (V^2/Hz at the comparator input), sampled at both crossings."""
    if slope <= 0:
        raise JitterError(f"ramp slope {slope:g} V/s")
    return float(np.trapezoid(np.asarray(threshold) * window * pair_power(freq, half_period), freq)) / slope ** 2


def comparator_variance(freq, comparator, window, slope):
    """Period variance in s^2 from one comparator's input noise (V^2/Hz); the other comparator is its twin."""
    if slope <= 0:
        raise JitterError(f"ramp slope {slope:g} V/s")
    return 2.0 * float(np.trapezoid(np.asarray(comparator) * window, freq)) / slope ** 2


def reset_variance(temp, capacitance, slope):
    """Period variance in s^2 from the kT/C that each ramp keeps when its reset switch opens."""
    if capacitance <= 0 or slope <= 0:
        raise JitterError(f"ramp capacitance {capacitance:g} F, slope {slope:g} V/s")
    return 2.0 * BOLTZMANN * (temp + 273.15) / capacitance / slope ** 2


def share_pct(variance, period):
    """rms of a period variance (s^2) as a percentage of the period (s)."""
    if not (np.isfinite(variance) and variance >= 0 and period > 0):
        raise JitterError(f"variance {variance!r} s^2 over a period of {period!r} s")
    return 100.0 * float(np.sqrt(variance)) / period


# NGSPICE NOISE OUTPUT


def read_raw(path):
    """Real vectors of an ASCII raw file, by name."""
    if not path.exists():
        raise JitterError(f"missing noise output {path}")
    lines = path.read_text().splitlines()
    names, count, points, index = [], None, None, 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Flags:") and "complex" in line:
            raise JitterError(f"{path}: complex data, expected a noise spectrum")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise JitterError(f"{path}: variables before their count")
            names = [lines[index + offset].split()[1] for offset in range(count)]
            index += count
        elif line.startswith("Values:"):
            break
    else:
        raise JitterError(f"{path}: no values")
    if not names or not points:
        raise JitterError(f"{path}: {len(names)} variables, {points} points")
    tokens = " ".join(lines[index:]).split()
    if len(tokens) != points * (count + 1):
        raise JitterError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)}")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise JitterError(f"{path}: points out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{path}: a NaN or an infinity in the noise output")
    return dict(zip(names, values.T))


def device_powers(vectors):
    """Noise power density (V^2/Hz at the output) of each device, by its instance path.

    ngspice names a device's total onoise.m.PATH or onoise_r.PATH and its parts
    PATH.id, PATH_thermal and so on; every device has a 1/f part, so the totals
    are the names that have one.
    """
    powers = {}
    for name, density in vectors.items():
        if name + ".1overf" in vectors or name + "_1overf" in vectors:
            path = re.sub(r"^onoise[._]([a-z]\.)?", "", name)
            powers[path] = density ** 2
    if not powers:
        raise JitterError("the noise output holds no device contributions")
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(powers.values())
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise JitterError("the device contributions do not add up to the output noise")
    return powers


def split(powers, prefixes):
    """Summed power of the devices under the prefixes, and of the rest."""
    inside = [power for path, power in powers.items() if path.startswith(prefixes)]
    outside = [power for path, power in powers.items() if not path.startswith(prefixes)]
    zero = np.zeros_like(next(iter(powers.values())))
    return sum(inside, zero), sum(outside, zero)


def by_block(powers):
    blocks = {}
    for path, power in powers.items():
        block = path.split(".")[0]
        blocks[block] = blocks.get(block, 0.0) + power
    return blocks


# DECKS


def crossing_instances(core=CORE, names=CROSSING_BLOCKS):
    """The core's instance lines of the blocks around the ramps, with vss as ground."""
    text = re.sub(r"\n\+", " ", core.read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = " ".join("0" if word == "vss" else word for word in words)
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterError(f"{core.name} has no instance {', '.join(missing)}")
    return [found[name] for name in names]


def sweep(output, summary=True):
    decades = np.log10(F_HIGH / SWEEP_FROM)
    if abs(decades - round(decades)) > 1e-9:
        raise JitterError("the sweep must span whole decades")
    line = f"noise {output} vcross dec {POINTS_PER_DECADE} {SWEEP_FROM:g} {F_HIGH:g}"
    return line + (" 1" if summary else "")


def crossing_deck(header, netlist, freq_code):
    """The core held where ramp A crosses V1, with ramp B in reset; op, ac and three noise sweeps."""
    lines = [
        "festrimclock jitter at the crossing",
        header.rstrip(),
        f".include {netlist}",
        ".option sparse",
        "",
        "* SUPPLY, REFERENCE AND CODES",
        "* The bench's own resistors are noiseless, so that only the macro's noise is counted.",
        "vsupply vdd 0 {vdd}",
        "vreference vref_source 0 {vref}",
        "rreference vref_source vref 1k noisy=0",
        *code_pins(freq_code, TAP_CODE, "noisy=0"),
        "",
        "* RAMP A RUNNING, RAMP B IN RESET",
        "vcore_on core_on 0 {vdd}",
        "vcore_off core_off 0 0",
        "vclock_raw clock_raw 0 0",
        "vclock_raw_b clock_raw_b 0 {vdd}",
        "vlatch_clear latch_clear 0 0",
        "",
        "* CORE",
        *crossing_instances(),
        "",
        "* RAMP A HELD AT V1",
        "* The hold follows V1 at DC only, so that V1's noise stays on the threshold side.",
        "rcopy v1 v1_dc 1e9 noisy=0",
        "ccopy v1_dc 0 1",
        "ehold held 0 v1_dc 0 1",
        "vcross cross held dc 0 ac 1",
        "vsense ramp_a cross 0",
        "hsense ramp_current 0 vsense 1",
        "",
        ".control",
        "set filetype=ascii",
        "op",
        "let v1_op = v(v1)",
        "let current_op = i(vsense)",
        'echo "crossing v1 $&v1_op current $&current_op"',
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        f"let capacitance = abs(imag(i(vsense))) / (2 * pi * {PROBE_FREQUENCY:g})",
        'echo "crossing capacitance $&capacitance"',
        sweep("v(xcompare_a.second_a, xcompare_a.second_b)"),
        "setplot noise1",
        "write decision.raw all",
        sweep("v(xcompare_a.fold_a, xcompare_a.fold_b)", summary=False),
        "setplot noise3",
        "write first_stage.raw onoise_spectrum inoise_spectrum",
        sweep("v(ramp_current)"),
        "setplot noise5",
        "write ramp_current.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_deck(header, netlist, point):
    return f"festrimclock jitter transient\n{header.rstrip()}\n.include {netlist}\n" + bench_circuit(
        point, PROBES, STOP, "waves.txt")


# MEASUREMENT


def operating_point(log):
    """V1, ramp current and ramp capacitance echoed by the crossing deck."""
    found = re.search(r"crossing v1 (\S+) current (\S+)", log)
    capacitance = re.search(r"crossing capacitance (\S+)", log)
    if not found or not capacitance:
        raise JitterError("the crossing deck did not print its operating point")
    try:
        v1, current, farads = float(found.group(1)), abs(float(found.group(2))), float(capacitance.group(1))
    except ValueError as exc:
        raise JitterError(f"unreadable operating point: {exc}") from exc
    if not (0.2 < v1 < 0.8 and 0.1e-6 < current < 20e-6 and 0.2e-12 < farads < 20e-12):
        raise JitterError(f"operating point out of range: V1 {v1:g} V, {current:g} A, {farads:g} F")
    return v1, current, farads


def local_slope(time, values, at, span=SLOPE_SPAN):
    inside = (time >= at - span) & (time <= at)
    if np.count_nonzero(inside) < 5:
        raise JitterError(f"{np.count_nonzero(inside)} samples before the crossing at {at:g} s")
    return float(np.polyfit(time[inside] - at, values[inside], 1)[0])


def delays(time, output, marks, level, within):
    """Time from each mark to the next rising crossing of the output, which must come within the given time."""
    edges = crossings(time, output, level, rising=True)
    found = []
    for mark in marks:
        after = edges[edges > mark]
        if after.size == 0 or after[0] - mark > within:
            raise JitterError(f"the comparator output did not rise within {within:g} s of the crossing at {mark:g} s")
        found.append(after[0] - mark)
    return found


def waveform_figures(wave, vdd, start=SETTLED_FROM):
    """Period, ramp slope at the crossing and comparator delay from the running oscillator."""
    time, v1 = wave["time"], wave["v1"]
    slopes, delay_list, marks_a = [], [], None
    for ramp, output in (("ramp_a", "set"), ("ramp_b", "reset")):
        marks = crossings(time, wave[ramp] - v1, 0.0, rising=True)
        marks = marks[marks >= start]
        if marks.size < 2:
            raise JitterError(f"{ramp} crosses V1 {marks.size} times after {start:g} s, need 2")
        if ramp == "ramp_a":
            marks_a = marks
        slopes += [local_slope(time, wave[ramp], mark) for mark in marks]
        delay_list += delays(time, wave[output], marks, vdd / 2, 100e-9)
    period = float(np.mean(np.diff(marks_a)))
    return period, float(np.mean(slopes)), float(np.mean(delay_list))


def half_power(freq, shaping):
    """First frequency at which a normalised power response falls to one half."""
    below = np.nonzero(shaping < 0.5)[0]
    if below.size == 0 or below[0] == 0:
        raise JitterError("the first stage's response never falls to half power inside the sweep")
    index = below[0]
    fraction = (shaping[index - 1] - 0.5) / (shaping[index - 1] - shaping[index])
    return float(np.exp(np.log(freq[index - 1]) + fraction * np.log(freq[index] / freq[index - 1])))


def estimate(freq, decision_devices, shaping, ramp_devices, current, slope, delay, period, low=F_LOW, averaged=True):
    """Period variance of each part, and of each part and source block, integrated from low to F_HIGH.

    Without averaged, the decision sees its input through the first stage
    alone, with no mean over the comparator delay.
    """
    onto = grid(low)
    half = period / 2
    ramp_time = half - delay
    window = resample(freq, shaping, onto)
    if averaged:
        window = decision_window(onto, window, delay)

    def decision(powers):
        comparator, threshold = split(powers, COMPARATOR)
        return (threshold_variance(onto, resample(freq, threshold, onto), window, half, slope),
                comparator_variance(onto, resample(freq, comparator, onto), window, slope))

    def ramp(powers):
        alone, common = split(powers, RAMP_A_ALONE)
        return ramp_variance(onto, resample(freq, common, onto), resample(freq, alone, onto), current, ramp_time, half)

    threshold, comparator = decision(decision_devices)
    variances = {"threshold": threshold, "ramp": ramp(ramp_devices), "comparator": comparator}
    blocks = {}
    for block in sorted(set(path.split(".")[0] for path in list(decision_devices) + list(ramp_devices))):
        inside = lambda powers: {path: power for path, power in powers.items() if path.split(".")[0] == block}
        if inside(decision_devices):
            threshold, comparator = decision(inside(decision_devices))
            blocks[("threshold", block)] = threshold
            blocks[("comparator", block)] = comparator
        if inside(ramp_devices):
            blocks[("ramp", block)] = ramp(inside(ramp_devices))
    return variances, blocks


# MAIN


def main():
    header_path, netlist, folder = ngspice.signoff_environment()
    header = header_path.read_text()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise JitterError(f"SIGNOFF_TEMP or SIGNOFF_VDD unset or unreadable: {exc}") from exc
    print(NOTE)

    def transient(freq_code):
        name = f"transient_f{freq_code:03d}"
        deck = transient_deck(header, netlist, Point(freq_code, TAP_CODE, temp, vdd))
        ngspice.run(deck, "transient", folder / name)
        return waveform_figures(ngspice.read_wrdata(folder / name / "waves.txt", NAMES), vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        fits = list(pool.map(transient, FIT_CODES))
        freq_code, _, _ = fit_code(FIT_CODES, [1e-6 / period for period, _, _ in fits])
        print(f"frequency code {freq_code}, the nearest to 1.000 MHz by a fit of " + " and ".join(
            f"{1e-6 / period:.4f} MHz at {code}" for code, (period, _, _) in zip(FIT_CODES, fits)))
        crossing = pool.submit(ngspice.run, crossing_deck(header, netlist, freq_code), "crossing", folder / "crossing")
        if freq_code in FIT_CODES:
            period, slope, delay = fits[FIT_CODES.index(freq_code)]
        else:
            period, slope, delay = pool.submit(transient, freq_code).result()
        log = crossing.result()
    if "Using SPARSE" not in log:
        raise JitterError("the noise run did not use the Sparse solver")

    v1, current, capacitance = operating_point(log)
    held_slope = current / capacitance
    if abs(slope / held_slope - 1) > SLOPE_AGREEMENT:
        raise JitterError(f"the ramp slope at the crossing, {slope:g} V/s, is not I/C of the held point, {held_slope:g} V/s")
    ramp_time = period / 2 - delay
    print(f"crossing at code {freq_code}, tap {TAP_CODE}: V1 {1e3 * v1:.2f} mV, ramp current {1e6 * current:.4f} uA, "
          f"ramp capacitance {1e12 * capacitance:.4f} pF, I/C {1e-6 * held_slope:.4f} V/us")
    print(f"running: period {1e9 * period:.2f} ns, slope at the crossing {1e-6 * slope:.4f} V/us, "
          f"comparator delay {1e9 * delay:.2f} ns, ramp time {1e9 * ramp_time:.2f} ns")

    run = folder / "crossing"
    decision = read_raw(run / "decision.raw")
    first = read_raw(run / "first_stage.raw")
    ramp = read_raw(run / "ramp_current.raw")
    freq = decision["frequency"]
    for other in (first, ramp):
        if not np.allclose(other["frequency"], freq, rtol=1e-9):
            raise JitterError("the noise sweeps have different frequencies")
    if np.any(decision["inoise_spectrum"] <= 0) or np.any(first["inoise_spectrum"] <= 0):
        raise JitterError("zero input-referred noise at the comparator")

    # Input-referred at the decision node, shaped by the first stage alone
    gain_decision = decision["onoise_spectrum"] / decision["inoise_spectrum"]
    gain_first = first["onoise_spectrum"] / first["inoise_spectrum"]
    shaping = (gain_first / gain_first[0]) ** 2
    decision_devices = {path: power / gain_decision ** 2 for path, power in device_powers(decision).items()}
    ramp_devices = device_powers(ramp)
    print(f"comparator: gain {gain_first[0]:.3f} to the first stage, -3 dB at {1e-6 * half_power(freq, shaping):.1f} MHz, "
          f"gain {gain_decision[0]:.1f} to the decision node; noise bandwidth of the mean over the delay "
          f"{1e-6 / (2 * delay):.1f} MHz")

    # The poly resistors must make noise, or the ramp part reads low
    poly = sum((power for path, power in ramp_devices.items() if path.startswith("xresistor.") and path.endswith(POLY)),
               np.zeros_like(freq))
    thermal = 4 * BOLTZMANN * (temp + 273.15) * current / v1
    poly_share = float(np.interp(PROBE_FREQUENCY, freq, poly)) / thermal
    print(f"poly of the composite resistor: {poly_share:.3f} of 4kT/R in the ramp current at {PROBE_FREQUENCY:g} Hz")
    if poly_share < POLY_SHARE:
        raise JitterError(f"the composite resistor's poly gives only {poly_share:.3f} of 4kT/R: is its noise modelled?")

    # The row takes the decision through the first stage alone. A mean over
    # the comparator delay would lower it, but no transient has shown that
    # the comparator averages its input that way.
    variances, blocks = estimate(freq, decision_devices, shaping, ramp_devices, current, slope, delay, period,
                                 averaged=False)
    lower, _ = estimate(freq, decision_devices, shaping, ramp_devices, current, slope, delay, period, SWEEP_FROM,
                        averaged=False)
    averaged, _ = estimate(freq, decision_devices, shaping, ramp_devices, current, slope, delay, period)
    # The switch that held a ramp leaves its kT/C behind; the crossing's
    # operating point, with that switch off, cannot show it.
    variances["reset"] = lower["reset"] = averaged["reset"] = reset_variance(temp, capacitance, slope)
    print(f"reset: kT/C of {1e6 * np.sqrt(BOLTZMANN * (temp + 273.15) / capacitance):.1f} uV rms on each ramp")
    total = sum(variances.values())
    print(f"band: {F_LOW:g} Hz to {1e-9 * F_HIGH:g} GHz; from {SWEEP_FROM:g} Hz the cycle jitter would read "
          f"{share_pct(sum(lower.values()), period):.5f}%")
    print(f"with the comparator's input averaged over its delay, the comparator part would read "
          f"{share_pct(averaged['comparator'], period):.5f}% and the cycle jitter "
          f"{share_pct(sum(averaged.values()), period):.5f}%")
    print(f"cycle_jitter_averaged_pct = {share_pct(sum(averaged.values()), period):.6f}")
    print("rms per period by source block, in ps:")
    for (part, block), value in sorted(blocks.items(), key=lambda item: -item[1]):
        if value > 1e-4 * total:
            print(f"  {part:10s} {block:12s} {1e12 * np.sqrt(value):8.2f}")
    print(f"cycle_jitter_ps = {1e12 * np.sqrt(total):.3f}")
    for name, value in variances.items():
        print(f"{name}_jitter_pct = {share_pct(value, period):.6f}")
    print(f"cycle_jitter_pct = {share_pct(total, period):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, JitterError, TrimError, ExtractionError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
