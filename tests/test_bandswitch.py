# ============================================================================
# test_bandswitch.py : order counting and schedule of the band switch bench
# ============================================================================
import numpy as np
import pytest

from elementring import bandswitch, decks
from elementring.measure import MeasureError

VDD = 1.8
WANTED = [45.0, 44.8, 45.1, 45.2]
REVERSED = [-45.0, -44.9, -45.1, -45.0]
LOW = np.full(20, 0.05)


def window(lags, rev=LOW):
    return {"lags": np.array(lags, dtype=float), "rev": np.asarray(rev, dtype=float)}


# ----------------------------------------------------------------------------
# order errors
# ----------------------------------------------------------------------------

def test_wanted_mode_with_rev_low_is_no_error():
    assert not bandswitch.order_error(WANTED, LOW, VDD)


def test_reversed_lags_are_an_error():
    assert bandswitch.order_error(REVERSED, LOW, VDD)


def test_one_element_out_of_its_window_is_an_error():
    assert bandswitch.order_error([45.0, 45.0, 70.0, 45.0], LOW, VDD)
    assert bandswitch.order_error([45.0, 20.0, 45.0, 45.0], LOW, VDD)


def test_rev_high_in_the_wanted_mode_is_an_error():
    rev = LOW.copy()
    rev[7] = 0.95
    assert bandswitch.order_error(WANTED, rev, VDD)
    rev[7] = 0.85
    assert not bandswitch.order_error(WANTED, rev, VDD)


def test_errors_are_counted_once_a_window():
    high = np.full(20, 1.8)
    windows = [window(WANTED), window(REVERSED, high), window(WANTED, high), window([45, 45, 90, 45]),
               window(WANTED)]
    assert bandswitch.count_errors(windows, VDD) == 3


def test_wrong_lag_count_or_nan_is_refused():
    with pytest.raises(MeasureError):
        bandswitch.order_error([45.0, 45.0, 45.0], LOW, VDD)
    with pytest.raises(MeasureError):
        bandswitch.order_error([45.0, np.nan, 45.0, 45.0], LOW, VDD)
    with pytest.raises(MeasureError):
        bandswitch.order_error(WANTED, [], VDD)
    with pytest.raises(MeasureError):
        bandswitch.count_errors([], VDD)


# ----------------------------------------------------------------------------
# rev high time
# ----------------------------------------------------------------------------

def test_longest_high_time_after_settling():
    t = np.linspace(0, 100e-9, 10001)
    rev = np.where(t < 9e-9, VDD, 0.0)
    rev = np.where((t > 40e-9) & (t < 42e-9), VDD, rev)
    rev = np.where((t > 70e-9) & (t < 70.5e-9), VDD, rev)
    assert bandswitch.longest_high(t, rev, VDD / 2, 16e-9) == pytest.approx(2e-9, abs=0.02e-9)
    # the start-up high time counts only from `after` on
    assert bandswitch.longest_high(t, rev, VDD / 2, 5e-9) == pytest.approx(4e-9, abs=0.02e-9)


def test_rev_high_to_the_end_counts_to_the_end():
    t = np.linspace(0, 100e-9, 10001)
    rev = np.where(t > 95e-9, VDD, 0.0)
    assert bandswitch.longest_high(t, rev, VDD / 2, 16e-9) == pytest.approx(5e-9, abs=0.02e-9)


def test_rev_low_throughout_reads_zero():
    t = np.linspace(0, 100e-9, 1001)
    assert bandswitch.longest_high(t, np.zeros_like(t), VDD / 2, 16e-9) == 0.0
    with pytest.raises(MeasureError):
        bandswitch.longest_high(t, np.zeros_like(t), VDD / 2, 120e-9)


# ----------------------------------------------------------------------------
# amplitude and frequency
# ----------------------------------------------------------------------------

def test_recovery_is_the_last_time_outside_the_margin():
    times = np.arange(0, 20) * 0.5e-9
    amplitude = np.full(times.size, 1.0)
    amplitude[10:14] = [0.6, 0.8, 0.9, 0.97]
    # the switch at 4.8 ns, the last sample off by more than 5 % at 6.0 ns
    assert bandswitch.recovery(times, amplitude, 4.8e-9, 1.0) == pytest.approx(1.2e-9)
    assert bandswitch.recovery(times, np.ones(times.size), 4.8e-9, 1.0) == 0.0


def test_window_frequency_and_envelope_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    tank = 0.8 * np.sin(2 * np.pi * 2.4e9 * t)
    assert bandswitch.window_frequency(t, tank, 2e-9, 5e-9) == pytest.approx(2.4e9, rel=1e-5)
    times, amplitude = bandswitch.envelope(t, tank)
    assert np.allclose(amplitude, 0.8, atol=1e-3)
    with pytest.raises(MeasureError):
        bandswitch.window_frequency(t, tank, 2e-9, 2.5e-9)


# ----------------------------------------------------------------------------
# schedule and deck
# ----------------------------------------------------------------------------

def test_bits_follow_the_schedule():
    times = [10e-9, 20e-9, 30e-9]
    waves = bandswitch.bit_waves(VDD, start=8, schedule=(0, 15, 7), times=times, edge=0.1e-9)
    for code, at in zip((8, 0, 15, 7), [0.0] + [x + 0.2e-9 for x in times]):
        levels = [np.interp(at, *zip(*points)) for points in waves]
        assert levels == pytest.approx([VDD * bit for bit in decks.band_bits(code)])
    # a bit that does not change has no edge
    assert waves[3] == [(0.0, VDD), (10e-9, VDD), (10.1e-9, 0.0), (20e-9, 0.0), (20.1e-9, VDD),
                        (30e-9, VDD), (30.1e-9, 0.0)]
    assert waves[0] == [(0.0, 0.0), (20e-9, 0.0), (20.1e-9, VDD)]


def test_schedule_holds_three_round_trips_and_search_steps():
    codes = (bandswitch.BAND_START,) + bandswitch.SCHEDULE
    trips = sum(a == 15 and b == 0 for a, b in zip(codes[:-1], codes[1:]))
    assert trips >= 3 and codes.count(0) >= 4
    single = sum(bin(a ^ b).count("1") == 1 for a, b in zip(codes[:-1], codes[1:]))
    assert single >= 3
    assert bandswitch.stop_time() == pytest.approx(bandswitch.switch_times()[-1] + bandswitch.DWELL)


def test_deck_holds_the_oscillator_level_as_decks_builds_it():
    setting = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    text = bandswitch.deck(setting, 0.47 * VDD)
    lines = text.splitlines()
    for line in decks.oscillator_core(VDD):
        assert line in lines
    for name in bandswitch.BITS:
        assert f"r{name} {name}_src {name} 1k" in lines
    assert "method=trap" in text


def test_drift_table_windows_follow_the_switch():
    t = np.linspace(0, 100e-9, 200001)
    # 2.2 GHz, 20 MHz high just after the switch, decaying with 10 ns
    frequency = 2.2e9 + 20e6 * np.exp(-np.clip(t - 30e-9, 0, None) / 10e-9) * (t >= 30e-9)
    phase = np.cumsum(frequency) * (t[1] - t[0])
    rows = bandswitch.drift_table(t, np.sin(2 * np.pi * phase), switch=30e-9, stop=100e-9)
    assert [round(after * 1e9) for after, _ in rows] == [2, 12, 22, 32, 42, 52]
    assert rows[0][1] > rows[1][1] > rows[-1][1]
    assert abs(rows[-1][1] - 2.2e9) < 0.1e6
