# ============================================================================
# test_monitor.py : known-answer tests of the monitor bench's own parts
# ============================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from elementring import measure, monitor
from elementring.monitor import Bracket, MonitorError

sys.path.insert(0, str(Path(__file__).parent / "logic"))
from elementring import monitor_cocotb  # noqa: E402

F = 2.4e9
T = 1 / F
VDD = 1.8


# ----------------------------------------------------------------------------
# case file
# ----------------------------------------------------------------------------

def write_case(tmp_path, values):
    path = tmp_path / "case.json"
    path.write_text(json.dumps({"name": "case", "spacings_deg": values}))
    return path


def test_committed_case_spans_41_to_49_and_sums_to_360():
    spacings = monitor.load_spacings()
    assert len(spacings) == 8
    assert sum(spacings) == pytest.approx(360.0)
    assert min(spacings) == pytest.approx(41.0) and max(spacings) == pytest.approx(49.0)


@pytest.mark.parametrize("values", [
    [45.0] * 7,                                     # seven spacings
    [41, 49, 43, 47, 45, 44, 46, 46],               # sums to 361
    [40, 50, 43, 47, 45, 44, 46, 45],               # outside 41 to 49
    [44, 46, 44, 46, 45, 45, 45, 45],               # neither end reached
])
def test_case_file_refused(tmp_path, values):
    with pytest.raises(MonitorError):
        monitor.load_spacings(write_case(tmp_path, values))


def test_missing_or_garbled_case_file_refused(tmp_path):
    with pytest.raises(MonitorError):
        monitor.load_spacings(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{spacings_deg: [41,")
    with pytest.raises(MonitorError):
        monitor.load_spacings(garbled)


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------

def test_square_points_rise_at_the_lag_and_are_periodic_from_zero():
    lag, edge = 0.3 * T, 25e-12
    points = monitor.square_points(lag, T, edge, VDD, 5 * T)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    assert t[0] == 0 and t[-1] == pytest.approx(5 * T)
    assert np.all(np.diff(t) > 0)
    grid = np.linspace(0, 5 * T, 20001)
    wave = np.interp(grid, t, v)
    rises = measure.crossings(grid, wave, VDD / 2, "rise")
    falls = measure.crossings(grid, wave, VDD / 2, "fall")
    assert np.allclose(np.mod(rises - lag, T), 0, atol=1e-15) or \
        np.allclose(np.mod(rises - lag + T / 2, T) - T / 2, 0, atol=1e-15)
    assert np.allclose(np.diff(rises), T, atol=1e-15)
    assert np.allclose(falls[falls > rises[0]][0] - rises[0], T / 2, atol=1e-15)
    # the value at t = 0 is the square's own, not a start-up level
    assert v[0] == pytest.approx(0.0)
    assert np.interp(0.6 * T, t, v) == pytest.approx(VDD)


def test_tap_phases_accumulate_spacings():
    assert monitor.tap_phases([41, 49, 43, 47, 45, 44, 46, 45]) == [0, 41, 90, 133, 180, 225, 269, 315]


def test_bus_taps_follow_the_select_far_and_swap():
    assert monitor.bus_taps((0, 0, 0)) == (0, 1)
    assert monitor.bus_taps((0, 0, 1)) == (1, 0)
    assert monitor.bus_taps((6, 1, 0)) == (6, 0)
    assert monitor.bus_taps((7, 0, 1)) == (0, 7)


@pytest.mark.parametrize("spacings", [[41, 49, 43, 47, 45, 44, 46, 45],
                                      [49, 41, 49, 41, 49, 41, 45, 45]])
def test_advance_puts_tap_b_at_the_same_phase_and_every_selected_edge_off_zero(spacings):
    phases = monitor.tap_phases(spacings)
    for key in monitor.SETTINGS:
        advance = monitor.tap_advance(spacings, key)
        assert 0 <= advance < T
        tap_a, tap_b = monitor.bus_taps(key)
        # in_k rises at its phase minus the advance
        rise_b = (phases[tap_b] - advance / T * 360) % 360
        assert rise_b == pytest.approx(monitor.B_PHASE)
        for tap in (tap_a, tap_b):
            edge = (phases[tap] - advance / T * 360) % 180
            assert min(edge, 180 - edge) >= 20 - 1e-9


def test_advanced_runs_pool_to_the_set_spacings():
    set_spacings = [41, 49, 43, 47, 45, 44, 46, 45]
    t = np.linspace(0, 3 * T, 6001)
    delays = [p / 360 * T for p in monitor.tap_phases(set_spacings)]
    runs = []
    for key in [(0, 0, 0), (3, 1, 1), (6, 0, 1)]:
        advance = monitor.tap_advance(set_spacings, key)
        waves = [square(t, d - advance) for d in delays]
        phasors = monitor.edge_phases(t, waves, VDD / 2, 0.5 * T, 3 * T, T)
        runs.append(monitor.undo_advance(phasors, advance))
    assert np.allclose(monitor.pooled_spacings(runs), set_spacings, atol=0.01)
    # left advanced, the runs would not add up tap by tap
    turned = [run * np.exp(-2j * np.pi * monitor.tap_advance(set_spacings, key) / T)
              for run, key in zip(runs, [(0, 0, 0), (3, 1, 1), (6, 0, 1)])]
    assert abs(np.angle(np.sum(turned, axis=0)[1] / np.sum(runs, axis=0)[1])) > 0.01


# ----------------------------------------------------------------------------
# spacing measurement
# ----------------------------------------------------------------------------

def square(t, delay, duty=0.5, edge=20e-12):
    phase = np.mod(t - delay, T)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * T) / edge, 0, 1)
    return VDD * (rise - fall)


def spacings_of(delays, duty=0.5, runs=1):
    t = np.linspace(0, 3 * T, 6001)
    sums = [monitor.edge_phases(t, [square(t, d, duty) for d in delays], VDD / 2, 0.5 * T, 3 * T, T)
            for _ in range(runs)]
    return monitor.pooled_spacings(sums)


def test_known_unequal_spacings_are_found():
    set_spacings = [41, 49, 43, 47, 45, 44, 46, 45]
    delays = [p / 360 * T for p in monitor.tap_phases(set_spacings)]
    assert np.allclose(spacings_of(delays), set_spacings, atol=0.01)


def test_one_late_tap_moves_its_two_spacings_by_its_delay():
    delays = [k * T / 8 for k in range(8)]
    delays[3] += 1e-12
    found = spacings_of(delays)
    step = 360 * F * 1e-12
    assert found[2] == pytest.approx(45 + step, abs=0.005)
    assert found[3] == pytest.approx(45 - step, abs=0.005)


def test_spacing_is_the_mean_of_rising_and_falling_edges():
    # a late falling edge on one tap moves its spacing by half its delay
    t = np.linspace(0, 3 * T, 6001)
    delays = [k * T / 8 for k in range(8)]
    waves = [square(t, d) for d in delays]
    waves[1] = square(t, delays[1], duty=0.5 + 2e-12 / T)
    found = monitor.pooled_spacings([monitor.edge_phases(t, waves, VDD / 2, 0.5 * T, 3 * T, T)])
    assert found[0] == pytest.approx(45 + 0.5 * 360 * F * 2e-12, abs=0.005)


def test_reversed_order_reads_315_not_minus_45():
    delays = [-k * T / 8 for k in range(8)]
    assert np.allclose(spacings_of(delays), 315.0, atol=0.01)


def test_flat_tap_is_refused():
    t = np.linspace(0, 3 * T, 6001)
    waves = [square(t, k * T / 8) for k in range(8)]
    waves[5] = np.full_like(t, VDD)
    with pytest.raises(measure.MeasureError):
        monitor.edge_phases(t, waves, VDD / 2, 0.5 * T, 3 * T, T)


# ----------------------------------------------------------------------------
# settled average
# ----------------------------------------------------------------------------

TAU = 30e-9
SETTLED = np.array([1.512, 1.688])
# avgp and avgn slightly coupled, as through a capacitor between them
COUPLING = np.array([[1.0, 0.15], [0.1, 1.0]])


def rc_wave(preset, t):
    """Average nodes decaying from a preset towards SETTLED, with ripple at 2f."""
    offset = COUPLING @ (np.asarray(preset) - SETTLED)
    decay = np.exp(-t / TAU)
    ripple = 0.4e-3 * np.sin(4 * np.pi * F * t)
    return {"time": t, "avgp": SETTLED[0] + offset[0] * decay + ripple,
            "avgn": SETTLED[1] + offset[1] * decay - ripple}


def drift_of(preset):
    t = np.linspace(0, monitor.PAIR_END, 8001)
    return monitor.drift(rc_wave(preset, t), monitor.HOLD + monitor.GAP)


def test_drift_is_zero_at_the_settled_average_whatever_the_ripple():
    assert np.allclose(drift_of(SETTLED), 0, atol=1e-9)


def test_drift_sign_follows_the_offset():
    rise = drift_of(SETTLED + np.array([0.01, -0.01]))
    assert rise[0] < 0 and rise[1] > 0


def test_newton_step_reaches_the_fixed_point_of_a_coupled_linear_drift():
    base_preset = np.array([1.3, 1.3])
    base = drift_of(base_preset)
    stepped = []
    for node in range(2):
        moved = base_preset.copy()
        moved[node] += monitor.TRIAL_STEP
        stepped.append(drift_of(moved))
    matrix = monitor.jacobian(base, stepped, monitor.TRIAL_STEP)
    found = monitor.newton_step(base_preset, base, matrix)
    assert np.allclose(found, SETTLED, atol=1e-6)
    # from another start the same map lands on the same point
    other = np.array([1.7, 1.45])
    assert np.allclose(monitor.newton_step(other, drift_of(other), matrix), SETTLED, atol=1e-6)
    assert np.allclose(monitor.start_offset(drift_of(other), matrix), SETTLED - other, atol=1e-6)


def test_secant_update_matches_the_drift_along_its_step():
    true = np.array([[-0.014, -0.002], [-0.001, -0.014]])
    rough = np.array([[-0.02, 0.0], [0.0, -0.01]])
    step = np.array([0.003, -0.001])
    updated = monitor.secant_update(rough, step, true @ step)
    assert np.allclose(updated @ step, true @ step, rtol=1e-12)
    # a second step in another direction brings the whole map in
    other = np.array([-0.002, 0.004])
    updated = monitor.secant_update(updated, other, true @ other)
    assert np.allclose(updated @ other, true @ other, rtol=1e-12)
    assert np.allclose(monitor.secant_update(rough, np.zeros(2), np.zeros(2)), rough)


def test_flat_drift_is_refused():
    with pytest.raises(MonitorError):
        monitor.jacobian(np.zeros(2), [np.zeros(2), np.zeros(2)], monitor.TRIAL_STEP)


def test_window_mean_of_a_ramp_and_a_window_outside_the_run():
    t = np.linspace(0, 1e-9, 11)
    assert monitor.window_mean(t, 2 * t / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        monitor.window_mean(t, t, 0.5e-9, 1.5e-9)


def test_differential_lsb_from_near_and_far_averages():
    starts = {}
    for key in monitor.SETTINGS:
        angle = 90.0 if key[1] else 45.0
        starts[key] = (1.0 + 0.002 * angle, 1.0 - 0.002 * angle)
    assert monitor.differential_lsb(starts) == pytest.approx(0.004 * 90 / 256)
    falling = {key: (value[1], value[0]) for key, value in starts.items()}
    with pytest.raises(MonitorError):
        monitor.differential_lsb(falling)
    with pytest.raises(MonitorError):
        monitor.differential_lsb(dict(list(starts.items())[:20]))


# ----------------------------------------------------------------------------
# comparator answers
# ----------------------------------------------------------------------------

def closed_bracket():
    bracket = Bracket()
    for code, answer in ((120, 1), (125, 0), (122, 1), (123, 0)):
        bracket.add(code, answer)
    return bracket


def test_bracket_answers_simulated_and_inferred():
    bracket = closed_bracket()
    assert bracket.closed and (bracket.low, bracket.high) == (122, 123)
    assert bracket.answer(122) == (1, True)
    assert bracket.answer(123) == (0, True)
    assert bracket.answer(0) == (1, False)
    assert bracket.answer(121) == (1, False)
    assert bracket.answer(255) == (0, False)
    assert bracket.answer(125) == (0, True)


def test_open_bracket_says_nothing():
    bracket = Bracket()
    bracket.add(120, 1)
    bracket.add(125, 0)
    assert not bracket.closed
    with pytest.raises(MonitorError):
        bracket.answer(122)
    assert bracket.next_code(121, 0) == 122


def test_decisions_that_are_not_monotonic_are_refused():
    bracket = Bracket()
    bracket.add(100, 0)
    with pytest.raises(MonitorError):
        bracket.add(110, 1)


def test_bracket_at_either_end_of_the_codes():
    ones = Bracket()
    ones.add(255, 1)
    assert ones.closed and ones.answer(255) == (1, True) and ones.answer(3) == (1, False)
    zeros = Bracket()
    zeros.add(0, 0)
    assert zeros.closed and zeros.answer(0) == (0, True) and zeros.answer(200) == (0, False)


def test_search_goes_to_the_guess_then_doubles_then_halves():
    bracket = Bracket()
    bracket.add(100, 1)
    # guess: 103 is the last code of 1, so the first step tries it
    assert bracket.next_code(103, 0) == 103
    # a guess at or below the known 1 steps by one
    assert bracket.next_code(97, 0) == 101
    assert bracket.next_code(103, 1) == 101
    assert bracket.next_code(103, 2) == 102
    assert bracket.next_code(103, 4) == 108
    bracket.add(108, 0)
    assert bracket.next_code(103, 4) == 104
    high = Bracket()
    high.add(50, 0)
    # guess 45: 46 is the first code of 0
    assert high.next_code(45, 0) == 46
    assert high.next_code(60, 0) == 49
    assert high.next_code(45, 2) == 48
    low_end = Bracket()
    low_end.add(3, 0)
    assert low_end.next_code(0, 7) == 0
    top_end = Bracket()
    top_end.add(250, 1)
    assert top_end.next_code(250, 7) == 255


def test_decide_needs_q_and_both_strongarm_outputs_at_the_levels_of_one_answer():
    assert monitor.decide(1.75, 1.79, 0.01, VDD) == 1
    assert monitor.decide(0.05, 0.02, 1.78, VDD) == 0
    # q still rising
    assert monitor.decide(0.9, 1.79, 0.01, VDD) is None
    # q low from the operating point but no reset seen: no decision
    assert monitor.decide(0.0, 0.0, 0.0, VDD) is None
    # q low although the set output fired
    assert monitor.decide(0.0, 1.79, 0.0, VDD) is None
    # reset has won but the set output is still falling from the common rise
    assert monitor.decide(0.0, 1.14, 1.62, VDD) is None
    assert monitor.decide(0.0, 0.3, 1.70, VDD) is None
    # both outputs high
    assert monitor.decide(1.79, 1.79, 1.79, VDD) is None


# ----------------------------------------------------------------------------
# predictions
# ----------------------------------------------------------------------------

def test_group_fit_is_a_line_through_its_points():
    assert monitor.group_fit([41, 49], [1.50, 1.54], 45) == pytest.approx(1.52)
    assert monitor.group_fit([41, 43, 49], [1.50, 1.51, 1.54], 47) == pytest.approx(1.53)
    # one point borrows the slope, points at one angle give their mean
    assert monitor.group_fit([41], [1.50], 45, slope=0.005) == pytest.approx(1.52)
    assert monitor.group_fit([41], [1.50], 45, slope=-0.005) == pytest.approx(1.48)
    assert monitor.group_fit([45, 45], [1.50, 1.52], 49) == pytest.approx(1.51)
    with pytest.raises(MonitorError):
        monitor.group_fit([], [], 45)
    with pytest.raises(MonitorError):
        monitor.group_fit([41, 49], [1.5], 45)


def test_threshold_fit_follows_the_earlier_thresholds():
    # 0.471 codes a mV through (-0.1 V, 120.5)
    differences = [-0.1, -0.08, -0.05]
    thresholds = [120.5 + 471 * (d + 0.1) for d in differences]
    assert monitor.threshold_fit(differences, thresholds, -0.06, 999.0) == pytest.approx(120.5 + 471 * 0.04)
    # one earlier setting: the ladder's slope, with its sign
    assert monitor.threshold_fit([-0.1], [120.5], -0.09, 471.0) == pytest.approx(125.21)
    assert monitor.threshold_fit([-0.1], [120.5], -0.11, 471.0) == pytest.approx(115.79)
    with pytest.raises(MonitorError):
        monitor.threshold_fit([], [], -0.1, 471.0)


def reader_with(settled, brackets=None, ladder=None):
    reader = monitor.Reader(None, [41, 49, 43, 47, 45, 44, 46, 45], VDD)
    reader.settled = {key: np.array(value) for key, value in settled.items()}
    reader.brackets = brackets or {}
    reader.ladder = ladder
    return reader


def test_exchanged_read_is_predicted_from_its_partner_and_the_mean_shift():
    shift = np.array([0.004, -0.003])
    settled = {(0, 0, 0): (1.47, 1.72), (0, 0, 1): (1.474, 1.717),
               (1, 0, 0): (1.49, 1.70)}
    reader = reader_with(settled)
    assert np.allclose(reader.predict_preset((1, 0, 1)), np.array([1.49, 1.70]) + shift)
    # a far read takes no shift from the near pairs
    reader = reader_with({**settled, (0, 1, 0): (1.60, 1.58)})
    assert np.allclose(reader.predict_preset((0, 1, 1)), [1.60, 1.58])


def test_exchange_shift_follows_the_pair_angle():
    # shifts of 15 and 19 mV on avgp at 41 and 49 degrees, the opposite on avgn
    settled = {(0, 0, 0): (1.47, 1.72), (0, 0, 1): (1.485, 1.705),
               (1, 0, 0): (1.49, 1.70), (1, 0, 1): (1.509, 1.681),
               (2, 0, 0): (1.48, 1.71)}
    reader = reader_with(settled)
    assert np.allclose(reader.predict_preset((2, 0, 1)), [1.48 + 0.016, 1.71 - 0.016])


def test_unexchanged_read_is_a_line_through_its_group():
    # avgp rises 2 mV a degree, avgn falls 2 mV a degree
    settled = {(0, 0, 0): (1.40 + 0.002 * 41, 1.80 - 0.002 * 41),
               (1, 0, 0): (1.40 + 0.002 * 49, 1.80 - 0.002 * 49)}
    reader = reader_with(settled)
    assert np.allclose(reader.predict_preset((2, 0, 0)), [1.40 + 0.002 * 43, 1.80 - 0.002 * 43])
    assert np.allclose(reader_with({}).predict_preset((0, 0, 0)), [VDD / 2, VDD / 2])
    # the first far read extends the line of the near reads of its swap, out to 41 + 49 degrees
    assert np.allclose(reader.predict_preset((0, 1, 0)), [1.40 + 0.002 * 90, 1.80 - 0.002 * 90])


def test_code_predicted_from_earlier_thresholds_or_the_ladder():
    brackets = {}
    for key, low in (((0, 0, 0), 75), ((1, 0, 0), 85)):
        brackets[key] = Bracket()
        brackets[key].add(low, 1)
        brackets[key].add(low + 1, 0)
    # thresholds 75.5 and 85.5 at differences -0.2 and -0.18 V: 500 codes a volt
    reader = reader_with({(0, 0, 0): (1.5, 1.7), (1, 0, 0): (1.51, 1.69)}, brackets)
    assert reader.predict_code(np.array([1.52, 1.71])) == 80
    assert reader.predict_code(np.array([1.53, 1.69])) == 95
    # no bracket yet: the ladder alone, 470 codes a volt through 192 at zero
    reader = reader_with({}, ladder=(192.0, 470.0))
    assert reader.predict_code(np.array([1.5, 1.7])) == 98
    assert reader_with({}).predict_code(np.array([1.5, 1.7])) == 128


def ladder_wave(code, lsb, offset_code=192, vlo_ripple=0.0):
    t = np.linspace(0, monitor.PAIR_END, 4001)
    ripple = vlo_ripple * np.sin(2 * np.pi * F * t)
    outn = np.full_like(t, 1.70)
    return {"time": t, "xdut.outp": outn + (code - offset_code) * lsb + 0.5 * ripple,
            "xdut.outn": outn - 0.5 * ripple, "xdut.vlo": VDD - monitor.DAC_STEPS * lsb + ripple}


def test_ladder_threshold_from_the_level_and_span_of_the_ladder():
    lsb = 2.13e-3
    threshold, codes_per_volt = monitor.ladder_threshold(ladder_wave(150, lsb), 150, VDD, -0.1)
    assert codes_per_volt == pytest.approx(1 / lsb, rel=1e-6)
    # the ladder crosses -0.1 V at code 192 - 0.1 / lsb
    assert threshold == pytest.approx(192 - 0.1 / lsb, abs=1e-6)
    # a ripple at the tap frequency averages out over the window
    rippled, _ = monitor.ladder_threshold(ladder_wave(150, lsb, vlo_ripple=0.01), 150, VDD, -0.1)
    assert rippled == pytest.approx(threshold, abs=0.2)
    # a wider step gives proportionally fewer codes
    wide, _ = monitor.ladder_threshold(ladder_wave(150, 2 * lsb), 150, VDD, -0.1)
    assert wide == pytest.approx(192 - 0.05 / lsb, abs=1e-6)


def test_ladder_threshold_refuses_a_missing_node_or_a_dead_ladder():
    wave = ladder_wave(150, 2.13e-3)
    del wave["xdut.vlo"]
    with pytest.raises(KeyError):
        monitor.ladder_threshold(wave, 150, VDD, -0.1)
    dead = ladder_wave(150, 2.13e-3)
    dead["xdut.vlo"] = np.full_like(dead["time"], VDD)
    with pytest.raises(MonitorError):
        monitor.ladder_threshold(dead, 150, VDD, -0.1)


def test_control_levels_of_a_setting_and_code():
    levels = monitor.control_levels(VDD, 5, 1, 0, 0xA3)
    assert [levels[f"sel{b}"] for b in range(3)] == [VDD, 0, VDD]
    assert levels["far"] == VDD and levels["swap"] == 0 and levels["en"] == VDD
    assert [levels[f"d{b}"] for b in range(8)] == [VDD, VDD, 0, 0, 0, VDD, 0, VDD]


def record(sel, far, swap, dac, en, near, far_total, answer=None):
    return {"sel": sel, "far": far, "swap": swap, "dac": dac, "en": en, "near_total": near,
            "far_total": far_total, "answer": answer}


def test_reads_from_trace_takes_codes_from_the_logic_totals():
    trace = [record(0, 0, 0, 0, 0, 0, 0),
             record(0, 0, 0, 0, 1, 0, 0),
             record(0, 0, 0, 128, 1, 0, 0, 1),
             record(0, 0, 0, 128, 1, 0, 0, 0),
             record(0, 0, 0, 64, 1, 0, 0, 0),
             record(0, 0, 0, 64, 1, 0, 0, 1),
             record(0, 0, 1, 0, 1, 64, 0, 1),
             record(0, 0, 1, 0, 1, 64, 0, 1),
             record(0, 0, 1, 200, 1, 64, 0, 1),
             record(0, 1, 0, 0, 1, 64, 150, 0)]
    reads = monitor_cocotb.reads_from_trace(trace)
    assert [read["key"] for read in reads] == [[0, 0, 0], [0, 0, 1]]
    assert [read["code"] for read in reads] == [64, 150]
    assert reads[0]["trials"] == [[128, 0], [64, 1]]


# ----------------------------------------------------------------------------
# reading error
# ----------------------------------------------------------------------------

def test_deviation_registers_in_two_complement():
    assert monitor.to_degrees(0x0100) == 1.0
    assert monitor.to_degrees(0xFF00) == -1.0
    assert monitor.to_degrees(0x8000) == -128.0
    assert monitor.to_degrees(0x0080) == 0.5
    with pytest.raises(MonitorError):
        monitor.to_degrees(0x10000)


def test_reading_error_is_the_worst_pair_in_either_order():
    measured = [41.0, 49.0, 43.0, 47.0, 45.0, 44.0, 46.0, 45.0]
    raw = [(-4 * 256) & 0xFFFF, 4 * 256 + 128, (-2 * 256) & 0xFFFF, 2 * 256, 0, (-256) & 0xFFFF,
           256, 0]
    reading = monitor.readings(raw)
    assert reading[1] == pytest.approx(49.5)
    assert monitor.reading_error(reading, measured) == pytest.approx(0.5)
    assert monitor.reading_error(measured, reading) == pytest.approx(0.5)
    low = list(reading)
    low[6] = 44.0
    assert monitor.reading_error(low, measured) == pytest.approx(2.0)


def test_reading_error_refuses_short_or_garbled_input():
    with pytest.raises(MonitorError):
        monitor.reading_error([45.0] * 7, [45.0] * 8)
    with pytest.raises(MonitorError):
        monitor.reading_error([45.0] * 7 + [float("nan")], [45.0] * 8)
    with pytest.raises(MonitorError):
        monitor.readings([0] * 6)
