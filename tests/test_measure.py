# ============================================================================
# test_measure.py : known-answer tests of the bench measurements
# ============================================================================
import numpy as np
import pytest

from elementring import measure
from elementring.measure import MeasureError
from elementring.spice import read_table


def square(t, period, delay, vdd=1.8, edge=20e-12):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


# ----------------------------------------------------------------------------
# edges and frequency
# ----------------------------------------------------------------------------

def test_crossings_of_sine_rise_and_fall():
    t = np.linspace(0.1e-9, 3.9e-9, 38001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, [1e-9, 2e-9, 3e-9], atol=1e-14)
    assert np.allclose(fall, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-14)


def test_frequency_of_2g4_sine():
    t = np.linspace(0, 20e-9, 200001)
    v = 0.4 * np.sin(2 * np.pi * 2.4e9 * t + 0.3)
    assert measure.frequency(t, v, 0.0, cycles=20) == pytest.approx(2.4e9, rel=1e-5)


def test_frequency_needs_enough_cycles():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.sin(2 * np.pi * 2.4e9 * t), 0.0, cycles=20)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "shape"])
def test_garbled_waveform_fails(bad):
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 5e9 * t)
    if bad == "nan":
        v[50] = np.nan
    elif bad == "short":
        t, v = t[:2], v[:2]
    elif bad == "backwards":
        t = t[::-1]
    else:
        v = v[:-1]
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0)


def test_unknown_edge_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.sin(t * 1e10), 0.0, "both")


# ----------------------------------------------------------------------------
# lock error
# ----------------------------------------------------------------------------

def test_lock_error_picks_worst_in_both_orders():
    t = np.linspace(0, 200e-9, 400001)
    ref = square(t, 10e-9, 1e-9)
    for offsets in ([3e-12, 40e-12], [40e-12, 3e-12]):
        delay = np.where(t < 185e-9, offsets[0], offsets[1])
        div = square(t - delay, 10e-9, 1e-9)
        assert measure.lock_error(t, ref, div, 0.9, cycles=10) == pytest.approx(40e-12, abs=1e-13)


def test_lock_error_ignores_sign_and_phase_errors_keep_it():
    t = np.linspace(0, 200e-9, 400001)
    ref = square(t, 10e-9, 1e-9)
    early = square(t, 10e-9, 1e-9 - 25e-12)
    assert measure.lock_error(t, ref, early, 0.9) == pytest.approx(25e-12, abs=1e-13)
    _, error = measure.phase_errors(t, ref, early, 0.9)
    assert np.allclose(error, -25e-12, atol=1e-13)
    _, error = measure.phase_errors(t, early, ref, 0.9)
    assert np.allclose(error, 25e-12, atol=1e-13)


def test_lock_error_of_divider_at_half_rate_is_large():
    t = np.linspace(0, 400e-9, 400001)
    ref = square(t, 10e-9, 1e-9)
    slow = square(t, 20e-9, 1e-9)
    assert measure.lock_error(t, ref, slow, 0.9) > 4e-9


def test_lock_error_without_edges_fails():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        measure.lock_error(t, square(t, 10e-9, 1e-9), np.zeros_like(t), 0.9)


# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------

def test_power_of_supply_current():
    t = np.linspace(0, 1e-6, 1001)
    current = -0.02 - 0.004 * np.sin(2 * np.pi * 1e8 * t)
    assert measure.average_power(t, current, 1.8, 0.1e-6, 0.2e-6) == pytest.approx(0.036, rel=1e-4)
    assert measure.average_power(t, -current, 1.8, 0.1e-6, 0.2e-6) == pytest.approx(-0.036, rel=1e-4)


def test_power_window_outside_run_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.average_power(t, -0.01 * np.ones_like(t), 1.8, 0.5e-6, 2e-6)


# ----------------------------------------------------------------------------
# bands
# ----------------------------------------------------------------------------

def test_band_figures_known_table():
    table = {code: (2.2e9 + 25e6 * code, 2.3e9 + 25e6 * code) for code in range(16)}
    f_low, f_high, overlap = measure.band_figures(table)
    assert f_low == pytest.approx(2.2e9)
    assert f_high == pytest.approx(2.675e9)
    assert overlap == pytest.approx(75e6)


def test_band_overlap_worst_in_both_orders():
    for narrow in (5, 9):
        table = {code: (2.2e9 + 25e6 * code, 2.3e9 + 25e6 * code) for code in range(16)}
        low, high = table[narrow]
        table[narrow] = (low, table[narrow + 1][0] + 10e6)
        assert measure.band_figures(table)[2] == pytest.approx(10e6)


def test_band_gap_gives_negative_overlap():
    table = {0: (2.30e9, 2.38e9), 1: (2.40e9, 2.50e9)}
    assert measure.band_figures(table)[2] == pytest.approx(-20e6)


@pytest.mark.parametrize("table", [{}, {0: (2.4e9, 2.3e9)}, {0: (2.3e9, 2.4e9), 2: (2.4e9, 2.5e9)}])
def test_band_figures_garbled_fails(table):
    with pytest.raises(MeasureError):
        measure.band_figures(table)


def test_pick_band_and_vctrl():
    table = {code: [(0.45, 2.2e9 + 25e6 * code), (1.25, 2.3e9 + 25e6 * code)] for code in range(16)}
    band, vctrl = measure.pick_band(table)
    assert band in (6, 7)
    middle = 2.25e9 + 25e6 * band
    assert vctrl == pytest.approx(0.85 + (2.4e9 - middle) / 100e6 * 0.8, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.pick_band({0: [(0.45, 2.0e9), (1.25, 2.1e9)]})


# ----------------------------------------------------------------------------
# simulator output
# ----------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 2 3\n")
    table = read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][-1] == 3


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1 x\n2 3\n",
                                  "time v(a)\n0 1 2\n1 2 3\n2 3 4\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_drops_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    table = read_table(path)
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [1, 3, 4]


def test_read_table_backwards_time_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n3e-9 4\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")


def test_peak_of_resonance():
    f = np.linspace(2.0e9, 2.6e9, 601)
    f0, q = 2.2931e9, 11.0
    z = 1 / np.sqrt(1 + (q * (f / f0 - f0 / f)) ** 2)
    assert measure.peak(f, z) == pytest.approx(f0, rel=2e-5)


def test_peak_at_sweep_edge_fails():
    f = np.linspace(2.0e9, 2.6e9, 601)
    with pytest.raises(MeasureError):
        measure.peak(f, f)


# ----------------------------------------------------------------------------
# phase spacing
# ----------------------------------------------------------------------------

def eight_phases(t, skew):
    period = 1 / 2.4e9
    return [square(t, period, k * period / 8 + skew.get(k, 0.0), edge=15e-12) for k in range(8)]


def test_spacings_of_ideal_phases():
    t = np.linspace(0, 10e-9, 200001)
    spacing = measure.spacings(t, eight_phases(t, {}), 0.9, 2e-9, 10e-9)
    assert np.allclose(spacing, 45.0, atol=0.02)


def test_spacings_of_late_output_zero():
    t = np.linspace(0, 10e-9, 200001)
    late = 3e-12 * 2.4e9 * 360
    spacing = measure.spacings(t, eight_phases(t, {0: 3e-12}), 0.9, 2e-9, 10e-9)
    assert spacing[0] == pytest.approx(45 - late, abs=0.03)
    assert spacing[7] == pytest.approx(45 + late, abs=0.03)
    assert np.allclose(spacing[1:7], 45.0, atol=0.03)


def test_spacings_of_reversed_ring():
    t = np.linspace(0, 10e-9, 200001)
    period = 1 / 2.4e9
    outputs = [square(t, period, -k * period / 8, edge=15e-12) for k in range(8)]
    assert np.allclose(measure.spacings(t, outputs, 0.9, 2e-9, 10e-9), 315.0, atol=0.03)


def test_spacings_need_eight_outputs():
    t = np.linspace(0, 10e-9, 20001)
    with pytest.raises(MeasureError):
        measure.spacings(t, eight_phases(t, {})[:7], 0.9, 2e-9, 10e-9)
