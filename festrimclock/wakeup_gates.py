"""One wake-up of the whole macro with the synthesised qualifier on the kit's cell SPICE, run by signoff as the wakeup_gates bench."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from festrimclock import ngspice, wakeup
from festrimclock.extract import crossings
from festrimclock.wakeup import BenchError, Run

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = LIBRARY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
ON_TIME = 13e-6  # enable high, four settled periods of up to 1.3 us after wakeup.SETTLED_FROM
SETTLED_TOLERANCE = 0.01  # of the settled period, the first_period limit
PROBES = wakeup.PROBES + ("v(xdut.vdd_logic)",)
SIGNALS = wakeup.SIGNALS + ("vdd_logic",)


# GATE-LEVEL QUALIFIER


def build_gates(folder):
    """Synthesise the RTL and write its cell-level SPICE into the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "wakeup_qualifier.v"
    environment = dict(os.environ, LIBERTY=str(LIBERTY), NETLIST=str(verilog))
    steps = (
        ["yosys", "-c", str(ROOT / "synth/wakeup_qualifier.tcl")],
        [sys.executable, str(ROOT / "synth/gate_spice.py"), str(verilog), str(LIBRARY / "spice/sky130_fd_sc_hd.spice"),
         str(folder / "qualifier_gates.spice")],
    )
    for command in steps:
        try:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as exc:
            raise BenchError(f"{command[0]} cannot run: {exc}") from exc
        if result.returncode != 0:
            raise BenchError(f"{Path(command[-1]).name}: {' '.join(command[:2])} failed:\n" + result.stdout[-2000:])


def deck(run, header, netlist):
    setup = ["* The qualifier supply starts collapsed, with every cell node at ground.", ".ic v(xdut.vdd_logic)=0"]
    # The cell flip-flops at fast resolve a clock_raw edge wrongly when one step
    # of 1 ns spans it (doc/notes/timestep.rst), so this run steps at 0.5 ns.
    return wakeup.deck(run, header, netlist, "festrimclock gate-level wakeup", "../qualifier_gates.spice", setup, PROBES,
                       max_step="0.5n")


# MEASUREMENT


def early_ready(found, period):
    """1 if clock_ready rose before power_good or inside a clock_raw period off the settled one by more than the tolerance."""
    if found.ready_rises.size == 0:
        raise BenchError("clock_ready never rose")
    if found.good_rises.size == 0:
        raise BenchError("power_good never rose")
    ready = found.ready_rises[0]
    if ready < found.good_rises[0]:
        return 1
    before = found.raw_rises[found.raw_rises <= ready]
    after = found.raw_rises[found.raw_rises > ready]
    if before.size == 0 or after.size == 0:
        return 1
    return int(abs((after[0] - before[-1]) / period - 1.0) > SETTLED_TOLERANCE)


def ready_drops(time, ready, enable, vdd):
    """clock_ready falls while enable is still high, each a lost qualifier state."""
    falls = crossings(time, ready, vdd / 2, rising=False)
    return int(np.sum(np.interp(falls, time, enable) > vdd / 2))


def main():
    header, netlist, folder = ngspice.signoff_environment()
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_VDD unset")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wakeup.check_netlist(netlist)
    build_gates(folder)

    fall = wakeup.START + ON_TIME
    run = Run("gates", [wakeup.START, fall], fall + wakeup.OFF_TIME + 1.5e-6, [("enable fall", fall)])
    run_folder = folder / run.name
    ngspice.run(deck(run, header.read_text(), netlist), "wakeup_gates", run_folder)
    wave = ngspice.read_wrdata(run_folder / "waves.txt", SIGNALS)
    if wave["time"][-1] < 0.99 * run.stop:
        raise BenchError(f"the waveform ends at {wave['time'][-1]:.4g} s of {run.stop:.4g} s")
    if wave["vdd_logic"][0] > 0.1 * vdd:
        raise BenchError(f"the qualifier supply starts at {wave['vdd_logic'][0]:.3f} V, not collapsed")

    found = wakeup.edges(wave, vdd)
    period = wakeup.settled_period(found, wakeup.START, fall)
    wakeup.check_stopped(run, found, period)
    delays = wakeup.wakeups(run, found, period)
    if len(delays) != 1:
        raise BenchError(f"{len(delays)} wake-ups reached clock_ready, expected 1")
    output_count = wakeup.output_runts(found, period)
    clock_count = wakeup.qualifier_runts(found, period)
    print(f"settled period {period * 1e9:.2f} ns, power_good at {(found.good_rises[0] - wakeup.START) * 1e6:.3f} us")
    print(f"ready after {delays[0][0] * 1e6:.3f} us, first period {delays[0][1]:+.3f}%")
    for line in wakeup.fall_log(run, found):
        print(line)
    print(f"{output_count} output runts ({found.glitches} glitches), {clock_count} clock_raw runts while counting")
    print(f"early_ready = {early_ready(found, period)}")
    print(f"runt_pulses = {output_count + clock_count}")
    print(f"ready_drops = {ready_drops(wave['time'], wave['clock_ready'], wave['enable'], vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
