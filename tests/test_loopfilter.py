# ============================================================================
# test_loopfilter.py : known-answer tests of the loop gain
# ============================================================================
import numpy as np
import pytest

from elementring import loopfilter
from elementring.loopfilter import Filter


def test_loop_gain_by_hand():
    # Icp 1 mA, R1 1 kohm, C1 so large that Z is R1, Kvco 100 MHz/V, N 10, at 1 MHz:
    # |G| = (Icp / 2 pi) R1 (2 pi Kvco) / (2 pi f N) = 10 / (2 pi)
    lf = Filter(r1=1e3, c1=1.0, c2=1e-30, r3=1e-9, c3=1e-30)
    gain = loopfilter.open_loop(1e6, lf, icp=1e-3, kvco=1e8, divide=10, ref_hz=1e18)
    assert abs(gain) == pytest.approx(10 / (2 * np.pi), rel=1e-6)


def test_impedance_limits():
    lf = Filter(r1=2e3, c1=100e-12, c2=2e-12, r3=500.0, c3=0.5e-12)
    # far below the zero the filter is C1 + C2 + C3; between zero and poles it is R1
    low = loopfilter.impedance(1e3, lf)
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 1e3 * 102.5e-12), rel=1e-3)
    middle = loopfilter.impedance(3e6, lf)
    assert abs(middle) == pytest.approx(2e3, rel=0.1)


def test_varactors_lower_the_margin():
    lf = Filter(r1=3e3, c1=100e-12, c2=1.5e-12, r3=500.0, c3=0.3e-12)
    _, bare = loopfilter.margin(lf, 1.5e-3, 128e6)
    _, loaded = loopfilter.margin(lf, 1.5e-3, 128e6, c_var=2e-12)
    assert loaded < bare - 3


def test_sized_filter_meets_its_bandwidth():
    lf = loopfilter.size(1.5e-3, 128e6, 2e-12, bandwidth=4e6)
    crossing, _ = loopfilter.margin(lf, 1.5e-3, 128e6, 2e-12)
    assert crossing == pytest.approx(4e6, rel=1e-3)


def test_no_crossing_fails():
    lf = Filter(r1=1.0, c1=1e-15, c2=1e-15, r3=1.0, c3=1e-15)
    with pytest.raises(ValueError):
        loopfilter.margin(lf, 1e-9, 1e3)


# ----------------------------------------------------------------------------
# sampling delay and margin by hand
# ----------------------------------------------------------------------------

def simple_loop(zero, crossing, icp=1e-3, r1=2e3, divide=24):
    """R1 and C1 alone, with Kvco chosen so the loop crosses unity at crossing.

    |G| = Icp Kvco |Z| / (2 pi f N), |Z| = R1 sqrt(1 + (fz/f)^2), and the phase is
    -180 + atan(f/fz) - 360 f Tref/2 degrees.
    """
    lf = Filter(r1=r1, c1=1 / (2 * np.pi * r1 * zero), c2=1e-30, r3=1e-9, c3=1e-30)
    kvco = 2 * np.pi * crossing * divide / (icp * r1 * np.sqrt(1 + (zero / crossing) ** 2))
    return lf, icp, kvco


def hand_phase(f, zero, ref_hz):
    return -180 + np.degrees(np.arctan(f / zero)) - 360 * f / ref_hz / 2


@pytest.mark.parametrize("ref_hz", [100e6, 50e6])
def test_margin_by_hand(ref_hz):
    # 100 MHz: atan 4 = 75.964, delay 7.2, margin 68.764 degrees
    lf, icp, kvco = simple_loop(zero=1e6, crossing=4e6)
    crossing, margin = loopfilter.margin(lf, icp, kvco, ref_hz=ref_hz)
    assert crossing == pytest.approx(4e6, rel=1e-5)
    assert margin == pytest.approx(180 + hand_phase(4e6, 1e6, ref_hz), abs=1e-3)


def test_margin_of_known_loop_is_68_8_degrees():
    lf, icp, kvco = simple_loop(zero=1e6, crossing=4e6)
    assert loopfilter.margin(lf, icp, kvco)[1] == pytest.approx(68.764, abs=1e-3)


@pytest.mark.parametrize("f", [1e6, 4e6, 20e6])
def test_open_loop_phase_by_hand(f):
    lf, icp, kvco = simple_loop(zero=1e6, crossing=4e6)
    gain = loopfilter.open_loop(f, lf, icp, kvco)
    assert np.degrees(np.angle(gain)) == pytest.approx(hand_phase(f, 1e6, 100e6), abs=1e-6)


def test_sampling_delay_keeps_the_magnitude():
    lf, icp, kvco = simple_loop(zero=1e6, crossing=4e6)
    f = np.array([1e6, 4e6, 20e6])
    delayed = loopfilter.open_loop(f, lf, icp, kvco, ref_hz=100e6)
    bare = loopfilter.open_loop(f, lf, icp, kvco, ref_hz=1e18)
    assert np.allclose(abs(delayed), abs(bare), rtol=1e-12)
    assert np.allclose(np.degrees(np.angle(delayed / bare)), -180 * f / 100e6, atol=1e-9)


def test_varactors_sit_in_parallel_with_c3():
    lf = Filter(r1=2.36e3, c1=212e-12, c2=1.0e-12, r3=335.0, c3=0.5e-12)
    wide = Filter(r1=2.36e3, c1=212e-12, c2=1.0e-12, r3=335.0, c3=2.5e-12)
    f = np.array([1e6, 4e6, 100e6, 300e6])
    assert np.allclose(loopfilter.impedance(f, lf, c_var=2e-12), loopfilter.impedance(f, wide),
                       rtol=1e-12)


def test_negative_margin_by_hand():
    # zero at 100 MHz, crossing at 10 MHz: atan 0.1 = 5.711, delay 18, margin -12.289 degrees
    lf, icp, kvco = simple_loop(zero=100e6, crossing=10e6)
    assert loopfilter.margin(lf, icp, kvco)[1] == pytest.approx(-12.289, abs=1e-3)
