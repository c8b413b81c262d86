# ============================================================================
# test_measure.py : known-answer tests of the bench measurements
# ============================================================================
import numpy as np
import pytest

from elementring import measure
from elementring.measure import MeasureError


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
# cycle counts
# ----------------------------------------------------------------------------

REF_PERIOD = 10e-9
OUT_PERIOD = REF_PERIOD / 24


def pulses(t, rises, width, vdd=1.8, edge=20e-12):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - width) / edge, 0, 1)
    return vdd * v


def count_bench(missing=(), extra=()):
    """Reference rising at 1 ns + k 10 ns (crossing 10 ps later), out rising 100 ps before it."""
    t = np.arange(0, 103e-9, 2e-12)
    ref = pulses(t, 1e-9 + REF_PERIOD * np.arange(11), REF_PERIOD / 2)
    rises = 0.91e-9 + OUT_PERIOD * np.arange(245)
    out = pulses(t, np.delete(rises, list(missing)), OUT_PERIOD / 2)
    out += pulses(t, extra, 60e-12)
    return t, ref, out


def test_cycle_counts_24_in_every_cycle():
    t, ref, out = count_bench()
    counts = measure.cycle_counts(t, ref, out, 0.9, 0.5e-9, 102e-9)
    assert list(counts) == [24] * 10


def test_cycle_counts_missing_and_extra_edge():
    # drop the last out pulse of cycle 3, which straddles its closing edge, and
    # add a 60 ps glitch in cycle 6; counting falling edges would put the 23 in cycle 4
    glitch = 0.91e-9 + OUT_PERIOD * (6 * 24 + 10.5) + 60e-12
    t, ref, out = count_bench(missing=[4 * 24], extra=[glitch])
    counts = measure.cycle_counts(t, ref, out, 0.9, 0.5e-9, 102e-9)
    assert list(counts) == [24, 24, 24, 23, 24, 24, 25, 24, 24, 24]


def test_cycle_counts_keep_to_the_window():
    t, ref, out = count_bench(missing=[4 * 24])
    counts = measure.cycle_counts(t, ref, out, 0.9, 41e-9, 81.5e-9)
    assert list(counts) == [24, 24, 24, 24]
    counts = measure.cycle_counts(t, ref, out, 0.9, 30e-9, 42e-9)
    assert list(counts) == [23]


def test_cycle_counts_of_dead_oscillator_are_zero():
    t, ref, _ = count_bench()
    counts = measure.cycle_counts(t, ref, np.zeros_like(t), 0.9, 0.5e-9, 102e-9)
    assert list(counts) == [0] * 10


@pytest.mark.parametrize("bad", ["flat_ref", "one_cycle", "window", "reversed", "nan"])
def test_cycle_counts_unmeasurable_fails(bad):
    t, ref, out = count_bench()
    start, stop = 0.5e-9, 102e-9
    if bad == "flat_ref":
        ref = np.zeros_like(t)
    elif bad == "one_cycle":
        start, stop = 5e-9, 14e-9
    elif bad == "window":
        start, stop = 0.5, 102.0
    elif bad == "reversed":
        start, stop = stop, start
    else:
        out[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.cycle_counts(t, ref, out, 0.9, start, stop)


# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------

def test_power_of_supply_current():
    t = np.linspace(0, 1e-6, 1001)
    current = -0.02 - 0.004 * np.sin(2 * np.pi * 1e8 * t)
    assert measure.average_power(t, current, 1.8, 0.1e-6, 0.2e-6) == pytest.approx(0.036, rel=1e-4)
    assert measure.average_power(t, -current, 1.8, 0.1e-6, 0.2e-6) == pytest.approx(-0.036, rel=1e-4)


def test_power_of_stepped_current_between_samples():
    # 10 mA, then 30 mA from 150 ns; the window ends fall between samples
    t = np.array([0, 100e-9, 150e-9, 150.001e-9, 300e-9])
    current = np.array([-0.01, -0.01, -0.01, -0.03, -0.03])
    power = measure.average_power(t, current, 1.8, 125e-9, 175e-9)
    assert power == pytest.approx(1.8 * 0.02, rel=1e-4)


def test_power_window_outside_run_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.average_power(t, -0.01 * np.ones_like(t), 1.8, 0.5e-6, 2e-6)


# ----------------------------------------------------------------------------
# bands
# ----------------------------------------------------------------------------

def ladder(overlaps=(), count=16, bottom=2.2e9, step=35e6, overlap=40e6):
    """Bands rising by step with the code; pair (k, k+1) overlaps by overlap or overlaps[k]."""
    overlaps = dict(overlaps)
    lows = bottom + step * np.arange(count + 1)
    return {code: (lows[code], lows[code + 1] + overlaps.get(code, overlap)) for code in range(count)}


def lifted(table, first, shift):
    return {code: (low + shift, high + shift) if code >= first else (low, high)
            for code, (low, high) in table.items()}


def test_band_figures_known_table():
    f_low, f_high, overlap = measure.band_figures(ladder())
    assert f_low == pytest.approx(2.2e9)
    assert f_high == pytest.approx(2.8e9)
    assert overlap == pytest.approx(40e6)


def test_band_overlap_worst_in_both_orders():
    # pairs 3 and 6 lie in the range; pair 12 lies above it and is ignored
    for narrow, wide in ((3, 6), (6, 3)):
        table = ladder({narrow: 10e6, wide: 30e6, 12: 8e6})
        assert measure.band_figures(table)[2] == pytest.approx(10e6)


def test_band_gap_gives_negative_overlap():
    assert measure.band_figures({0: (2.30e9, 2.38e9), 1: (2.40e9, 2.50e9)})[2] == pytest.approx(-20e6)
    assert measure.band_figures(lifted(ladder(), 5, 60e6))[2] == pytest.approx(-20e6)


def test_band_gap_away_from_range_is_ignored():
    assert measure.band_figures(lifted(ladder(), 14, 60e6))[2] == pytest.approx(40e6)


def test_bands_falling_with_code_fail():
    # the same bands as a rising table, numbered from the top
    rising = ladder()
    falling = {15 - code: band for code, band in rising.items()}
    assert measure.band_figures(rising)[2] == pytest.approx(40e6)
    with pytest.raises(MeasureError):
        measure.band_figures(falling)


def test_bands_falling_with_gap_fail():
    # read in code order this pair gave +200 MHz although 20 MHz are missing
    with pytest.raises(MeasureError):
        measure.band_figures({0: (2.40e9, 2.50e9), 1: (2.30e9, 2.38e9)})


@pytest.mark.parametrize("swap", [(3, 4), (7, 8), (14, 15)])
def test_one_band_out_of_order_fails(swap):
    table = ladder()
    table[swap[0]], table[swap[1]] = table[swap[1]], table[swap[0]]
    with pytest.raises(MeasureError):
        measure.band_figures(table)


def test_band_inside_its_neighbour_fails():
    table = {0: (2.30e9, 2.45e9), 1: (2.32e9, 2.40e9), 2: (2.39e9, 2.50e9)}
    with pytest.raises(MeasureError):
        measure.band_figures(table)


@pytest.mark.parametrize("table", [{}, {0: (2.4e9, 2.3e9)}, {0: (2.3e9, 2.4e9), 2: (2.4e9, 2.5e9)},
                                   {0: (2.3e9, np.nan), 1: (2.35e9, 2.45e9)},
                                   {0: (2.6e9, 2.7e9), 1: (2.65e9, 2.8e9)}])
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
# resonance peak
# ----------------------------------------------------------------------------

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


def test_component_of_a_known_tone():
    t = np.linspace(0, 12e-9, 2401)
    v = 0.3 + 2e-3 * np.cos(2 * np.pi * 1e9 * t - 0.7) + 1e-3 * np.cos(2 * np.pi * 2e9 * t)
    first = measure.component(t, v, 1e-9, 11e-9, 1e9)
    assert abs(first) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(first) == pytest.approx(-0.7, abs=2e-3)
    assert abs(measure.component(t, v, 1e-9, 11e-9, 2e9)) == pytest.approx(1e-3, rel=1e-3)


def test_component_refuses_a_window_outside_the_run():
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        measure.component(t, np.sin(t * 1e9), 1e-9, 6e-9, 1e9)
