# ============================================================================
# spur.py : reference spur of the loop in lock
# ============================================================================
import argparse
import json
import math
import os
import sys
import time

import numpy as np

from . import decks, loop, loopdecks, measure, model, modelbench, pump, spice, vco

TARGET          = decks.F_TARGET
PERIOD          = 1 / decks.REF_HZ

# ---- oscillator ----
FIRST_BAND      = 8
# 1/f^2 falls by 1.6 to 1.9 % a band (oscillator bench band tables, all corners)
BAND_SHARE      = 0.018
VCTRL_RANGE     = (0.45, 1.25)
# +-0.15 V covers the lock point even when the predicted band's centre is 0.15 V off
KVCO_SPAN       = 0.15
# the varactors are sized for about 130 MHz/V; only the second run's centre uses it
KVCO_GUESS      = 130e6
# After its start the ring is held for WARM_UP (mode checked), and vctrl then
# steps up, down and back. Each level settles for STEP_SETTLE and counts
# COUNT_CYCLES cycles, a cycle and a half more allowed at 2.1 GHz. The
# frequency still falls by about 3 MHz from 3 to 5.5 ns after the start, and
# settles to 0.05 MHz within 1 ns of a step.
WARM_UP         = 5.5e-9
STEP_SETTLE     = 1.2e-9
COUNT_CYCLES    = 4
SLOWEST         = 2.1e9
OSCILLATOR_RUNS = 4
OSC_SAVE        = ("vctrl",) + tuple(f"xosc.ph{k}" for k in range(8))
# The kept band's resolved points are read to 0.1 MHz each, and the fit must
# meet every point it uses that closely, so that the lock point stays within
# about 1 mV of vctrl. A span that misses is narrowed a grid step at a time.
FIT_TOLERANCE   = 0.1e6
FIT_NARROWING   = 0.05

# ---- loop ----
# The divider's kit buffer puts its edge 70 to 125 ps after the phase's, and
# the loop settles within about 60 ps of the reference, so the probe run starts
# the phase this far early to land near lock. Its last ESTIMATE_CYCLES cycles
# give the offset.
ERROR_GUESS     = -120e-12
PROBE_CYCLES    = 8
ESTIMATE_CYCLES = 3
SETTLE_CYCLES   = 1
WINDOW_CYCLES   = 10
LOOP_RUNS       = 3
# At ff a 40 ps step made the divider edge jitter by 5 ps and read V1 17 % high;
# 20 and 10 ps agree within 0.1 %.
MAX_STEP        = 20e-12
LOOP_SAVE       = ("v(ref)", "v(div)", "v(vctrl)", "v(cpo)", "v(xlf.zero)")
# nodes whose starting point shows that both loop runs drew the same mismatch
SAME_DRAW       = ("v(icp)", "v(vmid)", "v(xcp.pgate)")
# wire loads of benches/loop_settling.sp on cpo and vctrl
WIRE_CPO        = 10e-15
WIRE_VCTRL      = 20e-15

# ---- settling ----
# A net charge left in C1 drains through R1 as a sawtooth on vctrl at the
# reference rate, which reads as ripple. 3 fC a cycle moves V1 by about 0.08 mV.
Q_SETTLED       = 3e-15
DRIFT_LIMIT     = 0.2e-3
HARMONICS       = (1, 2, 3, 4, 5)

# ---- step from lock ----
# The accepted run from lock goes on after its window with the reference
# delayed by REF_STEP. On the kept band at tt, ss and ff the error crosses
# zero 7 to 9 edges after the step and peaks by edge 17 in both loops, and
# the largest difference falls on edges 1 to 13. 20 edges hold both peaks.
# The rest is the R1 C1 tail, where the 20 ps time step alone moves the
# transistor edges by up to 1 ps at ff. Each edge costs about 2.5 s of CPU.
REF_STEP        = 20e-12
STEP_CYCLES     = 20
# the mean error over this many edges before the step is each response's zero
BEFORE_CYCLES   = 5
# the lock before the step must be steadier than this share of the step
BEFORE_SPREAD   = 0.1
MODEL_SETTLE    = 300
TUNING_SPACING  = 0.025
# The model's lone pulses in this step stay well under 100 ps, so the pump's
# transfer runs the model bench's skews up to there only. They come first in
# PULSE_SKEWS, so the run is the model bench's up to its 17th cycle, for about
# 60 % of the CPU.
WIDEST_PULSE    = 100e-12
STEP_SKEWS      = tuple(skew for skew in modelbench.PULSE_SKEWS if abs(skew) <= WIDEST_PULSE)


class SpurError(measure.MeasureError):
    pass


class Unsettled(SpurError):
    pass


class OutOfReach(SpurError):
    pass


# ----------------------------------------------------------------------------
# spectrum
# ----------------------------------------------------------------------------

def sideband_dbc(kvco, amplitude, f_mod=decks.REF_HZ):
    """Sideband of narrow-band FM by a tone of `amplitude` volts at f_mod, in dBc."""
    for name, value in (("Kvco", kvco), ("amplitude", amplitude), ("modulation frequency", f_mod)):
        if not (math.isfinite(value) and value > 0):
            raise SpurError(f"{name} {value!r} gives no sideband")
    beta = kvco * amplitude / f_mod
    if beta > 0.2:
        raise SpurError(f"modulation index {beta:.3f} is not narrow-band")
    return 20 * math.log10(beta / 2)


def whole_cycles(start, stop, period):
    cycles = (stop - start) / period
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-6 * max(count, 1):
        raise SpurError(f"window of {cycles:.6f} periods is not a whole number of cycles")
    return count


def ripple(t, v, start, stop, period, harmonics=HARMONICS, drift_limit=DRIFT_LIMIT):
    """Amplitudes of the reference harmonics of v over [start, stop], and its drift.

    The window must hold a whole number of periods. The mean of each cycle is
    taken, and a line through those means is removed before the transform. A
    drift of the means beyond drift_limit (volts a cycle) is refused, because
    a settling tail that is not a line leaks into every harmonic.
    Returns ({harmonic: amplitude}, drift in volts a cycle).
    """
    t, v = measure.waveform(t, v)
    count = whole_cycles(start, stop, period)
    if start < t[0] or stop > t[-1]:
        raise SpurError(f"window {start:.4e} to {stop:.4e} s lies outside the run")

    edges = start + period * np.arange(count + 1)
    means = np.array([loop.time_mean(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
    centres = edges[:-1] + period / 2
    slope, intercept = np.polyfit(centres - start, means, 1) if count > 1 else (0.0, means[0])
    drift = slope * period
    if abs(drift) > drift_limit:
        raise Unsettled(f"the cycle mean drifts {drift * 1e3:.3f} mV a cycle, "
                        f"{drift_limit * 1e3:.3f} mV allowed")

    detrended = v - (intercept + slope * (t - start))
    amplitudes = {harmonic: float(abs(measure.component(t, detrended, start, stop, harmonic / period)))
                  for harmonic in harmonics}
    return amplitudes, float(drift)


# ----------------------------------------------------------------------------
# oscillator
# ----------------------------------------------------------------------------

def levels(centre):
    """vctrl of the warm-up and of the three counted steps, within the control range."""
    low, high = VCTRL_RANGE
    centre = min(max(centre, low + KVCO_SPAN), high - KVCO_SPAN)
    return [centre, centre + KVCO_SPAN, centre - KVCO_SPAN, centre]


def segments(count, warm_up=WARM_UP):
    return [warm_up] + [STEP_SETTLE + (COUNT_CYCLES + 1.5) / SLOWEST] * (count - 1)


def stepped_deck(setting, band, volts, warm_up=WARM_UP, save=OSC_SAVE):
    """The oscillator from rest at volts[0], then vctrl stepped to each further value.

    The ring starts from rest through osc_en. Each level is held for its
    length from segments(), counted from the first 0.1 V swing, and the run
    prints that time as armed.
    """
    vdd = setting["vdd"]
    lengths = segments(len(volts), warm_up)
    lines = [f"* oscillator at band {band}, vctrl stepped from {volts[0]:.4f} V",
             spice.prolog(setting, levels=decks.OSCILLATOR_LEVELS)]
    lines += decks.oscillator_core(vdd)
    lines += decks._controls(vdd, band)
    lines += decks._vctrl_source(volts[0])
    lines += [".option method=trap klu",
              ".save " + " ".join(save),
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"stop when v(xosc.ph0) > {vdd + decks.ARM_SWING:.4f}",
              f"tran {decks.STEP_FREQUENCY:.4e} {decks.START_LIMIT + sum(lengths):.4e} 0 "
              f"{decks.STEP_FREQUENCY:.4e}",
              "let armed = time[length(time) - 1]",
              "print armed",
              "delete all"]
    held = 0.0
    for index, (level, length) in enumerate(zip(volts, lengths)):
        if index:
            lines.append(f"alter vvctrl dc = {level:.5f}")
        held += length
        lines += [f"let mark = armed + {held:.4e}",
                  "stop when time > $&mark",
                  "resume",
                  "delete all"]
    lines += [f"wrdata {decks.WAVE_OUT} " + " ".join(save), ".endc", ".end", ""]
    return "\n".join(lines)


def _mode_check(wave, start, stop, where):
    """The element lags decide the mode; order_det is judged by the oscillator benches."""
    t = wave["time"]
    tanks = [wave[f"xosc.ph{k}"] - wave[f"xosc.ph{k + 4}"] for k in range(4)]
    lags = vco.phase_lags(t, tanks, start, stop)
    low, high = vco.LAG_WINDOW
    if np.all((lags > -high) & (lags < -low)):
        raise SpurError(f"{where}: reversed mode, each element leads by {-lags.mean():.1f} degrees")
    if not np.all((lags > low) & (lags < high)):
        raise SpurError(f"{where}: phase order unclear, element lags {np.round(lags, 1)}")


def segment_frequencies(t, tank, armed, count, warm_up=WARM_UP):
    """Frequency over the counted part of every segment after the warm-up."""
    bounds = armed + np.cumsum(segments(count, warm_up))
    edges = measure.crossings(t, tank, 0.0, "rise")
    frequencies = []
    for begin, end in zip(bounds[:-1] + STEP_SETTLE, bounds[1:]):
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < COUNT_CYCLES + 1:
            raise SpurError(f"{inside.size} edges between {begin * 1e9:.2f} and "
                            f"{end * 1e9:.2f} ns, {COUNT_CYCLES + 1} needed")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


def stepped_run(setting, band, volts, name, warm_up=WARM_UP):
    """(vctrl, frequency) of each counted step of one run, the wanted mode checked."""
    folder = setting["dir"] / name
    spice.run(stepped_deck(setting, band, volts, warm_up), folder)
    armed = spice.measures((folder / "run.log").read_text(errors="replace"), ["armed"])["armed"]
    wave = spice.read_table(folder / decks.WAVE_OUT)
    t = wave["time"]
    where = f"band {band}, vctrl {volts[0]:.4f} V"
    bounds = armed + np.cumsum(segments(len(volts), warm_up))
    if armed >= decks.START_LIMIT or t[-1] < bounds[-1] - 1e-12:
        raise SpurError(f"{where}: the ring did not start, or the run ended early")
    _mode_check(wave, armed + warm_up / 3, bounds[0], where)

    # each point takes the mean vctrl that it was counted at
    frequencies = segment_frequencies(t, wave["xosc.ph0"] - wave["xosc.ph4"], armed, len(volts),
                                      warm_up)
    held = [loop.time_mean(t, wave["vctrl"], begin + STEP_SETTLE, end)
            for begin, end in zip(bounds[:-1], bounds[1:])]
    for level, mean in zip(volts[1:], held):
        if abs(mean - level) > 5e-3:
            raise SpurError(f"{where}: vctrl held {mean:.4f} V, not {level:.4f} V")
    return list(zip(held, frequencies))


def quadratic(points):
    """(centre, a0, a1, a2) of f = a0 + a1 (v - centre) + a2 (v - centre)^2 through the points."""
    volts = np.array([p[0] for p in points], dtype=float)
    freqs = np.array([p[1] for p in points], dtype=float)
    if volts.size < 3 or np.unique(np.round(volts, 6)).size < 3:
        raise SpurError(f"{volts.size} tuning points at {np.unique(volts).size} voltages, "
                        "three needed")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise SpurError("a tuning point is not a number")
    centre = float(np.mean(volts))
    a2, a1, a0 = np.polyfit(volts - centre, freqs, 2)
    return centre, float(a0), float(a1), float(a2)


def lock_point(points, target=TARGET, reach=0.05):
    """vctrl where the band's curve meets the target, with its gain and curvature there.

    The target must lie within `reach` volts of the measured points, and the
    gain there must be positive. Returns (v_lock, k1, k2).
    """
    centre, a0, a1, a2 = quadratic(points)
    if abs(a2) < 1e-9 * abs(a1):
        roots = [(target - a0) / a1]
    else:
        discriminant = a1 ** 2 - 4 * a2 * (a0 - target)
        if discriminant < 0:
            raise SpurError(f"the band's curve never reaches {target / 1e9:.4f} GHz")
        roots = [(-a1 + sign * math.sqrt(discriminant)) / (2 * a2) for sign in (1, -1)]
    x = min(roots, key=abs)
    volts = [p[0] for p in points]
    if not min(volts) - reach <= centre + x <= max(volts) + reach:
        raise OutOfReach(f"{target / 1e9:.4f} GHz lies at {centre + x:.4f} V, "
                        f"outside {min(volts):.3f} to {max(volts):.3f} V")
    k1 = a1 + 2 * a2 * x
    if k1 <= 0:
        raise SpurError(f"frequency does not rise with vctrl at {centre + x:.4f} V")
    return centre + x, k1, a2


def predicted_band(band, frequency, target=TARGET, share=BAND_SHARE):
    """Band whose frequency at the same vctrl lies nearest the target.

    A band step adds bank capacitance, so 1/f^2 moves by `share` of itself
    a band.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpurError(f"frequency {frequency!r} predicts no band")

    def at(code):
        scale = 1 - share * (code - band)
        return frequency / math.sqrt(scale) if scale > 0 else math.inf

    code = min(range(16), key=lambda code: abs(at(code) - target))
    return code, at(code)


def nearer_band(points, hold, target=TARGET, share=BAND_SHARE):
    """Band step (-1, 0 or 1) towards the band that holds the target nearest the hold level.

    A band step moves the frequency by about half the band share, so a
    neighbour lies nearer once this band misses the target there by more
    than a quarter of it. Returns the step and the miss (Hz).
    """
    middle, a0, a1, a2 = quadratic(points)
    x = hold - middle
    miss = a0 + a1 * x + a2 * x ** 2 - target
    if abs(miss) <= target * share / 4:
        return 0, miss
    return (-1 if miss > 0 else 1), miss


def oscillator(setting):
    """Band, lock point, gain and curvature of the oscillator in a mismatch sample.

    A sample cannot afford the logic's kept band, so it keeps this rule of
    its own. FIRST_BAND is stepped around the hold level, and its point there
    predicts the band that holds the target nearest there. That band is
    stepped around the predicted vctrl, and once more if the target lies
    outside its points or if its neighbour holds the target nearer the hold
    level, as the band search would find. The steps are much shorter than
    the coupled varactor's 41 ns bias constant, so the gain is the one that
    the reference ripple sees. Returns (band, v_lock, k1, k2).
    """
    hold = loop.HOLD_SHARE * setting["vdd"]
    # Samples run at tt, where the walk ends on FIRST_BAND or next to it, so
    # the first run is a whole stepped run that the walk can use again.
    first = stepped_run(setting, FIRST_BAND, levels(hold), "osc_first")
    spare = {FIRST_BAND: first}
    held, at_hold = first[-1]
    band, predicted = predicted_band(FIRST_BAND, at_hold)
    centre = held + (TARGET - predicted) / KVCO_GUESS
    print(f"# band {FIRST_BAND}: {held:.3f} V {at_hold / 1e9:.5f} GHz, band {band} predicted",
          flush=True)

    best = None
    tried = set()
    for attempt in range(OSCILLATOR_RUNS - 1):
        if band in spare:
            points = spare.pop(band)
        else:
            points = stepped_run(setting, band, levels(centre), f"osc_{attempt + 1}")
        tried.add(band)
        print(f"# band {band}: " + ", ".join(f"{v:.3f} V {f / 1e9:.5f} GHz" for v, f in points),
              flush=True)
        middle, a0, a1, a2 = quadratic(points)
        try:
            found = (band,) + lock_point(points)
        except OutOfReach as error:
            found = None
            print(f"# {error}", flush=True)
        step, miss = nearer_band(points, hold)
        if found and (best is None or abs(miss) < best[0]):
            best = (abs(miss), found)

        if step and band + step not in tried and 0 <= band + step <= 15:
            # the neighbour's curve lies about half the band share of the frequency away
            print(f"# band {band} lies {miss / 1e6:+.1f} MHz from the target at {hold:.3f} V, "
                  f"so band {band + step} is tried", flush=True)
            slope = a1 + 2 * a2 * (hold - middle)
            if slope <= 0:
                raise SpurError(f"band {band}: frequency does not rise with vctrl at {hold:.3f} V")
            centre = hold - (miss + step * TARGET * BAND_SHARE / 2) / slope
            band += step
            continue
        if found:
            break

        # around the target in this band, or in its neighbour past a range end
        centre = middle + (TARGET - a0) / a1
        low, high = VCTRL_RANGE
        if not low <= centre <= high:
            step = 1 if centre > high else -1
            band += step
            centre -= step * TARGET * BAND_SHARE / 2 / a1
            if not 0 <= band <= 15:
                raise SpurError(f"no band reaches {TARGET / 1e9:.4f} GHz")
    if best is None:
        raise SpurError(f"{OSCILLATOR_RUNS} oscillator runs did not bracket "
                        f"{TARGET / 1e9:.4f} GHz")
    if best[1][0] != band:
        print(f"# band {best[1][0]} kept", flush=True)
    return best[1]


# ----------------------------------------------------------------------------
# kept band
# ----------------------------------------------------------------------------

def kept_fit(curve, v_lock, target=TARGET, span=KVCO_SPAN, tolerance=FIT_TOLERANCE,
             narrowing=FIT_NARROWING):
    """Gain and curvature of the kept band through its lock point, from its resolved curve.

    The quadratic is held to the target at v_lock and fitted to the points
    within `span` of it, with at least one on each side and four in all.
    Where it misses one of them by more than `tolerance`, the span is
    narrowed by `narrowing` and fitted again. Returns (k1, k2, span, miss).
    """
    volts = np.array([p[0] for p in curve], dtype=float)
    freqs = np.array([p[1] for p in curve], dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs)) and math.isfinite(v_lock)):
        raise SpurError("a point of the kept band or its lock point is not a number")
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise SpurError("the kept band's points are fewer than three or not in rising vctrl")

    best = None
    while span > 0:
        near = np.abs(volts - v_lock) <= span + 1e-9
        x = volts[near] - v_lock
        # two gains through the lock point leave no check on three points
        if x.size < 4 or not (np.any(x < 0) and np.any(x > 0)):
            break
        (k1, k2), *_ = np.linalg.lstsq(np.column_stack((x, x ** 2)), freqs[near] - target, rcond=None)
        miss = float(np.max(np.abs(target + k1 * x + k2 * x ** 2 - freqs[near])))
        if miss <= tolerance:
            if k1 <= 0:
                raise SpurError(f"frequency does not rise with vctrl at {v_lock:.4f} V")
            return float(k1), float(k2), float(span), miss
        best = miss if best is None else min(best, miss)
        span -= narrowing
    if best is None:
        raise SpurError(f"the kept band's points do not lie on both sides of {v_lock:.4f} V")
    raise SpurError(f"no quadratic through {target / 1e9:.4f} GHz at {v_lock:.4f} V meets the kept "
                    f"band's points, {best / 1e6:.2f} MHz off at best")


def dc_currents(table, vctrl):
    """Up and down DC currents (A) at vctrl from the pump's (cpo, up, down) sweep."""
    rows = np.array(table, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise SpurError("the pump's sweep is not a table of (cpo, up, down) numbers")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise SpurError("the pump's sweep does not rise in cpo")
    if not (math.isfinite(vctrl) and rows[0, 0] <= vctrl <= rows[-1, 0]):
        raise SpurError(f"{vctrl!r} V lies outside the pump's sweep")
    up, down = (float(np.interp(vctrl, rows[:, 0], rows[:, column])) for column in (1, 2))
    if not (up > 0 and down > 0):
        raise SpurError(f"the pump gives {up:.3e} A up and {down:.3e} A down at {vctrl:.4f} V")
    return up, down


def check_band(run, kept):
    if run != kept:
        raise SpurError(f"band {run} is run, but the logic keeps band {kept}")


def kept_oscillator(setting, workers, values, clock):
    """The band that the logic keeps and the oscillator fitted on it around its lock point.

    Returns the band, (v_lock, k1, k2) and what kept_point measured.
    """
    kept = modelbench.kept_point(setting, workers, log)
    clock.lap("kept band and lock point")
    values.update({"band_kept": kept.band, "band_walk": kept.walked})
    k1, k2, span, miss = kept_fit(kept.curve, kept.vctrl)
    used = [v for v, _ in kept.curve if abs(v - kept.vctrl) <= span + 1e-9]
    log(f"# tuning walk: band {kept.walked} at {kept.walk_vctrl:.4f} V; the logic keeps band "
        f"{kept.band}, locking at {kept.vctrl:.4f} V")
    log(f"# band {kept.band} fitted on {len(used)} resolved points from {used[0]:.4f} to "
        f"{used[-1]:.4f} V: {k1 / 1e6:.2f} MHz/V, {k2 / 1e6:.2f} MHz/V^2, largest miss "
        f"{miss / 1e6:.3f} MHz")
    return kept.band, (kept.vctrl, k1, k2), kept


# ----------------------------------------------------------------------------
# loop in lock
# ----------------------------------------------------------------------------

def locked_run(setting, fit, c_vctrl, error, cycles, name, step=0.0, after=0, accept=None):
    """Settling deck of the loop bench from lock, divider `error` after the reference.

    After `cycles` cycles the reference is delayed by `step`, and the run
    goes on for `after` cycles more. With accept, the run pauses before the
    step in a pipe session and takes the step only if accept(wave, ref,
    errors) of the part so far is true.
    Returns the wave, the reference edges, divider-minus-reference times and
    whether the step was taken.
    """
    v_lock = fit[0]
    charges = {"vctrl": v_lock, "cpo": v_lock, "xlf.zero": v_lock}
    deck = loopdecks.behavioural_loop(setting, fit, c_vctrl, charges, error, cycles, step, after,
                                      LOOP_SAVE + SAME_DRAW, max_step=MAX_STEP)
    folder = setting["dir"] / name
    stepped = bool(step)
    if not (step and accept):
        spice.run(deck, folder)
        return _edges(setting, folder, name, cycles, after if stepped else None) + (stepped,)

    circuit, running, stepping, writing = loopdecks.session_parts(deck)
    with spice.Session(circuit, folder) as session:
        session.command(running)
        _write(session, folder, writing)
        wave, ref, errors = _edges(setting, folder, name, cycles, None)
        stepped = bool(accept(wave, ref, errors))
        if stepped:
            session.command(stepping)
            _write(session, folder, writing)
    if stepped:
        wave, ref, errors = _edges(setting, folder, name, cycles, after)
    return wave, ref, errors, stepped


def _write(session, folder, writing):
    (folder / decks.WAVE_OUT).unlink(missing_ok=True)
    session.command(writing)


def _edges(setting, folder, name, cycles, after):
    """The wave of a run, its reference edges and errors, `after` stepped cycles included."""
    wave = spice.read_table(folder / decks.WAVE_OUT)
    ref, errors = measure.phase_errors(wave["time"], wave["v(ref)"], wave["v(div)"],
                                       setting["vdd"] / 2)
    needed = cycles + 1 + (after + 1 if after is not None else 0)
    if ref.size < needed:
        raise SpurError(f"{name}: {ref.size} reference edges, {needed} needed")
    if np.any(np.abs(errors) > 0.25 * PERIOD):
        raise SpurError(f"{name}: the divider lies {np.max(np.abs(errors)) * 1e12:.0f} ps "
                        "from the reference, so the loop is not in lock")
    return wave, ref, errors


def cycle_charges(t, c1_volts, ref, c1):
    """Charge (C) into C1 over each cycle, mid-cycle to mid-cycle.

    Entry k spans reference edge k + 1 and its pump pulse.
    """
    middles = ref + PERIOD / 2
    middles = middles[middles <= t[-1]]
    if middles.size < 2:
        raise SpurError("fewer than two whole cycles for the charge into C1")
    return c1 * np.diff(np.interp(middles, t, c1_volts))


def filter_loads(filter_values, c_vctrl):
    """Capacitance (F) on each node of the filter that the pump charges, by saved vector."""
    missing = [name for name in ("c1", "c2", "c3", "c_cpo") if name not in filter_values]
    if missing:
        raise SpurError(f"the filter values lack {missing}")
    loads = {"v(xlf.zero)": filter_values["c1"],
             "v(cpo)": filter_values["c2"] + filter_values["c_cpo"] + WIRE_CPO,
             "v(vctrl)": filter_values["c3"] + c_vctrl + WIRE_VCTRL}
    for net, value in loads.items():
        if not (math.isfinite(value) and value > 0):
            raise SpurError(f"the load {value!r} F on {net} is not a capacitance")
    return loads


def filter_charges(wave, ref, loads):
    """Charge (C) that the pump leaves in the whole filter over each cycle, mid-cycle to mid-cycle.

    While the loop still moves, C2, C3 and the varactors take a few fC a
    cycle that C1 alone would leave out, and the offset read from C1 alone
    then misses the lock by up to 6 ps.
    """
    missing = [net for net in loads if net not in wave]
    if missing:
        raise SpurError(f"the run saved no {missing}")
    return sum(cycle_charges(wave["time"], wave[net], ref, load) for net, load in loads.items())


def lock_offset(errors, charges, icp):
    """Divider-minus-reference time at which the pump leaves no net charge a cycle.

    errors[k + 1] is the time of the pulse that puts charges[k] into C1.
    Near lock the net charge moves by icp a second of offset.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if charges.size < 1 or errors.size < charges.size + 1:
        raise SpurError(f"{errors.size} edges for {charges.size} cycle charges")
    if not (math.isfinite(icp) and icp > 0):
        raise SpurError(f"pump current {icp!r} scales no charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise SpurError("an edge time or charge is not a number")
    return errors[1:charges.size + 1] - charges / icp


def split_step(wave, ref, errors, cycles, step):
    """Lock part and step part of a run whose reference is delayed by `step` after edge `cycles`.

    The lock part reads as the same run without the step. It ends half a
    cycle after the first stepped edge, which is put back by the step with
    the error that it would have had, because the later reference edge does
    not move the divider edge before it. The step part holds the edges from
    the first stepped one on.
    """
    if ref.size < cycles + 2 or errors.size != ref.size:
        raise SpurError(f"{ref.size} reference edges, a step after edge {cycles} needs {cycles + 2}")
    last = cycles + 1
    lock_ref = ref[:last + 1].copy()
    lock_errors = errors[:last + 1].copy()
    lock_ref[last] -= step
    lock_errors[last] += step
    inside = wave["time"] <= lock_ref[last] + PERIOD / 2
    lock_wave = {name: values[inside] for name, values in wave.items()}
    return (lock_wave, lock_ref, lock_errors), (ref[last:], errors[last:])


def same_draw(first, second):
    """Both loop runs must start from the same operating point, so the same mismatch."""
    for net in SAME_DRAW:
        if abs(first[net][0] - second[net][0]) > 1e-6:
            raise SpurError(f"{net} starts at {first[net][0]:.6f} V and {second[net][0]:.6f} V, "
                            "so the runs drew different mismatch")


def window(ref):
    """The last WINDOW_CYCLES cycles, mid-cycle to mid-cycle, after SETTLE_CYCLES or more."""
    stop = ref[-1] - PERIOD / 2
    start = stop - WINDOW_CYCLES * PERIOD
    if start < ref[0] + SETTLE_CYCLES * PERIOD - 1e-12:
        raise SpurError("the run is too short for its settling and window")
    return start, stop


def window_charge(wave, start, stop, c1):
    """Net charge a cycle into C1 over the window."""
    c1_start, c1_stop = np.interp([start, stop], wave["time"], wave["v(xlf.zero)"])
    return c1 * (c1_stop - c1_start) / whole_cycles(start, stop, PERIOD)


def locked_figures(wave, ref, errors, c1, kvco):
    """Figures of the window of a run in lock."""
    t = wave["time"]
    start, stop = window(ref)
    amplitudes, drift = ripple(t, wave["v(vctrl)"], start, stop, PERIOD)
    inside = (t >= start) & (t <= stop)
    edges = (ref > start) & (ref < stop)
    figures = {
        "ref_spur_dbc": sideband_dbc(kvco, amplitudes[1]),
        "ref_spur2_dbc": sideband_dbc(kvco, amplitudes[2], 2 * decks.REF_HZ),
        "ripple_v1_mv": amplitudes[1] * 1e3,
        "ripple_v2_mv": amplitudes[2] * 1e3,
        "ripple_pp_mv": float(np.ptp(wave["v(vctrl)"][inside])) * 1e3,
        "vctrl_drift_mv": drift * 1e3,
        "q_net_fc": window_charge(wave, start, stop, c1) * 1e15,
        "static_offset_ps": float(np.mean(errors[edges])) * 1e12,
        "vctrl_mean_v": loop.time_mean(t, wave["v(vctrl)"], start, stop),
    }
    return figures, amplitudes, (start, stop)


def closed(ref, errors):
    """Edges and errors of a run stopped before its step, with the edge that closes its window.

    That edge is put one period on, and its error, which no figure reads, is
    the last one repeated.
    """
    return np.append(ref, ref[-1] + PERIOD), np.append(errors, errors[-1])


def settled(wave, ref, errors, c1, kvco):
    """Net charge a cycle over the window, and the window's figures or the reason for refusing it."""
    start, stop = window(ref)
    q_net = window_charge(wave, start, stop, c1)
    if abs(q_net) > Q_SETTLED:
        return q_net, None, f"{q_net * 1e15:.2f} fC a cycle left in C1, {Q_SETTLED * 1e15:.1f} fC allowed"
    try:
        return q_net, locked_figures(wave, ref, errors, c1, kvco), None
    except Unsettled as refusal:
        return q_net, None, str(refusal)


def lock(setting, fit, c_vctrl, loads, icp, clock, step=0.0, after=0):
    """Runs from lock until one holds no more than Q_SETTLED a cycle over its window.

    The probe run starts near lock and finds the offset at which the pump
    leaves no net charge. Every later run starts at that offset, so that C1
    carries no settling charge into the window, and a run that is still
    settling gives the next one a better offset. With a step, a later run
    that would be accepted goes on after its window with the reference
    delayed by `step` for `after` cycles, and the edges of the accepted run
    from the first stepped one on are returned as well.
    """
    error = ERROR_GUESS
    wave, ref, errors, _ = locked_run(setting, fit, c_vctrl, error, PROBE_CYCLES, "lock_probe")
    clock.lap("loop probe run")
    first = wave
    c1 = loads["v(xlf.zero)"]
    offsets = lock_offset(errors, filter_charges(wave, ref, loads), icp)
    target = float(np.mean(offsets[-ESTIMATE_CYCLES:]))
    print(f"# probe run: started at {errors[0] * 1e12:.2f} ps, lock offset {target * 1e12:.2f} ps",
          flush=True)

    # A refused run's step would be thrown away, so the step is taken only
    # once the run before it would be accepted.
    def accept(wave, ref, errors):
        return settled(wave, *closed(ref, errors), c1, fit[2])[1] is not None

    cycles = SETTLE_CYCLES + WINDOW_CYCLES
    for attempt in range(1, LOOP_RUNS):
        error += target - errors[0]
        wave, ref, errors, taken = locked_run(setting, fit, c_vctrl, error, cycles, f"lock_{attempt}",
                                              step, after, accept)
        clock.lap(f"loop run {attempt}")
        stepped = None
        if taken:
            (wave, ref, errors), stepped = split_step(wave, ref, errors, cycles, step)
        same_draw(first, wave)
        whole = (ref, errors) if taken or not step else closed(ref, errors)
        q_net, accepted, reason = settled(wave, *whole, c1, fit[2])
        print(f"# run {attempt}: started at {errors[0] * 1e12:.2f} ps, "
              f"net charge {q_net * 1e15:.2f} fC a cycle", flush=True)
        if accepted is not None:
            if step and not taken:
                raise SpurError(f"run {attempt} was stopped before its step but is settled")
            figures, amplitudes, span = accepted
            return figures, amplitudes, (wave, ref, errors, span), stepped
        if step and not taken:
            print(f"# run {attempt} stopped before its step", flush=True)
        print(f"# run {attempt} refused: {reason}", flush=True)
        # the middle after the last edge lies past the end of a run without the step
        charges = filter_charges(wave, ref[:cycles + 1], loads)
        target = float(np.mean(lock_offset(errors, charges, icp)[-WINDOW_CYCLES:]))
    raise SpurError(f"no run from lock settled: {reason}")


# ----------------------------------------------------------------------------
# step from lock against the model
# ----------------------------------------------------------------------------

def tuning_points(fit, span=KVCO_SPAN, spacing=TUNING_SPACING):
    """(vctrl, frequency) points of the fitted oscillator over +-span around the lock point."""
    v_lock, f_lock, k1, k2 = fit
    count = int(round(span / spacing))
    if count < 1:
        raise SpurError(f"a span of {span} V at {spacing} V spacing holds no points")
    volts = v_lock + spacing * np.arange(-count, count + 1)
    if np.any(k1 + 2 * k2 * (volts - v_lock) <= 0):
        raise SpurError(f"the fitted frequency does not rise with vctrl over "
                        f"{volts[0]:.3f} to {volts[-1]:.3f} V")
    return [(float(v), float(f_lock + k1 * (v - v_lock) + k2 * (v - v_lock) ** 2)) for v in volts]


def pump_lock(setting, v_lock, c_vctrl, c_cpo, currents, skews=STEP_SKEWS):
    """The pump in lock at v_lock from one transfer run, as the model bench measures it."""
    gains, lock, pulses = modelbench.pump_in_lock(setting, pump, [v_lock], v_lock, {v_lock: c_vctrl}, c_cpo,
                                                  skews, currents)
    return lock | {"gain": gains[v_lock], "pulses": pulses}


def model_params(name, vdd, band, fit, c_vctrl, filter_values, lock):
    """The model around this bench's loop: fitted oscillator, filter, varactors, pump in lock."""
    v_lock = fit[0]
    return loop.step_params(name, vdd, band, v_lock, tuning_points(fit), c_vctrl, filter_values, lock,
                            c_vctrl_points=[(v_lock, c_vctrl)])


def model_response(params, step, cycles, before=BEFORE_CYCLES, settle=MODEL_SETTLE):
    """The model's errors at its last `before` edges in lock and at `cycles` edges after a step.

    The model settles from the lock point with no charge and no phase error.
    Each lone pulse must stay within the widest one of the pump's table,
    beyond which the model would take the DC current.
    """
    band, v = params.band_tuned, params.vctrl_tuned
    plant = model.Plant(params)
    plant.set_state(v, v, v, 0.0, band=band)
    for _ in range(settle):
        plant.cycle(band, False, True, True)
    locked = [plant.cycle(band, False, True, True).phase_error for _ in range(before)]
    plant.step_reference(step)
    stepped = [plant.cycle(band, False, True, True).phase_error for _ in range(cycles)]
    if not (np.all(np.isfinite(locked)) and np.all(np.isfinite(stepped))):
        raise SpurError("the model lost the divider")
    widest = max((row[0] for row in params.pump_pulse), default=0.0)
    reach = float(np.max(np.abs(np.concatenate((locked, stepped)))))
    if reach >= widest:
        raise SpurError(f"the model's pulses reach {reach * 1e12:.1f} ps, past the pump's "
                        f"table of {widest * 1e12:.0f} ps")
    return np.array(locked), np.array(stepped)


def step_agreement(locked, stepped, model_locked, model_stepped, step, spread=BEFORE_SPREAD):
    """Each response from its own mean in lock, and their largest difference in percent of the step.

    Both lock parts must hold still within `spread` of the step.
    """
    for name, values in (("transistor", locked), ("model", model_locked)):
        values = np.asarray(values, dtype=float)
        if values.size < 1 or not np.all(np.isfinite(values)):
            raise SpurError(f"the {name} loop gives no errors before the step")
        if np.ptp(values) > spread * abs(step):
            raise SpurError(f"the {name} loop moves {np.ptp(values) * 1e12:.2f} ps over its "
                            f"last {values.size} edges before the step")
    measured = np.asarray(stepped, dtype=float) - np.mean(locked)
    predicted = np.asarray(model_stepped, dtype=float) - np.mean(model_locked)
    return measured, predicted, loop.step_error_pct(measured, predicted, step)


# ----------------------------------------------------------------------------
# plot
# ----------------------------------------------------------------------------

def plot(corner, data, amplitudes, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    wave, ref, errors, (start, stop) = data
    t = wave["time"]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7.5))

    top.plot((t - ref[0]) * 1e9, wave["v(vctrl)"] * 1e3, lw=0.6, label="vctrl")
    top.plot((t - ref[0]) * 1e9, wave["v(xlf.zero)"] * 1e3, lw=0.8, label="C1")
    top.axvspan((start - ref[0]) * 1e9, (stop - ref[0]) * 1e9, color="0.9", zorder=0)
    top.set_xlabel("time after the first reference edge (ns)")
    top.set_ylabel("mV")
    top.set_title(f"Loop in lock at {corner}, behavioural oscillator, transistor pump and "
                  f"filter (window shaded)", fontsize=9)
    top.legend(fontsize=8)

    zoom = (t >= stop - 2 * PERIOD) & (t <= stop)
    middle.plot((t[zoom] - stop) * 1e9, wave["v(vctrl)"][zoom] * 1e3, lw=0.8, label="vctrl")
    twin = middle.twinx()
    twin.plot((t[zoom] - stop) * 1e9, wave["v(cpo)"][zoom] * 1e3, lw=0.5, color="C3", label="cpo")
    twin.set_ylabel("cpo (mV)", color="C3")
    middle.set_xlabel("time before the end of the window (ns)")
    middle.set_ylabel("vctrl (mV)")
    middle.set_title(f"Last two cycles: ripple {figures['ripple_pp_mv']:.2f} mV peak to peak",
                     fontsize=9)

    orders = sorted(amplitudes)
    bottom.bar(orders, [amplitudes[k] * 1e3 for k in orders], width=0.5)
    bottom.set_xticks(orders)
    bottom.set_xlabel("harmonic of the reference")
    bottom.set_ylabel("amplitude (mV)")
    bottom.set_title(f"vctrl harmonics over {WINDOW_CYCLES} cycles: spur "
                     f"{figures['ref_spur_dbc']:.1f} dBc at 100 MHz", fontsize=9)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_step(corner, step, measured, predicted, difference, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    edges = np.arange(measured.size)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(edges, measured * 1e12, "o-", ms=3, lw=0.8, label="transistors")
    axis.plot(edges, predicted * 1e12, "s--", ms=3, lw=0.8, label="model")
    axis.plot(edges, (measured - predicted) * 1e12, lw=0.8, color="0.4", label="difference")
    axis.axhline(0.0, color="0.5", lw=0.6)
    axis.set_xlabel("reference edge after the step")
    axis.set_ylabel("div - ref from its lock mean (ps)")
    axis.set_title(f"{step * 1e12:.0f} ps reference step from lock at {corner}, behavioural "
                   f"oscillator: largest difference {difference:.1f} % of the step", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def small_step(setting, band, fit, c_vctrl, filter_values, currents, lock_errors, stepped, clock):
    """The accepted run's step against the model's, in percent of the step."""
    v_lock = fit[0]
    pumped = pump_lock(setting, v_lock, c_vctrl, filter_values["c_cpo"], currents)
    clock.lap("pump transfer at the lock point")
    print(f"# pump in lock at {v_lock:.4f} V: gain {pumped['gain'] * 1e3:.3f} mA, zero-skew "
          f"charge {pumped['q_net'] * 1e15:.2f} fC, reset pulse {pumped['t_reset'] * 1e12:.0f} ps",
          flush=True)

    params = model_params(setting["name"], setting["vdd"], band, fit, c_vctrl, filter_values, pumped)
    model_locked, model_stepped = model_response(params, REF_STEP, STEP_CYCLES)
    clock.lap("model step")

    last = SETTLE_CYCLES + WINDOW_CYCLES
    locked = lock_errors[last - BEFORE_CYCLES + 1:last + 1]
    measured, predicted, difference = step_agreement(locked, stepped[1][:STEP_CYCLES],
                                                     model_locked, model_stepped, REF_STEP)
    print(f"# lock before the step, mean of {BEFORE_CYCLES} edges: transistors "
          f"{np.mean(locked) * 1e12:.2f} ps, model {np.mean(model_locked) * 1e12:.2f} ps")
    print(f"# step {REF_STEP * 1e12:.1f} ps, error from the lock mean at each edge after it (ps), "
          f"transistors: " + " ".join(f"{e * 1e12:.2f}" for e in measured))
    print("# model: " + " ".join(f"{e * 1e12:.2f}" for e in predicted))
    plot_step(setting["name"], REF_STEP, measured, predicted, difference,
              setting["dir"] / "small_step.png")
    return difference


def log(line):
    print(line, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference spur bench")
    parser.add_argument("--workers", type=int, default=1,
                        help="every run is sequential, so one ngspice runs at a time")
    options = parser.parse_args(argv)
    setting = spice.corner()
    wall = time.time()
    started = spice.cpu_seconds()
    clock = loop.Clock()
    values = {}
    # the step and its model cost CPU, so a mismatch sample runs without them
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    try:
        # band and oscillator
        if sample:
            # kept_point alone takes several times a sample's budget
            log("# band_kept not computed in a mismatch sample")
            band, v_lock, k1, k2 = oscillator(setting)
            clock.lap("oscillator runs")
        else:
            band, (v_lock, k1, k2), kept = kept_oscillator(setting, options.workers, values, clock)
        values.update({"band": band, "vctrl_lock_v": v_lock, "kvco_mhz_per_v": k1 / 1e6})
        if not sample:
            check_band(band, kept.band)
        c_vctrl = modelbench.varactor_load(setting, band, v_lock)
        values["c_vctrl_pf"] = c_vctrl * 1e12

        # Pump current and filter only scale the offset estimate. Their decks
        # draw their own mismatch, so the sample's pump is measured in the loop deck.
        if sample:
            icp_up, icp_dn = pump.currents(setting, v_lock)
            filter_values = pump.filter_values(setting)
        else:
            icp_up, icp_dn = dc_currents(kept.compliance, v_lock)
            filter_values = kept.filter_values
        clock.lap("varactor, pump and filter")

        step, after = (0.0, 0) if sample else (REF_STEP, STEP_CYCLES - 1)
        fit = (v_lock, TARGET, k1, k2)
        loads = filter_loads(filter_values, c_vctrl)
        figures, amplitudes, data, stepped = lock(setting, fit, c_vctrl, loads, (icp_up + icp_dn) / 2,
                                                  clock, step, after)
        values.update(figures)
        for harmonic in sorted(amplitudes):
            print(f"# harmonic {harmonic}: {amplitudes[harmonic] * 1e3:.4f} mV")
        plot(setting["name"], data, amplitudes, figures, setting["dir"] / "spur.png")

        if not sample:
            values["small_step_err_pct"] = small_step(setting, band, fit, c_vctrl, filter_values,
                                                      (icp_up, icp_dn), data[2], stepped, clock)
    except Exception:
        loop.report(values)
        print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
        raise

    values["cpu_s"] = spice.cpu_seconds() - started
    loop.report(values)
    print(f"# wall time {time.time() - wall:.0f} s")
    (setting["dir"] / "spur.json").write_text(json.dumps(values, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
