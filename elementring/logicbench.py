# ============================================================================
# logicbench.py : logic bench runner and model cold start
# ============================================================================
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
TOP = "pll_ctrl"
WORKERS = 2


class LogicBenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# simulator
# ----------------------------------------------------------------------------

def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise LogicBenchError(f"no {TOP}.sv under {RTL}")
    return files


def tools():
    """The cocotb runner for Icarus; raises when either cannot run."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicBenchError("iverilog or vvp is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb cannot be imported ({error})") from None
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner


def versions():
    import cocotb
    done = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    first = done.stdout.splitlines()[0] if done.stdout else "iverilog version unknown"
    return f"{first}, cocotb {cocotb.__version__}"


def build(folder):
    get_runner = tools()
    runner = get_runner("icarus")
    build_dir = Path(folder) / "sim_build"
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=Path(folder) / "build.log")
    return build_dir


def simulate(case_files, folder, build_dir, tag):
    """Run cases in one Icarus process; the results that the bench wrote."""
    get_runner = tools()
    folder = Path(folder)
    folder = folder.resolve()
    results = folder / f"results_{tag}.json"
    if results.exists():
        results.unlink()
    env = {"LOGIC_CASES": os.pathsep.join(str(Path(path).resolve()) for path in case_files),
           "LOGIC_RESULTS": str(results),
           "COCOTB_RANDOM_SEED": "1",
           # threaded BLAS in the embedded interpreter slows Icarus about thirtyfold
           "OPENBLAS_NUM_THREADS": "1",
           "OMP_NUM_THREADS": "1"}
    runner = get_runner("icarus")
    log = folder / f"sim_{tag}.log"
    error = None
    try:
        runner.test(test_module="bench", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=build_dir,
                    test_dir=folder / f"run_{tag}", extra_env=env, seed=1,
                    results_xml=str(folder / f"cocotb_{tag}.xml"), log_file=log)
    except (RuntimeError, SystemExit) as failure:
        error = f"simulator failed ({failure}); see {log}"
    if not results.exists():
        raise LogicBenchError(error or f"the bench wrote no results; see {log}")
    entries = json.loads(results.read_text())
    if error is not None:
        for entry in entries:
            entry.setdefault("error", error)
    return entries


def reset_test(folder):
    """Output bits of pll_ctrl seen unknown after reset, from the Icarus reset test."""
    folder = Path(folder)
    image = folder / "reset_test.vvp"
    compile_log = folder / "reset_compile.log"
    command = ["iverilog", "-g2012", "-o", str(image), str(BENCH / "reset_tb.sv"),
               *map(str, sources())]
    done = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicBenchError(f"reset test does not compile; see {compile_log}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise LogicBenchError("reset test printed no single unknown_outputs line")
    return int(found[0])


# ----------------------------------------------------------------------------
# cases
# ----------------------------------------------------------------------------

def case_files():
    files = sorted(path for path in CASES.glob("*.json") if not path.name.startswith("params_"))
    if not files:
        raise LogicBenchError(f"no cases under {CASES}")
    return files


def split(files, groups):
    """Cases dealt into groups of about equal simulated length, longest first."""
    costs = {path: json.loads(path.read_text()).get("cycles", 2000) for path in files}
    bins = [[] for _ in range(groups)]
    loads = [0] * groups
    for path in sorted(files, key=lambda p: -costs[p]):
        least = loads.index(min(loads))
        bins[least].append(path)
        loads[least] += costs[path]
    return [group for group in bins if group]


def failed_checks(entry):
    failed = sum(1 for check in entry.get("checks", []) if not check["pass"])
    if entry.get("error"):
        failed += 1
    if not entry.get("checks") and not entry.get("error"):
        failed += 1
    return failed


def run_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = case_files()
    build_dir = build(folder)
    groups = split(files, WORKERS)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(simulate, group, folder, build_dir, f"g{index}")
                for index, group in enumerate(groups)]
        entries = [entry for job in jobs for entry in job.result()]

    by_file = {entry["file"]: entry for entry in entries}
    files = [path.resolve() for path in files]
    rows = []
    for path in files:
        name = json.loads(path.read_text())["name"]
        entry = by_file.get(str(path), {"name": name, "checks": [], "figures": {},
                                        "error": "no result: the case did not run"})
        rows.append(entry)
    (folder / "logic_results.json").write_text(json.dumps(rows, indent=1, default=str))
    return rows


def cpu_seconds():
    """CPU time of this process and its waited-for children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(rows, unknown, seconds):
    width = max(len(row["name"]) for row in rows)
    print(f"{'case':<{width}}  result  failed/checks  figures")
    failures = 0
    for row in rows:
        failed = failed_checks(row)
        failures += failed
        total = len(row.get("checks", [])) + (1 if row.get("error") else 0)
        figures = ", ".join(f"{key} {_short(value)}" for key, value in row.get("figures", {}).items())
        print(f"{row['name']:<{width}}  {'pass' if failed == 0 else 'FAIL':<6}  "
              f"{failed:>3}/{total:<3}        {figures}")
        for check in row.get("checks", []):
            if not check["pass"]:
                print(f"{'':<{width}}    failed: {check['check']} {check['detail']}")
        if row.get("error"):
            print(f"{'':<{width}}    error: {row['error']}")
    print(f"# {versions()}, run time {seconds:.1f} s, CPU {cpu_seconds():.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return failures


def _short(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    if isinstance(value, list):
        return "[" + ", ".join(_short(item) for item in value) + "]"
    return str(value)


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def plot_trace(trace, image):
    """Sequencer state, band, vctrl and phase error of one case against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    lines = Path(trace).read_text().splitlines()
    header = lines[0].split(",")
    rows = [line.split(",") for line in lines[1:]]
    if not rows:
        raise LogicBenchError(f"{trace} holds no cycles")

    def column(name):
        index = header.index(name)
        return np.array([float(row[index]) if row[index] else np.nan for row in rows])

    t = column("cycle") * 1e-2
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(9, 8))
    axes[0].step(t, column("state"), where="post", label="state")
    axes[0].step(t, column("lock") * 10, where="post", label="lock x 10")
    axes[0].step(t, column("rst_n") * 11, where="post", label="rst_n x 11", alpha=0.5)
    axes[1].step(t, column("band"), where="post", label="band")
    axes[1].step(t, column("hold") * 2, where="post", label="hold x 2")
    axes[1].step(t, column("cp_en") * 3, where="post", label="cp_en x 3")
    axes[1].step(t, column("osc_en") * 4, where="post", label="osc_en x 4")
    axes[2].plot(t, column("vctrl"), label="vctrl (V)")
    axes[3].plot(t, column("phase_error") * 1e12, ".", markersize=2, label="div - ref (ps)")
    axes[3].set_ylim(-5500, 5500)
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_title(Path(trace).stem)
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# one cold start for the model bench
# ----------------------------------------------------------------------------

def cold_start(params, folder, seed=1):
    """Cold start of the logic around the model with these Params.

    Returns the lock time in seconds from reset, the final band, the lowest
    and highest vctrl from closing to lock (pump pulses included), the
    acquisition time in reference cycles from closing to lock declared,
    whether the closing timed out, and the time of entry into each sequencer
    state and search step. Raises when the simulation cannot run or the loop does
    not lock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(params.to_json())
    case = {"name": f"cold_start_{params.corner}", "kind": "cold_start", "params": "params.json",
            "plant": {"seed": seed}, "expect": "lock", "hold_cycles": 100}
    path = folder / "cold_start.json"
    path.write_text(json.dumps(case, indent=1))
    build_dir = build(folder)
    [entry] = simulate([path], folder, build_dir, "cold")
    failed = [check for check in entry["checks"] if not check["pass"]]
    if entry.get("error") or "lock_time_s" not in entry["figures"]:
        raise LogicBenchError(f"cold start at {params.corner} did not lock: "
                              f"{entry.get('error') or [c['check'] for c in failed]}")
    figures = entry["figures"]
    return {"lock_time_s": figures["lock_time_s"],
            "band": figures["band"],
            "closing_vctrl_min_v": figures["closing_vctrl_min_v"],
            "closing_vctrl_max_v": figures["closing_vctrl_max_v"],
            "acquisition_cycles": figures.get("acquisition_cycles"),
            "align_cycles": figures.get("align_cycles"),
            "closed_late": figures.get("closed_late"),
            "states": entry.get("states", {}),
            "failed_checks": [c["check"] for c in failed]}


# ----------------------------------------------------------------------------
# command bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: cocotb cases and the reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--plots", action="store_true", help="a PNG of every case's trace")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        rows = run_all(args.folder)
        unknown = reset_test(args.folder)
    except (LogicBenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2
    if args.plots:
        for trace in sorted((Path(args.folder) / "traces").glob("*.csv")):
            plot_trace(trace, trace.with_suffix(".png"))
    report(rows, unknown, time.monotonic() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
