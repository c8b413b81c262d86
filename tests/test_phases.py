# ============================================================================
# test_phases.py : known-answer tests of the phase and duty measurements
# ============================================================================
import numpy as np
import pytest

from elementring import measure, phases
from elementring.measure import MeasureError

F = 2.4e9
T = 1 / F
DEGREES_PER_PS = 360 * F * 1e-12      # 0.864


def square(t, delay, duty=0.5, vdd=1.8, edge=20e-12):
    phase = np.mod(t - delay, T)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * T) / edge, 0, 1)
    return vdd * (rise - fall)


def grid(cycles=10, points=400):
    return np.linspace(0, cycles * T, cycles * points + 1)


def outputs(t, delays, duty=0.5):
    return [square(t, d, duty) for d in delays]


WANTED = [k * T / 8 for k in range(8)]
REVERSED = [-k * T / 8 for k in range(8)]


# ----------------------------------------------------------------------------
# fundamental phases and spacing
# ----------------------------------------------------------------------------

def test_phase_of_known_cosines():
    t = grid()
    angles = np.array([0.0, 30.0, -100.0, 179.0])
    waves = [0.9 + 0.4 * np.cos(2 * np.pi * F * t + np.radians(a)) for a in angles]
    found = measure.fundamental_phases(t, waves, 2 * T, 6 * T, F)
    assert np.allclose(found, angles, atol=0.01)


def test_equal_spacing_reads_45_degrees():
    t = grid()
    found = measure.fundamental_phases(t, outputs(t, WANTED), 2 * T, 8 * T, F)
    spacings = measure.adjacent_spacings(found)
    assert np.allclose(spacings, 45.0, atol=0.01)
    assert measure.spacing_error(spacings) == pytest.approx(0.0, abs=0.01)
    assert measure.ring_mode(spacings) == "wanted"


def test_one_late_output_moves_two_spacings_by_its_delay():
    t = grid()
    delays = list(WANTED)
    delays[3] += 1e-12
    spacings = measure.adjacent_spacings(measure.fundamental_phases(t, outputs(t, delays), 2 * T, 8 * T, F))
    assert spacings[2] == pytest.approx(45 + DEGREES_PER_PS, abs=0.01)
    assert spacings[3] == pytest.approx(45 - DEGREES_PER_PS, abs=0.01)
    assert measure.spacing_error(spacings) == pytest.approx(DEGREES_PER_PS, abs=0.01)


def test_spacing_is_the_mean_of_rising_and_falling_edges():
    # out1 high for 55 % with its rising edge on time: its falling edge is
    # 5 % of a period late, so the fundamental moves by half of that
    t = grid()
    waves = outputs(t, WANTED)
    waves[1] = square(t, WANTED[1], duty=0.55)
    spacings = measure.adjacent_spacings(measure.fundamental_phases(t, waves, 2 * T, 8 * T, F))
    assert spacings[0] == pytest.approx(45 + 9.0, abs=0.05)
    assert spacings[1] == pytest.approx(45 - 9.0, abs=0.05)


def test_reversed_ring_reads_90_degrees():
    t = grid()
    spacings = measure.adjacent_spacings(measure.fundamental_phases(t, outputs(t, REVERSED), 2 * T, 8 * T, F))
    assert np.allclose(spacings, -45.0, atol=0.01)
    assert measure.spacing_error(spacings) == pytest.approx(90.0, abs=0.01)
    assert measure.ring_mode(spacings) == "reversed"


def test_worst_spacing_error_in_both_orders():
    low_first = [44.0, 45.5, 45.0, 45.0, 45.0, 45.0, 45.0, 45.5]
    assert measure.spacing_error(low_first) == pytest.approx(1.0)
    assert measure.spacing_error(low_first[::-1]) == pytest.approx(1.0)
    high_first = [46.2, 44.8, 45.0, 45.0, 45.0, 45.0, 45.0, 44.0]
    assert measure.spacing_error(high_first) == pytest.approx(1.2)
    assert measure.spacing_error(high_first[::-1]) == pytest.approx(1.2)


def test_wrap_across_180_degrees():
    spacings = measure.adjacent_spacings([170.0, 125.0, -170.0])
    assert np.allclose(spacings, [45.0, -65.0, 20.0])


def test_mixed_order_is_refused():
    with pytest.raises(MeasureError):
        measure.ring_mode([45, 45, -45, 45, 45, 45, 45, 45])


def test_window_of_fractional_periods_is_refused():
    t = grid()
    with pytest.raises(MeasureError):
        measure.fundamental_phases(t, outputs(t, WANTED), 2 * T, 7.5 * T, F)


def test_flat_or_garbled_output_is_refused():
    t = grid()
    waves = outputs(t, WANTED)
    waves[5] = np.full_like(t, 1.8)
    with pytest.raises(MeasureError):
        measure.fundamental_phases(t, waves, 2 * T, 8 * T, F)
    waves = outputs(t, WANTED)
    waves[2] = waves[2].copy()
    waves[2][100] = np.nan
    with pytest.raises(MeasureError):
        measure.fundamental_phases(t, waves, 2 * T, 8 * T, F)


def test_window_outside_the_run_is_refused():
    t = grid()
    with pytest.raises(MeasureError):
        measure.fundamental_phases(t, outputs(t, WANTED), 5 * T, 11 * T, F)


# ----------------------------------------------------------------------------
# duty cycle
# ----------------------------------------------------------------------------

def test_duty_of_known_square_waves():
    t = grid()
    waves = [square(t, 0.1 * T, duty=0.40), square(t, 0.3 * T, duty=0.53)]
    assert np.allclose(measure.duty_cycles(t, waves, 0.9, T, 9 * T), [40.0, 53.0], atol=0.01)


def test_inverted_wave_reads_the_complement():
    t = grid()
    wave = square(t, 0.1 * T, duty=0.40)
    assert measure.duty_cycles(t, [1.8 - wave], 0.9, T, 9 * T)[0] == pytest.approx(60.0, abs=0.01)


def test_duty_needs_whole_cycles():
    t = grid(cycles=3)
    with pytest.raises(MeasureError):
        measure.duty_cycles(t, [square(t, 0.1 * T)], 0.9, 0, 3 * T)


def test_glitch_in_a_cycle_is_refused():
    t = grid()
    wave = square(t, 0.1 * T)
    wave[(t > 4.35 * T) & (t < 4.37 * T)] = 0.0
    with pytest.raises(MeasureError):
        measure.duty_cycles(t, [wave], 0.9, T, 9 * T)


# ----------------------------------------------------------------------------
# bench figures
# ----------------------------------------------------------------------------

def test_equation_1_ratio_at_q_11():
    # x = (1/Q + sqrt(1/Q^2 + 4)) / 2 = 1.046487 at Q 11
    assert phases.seed_ratio(11) == pytest.approx(1.046487 ** 2, rel=1e-5)


def test_whole_window_frequency_of_a_sine():
    t = np.linspace(0, 6e-9, 60001)
    tank = 0.5 * np.sin(2 * np.pi * 2.3e9 * t + 0.4)
    start, stop, frequency = phases.whole_window(t, tank, 1e-9, 5.5e-9)
    assert frequency == pytest.approx(2.3e9, rel=1e-5)
    assert (stop - start) * frequency == pytest.approx(phases.CYCLES)


def synthetic_wave(delays, rev, vdd=1.8):
    t = grid(cycles=12)
    wave = {"time": t, "rev": np.full_like(t, rev)}
    for k, delay in enumerate(delays):
        wave[f"xosc.ph{k}"] = vdd + 0.25 * np.sin(2 * np.pi * F * (t - delay))
    for k, wave_k in enumerate(outputs(t, delays)):
        wave[f"out{k}"] = wave_k
    return wave


def test_window_figures_read_mode_and_rev():
    wave = synthetic_wave(WANTED, 0.0)
    window = phases.window_figures(wave["time"], wave, 1.8, T, 11 * T)
    assert window["mode"] == "wanted" and window["rev"] == "low"
    assert window["frequency"] == pytest.approx(F, rel=1e-4)
    assert np.allclose(window["duty"], 50.0, atol=0.05)
    assert np.allclose(window["input_spacings"], 45.0, atol=0.01)
    wave = synthetic_wave(REVERSED, 1.8)
    window = phases.window_figures(wave["time"], wave, 1.8, T, 11 * T)
    assert window["mode"] == "reversed" and window["rev"] == "high"
    assert window["error"] == pytest.approx(90.0, abs=0.01)


def test_rev_that_changes_in_the_last_cycle_is_not_a_level():
    wave = synthetic_wave(WANTED, 0.0)
    figures = phases.window_figures(wave["time"], wave, 1.8, T, 11 * T)
    wave["rev"][wave["time"] > figures["stop"] - 0.5 * T] = 1.8
    assert phases.window_figures(wave["time"], wave, 1.8, T, 11 * T)["rev"] == "changing"


def test_rev_read_at_the_end_with_its_last_change():
    wave = synthetic_wave(WANTED, 0.0)
    wave["rev"][:] = 1.8
    wave["rev"][wave["time"] > 5 * T] = 0.0
    figures = phases.window_figures(wave["time"], wave, 1.8, T, 11 * T)
    assert figures["rev"] == "low"
    assert figures["rev_settled"] == pytest.approx(5 * T, abs=T / 20)


def window(mode, rev, error=0.5, duty=(49.0, 51.0)):
    return {"mode": mode, "rev": rev, "error": error, "duty": np.array(duty)}


def test_counts_of_a_clean_run():
    result = phases.figures({"m1": window("wanted", "low", 0.7), "m2": window("reversed", "high", 90.0),
                             "m3": window("wanted", "low", 3.0)})
    assert result == {"spacing_err_deg": 0.7, "duty_min_pct": 49.0, "duty_max_pct": 51.0,
                      "reversed_starts": 0, "order_errors": 0}


def test_reversed_restart_and_wrong_rev_are_counted():
    result = phases.figures({"m1": window("wanted", "high"), "m2": window("reversed", "changing"),
                             "m3": window("reversed", "high")})
    assert result["reversed_starts"] == 1
    assert result["order_errors"] == 2
    result = phases.figures({"m1": window("reversed", "low"), "m2": window("reversed", "high"),
                             "m3": window("wanted", "low")})
    assert result["reversed_starts"] == 1
    assert result["order_errors"] == 1
