# ============================================================================
# test_model.py : known-answer tests of the loop model
# ============================================================================
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from elementring import loopfilter, model, modelbench, pump
from elementring.measure import MeasureError
from elementring.model import ModelError, Params, Plant

REF = 100e6
PERIOD = 1 / REF


def linear_bands(gain=128e6, spacing=30e6, base=2.2e9):
    """Sixteen straight tuning curves over 0.45 to 1.25 V."""
    return {band: [(0.45, base + band * spacing), (1.25, base + band * spacing + 0.8 * gain)]
            for band in range(16)}


def params(**changes):
    values = dict(tuning=linear_bands(), icp_up=1.6e-3, icp_dn=1.6e-3, q_net=0.0, t_reset=0.3e-9,
                  filter=dict(r1=2.95e3, c1=170e-12, c2=1.18e-12, r3=335.0, c3=0.5e-12),
                  c_vctrl=2e-12, c_cpo=0.5e-12, vmid=0.846, hold_tau=0.2e-6, window=50e-12,
                  t_start=10e-9, t_bias=1e-6, band_tuned=7, vctrl_tuned=0.85)
    values.update(changes)
    return Params("tt", **values)


def second_order(gain=500e6, icp=0.2e-3, natural=0.5e6, damping=0.7):
    """Ideal pump and series R1-C1, so the loop is the textbook second order."""
    wn = 2 * math.pi * natural
    c1 = icp * gain / (24 * wn ** 2)
    r1 = 2 * damping / (wn * c1)
    tuning = {band: [(0.0, 2.0e9 + band * 0.1e9), (1.8, 2.0e9 + band * 0.1e9 + 1.8 * gain)]
              for band in range(16)}
    p = params(tuning=tuning, icp_up=icp, icp_dn=icp, t_reset=1e-12, c_vctrl=1e-18, c_cpo=0.0,
               filter=dict(r1=r1, c1=c1, c2=c1 * 1e-4, r3=1.0, c3=1e-18), vctrl_tuned=None)
    return p, wn, damping


def textbook_error(t, wn, damping):
    """Divider-minus-reference error of a type-2 second-order loop after a unit reference step."""
    wd = wn * math.sqrt(1 - damping ** 2)
    return np.exp(-damping * wn * t) * (np.cos(wd * t) - damping / math.sqrt(1 - damping ** 2)
                                        * np.sin(wd * t))


def locked(p, band, error=0.0):
    plant = Plant(p)
    volts = model.Curve(p.tuning[band]).inverse(24 * REF)
    plant.set_state(volts, volts, volts, error, band=band)
    return plant


# ----------------------------------------------------------------------------
# loop response
# ----------------------------------------------------------------------------

def test_plant_step_follows_second_order_loop():
    p, wn, damping = second_order()
    band = 3
    plant = locked(p, band)
    for _ in range(5):
        plant.cycle(band, False, True, True)
    step = 5e-12
    plant.step_reference(step)
    errors = np.array([plant.cycle(band, False, True, True).phase_error for _ in range(300)])
    times = np.arange(300) * PERIOD
    expected = -step * textbook_error(times, wn, damping)
    assert errors[0] == pytest.approx(-step, rel=1e-6)
    assert np.max(np.abs(errors - expected)) < 0.05 * step
    # a factor of 2 in the pump moves the response well outside that
    doubled = -step * textbook_error(times, wn * math.sqrt(2), damping * math.sqrt(2))
    assert np.max(np.abs(errors - doubled)) > 0.15 * step


def test_linear_step_follows_second_order_loop():
    p, wn, damping = second_order()
    volts = model.Curve(p.tuning[3]).inverse(24 * REF)
    times = np.linspace(0, 3e-6, 301)
    response = model.step_response(p, volts, times, band=3)
    assert np.max(np.abs(response - textbook_error(times, wn, damping))) < 0.03


def test_margin_of_second_order_loop():
    # far below the C2 pole the margin is atan(2 zeta^2 ... ) of the textbook loop, less the delay
    p, wn, damping = second_order()
    volts = model.Curve(p.tuning[3]).inverse(24 * REF)
    crossing, margin = model.margins(p, volts, band=3)
    x = 2 * damping ** 2
    unity = wn * math.sqrt(x + math.sqrt(x ** 2 + 1))
    delay = math.degrees(unity * 0.5 * PERIOD)
    assert crossing == pytest.approx(unity / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(unity * 2 * damping / wn)) - delay, abs=0.05)


def test_margin_below_zero_stays_negative():
    # a large capacitance on cpo puts its pole far below the crossing
    p = params(c_cpo=200e-12, filter=dict(r1=20e3, c1=170e-12, c2=1e-12, r3=5e3, c3=20e-12))
    _, margin = model.margins(p, 0.85)
    assert margin < 0
    _, other = loopfilter.margin(model.loop_filter(p), *model.loop_values(p, 0.85))
    assert other == pytest.approx(margin, abs=0.1)


# ----------------------------------------------------------------------------
# filter
# ----------------------------------------------------------------------------

def test_filter_impedance_at_one_frequency():
    p = params(filter=dict(r1=1e3, c1=1e-9, c2=10e-12, r3=100.0, c3=8e-12), c_vctrl=2e-12,
               c_cpo=0.0)
    s = 2j * math.pi * 1e6
    # by hand: cpo sees C2, R1 + 1/sC1, and R3 + 1/s(C3 + Cvar); vctrl divides by R3
    z_zero = 1e3 + 1 / (s * 1e-9)
    z_out = 1 / (s * 10e-12)
    z_cpo = 1 / (s * 10e-12 + 1 / z_zero + 1 / (100.0 + z_out))
    expected = z_cpo * z_out / (100.0 + z_out)

    a, b = model.state_matrix(p)
    exact = np.linalg.solve(s * np.eye(3) - a, b)[2]
    assert exact == pytest.approx(expected, rel=1e-9)
    numerator, denominator = model.open_loop_polynomials(p, 0.85, band=7, delay=False)
    icp, kvco, _ = model.loop_values(p, 0.85, band=7)
    gain = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert gain == pytest.approx(icp * kvco * expected / (s * 24), rel=1e-9)
    assert gain == pytest.approx(loopfilter.open_loop(1e6, model.loop_filter(p), icp, kvco, 2e-12,
                                                      ref_hz=1e30), rel=1e-9)


def test_filter_step_is_the_matrix_exponential():
    from scipy.linalg import expm
    p = params()
    a, b = model.state_matrix(p)
    network = model.Filter(p)
    x = np.array([1.1, 0.7, 0.9])
    for current, hold, dt in ((2e-3, False, 37e-12), (-1.6e-3, False, 3e-9), (0.0, True, 40e-9)):
        rate = 1 / p.hold_tau if hold else 0.0
        m = np.zeros((5, 5))
        m[:3, :3] = a - rate * np.eye(3)
        m[:3, 4] = b * current + rate * p.vmid
        m[3, 2] = 1.0
        expected = expm(m * dt) @ np.append(x, [0.0, 1.0])
        end, area = network.step(x, current, dt, rate, p.vmid)
        assert end == pytest.approx(expected[:3], rel=1e-9, abs=1e-12)
        assert area == pytest.approx(expected[3], rel=1e-9)


def test_hold_settles_with_its_time_constant():
    p = params(t_bias=0.0, hold_tau=0.1e-6)
    plant = Plant(p)
    trace = [plant.cycle(7, True, False, False).vctrl for _ in range(30)]
    # one time constant after power-up the nodes reach 1 - 1/e of vmid
    assert trace[9] == pytest.approx(p.vmid * (1 - math.exp(-1)), rel=0.01)
    assert plant.c1 == pytest.approx(plant.vctrl, rel=0.02)


def test_hold_waits_for_the_bias():
    plant = Plant(params(t_bias=0.5e-6))
    for _ in range(40):
        out = plant.cycle(7, True, False, False)
    assert out.vctrl == 0.0


def test_bias_counts_from_bias_en_and_its_delay():
    p = params(t_bias=0.0, hold_tau=0.1e-6)
    # bias_en low for 20 cycles, then a bias 0.1 us late: the hold starts at 0.3 us
    plant = Plant(p, bias_delay=0.1e-6)
    trace = [plant.cycle(7, True, False, False, bias_en=k >= 20).vctrl for k in range(50)]
    assert trace[29] == 0.0
    assert trace[39] == pytest.approx(p.vmid * (1 - math.exp(-1)), rel=0.01)
    on_time = Plant(p)
    trace = [on_time.cycle(7, True, False, False, bias_en=k >= 20).vctrl for k in range(50)]
    assert trace[29] == pytest.approx(p.vmid * (1 - math.exp(-1)), rel=0.01)


def test_bias_off_stops_the_ring():
    plant = Plant(params(t_bias=0.0, t_start=0.0))
    for _ in range(5):
        out = plant.cycle(7, True, False, True)
    assert out.div_edges
    out = plant.cycle(7, True, False, True, bias_en=False)
    out = plant.cycle(7, True, False, True, bias_en=False)
    assert not out.div_edges


def test_plant_option_refused():
    with pytest.raises(ModelError):
        Plant(params(), bias_delay=-1e-9)
    with pytest.raises(ModelError):
        Plant(params(), release_delay=PERIOD)
    with pytest.raises(ModelError):
        Plant(params(), count_slips={7: 2})
    with pytest.raises(ModelError):
        Plant(params(), reverse_at=float("nan"))


# ----------------------------------------------------------------------------
# detector and pump
# ----------------------------------------------------------------------------

def flat(p):
    # an oscillator with almost no gain keeps the edges where they were set
    return params(tuning={band: [(0.0, 2.4e9 - 1.0), (1.8, 2.4e9 + 1.0)] for band in range(16)},
                  icp_up=p[0], icp_dn=p[1], q_net=p[2], vctrl_tuned=None)


def test_detector_charge_divider_late():
    p = flat((1.0e-3, 1.5e-3, 7e-15))
    plant = locked(p, 5, error=100e-12)
    plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(1.0e-3 * 100e-12 + 7e-15, rel=1e-4)


def test_detector_charge_divider_early():
    p = flat((1.0e-3, 1.5e-3, 7e-15))
    plant = locked(p, 5)
    plant.step_reference(200e-12)
    out = plant.cycle(5, False, True, True)
    assert out.phase_error == pytest.approx(-200e-12, rel=1e-6)
    assert plant.charge == pytest.approx(-1.5e-3 * 200e-12 + 7e-15, rel=1e-4)


def test_detector_reset_pulse_carries_net_charge():
    plant = locked(flat((1.0e-3, 1.0e-3, -4e-15)), 5)
    for _ in range(3):
        plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(3 * -4e-15, rel=1e-6)


def test_released_detector_misses_the_releasing_edge():
    # divider 3 ns early: the first pulse after release must be down, not 7 ns of up
    plant = locked(flat((1.0e-3, 1.5e-3, 0.0)), 5, error=-3e-9)
    plant.cycle(5, False, False, True)
    plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(-1.5e-3 * 3e-9, rel=1e-4)


def test_detector_released_halfway_sees_the_error():
    # Released on the reference edge, a divider 3 ns late gives 7 ns of down
    # in every cycle. Released halfway, the first pulse is the 3 ns of up.
    for delay, charges in ((0.0, (-1.5e-3 * 7e-9, -1.5e-3 * 7e-9)), (0.5 * PERIOD, (0.0, 1.0e-3 * 3e-9))):
        p = flat((1.0e-3, 1.5e-3, 0.0))
        plant = Plant(p, release_delay=delay)
        volts = model.Curve(p.tuning[5]).inverse(24 * REF)
        plant.set_state(volts, volts, volts, 3e-9, band=5)
        plant.cycle(5, False, False, True)
        seen = []
        for _ in range(2):
            plant.charge = 0.0
            plant.cycle(5, False, True, True)
            seen.append(plant.charge)
        assert seen == pytest.approx(charges, rel=1e-3, abs=1e-16), delay


def test_vctrl_at_matches_the_exact_step():
    p = params()
    network = model.Filter(p)
    x = np.array([1.2, 0.8, 0.9])
    times = np.array([0.1e-9, 1e-9, 3e-9, 9e-9])
    for current, rate in ((1.6e-3, 0.0), (-1.0e-3, 1 / p.hold_tau)):
        at = network.vctrl_at(x, current, times, rate, p.vmid)
        expected = [network.step(x, current, t, rate, p.vmid)[0][2] for t in times]
        assert at == pytest.approx(expected, rel=1e-9)


def test_vctrl_extremes_inside_the_cycle():
    # a 0.3 ns up pulse after each reference edge lifts vctrl through a peak
    # between the edges, which the values at the edges miss
    p = flat((1.0e-3, 1.0e-3, 0.0))
    plant = locked(p, 5, error=0.3e-9)
    edges, highs = [plant.vctrl], []
    for _ in range(3):
        out = plant.cycle(5, False, True, True)
        edges.append(out.vctrl)
        highs.append(out.vctrl_high)
        assert out.vctrl_low <= min(edges[-2:]) + 1e-12 and out.vctrl_high >= max(edges[-2:]) - 1e-12
    assert max(highs) > max(edges) + 0.03
    # with the pump off only the edges count
    out = plant.cycle(5, False, False, True)
    assert (out.vctrl_low, out.vctrl_high) == (min(edges[-1], out.vctrl), max(edges[-1], out.vctrl))


def test_no_charge_when_pump_is_off_or_dead():
    plant = locked(flat((1.0e-3, 1.0e-3, 0.0)), 5, error=100e-12)
    plant.cycle(5, False, False, True)
    plant.pump_dead = True
    plant.step_reference(300e-12)
    plant.cycle(5, False, True, True)
    assert plant.charge == 0.0


def test_pump_current_follows_its_compliance():
    # up falls to nothing at 1.5 V, so a long up pulse leaves cpo there
    iv = [(0.0, 0.0, 0.0), (0.3, 1.0, 1.0), (1.3, 1.0, 1.0), (1.5, 0.0, 1.0), (1.8, 0.0, 1.0)]
    p = params(pump_iv=[(v, 1.6e-3 * up, 1.6e-3 * down) for v, up, down in iv])
    plant = locked(p, 7)
    plant.step_reference(-4e-9)
    plant.cycle(7, False, True, True)
    assert 1.3 < plant.cpo < 1.5
    free = locked(params(), 7)
    free.step_reference(-4e-9)
    free.cycle(7, False, True, True)
    assert free.cpo > 1.6


# lone-pulse charge, down short of its DC value, up at it
PULSES = [(0.3e-9, 0.45e-12, 0.40e-12), (0.6e-9, 0.90e-12, 0.70e-12), (0.9e-9, 1.35e-12, 0.95e-12)]


@pytest.mark.parametrize("width, expected", [
    (0.3e-9, 0.40e-12), (0.6e-9, 0.70e-12), (0.75e-9, 0.825e-12), (0.15e-9, 0.20e-12)])
def test_lone_down_pulse_delivers_its_measured_charge(width, expected):
    p = flat((1.5e-3, 1.5e-3, 7e-15))
    p.pump_pulse = PULSES
    p.check()
    plant = locked(Params.from_json(p.to_json()), 5)
    plant.step_reference(width)
    plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(-expected + 7e-15, rel=1e-6)


def test_lone_up_pulse_delivers_its_measured_charge():
    p = flat((1.5e-3, 1.5e-3, 0.0))
    p.pump_pulse = PULSES
    plant = locked(Params.from_json(p.to_json()), 5, error=0.45e-9)
    plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(0.675e-12, rel=1e-6)


def test_pulse_beyond_the_table_goes_on_at_the_dc_current():
    p = flat((1.5e-3, 1.6e-3, 0.0))
    p.pump_pulse = PULSES
    plant = locked(Params.from_json(p.to_json()), 5)
    plant.step_reference(2e-9)
    plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(-(0.95e-12 + 1.6e-3 * 1.1e-9), rel=1e-6)


def test_pulse_table_set_by_state_counts_from_the_divider_edge():
    # reference 0.4 ns after the state, divider 0.2 ns before it
    p = flat((1.5e-3, 1.5e-3, 0.0))
    p.pump_pulse = PULSES
    plant = Plant(Params.from_json(p.to_json()))
    plant.step_reference(0.4e-9)
    volts = model.Curve(p.tuning[5]).inverse(24 * REF)
    plant.set_state(volts, volts, volts, -0.6e-9, band=5)
    plant.cycle(5, False, True, True)
    assert plant.charge == pytest.approx(-(0.70e-12 - 0.40e-12 * 0.2 / 0.3), rel=1e-6)


@pytest.mark.parametrize("table", [
    [(0.6e-9, 1e-12, 1e-12), (0.3e-9, 1e-12, 1e-12)],
    [(0.0, 0.0, 0.0), (0.3e-9, 1e-12, 1e-12)],
    [(0.3e-9, -1e-13, 1e-12)],
    [(0.3e-9, 1e-12)],
])
def test_bad_pulse_table_fails(table):
    with pytest.raises(ModelError):
        params(pump_pulse=table)


def test_lone_pulses_from_a_transfer_table():
    # locked cycles carry 5 fC; a lag w carries 1.2 mA w more (up), a lead 1.0 mA w less (down)
    skews = modelbench.PULSE_SKEWS
    table = [(s, 5e-15 + (1.2e-3 if s > 0 else 1.0e-3) * s) for s in skews]
    rows = modelbench.lone_pulses(table)
    assert [row[0] for row in rows] == pytest.approx([10e-12, 20e-12, 100e-12, 300e-12, 600e-12, 900e-12])
    assert [row[1] for row in rows] == pytest.approx([1.2e-3 * row[0] for row in rows])
    assert [row[2] for row in rows] == pytest.approx([1.0e-3 * row[0] for row in rows])


def test_lone_pulses_need_one_zero_skew():
    with pytest.raises(MeasureError):
        modelbench.lone_pulses([(-20e-12, -1e-14), (20e-12, 1e-14)])


def test_pulse_table_refuses_charge_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        modelbench.pulse_table([(-0.3e-9, 0.2e-12), (0.3e-9, 0.3e-12)])
    with pytest.raises(MeasureError):
        modelbench.pulse_table([(-0.3e-9, -0.2e-12)])


# ----------------------------------------------------------------------------
# oscillator, divider and detectors of mode and lock
# ----------------------------------------------------------------------------

def test_divider_counts_24_cycles():
    tuning = {band: [(0.0, 2.5e9), (1.8, 2.5e9 + 1e-3)] for band in range(16)}
    plant = Plant(params(tuning=tuning, t_bias=0.0, t_start=0.0, vctrl_tuned=None))
    edges = []
    for k in range(40):
        out = plant.cycle(2, False, False, True)
        edges += [k * PERIOD + e for e in out.div_edges]
        assert all(0 <= e < PERIOD for e in out.div_edges)
    # the divider starts at phase zero, so its first edge is a full 24 cycles in
    assert len(edges) == 41
    assert edges[0] == pytest.approx(24 / 2.5e9, rel=1e-9)
    assert np.diff(edges) == pytest.approx(24 / 2.5e9, rel=1e-9)


def test_ring_starts_after_bias_and_start_time():
    plant = Plant(params(t_bias=50e-9, t_start=25e-9))
    first = None
    for k in range(20):
        out = plant.cycle(7, False, False, k >= 2)
        if out.div_edges and first is None:
            first = k * PERIOD + out.div_edges[0]
    # osc_en at 20 ns waits for the bias at 50 ns, then 25 ns to full amplitude
    assert 75e-9 <= first < 75e-9 + 24 / 2.2e9 * 1.01


def test_reversal_at_a_time_and_on_demand():
    p = params(t_bias=0.0, t_start=0.0, reversed_ratio=0.913)
    plant = Plant(p, reverse_at=30 * PERIOD)
    outs = [plant.cycle(7, True, False, True) for _ in range(40)]
    assert not any(out.rev for out in outs[:30]) and all(out.rev for out in outs[30:])
    assert plant.frequency(7) == pytest.approx(0.913 * model.Curve(p.tuning[7])(plant.vctrl))
    plant = Plant(p)
    plant.cycle(7, True, False, True)
    plant.reverse()
    assert plant.cycle(7, True, False, True).rev


def test_count_slip_moves_one_count_each_way():
    tuning = {band: [(0.0, 2.4e9), (1.8, 2.4e9 + 1e-3)] for band in range(16)}
    p = params(tuning=tuning, t_bias=0.0, t_start=0.0, vctrl_tuned=None)
    counts = {}
    for slip in (-1, 0, 1):
        plant = Plant(p, count_slips={5: slip} if slip else None)
        edges = [len(plant.cycle(5, True, False, True).div_edges) for _ in range(100)]
        counts[slip] = sum(edges[model.SLIP_CYCLE - 5:model.SLIP_CYCLE + 50])
        assert all(0 <= e < PERIOD for out in [plant.cycle(5, True, False, True)] for e in out.div_edges)
    assert counts[-1] == counts[0] - 1 and counts[1] == counts[0] + 1
    # another band and the closed loop are left alone
    plant = Plant(p, count_slips={6: 1})
    assert sum(len(plant.cycle(5, True, False, True).div_edges) for _ in range(100)) == 100


def test_reversed_start_then_restart_from_rest():
    p = params(t_bias=0.0, t_start=10e-9, reversed_ratio=0.913)
    plant = Plant(p, reversed_starts=1)
    for _ in range(10):
        out = plant.cycle(7, True, False, True)
    assert out.rev
    assert plant.frequency(7) == pytest.approx(0.913 * model.Curve(p.tuning[7])(plant.vctrl))

    # 10 ns off is too short to reach rest, so the mode stays
    plant.cycle(7, True, False, False)
    for _ in range(5):
        out = plant.cycle(7, True, False, True)
    assert out.rev

    # 20 ns off starts again from rest, now in the wanted mode
    plant.cycle(7, True, False, False)
    plant.cycle(7, True, False, False)
    for _ in range(5):
        out = plant.cycle(7, True, False, True)
    assert not out.rev
    assert plant.starts == 2


def test_dead_divider_gives_no_edges_and_no_window():
    plant = Plant(params(t_bias=0.0, t_start=0.0), div_dead=True)
    for _ in range(5):
        out = plant.cycle(7, False, True, True)
    assert out.div_edges == [] and math.isnan(out.phase_error) and not out.inwin


def test_lock_window_in_both_directions():
    p = flat((1.0e-3, 1.0e-3, 0.0))
    assert locked(p, 5, error=40e-12).cycle(5, False, False, True).inwin
    assert not locked(p, 5, error=60e-12).cycle(5, False, False, True).inwin
    plant = locked(p, 5)
    plant.step_reference(60e-12)
    assert not plant.cycle(5, False, False, True).inwin


def test_band_offset_moves_every_band():
    p = params()
    plant = Plant(p, band_offset_hz=-50e6)
    assert plant.frequency(7, 0.85) == pytest.approx(model.Curve(p.tuning[7])(0.85) - 50e6)


def test_landing_window_from_band_step():
    # 30 MHz between bands at 128 MHz/V is a step of 0.234 V; one count of the
    # final 256-cycle gate is 9.375 MHz, 0.0732 V
    low, high, step = model.landing_window(params(vctrl_tuned=None), 6)
    assert step == pytest.approx(30 / 128, rel=1e-6)
    count = 2.4e9 / 256 / 128e6
    assert (low, high) == pytest.approx((0.846 - step / 2 - count, 0.846 + step / 2 + count), rel=1e-3)


def test_final_gate_is_the_logic_own():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "band_search.sv").read_text()
    gates = re.search(r"assign count_gate = .*\? 9'd(\d+) : 9'd(\d+);", text)
    assert gates, "band_search.sv no longer sets count_gate in one line"
    assert int(gates.group(2)) == model.FINAL_GATE


def test_acquisition_limit_is_the_logic_own():
    rtl = Path(__file__).resolve().parent.parent / "rtl"
    limit = re.search(r"parameter int ACQ_LIMIT\s*=\s*(\d+)", (rtl / "lock_detect.sv").read_text())
    assert limit, "lock_detect.sv no longer has an ACQ_LIMIT parameter"
    assert int(limit.group(1)) == model.ACQUISITION_LIMIT
    # pll_ctrl takes lock_detect's own value
    assert "ACQ_LIMIT" not in (rtl / "pll_ctrl.sv").read_text()


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

def test_params_json_round_trip():
    p = params(pump_points=[(0.6, 1.6e-3, 1.59e-3), (1.1, 1.58e-3, 1.61e-3)],
               c_vctrl_points=[(0.6, 2.5e-12), (1.1, 1.4e-12)], measured_bands=[6, 7, 8])
    again = Params.from_json(p.to_json())
    assert again == p
    assert set(again.tuning) == set(range(16))


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"icp_up"', '"icp_upp"'),
    lambda text: text.replace('"window": 5e-11', '"window": "fast"'),
    lambda text: text.replace('"hold_tau": 2e-07,', ''),
    lambda text: text.replace('"r3": 335.0', '"r4": 335.0'),
    lambda text: text.replace('"7": [', '"seven": ['),
    lambda text: text.replace('"vmid": 0.846', '"vmid": NaN'),
    lambda text: text.replace('"band_tuned": 7', '"band_tuned": "seven"'),
    lambda text: text.replace('"measured_bands": []', '"measured_bands": ["six"]'),
])
def test_garbled_params_fail(garble):
    text = params().to_json()
    broken = garble(text)
    assert broken != text
    with pytest.raises(ModelError):
        Params.from_json(broken)


def test_falling_tuning_fails():
    tuning = linear_bands()
    tuning[4] = [(0.45, 2.4e9), (1.25, 2.3e9)]
    with pytest.raises(ModelError):
        params(tuning=tuning)


def test_bad_controls_fail():
    plant = Plant(params())
    with pytest.raises(ModelError):
        plant.cycle(16, False, False, False)
    with pytest.raises(ModelError):
        plant.step_reference(6e-9)
    with pytest.raises(ModelError):
        plant.set_state(0.8, 0.8, float("nan"), 0.0, band=7)


# ----------------------------------------------------------------------------
# model bench measurements
# ----------------------------------------------------------------------------

def lc_frequency(band, v):
    # 6 nH on a fixed part, a 15 fF bank step and 80 fF/V of varactor, 2.4 GHz at band 7
    return 1 / (2 * math.pi * math.sqrt(6e-9 * (681e-15 + 15e-15 * (15 - band) - 80e-15 * v)))


def test_band_table_from_single_points():
    curve = [(v, lc_frequency(7, v)) for v in (0.45, 0.85, 1.25)]
    others = {6: (0.85, lc_frequency(6, 0.85)), 8: (0.45, lc_frequency(8, 0.45)),
              10: (1.25, lc_frequency(10, 1.25))}
    table = modelbench.band_table(7, curve, others)
    assert sorted(table) == list(range(16))
    for band in (0, 6, 8, 9, 10, 15):
        for v, f in table[band]:
            assert f == pytest.approx(lc_frequency(band, v), rel=1e-9)


def test_band_table_refuses_falling_code():
    curve = [(v, lc_frequency(7, v)) for v in (0.45, 0.85, 1.25)]
    with pytest.raises(MeasureError):
        modelbench.band_table(7, curve, {6: (0.85, lc_frequency(8, 0.85))})
    with pytest.raises(MeasureError):
        modelbench.band_table(7, curve, {8: (0.85, lc_frequency(9, 0.85)),
                                         9: (0.85, lc_frequency(8, 0.85))})
    with pytest.raises(MeasureError):
        modelbench.band_table(7, curve, {})


def test_search_band_picks_the_nearest_at_vmid():
    table = {band: [(0.45, 2.30e9 + band * 20e6), (1.25, 2.40e9 + band * 20e6)] for band in range(16)}
    # at 0.85 V band k gives 2.35 GHz + 20 MHz k, so band 2 (2.39) beats band 3 (2.41)
    assert modelbench.search_band(table, 0.85) == 2
    assert modelbench.search_band(table, 0.85, target=2.4099e9) == 3


def test_probe_bands_takes_the_pair_around_the_target():
    # at 0.846 V band k gives 2.2707 GHz + 30 MHz k: band 4 2.3707, band 5 2.4007
    table = linear_bands()
    assert modelbench.probe_bands(table, {}, 0.846) == [4, 5]
    assert modelbench.probe_bands(table, {}, 0.846, target=2.402e9) == [5, 6]
    assert modelbench.probe_bands(table, {}, 0.846, target=2.2e9) == [0]
    assert modelbench.probe_bands(table, {}, 0.846, target=2.8e9) == [15]


def test_probe_bands_skips_a_band_measured_near_vmid():
    table = linear_bands()
    near = {4: [(0.45, 2.32e9), (0.86, 2.37e9)], 5: [(0.80, 2.39e9)]}
    assert modelbench.probe_bands(table, near, 0.846) == [5]
    near = {5: [(0.83, 2.40e9)], 4: [(0.80, 2.37e9)]}
    assert modelbench.probe_bands(table, near, 0.846) == [4]
    assert modelbench.probe_bands(table, near, 0.846, reach=0.05) == []


@pytest.mark.parametrize("table, vmid", [({}, 0.846), (linear_bands(), float("nan")),
                                         ({3: [(0.45, float("nan")), (1.25, 2.4e9)]}, 0.846)])
def test_probe_bands_refuses_garbled_input(table, vmid):
    with pytest.raises(MeasureError):
        modelbench.probe_bands(table, {}, vmid)


def square(t, edges, high=1.8):
    v = np.zeros_like(t)
    for rise in edges:
        v[(t >= rise) & (t < rise + 0.2e-9)] = high
    return v


def test_start_time_of_a_clock():
    t = np.arange(0, 40e-9, 1e-12)
    # two slow periods, then 0.42 ns from 11 ns on
    edges = [9e-9, 10e-9] + list(11e-9 + 0.42e-9 * np.arange(60))
    start, frequency = modelbench.start_time(t, square(t, edges), 0.9, 0.2e-9)
    assert start == pytest.approx(11e-9 - 0.2e-9, abs=2e-12)
    assert frequency == pytest.approx(1 / 0.42e-9, rel=1e-3)


def test_start_time_needs_a_steady_clock():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(MeasureError):
        modelbench.start_time(t, square(t, [10e-9, 11e-9, 12e-9]), 0.9, 0.2e-9)
    with pytest.raises(MeasureError):
        modelbench.start_time(t, np.zeros_like(t), 0.9, 0.2e-9)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 3e-6, 30001)
    value = np.where(t < 20e-9, 0, 1e-4 * (1 - np.exp(-(t - 20e-9) / 100e-9)))
    settle, final = modelbench.settling_time(t, value, 20e-9, 0.01)
    assert settle == pytest.approx(100e-9 * math.log(100), rel=1e-3)
    assert final == pytest.approx(1e-4, rel=1e-6)
    with pytest.raises(MeasureError):
        modelbench.settling_time(t, np.where(t < 20e-9, 0, t), 20e-9, 0.01)


def test_hold_constant_takes_the_slower():
    # a slewing buffer reaches 5 mV later than 100 ns would
    assert modelbench.hold_constant(dict(tau=100e-9, t_5mv=1e-6, vmid=0.85)) == \
        pytest.approx(1e-6 / math.log(0.85 / 5e-3))
    assert modelbench.hold_constant(dict(tau=300e-9, t_5mv=1e-6, vmid=0.85)) == 300e-9
    with pytest.raises(MeasureError):
        modelbench.hold_constant(dict(tau=-1.0, t_5mv=1e-6, vmid=0.85))


def test_merge_points_keeps_the_tuned_point():
    merged = modelbench.merge_points([(0.85, 2.40e9), (0.45, 2.35e9), (0.8704, 2.402e9), (1.25, 2.45e9)],
                                     (0.8704, 2.402e9))
    assert merged == [(0.45, 2.35e9), (0.8704, 2.402e9), (1.25, 2.45e9)]


# ----------------------------------------------------------------------------
# model bench with stand-in blocks
# ----------------------------------------------------------------------------

class StandIn:
    """Block measurements with fixed answers, in place of the transistor runs."""

    def __init__(self, lock_time=12.5e-6, fail=None):
        self.lock_time = lock_time
        self.fail = fail

    # vco
    def tune(self, setting, workers, target, tolerance):
        curve = [(v, lc_frequency(7, v)) for v in (0.45, 0.85, 1.25)]
        volts = model.Curve(curve).inverse(target)
        return 7, volts, target, {7: curve}

    def point(self, args):
        _, band, v, _ = args
        return lc_frequency(band, v)

    VCTRL_ENDS = (0.45, 1.25)

    def sweep(self, setting, points, workers, tag, grade):
        return {(band, v): {"frequency": lc_frequency(band, v)} for band, v in points}

    # pump
    def filter_values(self, setting):
        return dict(r1=2.36e3, c1=212e-12, c2=1.0e-12, r3=335.0, c3=0.5e-12, c_cpo=0.6e-12)

    def hold(self, setting):
        return dict(tau=150e-9, t_5mv=900e-9, vmid=0.846)

    def window(self, setting):
        return 60e-12

    def currents(self, setting, vctrl):
        return 2.0e-3 - 0.02e-3 * vctrl, 2.0e-3

    def reset_pulse(self, wave, vdd):
        return 0.3e-9

    @staticmethod
    def gain(vctrl):
        return 1.0e-3 + 0.6e-3 * vctrl

    def transfer(self, setting, vctrl, c_vctrl, c_cpo, skews, name, trailing=True):
        table = [(s, 5e-15 + self.gain(vctrl) * s) for s in skews]
        return table, [5e-15] * (len(skews) - (not trailing)), None

    def small_gain(self, skews, charges):
        return pump.small_gain(skews, charges)

    # logicbench
    def cold_start(self, params, folder):
        if self.fail == "cold_start":
            raise RuntimeError("cocotb stopped")
        Params.from_json(params.to_json())
        if self.fail == "range":
            return {"lock_time_us": self.lock_time * 1e6, "band": params.band_tuned}
        result = {"lock_time_us": self.lock_time * 1e6, "band": params.band_tuned, "closing_vctrl_min_v": 0.62,
                  "closing_vctrl_max_v": 1.04, "align_cycles": 24, "closed_late": 0,
                  "acquisition_cycles": 80}
        if self.fail == "acquisition":
            del result["acquisition_cycles"]
        return result

    # noise
    def estimate(self, setting, band, vctrl, loop):
        return {"jitter_rms_ps": 0.8, "pn_1mhz_dbc": -108.0,
                "jitter_by_source_ps": {"pump": 0.3, "oscillator pair": 0.7},
                "pn_1mhz_by_source_dbc": {"pump": -120.0, "oscillator pair": -108.5}}

    def plot(self, result, corner, path):
        path.write_text("plot")


def run_bench(tmp_path, monkeypatch, capsys, stand_in):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_COIL_Q", "11")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(modelbench, "_module", lambda name: stand_in)
    monkeypatch.setattr(modelbench, "varactor_load", lambda setting, band, v: 2.6e-12 - 1e-12 * v)
    monkeypatch.setattr(modelbench, "ring_start", lambda setting, band, v: (13e-9, 2.4e9, None))
    monkeypatch.setattr(modelbench, "bias_time", lambda setting: (150e-9, None))
    monkeypatch.setattr(modelbench, "plot_blocks", lambda params, waves, corner, path: None)
    monkeypatch.setattr(modelbench, "pump_compliance", lambda setting: [
        (v, 2e-3 * min(1.0, (1.8 - v) / 0.4) - 2e-5 * v, 2e-3 * min(1.0, v / 0.3))
        for v in np.arange(0, 1.81, 0.02)])
    code = modelbench.main([])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures.setdefault(name.strip(), []).append(float(value))
    return code, out, figures


def test_bench_judges_the_kept_band_over_its_window(tmp_path, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, monkeypatch, capsys, StandIn())
    assert code == 0, out
    assert figures["lock_time_us"] == [12.5]
    assert figures["closing_vctrl_min_v"] == [0.62]
    assert figures["closing_vctrl_max_v"] == [1.04]
    assert figures["acquisition_cycles"] == [80]
    assert figures["acquisition_margin"] == [model.ACQUISITION_LIMIT / 80]
    assert figures["jitter_rms_ps"] == [0.8]
    assert "cpu_s" in figures

    params = Params.from_json((tmp_path / "params.json").read_text())
    low, high, _ = model.landing_window(params, 7)
    # the kept band's curve lies on a grid no coarser than 0.05 V over the window
    volts = [v for v, _ in params.tuning[7]]
    assert volts[0] < low and volts[-1] > high
    assert max(b - a for a, b in zip(volts, volts[1:])) <= modelbench.GRID_SPACING + 1e-9
    judged = sorted({low, high, params.vctrl_tuned} | {v for v in volts if low < v < high})
    assert len(judged) >= 6
    expected = [model.margins(params, v) for v in judged]
    assert figures["bandwidth_mhz"] == pytest.approx([e[0] / 1e6 for e in expected], rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx([e[1] for e in expected], abs=1e-3)
    # the bandwidth takes the pump's gain in lock, never its DC current
    for v, up, down in params.pump_points:
        assert up == down == pytest.approx(StandIn.gain(v), rel=1e-9)
    assert (tmp_path / "phase_noise.png").exists()


def test_bench_fails_without_cold_start(tmp_path, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, monkeypatch, capsys, StandIn(fail="cold_start"))
    assert code != 0
    assert "lock_time_us" not in figures
    # the first cold start, which finds the kept band, stops the bench
    assert "cocotb stopped" in out


def test_bench_fails_without_closing_range(tmp_path, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, monkeypatch, capsys, StandIn(fail="range"))
    assert code != 0
    assert "closing_vctrl_min_v" not in figures
    assert "vctrl range" in out


def test_bench_fails_without_acquisition_time(tmp_path, monkeypatch, capsys):
    code, out, figures = run_bench(tmp_path, monkeypatch, capsys, StandIn(fail="acquisition"))
    assert code != 0
    assert "acquisition_margin" not in figures
    assert "acquisition time" in out


def test_closing_rows_hold_the_oscillator_range():
    import tomllib
    from elementring import vco
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "pll.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    low, high = rows["closing_vctrl_min"], rows["closing_vctrl_max"]
    assert low["figure"] == "model.closing_vctrl_min_v" and "max" not in low
    assert high["figure"] == "model.closing_vctrl_max_v" and "min" not in high
    assert (low["min"], high["max"]) == vco.VCTRL_ENDS


def test_pump_range_in_both_directions():
    table = [(v, 2e-3 * min(1.0, (1.8 - v) / 0.4), 2e-3 * min(1.0, v / 0.3))
             for v in np.arange(0, 1.81, 0.02)]
    spans = modelbench.pump_range(table, 0.85, tolerance=0.04)
    assert spans["up"] == pytest.approx((0.0, 1.40))
    assert spans["down"] == pytest.approx((0.30, 1.8))


class RecordingPump:
    """Transfer runs with a known gain; records what pump_in_lock asks for."""

    def __init__(self):
        self.transfers = []
        self.currents_at = []

    def transfer(self, setting, vctrl, c_vctrl, c_cpo, skews, name, trailing=True):
        self.transfers.append((vctrl, tuple(skews), trailing))
        return [(s, -6e-15 + 1.7e-3 * s) for s in skews], [], None

    def small_gain(self, skews, charges):
        return pump.small_gain(skews, charges)

    def reset_pulse(self, wave, vdd):
        return 0.6e-9

    def currents(self, setting, vctrl):
        self.currents_at.append(vctrl)
        return 1.99e-3, 1.98e-3


def test_pump_in_lock_runs_no_cycle_after_its_skews_and_reuses_given_currents():
    fake = RecordingPump()
    setting = {"vdd": 1.8}
    points = [0.68, 0.88, 1.01]
    loads = dict.fromkeys(points, 2.3e-12)
    gains, lock, pulses = modelbench.pump_in_lock(setting, fake, points, 0.88, loads, 0.23e-12)
    assert [run[2] for run in fake.transfers] == [False] * 3
    assert fake.transfers[1][1] == modelbench.PULSE_SKEWS
    assert fake.transfers[0][1] == modelbench.GAIN_SKEWS
    assert fake.currents_at == [0.88]
    assert gains[0.68] == pytest.approx(1.7e-3) and lock["q_net"] == pytest.approx(-6e-15)
    assert lock["icp_up"] == 1.99e-3 and pulses[0][0] == pytest.approx(10e-12)

    # a bench that has the DC currents at the tuned point passes them on
    fake = RecordingPump()
    _, lock, _ = modelbench.pump_in_lock(setting, fake, [0.88], 0.88, loads, 0.23e-12,
                                         currents=(2.01e-3, 2.02e-3))
    assert fake.currents_at == [] and (lock["icp_up"], lock["icp_dn"]) == (2.01e-3, 2.02e-3)


# ----------------------------------------------------------------------------
# kept band with stand-in blocks
# ----------------------------------------------------------------------------

class Search(StandIn):
    """Stand-in whose walk ends on band 8 and whose search keeps the nearest band at vmid.

    Every run is recorded: points as (band, vctrl), resolved curves by tag and
    cold starts by the band that each was given and the table's bands at vmid.
    """

    def __init__(self, walk_volts=(0.45, 0.75, 1.25)):
        super().__init__()
        self.walk_volts = walk_volts
        self.points, self.curves, self.decisions = [], [], []

    def tune(self, setting, workers, target, tolerance):
        curve = [(v, lc_frequency(8, v)) for v in self.walk_volts]
        volts = model.Curve(curve).inverse(target)
        return 8, volts, target, {8: curve}

    def point(self, args):
        _, band, v, _ = args
        self.points.append((band, v))
        return lc_frequency(band, v)

    def sweep(self, setting, points, workers, tag, grade):
        self.curves.append(tag)
        return super().sweep(setting, points, workers, tag, grade)

    def cold_start(self, params, folder):
        at_vmid = {band: model.Curve(params.tuning[band])(params.vmid) for band in (7, 8)}
        self.decisions.append((params.band_tuned, at_vmid))
        return {"band": modelbench.search_band(params.tuning, params.vmid)}


def kept_with(stand_in, tmp_path, monkeypatch):
    setting = {"name": "tt", "vdd": 1.8, "dir": tmp_path}
    monkeypatch.setattr(modelbench, "_module", lambda name: stand_in)
    monkeypatch.setattr(modelbench, "ring_start", lambda setting, band, v: (13e-9, 2.4e9, None))
    monkeypatch.setattr(modelbench, "bias_time", lambda setting: (150e-9, None))
    monkeypatch.setattr(modelbench, "pump_compliance", lambda setting: [
        (v, 2e-3, 2e-3) for v in np.arange(0, 1.81, 0.02)])
    return modelbench.kept_point(setting, 1, log=lambda line: None)


def test_first_decision_runs_the_walked_band_at_vmid(tmp_path, monkeypatch):
    search = Search()
    kept = kept_with(search, tmp_path, monkeypatch)
    vmid = search.hold(None)["vmid"]
    # band 7 holds 2.4 GHz at 0.85 V, so the pair at vmid is 7 and 8; band 7
    # was run at vmid as the walk's neighbour, and band 8 only for the decision
    assert search.points.count((8, vmid)) == 1
    assert search.points.count((7, vmid)) == 1
    first_band, first_at = search.decisions[0]
    assert first_band == 8
    assert first_at[8] == pytest.approx(lc_frequency(8, vmid), rel=1e-12)
    # the first decision holds, so one curve is resolved and decided once more
    assert kept.band == 7 and search.curves == ["gain_b7"]
    assert len(search.decisions) == 2 and search.decisions[1][0] == 7
    # the final table takes the walk's point, as before the probe
    assert kept.others[8] == (0.75, lc_frequency(8, 0.75))


def test_first_decision_on_the_walk_alone_when_it_has_a_point_near_vmid(tmp_path, monkeypatch):
    search = Search(walk_volts=(0.45, 0.83, 1.25))
    kept = kept_with(search, tmp_path, monkeypatch)
    vmid = search.hold(None)["vmid"]
    assert (8, vmid) not in search.points
    walk = [(v, lc_frequency(8, v)) for v in (0.45, 0.83, 1.25)]
    tuned = model.Curve(walk).inverse(2.4e9)
    walk = modelbench.merge_points(walk, (tuned, 2.4e9))
    assert search.decisions[0][1][8] == pytest.approx(model.Curve(walk)(vmid), rel=1e-12)
    assert kept.band == 7 and search.curves == ["gain_b7"]
