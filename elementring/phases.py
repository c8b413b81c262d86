# ============================================================================
# phases.py : output spacing, duty cycle and ring mode from rest
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, spice

BAND, VCTRL   = 8, 0.85
STEP_PHASE    = 1 / decks.F_TARGET / 200     # trap, 200 steps a cycle
# The buffers' self-bias settles with about 3 ns after the ring's swing has
# grown, and the duty cycle reads 2 to 5 % high before it has.
SETTLE        = 12e-9
CYCLES        = 8
# window long enough for CYCLES whole periods down to 2.0 GHz, the reversed mode included
WINDOW        = (CYCLES + 1.5) / 2.0e9

# The sequencer holds osc_en low for four reference cycles on a restart.
RESTART_LOW   = 40e-9

# reversed-mode stimulus
SEED_CAP       = "10f"
SEED_AMPLITUDE = 3.0
SEED_START     = 0.2e-9
SEED_OFF       = 4e-9
SEED_OVERLAP   = 4e-9
SEED_RAMP      = 2e-9
ALONE          = 5e-9

RUN_LIMIT     = 400e-9
OUTPUTS       = [f"out{k}" for k in range(8)]
TANKS         = [f"xosc.ph{k}" for k in range(8)]
SAVE          = OUTPUTS + TANKS + ["tap0", "tap2", "rev", "osc_en"]
WAVE_REST     = "rest.txt"
WAVE_RESTART  = "restart.txt"
TIMES = ["rest_start", "m1_open", "m1_close", "m2_open", "m2_close",
         "restart_at", "restart_start", "m3_open", "m3_close"]
CHECKS = (("from rest", "m1"), ("reversed by stimulus", "m2"), ("restart, 50 steps a cycle", "m3"))


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def seed_ratio(q):
    """Wanted over reversed frequency, x squared of equation 1."""
    x = (1 / q + math.sqrt(1 / q ** 2 + 4)) / 2
    return x * x


def _pause_until(name):
    return ["delete all", f"stop when time > $&{name}", "resume"]


def _enable(vdd, rise):
    # osc_en is redrawn while the run is paused and low, so the new pulse
    # agrees with the present level and rises in the future
    return [f"alter @vosc[pulse] = [ 0 {vdd} $&{rise} {decks.EDGE:.4e} {decks.EDGE:.4e} 1 2 ]"]


def deck(setting, band, vctrl, ratio):
    vdd = setting["vdd"]
    armed = vdd + decks.ARM_SWING
    lines = [f"* phases: oscillator from rest, reversed by stimulus and restarted, band {band}, "
             f"vctrl {vctrl:.4f} V",
             spice.prolog(setting, levels=decks.OSCILLATOR_LEVELS)]
    lines += decks.oscillator_core(vdd)
    lines += decks._controls(vdd, band)
    lines += decks._vctrl_source(vctrl)

    # Reversed-order stimulus, each tank node driven through 10 fF. The
    # capacitors stay in for both runs, so every tank node carries the same
    # extra 10 fF in every window.
    lines += ["vseed seed_env 0 pulse(0 1 1 1n 1n 1 2)"]
    for k in range(8):
        lines += [f"vcarrier{k} carrier{k} 0 sin(0 1 2e9 0 0 {45 * k})",
                  f"bseed{k} seed{k} 0 v = {SEED_AMPLITUDE} * v(seed_env) * v(carrier{k})",
                  f"cseed{k} seed{k} xosc.ph{k} {SEED_CAP}"]

    lines += [".option method=trap klu",
              ".save " + " ".join(SAVE),
              ".control",
              "set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {name} = 0" for name in TIMES]

    # run 1: start from rest, 200 steps a cycle
    lines += [f"stop when v(xosc.ph0) > {armed:.4f}",
              f"stop when time > {decks.START_LIMIT:.4e}",
              f"tran {STEP_PHASE:.4e} {RUN_LIMIT:.4e} 0 {STEP_PHASE:.4e}",
              "let rest_start = time[length(time) - 1]",
              f"let m1_open = rest_start + {SETTLE:.4e}",
              f"let m1_close = m1_open + {WINDOW:.4e}",
              f"if rest_start < {decks.START_LIMIT:.4e}"]
    lines += _pause_until("m1_close")
    lines += ["let tank = v(xosc.ph0) - v(xosc.ph4)",
              "meas tran tank_a when tank=0 rise=1 from=$&m1_open",
              f"meas tran tank_b when tank=0 rise={CYCLES // 2 + 1} from=$&m1_open",
              f"let seed_frequency = {CYCLES // 2} / (tank_b - tank_a) / {ratio:.6f}",
              'set seed_frequency = "$&seed_frequency"',
              "end",
              f"wrdata {WAVE_REST} " + " ".join(SAVE)]
    lines += [f'echo "{name} = $&{name}"' for name in TIMES[:3]]
    lines += [f"if rest_start < {decks.START_LIMIT:.4e}"]

    # run 2: reversed mode seeded from rest, then the restart, 50 steps a cycle
    on_at = SEED_START + SEED_OFF
    off_at = on_at + SEED_OVERLAP + SEED_RAMP + ALONE + WINDOW + 0.1e-9
    hold = on_at + SEED_OVERLAP - SEED_START - 1e-9
    lines += [f"alter @vcarrier{k}[sin] = [ 0 1 $seed_frequency 0 0 {45 * k} ]" for k in range(8)]
    lines += [f"alter @vseed[pulse] = [ 0 1 {SEED_START:.4e} 1n {SEED_RAMP:.4e} {hold:.4e} 1 ]",
              f"alter @vosc[pulse] = [ 0 {vdd} {on_at:.4e} {decks.EDGE:.4e} {decks.EDGE:.4e} "
              f"{off_at - on_at - decks.EDGE:.4e} 1 ]",
              f"let m2_open = {off_at - 0.1e-9 - WINDOW:.4e}",
              f"let m2_close = {off_at - 0.1e-9:.4e}",
              f"let restart_at = {off_at + RESTART_LOW:.4e}",
              "delete all",
              f"stop when time > {off_at + 0.2e-9:.4e}",
              f"tran {decks.STEP_FREQUENCY:.4e} {RUN_LIMIT:.4e} 0 {decks.STEP_FREQUENCY:.4e}"]
    lines += _enable(vdd, rise="restart_at")
    lines += ["let paused = restart_at + 0.1n"]
    lines += _pause_until("paused")
    lines += [f"let restart_limit = restart_at + {decks.START_LIMIT:.4e}",
              "delete all",
              f"stop when v(xosc.ph0) > {armed:.4f}",
              "stop when time > $&restart_limit",
              "resume",
              "let restart_start = time[length(time) - 1]",
              "if restart_start < restart_limit",
              f"let m3_open = restart_start + {SETTLE:.4e}",
              f"let m3_close = m3_open + {WINDOW:.4e}"]
    lines += _pause_until("m3_close")
    lines += ["end",
              f"wrdata {WAVE_RESTART} " + " ".join(SAVE),
              "end"]
    lines += [f'echo "{name} = $&{name}"' for name in TIMES[3:]]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# analysis
# ----------------------------------------------------------------------------

def whole_window(t, tank, opening, closing, cycles=CYCLES):
    """(start, stop, frequency) over `cycles` periods of the tank from opening."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= opening) & (edges <= closing)]
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"{edges.size} tank cycles in the window, {cycles + 1} edges needed")
    start, stop = edges[0], edges[cycles]
    return start, stop, cycles / (stop - start)


def window_figures(t, wave, vdd, opening, closing):
    """Frequency, phases, spacings, mode, duty cycles and rev over one window."""
    tank = wave["xosc.ph0"] - wave["xosc.ph4"]
    start, stop, frequency = whole_window(t, tank, opening, closing)
    outputs = [wave[name] for name in OUTPUTS]
    phases = measure.fundamental_phases(t, outputs, start, stop, frequency)
    spacings = measure.adjacent_spacings(phases)

    # buffer k sees ph_k - ph_k+4, so the spacing at the buffer inputs
    inputs = [wave[f"xosc.ph{k}"] - wave[f"xosc.ph{(k + 4) % 8}"] for k in range(8)]
    input_spacings = measure.adjacent_spacings(
        measure.fundamental_phases(t, inputs, start, stop, frequency))
    # rev is judged over the window's last cycle, as the sequencer reads it
    # once the ring has run; when it last changed is printed for the review.
    last = (t >= stop - 1 / frequency) & (t <= stop)
    rev = wave["rev"][last]
    if np.all(rev > vdd / 2):
        rev_level = "high"
    elif np.all(rev < vdd / 2):
        rev_level = "low"
    else:
        rev_level = "changing"
    since = (t >= opening - SETTLE) & (t <= stop)
    flips = [measure.crossings(t[since], wave["rev"][since], vdd / 2, edge) for edge in ("rise", "fall")]
    flips = np.sort(np.concatenate(flips))
    rev_settled = float(flips[-1]) if flips.size else opening - SETTLE
    swing = [np.ptp(tank[(t >= start) & (t <= start + 1 / frequency)]),
             np.ptp(tank[(t >= stop - 1 / frequency) & (t <= stop)])]
    return {"start": start, "stop": stop, "frequency": frequency, "phases": phases,
            "spacings": spacings, "input_spacings": input_spacings, "mode": measure.ring_mode(spacings),
            "error": measure.spacing_error(spacings),
            "duty": measure.duty_cycles(t, outputs, vdd / 2, start, stop),
            "rev": rev_level, "rev_settled": rev_settled, "swing": swing}


def analyse(folder, times, vdd):
    """Windows m1 (from rest), m2 (reversed, held alone) and m3 (restart)."""
    if times["rest_start"] >= decks.START_LIMIT:
        raise measure.MeasureError(f"the ring did not start within {decks.START_LIMIT * 1e9:.0f} ns")
    rest = spice.read_table(Path(folder) / WAVE_REST)
    restart = spice.read_table(Path(folder) / WAVE_RESTART)
    if times["restart_start"] >= times["restart_at"] + decks.START_LIMIT or times["m3_close"] <= 0:
        raise measure.MeasureError(f"the ring did not restart within {decks.START_LIMIT * 1e9:.0f} ns")
    for wave, tag in ((rest, "m1"), (restart, "m3")):
        if wave["time"][-1] < times[f"{tag}_close"] - 1e-12:
            raise measure.MeasureError(f"a run ends at {wave['time'][-1] * 1e9:.3f} ns, before window {tag}")

    waves = {"m1": rest, "m2": restart, "m3": restart}
    windows = {tag: window_figures(waves[tag]["time"], waves[tag], vdd, times[f"{tag}_open"],
                                   times[f"{tag}_close"])
               for _, tag in CHECKS}

    # the stimulus must leave a reversed mode that holds on its own
    held = windows["m2"]
    if held["mode"] != "reversed":
        raise measure.MeasureError("the stimulus did not establish the reversed mode")
    if held["swing"][1] < 0.9 * held["swing"][0]:
        raise measure.MeasureError(
            f"the reversed mode decays on its own ({held['swing'][0]:.3f} to {held['swing'][1]:.3f} V)")
    return rest, restart, windows


def figures(windows):
    """The bench's five figures; spacing and duty come from the 200-step window m1."""
    reversed_starts = sum(windows[tag]["mode"] == "reversed" for tag in ("m1", "m3"))
    order_errors = sum(window["rev"] != ("high" if window["mode"] == "reversed" else "low")
                       for window in windows.values())
    return {"spacing_err_deg": windows["m1"]["error"],
            "duty_min_pct": float(np.min(windows["m1"]["duty"])),
            "duty_max_pct": float(np.max(windows["m1"]["duty"])),
            "reversed_starts": reversed_starts,
            "order_errors": order_errors}


# ----------------------------------------------------------------------------
# plot
# ----------------------------------------------------------------------------

def plot(rest, restart, windows, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(5, 1, figsize=(9, 12))
    waves = {"m1": rest, "m2": restart, "m3": restart}
    for axis, wave, tags, label in ((axes[0], rest, ("m1",), "run 1, from rest, 200 steps a cycle"),
                                    (axes[1], restart, ("m2", "m3"),
                                     "run 2, reversed by stimulus and restarted, 50 steps a cycle")):
        t = wave["time"] * 1e9
        axis.plot(t, wave["xosc.ph0"] - wave["xosc.ph4"], lw=0.4, color="0.3", label="ph0 - ph4")
        axis.plot(t, wave["osc_en"], lw=0.8, color="C2", label="osc_en")
        axis.plot(t, wave["rev"], lw=0.8, color="C3", label="rev")
        for tag in tags:
            axis.axvspan(windows[tag]["start"] * 1e9, windows[tag]["stop"] * 1e9, color="C0", alpha=0.25)
        axis.set_ylabel("V")
        axis.set_title(label, fontsize=8)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title(title + "\n" + axes[0].get_title(), fontsize=8)
    for axis, tag, label in zip(axes[2:], ("m1", "m2", "m3"),
                                ("from rest", "reversed, held alone", "after the restart")):
        window = windows[tag]
        t = waves[tag]["time"] * 1e9
        span = (t >= window["start"] * 1e9) & (t <= window["start"] * 1e9 + 2e9 / window["frequency"])
        for k in range(8):
            axis.plot(t[span], waves[tag][f"out{k}"][span], lw=0.8, label=f"out{k}")
        axis.set_title(f"{label}: {window['frequency'] / 1e9:.4f} GHz, {window['mode']}, rev "
                       f"{window['rev']}, spacings {np.round(window['spacings'], 1)}", fontsize=8)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[2].legend(fontsize=6, ncol=8, loc="lower left")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="phases bench")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vctrl", type=float, default=VCTRL)
    options = parser.parse_args(argv)
    setting = spice.corner()
    vdd = setting["vdd"]
    ratio = seed_ratio(float(os.environ["SIGNOFF_COIL_Q"]))

    folder = setting["dir"] / "phases"
    spice.run(deck(setting, options.band, options.vctrl, ratio), folder)
    times = spice.measures((folder / "run.log").read_text(errors="replace"), TIMES)
    rest, restart, windows = analyse(folder, times, vdd)
    result = figures(windows)

    seed = os.environ.get("SIGNOFF_SEED") or "none"
    plot(rest, restart, windows, f"phases at {setting['name']}, mismatch seed {seed}, band {options.band}, "
         f"vctrl {options.vctrl:.3f} V", setting["dir"] / "phases.png")

    for key in ("spacing_err_deg", "duty_min_pct", "duty_max_pct"):
        print(f"{key} = {result[key]:.4f}")
    for key in ("reversed_starts", "order_errors"):
        print(f"{key} = {result[key]}")
    for name, tag in CHECKS:
        window = windows[tag]
        print(f"# {name}: {window['frequency'] / 1e9:.5f} GHz, {window['mode']} mode, rev {window['rev']} "
              f"(last change at {window['rev_settled'] * 1e9:.3f} ns), "
              f"window {window['start'] * 1e9:.3f} to {window['stop'] * 1e9:.3f} ns")
        if tag == "m2":
            continue
        print("#   phases (deg) " + " ".join(f"{p:8.3f}" for p in window["phases"]))
        print("#   spacing (deg)" + " ".join(f"{s:8.3f}" for s in window["spacings"]))
        print("#   at the tanks " + " ".join(f"{s:8.3f}" for s in window["input_spacings"]))
        print("#   duty (%)     " + " ".join(f"{d:8.3f}" for d in window["duty"]))
    print(f"frequency_ghz = {windows['m1']['frequency'] / 1e9:.5f}")
    print(f"start_ns = {times['rest_start'] * 1e9:.3f}")
    print(f"restart_ns = {(times['restart_start'] - times['restart_at']) * 1e9:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
