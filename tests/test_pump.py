# ============================================================================
# test_pump.py : known-answer tests of the pump measurements
# ============================================================================
import numpy as np
import pytest

from elementring import pump, pumpbench
from elementring.measure import MeasureError

BENCH = """* title line
.param vpoint = 0.85
.param tref   = 10n
vdd vdd 0 {vdd}
.ic v(cpo)={vpoint}
.control
tran 1p 10n
print something
.endc
.end
"""


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def test_circuit_drops_title_and_analysis():
    body = pump.circuit(BENCH)
    assert "title line" not in body
    assert "tran" not in body and ".control" not in body and ".end" not in body
    assert "vdd vdd 0 {vdd}" in body


def test_circuit_sets_parameters():
    body = pump.circuit(BENCH, {"vpoint": 0.45})
    assert ".param vpoint = 0.45\n" in body
    assert ".param tref   = 10n" in body


def test_unknown_parameter_fails():
    with pytest.raises(ValueError):
        pump.circuit(BENCH, {"vstart": 0.0})


# ----------------------------------------------------------------------------
# Charge and reset pulse
# ----------------------------------------------------------------------------

def test_charge_of_two_pulses():
    # 2 mA for 0.5 ns up and 1.9 mA for 0.5 ns down: +50 fC net
    t = np.linspace(0, 20e-9, 20001)
    current = np.where((t > 5e-9) & (t < 5.5e-9), 2e-3, 0.0)
    current -= np.where((t > 6e-9) & (t < 6.5e-9), 1.9e-3, 0.0)
    assert pump.cycle_charge(t, current, 2e-9, 12e-9) == pytest.approx(50e-15, rel=1e-2)
    assert pump.cycle_charge(t, -current, 2e-9, 12e-9) == pytest.approx(-50e-15, rel=1e-2)


def test_charge_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([1.0, 1.0, 1.0, 1.0])
    assert pump.cycle_charge(t, current, 0.5, 2.25) == pytest.approx(1.75)


def test_charge_window_outside_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, np.zeros_like(t), 5e-9, 12e-9)


def test_charge_of_garbled_wave_fails():
    t = np.linspace(0, 10e-9, 101)
    current = np.zeros_like(t)
    current[50] = np.nan
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, current, 1e-9, 9e-9)


def test_reset_pulse_width():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 2.4e-9), 0.0, 1.8)
    v = np.where((t > 7e-9) & (t < 7.9e-9), 0.0, v)
    assert pump.low_pulse(t, v, 0.9, 1e-9) == pytest.approx(0.4e-9, abs=2e-12)
    assert pump.low_pulse(t, v, 0.9, 5e-9) == pytest.approx(0.9e-9, abs=2e-12)


def test_reset_pulse_that_never_ends_fails():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t > 8e-9, 0.0, 1.8)
    with pytest.raises(MeasureError):
        pump.low_pulse(t, v, 0.9, 1e-9)


# ----------------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------------

def _window_wave(lead, lag, period=5e-9, start=-0.7e-9, slide=20e-12, cycles=70):
    t = np.linspace(0, 3e-9 + period * (cycles + 1), 200001)
    v = np.zeros_like(t)
    for k in range(cycles):
        offset = start + k * slide
        if -lead < offset < lag:
            edge = 3e-9 + k * period
            v[(t > edge + 1e-9) & (t < edge + period)] = 1.8
    return t, v


def test_window_edges_known_answer():
    t, v = _window_wave(0.31e-9, 0.25e-9)
    lead, lag = pump.window_edges(t, v, 0.9, 3e-9, 5e-9, -0.7e-9, 20e-12, 70, delay=2.5e-9)
    assert lead == pytest.approx(0.31e-9, abs=11e-12)
    assert lag == pytest.approx(0.25e-9, abs=11e-12)


def test_window_edges_not_swapped():
    t, v = _window_wave(0.15e-9, 0.45e-9)
    lead, lag = pump.window_edges(t, v, 0.9, 3e-9, 5e-9, -0.7e-9, 20e-12, 70, delay=2.5e-9)
    assert lead < 0.2e-9 < 0.4e-9 < lag


def test_window_wider_than_sweep_fails():
    t, v = _window_wave(0.9e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        pump.window_edges(t, v, 0.9, 3e-9, 5e-9, -0.7e-9, 20e-12, 70, delay=2.5e-9)


def test_window_never_high_fails():
    t, v = _window_wave(-1.0, -1.0)
    with pytest.raises(MeasureError):
        pump.window_edges(t, v, 0.9, 3e-9, 5e-9, -0.7e-9, 20e-12, 70, delay=2.5e-9)


# ----------------------------------------------------------------------------
# Hold settling
# ----------------------------------------------------------------------------

def test_settling_of_an_exponential():
    # 0.85 V step with a 100 ns time constant reaches 5 mV after ln(170) tau
    t = np.linspace(0, 2e-6, 20001)
    start = 10e-9
    wave = np.where(t < start, 0.0, 0.85 * (1 - np.exp(-(t - start) / 100e-9)))
    expected = 100e-9 * np.log(0.85 / 5e-3)
    assert pump.settling(t, [wave], 0.85, 5e-3, start) == pytest.approx(expected, rel=1e-3)
    assert pump.tail_constant(t, wave, 0.85, 20e-3, 5e-3) == pytest.approx(100e-9, rel=1e-3)


def test_settling_takes_the_slowest_node():
    t = np.linspace(0, 2e-6, 20001)
    fast = 0.85 * (1 - np.exp(-t / 50e-9))
    slow = 0.85 * (1 - np.exp(-t / 150e-9))
    one = pump.settling(t, [fast, slow], 0.85, 5e-3, 0.0)
    other = pump.settling(t, [slow, fast], 0.85, 5e-3, 0.0)
    assert one == other == pytest.approx(150e-9 * np.log(170), rel=1e-3)


def test_unsettled_node_fails():
    t = np.linspace(0, 1e-6, 1001)
    wave = 0.85 * (1 - np.exp(-t / 500e-9))
    with pytest.raises(MeasureError):
        pump.settling(t, [wave], 0.85, 5e-3, 0.0)


# ----------------------------------------------------------------------------
# Filter values
# ----------------------------------------------------------------------------

PARTS_LOG = """
r1_ohm = 2.360000e+03
r3_ohm = 3.350000e+02
c1_pf = 2.120000e+02
c2_pf = 1.050000e+00
c3_pf = 5.200000e-01
c_cpo_pf = 6.000000e-01
"""


def test_parts_scaled_to_si():
    values = pump.parts(PARTS_LOG)
    assert values["r1"] == pytest.approx(2360.0)
    assert values["c1"] == pytest.approx(212e-12)
    assert values["c2"] == pytest.approx(1.05e-12)
    assert values["c_cpo"] == pytest.approx(0.6e-12)


def test_parts_missing_value_fails():
    with pytest.raises(MeasureError):
        pump.parts(PARTS_LOG.replace("c3_pf = 5.200000e-01\n", ""))


def test_parts_garbled_value_fails():
    with pytest.raises(MeasureError):
        pump.parts(PARTS_LOG.replace("2.120000e+02", "2.12e+0z"))


def test_parts_negative_value_fails():
    with pytest.raises(MeasureError):
        pump.parts(PARTS_LOG.replace("c_cpo_pf = 6.000000e-01", "c_cpo_pf = -6.000000e-01"))


# ----------------------------------------------------------------------------
# The benches that the functions reuse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, params", [
    ("pump_lock", {"vpoint": 0.45, "tref": 10e-9}),
    ("pump_lf", {"vstart": 0.0}),
    ("lockdet_window", {"tref": pump.WINDOW_PERIOD, "slide": pump.WINDOW_SLIDE,
                        "start": pump.WINDOW_START}),
])
def test_benches_define_the_parameters(bench, params):
    text = (pump.BENCHES / f"{bench}.sp").read_text()
    body = pump.circuit(text, params)
    assert ".control" not in body


def test_parts_analysis_prints_every_value():
    lines = "\n".join(pump._own_analysis("pump_parts"))
    for name in pump.PARTS:
        assert name in lines
    assert "num_threads" not in lines


# ----------------------------------------------------------------------------
# Pump capacitance in the loop gain
# ----------------------------------------------------------------------------

def test_pump_capacitance_adds_to_c2():
    from elementring import loopfilter
    from elementring.loopfilter import Filter
    bare = Filter(r1=2.36e3, c1=212e-12, c2=1.0e-12, r3=335.0, c3=0.5e-12)
    merged = Filter(r1=2.36e3, c1=212e-12, c2=1.4e-12, r3=335.0, c3=0.5e-12)
    _, with_pump = loopfilter.margin(bare, 2e-3, 129e6, 2.6e-12, c_cpo=0.4e-12)
    _, by_hand = loopfilter.margin(merged, 2e-3, 129e6, 2.6e-12)
    _, without = loopfilter.margin(bare, 2e-3, 129e6, 2.6e-12)
    assert with_pump == pytest.approx(by_hand, abs=1e-6)
    assert with_pump < without - 1


# ----------------------------------------------------------------------------
# transfer in lock
# ----------------------------------------------------------------------------

def test_every_skewed_cycle_is_followed_by_a_locked_one():
    edges, offsets, cycles = pump.transfer_schedule((-20e-12, 0.0, 20e-12), locked=3)
    assert list(offsets) == pytest.approx([0, 0, 0, -20e-12, 0, 0, 0, 20e-12, 0])
    assert cycles == [3, 5, 7]
    assert np.diff(edges) == pytest.approx([10e-9] * 8)


def test_without_trailing_the_run_ends_on_the_last_skew():
    edges, offsets, cycles = pump.transfer_schedule((-20e-12, 0.0, 20e-12), locked=3, trailing=False)
    assert list(offsets) == pytest.approx([0, 0, 0, -20e-12, 0, 0, 0, 20e-12])
    assert cycles == [3, 5, 7] and edges.size == 8
    # the cycles before it are those of the whole schedule
    whole, _, _ = pump.transfer_schedule((-20e-12, 0.0, 20e-12), locked=3)
    assert edges == pytest.approx(whole[:8])
    edges, offsets, cycles = pump.transfer_schedule((), locked=2, trailing=False)
    assert list(offsets) == [0.0, 0.0] and cycles == []


def test_sample_end_figures_need_no_dc_currents():
    table = [(-20e-12, -20e-15), (0.0, 10e-15), (20e-12, 40e-15)]
    sample = pumpbench.end_figures(0.62, table, [10e-15, 10e-15])
    assert sample["gain"] == pytest.approx(1.5e-3)
    assert sample["static_offset"] == pytest.approx(-10e-15 / 1.5e-3)
    assert "ratio" not in sample and "icp_up" not in sample
    corner = pumpbench.end_figures(0.62, table, [10e-15] * 3, 2.0e-3, 1.0e-3)
    assert corner["ratio"] == pytest.approx(1.0)
    assert corner["static_offset"] == sample["static_offset"]
    with pytest.raises(MeasureError, match="no zero skew"):
        pumpbench.end_figures(0.62, [(-20e-12, -20e-15), (10e-12, 25e-15), (20e-12, 40e-15)], [])
    with pytest.raises(MeasureError):
        pumpbench.end_figures(0.62, table[:2], [])


def test_cycle_charges_of_square_pulses():
    edges, offsets, cycles = pump.transfer_schedule((-100e-12, 100e-12), locked=1)
    t = np.linspace(0, edges[-1] + 8e-9, 400001)
    current = np.zeros_like(t)
    for edge, offset in zip(edges, offsets):
        # up (positive) current for the divider's lag
        inside = (t >= edge) & (t < edge + abs(offset))
        current[inside] = 2e-3 * np.sign(offset)
    cpo = np.full_like(t, 0.85)
    charges = pump.transfer_charges(t, current, cpo, edges, cycles, c_cpo=0.4e-12)
    assert charges == pytest.approx([-200e-15, 200e-15], rel=1e-3)


def test_cycle_charges_count_the_pump_capacitance():
    edges, _, cycles = pump.transfer_schedule((-300e-12,), locked=1)
    t = np.linspace(0, edges[-1] + 8e-9, 20001)
    # no probe current, cpo 0.1 V lower after the down pulse's edge
    cpo = np.where(t > edges[cycles[0]], 0.8, 0.9)
    charges = pump.transfer_charges(t, np.zeros_like(t), cpo, edges, cycles, c_cpo=0.4e-12)
    assert charges[0] == pytest.approx(-0.04e-12)


def test_small_gain_fits_within_its_span():
    skews = [-300e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 300e-12]
    charges = [1.5e-3 * s + 8e-15 for s in skews]
    charges[0] += 50e-15
    gain, intercept = pump.small_gain(skews, charges)
    assert gain == pytest.approx(1.5e-3)
    assert intercept == pytest.approx(8e-15)


@pytest.mark.parametrize("skews, charges", [
    ([0.0, 10e-12, 20e-12], [0.0, 1e-14, 2e-14]),
    ([-20e-12, 0.0, 20e-12], [1e-14, 0.0, -1e-14]),
])
def test_small_gain_refuses_a_one_sided_or_falling_sweep(skews, charges):
    with pytest.raises(MeasureError):
        pump.small_gain(skews, charges)


def test_grid_puts_corners_around_each_edge():
    text = pump.grid_source([3e-9, 13e-9], 20e-12, span=(-0.1e-9, 0.1e-9))
    values = text.split("pwl(")[1].split(")")[0].split()
    times = [float(v) for v in values[::2]]
    assert len(times) == 1 + 2 * 10
    assert times[1] == pytest.approx(2.9e-9) and times[-1] == pytest.approx(13.08e-9)
    assert np.all(np.diff(times) > 0)


# ----------------------------------------------------------------------------
# pump bench figures
# ----------------------------------------------------------------------------

def _end(vctrl, gain, offset, ratio=None):
    end = {"vctrl": vctrl, "gain": gain, "offset": offset, "static_offset": -offset / gain}
    if ratio is not None:
        end["ratio"] = ratio
    return end


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_lower_gain_and_the_larger_offsets(order):
    ends = [_end(0.62, 1.62e-3, -20e-15, 0.81), _end(1.06, 1.67e-3, 8e-15, 0.84)]
    judged = pumpbench.worst([ends[k] for k in order])
    assert judged["gain"] == 1.62e-3 and judged["ratio"] == 0.81
    assert judged["offset"] == -20e-15
    assert judged["static_offset"] == pytest.approx(20e-15 / 1.62e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_keeps_the_sign_of_the_larger_static_offset(order):
    ends = [_end(0.62, 1.7e-3, 5e-15), _end(1.06, 1.6e-3, -30e-15)]
    judged = pumpbench.worst([ends[k] for k in order], sample=True)
    assert judged["static_offset"] == pytest.approx(30e-15 / 1.6e-3)
    assert judged["gain"] == 1.6e-3 and "ratio" not in judged


def test_worst_refuses_a_missing_end_or_ratio():
    ends = [_end(0.62, 1.62e-3, -20e-15, 0.81), _end(1.06, 1.67e-3, 8e-15)]
    with pytest.raises(MeasureError, match="window ends"):
        pumpbench.worst(ends[:1])
    with pytest.raises(MeasureError, match="missing or not finite"):
        pumpbench.worst(ends)
    assert pumpbench.worst(ends, sample=True)["gain"] == 1.62e-3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_refuses_a_garbled_end(order):
    ends = [_end(0.62, float("nan"), -20e-15, 0.81), _end(1.06, 1.67e-3, 8e-15, 0.84)]
    with pytest.raises(MeasureError, match="0.62 V"):
        pumpbench.worst([ends[k] for k in order])


def test_bench_skews_all_feed_the_gain():
    for skews in (pumpbench.SKEWS, pumpbench.SAMPLE_SKEWS):
        assert 0.0 in skews and min(skews) < 0 < max(skews)
        assert all(abs(skew) <= pump.GAIN_SPAN for skew in skews)
        gain, intercept = pump.small_gain(skews, [1.6e-3 * s - 20e-15 for s in skews])
        assert gain == pytest.approx(1.6e-3) and intercept == pytest.approx(-20e-15)


def test_corner_run_ends_on_its_last_skew():
    edges, offsets, cycles = pump.transfer_schedule(pumpbench.SKEWS, trailing=False)
    assert edges.size == pump.TRANSFER_LOCKED + 2 * len(pumpbench.SKEWS) - 1
    assert offsets[-1] == pumpbench.SKEWS[-1] and cycles[-1] == edges.size - 1
