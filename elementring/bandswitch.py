# ============================================================================
# bandswitch.py : band switches on the running ring, order read after each
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, spice, vco

# Band schedule. The ring starts from rest at the search's first code, steps
# as a search does, goes from the lowest to the highest code and back three
# times, searches again from the middle and ends on the step from 7 to 8, in
# which all four bits change at once.
BAND_START = 8
SCHEDULE = (12, 10, 11, 0, 15, 0, 15, 0, 15, 0, 8, 4, 6, 7, 8)

# vctrl is held at vmid, where the search keeps it while it switches bands
VMID_RATIO = 0.47

# Timing
BIT_EDGE   = 100e-12
# The first window opens once rev has settled (vco.ORDER_SETTLE) after the
# start from rest, which took 3.3 to 6.2 ns over the corners. The phases
# settle within 2 ns of a switch and the amplitude's fast step within 2.5 ns;
# the bottom plates' slow drift is not waited for, to keep within the budget.
FIRST_AT   = 22e-9
SETTLE     = 3e-9
CYCLES     = 3
# CYCLES whole periods down to 2.0 GHz, the lowest band at ss
WINDOW     = (CYCLES + 1.5) / 2.0e9
DWELL      = SETTLE + WINDOW

# an envelope within this of the window's amplitude has recovered
RECOVERED  = 0.05

BITS       = [f"b{bit}" for bit in range(4)]
TANKS      = [f"xosc.ph{k}" for k in range(8)]
# element 0's bottom plates and their lift level show the bank's own settling
PLATES     = [f"xosc.xosc.xe0.bp{bit}" for bit in range(4)]
LIFT       = ["xosc.xosc.xe0.vmid", "xosc.xosc.xe0.lift3"]
SAVE       = TANKS + ["rev", "osc_en", "vctrl"] + BITS + PLATES + LIFT
WAVE_OUT   = "wave.txt"


# ----------------------------------------------------------------------------
# schedule and deck
# ----------------------------------------------------------------------------

def switch_times(count=len(SCHEDULE), first=FIRST_AT, dwell=DWELL):
    return [first + index * dwell for index in range(count)]


def stop_time(count=len(SCHEDULE), first=FIRST_AT, dwell=DWELL):
    return first + count * dwell


def bit_waves(vdd, start=BAND_START, schedule=SCHEDULE, times=None, edge=BIT_EDGE):
    """PWL points (time, volts) of each band bit over the schedule."""
    times = switch_times(len(schedule)) if times is None else times
    levels = [decks.band_bits(start)]
    levels += [decks.band_bits(code) for code in schedule]
    waves = []
    for bit in range(4):
        points = [(0.0, vdd * levels[0][bit])]
        for at, before, after in zip(times, levels[:-1], levels[1:]):
            if before[bit] != after[bit]:
                points += [(at, vdd * before[bit]), (at + edge, vdd * after[bit])]
        waves.append(points)
    return waves


def _band_controls(vdd):
    # driven as from a logic output, through 1 kohm as decks._controls
    lines = []
    for name, points in zip(BITS, bit_waves(vdd)):
        pwl = " ".join(f"{at:.5e} {volts:.4f}" for at, volts in points)
        lines += [f"v{name} {name}_src 0 pwl({pwl})", f"r{name} {name}_src {name} 1k"]
    return lines


def _run_deck(setting, vctrl, title, controls, save, stop):
    """The oscillator level with the given band controls, one transient to stop."""
    vdd = setting["vdd"]
    lines = [title, spice.prolog(setting, levels=decks.OSCILLATOR_LEVELS)]
    lines += decks.oscillator_core(vdd)
    lines += controls
    lines += decks._vctrl_source(vctrl)
    step = decks.STEP_FREQUENCY
    lines += [".option method=trap klu",
              ".save " + " ".join(save),
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {WAVE_OUT} " + " ".join(save),
              ".endc", ".end", ""]
    return "\n".join(lines)


def deck(setting, vctrl):
    title = (f"* band switches on the running ring, vctrl {vctrl:.4f} V, "
             f"{len(SCHEDULE)} switches from band {BAND_START}")
    return _run_deck(setting, vctrl, title, _band_controls(setting["vdd"]), SAVE, stop_time())


# ----------------------------------------------------------------------------
# arithmetic
# ----------------------------------------------------------------------------

def wanted_lags(lags, window=vco.LAG_WINDOW):
    """True when every element lags its input as in the wanted mode."""
    lags = np.asarray(lags, dtype=float)
    if lags.size != 4 or not np.all(np.isfinite(lags)):
        raise measure.MeasureError(f"four finite element lags needed, got {lags}")
    return bool(np.all((lags > window[0]) & (lags < window[1])))


def order_error(lags, rev, vdd):
    """True when a window's lags are not the wanted mode's or rev rises in it."""
    rev = np.asarray(rev, dtype=float)
    if rev.size == 0:
        raise measure.MeasureError("no rev samples in the window")
    return not wanted_lags(lags) or bool(np.any(rev > vdd / 2))


def count_errors(windows, vdd):
    """Order errors over windows, each a dict with 'lags' and 'rev'."""
    if not windows:
        raise measure.MeasureError("no windows were read")
    return sum(order_error(window["lags"], window["rev"], vdd) for window in windows)


def longest_high(t, v, level, after):
    """Longest time that v stays above level from `after` to the end."""
    t, v = measure.waveform(t, v)
    if not t[0] <= after < t[-1]:
        raise measure.MeasureError(f"{after} lies outside the run")
    keep = t > after
    t, v = np.concatenate(([after], t[keep])), np.concatenate(([np.interp(after, t, v)], v[keep]))
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if v[0] > level:
        rises = np.concatenate(([t[0]], rises))
    if v[-1] > level:
        falls = np.concatenate((falls, [t[-1]]))
    if rises.size != falls.size:
        raise measure.MeasureError("rev's rising and falling edges do not pair")
    return float(np.max(falls - rises)) if rises.size else 0.0


def envelope(t, tank):
    """Times and half peak-to-peak of each cycle of a differential tank."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    if edges.size < 2:
        raise measure.MeasureError("fewer than two tank cycles")
    halves = [np.ptp(tank[(t >= a) & (t <= b)]) / 2 for a, b in zip(edges[:-1], edges[1:])]
    return edges[1:], np.array(halves)


def window_frequency(t, tank, opening, closing):
    """Mean frequency over the whole tank cycles inside [opening, closing]."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= opening) & (edges <= closing)]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} tank cycles in the window, three needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def recovery(times, amplitude, switch, settled, margin=RECOVERED):
    """Time from a switch until the envelope stays within margin of its settled value."""
    after = times > switch
    outside = np.nonzero(after & (np.abs(amplitude - settled) > margin * settled))[0]
    return float(times[outside[-1]] - switch) if outside.size else 0.0


# ----------------------------------------------------------------------------
# analysis
# ----------------------------------------------------------------------------

def analyse(wave, vdd):
    """One window for the start and one for each switch."""
    t = wave["time"]
    if t[-1] < stop_time() - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the last window")
    running = np.nonzero(wave["xosc.ph0"] > vdd + decks.ARM_SWING)[0]
    if running.size == 0:
        raise measure.MeasureError("the ring did not start")
    started = float(t[running[0]])
    if started + vco.ORDER_SETTLE > FIRST_AT - WINDOW:
        raise measure.MeasureError(f"the ring started at {started * 1e9:.2f} ns, too late for the "
                                   "first window before the first switch")

    tanks = [wave[f"xosc.ph{k}"] - wave[f"xosc.ph{k + 4}"] for k in range(4)]
    times, amplitude = envelope(t, tanks[0])
    codes = (BAND_START,) + SCHEDULE
    opens = [FIRST_AT - WINDOW] + [at + SETTLE for at in switch_times()]
    # The logic watches rev all the time, so rev is read from each switch on,
    # through the transient, and not from the window's opening alone.
    since = [started + vco.ORDER_SETTLE] + switch_times()
    windows = []
    for index, (code, opening) in enumerate(zip(codes, opens)):
        closing = opening + WINDOW
        watched = (t >= since[index]) & (t <= closing)
        lags = vco.phase_lags(t, tanks, opening, closing)
        frequency = window_frequency(t, tanks[0], opening, closing)
        settled = float(np.mean(amplitude[(times >= opening) & (times <= closing)]))
        window = {"code": code, "open": opening, "close": closing, "lags": lags,
                  "rev": wave["rev"][watched], "frequency": frequency, "amplitude": settled}
        if index:
            switch = opening - SETTLE
            transient = (times > switch) & (times < opening)
            window.update(switch=switch, before=windows[-1]["amplitude"],
                          dip=float(np.min(amplitude[transient])),
                          recovery=recovery(times[times < closing], amplitude[times < closing],
                                            switch, settled))
        window["error"] = order_error(lags, window["rev"], vdd)
        windows.append(window)
    rev_high = longest_high(t, wave["rev"], vdd / 2, started + vco.ORDER_SETTLE)
    return {"started": started, "windows": windows, "errors": count_errors(windows, vdd),
            "rev_high": rev_high, "envelope": (times, amplitude)}


# ----------------------------------------------------------------------------
# plot
# ----------------------------------------------------------------------------

def plot(wave, result, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = wave["time"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(10, 8), sharex=True)
    axes[0].plot(t, wave["xosc.ph0"] - wave["xosc.ph4"], lw=0.3, color="0.4", label="ph0 - ph4")
    times, amplitude = result["envelope"]
    axes[0].plot(times * 1e9, amplitude, lw=1, color="C0", label="cycle amplitude")
    axes[0].set_ylabel("V")
    for bit, name in enumerate(BITS):
        axes[1].plot(t, wave[name] + 2.1 * bit, lw=0.8, label=name)
    axes[1].set_ylabel("band bits (offset)")
    axes[2].plot(t, wave["rev"], lw=0.8, color="C3", label="rev")
    axes[2].plot(t, wave["osc_en"], lw=0.8, color="C2", label="osc_en")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    for window in result["windows"]:
        for axis in axes:
            axis.axvspan(window["open"] * 1e9, window["close"] * 1e9,
                         color="C3" if window["error"] else "C0", alpha=0.15)
        axes[1].annotate(str(window["code"]), (window["open"] * 1e9, 8.2), fontsize=7)
    for axis in axes:
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# frequency drift after one switch
# ----------------------------------------------------------------------------

DRIFT_FROM   = 15
DRIFT_TO     = 0
DRIFT_AT     = 30e-9
DRIFT_STOP   = 430e-9
DRIFT_WINDOW = 10e-9
DRIFT_SAVE   = ["xosc.ph0", "xosc.ph4"] + PLATES


def drift_deck(setting, vctrl):
    vdd = setting["vdd"]
    controls = []
    for bit, (before, after) in enumerate(zip(decks.band_bits(DRIFT_FROM), decks.band_bits(DRIFT_TO))):
        controls += [f"vb{bit} b{bit}_src 0 pwl(0 {vdd * before} {DRIFT_AT:.4e} {vdd * before} "
                     f"{DRIFT_AT + BIT_EDGE:.4e} {vdd * after})",
                     f"rb{bit} b{bit}_src b{bit} 1k"]
    title = f"* band {DRIFT_FROM} to {DRIFT_TO} on the running ring, vctrl {vctrl:.4f} V"
    return _run_deck(setting, vctrl, title, controls, DRIFT_SAVE, DRIFT_STOP)


def drift_table(t, tank, switch=DRIFT_AT, stop=DRIFT_STOP, width=DRIFT_WINDOW):
    """(window start after the switch, frequency) over back-to-back windows from 2 ns after it."""
    rows = []
    start = switch + 2e-9
    while start + width <= stop:
        rows.append((start - switch, window_frequency(t, tank, start, start + width)))
        start += width
    return rows


def drift(setting, vctrl):
    folder = setting["dir"] / "band_drift"
    spice.run(drift_deck(setting, vctrl), folder)
    wave = spice.read_table(Path(folder) / WAVE_OUT)
    t = wave["time"]
    rows = drift_table(t, wave["xosc.ph0"] - wave["xosc.ph4"])
    final = rows[-1][1]
    for after, frequency in rows:
        print(f"# {after * 1e9:6.1f} ns after the switch  {frequency / 1e9:.5f} GHz  "
              f"{(frequency - final) / 1e6:+8.3f} MHz")
    left = [abs(frequency - final) for after, frequency in rows if after >= 170e-9]
    print(f"drift_first_mhz = {(rows[0][1] - final) / 1e6:.3f}")
    print(f"drift_after_200ns_mhz = {max(left) / 1e6:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="band switch bench")
    parser.add_argument("--drift", action="store_true",
                        help=f"frequency after one switch from band {DRIFT_FROM} to {DRIFT_TO}")
    options = parser.parse_args(argv)
    setting = spice.corner()
    vdd = setting["vdd"]
    vctrl = VMID_RATIO * vdd
    if options.drift:
        return drift(setting, vctrl)

    folder = setting["dir"] / "band_switch"
    spice.run(deck(setting, vctrl), folder)
    wave = spice.read_table(Path(folder) / WAVE_OUT)
    result = analyse(wave, vdd)
    windows = result["windows"]

    source = spice.netlist_source(setting["netlist"])
    plot(wave, result, f"band switches at {setting['name']}, vctrl {vctrl:.3f} V ({source})",
         setting["dir"] / "band_switch.png")

    print(f"# ring started at {result['started'] * 1e9:.3f} ns, vctrl {vctrl:.4f} V, {source}")
    print("# code  window (ns)        GHz     lags (deg)                 rev max  amplitude (V)"
          "  before  dip    recovery (ns)")
    for window in windows:
        line = (f"# {window['code']:4d}  {window['open'] * 1e9:7.3f} {window['close'] * 1e9:7.3f}  "
                f"{window['frequency'] / 1e9:7.4f}  " + " ".join(f"{lag:6.1f}" for lag in window["lags"])
                + f"  {np.max(window['rev']):7.3f}  {window['amplitude']:7.3f}")
        if "switch" in window:
            line += (f"  {window['before']:7.3f}  {window['dip']:6.3f}  {window['recovery'] * 1e9:6.3f}")
        if window["error"]:
            line += "  order error"
        print(line)
    settled = wave["time"] >= result["started"] + vco.ORDER_SETTLE
    plates = min(float(np.min(wave[name][settled])) for name in PLATES)
    lift = wave[LIFT[0]][settled]
    print(f"# element 0: lowest bottom plate {plates:.3f} V, vmid {np.min(lift):.3f} to {np.max(lift):.3f} V, "
          f"vctrl {np.min(wave['vctrl'][settled]):.4f} to {np.max(wave['vctrl'][settled]):.4f} V")
    print(f"order_errors = {result['errors']}")
    print(f"switches = {len(windows) - 1}")
    print(f"rev_high_ns = {result['rev_high'] * 1e9:.3f}")
    print(f"switch_amplitude_min_v = {min(w['dip'] for w in windows[1:]):.4f}")
    print(f"recovery_max_ns = {max(w['recovery'] for w in windows[1:]) * 1e9:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
