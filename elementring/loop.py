# ============================================================================
# loop.py : whole loop on transistors at one corner
# ============================================================================
import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import decks, measure, spice, vco

PHASE_ERROR = 0.5e-9
OPEN_RUN = 60e-9
SETTLE_RUN = 1.5e-6
LOCK_CYCLES = 10


def divider_edges(setting, band, vctrl, initial):
    """Divider rising edges of the open loop, from the preset state."""
    folder = setting["dir"] / "open"
    deck = decks.loop(setting, band, vctrl, OPEN_RUN, ref_delay=1e-9, enable_at=1.0,
                      initial=initial)
    spice.run(deck, folder)
    wave = spice.read_table(folder / decks.WAVE_OUT)
    return measure.crossings(wave["time"], wave["v(div)"], setting["vdd"] / 2, "rise")


def lock(setting, band, vctrl, initial, settle=SETTLE_RUN):
    """Closed loop from the preset state with the reference leading by PHASE_ERROR."""
    period = 1 / decks.REF_HZ
    edges = divider_edges(setting, band, vctrl, initial)
    edges = edges[edges > 25e-9]
    if edges.size < 2:
        raise measure.MeasureError("the open loop gave no divider edge after 25 ns")
    align = edges[0]
    ref_delay = np.mod(align - PHASE_ERROR, period)
    stop = align + settle
    folder = setting["dir"] / "closed"
    deck = decks.loop(setting, band, vctrl, stop, ref_delay=ref_delay,
                      enable_at=align - 3e-9, initial=initial)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    wave = spice.read_table(folder / decks.WAVE_OUT)
    return wave, align, cpu


def figures(setting, wave, vctrl_target):
    vdd = setting["vdd"]
    t = wave["time"]
    period = 1 / decks.REF_HZ
    stop = t[-1]
    start = stop - LOCK_CYCLES * period
    error = measure.lock_error(t, wave["v(ref)"], wave["v(div)"], vdd / 2, LOCK_CYCLES)
    power = measure.average_power(t, wave["i(vdd)"], vdd, start, stop)
    window = t >= start
    locked = float(np.mean(wave["v(vctrl)"][window]))
    return {"lock_err_ps": error * 1e12, "power_mw": power * 1e3,
            "vctrl_v": locked, "vctrl_offset_v": locked - vctrl_target}


def plot(wave, align, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = wave["time"]
    ref_edges, error = measure.phase_errors(t, wave["v(ref)"], wave["v(div)"], 0.9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot((t - align) * 1e6, wave["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    keep = ref_edges > align - 10e-9
    bottom.plot((ref_edges[keep] - align) * 1e6, error[keep] * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time after loop enable (us)")
    top.set_title(f"Lock transient, transistor loop at {corner} (schematic)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole loop on transistors")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args(argv)
    setting = spice.corner()
    wall = time.time()

    band, vctrl, f_tuned, _ = vco.tune(setting, options.workers)
    print(f"band_2g4 = {band}")
    print(f"vctrl_2g4_v = {vctrl:.4f}")
    print(f"f_tuned_ghz = {f_tuned / 1e9:.5f}")

    initial = {"xpll.cpo": vctrl, **{f"xpll.xlf.{net}": vctrl for net in LF_NODES}}
    wave, align, cpu = lock(setting, band, vctrl, initial)
    values = figures(setting, wave, vctrl)
    values["cpu_s"] = cpu
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    print(f"# wall time {time.time() - wall:.0f} s")
    (setting["dir"] / "loop.json").write_text(json.dumps(values, indent=1))
    plot(wave, align, setting["name"], options.plot or setting["dir"] / "lock_transient.png")
    return 0


# internal nets of lf that hold charge, preset with vctrl
LF_NODES = ("zero",)

if __name__ == "__main__":
    sys.exit(main())
