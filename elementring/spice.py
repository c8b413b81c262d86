# ============================================================================
# spice.py : compose, run and read ngspice decks
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice goes on after many faults, so its log is read as well as its exit code
FATAL = re.compile(r"^(error|fatal|.*\berror:|.*timestep too small|.*singular matrix|"
                   r".*no such vector|.*could not find)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings from the sign-off environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"sign-off variable {missing} is not set") from None


def prolog(setting, levels=()):
    lines = [f".include {setting['header']}", f".include {setting['netlist']}"]
    lines += [f".include {ROOT / 'levels' / level}" for level in levels]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one deck in its own folder; return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fault = FATAL.search(text)
    if result.returncode != 0 or fault:
        where = fault.group(0).strip() if fault else f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {where}")
    return folder


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: columns do not match the header")
    # ngspice can write a breakpoint twice at the same time; keep the later row
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: the scale runs backwards")
    keep = np.append(step > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def measures(log_text, names):
    """Values printed as `name = number` in a log."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{name} was not printed")
        values[name] = float(match.group(1))
    return values
