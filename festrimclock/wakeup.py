"""Wake-up and shut-down of the whole macro with the qualifier RTL in d_cosim, run by signoff as the wakeup bench."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from festrimclock import ngspice
from festrimclock.extract import crossings
from festrimclock.trim import code_pins

ROOT = Path(__file__).resolve().parent.parent
CELLS = (
    "tap_string",
    "bias",
    "switch_supply",
    "ota",
    "composite_resistor",
    "ramp",
    "ramp_capacitor",
    "comparator",
    "sr_latch",
    "clock_driver",
    "power_switch",
)
FREQ_CODE = 61
TAP_CODE = 12
EDGE = 1e-9  # enable rise and fall time
START = 100e-9  # enable rise
FIRST_ON = 13e-6  # enable high time of the first run, four settled periods at up to 1.3 us
SETTLED_FROM = 6.5e-6  # after enable, for the settled period
OFF_TIME = 1.5e-6  # simulated after the core must have stopped
SHORT_LOW = 100e-9
RECOUNT_LOW = 700e-9
REPEAT_ON = 8.5e-6  # each enable high of the repeat run, ready and two periods at up to 1.3 us
REPEAT_OFF = 2e-6  # enable low between them, long enough to empty the qualifier supply
SWEEP_OFFSETS = (-3e-9, -2e-9, -1e-9, 0.0, 1e-9, 2e-9)
WINDOW = (-30e-9, 10e-9)  # fine steps around the swept clock_raw rise
FINE_STEP = 0.1e-9
RUNT_FRACTION = 0.4
WORKERS = 3
SLIP_LIMIT = 100e-12  # largest accepted lead of the RTL over ngspice
SIGNALS = ("enable", "clock_out", "clock_ready", "clock_raw", "power_good")
PROBES = ("v(enable)", "v(clock_out)", "v(clock_ready)", "v(xdut.clock_raw)", "v(xdut.power_good)")


class BenchError(RuntimeError):
    pass


# STIMULUS


@dataclass
class Run:
    """One transient: enable toggles at the given times (edge starts), starting low."""

    name: str
    toggles: list
    stop: float
    events: list = field(default_factory=list)  # (label, toggle time) of each enable fall to log
    window: tuple = None  # start and stop of fine time steps

    def rises(self):
        return self.toggles[0::2]

    def falls(self):
        return self.toggles[1::2]

    def pwl(self):
        points = ["0 0"]
        for index, time in enumerate(self.toggles):
            before, after = ("0", "{vdd}") if index % 2 == 0 else ("{vdd}", "0")
            points += [f"{time:.12g} {before}", f"{time + EDGE:.12g} {after}"]
        return " ".join(points)

    def fine_steps(self):
        """A source that never changes, whose corners force time steps of FINE_STEP in the window."""
        count = int(round((self.window[1] - self.window[0]) / FINE_STEP))
        times = [self.window[0] + index * FINE_STEP for index in range(count + 1)]
        return "vsteps steps 0 pwl 0 0 " + " ".join(f"{time:.12g} 0" for time in times)


def pin_sources(run):
    return [
        "vsupply vdd 0 {vdd}",
        "vreference vref_source 0 {vref}",
        "rreference vref_source vref 1k",
        f"venable enable_source 0 pwl {run.pwl()}",
        "renable enable_source enable 1k",
        *code_pins(FREQ_CODE, TAP_CODE),
    ]


def deck(run, header, netlist, title="festrimclock wakeup", qualifier="../qualifier_cosim.spice", setup=(),
         probes=PROBES, max_step="1n"):
    """The macro's deck for one run, with the qualifier view named and any lines of set-up after the loads."""
    lines = [
        f"{title} {run.name}",
        header.rstrip(),
        f".include {netlist}",
        f".include {ROOT}/spice/festrimclock_core.spice",
        f".include {qualifier}",
        f".include {ROOT}/spice/festrimclock.spice",
        *pin_sources(run),
        "xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready festrimclock",
        "cload clock_out 0 0.5p",
        "cready clock_ready 0 50f",
        *setup,
        *([run.fine_steps()] if run.window else []),
        ngspice.TRANSIENT_OPTIONS,
        ".control",
        "save " + " ".join(probes),
        f"tran 2n {run.stop:.12g} 0 {max_step}",
        "wrdata waves.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# QUALIFIER BUILD


def build_qualifier(folder):
    """Compile the RTL into the run folder and point a copy of the d_cosim view at it."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "wakeup_qualifier", "-o", str(folder / "wakeup_qualifier.vvp"),
               str(ROOT / "rtl/wakeup_qualifier.sv")]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout)

    # ngspice lowers the case of sim_args, so the path is relative to each run folder.
    text = (ROOT / "spice/qualifier_cosim.spice").read_text()
    text, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["../wakeup_qualifier.vvp"]', text)
    if count != 1:
        raise BenchError(f"qualifier_cosim.spice holds {count} sim_args, expected one")
    (folder / "qualifier_cosim.spice").write_text(text)


def check_netlist(netlist):
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError("the netlist lacks " + ", ".join(missing) + ", so the bench's cell list must name every leaf")


# MEASUREMENT


@dataclass
class Edges:
    out_rises: np.ndarray
    out_falls: np.ndarray
    raw_rises: np.ndarray
    raw_falls: np.ndarray
    ready_rises: np.ndarray
    good_rises: np.ndarray
    raw_marks: np.ndarray  # every clock_raw crossing
    counting: np.ndarray  # qualifier out of clear at each of them
    glitches: int
    high_at_start: bool
    high_at_end: bool


def partial_excursions(time, values, vdd):
    """Pulses that leave a rail by a tenth of the supply and turn back before mid-rail."""
    count = 0
    for outer, rising in ((0.1 * vdd, True), (0.9 * vdd, False)):
        leave = crossings(time, values, outer, rising=rising)
        back = crossings(time, values, outer, rising=not rising)
        middle = crossings(time, values, vdd / 2, rising=rising)
        for start in leave:
            end = back[back > start]
            end = end[0] if end.size else np.inf
            if not np.any((middle > start) & (middle < end)):
                count += 1
    return count


def edges(wave, vdd):
    time, out = wave["time"], wave["clock_out"]
    half = vdd / 2
    raw_rises = crossings(time, wave["clock_raw"], half, rising=True)
    raw_falls = crossings(time, wave["clock_raw"], half, rising=False)
    raw_marks = np.sort(np.concatenate([raw_rises, raw_falls]))
    clear_n = np.minimum(wave["enable"], wave["power_good"])
    return Edges(
        out_rises=crossings(time, out, half, rising=True),
        out_falls=crossings(time, out, half, rising=False),
        raw_rises=raw_rises,
        raw_falls=raw_falls,
        ready_rises=crossings(time, wave["clock_ready"], half, rising=True),
        good_rises=crossings(time, wave["power_good"], half, rising=True),
        raw_marks=raw_marks,
        counting=np.interp(raw_marks, time, clear_n) > half,
        glitches=partial_excursions(time, out, vdd),
        high_at_start=bool(out[0] > half),
        high_at_end=bool(out[-1] > half),
    )


def output_runts(found, period):
    """Output phases shorter than the runt fraction of the period, plus cut phases and glitches."""
    marks = np.sort(np.concatenate([found.out_rises, found.out_falls]))
    count = int(np.sum(np.diff(marks) < RUNT_FRACTION * period))
    return count + int(found.high_at_start) + int(found.high_at_end) + found.glitches


def qualifier_runts(found, period):
    """Short clock_raw phases that the qualifier sees while it is out of clear and counting."""
    short = np.diff(found.raw_marks) < RUNT_FRACTION * period
    return int(np.sum(short & found.counting[:-1] & found.counting[1:]))


def settled_period(found, rise, fall):
    rises = found.out_rises[(found.out_rises > rise + SETTLED_FROM) & (found.out_rises < fall)]
    if rises.size < 4:
        raise BenchError(f"{rises.size} clock_out rising edges in the settled window, need 4")
    return float(np.mean(np.diff(rises)))


def wakeups(run, found, period):
    """Ready delay and first-period error of every enable rise that reaches clock_ready."""
    results = []
    for rise, fall in zip(run.rises(), run.falls() + [run.stop]):
        ready = found.ready_rises[(found.ready_rises > rise) & (found.ready_rises < fall)]
        if ready.size == 0:
            continue
        after = found.out_rises[found.out_rises > ready[0]]
        if after.size < 2:
            raise BenchError(f"{run.name}: fewer than two clock_out rising edges after clock_ready at {ready[0]:.4g} s")
        results.append((ready[0] - rise - EDGE / 2, 100.0 * ((after[1] - after[0]) / period - 1.0)))
    return results


def check_stopped(run, found, period):
    """The clock must stop within two periods of every enable fall that lasts."""
    for fall, rise in zip(run.falls(), run.rises()[1:] + [run.stop]):
        if rise - fall < OFF_TIME:
            continue
        late = found.raw_rises[(found.raw_rises > fall + 2 * period) & (found.raw_rises < rise)]
        if late.size:
            raise BenchError(f"{run.name}: clock_raw still running at {late[0]:.4g} s after enable fell at {fall:.4g} s")


def fall_log(run, found):
    lines = []
    for label, fall in run.events:
        middle = fall + EDGE / 2
        before = found.raw_rises[found.raw_rises <= middle]
        place = f"{(middle - before[-1]) * 1e9:.2f} ns after a clock_raw rise" if before.size else "before any clock_raw rise"
        ends = found.out_falls[found.out_falls > middle]
        starts = found.out_rises[found.out_rises < ends[0]] if ends.size else np.array([])
        width = f", last output pulse {(ends[0] - starts[-1]) * 1e9:.1f} ns" if starts.size else ""
        lines.append(f"{run.name}: {label}, enable fell {place}{width}")
    return lines


def repeat_spread(delays):
    """Difference of the ready delays of the two wake-ups of one transient."""
    if len(delays) != 2:
        raise BenchError(f"repeat: {len(delays)} wake-ups reached clock_ready, expected 2")
    return abs(delays[1] - delays[0])


def summary(ready_delays, period_errors, runts, spread):
    """The bench's figures: the slowest wake-up and the first period furthest from the settled one."""
    if not ready_delays or len(ready_delays) != len(period_errors):
        raise BenchError("no complete wake-up to judge")
    return [
        f"ready_us = {max(ready_delays) * 1e6:.4f}",
        f"runt_pulses = {runts}",
        f"first_period_error_pct = {max(period_errors, key=abs):.4f}",
        f"repeat_spread_ns = {spread * 1e9:.2f}",
    ]


# SIMULATION


def run_deck(text, folder):
    """ngspice.run, except that a lead of the RTL over ngspice up to SLIP_LIMIT is logged and accepted.

    d_cosim cannot take back a step. When ngspice cuts a step short just after
    a qualifier output event, Icarus is already a few ps ahead and its shim
    prints an error, although the run goes on correctly.
    """
    try:
        ngspice.run(text, "wakeup", folder)
        return
    except ngspice.SimulationError as error:
        if "time reversal" not in str(error):
            raise
    slips = []
    for line in (folder / "wakeup.log").read_text().splitlines():
        if not any(mark in line for mark in ngspice.ERROR_MARKS) or "warning" in line.lower():
            continue
        found = re.fullmatch(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!", line.strip())
        if not found:
            raise ngspice.SimulationError(f"{folder.name}: {line.strip()}")
        slips.append(float(found.group(1)) - float(found.group(2)))
    if max(slips) > SLIP_LIMIT:
        raise ngspice.SimulationError(f"{folder.name}: the RTL ran {max(slips) * 1e12:.0f} ps ahead of ngspice")
    print(f"{folder.name}: {len(slips)} co-simulation slips of at most {max(slips) * 1e12:.1f} ps accepted")


class Bench:
    def __init__(self, header, netlist, folder, vdd):
        self.header = header.read_text()
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd

    def simulate(self, run):
        folder = self.folder / run.name
        run_deck(deck(run, self.header, self.netlist), folder)
        wave = ngspice.read_wrdata(folder / "waves.txt", SIGNALS)
        if wave["time"][-1] < 0.99 * run.stop:
            raise BenchError(f"{run.name}: the waveform ends at {wave['time'][-1]:.4g} s of {run.stop:.4g} s")
        return edges(wave, self.vdd)


# RUNS
# At 2 ns steps even an extra breakpoint moves a later edge by a few ns, so
# each run repeats the first run's deck exactly up to its first enable fall,
# which is placed by the first run's edges. The repeat run checks that a second
# wake-up in the same transient starts from the same state.


class Clock:
    """clock_raw edges of the first run, extended at the settled period after its enable fall."""

    def __init__(self, found, fall, period):
        self.rises = found.raw_rises[found.raw_rises < fall]
        self.falls = found.raw_falls[found.raw_falls < fall]
        self.period = period

    def rise(self, index):
        if index < self.rises.size:
            return self.rises[index]
        return self.rises[-1] + (index - self.rises.size + 1) * self.period

    def fall(self, index):
        later = self.falls[self.falls > self.rise(index)]
        return later[0] if later.size and later[0] < self.rise(index + 1) else self.rise(index) + self.period / 2

    def high(self, index):
        return (self.rise(index) + self.fall(index)) / 2

    def low(self, index):
        return (self.fall(index) + self.rise(index + 1)) / 2


def first_run():
    fall = START + FIRST_ON
    return Run("first", [START, fall], fall + 3e-6, [("end of the first run", fall)])


def repeat_run():
    """Two whole wake-ups in one transient, which must give the same ready delay."""
    toggles = [START, START + REPEAT_ON, START + REPEAT_ON + REPEAT_OFF, START + 2 * REPEAT_ON + REPEAT_OFF]
    return Run("repeat", toggles, toggles[-1] + OFF_TIME + 2e-6, [("end of the first wake-up", toggles[1])])


def branch(name, toggles, events, period, window=None):
    """A run that starts as the first one; toggles and events are middles of enable edges."""
    shifted = [time - EDGE / 2 for time in toggles]
    labelled = [(label, time - EDGE / 2) for label, time in events]
    return Run(name, [START] + shifted, shifted[-1] + 2 * period + OFF_TIME, labelled, window)


def hold_run(edge, period):
    """The first run with fine steps around one clock_raw rise, which moves it by up to a few ns."""
    return Run("edge_hold", [START], edge + 0.75 * period, window=(edge + WINDOW[0], edge + WINDOW[1]))


def edge_runs(hold, found, period):
    """Enable falls around the rise of the hold run, with the same fine steps."""
    inside = found.raw_rises[(found.raw_rises > hold.window[0] + 15e-9) & (found.raw_rises < hold.window[1] - 5e-9)]
    if inside.size != 1:
        raise BenchError(f"edge_hold: {inside.size} clock_raw rises inside the fine window, expected one")
    runs = []
    for offset in SWEEP_OFFSETS:
        fall = inside[0] + offset
        name = f"edge_{offset * 1e9:+.0f}ns".replace("+", "p").replace("-", "m")
        runs.append(branch(name, [fall], [(f"fall {offset * 1e9:+.0f} ns from a clock_raw rise", fall)], period, hold.window))
    return runs


def phase_runs(clock, reference, counted, period):
    runs = []
    for name, label, fall in (
        ("high", "fall in a high phase", clock.high(reference)),
        ("low", "fall in a low phase", clock.low(reference)),
    ):
        runs.append(branch(name, [fall], [(label, fall)], period))

    # 100 ns low with clock_ready high, first in a high and then in a low phase,
    # each waiting for clock_ready to return.
    first_low = clock.high(reference) - period / 8
    second_low = clock.low(reference + 4) - SHORT_LOW / 2
    final = clock.high(reference + 9)
    runs.append(branch(
        "pulses",
        [first_low, first_low + SHORT_LOW, second_low, second_low + SHORT_LOW, final],
        [("100 ns low in a high phase", first_low), ("100 ns low in a low phase", second_low), ("final fall", final)],
        period,
    ))

    # Fall with the count at two, then a whole wake-up from there.
    mid_count = clock.high(counted + 1)
    again = mid_count + RECOUNT_LOW
    final = again + clock.high(reference) - START
    runs.append(branch("recount", [mid_count, again, final], [("fall mid-count", mid_count), ("final fall", final)], period))
    return runs


def main():
    header, netlist, folder = ngspice.signoff_environment()
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_VDD unset")
    vdd = float(os.environ["SIGNOFF_VDD"])
    check_netlist(netlist)
    build_qualifier(folder)
    bench = Bench(header, netlist, folder, vdd)

    # FIRST WAKE-UP
    first = first_run()
    found = bench.simulate(first)
    if found.ready_rises.size == 0 or found.good_rises.size == 0:
        raise BenchError("first: clock_ready or power_good never rose")
    period = settled_period(found, START, first.falls()[0])
    opened = found.out_rises[found.out_rises > found.ready_rises[0]]
    if opened.size < 3:
        raise BenchError("first: fewer than three clock_out pulses after clock_ready")
    reference = int(np.argmin(np.abs(found.raw_rises - opened[2])))
    counted = int(np.searchsorted(found.raw_rises, found.good_rises[0]))
    print(f"first: settled period {period * 1e9:.2f} ns, clock_raw rise {counted} counted first, rise {reference} at {found.raw_rises[reference] * 1e6:.4f} us for reference")

    # DISABLE CASES
    # The edge runs wait for the hold run, and the phase runs fill the gap.
    clock = Clock(found, first.falls()[0], period)
    hold = hold_run(clock.rise(reference), period)
    phases = phase_runs(clock, reference, counted, period)
    repeat = repeat_run()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        held = pool.submit(bench.simulate, hold)
        repeated = pool.submit(bench.simulate, repeat)
        phase_jobs = [pool.submit(bench.simulate, run) for run in phases]
        edges_run = edge_runs(hold, held.result(), period)
        edge_jobs = [pool.submit(bench.simulate, run) for run in edges_run]
        results = [(first, found), (hold, held.result()), (repeat, repeated.result())]
        results += [(run, job.result()) for run, job in zip(phases + edges_run, phase_jobs + edge_jobs)]

    spread = repeat_spread([delay for delay, _ in wakeups(repeat, results[2][1], period)])
    ready_delays, period_errors, runts = [], [], 0
    for run, run_edges in results:
        check_stopped(run, run_edges, period)
        for delay, error in wakeups(run, run_edges, period):
            ready_delays.append(delay)
            period_errors.append(error)
            print(f"{run.name}: ready after {delay * 1e6:.3f} us, first period {error:+.3f}%")
        for line in fall_log(run, run_edges):
            print(line)
        output_count = output_runts(run_edges, period)
        clock_count = qualifier_runts(run_edges, period)
        print(f"{run.name}: {output_count} output runts ({run_edges.glitches} glitches), {clock_count} clock_raw runts while counting")
        runts += output_count + clock_count

    for line in summary(ready_delays, period_errors, runts, spread):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
