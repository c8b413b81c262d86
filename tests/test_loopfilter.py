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
