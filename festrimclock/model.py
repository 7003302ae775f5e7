import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from festrimclock import ngspice, trim
from festrimclock.extract import ExtractionError
from festrimclock.trim import Point, TrimError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "festrimclock_model.sv"
TABLE_BENCH = ROOT / "model" / "festrimclock_model_table.sv"

TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
BITS = 7
ARRAY_CODES = (0,) + tuple(1 << bit for bit in range(BITS)) + (127,)
LOOP_CODES = (0, 64, 127)
REFERENCE_CODE = 64
REFERENCE_TAP = trim.TAP_NOMINAL
FIRST_TAP_UNITS = 54            # string units below tap 0, of 144 across vref
STRING_UNITS = 144
V1_UNITS = 60
DRAIN_REFERENCE = 0.3           # V, drain voltage of the device current table
SWITCH_SOURCE = 0.4             # V, about the middle of the array at the nominal tap
START_NS = 1200.0               # first clock_raw edge after the core turns on, from the wake-up budget
WORKERS = 6                     # block runs at a time; as a planted fault's bench it runs with little beside it


class ModelError(RuntimeError):
    pass


# BLOCK DECKS

def unit_switch():
    """The array's unit switch as one kit device, sized by the generator of the composite resistor, on vswitch."""
    sys.path.insert(0, str(ROOT / "cells"))
    try:
        import composite_resistor
        import sheet
    finally:
        sys.path.pop(0)
    return sheet.mos("switch", "drain", "vswitch", "source", "0", composite_resistor.SWITCH_MODEL,
                     composite_resistor.SWITCH_WIDTH, composite_resistor.SWITCH_LENGTH)


def pins(prefix, count, value, supply):
    return [f"alter v{prefix}{bit} dc = {supply if value >> bit & 1 else 0}" for bit in range(count)]


def record(values):
    """Control lines that print each (name, expression) pair to values.txt at full precision."""
    lines = [f"let {name} = {expression}" for name, expression in values]
    return lines + ["print " + " ".join(name for name, _ in values) + " >> values.txt"]


def opening(title, header, netlist, temp, vdd):
    return [title, trim.point_header(header, Point(0, 0, temp, vdd)), f".include {netlist}"]


def code_sources():
    return [f"vt{bit} t{bit} 0 0" for bit in range(5)] + [f"vf{bit} f{bit} 0 0" for bit in range(BITS)]


# The analog loop as in the core, with vref behind the 1 kOhm that every
# whole-circuit bench puts on it. Each deck adds the ramp cell and comparators.
# The block decks of the array and its switch take the switch-gate level from
# the same bias and switch supply.
SUPPLIES_ON = """vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
von core_on 0 {vdd}
voff core_off 0 0
xbias ibias_ota ibias_comp_a ibias_comp_b ibias_switch core_on core_off vdd 0 bias
xswitch_supply vref vswitch vswitch ibias_switch core_on core_off vdd 0 switch_supply"""

LOOP = SUPPLIES_ON + """
xtap vref v1 vgate t0 t1 t2 t3 t4 core_on core_off vdd 0 tap_string
xota v1 r_top follower_gate ibias_ota core_on core_off vdd 0 ota
vsense r_top resistor_top 0
xresistor resistor_top vgate f0 f1 f2 f3 f4 f5 f6 vswitch 0 composite_resistor
xcapacitor ramp_a ramp_b 0 ramp_capacitor"""


def array_deck(header, netlist, temp):
    """Trim array with r_top held at V1 and the gate at the nominal tap; the shunt with the device off."""
    gate = f"{{vref*{FIRST_TAP_UNITS + REFERENCE_TAP}/{STRING_UNITS}}}"
    lines = opening(f"festrimclock model array at {temp:g} C", header, netlist, temp, 1.8)
    lines += [SUPPLIES_ON, f"vtop r_top 0 {{vref*{V1_UNITS}/{STRING_UNITS}}}",
              f"vgate gate_source 0 {gate}", "rgate gate_source vgate 1k"]
    lines += [f"vf{bit} f{bit} 0 0" for bit in range(BITS)]
    lines += ["xresistor r_top vgate f0 f1 f2 f3 f4 f5 f6 vswitch 0 composite_resistor", ".control"]
    for supply_index, supply in enumerate(SUPPLIES):
        lines += [f"alter vsupply dc = {supply}", f"alter von dc = {supply}"]
        for code in ARRAY_CODES:
            lines += pins("f", BITS, code, supply) + ["op"]
            lines += record([(f"array_{supply_index}_{code}", "(v(r_top) - v(xresistor.bit0))/(-i(vtop))")])
            lines.append("destroy all")
    lines += ["alter vsupply dc = 1.8", "alter von dc = 1.8", "alter vgate dc = 0"] + pins("f", BITS, 127, 1.8)
    lines += ["op"] + record([("shunt", "v(xresistor.bit0)/(-i(vtop))")]) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(header, netlist, temp):
    """One unit switch of the array, on, with its source where the array's switches sit."""
    lines = opening(f"festrimclock model unit switch at {temp:g} C", header, netlist, temp, 1.8)
    lines += [SUPPLIES_ON, f"vsource source 0 {SWITCH_SOURCE}", f"vdrain drain 0 {SWITCH_SOURCE + 1e-3}",
              unit_switch(), ".control"]
    for supply_index, supply in enumerate(SUPPLIES):
        lines += [f"alter vsupply dc = {supply}", f"alter von dc = {supply}", "op"]
        lines += record([(f"switch_{supply_index}", "-1e-3/i(vdrain)")])
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, temp, code):
    """The loop at DC over every tap at one code, then the mirror at three supplies, ramp A held at V1/2.

    The comparators are left out: their gates on V1 and the ramps draw no
    current at DC, and with them each operating point took 2.6 times as long
    for the same values (within 2e-10 of each other at tt, 27 C, code 64).
    """
    lines = opening(f"festrimclock model loop at {temp:g} C, code {code}", header, netlist, temp, 1.8)
    lines += [LOOP, "vq q 0 0", "vqb qb 0 {vdd}", f"vramp ramp_a 0 {{vref*{V1_UNITS}/{2 * STRING_UNITS}}}",
              "xramp follower_gate r_top ramp_a ramp_b q qb core_on core_off vdd 0 ramp"]
    lines += code_sources() + [".control"]
    measured = [("top", "v(r_top)"), ("bottom", "v(xresistor.bit0)"), ("current", "i(vsense)"), ("copy", "i(vramp)")]
    for tap in trim.TAP_CODES:
        lines += pins("f", BITS, code, 1.8) + pins("t", 5, tap, 1.8) + ["op"]
        lines += record([(f"loop_{code}_{tap}_{name}", expression) for name, expression in measured])
        lines.append("destroy all")
    for supply_index, supply in enumerate(SUPPLIES):
        lines += [f"alter vsupply dc = {supply}", f"alter von dc = {supply}", f"alter vqb dc = {supply}"]
        lines += pins("f", BITS, code, supply) + pins("t", 5, REFERENCE_TAP, supply) + ["op"]
        lines += record([(f"mirror_{supply_index}_{code}_{name}", expression) for name, expression in measured])
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(header, netlist, temp, vdd, code, stop):
    """Two whole cycles on the loop, read on the second: ramp A's crossing to the latch, then ramp B.

    The first cycle starts from the operating point, and the ramp mirror's
    gate, with 288 um2 on each of its three devices, has not yet taken up the steady swing of a
    running loop: ramp B's first run at fast came out 0.5% short and the first
    t_d 0.7 ns long (doc/notes/model.rst). From the second cycle on both stay
    within 0.02%. The maximum step is the trim bench's 1 ns, so the model and
    the transistor runs that judge it step alike.
    """
    lines = opening(f"festrimclock model ramp at {temp:g} C, {vdd:g} V, code {code}", header, netlist, temp, vdd)
    lines += [LOOP, "xramp follower_gate r_top ramp_a ramp_b q qb core_on latch_clear vdd 0 ramp",
              "xcompare_a ramp_a v1 set ibias_comp_a q core_on core_off vdd 0 comparator",
              "xcompare_b ramp_b v1 reset ibias_comp_b qb core_on core_off vdd 0 comparator",
              "xlatch set reset latch_clear q qb vdd 0 sr_latch",
              "vgate_open gate_open 0 {vdd}",
              "xdriver q gate_open clock_out vdd 0 clock_driver",
              "cload clock_out 0 0.5p",
              "vclear clear_source 0 pwl 0 {vdd} 50n {vdd} 51n 0",
              "rclear clear_source latch_clear 1k",
              ".ic v(ramp_a)=0 v(ramp_b)=0",
              ngspice.TRANSIENT_OPTIONS]
    lines += code_sources() + [".control"]
    lines += pins("f", BITS, code, vdd) + pins("t", 5, REFERENCE_TAP, vdd)
    lines += ["op", 'set level = "$&v(v1)"'] + record([("level", "v(v1)")]) + ["destroy all"]
    lines += ["save v(ramp_a) v(ramp_b) v(q)", f"tran 0.2n {stop:.6g} 0 1n",
              f"meas tran toggle when v(q)={vdd / 2:g} rise=2",
              "meas tran pass_a when v(ramp_a)=$level rise=2",
              "meas tran pass_b when v(ramp_b)=$level rise=2"]
    lines += record([("delay", "toggle - pass_a"), ("ramp", "pass_b - toggle")]) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line)
        if not match:
            raise ModelError(f"{path}: unparsed line {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def simulate_deck(deck, name, folder):
    folder = Path(folder) / name
    if (folder / "values.txt").exists():
        (folder / "values.txt").unlink()
    ngspice.run(deck, name, folder)
    return read_values(folder / "values.txt")


def value(values, name):
    if name not in values:
        raise ModelError(f"{name} missing from the block runs")
    return values[name]


# FITS

def fit_array(ohms):
    """Code 0 and the step of each bit, from the array at code 0, at each single bit and at 127.

    Returns ([code 0, step of bit 0 ... bit 6], departure of code 127 from their sum in percent).
    """
    base = ohms[0]
    steps = [ohms[1 << bit] - base for bit in range(BITS)]
    if min(steps) <= 0:
        raise ModelError(f"a bit of the array lowers its resistance: steps {steps}")
    departure = 100.0 * ((base + sum(steps)) / ohms[127] - 1.0)
    return [base] + steps, departure


def fit_device(points, shunt_ohms):
    """Device current at DRAIN_REFERENCE and the slope of its logarithm against the drain, for each tap.

    points: (tap, drain voltage, loop current). The device carries what the
    shunt does not. Each tap's line is weighted by the device's share of the
    loop current, so the fit minimises the error in the loop current.
    """
    amps, slopes = {}, {}
    for tap in sorted(set(tap for tap, _, _ in points)):
        rows, targets, weights = [], [], []
        for _, drain, current in [point for point in points if point[0] == tap]:
            device = current - drain / shunt_ohms
            if device <= 0:
                raise ModelError(f"tap {tap}: no device current at {drain:.4f} V ({device:.3g} A)")
            rows.append([1.0, drain - DRAIN_REFERENCE])
            targets.append(math.log(device))
            weights.append(device / current)
        if len(rows) < 2 or np.ptp([row[1] for row in rows]) == 0:
            raise ModelError(f"tap {tap}: the device fit needs two drain voltages")
        weights = np.array(weights)
        solution, *_ = np.linalg.lstsq(np.array(rows) * weights[:, None], np.array(targets) * weights, rcond=None)
        amps[tap], slopes[tap] = float(math.exp(solution[0])), float(solution[1])
    return amps, slopes


def fit_mirror(currents, copies):
    """Ramp current = gain x loop current + offset, through the two outer points."""
    (low, high), (copy_low, copy_high) = currents, copies
    if low == high:
        raise ModelError("the mirror fit needs two different loop currents")
    gain = (copy_high - copy_low) / (high - low)
    return gain, copy_low - gain * low


def fit_delay_exponent(ramps, delays):
    """Exponent of t_d against the ramp time, from two runs at different codes."""
    (ramp_fast, ramp_slow), (delay_fast, delay_slow) = ramps, delays
    if ramp_fast <= 0 or ramp_slow <= 0 or delay_fast <= 0 or delay_slow <= 0 or ramp_fast == ramp_slow:
        raise ModelError(f"the delay exponent needs two positive runs: ramps {ramps}, delays {delays}")
    return math.log(delay_slow / delay_fast) / math.log(ramp_slow / ramp_fast)


# BLOCK RUNS AND PARAMETERS

class Blocks:
    """The block runs of one corner, WORKERS ngspice runs at a time."""

    def __init__(self, header, netlist, folder, log=print):
        self.header = Path(header).read_text()
        self.netlist = netlist
        self.folder = Path(folder)
        self.log = log

    def measure(self):
        # The loop decks are the longest and go first, those at the reference
        # code before the end codes; a ramp run waits only for the loop deck of
        # its own temperature and code, which has started by then.
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            order = [REFERENCE_CODE] + [code for code in LOOP_CODES if code != REFERENCE_CODE]
            loops = {(temp, code): pool.submit(self.loop, temp, code) for code in order for temp in TEMPS}
            statics = {(kind, temp): pool.submit(self.static, (kind, temp)) for kind in ("array", "switch") for temp in TEMPS}
            jobs = [(temp, supply, REFERENCE_CODE) for temp in TEMPS for supply in SUPPLIES]
            jobs += [(27.0, 1.8, code) for code in (0, 127)]
            ramps = {job: pool.submit(lambda job: self.ramp(job, loops[(job[0], job[2])].result()), job) for job in jobs}
            merged = {}
            for (temp, code), future in loops.items():
                merged.setdefault(temp, {}).update(future.result())
            return {
                "array": {temp: statics[("array", temp)].result() for temp in TEMPS},
                "switch": {temp: statics[("switch", temp)].result() for temp in TEMPS},
                "loop": {temp: merged[temp] for temp in TEMPS},
                "ramp": {job: future.result() for job, future in ramps.items()},
            }

    def loop(self, temp, code):
        deck = loop_deck(self.header, self.netlist, temp, code)
        return simulate_deck(deck, f"loop_{temp:g}C_code{code}", self.folder)

    def static(self, job):
        kind, temp = job
        deck = {"array": array_deck, "switch": switch_deck}[kind]
        return simulate_deck(deck(self.header, self.netlist, temp), f"{kind}_{temp:g}C", self.folder)

    def ramp(self, job, loop):
        temp, supply, code = job
        supply_index = SUPPLIES.index(supply)
        copy = value(loop, f"mirror_{supply_index}_{code}_copy")
        # Long enough for four ramps with 2.5 pF, well above every corner's.
        stop = 4.0 * (2.5e-12 * 0.5 / copy + 60e-9)
        deck = ramp_deck(self.header, self.netlist, temp, supply, code, stop)
        values = simulate_deck(deck, f"ramp_{temp:g}C_{supply:g}V_code{code}", self.folder)
        if value(values, "delay") <= 0 or value(values, "ramp") <= 0:
            raise ModelError(f"ramp run at {temp:g} C, {supply:g} V, code {code}: delay {values['delay']:g} s, "
                             f"ramp {values['ramp']:g} s")
        return values


def fit(runs, log=print):
    """Model parameters, as name: value with the model's table indices in the names."""
    params = {}
    for temp_index, temp in enumerate(TEMPS):
        array = runs["array"][temp]
        for supply_index in range(len(SUPPLIES)):
            ohms = {code: value(array, f"array_{supply_index}_{code}") for code in ARRAY_CODES}
            terms, departure = fit_array(ohms)
            for index, term in enumerate(terms):
                params[f"array_ohms[{index}][{temp_index}][{supply_index}]"] = term
            if supply_index == 1:
                log(f"array at {temp:g} C: code 0 {terms[0]:.1f} Ohm, bits " + ", ".join(f"{step:.1f}" for step in terms[1:])
                    + f" Ohm; code 127 departs {departure:+.4f}% from their sum")
        shunt = value(array, "shunt")
        params[f"shunt_ohms[{temp_index}]"] = shunt

        loop = runs["loop"][temp]
        points = [(tap, value(loop, f"loop_{code}_{tap}_bottom"), value(loop, f"loop_{code}_{tap}_current"))
                  for code in LOOP_CODES for tap in trim.TAP_CODES]
        amps, slopes = fit_device(points, shunt)
        for tap in trim.TAP_CODES:
            params[f"device_amps[{tap}][{temp_index}]"] = amps[tap]
            params[f"drain_per_volt[{tap}][{temp_index}]"] = slopes[tap]
        log(f"device at {temp:g} C: {1e9 * amps[0]:.3f} to {1e9 * amps[31]:.1f} nA at {DRAIN_REFERENCE} V, "
            f"{min(slopes.values()):+.3f} to {max(slopes.values()):+.3f} per V of drain; shunt {shunt:.0f} Ohm")

        for supply_index, supply in enumerate(SUPPLIES):
            prefix = f"mirror_{supply_index}"
            currents = [value(loop, f"{prefix}_{code}_current") for code in (LOOP_CODES[0], LOOP_CODES[-1])]
            copies = [value(loop, f"{prefix}_{code}_copy") for code in (LOOP_CODES[0], LOOP_CODES[-1])]
            gain, offset = fit_mirror(currents, copies)
            params[f"mirror_gain[{temp_index}][{supply_index}]"] = gain
            params[f"mirror_amps[{temp_index}][{supply_index}]"] = offset
            v1 = value(loop, f"{prefix}_{REFERENCE_CODE}_top")
            params[f"v1_volts[{temp_index}][{supply_index}]"] = v1

            ramp = runs["ramp"][(temp, supply, REFERENCE_CODE)]
            copy = value(loop, f"{prefix}_{REFERENCE_CODE}_copy")
            params[f"ramp_farads[{temp_index}][{supply_index}]"] = copy * value(ramp, "ramp") / v1
            params[f"delay_ns[{temp_index}][{supply_index}]"] = 1e9 * value(ramp, "delay")
            params[f"ramp_ns[{temp_index}][{supply_index}]"] = 1e9 * value(ramp, "ramp")

    ends = [runs["ramp"][(27.0, 1.8, code)] for code in (0, 127)]
    params["delay_exponent"] = fit_delay_exponent([value(run, "ramp") for run in ends],
                                                  [value(run, "delay") for run in ends])
    params["start_ns"] = START_NS
    return params


def block_figures(runs, params):
    """Figures of the blocks at 27 C and 1.8 V: the unit (bit 3 is one unit and its switch) and the switch."""
    room = TEMPS.index(27.0)
    switch = value(runs["switch"][27.0], "switch_1")
    unit = params[f"array_ohms[4][{room}][1]"] + switch
    return {
        "unit_ohms": unit,
        "switch_ohms": switch,
        "switch_lsb_pct": 100.0 * switch / unit,
        "ramp_pf": 1e12 * params[f"ramp_farads[{room}][1]"],
        "delay_ns": params[f"delay_ns[{room}][1]"],
    }


def loop_delay_figures(params):
    """The loop t_d rule: its widest change between the supply ends at one temperature, and its
    departure at -40 C from the straight line through its 27 and 125 C values, at the middle supply."""
    delay = {(temp, supply): params[f"delay_ns[{temp_index}][{supply_index}]"]
             for temp_index, temp in enumerate(TEMPS) for supply_index, supply in enumerate(SUPPLIES)}
    low, middle, high = SUPPLIES
    changes = [delay[(temp, high)] - delay[(temp, low)] for temp in TEMPS]
    cold, room, hot = TEMPS
    line = delay[(room, middle)] + (delay[(hot, middle)] - delay[(room, middle)]) * (cold - room) / (hot - room)
    figures = {f"delay_ns_{cold:g}C_{supply:g}V": delay[(cold, supply)] for supply in (low, high)}
    figures["delay_supply_ns"] = trim.worst(changes)
    figures["delay_curvature_ns"] = delay[(cold, middle)] - line
    return figures


def write_params(params, path):
    path = Path(path)
    path.write_text("".join(f"{name} {number:.10g}\n" for name, number in params.items()))
    return path


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}: unparsed line {line!r}")
        params[words[0]] = float(words[1])
    return params


# MODEL IN ICARUS

def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_table.vvp"
    run_tool(["iverilog", "-g2012", "-s", "festrimclock_model_table", "-o", str(program), str(MODEL), str(TABLE_BENCH)],
             folder, "iverilog")
    return program


def run_tool(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ModelError(f"{name} did not run: {exc}") from exc
    (Path(folder) / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise ModelError(f"{name} failed (exit {result.returncode}), see {Path(folder) / (name + '.log')}")
    return result.stdout


def tabulate(params_path, points, folder, groups=4):
    """Period table of the model in Icarus: {(temp, vdd): array of MHz indexed [freq_code, tap_code]}.

    The points are split into groups, each tabulated by its own vvp run at the
    same time, and the tables are joined in the points' order.
    """
    folder = Path(folder)
    program = compile_model(folder)
    size = -(-len(points) // groups)
    chunks = [points[start:start + size] for start in range(0, len(points), size)]

    def one(index):
        chunk = chunks[index]
        points_path = folder / f"points_{index}.txt"
        points_path.write_text("".join(f"{temp:g} {vdd:g}\n" for temp, vdd in chunk))
        table_path = folder / f"table_{index}.txt"
        output = run_tool(["vvp", "-n", str(program), f"+model_params={Path(params_path).resolve()}",
                           f"+points={points_path.resolve()}", f"+table={table_path.resolve()}"], folder, f"vvp_{index}")
        if f"points = {len(chunk)}" not in output:
            raise ModelError(f"the model table holds no line 'points = {len(chunk)}', see {folder / f'vvp_{index}.log'}")
        return table_path.read_text()

    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        parts = list(pool.map(one, range(len(chunks))))
    table_path = folder / "table.txt"
    table_path.write_text("".join(parts))
    return read_table(table_path, points)


def read_table(path, points):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ModelError(f"{path}: unreadable table ({exc})") from exc
    codes, taps = len(trim.FREQ_CODES), len(trim.TAP_CODES)
    if data.shape != (len(points) * codes * taps, 5):
        raise ModelError(f"{path}: {data.shape} entries, expected {len(points) * codes * taps} rows of 5")
    table = {}
    for index, (temp, vdd) in enumerate(points):
        block = data[index * codes * taps:(index + 1) * codes * taps]
        if not (np.allclose(block[:, 0], temp) and np.allclose(block[:, 1], vdd)):
            raise ModelError(f"{path}: the rows of point {temp:g} C, {vdd:g} V are not where expected")
        expected = np.array([(code, tap) for code in trim.FREQ_CODES for tap in trim.TAP_CODES])
        if not np.array_equal(block[:, 2:4].astype(int), expected):
            raise ModelError(f"{path}: the codes of point {temp:g} C, {vdd:g} V are out of order")
        periods = block[:, 4].reshape(codes, taps)
        if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
            raise ModelError(f"{path}: a period at {temp:g} C, {vdd:g} V is not a positive number")
        table[(float(temp), float(vdd))] = 1e3 / periods
    return table


def table_points():
    """Every temperature and supply that the trim and the drift ask for."""
    temps = sorted(set((trim.TRIM_TEMP, trim.HOT_TEMP) + trim.DRIFT_TEMPS))
    return [(temp, vdd) for temp in temps for vdd in trim.DRIFT_VDDS]


# TRANSISTOR CHECK

class Circuit(trim.Circuit):
    """The trim bench's circuit, each point run as long as the model's frequency for it needs."""

    title = "festrimclock model check"


# TRIM ON THE TABLE

class Table:
    """simulate(points) for the trim's search functions, read from the model's table."""

    def __init__(self, table):
        self.table = table

    def __call__(self, points):
        results = []
        for point in points:
            key = (float(point.temp), float(point.vdd))
            if key not in self.table:
                raise TrimError(f"the model table holds no point at {point.temp:g} C, {point.vdd:g} V")
            results.append(float(self.table[key][point.freq_code, point.tap_code]))
        return results


def nearest(simulate, tap_code, target=trim.TARGET_MHZ):
    """Frequency code nearest the target at 27 C and 1.8 V, over all codes."""
    codes = list(trim.FREQ_CODES)
    mhz = simulate([Point(code, tap_code, trim.TRIM_TEMP, trim.TRIM_VDD) for code in codes])
    best = min(codes, key=lambda code: (abs(mhz[code] - target), code))
    return best, mhz[best]


def trim_table(table, corner, log=print):
    """The trim's three steps on the model, every code and tap scanned, then the drift at the trimmed codes."""
    if corner not in trim.HOT_OFFSET_PCT:
        raise TrimError(f"no hot offset is set for the corner {corner}")
    simulate = Table(table)
    first_code, first_mhz = nearest(simulate, trim.TAP_NOMINAL)
    log(f"step 1: code {first_code}, {first_mhz:.5f} MHz at tap {trim.TAP_NOMINAL}")

    offsets = trim.Offsets(simulate, first_code)
    tap_code = trim.tap_for_target(offsets, trim.HOT_OFFSET_PCT[corner], taps=list(trim.TAP_CODES), corner=corner,
                                   log=log)
    log(f"step 2: tap {tap_code} at code {first_code}")
    check_cold_branch(simulate, first_code, tap_code, corner, log)

    freq_code, trimmed = nearest(simulate, tap_code)
    log(f"step 3: code {freq_code}, {trimmed:.5f} MHz")

    points = [Point(freq_code, tap_code, temp, vdd) for temp in trim.DRIFT_TEMPS for vdd in trim.DRIFT_VDDS]
    drifts = [trim.error_pct(mhz, trimmed) for mhz in simulate(points)]
    for point, drift in zip(points, drifts):
        log(f"model drift at {point.temp:g} C, {point.vdd:g} V: {drift:+.3f}%")
    return {
        "freq_code": freq_code,
        "tap_code": tap_code,
        "trimmed_mhz": trimmed,
        "freq_error_pct": trim.error_pct(trimmed, trim.TARGET_MHZ),
        "drift_pct": trim.worst(drifts),
    }


def check_cold_branch(simulate, freq_code, tap_code, corner, log=print):
    """On the design branch a higher tap moves the -40 C offset against the 125 C offset."""
    taps = [tap for tap in (tap_code - 1, tap_code, tap_code + 1) if tap in trim.TAP_CODES]
    points = [Point(freq_code, tap, temp, trim.TRIM_VDD) for tap in taps for temp in (trim.TRIM_TEMP, -40.0, trim.HOT_TEMP)]
    mhz = simulate(points)
    cold = [trim.error_pct(mhz[3 * index + 1], mhz[3 * index]) for index in range(len(taps))]
    hot = [trim.error_pct(mhz[3 * index + 2], mhz[3 * index]) for index in range(len(taps))]
    log(f"-40 C offsets at taps {taps}: " + ", ".join(f"{offset:+.3f}%" for offset in cold))
    if (cold[-1] - cold[0]) * (hot[-1] - hot[0]) >= 0:
        raise TrimError(f"{corner}: at taps {taps[0]} to {taps[-1]} the -40 C offset does not move against the "
                        f"125 C offset ({cold[0]:+.3f} to {cold[-1]:+.3f}%, {hot[0]:+.3f} to {hot[-1]:+.3f}%)")


def code_steps(mhz):
    """Range, largest and smallest step in percent over the codes, steps taken in the direction of the trend."""
    mhz = np.asarray(mhz, dtype=float)
    if mhz.size < 2 or np.any(mhz <= 0):
        raise ModelError("the code steps need at least two positive frequencies")
    if mhz[-1] > mhz[0]:
        steps = 100.0 * (mhz[1:] / mhz[:-1] - 1.0)
    else:
        steps = 100.0 * (mhz[:-1] / mhz[1:] - 1.0)
    range_pct = 100.0 * (mhz.max() - mhz.min()) / (mhz.max() + mhz.min())
    return range_pct, float(steps.max()), float(steps.min())


def agreement_pct(model_mhz, transistor_mhz):
    """Model against the transistor run, in percent of the transistor frequency."""
    if transistor_mhz <= 0:
        raise ModelError(f"transistor frequency {transistor_mhz:g} MHz")
    return 100.0 * (model_mhz / transistor_mhz - 1.0)


# DEFAULTS IN THE MODEL

DEFAULT_ARRAYS = [
    ("array_ohms", "[0:7][0:2][0:2]", "Ohm, code 0, then the step of bits 0 to 6"),
    ("shunt_ohms", "[0:2]", "Ohm"),
    ("device_amps", "[0:31][0:2]", "A at 0.3 V of drain, taps 0 to 31"),
    ("drain_per_volt", "[0:31][0:2]", "d ln(device current) / d drain, per V, taps 0 to 31"),
    ("v1_volts", "[0:2][0:2]", "V across the resistor and at the comparators"),
    ("mirror_gain", "[0:2][0:2]", "ramp current per loop current"),
    ("mirror_amps", "[0:2][0:2]", "A, ramp current offset"),
    ("ramp_farads", "[0:2][0:2]", "F, ramp charge per volt of V1 at the reference code"),
    ("delay_ns", "[0:2][0:2]", "ns, ramp crossing to latch toggle at the reference code"),
    ("ramp_ns", "[0:2][0:2]", "ns, ramp time at the reference code"),
]


def default_block(params):
    """SystemVerilog declarations of the model's tables, filled from a parameter set."""
    lines = []
    for name, dimensions, comment in DEFAULT_ARRAYS:
        sizes = [int(part.split(":")[1]) + 1 for part in re.findall(r"\[([0-9:]+)\]", dimensions)]

        def literal(prefix, depth):
            if depth == len(sizes) - 1:
                return "'{" + ", ".join(f"{params[f'{name}{prefix}[{index}]']:.8g}" for index in range(sizes[depth])) + "}"
            return "'{" + ", ".join(literal(f"{prefix}[{index}]", depth + 1) for index in range(sizes[depth])) + "}"

        lines.append(f"  // {comment}")
        if len(sizes) == 1:
            lines.append(f"  real {name} {dimensions} = {literal('', 0)};")
        else:
            rows = [literal(f"[{index}]", 1) for index in range(sizes[0])]
            lines.append(f"  real {name} {dimensions} = '{{")
            lines += [f"      {row}," for row in rows[:-1]] + [f"      {rows[-1]}}};"]
    lines.append(f"  real delay_exponent = {params['delay_exponent']:.8g};  // t_d against the ramp time")
    lines.append(f"  real start_ns = {params['start_ns']:.8g};  // first clock_raw edge after run rises")
    return "\n".join(lines)


def write_defaults(params, model=MODEL):
    text = Path(model).read_text()
    begin, end = "// DEFAULTS BEGIN\n", "// DEFAULTS END\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ModelError(f"{model} holds no single defaults block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(model).write_text(head + begin + default_block(params) + "\n" + end + tail)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Model bench: block runs, the real-number model and its trim.")
    parser.add_argument("--defaults", metavar="PARAMS", help="write the model's built-in defaults from a parameter file")
    args = parser.parse_args()
    if args.defaults:
        write_defaults(read_params(args.defaults))
        return

    header, netlist, folder = ngspice.signoff_environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ModelError("SIGNOFF_CORNER is unset")

    runs = Blocks(header, netlist, folder / "blocks").measure()
    params = fit(runs)
    params_path = write_params(params, folder / "model_params.txt")
    figures = block_figures(runs, params)

    table = tabulate(params_path, table_points(), folder / "table")
    result = trim_table(table, corner)
    freq_code, tap_code = result["freq_code"], result["tap_code"]
    room = table[(trim.TRIM_TEMP, trim.TRIM_VDD)][:, tap_code]
    range_pct, step_max, step_min = code_steps(room)

    circuit = Circuit(header, netlist, folder / "circuit", WORKERS, expected=lambda point: room[point.freq_code])
    # The trimmed code may be an end code; each distinct point runs once.
    codes = (freq_code, trim.FREQ_CODES[0], trim.FREQ_CODES[-1])
    distinct = sorted(set(codes))
    runs = dict(zip(distinct, circuit([Point(code, tap_code, trim.TRIM_TEMP, trim.TRIM_VDD) for code in distinct])))
    transistor = [runs[code] for code in codes]
    errors = [agreement_pct(room[code], mhz) for code, mhz in zip(codes, transistor)]
    for code, mhz, error in zip(codes, transistor, errors):
        print(f"code {code}, tap {tap_code}: model {room[code]:.5f} MHz, transistors {mhz:.5f} MHz, {error:+.3f}%")

    print(f"freq_code = {freq_code}")
    print(f"tap_code = {tap_code}")
    print(f"model_mhz = {result['trimmed_mhz']:.5f}")
    print(f"transistor_mhz = {transistor[0]:.5f}")
    print(f"error_pct = {errors[0]:.4f}")
    print(f"code0_error_pct = {errors[1]:.4f}")
    print(f"code127_error_pct = {errors[2]:.4f}")
    print(f"trim_range_pct = {range_pct:.4f}")
    print(f"trim_step_max_pct = {step_max:.4f}")
    print(f"trim_step_min_pct = {step_min:.4f}")
    print(f"model_drift_pct = {result['drift_pct']:.4f}")
    for name, number in {**figures, **loop_delay_figures(params)}.items():
        print(f"{name} = {number:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ModelError, TrimError, ExtractionError, ValueError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
