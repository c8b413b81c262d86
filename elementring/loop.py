# ============================================================================
# loop.py : loop bench, two-run route and whole transistor loop
# ============================================================================
import argparse
import json
import math
import sys
import time

import numpy as np

from . import decks, loopdecks, measure, model, modelbench, spice, vco

TARGET         = decks.F_TARGET
PERIOD         = 1 / decks.REF_HZ
TOLERANCE      = 0.1e6
STEP           = PERIOD / 12
PHASE_ERROR    = 0.5e-9

# Hold and lock_det play no part in a step from lock (hold low, inwin not
# read), so the model takes these in place of their block runs.
HOLD_STAND_IN   = 1e-6
WINDOW_STAND_IN = 1e-9
# the band search counts at the hold level, 0.47 vdd
HOLD_SHARE      = 0.47

# cycles of each segment
LOCK_CYCLES    = 10
STEP_CYCLES    = 9
# The settling run starts from the model's lock, 13 to 17 ps from its own,
# and its last ten errors lie within 0.6 ps after 25 cycles at tt and ss.
SETTLE_CYCLES  = 25
# The model and the settling run differ most 22 to 30 cycles after the step.
# Past that the difference is the two static offsets, which only shrinks.
SETTLING_AFTER = 40
FULL_CYCLES    = 80
MODEL_CYCLES   = 400
# the worst step difference must come this many edges before the run ends
STEP_MARGIN    = 5
# the settling run counts as settled when its last ten errors lie this close
SETTLED_SPREAD = 2e-12

# After a start from rest the ring's bank plates and vctrl settle for about
# 45 ns, so the open-loop drift is read from 45 ns and the loop closes after 60 ns.
RING_SETTLED   = 45e-9
PROBE          = 58e-9

SAVE = ("v(ref)", "v(div)", "v(vctrl)", "v(xpll.cpo)", "v(xpll.xlf.zero)", "i(vdd)") \
    + tuple(f"v(out{k})" for k in range(8))
SETTLING_SAVE = ("v(ref)", "v(div)", "v(vctrl)", "v(cpo)", "v(xlf.zero)")


class LoopError(measure.MeasureError):
    pass


class Clock:
    def __init__(self):
        self.last = spice.cpu_seconds()

    def lap(self, name):
        now = spice.cpu_seconds()
        print(f"# {name}: {now - self.last:.0f} s of CPU", flush=True)
        self.last = now


# ----------------------------------------------------------------------------
# arithmetic of the bench
# ----------------------------------------------------------------------------

def _series(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise LoopError(f"{name}: {values.size} values, {least} needed")
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{name} holds NaN or infinity")
    return values


def step_error_pct(measured, predicted, step):
    """Worst difference between two responses to a step, in percent of the step.

    measured and predicted are divider-minus-reference times at the same
    reference edges after the step.
    """
    measured = _series(measured, "measured response", 2)
    predicted = _series(predicted, "model response", 2)
    if measured.size != predicted.size:
        raise LoopError(f"{measured.size} measured edges against {predicted.size} from the model")
    if not (math.isfinite(step) and step != 0):
        raise LoopError(f"step {step!r} cannot scale the error")
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100)


def worst_edge(measured, predicted):
    """Edge after the step (1 for the first) at which the two responses differ most."""
    measured = _series(measured, "measured response", 1)
    predicted = _series(predicted, "model response", 1)
    if measured.size != predicted.size:
        raise LoopError(f"{measured.size} measured edges against {predicted.size} from the model")
    return int(np.argmax(np.abs(measured - predicted))) + 1


def print_differences(name, measured, predicted):
    difference = (np.asarray(measured) - np.asarray(predicted)) * 1e12
    print(f"# {name}'s step, run minus model by edge (ps): "
          + " ".join(f"{d:.1f}" for d in difference), flush=True)
    worst = worst_edge(measured, predicted)
    print(f"# {name}'s step: worst difference at edge {worst} of {difference.size}", flush=True)
    return worst


def settled_step(measured, predicted, margin=STEP_MARGIN):
    """Worst edge, refused when it lies within `margin` edges of the end of the run."""
    worst = worst_edge(measured, predicted)
    if worst > len(measured) - margin:
        raise LoopError(f"the step's worst difference is at edge {worst} of {len(measured)}, "
                        "so the run may end before it")
    return worst


def drift_per_cycle(div_edges, period=PERIOD):
    """Change of divider-minus-reference time a reference cycle, pump held off."""
    edges = _series(div_edges, "open-loop divider edges", 2)
    intervals = np.diff(edges)
    if np.any(intervals <= 0) or np.any(np.abs(intervals - period) > 0.1 * period):
        raise LoopError("open-loop divider edges are not one reference period apart")
    return float(np.mean(intervals) - period)


def correction_sign(errors, drift):
    """1 when a set phase error shrinks by more than the open-loop drift would move it.

    errors holds divider-minus-reference times relative to the locked value,
    from the first edge with the set error on; drift is the open-loop change
    a reference cycle.
    """
    errors = _series(errors, "errors after the set error", 2)
    if not math.isfinite(drift):
        raise LoopError("drift is not a number")
    if errors[0] == 0:
        raise LoopError("no set phase error to correct")
    reduction = (errors[0] - errors[-1]) * np.sign(errors[0])
    return int(reduction > abs(drift) * (errors.size - 1))


# ----------------------------------------------------------------------------
# waveform readings
# ----------------------------------------------------------------------------

def edge_errors(wave, level, first, count):
    """Reference edges and divider-minus-reference times from the edge at `first` on."""
    t = wave["time"]
    ref, errors = measure.phase_errors(t, wave["v(ref)"], wave["v(div)"], level)
    start = int(np.searchsorted(ref, first - 1e-12))
    if ref.size < start + count:
        raise LoopError(f"{ref.size - start} reference edges after {first * 1e9:.2f} ns, {count} needed")
    ref, errors = ref[start:start + count], errors[start:start + count]
    if abs(ref[0] - first) > 0.2e-9:
        raise LoopError(f"first reference edge at {ref[0] * 1e9:.3f} ns, expected {first * 1e9:.3f} ns")
    return ref, errors


def values_at(wave, nets, when):
    return {net: float(np.interp(when, wave["time"], wave[f"v({net})"])) for net in nets}


def time_mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def locked_figures(setting, wave, start, stop):
    vdd = setting["vdd"]
    t = wave["time"]
    spacing = measure.spacings(t, [wave[f"v(out{k})"] for k in range(8)], vdd / 2, start, stop)
    counts = measure.cycle_counts(t, wave["v(ref)"], wave["v(out0)"], vdd / 2, start - 1e-12, stop + 1e-12)
    return {
        "cycles_per_ref_min": int(counts.min()),
        "cycles_per_ref_max": int(counts.max()),
        "power_mw": measure.average_power(t, wave["i(vdd)"], vdd, start, stop) * 1e3,
        "vctrl_v": time_mean(t, wave["v(vctrl)"], start, stop),
        "out_spacing_err_deg": float(np.max(np.abs(spacing - 45))),
    }


# ----------------------------------------------------------------------------
# lock point on the kept band
# ----------------------------------------------------------------------------

def secant(points, target=TARGET):
    """vctrl between the nearest measured points below and above the target."""
    points = [(float(v), float(f)) for v, f in points]
    if not all(math.isfinite(v) and math.isfinite(f) for v, f in points):
        raise LoopError("a tuning point holds NaN or infinity")
    below = [p for p in points if p[1] < target]
    above = [p for p in points if p[1] > target]
    if not below or not above:
        raise LoopError(f"the tuning points do not bracket {target / 1e9:.4f} GHz")
    (v0, f0), (v1, f1) = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def lock_point(setting, kept, tolerance=TOLERANCE, attempts=6):
    """vctrl and frequency within tolerance of the target, from rest on the kept band.

    The first run is at the lock point on the band's resolved curve, and each
    measured point replaces the curve's points within 1 mV of it.
    """
    band, vctrl = kept.band, kept.vctrl
    points = [(float(v), float(f)) for v, f in kept.curve]
    for attempt in range(attempts):
        frequency = vco.point((setting, band, vctrl, setting["dir"] / f"lock_point_{attempt}"))
        print(f"# band {band} at {vctrl:.4f} V from rest: {frequency / 1e9:.6f} GHz", flush=True)
        if abs(frequency - TARGET) <= tolerance:
            return vctrl, frequency
        points = [p for p in points if abs(p[0] - vctrl) > 1e-3] + [(vctrl, frequency)]
        vctrl = secant(points)
    raise LoopError(f"band {band}: {(frequency - TARGET) / 1e6:.2f} MHz from the target after "
                    f"{attempts} runs, {tolerance / 1e6:.2f} MHz needed")


def check_band(run, kept):
    if run != kept:
        raise LoopError(f"the runs use band {run}, the logic keeps band {kept}")
    return run


# ----------------------------------------------------------------------------
# oscillator fit
# ----------------------------------------------------------------------------

def oscillator_fit(points, vctrl, frequency):
    """f = f0 + k1 (v - vctrl) + k2 (v - vctrl)^2, shaped by the band's points, f0 at vctrl."""
    volts = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    if volts.size < 3:
        raise LoopError(f"{volts.size} tuning points, three needed")
    k2, k1, _ = np.polyfit(volts - vctrl, freqs, 2)
    return vctrl, frequency, k1, k2


def fitted(fit, v):
    v0, f0, k1, k2 = fit
    return f0 + k1 * (v - v0) + k2 * (v - v0) ** 2


# ----------------------------------------------------------------------------
# model
# ----------------------------------------------------------------------------

def step_params(name, vdd, band, vctrl, points, c_vctrl, filter_values, lock, **more):
    """The model for a step from lock at vctrl, with the pump as it runs in lock.

    Start and bias times do not enter a run started from set_state, so they
    are left at zero, and hold and lock_det take their stand-ins.
    """
    return model.Params(
        name, tuning={band: points}, icp_up=lock["icp_up"], icp_dn=lock["icp_dn"],
        q_net=lock["q_net"], t_reset=lock["t_reset"], pump_points=[(vctrl, lock["gain"], lock["gain"])],
        filter={key: filter_values[key] for key in model.FILTER_KEYS}, c_vctrl=c_vctrl,
        c_cpo=filter_values["c_cpo"], vmid=HOLD_SHARE * vdd, hold_tau=HOLD_STAND_IN,
        window=WINDOW_STAND_IN, t_start=0.0, t_bias=0.0, supply=vdd, band_tuned=band,
        vctrl_tuned=vctrl, pump_pulse=lock["pulses"], **more)


def model_params(setting, band, kept, vctrl, points, c_vctrl):
    """The model's parameters at the corner, on the blocks that kept_point already ran."""
    filter_values = kept.filter_values
    # the step's pulses take the charge that settled cycles deliver in lock
    gains, charge, pulses = modelbench.pump_in_lock(setting, kept.pump, [vctrl], vctrl, {vctrl: c_vctrl},
                                                    filter_values["c_cpo"])
    lock = charge | {"gain": gains[vctrl], "pulses": pulses}
    return step_params(setting["name"], setting["vdd"], band, vctrl, points, c_vctrl, filter_values, lock,
                       pump_iv=kept.compliance)


def model_step(params, band, state, step, cycles, band_offset_hz=0.0):
    """The model's divider-minus-reference times at the `cycles` edges after a step.

    state holds cpo, c1, vctrl and phase_error at the last reference edge
    before the step.
    """
    plant = model.Plant(params, band_offset_hz=band_offset_hz)
    plant.set_state(state["cpo"], state["c1"], state["vctrl"], state["phase_error"], band=band)
    plant.cycle(band, hold=False, cp_en=True, osc_en=True)
    plant.step_reference(step)
    errors = [plant.cycle(band, hold=False, cp_en=True, osc_en=True).phase_error for _ in range(cycles)]
    return _series(errors, "model response", cycles)


# ----------------------------------------------------------------------------
# settling run
# ----------------------------------------------------------------------------

def model_lock(params, band, fit, cycles=MODEL_CYCLES):
    """cpo, C1, vctrl and divider offset of the model settled in lock on the fitted oscillator."""
    v = lock_voltage(fit)
    offset = TARGET - model.Curve(params.tuning[band])(v)
    plant = model.Plant(params, band_offset_hz=offset)
    plant.set_state(v, v, v, 0.0, band=band)
    errors = [plant.cycle(band, hold=False, cp_en=True, osc_en=True).phase_error for _ in range(cycles)]
    errors = _series(errors, "model errors in lock", LOCK_CYCLES)
    if np.ptp(errors[-LOCK_CYCLES:]) > 0.1 * SETTLED_SPREAD:
        raise LoopError(f"the model moved {np.ptp(errors[-LOCK_CYCLES:]) * 1e12:.2f} ps in its last "
                        f"ten of {cycles} cycles")
    return {"cpo": plant.cpo, "c1": plant.c1, "vctrl": plant.vctrl, "phase_error": float(errors[-1])}


def lock_voltage(fit, target=TARGET):
    """vctrl at which the fitted oscillator reaches the target, nearest the fit's own point."""
    v0, f0, k1, k2 = fit
    if k2 == 0:
        return v0 + (target - f0) / k1
    roots = np.roots([k2, k1, f0 - target])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise LoopError("the fitted oscillator never reaches the target")
    return float(v0 + roots[np.argmin(np.abs(roots))])


def settling(setting, fit, c_vctrl, start, clock):
    """Settling run from the model's lock, then the step: figures, settled state and edges.

    start holds cpo, c1, vctrl and the divider offset of the model in lock.
    The divider is placed so that div, behind its kit buffer, sits that far
    from the reference, as read on the deck's own first edges.
    """
    vdd = setting["vdd"]
    first_ref = 1e-9
    # cpo starts at C1. The model's state at an edge that the divider led
    # already holds part of a down pulse, which the deck would deliver again,
    # and 9 ns after the last pulse cpo sits within a few percent of C1.
    charges = {"vctrl": start["vctrl"], "cpo": start["c1"], "xlf.zero": start["c1"]}
    folder = spice.run(loopdecks.first_edges(setting, fit, c_vctrl, charges, first_ref),
                       setting["dir"] / "settling_edges")
    edges = spice.measures((folder / "run.log").read_text(), ["ref_lag", "div_delay"])
    error = edges["ref_lag"] + start["phase_error"] - edges["div_delay"]
    print(f"# model in lock: cpo {start['cpo']:.4f} V, C1 {start['c1']:.4f} V, vctrl {start['vctrl']:.4f} V, "
          f"div - ref {start['phase_error'] * 1e12:.2f} ps; reference lag {edges['ref_lag'] * 1e12:.1f} ps, "
          f"divider buffer {edges['div_delay'] * 1e12:.1f} ps", flush=True)

    deck = loopdecks.behavioural_loop(setting, fit, c_vctrl, charges, error, SETTLE_CYCLES, STEP,
                                      SETTLING_AFTER, SETTLING_SAVE, first_ref=first_ref)
    folder = setting["dir"] / "settling"
    spice.run(deck, folder)
    clock.lap("settling run")
    wave = spice.read_table(folder / decks.WAVE_OUT)

    ref, errors = edge_errors(wave, vdd / 2, first_ref, SETTLE_CYCLES + 1 + SETTLING_AFTER)
    before = errors[SETTLE_CYCLES - LOCK_CYCLES + 1:SETTLE_CYCLES + 1]
    if np.ptp(before) > SETTLED_SPREAD:
        raise LoopError(f"the settling run moved {np.ptp(before) * 1e12:.2f} ps in its last ten cycles")
    nets = values_at(wave, ("cpo", "xlf.zero", "vctrl"), ref[SETTLE_CYCLES])
    state = {"cpo": nets["cpo"], "c1": nets["xlf.zero"], "vctrl": nets["vctrl"],
             "phase_error": float(errors[SETTLE_CYCLES])}
    mean_cpo = time_mean(wave["time"], wave["v(cpo)"], ref[SETTLE_CYCLES - LOCK_CYCLES], ref[SETTLE_CYCLES])
    figures = {"settling_start_err_ps": float(errors[0]) * 1e12,
               "settling_lock_err_ps": float(np.max(np.abs(before))) * 1e12,
               "settling_offset_ps": state["phase_error"] * 1e12,
               "settling_vctrl_v": state["vctrl"],
               "settling_c1_excess_mv": (state["c1"] - mean_cpo) * 1e3}
    return figures, state, mean_cpo, (wave, ref, errors)


# ----------------------------------------------------------------------------
# transistor run
# ----------------------------------------------------------------------------

def transistor(setting, band, kept_band, charges, schedule, name, clock):
    """Whole transistor loop; the wave, the first closed reference edge and the printed times."""
    folder = setting["dir"] / name
    deck = loopdecks.transistor_loop(setting, band, charges, schedule, SAVE)
    check_band(loopdecks.deck_band(deck), kept_band)
    spice.run(deck, folder)
    clock.lap(f"transistor run {name}")
    printed = spice.measures((folder / "run.log").read_text(), ["ref_lag", "closes", "ref_td"])
    wave = spice.read_table(folder / decks.WAVE_OUT)
    # the waveform's own crossing, which lags the source's delay
    ref = measure.crossings(wave["time"], wave["v(ref)"], setting["vdd"] / 2, "rise")
    after = ref[ref >= printed["ref_td"]]
    if after.size == 0 or after[0] - printed["ref_td"] > 0.1e-9:
        raise LoopError("no reference crossing where the loop was closed")
    return wave, float(after[0]), printed


def two_run(setting, band, kept, vctrl_tuned, frequency, clock, values):
    """Both runs and their comparison with the model; figures go into values as they come."""
    level = setting["vdd"] / 2

    # behavioural oscillator through the lock point and the kept band's curve
    points = modelbench.merge_points(kept.curve, (vctrl_tuned, frequency))
    fit = oscillator_fit(points, vctrl_tuned, frequency)
    c_vctrl = modelbench.varactor_load(setting, band, vctrl_tuned)
    values["fit_kvco_mhz_per_v"] = fit[2] / 1e6
    values["c_vctrl_pf"] = c_vctrl * 1e12

    # the model at the corner
    params = model_params(setting, band, kept, vctrl_tuned, points, c_vctrl)
    clock.lap("block runs for the model")
    values["q_net_fc"] = params.q_net * 1e15
    for width, q_up, q_dn in params.pump_pulse:
        print(f"# lone pulse of {width * 1e12:.0f} ps from lock: up {q_up * 1e12:.3f} pC, "
              f"down {q_dn * 1e12:.3f} pC", flush=True)
    curve = model.Curve(params.tuning[band])

    figures, state, mean_cpo, settling_data = settling(setting, fit, c_vctrl, model_lock(params, band, fit),
                                                       clock)
    values.update(figures)

    # transistor run, started in lock with the settled charges and offset
    # C1 still drains through R1 in the settling run's slow tail, so it starts
    # at the mean of cpo, where it settles and where the oscillator is locked.
    charges = {"vctrl": state["vctrl"], "xpll.cpo": state["cpo"], "xpll.xlf.zero": mean_cpo}
    schedule = loopdecks.Schedule(probe=PROBE, cycles=LOCK_CYCLES, offset=state["phase_error"],
                                  step=STEP, after=STEP_CYCLES)
    wave, first, printed = transistor(setting, band, kept.band, charges, schedule, "locked", clock)
    ref, errors = edge_errors(wave, level, first, LOCK_CYCLES + 1 + STEP_CYCLES)
    values["start_err_ps"] = errors[0] * 1e12
    values["lock_err_ps"] = float(np.max(np.abs(errors[1:LOCK_CYCLES + 1]))) * 1e12
    values.update(locked_figures(setting, wave, ref[0], ref[LOCK_CYCLES]))
    values["vctrl_offset_v"] = values["vctrl_v"] - vctrl_tuned

    # open-loop drift from the divider edges before the pump acts
    div = measure.crossings(wave["time"], wave["v(div)"], level, "rise")
    drift = drift_per_cycle(div[(div >= RING_SETTLED) & (div <= printed["closes"] + 1e-12)])
    values["open_drift_ps_per_cycle"] = drift * 1e12
    values["open_freq_err_mhz"] = -drift / PERIOD * TARGET / 1e6
    locked = errors[LOCK_CYCLES]
    measured = errors[LOCK_CYCLES + 1:]
    values["correction_sign"] = correction_sign(measured - locked, drift)

    # settling run's step, the model's band moved onto the fitted oscillator
    _, s_ref, s_errors = settling_data
    offset = fitted(fit, state["vctrl"]) - curve(state["vctrl"])
    s_predicted = model_step(params, band, state, STEP, SETTLING_AFTER, offset)
    values["settling_step_err_pct"] = step_error_pct(s_errors[SETTLE_CYCLES + 1:], s_predicted, STEP)
    print_differences("settling run", s_errors[SETTLE_CYCLES + 1:], s_predicted)
    settled_step(s_errors[SETTLE_CYCLES + 1:], s_predicted)

    # transistor run's step, the model's band moved onto the locked vctrl
    nets = values_at(wave, ("xpll.cpo", "xpll.xlf.zero", "vctrl"), ref[LOCK_CYCLES])
    start = {"cpo": nets["xpll.cpo"], "c1": nets["xpll.xlf.zero"], "vctrl": nets["vctrl"],
             "phase_error": float(locked)}
    offset = TARGET - curve(values["vctrl_v"])
    predicted = model_step(params, band, start, STEP, STEP_CYCLES, offset)
    values["transistor_step_err_pct"] = step_error_pct(measured, predicted, STEP)
    print_differences("transistor run", measured, predicted)
    values["model_step_err_pct"] = max(values["settling_step_err_pct"],
                                       values["transistor_step_err_pct"])
    return settling_data + (s_predicted,), (wave, ref, errors, predicted)


# ----------------------------------------------------------------------------
# route full
# ----------------------------------------------------------------------------

def full(setting, band, kept, vctrl, clock, values):
    level = setting["vdd"] / 2
    charges = {"vctrl": vctrl, "xpll.cpo": vctrl, "xpll.xlf.zero": vctrl}
    schedule = loopdecks.Schedule(probe=PROBE, cycles=FULL_CYCLES, offset=PHASE_ERROR)
    wave, first, _ = transistor(setting, band, kept.band, charges, schedule, "closed", clock)
    ref, errors = edge_errors(wave, level, first, FULL_CYCLES + 1)
    values["start_err_ps"] = errors[0] * 1e12
    values["lock_err_ps"] = float(np.max(np.abs(errors[-LOCK_CYCLES:]))) * 1e12
    values.update(locked_figures(setting, wave, ref[-LOCK_CYCLES - 1], ref[-1]))
    values["vctrl_offset_v"] = values["vctrl_v"] - vctrl
    return wave, ref, errors


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def _axes(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(7, 2.4 * rows))
    return plt, figure, axes


def plot_two_run(corner, settling_data, transistor_data, path):
    plt, figure, (top, middle, bottom) = _axes(3)
    wave, ref, errors, predicted = settling_data
    begin = ref[0]
    top.plot((ref - begin) * 1e6, errors * 1e12, ".-", ms=2, lw=0.6, label="settling run")
    top.plot((ref[SETTLE_CYCLES + 1:] - begin) * 1e6, predicted * 1e12, lw=0.8, label="model")
    top.set_xlabel("time after the first reference edge (us)")
    top.set_title(f"Settling run, behavioural oscillator, transistor pump, at {corner}", fontsize=9)

    wave, ref, errors, predicted = transistor_data
    cycles = np.arange(errors.size)
    middle.plot(cycles[:LOCK_CYCLES + 1], errors[:LOCK_CYCLES + 1] * 1e12, "o-", ms=3, lw=0.8)
    for limit in (-50, 50):
        middle.axhline(limit, color="r", lw=0.6, ls="--")
    reach = max(60.0, 1.2 * float(np.max(np.abs(errors[:LOCK_CYCLES + 1]))) * 1e12)
    middle.set_ylim(-reach, reach)
    middle.set_xlabel("reference cycle of the transistor run")
    middle.set_title("Transistor run in lock (limit 50 ps dashed)", fontsize=9)

    bottom.plot(cycles[LOCK_CYCLES:], errors[LOCK_CYCLES:] * 1e12, "o-", ms=3, lw=0.8, label="transistors")
    bottom.plot(cycles[LOCK_CYCLES + 1:], predicted * 1e12, "s--", ms=3, lw=0.8, label="model")
    bottom.set_xlabel("reference cycle of the transistor run")
    bottom.set_title("30 degree reference step, transistors and model", fontsize=9)
    for axis in (top, middle, bottom):
        axis.set_ylabel("div - ref (ps)")
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_full(corner, data, path, source="schematic"):
    plt, figure, (top, middle, bottom) = _axes(3)
    wave, ref, errors = data
    t = wave["time"]
    top.plot((t - ref[0]) * 1e6, wave["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock transient, whole transistor loop ({source}) at {corner}", fontsize=9)
    middle.plot((ref - ref[0]) * 1e6, errors * 1e12, ".-", ms=2, lw=0.6)
    middle.set_ylabel("div - ref (ps)")

    last = slice(-2 * LOCK_CYCLES, None)
    bottom.plot((ref[last] - ref[0]) * 1e6, errors[last] * 1e12, "o-", ms=3, lw=0.8)
    for limit in (-50, 50):
        bottom.axhline(limit, color="r", lw=0.6, ls="--")
    reach = max(60.0, 1.2 * float(np.max(np.abs(errors[last]))) * 1e12)
    bottom.set_ylim(-reach, reach)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_title("Last 20 reference cycles (limit 50 ps dashed)", fontsize=9)
    for axis in (top, middle, bottom):
        axis.set_xlabel("time after the loop is closed (us)")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def bias_spread(setting):
    """Worst deviation of Icp x R from its design value, from benches/bias.sp."""
    folder = setting["dir"] / "bias"
    deck = "* bias currents and Icp x R over temperature\n" + spice.prolog(setting) \
        + (spice.ROOT / "benches" / "bias.sp").read_text()
    spice.run(deck, folder)
    return spice.measures((folder / "run.log").read_text(), ["cp_ir_dev_pct"])["cp_ir_dev_pct"]


def log(line):
    print(line, flush=True)


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bench")
    parser.add_argument("--route", choices=("full", "two-run"), default="full")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args(argv)
    setting = spice.corner()
    wall = time.time()
    started = spice.cpu_seconds()
    clock = Clock()
    path = options.plot or setting["dir"] / "lock_transient.png"
    values = {}

    try:
        kept = modelbench.kept_point(setting, options.workers, log)
        clock.lap("kept band")
        print(f"band_kept = {kept.band}")
        print(f"band_walk = {kept.walked}")
        print(f"vctrl_kept_v = {kept.vctrl:.4f}")
        # the run started in lock needs the oscillator within 0.1 MHz, which
        # the resolved curve's interpolation does not promise
        vctrl, frequency = lock_point(setting, kept)
        clock.lap("lock point")
        band = kept.band
        print(f"band_2g4 = {band}")
        print(f"vctrl_2g4_v = {vctrl:.4f}")
        print(f"f_tuned_ghz = {frequency / 1e9:.6f}")
        if options.route == "full":
            data = full(setting, band, kept, vctrl, clock, values)
            plot_full(setting["name"], data, path, spice.netlist_source(setting["netlist"]))
        else:
            settling_data, transistor_data = two_run(setting, band, kept, vctrl, frequency, clock,
                                                     values)
            plot_two_run(setting["name"], settling_data, transistor_data, path)
        values["cp_ir_dev_pct"] = bias_spread(setting)
        clock.lap("bias")
    except Exception:
        # what was measured is still printed, and the bench fails
        report(values)
        print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
        raise

    values["cpu_s"] = spice.cpu_seconds() - started
    print(f"# route {options.route}")
    report(values)
    print(f"# wall time {time.time() - wall:.0f} s")
    (setting["dir"] / "loop.json").write_text(json.dumps(values, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
