# ============================================================================
# pumpbench.py : pump charge against phase error in lock
# ============================================================================
import argparse
import json
import os
import sys
import time

import numpy as np

from . import pump, spice
from .measure import MeasureError

# The landing window of the logic's counts (half a band step and one count of
# the final gate about vmid) runs from about 0.63 V at ss to 1.05 V at ff over
# the model bench's tuning of the monitor step's sign-off run.
ENDS = (0.62, 1.06)
# Only skews within the gain's span are run. Wider ones feed no figure here,
# and the model bench runs them from lock at its tuned point.
SKEWS = (-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12)
SAMPLE_SKEWS = (-20e-12, 0.0, 20e-12)
# varactor load on vctrl, mid-way between the window ends' 2.16 and 2.71 pF
C_VCTRL = 2.4e-12


def end_figures(vctrl, table, locked, icp_up=None, icp_dn=None):
    """Gain, offset and static offset of one window end; the ratio only with the DC currents."""
    skews, charges = zip(*table)
    gain, intercept = pump.small_gain(skews, charges)
    zero = [q for s, q in table if s == 0.0]
    if not zero:
        raise MeasureError("the sweep has no zero skew")
    offset = zero[0]
    figures = {"vctrl": vctrl, "gain": gain, "offset": offset, "intercept": intercept,
               "static_offset": -offset / gain, "locked": locked, "table": table}
    if icp_up is not None and icp_dn is not None:
        figures.update(icp_up=icp_up, icp_dn=icp_dn, ratio=gain / ((icp_up + icp_dn) / 2))
    return figures


def worst(ends, sample=False):
    """Judged figures of a run from its window ends: the lower gain and ratio, the larger offsets."""
    if len(ends) != len(ENDS):
        raise MeasureError(f"{len(ends)} window ends measured, {len(ENDS)} needed")
    for end in ends:
        names = ("gain", "offset", "static_offset") + (() if sample else ("ratio",))
        if not all(np.isfinite(end.get(name, np.nan)) for name in names):
            raise MeasureError(f"vctrl {end.get('vctrl', 0):.2f} V: a figure is missing or not finite")
    figures = {"gain": min(end["gain"] for end in ends),
               "offset": max((end["offset"] for end in ends), key=abs),
               "static_offset": max((end["static_offset"] for end in ends), key=abs)}
    if not sample:
        figures["ratio"] = min(end["ratio"] for end in ends)
    return figures


def plot(corner, ends, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for end, colour in zip(ends, ("tab:blue", "tab:orange")):
        skews, charges = zip(*end["table"])
        axis.plot(np.array(skews) * 1e12, np.array(charges) * 1e15, "o", color=colour, markersize=3)
        grid = np.linspace(-20, 20, 3)
        axis.plot(grid, end["gain"] * grid * 1e3 + end["intercept"] * 1e15, color=colour,
                  label=f"vctrl {end['vctrl']:.2f} V: {end['gain'] * 1e3:.2f} mA"
                  + (f", {end['ratio']:.2f} of DC" if "ratio" in end else ""))
    axis.set_xlabel("divider lag (ps)")
    axis.set_ylabel("charge a cycle (fC)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(f"pump transfer in lock at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_corners(records, path):
    """Transfer at each corner's two window ends, one panel a corner, from the runs' pump.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.0), sharey=True)
    for axis, record in zip(np.atleast_1d(axes), records):
        for end, colour in zip(record["ends"], ("tab:blue", "tab:orange")):
            skews, charges = zip(*sorted(end["table"]))
            axis.plot(np.array(skews) * 1e12, np.array(charges) * 1e15, "o-", color=colour, markersize=3,
                      label=f"{end['vctrl']:.2f} V: {end['gain'] * 1e3:.2f} mA, {end['ratio']:.2f} of DC")
        axis.set_title(f"{record['corner']}", fontsize=9)
        axis.set_xlabel("divider lag (ps)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    np.atleast_1d(axes)[0].set_ylabel("charge a cycle (fC)")
    figure.suptitle("pump charge a settled cycle in lock (pump bench, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump transfer bench")
    parser.add_argument("--plot", nargs="+", metavar="PUMP_JSON",
                        help="draw the transfer of earlier runs into --out and run nothing")
    parser.add_argument("--out", default="doc/img/pump_transfer.png")
    options = parser.parse_args(argv)
    if options.plot:
        plot_corners([json.loads(open(path).read()) for path in options.plot], options.out)
        return 0
    setting = spice.corner()
    wall = time.time()
    started = spice.cpu_seconds()
    sample = os.environ.get("SIGNOFF_SEED")
    skews = SAMPLE_SKEWS if sample else SKEWS

    # A sample's row judges the static offset alone, so it runs no DC currents
    # for the ratio. No run has a locked cycle after its last skew, which was
    # only printed.
    try:
        c_cpo = pump.filter_values(setting)["c_cpo"]
        ends = []
        for vctrl in ENDS:
            currents = () if sample else pump.currents(setting, vctrl)
            table, locked, _ = pump.transfer(setting, vctrl, C_VCTRL, c_cpo, skews,
                                             f"transfer_{vctrl * 1e3:.0f}mv", trailing=False)
            ends.append(end_figures(vctrl, table, locked, *currents))
        judged = worst(ends, sample)
    except (spice.SimulationError, MeasureError, OSError, KeyError, ValueError) as failure:
        print(f"pump bench cannot run: {failure}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
        return 2

    for end in ends:
        order = np.argsort([s for s, _ in end["table"]])
        end["table"] = [end["table"][k] for k in order]
        end["locked"] = [end["locked"][k] if k < len(end["locked"]) else None for k in order]
        dc = (f"DC up {end['icp_up'] * 1e3:.3f} mA, down {end['icp_dn'] * 1e3:.3f} mA; "
              if "ratio" in end else "")
        ratio = f" ({end['ratio']:.3f} of DC)" if "ratio" in end else ""
        print(f"# vctrl {end['vctrl']:.2f} V: {dc}slope within 20 ps {end['gain'] * 1e3:.3f} mA{ratio}; "
              f"zero-skew charge {end['offset'] * 1e15:.2f} fC, "
              f"settles at {end['static_offset'] * 1e12:.2f} ps")
        print("#   skew (ps) " + " ".join(f"{s * 1e12:8.0f}" for s, _ in end["table"]))
        print("#   q (fC)    " + " ".join(f"{q * 1e15:8.2f}" for _, q in end["table"]))
        print("#   locked cycles after them (fC) "
              + " ".join("none" if q is None else f"{q * 1e15:.2f}" for q in end["locked"]))
    if sample:
        print(f"# mismatch sample {sample}: the offset and its skew come from the transfer run alone; "
              f"the gain ratio is judged without mismatch only, so no DC currents were run")
    print(f"gain_ma = {judged['gain'] * 1e3:.4f}")
    if not sample:
        print(f"gain_ratio = {judged['ratio']:.4f}")
    print(f"offset_fc = {judged['offset'] * 1e15:.3f}")
    print(f"static_offset_ps = {judged['static_offset'] * 1e12:.3f}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
    print(f"# wall time {time.time() - wall:.0f} s")

    record = {"corner": setting["name"], "sample": sample,
              "ends": [{key: value for key, value in end.items()} for end in ends]}
    (setting["dir"] / "pump.json").write_text(json.dumps(record, indent=1))
    plot(setting["name"], ends, setting["dir"] / "pump_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
