# ============================================================================
# test_spur.py : known-answer tests of the spur bench's arithmetic
# ============================================================================
import math

import numpy as np
import pytest

from elementring import model, modelbench, spur
from elementring.measure import MeasureError

PERIOD = 10e-9
RNG = np.random.default_rng(7)


def uneven_grid(start, stop, points=20000):
    """Time points at uneven spacing, as a transient writes them."""
    steps = RNG.uniform(0.3, 1.7, points)
    grid = start + np.concatenate(([0.0], np.cumsum(steps))) * (stop - start) / steps.sum()
    grid[-1] = stop
    return grid


# ----------------------------------------------------------------------------
# sideband
# ----------------------------------------------------------------------------

def test_sideband_of_one_millivolt_at_130_mhz_per_volt():
    # beta = 130e6 * 1e-3 / 100e6 = 1.3e-3, sideband beta / 2
    assert spur.sideband_dbc(130e6, 1e-3) == pytest.approx(-63.742, abs=1e-3)


def test_sideband_rises_6_db_for_twice_the_ripple_or_gain():
    base = spur.sideband_dbc(130e6, 1e-3)
    assert spur.sideband_dbc(130e6, 2e-3) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur.sideband_dbc(260e6, 1e-3) - base == pytest.approx(6.0206, abs=1e-4)
    # the second harmonic's sideband at 200 MHz is 6 dB lower for the same ripple
    assert spur.sideband_dbc(130e6, 1e-3, 200e6) - base == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (-130e6, 1e-3), (130e6, 0.0),
                                             (130e6, float("nan")), (float("inf"), 1e-3)])
def test_sideband_refuses_what_gives_none(kvco, amplitude):
    with pytest.raises(MeasureError):
        spur.sideband_dbc(kvco, amplitude)


def test_sideband_refuses_wide_band_modulation():
    # 130 MHz/V on 0.2 V is a modulation index of 0.26
    with pytest.raises(MeasureError):
        spur.sideband_dbc(130e6, 0.2)


# ----------------------------------------------------------------------------
# harmonics of vctrl
# ----------------------------------------------------------------------------

def tones(t, first=1e-3, second=0.4e-3, drift=0.0, start=0.0):
    cycles = (t - start) / PERIOD
    return (0.9 + first * np.sin(2 * np.pi * cycles + 0.7)
            + second * np.cos(4 * np.pi * cycles - 1.1) + drift * cycles)


def test_amplitudes_of_known_tones_over_whole_cycles():
    t = uneven_grid(0.0, 12 * PERIOD)
    start = 1.3 * PERIOD
    amplitudes, drift = spur.ripple(t, tones(t), start, start + 10 * PERIOD, PERIOD)
    assert amplitudes[1] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.4e-3, rel=1e-3)
    assert amplitudes[3] < 1e-6
    assert drift == pytest.approx(0.0, abs=1e-7)


def test_a_linear_drift_is_removed_and_reported():
    t = uneven_grid(0.0, 12 * PERIOD)
    amplitudes, drift = spur.ripple(t, tones(t, drift=0.1e-3), PERIOD, 11 * PERIOD, PERIOD)
    assert drift == pytest.approx(0.1e-3, rel=1e-6)
    # left in, the ramp would add about 1 mV / (10 pi) to the first harmonic
    assert amplitudes[1] == pytest.approx(1e-3, rel=1e-3)


def test_a_pulse_train_gives_twice_its_area_over_the_period():
    # Gaussian pulses of area 5 pV s a cycle: amplitude 2 A / T exp(-(2 pi h s / T)^2 / 2)
    t = uneven_grid(0.0, 12 * PERIOD, 60000)
    width, area = 0.1e-9, 5e-12
    centres = (np.arange(13) + 0.4) * PERIOD
    v = 0.9 + sum(area / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - c) / width) ** 2)
                  for c in centres)
    amplitudes, _ = spur.ripple(t, v, PERIOD, 11 * PERIOD, PERIOD)
    for harmonic in (1, 2, 5):
        spread = 2 * math.pi * harmonic * width / PERIOD
        expected = 2 * area / PERIOD * math.exp(-0.5 * spread ** 2)
        assert amplitudes[harmonic] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("cycles", [9.5, 10.02, 0.5])
def test_a_window_of_part_cycles_is_refused(cycles):
    t = uneven_grid(0.0, 12 * PERIOD)
    with pytest.raises(MeasureError, match="whole number"):
        spur.ripple(t, tones(t), PERIOD, PERIOD + cycles * PERIOD, PERIOD)


def test_a_drifting_average_is_refused():
    t = uneven_grid(0.0, 12 * PERIOD)
    with pytest.raises(MeasureError, match="drifts"):
        spur.ripple(t, tones(t, drift=1e-3), PERIOD, 11 * PERIOD, PERIOD)
    # the same drift falling
    with pytest.raises(MeasureError, match="drifts"):
        spur.ripple(t, tones(t, drift=-1e-3), PERIOD, 11 * PERIOD, PERIOD)


@pytest.mark.parametrize("bad", ["outside", "nan", "backwards", "shape"])
def test_ripple_refuses_garbled_input(bad):
    t = uneven_grid(0.0, 12 * PERIOD)
    v = tones(t)
    start, stop = PERIOD, 11 * PERIOD
    if bad == "outside":
        start, stop = 3 * PERIOD, 13 * PERIOD
    elif bad == "nan":
        v[500] = np.nan
    elif bad == "backwards":
        t[500], t[501] = t[501], t[500]
    else:
        v = v[:-1]
    with pytest.raises(MeasureError):
        spur.ripple(t, v, start, stop, PERIOD)


# ----------------------------------------------------------------------------
# oscillator
# ----------------------------------------------------------------------------

def curve(v, centre=0.85, gain=130e6, bow=20e6, at_centre=2.39e9):
    return at_centre + gain * (v - centre) + bow * (v - centre) ** 2


@pytest.mark.parametrize("bow", [20e6, -20e6, 0.0])
def test_lock_point_of_a_known_curve(bow):
    points = [(v, curve(v, bow=bow)) for v in (0.95, 0.75, 0.85)]
    v_lock, k1, k2 = spur.lock_point(points)
    assert curve(v_lock, bow=bow) == pytest.approx(2.4e9, abs=1.0)
    assert k1 == pytest.approx(130e6 + 2 * bow * (v_lock - 0.85), rel=1e-6)
    assert k2 == pytest.approx(bow, abs=1e3)


def test_lock_point_refuses_a_target_beyond_the_points():
    points = [(v, curve(v, at_centre=2.36e9)) for v in (0.95, 0.75, 0.85)]
    with pytest.raises(MeasureError, match="outside"):
        spur.lock_point(points)


def test_lock_point_refuses_a_falling_curve_and_too_few_points():
    with pytest.raises(MeasureError):
        spur.lock_point([(v, curve(v, gain=-130e6, at_centre=2.41e9)) for v in (0.95, 0.75, 0.85)])
    with pytest.raises(MeasureError):
        spur.lock_point([(0.95, 2.4e9), (0.75, 2.38e9)])
    with pytest.raises(MeasureError):
        spur.lock_point([(0.95, 2.4e9), (0.95, 2.4e9), (0.75, 2.38e9)])


def bands(first=8, at_first=2.3e9, share=spur.BAND_SHARE):
    return {code: at_first / math.sqrt(1 - share * (code - first)) for code in range(16)}


@pytest.mark.parametrize("at_first, expected", [(2.30e9, 13), (2.40e9, 8), (2.48e9, 4)])
def test_predicted_band_in_both_directions(at_first, expected):
    table = bands(at_first=at_first)
    band, frequency = spur.predicted_band(8, at_first)
    assert band == min(table, key=lambda code: abs(table[code] - 2.4e9)) == expected
    assert frequency == pytest.approx(table[band], rel=1e-12)


def test_predicted_band_refuses_no_frequency():
    with pytest.raises(MeasureError):
        spur.predicted_band(8, float("nan"))


def test_levels_stay_within_the_control_range():
    span = spur.KVCO_SPAN
    assert spur.levels(0.85) == pytest.approx([0.85, 0.85 + span, 0.85 - span, 0.85])
    assert spur.levels(0.40) == pytest.approx([0.45 + span, 0.45 + 2 * span, 0.45, 0.45 + span])
    assert spur.levels(1.30) == pytest.approx([1.25 - span, 1.25, 1.25 - 2 * span, 1.25 - span])


def test_segment_frequencies_of_a_stepped_sine():
    armed = 20e-9
    lengths = spur.segments(4)
    bounds = armed + np.cumsum(lengths)
    freqs = [2.390e9, 2.4035e9, 2.3775e9, 2.3905e9]
    t = np.arange(0.0, bounds[-1] + 0.2e-9, 1e-12)
    frequency = np.select([t < bounds[0], t < bounds[1], t < bounds[2]], freqs[:3], freqs[3])
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    found = spur.segment_frequencies(t, np.sin(phase), armed, 4)
    assert found == pytest.approx(freqs[1:], abs=0.05e6)


def test_segment_frequencies_refuse_a_dead_ring():
    t = np.arange(0.0, 60e-9, 1e-12)
    with pytest.raises(MeasureError, match="edges"):
        spur.segment_frequencies(t, np.full_like(t, 1e-3), 20e-9, 4)


def test_stepped_deck_holds_each_level_in_order(tmp_path):
    setting = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = spur.stepped_deck(setting, 7, [0.85, 0.95, 0.75, 0.85])
    alters = [line for line in deck.splitlines() if line.startswith("alter vvctrl")]
    assert alters == ["alter vvctrl dc = 0.95000", "alter vvctrl dc = 0.75000",
                      "alter vvctrl dc = 0.85000"]
    assert deck.count("\ntran ") == 1
    assert "vvctrl vctrl_src 0 0.85000" in deck
    assert "vb0 b0_src 0 1.8" in deck and "vb3 b3_src 0 0" in deck


# ----------------------------------------------------------------------------
# lock offset and settling
# ----------------------------------------------------------------------------

def test_lock_offset_from_errors_and_charges():
    icp, lock = 2e-3, -22e-12
    errors = lock + 40e-12 * 0.6 ** np.arange(12)
    # the pulse at edge k + 1 puts icp (e - lock) into C1 in cycle k
    charges = icp * (errors[1:] - lock)
    assert spur.lock_offset(errors, charges, icp) == pytest.approx(np.full(11, lock), abs=1e-16)
    # pairing each charge with its own cycle's opening edge would miss by the decay
    shifted = errors[:-1] - charges / icp
    assert not np.allclose(shifted, lock, atol=1e-12)


@pytest.mark.parametrize("bad", ["short", "nan", "icp"])
def test_lock_offset_refuses_garbled_input(bad):
    errors, charges, icp = np.zeros(5), np.zeros(4), 2e-3
    if bad == "short":
        errors = errors[:4]
    elif bad == "nan":
        charges[2] = np.nan
    else:
        icp = 0.0
    with pytest.raises(MeasureError):
        spur.lock_offset(errors, charges, icp)


def test_cycle_charges_of_a_steady_ramp():
    t = np.linspace(0.0, 125e-9, 12501)
    ref = 1e-9 + PERIOD * np.arange(13)
    c1 = 212e-12
    # 0.1 mV a cycle into 212 pF is 21.2 fC a cycle
    charges = spur.cycle_charges(t, 0.9 + 0.1e-3 * t / PERIOD, ref, c1)
    assert charges.size == 11
    assert charges == pytest.approx(np.full(11, 21.2e-15), rel=1e-9)


FILTER = {"r1": 2829.0, "c1": 212.2e-12, "c2": 1.027e-12, "r3": 343.0, "c3": 0.522e-12,
          "c_cpo": 0.232e-12}


def test_filter_loads_take_every_capacitor_on_its_node():
    loads = spur.filter_loads(FILTER, 1.9e-12)
    assert loads["v(xlf.zero)"] == 212.2e-12
    assert loads["v(cpo)"] == pytest.approx(1.027e-12 + 0.232e-12 + 10e-15, rel=1e-12)
    assert loads["v(vctrl)"] == pytest.approx(0.522e-12 + 1.9e-12 + 20e-15, rel=1e-12)


@pytest.mark.parametrize("bad", ["missing", "nan", "negative"])
def test_filter_loads_refuse_garbled_values(bad):
    values, c_vctrl = dict(FILTER), 1.9e-12
    if bad == "missing":
        del values["c3"]
    elif bad == "nan":
        values["c2"] = float("nan")
    else:
        c_vctrl = -3e-12
    with pytest.raises(MeasureError):
        spur.filter_loads(values, c_vctrl)


def test_filter_charges_add_the_charge_of_every_node():
    t = np.linspace(0.0, 125e-9, 12501)
    ref = 1e-9 + PERIOD * np.arange(13)
    # C1 gains 0.1 mV a cycle while cpo and vctrl fall by 1 mV a cycle
    wave = {"time": t, "v(xlf.zero)": 0.9 + 0.1e-3 * t / PERIOD,
            "v(cpo)": 0.9 - 1e-3 * t / PERIOD, "v(vctrl)": 0.9 - 1e-3 * t / PERIOD}
    loads = spur.filter_loads(FILTER, 1.9e-12)
    expected = 21.22e-15 - 1e-3 * (loads["v(cpo)"] + loads["v(vctrl)"])
    charges = spur.filter_charges(wave, ref, loads)
    assert charges == pytest.approx(np.full(11, expected), rel=1e-9)
    # C1 alone would count 21.22 fC, against the whole filter's 17.51 fC
    assert expected == pytest.approx(17.51e-15, abs=0.01e-15)
    with pytest.raises(MeasureError, match="saved no"):
        spur.filter_charges({key: value for key, value in wave.items() if key != "v(cpo)"},
                            ref, loads)


def test_same_draw_refuses_different_starts():
    first = {net: np.array([0.5, 0.6]) for net in spur.SAME_DRAW}
    spur.same_draw(first, {net: value.copy() for net, value in first.items()})
    second = {net: value.copy() for net, value in first.items()}
    second[spur.SAME_DRAW[-1]][0] += 1e-3
    with pytest.raises(MeasureError, match="mismatch"):
        spur.same_draw(first, second)


def locked_wave(tone=1e-3, ramp=0.0):
    t = uneven_grid(0.0, 131e-9, 30000)
    ref = 1e-9 + PERIOD * np.arange(14)
    errors = np.full(ref.size, -20e-12)
    wave = {"time": t, "v(vctrl)": tones(t, first=tone, second=0.0),
            "v(cpo)": np.full_like(t, 0.9), "v(xlf.zero)": 0.9 + ramp * t / PERIOD}
    return wave, ref, errors


def test_locked_figures_of_a_known_tone():
    wave, ref, errors = locked_wave(tone=1e-3, ramp=0.01e-3)
    figures, amplitudes, (start, stop) = spur.locked_figures(wave, ref, errors, 212e-12, 130e6)
    assert stop - start == pytest.approx(10 * PERIOD)
    assert figures["ripple_v1_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ref_spur_dbc"] == pytest.approx(-63.742, abs=0.01)
    assert figures["q_net_fc"] == pytest.approx(2.12, rel=1e-6)
    assert figures["static_offset_ps"] == pytest.approx(-20.0)


def test_settled_accepts_a_quiet_window_and_names_each_refusal():
    wave, ref, errors = locked_wave(tone=1e-3, ramp=0.01e-3)
    q_net, accepted, reason = spur.settled(wave, ref, errors, 212e-12, 130e6)
    assert q_net == pytest.approx(2.12e-15, rel=1e-6) and reason is None
    assert accepted[0]["ripple_v1_mv"] == pytest.approx(1.0, rel=1e-3)
    # 21 fC a cycle is left in C1
    wave, ref, errors = locked_wave(ramp=0.1e-3)
    q_net, accepted, reason = spur.settled(wave, ref, errors, 212e-12, 130e6)
    assert accepted is None and "21.20 fC a cycle left in C1" in reason
    # C1 still, but vctrl's cycle mean drifting
    wave, ref, errors = locked_wave()
    wave["v(vctrl)"] = wave["v(vctrl)"] + 0.5e-3 * wave["time"] / PERIOD
    q_net, accepted, reason = spur.settled(wave, ref, errors, 212e-12, 130e6)
    assert q_net == 0.0 and accepted is None and "drifts 0.500 mV" in reason
    with pytest.raises(MeasureError):
        spur.settled(wave, ref[:11], errors[:11], 212e-12, 130e6)


def test_a_run_stopped_before_its_step_reads_as_the_whole():
    wave, ref, errors = locked_wave(tone=1e-3, ramp=0.01e-3)
    whole = spur.settled(wave, ref, errors, 212e-12, 130e6)
    cut = {name: values[wave["time"] <= ref[-2] + 0.75 * PERIOD] for name, values in wave.items()}
    stopped = spur.settled(cut, *spur.closed(ref[:-1], errors[:-1]), 212e-12, 130e6)
    assert stopped[0] == pytest.approx(whole[0], rel=1e-9)
    assert stopped[1][0] == pytest.approx(whole[1][0], rel=1e-9)


def test_locked_figures_refuse_a_run_without_settling():
    wave, ref, errors = locked_wave()
    with pytest.raises(MeasureError, match="too short"):
        spur.locked_figures(wave, ref[:11], errors[:11], 212e-12, 130e6)


# ----------------------------------------------------------------------------
# band walk
# ----------------------------------------------------------------------------

def synthetic_ring(share, at_band8=2.5e9, gain=130e6, bow=15e6):
    """f(band, v): 1/f^2 moves by share a band, and the band's curve bows slightly."""
    def frequency(band, v):
        base = at_band8 / math.sqrt(1 - share * (band - 8))
        return base + gain * (v - 0.846) + bow * (v - 0.846) ** 2
    return frequency


@pytest.fixture
def walk(monkeypatch, tmp_path):
    runs = []

    def use(frequency):
        def stepped_run(setting, band, volts, name, warm_up=spur.WARM_UP):
            runs.append((band, round(volts[0], 4)))
            return [(v, frequency(band, v)) for v in volts[1:]]
        monkeypatch.setattr(spur, "stepped_run", stepped_run)
        return {"vdd": 1.8, "dir": tmp_path, "name": "test"}

    return use, runs


@pytest.mark.parametrize("at_band8", [2.50e9, 2.33e9])
def test_band_walk_takes_two_runs_when_the_band_share_holds(walk, at_band8):
    use, runs = walk
    frequency = synthetic_ring(spur.BAND_SHARE, at_band8)
    band, v_lock, k1, k2 = spur.oscillator(use(frequency))
    assert len(runs) == 2
    assert frequency(band, v_lock) == pytest.approx(2.4e9, abs=10.0)
    assert k1 == pytest.approx(130e6 + 2 * 15e6 * (v_lock - 0.846), rel=1e-6)
    # the band nearest the target at the hold level, 0.846 V
    assert band == min(range(16), key=lambda code: abs(frequency(code, 0.846) - 2.4e9))


# 2.05 % a band is what the ring without wire loads gave at ff; the span still covers it
@pytest.mark.parametrize("share, at_band8, count", [(0.0205, 2.586e9, 2), (0.026, 2.58e9, 4),
                                                   (0.014, 2.25e9, 3), (0.0225, 2.29e9, 3)])
def test_band_walk_recentres_when_the_share_is_off(walk, share, at_band8, count):
    use, runs = walk
    frequency = synthetic_ring(share, at_band8)
    band, v_lock, _, _ = spur.oscillator(use(frequency))
    assert len(runs) == count
    assert frequency(band, v_lock) == pytest.approx(2.4e9, abs=10.0)
    assert spur.VCTRL_RANGE[0] <= v_lock <= spur.VCTRL_RANGE[1]
    # the band that the band search keeps at the hold level, 0.846 V
    assert band == min(range(16), key=lambda code: abs(frequency(code, 0.846) - 2.4e9))


def test_band_walk_back_to_the_first_band_reuses_its_run(walk):
    # as at tt: band 8 is 12.8 MHz high at the hold level, and 1.8 % a band
    # predicts band 7, which lies 13.9 MHz low there
    use, runs = walk
    frequency = synthetic_ring(0.0225, 2.4128e9)
    band, v_lock, _, _ = spur.oscillator(use(frequency))
    assert runs == [(8, pytest.approx(0.846, abs=1e-3)), (7, pytest.approx(0.911, abs=0.01))]
    assert band == 8
    assert frequency(8, v_lock) == pytest.approx(2.4e9, abs=10.0)


def kinked_ring(share=0.0201, at_band8=2.2947e9):
    """The ring at ss_cold: about 102 MHz/V below 0.73 V and 149 MHz/V above (0.804 V hold)."""
    def frequency(band, v):
        base = at_band8 / math.sqrt(1 - share * (band - 8))
        return base + 102e6 * (v - 0.804) + 47e6 * max(v - 0.73, 0.0)
    return frequency


def test_band_walk_moves_to_the_neighbour_nearer_the_hold_level(walk):
    use, runs = walk
    frequency = kinked_ring()
    setting = use(frequency)
    setting["vdd"] = 1.71
    band, v_lock, k1, _ = spur.oscillator(setting)
    # band 13 reaches the target within its points, 0.19 V under the hold level;
    # band 12 holds it 0.02 V from there, on the steeper part of the curve
    assert runs[1:] == [(13, pytest.approx(0.734, abs=0.01)), (12, pytest.approx(0.82, abs=0.05))]
    assert band == 12
    # the quadratic through a kinked curve misses it by a fraction of a MHz
    assert frequency(12, v_lock) == pytest.approx(2.4e9, abs=0.5e6)
    assert abs(v_lock - 0.804) < 0.05
    # against about 89 MHz/V at band 13's lock point, 0.61 V
    assert 130e6 < k1 <= 149e6


def test_nearer_band_by_the_miss_at_the_hold_level():
    points = [(v, 2.4e9 + 130e6 * (v - 0.85)) for v in (0.7, 0.85, 1.0)]
    step, miss = spur.nearer_band(points, 0.85)
    assert step == 0 and miss == pytest.approx(0.0, abs=1.0)
    # a quarter of the band share of 2.4 GHz is 10.8 MHz
    step, miss = spur.nearer_band(points, 0.95)
    assert step == -1 and miss == pytest.approx(13e6)
    step, miss = spur.nearer_band(points, 0.77)
    assert step == 0 and miss == pytest.approx(-10.4e6)
    step, miss = spur.nearer_band(points, 0.75)
    assert step == 1 and miss == pytest.approx(-13e6)


def test_band_walk_gives_up_after_its_runs(walk):
    use, runs = walk
    # a ring whose bands are all far above the target
    with pytest.raises(MeasureError):
        spur.oscillator(use(synthetic_ring(0.0, 3.0e9)))
    assert len(runs) <= spur.OSCILLATOR_RUNS


def test_window_is_the_last_ten_cycles_mid_cycle_to_mid_cycle():
    ref = 1e-9 + PERIOD * np.arange(14)
    start, stop = spur.window(ref)
    assert stop == pytest.approx(ref[-1] - PERIOD / 2)
    assert stop - start == pytest.approx(spur.WINDOW_CYCLES * PERIOD)
    with pytest.raises(MeasureError):
        spur.window(ref[:12])


def test_a_drift_refusal_is_a_settling_refusal():
    t = uneven_grid(0.0, 12 * PERIOD)
    with pytest.raises(spur.Unsettled):
        spur.ripple(t, tones(t, drift=1e-3), PERIOD, 11 * PERIOD, PERIOD)


# ----------------------------------------------------------------------------
# step from lock against the model
# ----------------------------------------------------------------------------

FIT = (0.88, 2.4e9, 127.6e6, 29e6)


def test_tuning_points_follow_the_fitted_curve():
    points = spur.tuning_points(FIT)
    volts = np.array([p[0] for p in points])
    assert volts.size == 13
    assert volts[0] == pytest.approx(0.73) and volts[-1] == pytest.approx(1.03)
    assert (0.88, 2.4e9) in [(round(v, 12), f) for v, f in points]
    for v, f in points:
        assert f == pytest.approx(2.4e9 + 127.6e6 * (v - 0.88) + 29e6 * (v - 0.88) ** 2, abs=1e-3)
    # the model's curve through them keeps the fitted gain at the lock point
    assert model.Curve(points).slope(0.88) == pytest.approx(127.6e6, rel=1e-4)


def test_tuning_points_refuse_a_fit_that_turns_down_within_the_span():
    # the gain 10 + 2 x 100 (v - v_lock) MHz/V is negative below v_lock - 0.05 V
    with pytest.raises(MeasureError, match="does not rise"):
        spur.tuning_points((0.88, 2.4e9, 10e6, 100e6))


def stepped_run(cycles=11, after=6, step=20e-12, lock=-15e-12):
    """A run's wave, edges and errors with the reference delayed by `step` after edge `cycles`."""
    t = np.linspace(0.0, (cycles + after + 3) * PERIOD, 20001)
    wave = {"time": t, "v(vctrl)": np.full_like(t, 0.9)}
    ref = 1e-9 + PERIOD * np.arange(cycles + after + 2)
    ref[cycles + 1:] += step
    errors = np.full(ref.size, lock)
    errors[cycles + 1:] = lock - step * 0.8 ** np.arange(after + 1)
    return wave, ref, errors


def test_split_step_gives_the_run_without_the_step_and_the_stepped_edges():
    wave, ref, errors = stepped_run()
    (lock_wave, lock_ref, lock_errors), (step_ref, step_errors) = \
        spur.split_step(wave, ref, errors, 11, 20e-12)
    assert lock_ref == pytest.approx(1e-9 + PERIOD * np.arange(13), abs=1e-18)
    assert lock_errors == pytest.approx(np.full(13, -15e-12), abs=1e-18)
    assert lock_wave["time"][-1] <= lock_ref[-1] + PERIOD / 2
    assert lock_wave["time"][-1] > lock_ref[-1] + PERIOD / 2 - 1e-10
    assert lock_wave["v(vctrl)"].size == lock_wave["time"].size
    assert step_ref == pytest.approx(ref[12:]) and step_errors == pytest.approx(errors[12:])
    assert step_errors[0] == pytest.approx(-35e-12)
    # the window of the lock part is the one of a run without the step
    start, stop = spur.window(lock_ref)
    assert stop == pytest.approx(1e-9 + 11.5 * PERIOD)


def test_split_step_refuses_a_run_that_ends_before_the_step():
    wave, ref, errors = stepped_run()
    with pytest.raises(MeasureError, match="needs"):
        spur.split_step(wave, ref[:12], errors[:12], 11, 20e-12)


def test_step_agreement_of_known_responses():
    step = 20e-12
    response = -step * 0.8 ** np.arange(30)
    locked = np.array([-15.1, -15.0, -14.9, -15.0, -15.0]) * 1e-12
    predicted_response = response.copy()
    predicted_response[3] += 1e-12
    measured, predicted, difference = spur.step_agreement(
        locked, -15e-12 + response, np.full(5, -4e-12), -4e-12 + predicted_response, step)
    assert measured == pytest.approx(response, abs=1e-18)
    assert predicted == pytest.approx(predicted_response, abs=1e-18)
    # 1 ps of a 20 ps step
    assert difference == pytest.approx(5.0, rel=1e-9)


def test_step_agreement_refuses_a_lock_that_still_moves():
    step = 20e-12
    response = -step * 0.8 ** np.arange(30)
    moving = np.array([-18.0, -17.0, -16.0, -15.0, -14.0]) * 1e-12
    with pytest.raises(MeasureError, match="moves"):
        spur.step_agreement(moving, response, np.zeros(5), response, step)
    with pytest.raises(MeasureError, match="moves"):
        spur.step_agreement(np.zeros(5), response, moving, response, step)
    with pytest.raises(MeasureError):
        spur.step_agreement(np.zeros(5), response, np.zeros(5), response[:-1], step)


def pump_in_lock(pulses=((10e-12, 14.5e-15, 13.7e-15), (20e-12, 28.5e-15, 29.0e-15),
                         (100e-12, 128.6e-15, 147.0e-15))):
    return {"icp_up": 1.986e-3, "icp_dn": 1.993e-3, "q_net": 6.0e-15, "t_reset": 541e-12,
            "gain": 1.431e-3, "pulses": list(pulses)}


def tt_params(**pump):
    filter_values = {"r1": 2359.3, "c1": 212.2e-12, "c2": 1.027e-12, "r3": 343.0, "c3": 0.522e-12,
                     "c_cpo": 0.232e-12}
    return spur.model_params("tt", 1.8, 8, FIT, 2.306e-12, filter_values, pump_in_lock(**pump))


def test_step_skews_open_the_model_bench_schedule():
    # the transfer run is then the model bench's own up to its last cycle
    count = len(spur.STEP_SKEWS)
    assert spur.STEP_SKEWS == modelbench.PULSE_SKEWS[:count]
    assert 0.0 in spur.STEP_SKEWS and max(spur.STEP_SKEWS) == spur.WIDEST_PULSE
    assert min(spur.STEP_SKEWS) == -spur.WIDEST_PULSE


def test_model_params_take_the_bench_values():
    params = tt_params()
    assert params.band_tuned == 8 and params.vctrl_tuned == 0.88
    assert model.Curve(params.tuning[8])(0.88) == pytest.approx(2.4e9)
    assert params.c_cpo == 0.232e-12 and params.filter["c1"] == 212.2e-12
    assert params.q_net == 6.0e-15 and params.t_reset == 541e-12
    assert params.pump_pulse[1] == (20e-12, 28.5e-15, 29.0e-15)
    assert model.loop_values(params, 0.88) == pytest.approx((1.431e-3, 127.6e6, 2.306e-12), rel=1e-4)


def test_model_response_from_its_own_lock():
    step = 20e-12
    locked, stepped = spur.model_response(tt_params(), step, 30)
    assert locked.size == 5 and stepped.size == 30
    assert np.ptp(locked) < 1e-15
    # the divider leads in lock, so the first stepped edge meets the whole step
    assert locked.mean() < 0
    assert stepped[0] - locked.mean() == pytest.approx(-step, abs=1e-15)
    # the loop pulls the error back through zero and overshoots by a tenth of the step or less
    relative = stepped - locked.mean()
    assert np.all(np.diff(relative[:10]) > 0)
    assert 0 < relative[-1] < 0.1 * step


def test_model_response_refuses_pulses_past_the_pump_table():
    # lock sits about 4 ps from the reference, so the step's pulses pass 20 ps
    narrow = ((10e-12, 14.5e-15, 13.7e-15), (20e-12, 28.5e-15, 29.0e-15))
    with pytest.raises(MeasureError, match="past the pump's table"):
        spur.model_response(tt_params(pulses=narrow), 20e-12, 30)


# ----------------------------------------------------------------------------
# kept band
# ----------------------------------------------------------------------------

def resolved(low=0.60, high=1.10, spacing=0.05, shape=None):
    shape = shape or (lambda v: curve(v, centre=0.95, at_centre=2.4e9, bow=-40e6))
    volts = np.round(np.arange(low, high + 1e-9, spacing), 4)
    return [(float(v), float(shape(v))) for v in volts]


@pytest.mark.parametrize("bow", [-40e6, 25e6])
def test_kept_fit_of_a_known_curve(bow):
    points = resolved(shape=lambda v: curve(v, centre=0.95, at_centre=2.4e9, bow=bow))
    k1, k2, span, miss = spur.kept_fit(points, 0.95)
    assert k1 == pytest.approx(130e6, rel=1e-9) and k2 == pytest.approx(bow, rel=1e-9)
    assert span == spur.KVCO_SPAN and miss < 1.0


def test_kept_fit_through_a_lock_point_between_points():
    points = resolved()
    v_lock = model.Curve(points).inverse(2.401e9)
    k1, _, _, miss = spur.kept_fit(points, v_lock, target=2.401e9)
    # the quadratic is exact, so the monotone cubic's lock point lies on it
    assert k1 == pytest.approx(130e6 - 80e6 * (v_lock - 0.95), rel=1e-4)
    assert miss < 2e3


def kinked(v):
    """About 100 MHz/V below 0.85 V and 150 MHz/V above, as at ss_cold."""
    return 2.4e9 + 150e6 * (v - 0.95) - 50e6 * max(0.85 - v, 0.0)


def test_kept_fit_narrows_its_span_across_a_kink():
    k1, _, span, miss = spur.kept_fit(resolved(shape=kinked), 0.95)
    assert span == pytest.approx(spur.KVCO_SPAN - spur.FIT_NARROWING)
    assert miss <= spur.FIT_TOLERANCE
    assert k1 == pytest.approx(150e6, rel=1e-6)


@pytest.mark.parametrize("side", [-1, 1])
def test_kept_fit_refuses_a_point_off_the_curve_on_either_side(side):
    # one point 0.3 MHz off, on each side in turn, next to the lock point
    points = resolved()
    index = [round(v, 4) for v, _ in points].index(round(0.95 + side * 0.05, 4))
    points[index] = (points[index][0], points[index][1] + 0.3e6)
    with pytest.raises(MeasureError, match="MHz off at best"):
        spur.kept_fit(points, 0.95)


def test_kept_fit_refuses_a_lock_point_off_its_curve():
    # 10 mV off is 1.3 MHz at the lock point
    with pytest.raises(MeasureError, match="meets"):
        spur.kept_fit(resolved(), 0.96)


@pytest.mark.parametrize("bad", ["nan", "order", "short", "one side", "falling", "lock nan"])
def test_kept_fit_refuses_garbled_input(bad):
    points, v_lock = resolved(), 0.95
    if bad == "nan":
        points[3] = (points[3][0], float("nan"))
    elif bad == "order":
        points[3], points[4] = points[4], points[3]
    elif bad == "short":
        points = points[5:7]
    elif bad == "one side":
        points = [p for p in points if p[0] <= 0.95]
    elif bad == "falling":
        points = [(v, 4.8e9 - f) for v, f in points]
    else:
        v_lock = float("nan")
    with pytest.raises(MeasureError):
        spur.kept_fit(points, v_lock)


SWEEP = [(0.02 * k, 2.0e-3 - 0.1e-3 * 0.02 * k, 1.9e-3 + 0.2e-3 * 0.02 * k) for k in range(91)]


def test_dc_currents_between_sweep_points():
    up, down = spur.dc_currents(SWEEP, 0.9536)
    assert up == pytest.approx(2.0e-3 - 0.1e-3 * 0.9536, rel=1e-12)
    assert down == pytest.approx(1.9e-3 + 0.2e-3 * 0.9536, rel=1e-12)


@pytest.mark.parametrize("bad", ["outside", "nan", "columns", "order", "dead"])
def test_dc_currents_refuse_garbled_input(bad):
    table, vctrl = [list(row) for row in SWEEP], 0.9536
    if bad == "outside":
        vctrl = 1.9
    elif bad == "nan":
        table[47][1] = float("nan")
    elif bad == "columns":
        table = [row[:2] for row in table]
    elif bad == "order":
        table[47], table[48] = table[48], table[47]
    else:
        table = [(v, up, 0.0) for v, up, _ in table]
    with pytest.raises(MeasureError):
        spur.dc_currents(table, vctrl)


def test_check_band_stops_on_another_band():
    spur.check_band(7, 7)
    with pytest.raises(MeasureError, match="keeps band 7"):
        spur.check_band(8, 7)
    with pytest.raises(MeasureError, match="keeps band 8"):
        spur.check_band(7, 8)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def kept(band=7, walked=8):
    return modelbench.Kept(band=band, vctrl=0.95, frequency=2.4e9, curve=resolved(), walked=walked,
                           walk_vctrl=0.762, filter_values=dict(FILTER), compliance=SWEEP)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """main() with every run replaced, recording what lock() and the oscillator are given."""
    calls = {}
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    def oscillator(setting):
        calls["oscillator"] = True
        return 8, 0.88, 127.6e6, 29e6

    def kept_point(setting, workers, log):
        calls["kept_point"] = workers
        return calls.get("kept", kept())

    def measured_again(*args):
        raise AssertionError("a block that kept_point measured was run again")

    def sample_pump(name, value):
        def run(*args):
            calls[name] = True
            return value
        return run

    monkeypatch.setattr(spur, "oscillator", oscillator)
    monkeypatch.setattr(spur.modelbench, "kept_point", kept_point)
    monkeypatch.setattr(spur.modelbench, "varactor_load", lambda setting, band, v: 2.3e-12)
    monkeypatch.setattr(spur.pump, "currents", measured_again)
    monkeypatch.setattr(spur.pump, "filter_values", measured_again)
    monkeypatch.setattr(spur, "plot", lambda *args: None)

    def lock(setting, fit, c_vctrl, loads, icp, clock, step=0.0, after=0):
        calls["lock"] = (step, after)
        calls["fit"], calls["icp"], calls["loads"] = fit, icp, loads
        return {"ref_spur_dbc": -77.0}, {1: 0.2e-3}, (None, None, np.zeros(13), None), None

    def small_step(setting, band, fit, c_vctrl, filter_values, currents, *rest):
        calls["small_step"] = (band, currents)
        return 4.7

    monkeypatch.setattr(spur, "lock", lock)
    monkeypatch.setattr(spur, "small_step", small_step)

    def as_sample():
        monkeypatch.setenv("SIGNOFF_SEED", "3")
        monkeypatch.setattr(spur.pump, "currents", sample_pump("currents", (1.99e-3, 1.99e-3)))
        monkeypatch.setattr(spur.pump, "filter_values", sample_pump("filter", dict(FILTER)))

    return as_sample, calls


def test_the_nominal_run_locks_the_kept_band_and_steps(bench, capsys):
    _, calls = bench
    assert spur.main([]) == 0
    out = capsys.readouterr().out
    assert calls["kept_point"] == 1 and "oscillator" not in calls
    assert "band_kept = 7\n" in out and "band_walk = 8\n" in out and "band = 7\n" in out
    # the lock point is kept_point's, the gain the resolved curve's there
    assert calls["fit"] == pytest.approx((0.95, 2.4e9, 130e6, -40e6), rel=1e-9)
    # the DC currents come from kept_point's sweep of the pump
    current = 0.5 * sum(spur.dc_currents(SWEEP, 0.95))
    assert calls["icp"] == pytest.approx(current, rel=1e-12)
    assert calls["loads"] == spur.filter_loads(FILTER, 2.3e-12)
    assert calls["small_step"][0] == 7
    assert calls["lock"] == (spur.REF_STEP, spur.STEP_CYCLES - 1)
    assert "small_step_err_pct = 4.7000" in out


def test_the_nominal_run_stops_when_the_band_run_is_not_the_kept_one(bench, monkeypatch, capsys):
    _, calls = bench
    monkeypatch.setattr(spur, "kept_oscillator",
                        lambda setting, workers, values, clock: (8, (0.95, 130e6, -40e6), kept()))
    with pytest.raises(MeasureError, match="keeps band 7"):
        spur.main([])
    assert "lock" not in calls
    assert "band = 8" in capsys.readouterr().out


def test_the_nominal_run_fails_on_a_kept_band_it_cannot_fit(bench):
    _, calls = bench
    calls["kept"] = kept()
    calls["kept"].vctrl = 0.97
    with pytest.raises(MeasureError):
        spur.main([])
    assert "lock" not in calls


def test_a_mismatch_sample_keeps_its_own_band_rule_without_the_step(bench, capsys):
    as_sample, calls = bench
    as_sample()
    assert spur.main([]) == 0
    out = capsys.readouterr().out
    assert "kept_point" not in calls and calls["oscillator"]
    assert calls["currents"] and calls["filter"]
    assert "# band_kept not computed in a mismatch sample" in out
    assert "band = 8\n" in out and "band_kept" not in out.replace("# band_kept not", "")
    assert calls["lock"] == (0.0, 0) and "small_step" not in calls
    assert "small_step_err_pct" not in out
