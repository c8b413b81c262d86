# ============================================================================
# test_loop.py : known-answer tests of the loop bench's arithmetic
# ============================================================================
import numpy as np
import pytest

from elementring import loop, loopdecks, model
from elementring.loop import LoopError

PERIOD = 10e-9
STEP = PERIOD / 12


def square(t, period, delay, vdd=1.8, edge=30e-12):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


# ----------------------------------------------------------------------------
# step comparison
# ----------------------------------------------------------------------------

def settling_response(cycles=9, decay=0.7):
    return -STEP * decay ** np.arange(cycles)


@pytest.mark.parametrize("where", [0, 4, 8])
def test_step_error_is_the_worst_edge_in_percent_of_the_step(where):
    predicted = settling_response()
    measured = predicted.copy()
    measured[where] += 41.666e-12
    measured[(where + 3) % 9] -= 20e-12
    assert loop.step_error_pct(measured, predicted, STEP) == pytest.approx(5.0, rel=1e-3)
    # either order, and either sign of the step
    assert loop.step_error_pct(predicted, measured, -STEP) == pytest.approx(5.0, rel=1e-3)


def test_step_error_of_a_model_with_twice_the_gain():
    # 0.7^k against 0.49^k of the step, worst at cycle 2: 0.49 - 0.2401
    measured = settling_response(decay=0.7)
    predicted = settling_response(decay=0.49)
    assert loop.step_error_pct(measured, predicted, STEP) == pytest.approx(24.99, rel=1e-9)


@pytest.mark.parametrize("bad", ["nan", "length", "short", "zero step", "nan step", "matrix"])
def test_step_error_refuses_garbled_input(bad):
    measured, predicted, step = settling_response(), settling_response(), STEP
    if bad == "nan":
        measured[3] = np.nan
    elif bad == "length":
        predicted = predicted[:-1]
    elif bad == "short":
        measured, predicted = measured[:1], predicted[:1]
    elif bad == "zero step":
        step = 0.0
    elif bad == "nan step":
        step = float("nan")
    else:
        measured = np.vstack([measured, measured])
    with pytest.raises(LoopError):
        loop.step_error_pct(measured, predicted, step)


# ----------------------------------------------------------------------------
# drift and correction sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drift", [0.4e-12, -0.4e-12, 3e-12])
def test_drift_of_open_loop_divider_edges(drift):
    edges = 34.4e-9 + np.arange(4) * (PERIOD + drift)
    assert loop.drift_per_cycle(edges) == pytest.approx(drift, abs=1e-16)


@pytest.mark.parametrize("edges", [[34.4e-9], [34.4e-9, 44.4e-9, 49.4e-9],
                                   [34.4e-9, 44.4e-9, np.nan], [44.4e-9, 34.4e-9, 24.4e-9]])
def test_drift_refuses_edges_that_are_not_one_period_apart(edges):
    with pytest.raises(LoopError):
        loop.drift_per_cycle(edges)


@pytest.mark.parametrize("start", [-STEP, STEP])
@pytest.mark.parametrize("drift", [2e-12, -2e-12])
def test_correction_towards_zero_beats_the_drift(start, drift):
    # nine edges, eight cycles of drift: 16 ps. The loop takes 24 ps off (1.5 times).
    errors = start - np.sign(start) * np.linspace(0, 24e-12, 9)
    assert loop.correction_sign(errors, drift) == 1


@pytest.mark.parametrize("start", [-STEP, STEP])
def test_correction_within_the_drift_does_not_count(start):
    # 12 ps taken off against 16 ps of drift; half the drift would pass it
    errors = start - np.sign(start) * np.linspace(0, 12e-12, 9)
    assert loop.correction_sign(errors, 2e-12) == 0
    assert loop.correction_sign(errors, -2e-12) == 0


@pytest.mark.parametrize("start", [-STEP, STEP])
def test_swapped_correction_gives_zero(start):
    # the pump pushes the error further out, by far more than any drift
    errors = start * np.linspace(1, 1.6, 9)
    assert loop.correction_sign(errors, 0.0) == 0
    assert loop.correction_sign(errors, -1e-12) == 0


def test_correction_sign_of_the_settling_shape():
    errors = settling_response()
    assert loop.correction_sign(errors, 0.4e-12) == 1
    assert loop.correction_sign(-errors, 0.4e-12) == 1


@pytest.mark.parametrize("bad", ["nan", "single", "no error", "nan drift"])
def test_correction_sign_refuses_garbled_input(bad):
    errors, drift = settling_response(), 1e-12
    if bad == "nan":
        errors[2] = np.nan
    elif bad == "single":
        errors = errors[:1]
    elif bad == "no error":
        errors[0] = 0.0
    else:
        drift = float("nan")
    with pytest.raises(LoopError):
        loop.correction_sign(errors, drift)


# ----------------------------------------------------------------------------
# waveform readings
# ----------------------------------------------------------------------------

def two_clocks(lag, first=64.4e-9, stop=180e-9):
    t = np.arange(0, stop, 2e-12)
    ref = square(t, PERIOD, first)
    div = square(t, PERIOD, first + lag)
    return {"time": t, "v(ref)": ref, "v(div)": div}


@pytest.mark.parametrize("lag", [-23e-12, 17e-12])
def test_edge_errors_from_the_first_closed_edge(lag):
    wave = two_clocks(lag)
    ref, errors = loop.edge_errors(wave, 0.9, 64.4e-9 + 15e-12, 10)
    assert ref[0] == pytest.approx(64.4e-9 + 15e-12, abs=1e-13)
    assert np.allclose(errors, lag, atol=1e-13)


def test_edge_errors_need_enough_edges_and_the_right_start():
    wave = two_clocks(10e-12)
    with pytest.raises(LoopError):
        loop.edge_errors(wave, 0.9, 64.4e-9, 30)
    with pytest.raises(LoopError):
        loop.edge_errors(wave, 0.9, 60e-9, 5)


def test_quadratic_fit_through_the_band():
    points = [(0.45, 2.30e9), (0.85, 2.35e9), (1.25, 2.41e9)]
    fit = loop.oscillator_fit(points, 0.933, 2.4001e9)
    assert fit[0] == 0.933 and loop.fitted(fit, 0.933) == pytest.approx(2.4001e9)
    # the shape comes from the points, the level from the measured frequency
    shape = np.polyfit([0.45, 0.85, 1.25], [2.30e9, 2.35e9, 2.41e9], 2)
    assert fit[3] == pytest.approx(shape[0], rel=1e-9)
    assert fit[2] == pytest.approx(2 * shape[0] * 0.933 + shape[1], rel=1e-9)


def test_behavioural_divider_starts_at_the_set_error():
    setting = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = loopdecks.behavioural_loop(setting, (0.9, 2.4e9, 1.3e8, 0.0), 2e-12, {"vctrl": 0.9},
                                      0.5e-9, 100, STEP, 100, ("v(div)",), first_ref=1e-9)
    # theta reaches 1, a divider edge, 1.5 ns after time zero at 100 MHz
    assert "v(theta)=0.850000" in deck


def test_session_parts_are_the_batch_commands():
    setting = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = loopdecks.behavioural_loop(setting, (0.9, 2.4e9, 1.3e8, 0.0), 2e-12, {"vctrl": 0.9},
                                      -7e-12, 11, 20e-12, 29, ("v(ref)", "v(div)"))
    circuit, running, stepping, writing = loopdecks.session_parts(deck)
    lines = deck.splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert running + stepping + writing == control
    assert running[-1].startswith("tran ") and running[-2].startswith("stop when time")
    assert stepping[0].startswith("let step_td") and stepping[-1] == "resume"
    assert writing == ["wrdata wave.txt v(ref) v(div)"]
    assert ".control" not in circuit and ".endc" not in circuit
    assert circuit.splitlines() == lines[:lines.index(".control")] + [".end"]
    with pytest.raises(ValueError):
        loopdecks.session_parts(deck.replace("let step_td", "let other"))
    with pytest.raises(ValueError):
        loopdecks.session_parts(deck.replace(".endc\n", ""))


# ----------------------------------------------------------------------------
# model bookkeeping
# ----------------------------------------------------------------------------

def still_params():
    tuning = {7: [(0.45, 2.35e9), (1.25, 2.45e9)]}
    return model.Params("tt", tuning=tuning, icp_up=1.6e-3, icp_dn=1.6e-3, q_net=0.0,
                        t_reset=0.3e-9, filter=dict(r1=2.36e3, c1=212e-12, c2=1.0e-12, r3=335.0,
                                                    c3=0.5e-12),
                        c_vctrl=2e-12, c_cpo=0.5e-12, vmid=0.846, hold_tau=0.2e-6, window=50e-12,
                        t_start=0.0, t_bias=0.0, band_tuned=7, vctrl_tuned=0.85)


def test_model_step_starts_from_the_edge_after_the_state():
    # in lock with no net charge the first edge after the step sits exactly one step early
    params = still_params()
    volts = model.Curve(params.tuning[7]).inverse(2.4e9)
    state = {"cpo": volts, "c1": volts, "vctrl": volts, "phase_error": 0.0}
    errors = loop.model_step(params, 7, state, STEP, 9)
    assert errors[0] == pytest.approx(-STEP, abs=0.05e-12)
    # then the loop pulls it back without crossing in eight cycles
    assert np.all(np.diff(errors) > 0) and errors[-1] < 0
    assert loop.correction_sign(errors, 0.0) == 1


def test_model_step_follows_the_band_offset():
    # a model 1 MHz fast drifts the divider 4.2 ps early in the cycle before the step
    params = still_params()
    volts = model.Curve(params.tuning[7]).inverse(2.4e9)
    state = {"cpo": volts, "c1": volts, "vctrl": volts, "phase_error": 0.0}
    errors = loop.model_step(params, 7, state, STEP, 2, band_offset_hz=1e6)
    assert errors[0] == pytest.approx(-STEP - PERIOD * 1e6 / 2.4e9, abs=0.2e-12)


def test_model_step_takes_no_hold_or_window():
    # the stand-ins replace measured hold and lock_det values, and the step must not see them
    measured = still_params()
    standing = model.Params("tt", tuning=measured.tuning, icp_up=1.6e-3, icp_dn=1.6e-3, q_net=2e-15,
                            t_reset=0.3e-9, filter=measured.filter, c_vctrl=2e-12, c_cpo=0.5e-12,
                            vmid=loop.HOLD_SHARE * 1.8, hold_tau=loop.HOLD_STAND_IN,
                            window=loop.WINDOW_STAND_IN, t_start=0.0, t_bias=0.0, band_tuned=7,
                            vctrl_tuned=0.85)
    measured.q_net = 2e-15
    volts = model.Curve(measured.tuning[7]).inverse(2.4e9)
    state = {"cpo": volts, "c1": volts + 1e-3, "vctrl": volts, "phase_error": -5e-12}
    first = loop.model_step(measured, 7, state, STEP, 20)
    second = loop.model_step(standing, 7, state, STEP, 20)
    assert np.array_equal(first, second)
    # a hold engaged would pull vctrl to vmid, so the same state with hold gives another answer
    plant = model.Plant(standing)
    plant.set_state(state["cpo"], state["c1"], state["vctrl"], state["phase_error"], band=7)
    held = [plant.cycle(7, hold=True, cp_en=True, osc_en=True).phase_error for _ in range(20)]
    assert not np.allclose(held[-5:], first[-5:], atol=1e-12)


def test_time_mean_weighs_by_time():
    # 1 V for 9 ns on two samples and 0 V for 1 ns on many
    t = np.concatenate(([0.0, 9e-9], np.linspace(9.001e-9, 10e-9, 500)))
    v = np.concatenate(([1.0, 1.0], np.zeros(500)))
    assert loop.time_mean(t, v, 0.0, 10e-9) == pytest.approx(0.9, abs=1e-3)


# ----------------------------------------------------------------------------
# lock point on the kept band
# ----------------------------------------------------------------------------

def line(v):
    return 2.4e9 + 125e6 * (v - 0.95)


CURVE = [(0.85, line(0.85)), (0.90, line(0.90)), (1.00, line(1.00)), (1.05, line(1.05))]


def test_secant_between_the_nearest_points_either_side():
    assert loop.secant(CURVE) == pytest.approx(0.95, abs=1e-9)
    # the order of the points does not matter
    assert loop.secant(CURVE[::-1]) == pytest.approx(0.95, abs=1e-9)
    # a bent curve: the secant of the two nearest points, not of the outer ones
    bent = [(0.80, 2.38e9), (0.90, 2.395e9), (1.00, 2.402e9), (1.20, 2.46e9)]
    assert loop.secant(bent) == pytest.approx(0.9 + 0.1 * 5 / 7, abs=1e-9)
    assert loop.secant(bent[::-1]) == pytest.approx(0.9 + 0.1 * 5 / 7, abs=1e-9)


@pytest.mark.parametrize("points", [CURVE[:2], CURVE[2:], [], [(0.9, np.nan), (1.0, 2.41e9)],
                                    [(np.nan, 2.39e9), (1.0, 2.41e9)]])
def test_secant_refuses_points_that_do_not_bracket_the_target(points):
    with pytest.raises(LoopError):
        loop.secant(points)


class KeptStub:
    def __init__(self, band=7, vctrl=0.9536, curve=CURVE):
        self.band, self.vctrl, self.curve = band, vctrl, curve


def fake_oscillator(monkeypatch, frequency):
    runs = []

    def point(args):
        setting, band, vctrl, folder = args
        runs.append((band, vctrl, folder.name))
        return frequency(vctrl)

    monkeypatch.setattr(loop.vco, "point", point)
    return runs


def test_lock_point_steps_from_the_resolved_curve(monkeypatch, tmp_path):
    # the part runs 0.3 MHz slower than the resolved curve, which is straight
    runs = fake_oscillator(monkeypatch, lambda v: line(v) - 0.3e6)
    vctrl, frequency = loop.lock_point({"dir": tmp_path}, KeptStub(vctrl=0.95))
    assert [run[0] for run in runs] == [7, 7]
    assert runs[0][1] == 0.95 and runs[0][2] == "lock_point_0"
    # the measured point below the target and the curve's point above it
    slope = (line(1.0) - line(0.95) + 0.3e6) / 0.05
    assert vctrl == pytest.approx(0.95 + 0.3e6 / slope, abs=1e-9)
    assert abs(frequency - 2.4e9) <= loop.TOLERANCE


def test_lock_point_within_tolerance_takes_one_run(monkeypatch, tmp_path):
    runs = fake_oscillator(monkeypatch, lambda v: line(v) + 0.05e6)
    assert loop.lock_point({"dir": tmp_path}, KeptStub(vctrl=0.95)) == (0.95, line(0.95) + 0.05e6)
    assert len(runs) == 1


def test_lock_point_fails_when_the_band_never_reaches_the_tolerance(monkeypatch, tmp_path):
    # a step of 1 MHz in the curve at the target cannot be tuned to 0.1 MHz
    fake_oscillator(monkeypatch, lambda v: 2.3995e9 if v < 0.95 else 2.4005e9)
    with pytest.raises(LoopError):
        loop.lock_point({"dir": tmp_path}, KeptStub(vctrl=0.94))


def test_band_run_must_be_the_kept_band():
    assert loop.check_band(7, 7) == 7
    with pytest.raises(LoopError):
        loop.check_band(8, 7)
    with pytest.raises(LoopError):
        loop.check_band(7, 8)


def transistor_deck(band):
    setting = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    schedule = loopdecks.Schedule(probe=58e-9, cycles=10, offset=-10e-12, step=STEP, after=9)
    return loopdecks.transistor_loop(setting, band, {"vctrl": 0.95}, schedule, ("v(div)",))


@pytest.mark.parametrize("band", [0, 2, 7, 8, 15])
def test_band_read_back_from_the_transistor_deck(band):
    assert loopdecks.deck_band(transistor_deck(band)) == band


@pytest.mark.parametrize("change", [("bit3=0", "bit3=x"), ("bit2=", "bitx="), (".param bit0", "* bit0"),
                                    ("osc_at=", "bit0=1 osc_at=")])
def test_band_bits_garbled_in_the_deck_fail(change):
    deck = transistor_deck(7)
    with pytest.raises(ValueError):
        loopdecks.deck_band(deck.replace(*change, 1))


# ----------------------------------------------------------------------------
# worst edge after the step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("where", [0, 3, 8])
def test_worst_edge_counts_from_one_in_either_order(where):
    predicted = settling_response()
    measured = predicted.copy()
    measured[where] -= 30e-12
    measured[(where + 4) % 9] += 10e-12
    assert loop.worst_edge(measured, predicted) == where + 1
    assert loop.worst_edge(predicted, measured) == where + 1


@pytest.mark.parametrize("bad", ["nan", "length", "empty"])
def test_worst_edge_refuses_garbled_input(bad):
    measured, predicted = settling_response(), settling_response()
    if bad == "nan":
        predicted[4] = np.nan
    elif bad == "length":
        measured = measured[:-2]
    else:
        measured, predicted = measured[:0], predicted[:0]
    with pytest.raises(LoopError):
        loop.worst_edge(measured, predicted)


# ----------------------------------------------------------------------------
# settling run from the model's lock
# ----------------------------------------------------------------------------

def test_lock_voltage_of_the_fitted_oscillator():
    # f = 2.3999e9 + 130e6 (v - 0.95) - 40e6 (v - 0.95)^2, solved for 2.4 GHz
    fit = (0.95, 2.3999e9, 130e6, -40e6)
    v = loop.lock_voltage(fit)
    assert loop.fitted(fit, v) == pytest.approx(2.4e9, abs=1.0)
    assert v == pytest.approx(0.95 + 0.1e6 / 130e6, abs=1e-5)
    # the root nearer the fit's point, not the one 3.25 V away
    assert abs(v - 0.95) < 0.01
    assert loop.lock_voltage((0.95, 2.3999e9, 130e6, 0.0)) == pytest.approx(0.95 + 0.1e6 / 130e6)


def test_lock_voltage_fails_where_the_fit_never_reaches_the_target():
    with pytest.raises(LoopError):
        loop.lock_voltage((0.95, 2.39e9, 0.0, -40e6))


def test_model_lock_without_net_charge_sits_on_the_lock_voltage():
    params = still_params()
    curve = model.Curve(params.tuning[7])
    v = curve.inverse(2.4e9)
    fit = (v, 2.4e9, 125e6, 0.0)
    state = loop.model_lock(params, 7, fit, 300)
    for name in ("cpo", "c1", "vctrl"):
        assert state[name] == pytest.approx(v, abs=1e-6)
    assert state["phase_error"] == pytest.approx(0.0, abs=0.01e-12)


@pytest.mark.parametrize("q_net", [2e-15, -2e-15])
def test_model_lock_offset_cancels_the_net_charge(q_net):
    # 2 fC a cycle against 1.6 mA: the divider settles 1.25 ps early (or late)
    params = still_params()
    params.q_net = q_net
    v = model.Curve(params.tuning[7]).inverse(2.4e9)
    state = loop.model_lock(params, 7, (v, 2.4e9, 125e6, 0.0), 400)
    assert state["phase_error"] == pytest.approx(-q_net / 1.6e-3, abs=0.05e-12)


def test_model_lock_refuses_a_model_still_moving():
    params = still_params()
    params.q_net = 20e-15
    v = model.Curve(params.tuning[7]).inverse(2.4e9)
    with pytest.raises(LoopError):
        loop.model_lock(params, 7, (v, 2.4e9, 125e6, 0.0), 12)


def test_first_edges_deck_reads_both_delays():
    setting = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = loopdecks.first_edges(setting, (0.9, 2.4e9, 1.3e8, 0.0), 2e-12, {"vctrl": 0.9}, first_ref=1e-9)
    assert "v(theta)=0.900000" in deck
    assert "div_buffer trig v(div_out) val=0.9 rise=1 targ v(div) val=0.9 rise=1" in deck
    assert "print ref_lag div_delay" in deck


@pytest.mark.parametrize("where, margin, fails", [(30, 5, False), (35, 5, False), (36, 5, True),
                                                  (40, 5, True), (36, 4, False)])
def test_step_window_must_outlast_the_worst_difference(where, margin, fails):
    predicted = -STEP * 0.9 ** np.arange(40)
    measured = predicted + 1e-12
    measured[where - 1] += 20e-12
    if fails:
        with pytest.raises(LoopError):
            loop.settled_step(measured, predicted, margin)
        with pytest.raises(LoopError):
            loop.settled_step(predicted, measured, margin)
    else:
        assert loop.settled_step(measured, predicted, margin) == where
        assert loop.settled_step(predicted, measured, margin) == where
