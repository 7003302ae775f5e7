"""Ramp current and ramp load against temperature: composite resistor, mirror copy and comparator input."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from festrimclock import ngspice  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
RAMP_LEVELS = (0.1, 0.3, 0.45)
V1 = 0.5
FIRST_TAP = 54                  # string unit of tap 0, 1.2/144 V each


def code_sources(code):
    return "\n".join(f"vcode{bit} code{bit} 0 {1.8 if code >> bit & 1 else 0}" for bit in range(7))


def current_deck(header, code, gate):
    pins = " ".join(f"code{bit}" for bit in range(7))
    return f"""ramp current
{header}
.include {ROOT}/build/cells/composite_resistor.spice
.include {ROOT}/build/cells/ramp.spice
.include {ROOT}/build/cells/ota.spice
.include {ROOT}/build/cells/bias.spice
vgate_source gate_source 0 {gate}
rgate gate_source gate 1k
vv1_source v1_source 0 {V1}
rv1 v1_source v1 1k
vsupply vdd 0 1.8
vswitch vswitch 0 1.45
von on 0 1.8
voff off 0 0
{code_sources(code)}
vsense r_top resistor_top 0
xresistor resistor_top gate {pins} vswitch 0 composite_resistor
xbias ibias_ota ibias_a ibias_b ibias_switch on off vdd 0 bias
rswitch_diode vdd ibias_switch 1k
xota v1 r_top follower_gate ibias_ota on off vdd 0 ota
xramp follower_gate r_top ramp_a ramp_b 0 0 vdd 0 vdd 0 ramp
vramp_a ramp_a 0 0.3
vramp_b ramp_b 0 0.3
.control
op
let resistance_kohm = v(r_top)/i(vsense)*1e-3
let top_mv = v(r_top)*1e3
print top_mv
let copy_ua = i(vramp_a)*1e6
print resistance_kohm copy_ua
.endc
.end
"""


def capacitance_deck(header, level):
    return f"""comparator input capacitance
{header}
.include {ROOT}/build/cells/comparator.spice
.include {ROOT}/build/cells/bias.spice
vsupply vdd 0 1.8
von on 0 1.8
voff off 0 0
xbias ibias_ota ibias_a ibias_b ibias_switch on off vdd 0 bias
rswitch_diode vdd ibias_switch 1k
vramp ramp 0 dc {level} ac 1
vv1 v1 0 0.5
xcompare ramp v1 out ibias_a 0 on off vdd 0 comparator
.control
op
ac lin 1 100k 100k
let input_pf = -imag(i(vramp))/(2*pi*100e3)*1e12
print input_pf
.endc
.end
"""


def value(log, name):
    for line in log.splitlines():
        if line.strip().startswith(f"{name} ="):
            return float(line.split("=")[1].split(",")[0])
    raise ngspice.SimulationError(f"{name} missing from the log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/ramp_load")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="typical")
    parser.add_argument("--code", type=int, default=53)
    parser.add_argument("--tap", type=int, default=20)
    args = parser.parse_args()
    folder = Path(args.folder)

    def header(temp):
        return ngspice.kit_header(process=args.process, res=args.res, cap=args.res, temp=temp)

    def current(temp):
        log = ngspice.run(current_deck(header(temp), args.code, (FIRST_TAP + args.tap) * 1.2 / 144), "current", folder / f"current_{temp:g}")
        return value(log, "resistance_kohm"), value(log, "copy_ua"), value(log, "top_mv")

    def capacitance(job):
        temp, level = job
        log = ngspice.run(capacitance_deck(header(temp), level), "input", folder / f"input_{temp:g}_{level:g}")
        return value(log, "input_pf")

    jobs = [(temp, level) for temp in TEMPERATURES for level in RAMP_LEVELS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        currents = list(pool.map(current, TEMPERATURES))
        inputs = list(pool.map(capacitance, jobs))

    print(f"code {args.code}, tap {args.tap}, {args.process}, OTA loop on {V1} V")
    reference = dict(zip(TEMPERATURES, currents))[27.0][1]
    for temp, (resistance, copy, top) in zip(TEMPERATURES, currents):
        print(f"{temp:6g} C  r_top {top:6.2f} mV  R {resistance:8.2f} kOhm  copy {copy:6.4f} uA  "
              f"{100 * (copy / reference - 1):+.2f}% from 27 C")
    for (temp, level), pf in zip(jobs, inputs):
        print(f"{temp:6g} C  comparator input at {level:4.2f} V  {pf:6.3f} pF")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
