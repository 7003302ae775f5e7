"""Datasheet plots from the run folders of a whole signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from festrimclock import ngspice, trim  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SUPPLIES = (1.62, 1.8, 1.98)
POINT = re.compile(r"f(\d+)_t(\d+)_(-?[\d.]+)C_([\d.]+)V$")


class PlotError(RuntimeError):
    pass


def trimmed_codes(log):
    """Frequency and tap codes from the last lines of a trim bench log."""
    text = log.read_text()
    tap = re.findall(r"^step 2: tap (\d+)", text, re.M)
    code = re.findall(r"^step 3: .* code (\d+)$", text, re.M)
    if not tap or not code:
        raise PlotError(f"{log} holds no finished trim")
    return int(code[-1]), int(tap[-1])


def drift_points(folder):
    """Frequency in MHz at each (temperature, supply) of the trimmed codes."""
    freq_code, tap_code = trimmed_codes(folder / "command.log")
    points = {}
    for run in sorted((folder / "points").iterdir()):
        match = POINT.match(run.name)
        if not match or (int(match[1]), int(match[2])) != (freq_code, tap_code):
            continue
        temp, vdd = float(match[3]), float(match[4])
        points[temp, vdd] = trim.clock_mhz(*trim.read_clock(run), vdd)
    if (27.0, 1.8) not in points:
        raise PlotError(f"{folder} has no 27 C, 1.8 V run at code {freq_code}, tap {tap_code}")
    return freq_code, tap_code, points


def plot_drift(spec, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, color in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        freq_code, tap_code, points = drift_points(spec / "trim" / corner)
        reference = points[27.0, 1.8]
        for vdd, style in zip(SUPPLIES, (":", "-", "--")):
            temps = sorted(temp for temp, supply in points if supply == vdd)
            error = [100.0 * (points[temp, vdd] / reference - 1.0) for temp in temps]
            label = f"{corner} (code {freq_code}, tap {tap_code})" if vdd == 1.8 else None
            axes.plot(temps, error, style, color=color, marker="o", markersize=3, label=label)
    axes.axhspan(-2.0, 2.0, color="0.92", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency change (%)")
    axes.set_title("after trim, 1.62 V dotted, 1.8 V solid, 1.98 V dashed", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_wakeup(spec, out):
    run = spec / "wakeup" / "tt" / "first"
    names = ["enable", "clock_out", "clock_ready", "clock_raw", "power_good"]
    wave = ngspice.read_wrdata(run / "waves.txt", names)
    time = wave["time"] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 4.0), sharex=True)
    for axis, name in zip(axes, ("enable", "clock_raw", "clock_ready", "clock_out")):
        axis.plot(time, wave[name], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", fontsize=8)
        axis.set_yticks([0, 1.8])
        axis.set_ylim(-0.2, 2.0)
    axes[-1].set_xlabel("time (us)")
    axes[-1].set_xlim(0, min(time[-1], 8.0))
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_code(spec, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, color in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        folder = spec / "model" / corner
        codes = re.findall(r"^(freq_code|tap_code) = (\d+)$", (folder / "command.log").read_text(), re.M)
        if len(codes) != 2:
            raise PlotError(f"{folder / 'command.log'} gives no trimmed codes")
        tap_code = int(dict(codes)["tap_code"])
        table = np.loadtxt(folder / "table" / "table.txt", ndmin=2)
        rows = table[(table[:, 0] == 27.0) & (table[:, 1] == 1.8) & (table[:, 3] == tap_code)]
        if rows.shape[0] != 128:
            raise PlotError(f"{folder} holds {rows.shape[0]} model codes at 27 C, 1.8 V and tap {tap_code}")
        axes.plot(rows[:, 2], 1e3 / rows[:, 4], color=color, linewidth=1.0, label=f"{corner}, model (tap {tap_code})")
        for run in sorted((folder / "circuit").iterdir()):
            match = POINT.match(run.name)
            if not match:
                continue
            mhz = trim.clock_mhz(*trim.read_clock(run), float(match[4]))
            axes.plot(int(match[1]), mhz, "o", color=color, markersize=4)
    axes.axhline(1.0, color="0.5", linewidth=0.6)
    axes.set_xlabel("frequency code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("27 C, 1.8 V; dots are transistor runs", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/festrimclock/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_drift(args.spec, args.out / "drift.png")
    plot_wakeup(args.spec, args.out / "wakeup.png")
    plot_code(args.spec, args.out / "code.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, ngspice.SimulationError, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
