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
