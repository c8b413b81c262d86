# ============================================================================
# test_vco.py : known-answer tests of the oscillator tuning walk
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from elementring import vco
from elementring.measure import MeasureError

# Synthetic oscillator: 16 bands 30 MHz apart, each 110 MHz wide over 0.45 to
# 1.25 V with a slight bow, so a band covers the target with room to spare
# and its neighbours overlap it by 80 MHz.
BASE = 2.16e9
BAND_STEP = 30e6
GAIN = 137.5e6


def synthetic(band, vctrl, base=BASE, step=BAND_STEP):
    x = vctrl - 0.45
    return base + step * band + GAIN * x - 8e6 * x * (x - 0.8)


def crossing(band, target=2.4e9, base=BASE, step=BAND_STEP):
    volts = np.linspace(0.45, 1.25, 80001)
    freqs = synthetic(band, volts, base, step)
    return float(np.interp(target, freqs, volts))


@pytest.fixture
def fake(monkeypatch, tmp_path):
    calls = []

    def point(args):
        setting, band, vctrl, folder, *grade = args
        calls.append((band, round(vctrl, 6)))
        return synthetic(band, vctrl, setting["base"], setting["step"])

    monkeypatch.setattr(vco, "point", point)

    def setting(base=BASE, step=BAND_STEP):
        return {"dir": Path(tmp_path), "name": "test", "vdd": 1.8, "base": base, "step": step}

    return setting, calls


def ends_table(setting, bands):
    return {band: [(v, synthetic(band, v, setting["base"], setting["step"])) for v in vco.VCTRL_ENDS]
            for band in bands}


# ----------------------------------------------------------------------------
# band choice
# ----------------------------------------------------------------------------

def test_band_with_target_nearest_mid_vctrl_is_chosen(fake):
    make, calls = fake
    setting = make()
    band, vctrl, frequency, table = vco.tune(setting, table=ends_table(setting, range(16)))
    # 2.4 GHz is covered by bands 5 to 8; band 6 crosses it nearest 0.85 V
    mids = {code: abs(crossing(code) - 0.85) for code in (5, 6, 7, 8)}
    assert band == min(mids, key=mids.get) == 6
    assert vctrl == pytest.approx(crossing(6), abs=2e-3)
    assert abs(frequency - 2.4e9) <= 0.1e6
    assert frequency == pytest.approx(synthetic(band, vctrl))


def test_walk_from_no_table_reaches_a_far_band(fake):
    make, calls = fake
    # bands 210 MHz lower: bands 12 to 15 hold the target, band 13 nearest mid vctrl
    setting = make(base=BASE - 210e6)
    band, vctrl, frequency, table = vco.tune(setting)
    assert band == 13
    assert abs(frequency - 2.4e9) <= 0.1e6
    # the walk starts at band 8 and steps up one band at a time
    order = list(dict.fromkeys(code for code, v in calls if v in vco.VCTRL_ENDS))
    assert order == [8, 9, 10, 11, 12, 13]


def test_walk_downwards(fake):
    make, calls = fake
    # bands 160 MHz higher: bands 0 to 2 hold the target, band 1 nearest mid vctrl
    setting = make(base=BASE + 160e6)
    band, vctrl, frequency, table = vco.tune(setting)
    assert band == 1
    order = list(dict.fromkeys(code for code, v in calls if v in vco.VCTRL_ENDS))
    assert order == [8, 7, 6, 5, 4, 3, 2, 1]


def test_band_off_by_one_is_caught(fake):
    make, calls = fake
    # narrow bands with little overlap: exactly one band holds the target
    setting = make(base=2.005e9, step=100e6)
    band, vctrl, frequency, table = vco.tune(setting, table=ends_table(setting, range(16)))
    holders = [code for code in range(16)
               if synthetic(code, 0.45, 2.005e9, 100e6) <= 2.4e9 <= synthetic(code, 1.25, 2.005e9, 100e6)]
    assert holders == [band] == [3]


# ----------------------------------------------------------------------------
# tuning accuracy and failures
# ----------------------------------------------------------------------------

def test_tuned_frequency_is_the_measured_one(fake):
    make, calls = fake
    setting = make()
    band, vctrl, frequency, table = vco.tune(setting, target=2.41e9, tolerance=0.1e6)
    assert calls[-1] == (band, round(vctrl, 6))
    assert frequency == pytest.approx(synthetic(band, vctrl))
    assert abs(frequency - 2.41e9) <= 0.1e6
    assert (vctrl, frequency) in table[band]


def test_target_outside_every_band(fake):
    make, calls = fake
    setting = make()
    with pytest.raises(MeasureError):
        vco.tune(setting, target=3.0e9)


def test_falling_band_code_is_refused(fake):
    make, calls = fake
    setting = make(base=2.8e9, step=-30e6)
    with pytest.raises(MeasureError):
        vco.tune(setting, table=ends_table(setting, range(16)))


# ----------------------------------------------------------------------------
# phase order
# ----------------------------------------------------------------------------

def tanks(lag_degrees, frequency=2.4e9):
    t = np.linspace(0, 5e-9, 6001)
    return t, [np.sin(2 * np.pi * frequency * t - np.radians(lag_degrees) * k) for k in range(4)]


def test_wanted_mode_lags_45_degrees_an_element():
    t, d = tanks(45.0)
    assert vco.phase_lags(t, d, 0.5e-9, 5e-9) == pytest.approx([45.0] * 4, abs=0.2)


def test_reversed_mode_leads():
    # d(k+1) leads d(k): element lags of -45 degrees, the crossing included
    t, d = tanks(-45.0)
    assert vco.phase_lags(t, d, 0.5e-9, 5e-9) == pytest.approx([-45.0] * 4, abs=0.2)


# ----------------------------------------------------------------------------
# order_det reading
# ----------------------------------------------------------------------------

def ring_wave(path, stop, rev_level, vdd=1.8, frequency=2.4e9):
    """A wanted-mode run written as the oscillator bench's table, rev held at one level."""
    t = np.linspace(0, stop, int(stop * frequency * 100))
    amplitude = 0.5 * np.minimum(t / 1e-9, 1.0)
    columns = {net: np.full_like(t, 0.9) for net in vco.SAVE}
    for k in range(8):
        columns[f"xosc.ph{k}"] = vdd + amplitude * np.sin(2 * np.pi * frequency * t - np.radians(45 * k))
    columns["rev"] = np.full_like(t, rev_level)
    names = ["time"] + sorted(columns)
    rows = [" ".join(f"{value:.9e}" for value in row)
            for row in zip(t, *(columns[name] for name in names[1:]))]
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


SETTING = {"vdd": 1.8}


def test_rev_is_judged_after_the_buffers_settle(tmp_path):
    path = ring_wave(tmp_path / "long_low.txt", 14e-9, 0.0)
    assert vco.analyse(SETTING, 8, 0.85, path, 3e-9, 4)["rev_judged"]
    path = ring_wave(tmp_path / "long_high.txt", 14e-9, 1.8)
    with pytest.raises(MeasureError):
        vco.analyse(SETTING, 8, 0.85, path, 3e-9, 4)


def test_rev_of_a_short_run_is_not_judged(tmp_path):
    path = ring_wave(tmp_path / "short_high.txt", 10e-9, 1.8)
    result = vco.analyse(SETTING, 8, 0.85, path, 3e-9, 4)
    assert not result["rev_judged"]
    assert result["lag"] == pytest.approx(45.0, abs=1.0)
