"""The qualifier through the stock OpenROAD flow, run by signoff as the flow bench: routing violations and slack at each corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow/run.sh"
DESIGN = "sky130hd/wakeup_qualifier/base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


class FlowError(RuntimeError):
    pass


def route_violations(drc_report, route_log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the route log gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route log ends on {counts[-1]} violations, the report lists {listed}")
    return listed


def corner_slack(report):
    """Worst setup and hold slack at each corner from the flow's own corner report, in ns."""
    sections = dict(re.findall(r"^== corner (\w+ \w+)\n(.*?)(?=^== |\Z)", report, re.MULTILINE | re.DOTALL))
    slack = {}
    for corner in CORNERS:
        for check in CHECKS:
            text = sections.get(f"{corner} {check}")
            if text is None:
                raise FlowError(f"the corner report has no {check} section for {corner}")
            if f"Corner: {corner}" not in text and f"Scene: {corner}" not in text:
                raise FlowError(f"the {corner} {check} section names no corner {corner}")
            values = [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.MULTILINE)]
            if not values:
                raise FlowError(f"the {corner} {check} section holds no slack")
            slack[f"{check}_slack_{corner}_ns"] = min(values)
    return slack


def run_flow(folder):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    started = time.monotonic()
    try:
        result = subprocess.run(["sh", str(RUN), str(folder)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as exc:
        raise FlowError(f"flow/run.sh cannot run: {exc}") from exc
    if result.returncode != 0:
        raise FlowError("flow/run.sh failed:\n" + result.stdout[-3000:])
    return time.monotonic() - started


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise FlowError("no run folder: SIGNOFF_DIR unset and no --out")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    seconds = run_flow(folder)
    reports = folder / "reports" / DESIGN
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(folder / "logs" / DESIGN / "5_2_route.log"))
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    print(f"flow run in {seconds:.0f} s, reports in {reports}")
    print(f"route_violations = {violations}")
    for name, value in slack.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
