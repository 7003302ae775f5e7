"""Charge that one comparator draws from a 0 to 0.5 V ramp, against temperature."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from festrimclock import ngspice  # noqa: E402

TEMPERATURES = (-40.0, -10.0, 27.0, 60.0, 90.0, 125.0)
CORNERS = {"tt": ("tt", "typical", 1.8), "ss": ("ss", "high", 1.62), "ff": ("ff", "low", 1.98)}
V1 = 0.5
RAMP_START = 1.0e-6
RAMP_TIME = 500e-9
STRING_RESISTANCE = "20k"


def deck(header, vdd, cell, string):
    # With --string the threshold is fed through the string's impedance and its
    # 1 pF MIM; otherwise inn is an ideal 0.5 V.
    if string:
        threshold = f"vv1 v1_source 0 {V1}\nrv1 v1_source inn {STRING_RESISTANCE}\ncv1 inn 0 1p"
    else:
        threshold = f"vv1 inn 0 {V1}"
    stop = RAMP_START + RAMP_TIME
    return f"""comparator ramp charge
{header}
.include {ROOT}/build/cells/bias.spice
.include {ROOT}/build/cells/sr_latch.spice
.include {cell}
vsupply vdd 0 {vdd}
von core_on 0 {vdd}
voff core_off 0 0
xbias ibias_ota ibias_a ibias_b ibias_switch core_on core_off vdd 0 bias
rota_diode vdd ibias_ota 1k
rswitch_diode vdd ibias_switch 1k
vramp inp 0 pwl 0 0 {RAMP_START} 0 {stop} {V1}
{threshold}
xcompare inp inn set ibias_a 0 core_on core_off vdd 0 comparator
xcompare_b 0 inn reset ibias_b qb core_on core_off vdd 0 comparator
xlatch set reset 0 q qb vdd 0 sr_latch

.control
save i(vramp) i(vv1) v(inn)
tran 0.5n {stop + 10e-9} 0 0.5n
let charge = integ(-i(vramp))
meas tran q_start find charge at={RAMP_START}
meas tran q_stop find charge at={stop}
let threshold_current = i(vv1)
meas tran push avg threshold_current from={RAMP_START + 100e-9} to={stop - 50e-9}
meas tran v_inn find v(inn) at={stop - 50e-9}
let charge_fc = (q_stop - q_start)*1e15
let push_na = push*1e9
let inn_mv = v_inn*1e3
print charge_fc push_na inn_mv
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
    parser.add_argument("--folder", default="build/comparator_charge")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--cell", default=str(ROOT / "build/cells/comparator.spice"))
    parser.add_argument("--string", action="store_true", help="feed inn through 20 kOhm and 1 pF")
    args = parser.parse_args()
    folder = Path(args.folder)
    args.cell = str(Path(args.cell).resolve())
    corners = args.corners.split(",")

    def simulate(job):
        corner, temp = job
        process, res, vdd = CORNERS[corner]
        header = ngspice.kit_header(process=process, res=res, cap=res, temp=temp, vdd=vdd)
        log = ngspice.run(deck(header, vdd, args.cell, args.string), "charge", folder / f"{corner}_{temp:g}")
        return value(log, "charge_fc"), value(log, "push_na"), value(log, "inn_mv")

    jobs = [(corner, temp) for corner in corners for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs)))

    source = f"through {STRING_RESISTANCE} and 1 pF" if args.string else "ideal"
    print(f"inn {V1} V {source}, ramp 0 to {V1} V in {RAMP_TIME * 1e9:g} ns")
    print("corner  temp_c  charge_fc  residual_fc  push_na  inn_mv")
    worst = 0.0
    for corner in corners:
        q27, q125 = results[(corner, 27.0)][0], results[(corner, 125.0)][0]
        slope = (q125 - q27) / (125.0 - 27.0)
        for temp in TEMPERATURES:
            charge, push, inn = results[(corner, temp)]
            residual = charge - (q27 + slope * (temp - 27.0))
            worst = max(worst, abs(residual))
            print(f"{corner:6s}  {temp:6g}  {charge:9.2f}  {residual:11.2f}  {push:7.1f}  {inn:6.2f}")
    print(f"worst residual {worst:.2f} fC")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
