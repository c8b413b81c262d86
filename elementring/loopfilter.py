# ============================================================================
# loopfilter.py : loop gain, bandwidth and margin of the filter
# ============================================================================
"""Open-loop gain of the pump, third-order filter and oscillator.

    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N * exp(-s Tref / 2)

Z is the transimpedance from the pump current into vctrl, with the
varactors' capacitance Cvar counted in parallel with C3 and the pump's own
output capacitance c_cpo in parallel with C2. The exponential is the pump's
sampling delay, half a reference period.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


def impedance(f, lf, c_var=0.0, c_cpo=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z_zero = lf.r1 + 1 / (s * lf.c1)
    z_cpo = 1 / (1 / z_zero + s * (lf.c2 + c_cpo))
    z_out = 1 / (s * (lf.c3 + c_var))
    # current into cpo, voltage at vctrl through the R3 divider
    z_in = 1 / (1 / z_cpo + 1 / (lf.r3 + z_out))
    return z_in * z_out / (lf.r3 + z_out)


def open_loop(f, lf, icp, kvco, c_var=0.0, divide=24, ref_hz=100e6, c_cpo=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    delay = np.exp(-s / (2 * ref_hz))
    detector = icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / s
    return detector * impedance(f, lf, c_var, c_cpo) * oscillator / divide * delay


def margin(lf, icp, kvco, c_var=0.0, divide=24, ref_hz=100e6, c_cpo=0.0):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    magnitude = lambda f: abs(open_loop(f, lf, icp, kvco, c_var, divide, ref_hz, c_cpo)) - 1
    low, high = 1e4, ref_hz / 2
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("the loop gain does not cross unity below half the reference")
    crossing = brentq(magnitude, low, high, xtol=1.0)
    # Unwrapped from low frequencies, where the loop is two integrators, so a
    # phase past -180 degrees gives a negative margin instead of wrapping.
    grid = np.geomspace(low, crossing, 400)
    phase = np.unwrap(np.angle(open_loop(grid, lf, icp, kvco, c_var, divide, ref_hz, c_cpo)))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return crossing, 180 + np.degrees(phase[-1])


def size(icp, kvco, c_var, bandwidth=4e6, spread=6.0, third=12.0, divide=24, ref_hz=100e6):
    """Filter for a bandwidth, zero at bandwidth/spread, C2 pole at bandwidth*spread.

    The third pole (R3 with C3 plus the varactors) is put at bandwidth*third.
    R1 is then scaled until the loop crosses unity at the bandwidth.
    """
    def build(r1):
        c1 = spread / (2 * np.pi * bandwidth * r1)
        c2 = 1 / (2 * np.pi * bandwidth * spread * r1)
        c3 = max(0.2e-12, 0.25 * c_var)
        r3 = 1 / (2 * np.pi * bandwidth * third * (c3 + c_var))
        return Filter(r1, c1, c2, r3, c3)

    error = lambda r1: margin(build(r1), icp, kvco, c_var, divide, ref_hz)[0] - bandwidth
    r1 = brentq(error, 100.0, 1e6, xtol=1.0)
    return build(r1)
