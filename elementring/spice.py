# ============================================================================
# spice.py : compose, run and read ngspice decks
# ============================================================================
import os
import resource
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

# ngspice keeps the old value of a failed meas, and a later print shows it as
# if it were fresh. A log with any of these lines is therefore refused whole.
MEASURE_FAILED = re.compile(r"^(?:.*\bmeas(?:ure)?\b.*\bfailed\b|\s*error:\s*meas|"
                            r"[ \t]*\S+[ \t]*=[ \t]*failed\b).*$", re.IGNORECASE | re.MULTILINE)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SimulationError(RuntimeError):
    pass


def netlist_source(path):
    """How the ring element of a cell netlist was made, for plot titles."""
    text = Path(path).read_text(errors="replace")
    return "extracted ring element" if re.search(r"ring_element, extracted", text) else "schematic"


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
    fault = FATAL.search(text) or MEASURE_FAILED.search(text)
    if result.returncode != 0 or fault:
        where = fault.group(0).strip() if fault else f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {where}")
    return folder


class Session:
    """One deck in ngspice's pipe mode, fed its control lines a batch at a time.

    The deck holds no .control block. Each batch ends with an echoed marker,
    and what ngspice printed up to it is checked as run() checks a log.
    """

    def __init__(self, deck, folder, name="run"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.batches = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, lines):
        """Send lines; return what ngspice printed in answer."""
        if self.process is None:
            raise SimulationError("the ngspice session is closed")
        self.batches += 1
        marker = f"batch_done_{self.batches}"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice exited; see {self.log.name}") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                raise SimulationError(f"ngspice exited in the middle of a batch; see {self.log.name}")
            if line.strip() == marker:
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        fault = FATAL.search(text) or MEASURE_FAILED.search(text)
        if fault:
            raise SimulationError(f"{self.folder}: {fault.group(0).strip()}")
        return text

    def close(self):
        if self.process is None:
            return
        process, self.process = self.process, None
        try:
            process.stdin.write("quit\n")
            process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(process.stdout.read())
        self.log.close()
        if process.wait() != 0:
            raise SimulationError(f"{self.folder}: ngspice ended with exit code {process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        elif self.process is not None:
            self.process.kill()
            self.process.wait()
            self.process = None
            self.log.close()
        return False


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if len(lines) < 4:
        raise MeasureError(f"{path} holds no data")

    names = lines[0].split()
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: the first line is data, not a header")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name is repeated")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}, line {row + 2}: NaN or infinity")

    # ngspice can write a breakpoint twice at the same time; keep the later row
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: the scale runs backwards")
    keep = np.append(step > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def measures(log_text, names):
    """Values printed once each as `name = number` in a log.

    A log in which any measure failed is refused as a whole, and so is a
    value that is printed twice, is not a finite number, or carries a unit.
    """
    failed = MEASURE_FAILED.search(log_text)
    if failed:
        raise MeasureError(f"a measure failed in this log: {failed.group(0).strip()}")

    values = {}
    for name in names:
        found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", log_text, re.MULTILINE)
        if not found:
            raise MeasureError(f"{name} was not printed")
        if len(found) > 1:
            raise MeasureError(f"{name} was printed {len(found)} times")
        text = found[0]
        if not NUMBER.fullmatch(text) or not np.isfinite(float(text)):
            raise MeasureError(f"{name} = {text!r} is not a number")
        values[name] = float(text)
    return values


def cpu_seconds():
    """CPU time of this process and of every finished child, ngspice included."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
