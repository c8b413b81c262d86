# ============================================================================
# flow.py : OpenROAD flow of the logic and its figures
# ============================================================================
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
IMAGE_SCRIPT = ROOT / "flow" / "image.py"
WORK = ROOT / "build" / "flow"
IMAGE = WORK / "logic_routed.png"
PLATFORM = "sky130hd"
DESIGN = "pll_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def folder(kind, work=WORK):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# flow run
# ----------------------------------------------------------------------------

def run_flow(work=WORK):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FlowError("FLOW_HOME is unset or holds no Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Every run starts empty, so that no report of an earlier run is read.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder(kind, work), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", "finish"]
    env = dict(os.environ, TMPDIR="/tmp")
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-15:])
        raise FlowError(f"the flow stopped with exit code {done.returncode} (log {log})\n{tail}")
    return " ".join(command)


# ----------------------------------------------------------------------------
# report parsing
# ----------------------------------------------------------------------------

def metrics(text, source="metrics"):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{source} holds no metrics")
    return data


def metric(data, key, source="metrics"):
    if key not in data:
        raise FlowError(f"{source} has no {key}")
    try:
        value = float(data[key])
    except (TypeError, ValueError):
        raise FlowError(f"{source} gives {key} as {data[key]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{source} gives {key} as {data[key]!r}")
    return value


def corner_slacks(text, corners=CORNERS, source="corner report"):
    """Worst setup and hold slack of each corner, ns, from corners.tcl's report."""
    found = {}
    for corner, check, value in re.findall(rf"(?m)^\s*(\w+)\s+(setup|hold)\s+({NUMBER})\s*$", text):
        found[(corner, check)] = float(value)
    slacks = {}
    for corner in corners:
        missing = [check for check in ("setup", "hold") if (corner, check) not in found]
        if missing:
            raise FlowError(f"{source} has no {' or '.join(missing)} slack for corner {corner}")
        slacks[corner] = (found[(corner, "setup")], found[(corner, "hold")])
    return slacks


def route_drc_errors(data, source="metrics"):
    count = metric(data, "detailedroute__route__drc_errors", source)
    if count != int(count) or count < 0:
        raise FlowError(f"{source} gives a route DRC count of {count}")
    return int(count)


def drc_report_entries(text):
    """Violations listed in the router's DRC report, which is empty when clean."""
    return len(re.findall(r"(?m)^\s*violation type:", text))


def antenna_violations(text, source="route log"):
    """Nets that break the antenna rule at the last check_antennas of the stage."""
    nets = re.findall(rf"(?m)^\s*\[INFO ANT-0002\] Found ({NUMBER}) net violations", text)
    if not nets:
        raise FlowError(f"{source} gives no count of antenna net violations")
    return int(float(nets[-1]))


def read_sdc_path(text, source="final report log"):
    """The SDC that the final timing step read."""
    found = re.findall(r"(?m)^\s*read_sdc\s+(\S+\.sdc)\s*$", text)
    if not found:
        raise FlowError(f"{source} shows no read_sdc")
    return found[-1]


def derate_pct(text, source="SDC"):
    """Smallest early or late derate in the SDC as written by OpenSTA, percent."""
    early, late = [], []
    for line in re.findall(r"(?m)^\s*set_timing_derate\b.*$", text):
        factor = re.search(rf"\s({NUMBER})(?:\s|$)", line.split("#")[0] + " ")
        if factor is None:
            raise FlowError(f"{source} has a derate without a factor: {line.strip()}")
        value = float(factor[1])
        if "-early" in line:
            early.append((1.0 - value) * 100.0)
        elif "-late" in line:
            late.append((value - 1.0) * 100.0)
        else:
            raise FlowError(f"{source} has a derate with neither -early nor -late: {line.strip()}")
    if not early or not late:
        raise FlowError(f"{source} lacks an early or a late derate")
    return round(min(early + late), 6)


def design_summary(data, source="metrics"):
    """Utilisation, instance count and clock skew, for the log."""
    summary = {}
    for name, key in (("utilisation", "finish__design__instance__utilization"),
                      ("instances", "finish__design__instance__count"),
                      ("setup_skew_ns", "finish__clock__skew__setup"),
                      ("hold_skew_ns", "finish__clock__skew__hold")):
        if key in data:
            summary[name] = metric(data, key, source)
    return summary


def figures(work=WORK):
    logs = folder("logs", work)
    reports = folder("reports", work)

    # The flow's own worst slack spans both corners and must agree with the corners' report.
    finish = metrics(read(logs / "6_report.json"), "6_report.json")
    slacks = corner_slacks(read(reports / "6_corners.rpt"), source="6_corners.rpt")
    setup = min([metric(finish, "finish__timing__setup__ws", "6_report.json")]
                + [value for value, _ in slacks.values()])
    hold = min([metric(finish, "finish__timing__hold__ws", "6_report.json")]
               + [value for _, value in slacks.values()])

    route_log = read(logs / "5_2_route.log")
    route = metrics(read(logs / "5_2_route.json"), "5_2_route.json")
    drc = max(route_drc_errors(route, "5_2_route.json"),
              drc_report_entries(read(reports / "5_route_drc.rpt")))
    antennas = max(antenna_violations(route_log, "5_2_route.log"),
                   int(metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")))

    sdc = Path(read_sdc_path(read(logs / "6_report.log"), "6_report.log"))
    if not sdc.is_absolute():
        sdc = work / sdc
    derate = derate_pct(read(sdc), sdc.name)

    return {
        "slacks": slacks,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc": drc,
        "antennas": antennas,
        "route_violations": drc + antennas,
        "derate_pct": derate,
        "sdc": sdc,
        "summary": design_summary(finish, "6_report.json"),
    }


# ----------------------------------------------------------------------------
# picture
# ----------------------------------------------------------------------------

def picture(work=WORK):
    gds = folder("results", work) / "6_final.gds"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    done = subprocess.run([python, str(IMAGE_SCRIPT), str(gds), str(IMAGE)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not IMAGE.is_file():
        print(f"note: no picture of the routed block ({done.stderr.strip()[-300:]})", file=sys.stderr)
        return None
    return IMAGE


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def report(found, command, cpu, wall):
    print(f"# {command}")
    for corner, (setup, hold) in found["slacks"].items():
        print(f"# {corner:<5} worst setup slack {setup:8.3f} ns, worst hold slack {hold:8.3f} ns")
    print(f"# detailed-route violations {found['drc']}, antenna violations {found['antennas']}")
    print(f"# derate read back from {found['sdc']}")
    for name, value in found["summary"].items():
        print(f"# {name} {value:g}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"derate_pct = {found['derate_pct']:g}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
        print(f"wall_s = {wall:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of pll_ctrl on sky130hd")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        command = "reports of the last run" if args.reports_only else run_flow()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = figures()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    wall = time.monotonic() - start
    if args.reports_only:
        cpu = wall = None

    report(found, command, cpu, wall)
    image = picture()
    if image is not None:
        print(f"# picture {image.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
