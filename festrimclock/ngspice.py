"""Batch ngspice runs for the command benches."""

import os
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Whole-circuit transients: truncation error held 7 times tighter than the
# default, so that one step cannot span the latch's regeneration and land in
# its other state, and the KLU solver, about 30% quicker here than Sparse
# (doc/notes/timestep.rst). Never for .noise, which KLU breaks.
TRANSIENT_OPTIONS = ".option trtol=1 klu"

ERROR_MARKS = ("Error", "error:", "Fatal", "aborted", "doAnalyses", "singular matrix", "Timestep too small")


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def run(deck, name, folder, timeout=1200):
    """Run one deck in batch mode and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if any(mark in line for mark in ERROR_MARKS) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return result.stdout


def read_wrdata(path, names):
    """Columns written by 'wrdata' (time, value pairs) as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable waveform ({exc})") from exc
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[0]} rows, expected a waveform")
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def kit_header(process="tt", res="typical", cap="typical", temp=27.0, vdd=1.8, vref=1.2):
    """Model includes for a corner, as used by the design sweeps outside sign-off."""
    parts = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    parts.append(f".include {KIT}/continuous/parameters_fet_{process}.spice")
    parts.append(f".include {KIT}/continuous/parameters_res_{ {'typical': 'nom'}.get(res, res)}.spice")
    parts.append(f".include {KIT}/continuous/parameters_cap_{ {'typical': 'nom'}.get(cap, cap)}.spice")
    parts += [f".include {KIT}/continuous/{name}.spice" for name in continuous]
    parts.append(f".include {KIT}/corners/{process}.spice")
    parts.append(f".include {KIT}/corners/{process}/specialized_cells.spice")
    parts.append(f".include {KIT}/rescap/res_{res}__cap_{cap}.spice")
    parts.append(f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice")
    parts += [".option seed=1", f".temp {temp}", f".param vdd={vdd}", f".param vref={vref}"]
    return "\n".join(parts) + "\n"
