# ============================================================================
# loop.py : whole loop on transistors at one corner
# ============================================================================
"""Loop bench.

Route "full" runs the whole transistor loop from the preset band and vctrl
with the reference 0.5 ns ahead until it has settled. Route "two-run" stands
in for a whole loop that runs too long: a settling run with a behavioural
oscillator and divider fitted to the oscillator runs at the corner (bias,
detector, pump and filter on transistors), then ten reference cycles on
transistors alone, started in lock.
"""
import argparse
import json
import resource
import sys
import time

import numpy as np

from . import decks, measure, spice, vco

PHASE_ERROR = 0.5e-9
OPEN_RUN = 60e-9
SETTLE_RUN = 0.5e-6
BEHAVIOURAL_RUN = 1.5e-6
LOCK_CYCLES = 10
# extra reference lead of the transistor run, towards zero error, so its
# first cycles show the direction of the pump's correction
NUDGE = 15e-12
# internal net of lf that holds charge
LF_NODES = ("zero",)
SAVE = ("v(ref)", "v(div)", "v(vctrl)", "v(xpll.cpo)", "v(xpll.xlf.zero)", "i(vdd)") \
    + tuple(f"v(out{k})" for k in range(8))


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def divider_edges(setting, band, vctrl, initial):
    """Divider rising edges of the open loop from the preset state."""
    folder = setting["dir"] / "open"
    deck = decks.loop(setting, band, vctrl, OPEN_RUN, ref_delay=1e-9, enable_at=1.0,
                      initial=initial)
    spice.run(deck, folder)
    wave = spice.read_table(folder / decks.WAVE_OUT)
    edges = measure.crossings(wave["time"], wave["v(div)"], setting["vdd"] / 2, "rise")
    edges = edges[edges > 25e-9]
    if edges.size < 2:
        raise measure.MeasureError("the open loop gave no divider edge after 25 ns")
    return edges


def transistor_run(setting, band, vctrl, initial, error, length, name):
    """Transistor loop, enabled with the divider `error` seconds after the reference."""
    period = 1 / decks.REF_HZ
    align = divider_edges(setting, band, vctrl, initial)[0]
    deck = decks.loop(setting, band, vctrl, align + length, ref_delay=np.mod(align - error, period),
                      enable_at=align - 3e-9, initial=initial, save=SAVE)
    folder = setting["dir"] / name
    spice.run(deck, folder)
    return spice.read_table(folder / decks.WAVE_OUT), align


def locked_figures(setting, wave, start, stop):
    vdd = setting["vdd"]
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    spacing = measure.spacings(t, [wave[f"v(out{k})"] for k in range(8)], vdd / 2, start, stop)
    return {
        "power_mw": measure.average_power(t, wave["i(vdd)"], vdd, start, stop) * 1e3,
        "vctrl_v": float(np.mean(wave["v(vctrl)"][window])),
        "out_spacing_err_deg": float(np.max(np.abs(spacing - 45))),
        "out0_early_deg": float((spacing[0] - spacing[7]) / 2),
    }


def cycle_counts(wave, vdd, start, stop):
    """Oscillator cycles (out0 rising edges) in each reference cycle of the window."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[(ref >= start - 1e-12) & (ref <= stop)]
    out = measure.crossings(t, wave["v(out0)"], vdd / 2, "rise")
    if ref.size < 2:
        raise measure.MeasureError("fewer than two reference edges in the window")
    return np.array([np.count_nonzero((out >= a) & (out < b)) for a, b in zip(ref[:-1], ref[1:])])


# ----------------------------------------------------------------------------
# route full
# ----------------------------------------------------------------------------

def full(setting, band, vctrl):
    initial = {"xpll.cpo": vctrl, **{f"xpll.xlf.{net}": vctrl for net in LF_NODES}}
    started = _cpu()
    wave, align = transistor_run(setting, band, vctrl, initial, PHASE_ERROR, SETTLE_RUN, "closed")
    values = {"cpu_s": _cpu() - started}
    t = wave["time"]
    stop = t[-1]
    start = stop - LOCK_CYCLES / decks.REF_HZ
    values["lock_err_ps"] = measure.lock_error(t, wave["v(ref)"], wave["v(div)"],
                                               setting["vdd"] / 2, LOCK_CYCLES) * 1e12
    values.update(locked_figures(setting, wave, start, stop))
    values["vctrl_offset_v"] = values["vctrl_v"] - vctrl
    return values, wave, align


# ----------------------------------------------------------------------------
# route two-run
# ----------------------------------------------------------------------------

def oscillator_fit(setting, band, table, vctrl, frequency):
    points = sorted(table[band] + [(vctrl, frequency)])
    volts = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    k2, k1, f0 = np.polyfit(volts - vctrl, freqs, 2)
    folder = setting["dir"] / "vctrl_load"
    spice.run(decks.vctrl_load(setting, band, vctrl), folder)
    c_var = spice.measures((folder / "run.log").read_text(), ["c_vctrl"])["c_vctrl"]
    return (vctrl, f0, k1, k2), c_var


def behavioural(setting, fit, c_var):
    """Settling run with the fitted oscillator and divider, from a 0.5 ns error."""
    vctrl, f0, _, _ = fit
    first_ref = 1e-9
    # divider edges fall on whole turns of theta, so start it PHASE_ERROR late
    theta0 = 1 - (first_ref + PHASE_ERROR) * f0 / decks.DIVIDE
    deck = decks.behavioural_loop(setting, fit, c_var, vctrl, BEHAVIOURAL_RUN, ref_delay=first_ref,
                                  enable_at=0.2e-9, theta0=theta0,
                                  save=("v(ref)", "v(div)", "v(vctrl)", "v(cpo)", "v(xlf.zero)"))
    folder = setting["dir"] / "settling"
    spice.run(deck, folder)
    return spice.read_table(folder / decks.WAVE_OUT)


def two_run(setting, band, vctrl, table, frequency):
    vdd = setting["vdd"]
    period = 1 / decks.REF_HZ
    values = {}
    started = _cpu()

    fit, c_var = oscillator_fit(setting, band, table, vctrl, frequency)
    values["fit_kvco_mhz_per_v"] = fit[2] / 1e6
    values["fit_c_vctrl_pf"] = c_var * 1e12
    settle = behavioural(setting, fit, c_var)
    t = settle["time"]
    values["settling_lock_err_ps"] = measure.lock_error(t, settle["v(ref)"], settle["v(div)"],
                                                        vdd / 2, LOCK_CYCLES) * 1e12
    _, errors = measure.phase_errors(t, settle["v(ref)"], settle["v(div)"], vdd / 2)
    offset = float(np.mean(errors[-LOCK_CYCLES:]))
    tail = t >= t[-1] - LOCK_CYCLES * period
    held = {net: float(np.mean(settle[f"v({net})"][tail])) for net in ("vctrl", "cpo", "xlf.zero")}
    values["settling_vctrl_v"] = held["vctrl"]
    values["settling_offset_ps"] = offset * 1e12

    # transistor run, started in lock with the settled charges and offset
    initial = {"xpll.cpo": held["cpo"], "xpll.xlf.zero": held["xlf.zero"]}
    nudge = NUDGE if offset < 0 else -NUDGE
    wave, align = transistor_run(setting, band, held["vctrl"], initial, offset + nudge,
                                 (LOCK_CYCLES - 0.5) * period, "locked")
    t = wave["time"]
    stop = t[-1]
    start = align - 1e-12
    values["transistor_lock_err_ps"] = measure.lock_error(t, wave["v(ref)"], wave["v(div)"],
                                                          vdd / 2, LOCK_CYCLES) * 1e12
    counts = cycle_counts(wave, vdd, start, stop)
    values["count_min"] = int(counts.min())
    values["count_max"] = int(counts.max())
    ref_edges, errors = measure.phase_errors(t, wave["v(ref)"], wave["v(div)"], vdd / 2)
    errors = errors[ref_edges >= start]
    # the nudge must shrink, so the pump corrects in the right direction
    values["correction_right"] = int(abs(errors[-1] - offset) < 0.7 * abs(errors[0] - offset))
    values["first_error_ps"] = errors[0] * 1e12
    values["last_error_ps"] = errors[-1] * 1e12
    values.update(locked_figures(setting, wave, start, stop))
    values["vctrl_offset_v"] = values["vctrl_v"] - vctrl
    values["lock_err_ps"] = max(values["settling_lock_err_ps"], values["transistor_lock_err_ps"])
    values["cpu_s"] = _cpu() - started
    return values, settle


# ----------------------------------------------------------------------------
# plot
# ----------------------------------------------------------------------------

def plot(wave, align, corner, title, path):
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
    top.set_title(f"{title} at {corner}")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def bias_spread(setting):
    """Worst deviation of Icp x R from its design value, from benches/bias.sp."""
    folder = setting["dir"] / "bias"
    deck = "* bias currents and Icp x R over temperature\n" + spice.prolog(setting) \
        + (spice.ROOT / "benches" / "bias.sp").read_text()
    spice.run(deck, folder)
    return spice.measures((folder / "run.log").read_text(), ["cp_ir_dev_pct"])["cp_ir_dev_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole loop on transistors")
    parser.add_argument("--route", choices=("full", "two-run"), default="full")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args(argv)
    setting = spice.corner()
    wall = time.time()
    started = _cpu()

    band, vctrl, frequency, table = vco.tune(setting, options.workers)
    print(f"band_2g4 = {band}")
    print(f"vctrl_2g4_v = {vctrl:.4f}")
    print(f"f_tuned_ghz = {frequency / 1e9:.5f}")
    print(f"tune_cpu_s = {_cpu() - started:.1f}")

    if options.route == "full":
        values, wave, align = full(setting, band, vctrl)
        title = "Lock transient, transistor loop (schematic)"
    else:
        values, wave = two_run(setting, band, vctrl, table, frequency)
        align = 1e-9
        title = "Lock transient, settling run with fitted oscillator (schematic pump)"
    values["cp_ir_dev_pct"] = bias_spread(setting)
    print(f"# route {options.route}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    print(f"# wall time {time.time() - wall:.0f} s")
    (setting["dir"] / "loop.json").write_text(json.dumps(values, indent=1))
    plot(wave, align, setting["name"], title,
         options.plot or setting["dir"] / "lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
