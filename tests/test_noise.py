# ============================================================================
# test_noise.py : known-answer tests of the noise estimate
# ============================================================================
import math

import numpy as np
import pytest

from elementring import noise
from elementring.measure import MeasureError

PERIOD = 1 / 2.4e9
Q_MAX = 0.7e-12


def gamma_known(theta):
    return 0.05 + 0.2 * np.cos(theta) - 0.1 * np.sin(theta) + 0.03 * np.cos(2 * theta)


# rms of gamma_known: sqrt(0.05^2 + (0.2^2 + 0.1^2 + 0.03^2) / 2)
GAMMA_RMS = math.sqrt(0.0025 + 0.02545)


def kicked_edges(times, charges, drift=2e-5, ringing=0.3):
    """Edges of an ideal oscillator whose phase steps by gamma q / q_max at each kick.

    The period is off by `drift`, and each kick leaves a decaying extra shift
    that dies out before the fit's later window. The kick's phase is taken
    from the edges as they stand when it comes.
    """
    first = 20e-9
    period = PERIOD * (1 + drift)
    count = int((times[-1] + 10e-9 - first) / period)
    rise = first + np.arange(count) * period
    fall = rise + period / 2
    extra_rise = np.zeros_like(rise)
    extra_fall = np.zeros_like(fall)
    for start, charge in zip(times, charges):
        earlier = rise[rise <= start]
        theta = 2 * np.pi * ((start - earlier[-1]) / period % 1.0)
        step = -gamma_known(theta) * charge / Q_MAX * period / (2 * np.pi)
        for edges, extra in ((rise, extra_rise), (fall, extra_fall)):
            after = edges > start
            edges[after] += step
            extra[after] += ringing * step * np.exp(-(edges[after] - start) / 0.3e-9)
    return rise + extra_rise, fall + extra_fall


# ----------------------------------------------------------------------------
# ISF from kicks
# ----------------------------------------------------------------------------

def test_isf_of_synthetic_phase_response():
    times = noise.kick_times(PERIOD)
    charges = noise.kick_charges()
    rise, fall = kicked_edges(times, charges)
    steps, period = noise.timing_steps(rise, fall, times)
    assert period == pytest.approx(PERIOD * (1 + 2e-5), rel=1e-6, abs=0)
    phases = noise.kick_phases(rise, times, 0.0, period)
    coefficients = noise.fourier_fit(phases, noise.sensitivity(steps, charges, period))
    dc, rms = noise.isf_figures(coefficients, Q_MAX)
    assert dc == pytest.approx(0.05, abs=2e-3)
    assert rms == pytest.approx(GAMMA_RMS, rel=0.02, abs=0)
    # cos term +0.2 and sin term -0.1: a swapped sign or a factor of 2 fails here
    assert coefficients[1] * Q_MAX == pytest.approx(0.2, abs=5e-3)
    assert coefficients[2] * Q_MAX == pytest.approx(-0.1, abs=5e-3)


def test_later_edge_is_a_phase_loss():
    assert noise.sensitivity(1e-15, 1e-15, PERIOD) < 0
    assert noise.sensitivity(-1e-15, 1e-15, PERIOD) > 0
    assert noise.sensitivity(1e-15, -1e-15, PERIOD) > 0


def test_alternating_kicks_cancel_a_fixed_step():
    # a shift of the same sign at every kick, whatever its charge, is no ISF
    times = noise.kick_times(PERIOD)
    charges = noise.kick_charges()
    steps = np.full(times.size, 20e-15)
    coefficients = noise.fourier_fit(2 * np.pi * np.arange(times.size) / times.size,
                                     noise.sensitivity(steps, charges, PERIOD))
    assert np.all(np.abs(coefficients * Q_MAX) < 1e-12)


def test_kick_source_carries_its_charge():
    step = PERIOD / 200
    line = noise.kick_source([1e-9], [10e-15], step)
    values = np.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    area = np.sum(0.5 * (values[1:, 1] + values[:-1, 1]) * np.diff(values[:, 0]))
    assert area == pytest.approx(10e-15, rel=1e-3, abs=0)
    assert np.max(np.diff(values[1:-1, 0])) == pytest.approx(step, rel=1e-3, abs=0)


def test_kicks_must_cover_the_cycle():
    spread = 2 * np.pi * np.arange(20) / 20
    noise.check_coverage(spread)
    with pytest.raises(MeasureError):
        noise.check_coverage(0.7 * spread)


def test_too_few_edges_fail():
    times = noise.kick_times(PERIOD)
    rise = 20e-9 + np.arange(3) * PERIOD
    with pytest.raises(MeasureError):
        noise.timing_steps(rise, rise + PERIOD / 2, times)


def test_garbled_isf_samples_fail():
    theta = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    values = np.sin(theta)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        noise.fourier_fit(theta, values)
    with pytest.raises(MeasureError):
        noise.sensitivity([1e-15], [0.0], PERIOD)


# ----------------------------------------------------------------------------
# element noise
# ----------------------------------------------------------------------------

def test_white_source_gives_hajimiri():
    # S A^2/Hz into ph0 alone, sensitivity a sin(theta): four elements give 4 a^2 S / 2
    theta = 2 * np.pi * np.arange(24) / 24
    a, density = 2e11, 1e-22
    flat = [lambda at: np.full(np.shape(at), density)] * theta.size
    none = [lambda at: np.zeros(np.shape(at))] * theta.size
    s_p = a * np.sin(theta)
    s_n = a * np.sin(theta + np.pi)
    rate = noise.phase_rate(np.array([1e6]), 2.4e9, theta, flat, none, flat, s_p, s_n, False)
    assert rate[0] == pytest.approx(4 * a ** 2 * density / 2, rel=1e-9, abs=0)


def test_shared_source_adds_coherently():
    assert noise.ring_coherence(0) == pytest.approx(16, abs=0)
    assert noise.ring_coherence(2) == pytest.approx(0, abs=1e-12)
    assert noise.ring_coherence(1) == pytest.approx(4 + 2 * math.sqrt(2), rel=1e-9, abs=0)


def test_device_spectra_skip_parts_and_check_the_total():
    frequency = np.array([1e3, 1e6])
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": np.sqrt([5e-22, 5e-22]),
        "onoise.m.xe0.xpair1.msky130_fd_pr__nfet_01v8": np.sqrt([3e-22, 3e-22]),
        "onoise.m.xe0.xpair1.msky130_fd_pr__nfet_01v8.id": np.sqrt([3e-22, 3e-22]),
        "onoise_r.xe0.xrgp.rbody": np.sqrt([1e-22, 1e-22]),
        "onoise_r.xe0.xrgp.rbody_thermal": np.sqrt([1e-22, 1e-22]),
        "onoise_r.xl0.r1": np.sqrt([1e-22, 1e-22]),
        "onoise_r.xl0.r1_thermal": np.sqrt([1e-22, 1e-22]),
    }
    _, spectra = noise.device_spectra(vectors)
    assert sorted(spectra) == ["xe0.xpair1", "xe0.xrgp", "xl0.r1"]
    assert spectra["xe0.xpair1"] == pytest.approx([3e-22, 3e-22], rel=1e-9, abs=0)
    vectors["onoise_spectrum"] = np.sqrt([1e-21, 1e-21])
    with pytest.raises(MeasureError):
        noise.device_spectra(vectors)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "point0_p.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n"
                     b"\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nBinary:\n"
                     + np.zeros(5).tobytes())
    with pytest.raises(MeasureError):
        noise.read_raw(path)
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "missing.raw")


def test_equation_9_by_hand():
    # constant B: the integral of sin^2 is pi, so c = B / (2 N C^2 A^2 w^2 cos^2)
    theta = np.linspace(0, 2 * np.pi, 36, endpoint=False)
    c = noise.equation_9(0.9, 0.8e-12, 2 * np.pi * 2.4e9, np.pi / 4, theta, np.full(36, 1e-22))
    expected = 1e-22 / (2 * 4 * 0.8e-12 ** 2 * 0.9 ** 2 * (2 * np.pi * 2.4e9) ** 2 * 0.5)
    assert c == pytest.approx(expected, rel=1e-9, abs=0)
    assert noise.equation_8(2.4e9, 1e-19, 1e6) == pytest.approx(10 * math.log10(5.76e-13), abs=0)


# ----------------------------------------------------------------------------
# pump, loop and jitter
# ----------------------------------------------------------------------------

def test_gated_white_noise_keeps_the_duty():
    frequency = np.logspace(3, 10, 50)
    density = np.full(frequency.size, 1e-22)
    gated = noise.gated_density(frequency, density, 0.05, 100e6, np.array([1e6]))
    assert gated[0] == pytest.approx(0.05 * 1e-22, rel=0.01, abs=0)


def test_gated_slow_noise_keeps_duty_squared():
    frequency = np.logspace(3, 10, 50)
    density = 1e-16 / frequency + 1e-30
    gated = noise.gated_density(frequency, density, 0.05, 100e6, np.array([1e4]))
    assert gated[0] == pytest.approx(0.05 ** 2 * 1e-20, rel=0.05, abs=0)
    with pytest.raises(MeasureError):
        noise.gated_density(frequency, density, 1.5, 100e6, np.array([1e4]))


def loop_at_unity():
    # Z = R1 (1 - j) at 1 MHz and Icp R1 Kvco / (2 pi N f) = 1, so G = -(1 + j) and 1 + G = -j
    c1 = 1 / (2 * np.pi * 1e6 * 1e3)
    kvco = 2 * np.pi * 10 * 1e6 / (1e-3 * 1e3)
    return {"icp": 1e-3, "kvco": kvco, "r1": 1e3, "c1": c1, "c2": 1e-30, "r3": 1e-9,
            "c3": 1e-30, "c_vctrl": 0.0, "divide": 10, "ref_hz": 1e18}


def test_loop_shaping_at_one_frequency():
    transfer = noise.loop_transfers(np.array([1e6]), loop_at_unity())
    assert transfer["gain"][0] == pytest.approx(-1 - 1j, abs=1e-6)
    # with 1 - G in place of 1 + G the oscillator term would be 0.2, not 1
    assert abs(transfer["oscillator"][0]) ** 2 == pytest.approx(1.0, rel=1e-6, abs=0)
    volts = loop_at_unity()["kvco"] / 1e6
    assert abs(transfer["vctrl"][0]) == pytest.approx(volts, rel=1e-6, abs=0)
    assert abs(transfer["pump"][0]) == pytest.approx(volts * 1e3 * math.sqrt(2), rel=1e-6, abs=0)


def test_pump_in_band_is_two_pi_n_over_icp():
    # far inside the loop, rad of output phase per ampere of pump noise is 2 pi N / Icp
    transfer = noise.loop_transfers(np.array([1e3]), loop_at_unity())
    assert abs(transfer["pump"][0]) == pytest.approx(2 * np.pi * 10 / 1e-3, rel=0.01, abs=0)


def test_flat_phase_noise_integrates_by_hand():
    # -120 dBc/Hz from 10 kHz to 50 MHz: sqrt(2 x 1e-12 x 49.99e6) / (2 pi 2.4 GHz) = 0.6631 ps
    frequency = np.logspace(3, 8, 101)
    jitter = noise.jitter_rms(frequency, np.full(frequency.size, 1e-12), 2.4e9)
    assert jitter == pytest.approx(6.6308e-13, rel=1e-3, abs=0)


def test_sloped_phase_noise_integrates_by_hand():
    # L = 1e-2 / f^2: integral 1e-2 (1/1e4 - 1/5e7)
    frequency = np.logspace(3, 8, 201)
    jitter = noise.jitter_rms(frequency, 1e-2 / frequency ** 2, 2.4e9)
    expected = math.sqrt(2 * 1e-2 * (1e-4 - 2e-8)) / (2 * np.pi * 2.4e9)
    assert jitter == pytest.approx(expected, rel=1e-3, abs=0)


def test_bad_phase_noise_fails():
    frequency = np.logspace(3, 8, 101)
    values = np.full(frequency.size, 1e-12)
    values[10] = -1e-12
    with pytest.raises(MeasureError):
        noise.jitter_rms(frequency, values, 2.4e9)
    with pytest.raises(MeasureError):
        noise.jitter_rms(np.logspace(5, 8, 50), np.full(50, 1e-12), 2.4e9)


def test_on_time_of_synthetic_pulses():
    # upb low for 0.3 ns and dn high for 0.5 ns each cycle
    t = np.linspace(0, 80e-9, 160001)
    phase = np.mod(t - 40e-9, 10e-9)
    running = t > 40e-9
    upb = np.where((phase < 0.3e-9) & running, 0.0, 1.8)
    dn = np.where((phase < 0.5e-9) & running, 1.8, 0.0)
    width = noise.on_time({"time": t, "v(upb)": upb, "v(dn)": dn}, 1.8, after=39e-9)
    assert width == pytest.approx(0.4e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        noise.on_time({"time": t, "v(upb)": upb, "v(dn)": np.zeros_like(t)}, 1.8, after=39e-9)


def test_klu_header_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.options klu\n")
    netlist.write_text(".subckt cp a b\n.ends cp\n")
    with pytest.raises(noise.NoiseError):
        noise.estimate({"header": header, "netlist": netlist, "dir": tmp_path}, 7, 0.9,
                       loop_at_unity())


# ============================================================================
# element devices by role
# ============================================================================

EXTRACTED = """* ring_element, extracted
.subckt ring_element inp inn outp outn vctrl b0 b1 b2 b3 ib en vdd vss
X0 vctrl gp vctrl vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0 ps=0 w=6 l=0.5
X1 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X2 tail ib tsrc vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 tsrc ib tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 tsrc en vss vss sky130_fd_pr__nfet_01v8 ad=0.41 pd=2.83 as=0.41 ps=2.83 w=2.5 l=0.15
X5 outp bp0 sky130_fd_pr__cap_mim_m3_1 l=4.1 w=4.1
X6 tail inn
+ outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X7 sw0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
C0 outp vss 35.3f
.ends
"""


def test_roles_of_extracted_fingers(tmp_path):
    path = tmp_path / "ring_element.spice"
    path.write_text(EXTRACTED)
    roles = noise.element_roles(path)
    assert roles["x1"] == roles["x6"] == "pair"
    assert roles["x2"] == roles["x3"] == roles["x4"] == "tail"
    assert roles["x0"] == roles["x5"] == roles["x7"] == "bank and varactor"
    assert "c0" not in roles
    assert noise.tail_mirror(roles, path) == ["x2", "x3"]
    assert noise.oscillator_group("xe0.x6", roles) == ("pair", False)
    with pytest.raises(MeasureError):
        noise.oscillator_group("xe0.x99", roles)


def test_roles_of_the_schematic():
    roles = noise.element_roles(noise.spice.ROOT / "cells" / "ring_element.spice")
    assert roles["xpair1"] == roles["xpair2"] == "pair"
    assert {roles[name] for name in ("xtail", "xdiode", "xen", "xdsw")} == {"tail"}
    assert roles["xvap"] == roles["xs3"] == roles["xc0p"] == "bank and varactor"


def test_roles_refuse_a_netlist_without_the_element(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(MeasureError):
        noise.element_roles(path)
