# ============================================================================
# modelbench.py : block measurements, model, margins, noise and cold start
# ============================================================================
import argparse
import importlib
import math
import os
import sys
import time
import traceback
from pathlib import Path

import numpy as np

from . import decks, measure, model, spice

TARGET = decks.F_TARGET
# 1 MHz of tuning error moves the lock point by about 8 mV of vctrl
TUNE_TOLERANCE = 1e6
BIAS_ENABLE_AT = 20e-9
BIAS_RUN = 3e-6
# consumers settle to this fraction of their final current
BIAS_TOLERANCE = 0.01
# run on for this long once the ring first swings
START_AFTER = 15e-9
START_SAVE = ("v(tap0)", "v(rev)", "v(xosc.ph0)")
# a period within this fraction of the final one counts as full amplitude
START_TOLERANCE = 0.01
HOLD_SETTLED = 5e-3
# tuning points closer than this are merged, see merge_points
MERGE_SPACING = 0.05
# the kept band's curve is run from rest on a grid this fine over its landing window
GRID_SPACING = 0.05
# A band's value at vmid is taken from its curve when a point lies this near,
# and is run at vmid before the first decision otherwise, see probe_bands
PROBE_REACH = 0.025


class BenchError(RuntimeError):
    pass


def _module(name):
    try:
        return importlib.import_module(f"elementring.{name}")
    except ImportError as error:
        raise BenchError(f"elementring.{name} cannot be imported ({error})") from None


# ----------------------------------------------------------------------------
# oscillator
# ----------------------------------------------------------------------------

def merge_points(points, keep, spacing=None):
    """Sorted (vctrl, frequency) points with `keep` and none closer than `spacing` to another.

    Frequencies are read to about 0.1 MHz, so two points a few mV apart
    would give the curve a slope error of tens of MHz/V.
    """
    spacing = MERGE_SPACING if spacing is None else spacing
    result = [(float(keep[0]), float(keep[1]))]
    for volts, frequency in sorted(points):
        if all(abs(volts - other[0]) >= spacing for other in result):
            result.append((float(volts), float(frequency)))
    return sorted(result)


def band_table(band, curve, others, codes=range(16)):
    """Tuning curves of every band from the chosen band's curve and single points of others.

    A band step adds bank capacitance, so 1/f^2 moves by a constant at every
    vctrl. others maps a band to one measured (vctrl, frequency) point. Bands
    between measured ones take interpolated offsets, and bands outside them
    follow a line through all the offsets.
    """
    if not others:
        raise measure.MeasureError("no band beside the chosen one was measured")
    volts = np.array([p[0] for p in curve])
    freqs = np.array([p[1] for p in curve])
    inverse = 1 / freqs ** 2
    offsets = {band: 0.0}
    for code, (v, f) in others.items():
        if code == band:
            raise measure.MeasureError(f"band {code} is the chosen band")
        offsets[code] = 1 / f ** 2 - float(np.interp(v, volts, inverse))
    known = np.array(sorted(offsets))
    shifts = np.array([offsets[code] for code in known])
    if np.any(np.diff(shifts) >= 0):
        raise measure.MeasureError("frequency does not rise with the band code")
    slope, intercept = np.polyfit(known, shifts, 1)
    table = {}
    for code in codes:
        if known[0] <= code <= known[-1]:
            shift = float(np.interp(code, known, shifts))
        else:
            shift = float(slope * code + intercept)
        shifted = inverse + shift
        if np.any(shifted <= 0):
            raise measure.MeasureError(f"band {code} lies beyond the extrapolation")
        table[code] = [(float(v), float(1 / math.sqrt(x))) for v, x in zip(volts, shifted)]
    return table


def search_band(table, vmid, target=TARGET):
    """Band whose frequency at vmid lies nearest the target, as the band search picks it."""
    return min(table, key=lambda code: abs(model.Curve(table[code])(vmid) - target))


def probe_bands(table, measured, vmid, target=TARGET, reach=None):
    """Bands either side of the target at vmid that have no measured point near vmid.

    The search's last counts decide between the two bands that hold the
    target between them at vmid, and a tie there turns on a few 0.1 MHz.
    measured maps a band to the points that were run for it.
    """
    reach = PROBE_REACH if reach is None else reach
    if not table or not math.isfinite(vmid):
        raise measure.MeasureError(f"no band to probe at vmid {vmid!r}")
    try:
        at = {code: model.Curve(table[code])(vmid) for code in table}
    except ValueError as error:
        raise measure.MeasureError(f"a band's curve cannot be read at vmid ({error})") from None
    if not all(math.isfinite(f) for f in at.values()):
        raise measure.MeasureError("a band's frequency at vmid is not a number")
    below = [code for code in at if at[code] < target]
    above = [code for code in at if at[code] >= target]
    pair = ([max(below, key=at.get)] if below else []) + ([min(above, key=at.get)] if above else [])
    return [code for code in pair
            if not any(abs(v - vmid) <= reach for v, _ in measured.get(code, ()))]


def tuning(setting, workers, vmid):
    """Chosen band and vctrl, its curve, and single points of the bands around it.

    The neighbours of the tuned band, and the band that the search would
    pick at vmid with its neighbours, each get a point. A band that the
    tuning walk already ran gives its point nearest vmid; the others are run
    at vmid, where the band search counts.
    """
    vco = _module("vco")
    band, vctrl, frequency, table = vco.tune(setting, workers, TARGET, TUNE_TOLERANCE)
    curve = merge_points(table[band], (vctrl, frequency))
    others = {}

    def add(code):
        if code == band or code in others or not 0 <= code <= 15:
            return
        if table.get(code):
            others[code] = min(table[code], key=lambda point: abs(point[0] - vmid))
        else:
            folder = setting["dir"] / f"neighbour_b{code}"
            others[code] = (vmid, vco.point((setting, code, vmid, folder)))

    for code in (band - 1, band + 1):
        add(code)
    chosen = search_band(band_table(band, curve, others), vmid)
    for code in (chosen - 1, chosen, chosen + 1):
        add(code)
    return band, vctrl, frequency, curve, others


def varactor_load(setting, band, vctrl):
    folder = setting["dir"] / f"vctrl_load_{vctrl:.3f}"
    spice.run(decks.vctrl_load(setting, band, vctrl), folder)
    value = spice.measures((folder / "run.log").read_text(), ["c_vctrl"])["c_vctrl"]
    if not 0 < value < 100e-12:
        raise measure.MeasureError(f"varactor load {value} F at {vctrl:.3f} V is not plausible")
    return value


def start_time(t, tap, level, enable_at, tolerance=START_TOLERANCE):
    """Time from enable to the first rising edge of a steady, full-swing clock.

    The clock counts as steady from the first edge after which every period
    lies within `tolerance` of the mean of the last ten.
    """
    edges = measure.crossings(t, tap, level, "rise")
    edges = edges[edges > enable_at]
    if edges.size < 14:
        raise measure.MeasureError(f"{edges.size} rising edges after enable, 14 needed")
    periods = np.diff(edges)
    final = float(np.mean(periods[-10:]))
    wrong = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    if first > periods.size - 10:
        raise measure.MeasureError("the clock is not steady over its last ten periods")
    return float(edges[first] - enable_at), 1 / final


def ring_start(setting, band, vctrl):
    """Start from rest through osc_en: start time, frequency and mode."""
    folder = setting["dir"] / "start"
    deck = decks.oscillator(setting, band, vctrl, START_AFTER, START_SAVE)
    spice.run(deck, folder)
    wave = spice.read_table(folder / decks.WAVE_OUT)
    vdd = setting["vdd"]
    t_start, frequency = start_time(wave["time"], wave["v(tap0)"], vdd / 2, decks.ENABLE_AT)
    rev = wave["v(rev)"][wave["time"] > wave["time"][-1] - 2e-9]
    if np.any(rev > vdd / 2):
        raise measure.MeasureError("the ring started from rest in the reversed mode")
    return t_start, frequency, wave


# ----------------------------------------------------------------------------
# bias
# ----------------------------------------------------------------------------

BIAS_DECK = """* bias settling after its enable rises
{prolog}
vdd    vdd    0      {{vdd}}
ven    ens    0      pwl(0 0 {enable:.4e} 0 {rise:.4e} {{vdd}})
ren    ens    en     1k
xbias  vdd 0 en o0 o1 o2 o3 obuf ocp omon bias

* consumers' input devices
vm0    o0     d0     0
vmcp   ocp    dcp    0
xd0    d0     d0     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1    o1     o1     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2    o2     o2     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3    o3     o3     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf  obuf   obuf   0      0     sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdcp   dcp    dcp    0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdmon  omon   omon   0      0     sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vm0) i(vmcp)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n {stop:.4e}
wrdata {wave} i(vm0) i(vmcp)
.endc
.end
"""


def settling_time(t, value, after, tolerance):
    """Time after `after` at which value last leaves a band about its final value."""
    t, value = np.asarray(t, dtype=float), np.asarray(value, dtype=float)
    final = float(np.mean(value[t >= t[-1] - 0.05 * (t[-1] - after)]))
    if final == 0 or not np.isfinite(final):
        raise measure.MeasureError("the final value is zero or not a number")
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (t >= after))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last >= t.size - 1 or t[last] > t[-1] - 0.1 * (t[-1] - after):
        raise measure.MeasureError("the value has not settled by the end of the run")
    return float(t[last + 1] - after), final


def bias_time(setting):
    folder = setting["dir"] / "bias_start"
    deck = BIAS_DECK.format(prolog=spice.prolog(setting), enable=BIAS_ENABLE_AT,
                            rise=BIAS_ENABLE_AT + 50e-12, stop=BIAS_RUN, wave=decks.WAVE_OUT)
    spice.run(deck, folder)
    wave = spice.read_table(folder / decks.WAVE_OUT)
    times = [settling_time(wave["time"], wave[name], BIAS_ENABLE_AT, BIAS_TOLERANCE)[0]
             for name in ("i(vm0)", "i(vmcp)")]
    return max(times), wave


# ----------------------------------------------------------------------------
# pump, filter, hold and lock window
# ----------------------------------------------------------------------------

def _values(result, names):
    if isinstance(result, dict):
        missing = [name for name in names if name not in result]
        if missing:
            raise BenchError(f"the pump measurement lacks {missing}")
        values = [result[name] for name in names]
    else:
        values = list(result)
        if len(values) != len(names):
            raise BenchError(f"the pump measurement gave {len(values)} values, {len(names)} expected")
    for name, value in zip(names, values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"pump measurement {name} = {value!r} is not a number")
    return dict(zip(names, (float(v) for v in values)))


PUMP_IV_DECK = """* pump output current against cpo, up alone and down alone
{prolog}
vdd    vdd    0      {vdd}
ven    en     0      {vdd}
{bias}

vup    up     0      {vdd}
vupb   upb    0      0
vdn    dn     0      0
vdnb   dnb    0      {vdd}
vout   out    0      0.85
xdut   up upb dn dnb out icp en vdd 0 cp

.control
set wr_singlescale
set wr_vecnames
dc vout 0 {vdd} {step}
wrdata iv_up.txt i(vout)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vout 0 {vdd} {step}
wrdata iv_down.txt i(vout)
.endc
.end
"""


def pump_compliance(setting, step=0.02):
    """Up and down output current (A) against cpo over the whole supply, DC."""
    folder = setting["dir"] / "pump_iv"
    vdd = setting["vdd"]
    deck = PUMP_IV_DECK.format(prolog=spice.prolog(setting), vdd=f"{vdd:.4f}", step=step,
                               bias=_module("pump").bias_loads("en"))
    spice.run(deck, folder)
    up = spice.read_table(folder / "iv_up.txt")
    down = spice.read_table(folder / "iv_down.txt")
    volts = up["v-sweep"]
    if volts.size < 10 or not np.allclose(volts, down["v-sweep"]):
        raise measure.MeasureError("the pump sweeps differ or are too short")
    table = [(float(v), float(i_up), float(-i_down))
             for v, i_up, i_down in zip(volts, up["i(vout)"], down["i(vout)"])]
    middle = [row for row in table if 0.45 <= row[0] <= 1.25]
    if not middle or min(min(row[1], row[2]) for row in middle) <= 0:
        raise measure.MeasureError("the pump gives no current in its range")
    return table


def pump_range(table, vctrl, tolerance=0.05):
    """cpo span over which each current stays within `tolerance` of its value at vctrl."""
    volts = np.array([row[0] for row in table])
    spans = {}
    for name, column in (("up", 1), ("down", 2)):
        current = np.array([row[column] for row in table])
        reference = np.interp(vctrl, volts, current)
        good = np.abs(current - reference) <= tolerance * reference
        here = int(np.argmin(np.abs(volts - vctrl)))
        if not good[here]:
            raise measure.MeasureError(f"the {name} current is off its own value at {vctrl:.3f} V")
        low = here
        while low > 0 and good[low - 1]:
            low -= 1
        high = here
        while high < volts.size - 1 and good[high + 1]:
            high += 1
        spans[name] = (float(volts[low]), float(volts[high]))
    return spans


# Divider skews of the pump runs in lock. The small ones give the gain at each
# point of the window, and at the tuned point the wide ones give the model the
# charge of lone pulses.
GAIN_SKEWS = (-20e-12, 0.0, 20e-12)
PULSE_SKEWS = (-20e-12, -10e-12, 0.0, 10e-12, 20e-12, -100e-12, 100e-12, -300e-12, 300e-12,
               -600e-12, 600e-12, -900e-12, 900e-12)
# narrower pulses are left to the fit, since a cycle's charge is good to about 1 fC
PULSE_NARROWEST = 10e-12


def lone_pulses(table, narrowest=PULSE_NARROWEST):
    """(width, q_up, q_dn) rows from a transfer table, the locked cycle's charge taken off."""
    zero = [q for skew, q in table if skew == 0.0]
    if len(zero) != 1:
        raise measure.MeasureError("the transfer needs exactly one zero skew")
    return pulse_table([(skew, q - zero[0]) for skew, q in table if abs(skew) >= narrowest * (1 - 1e-9)])


def pump_in_lock(setting, pump, points, vctrl, loads, c_cpo, pulse_skews=PULSE_SKEWS, currents=None):
    """Gain in lock at each point; net charge, reset pulse and lone pulses at the tuned point.

    currents, the DC up and down currents at vctrl, are measured here unless
    the bench has them already.
    """
    gains = {}
    for v in points:
        tuned = v == vctrl
        # no locked cycle after the last skew, since nothing here reads it
        table, _, wave = pump.transfer(setting, v, loads[v], c_cpo, pulse_skews if tuned else GAIN_SKEWS,
                                       f"pump_lock_{v * 1e3:.0f}mv", trailing=False)
        gains[v], _ = pump.small_gain(*zip(*table))
        if tuned:
            q_net = [q for skew, q in table if skew == 0.0][0]
            t_reset = pump.reset_pulse(wave, setting["vdd"])
            pulses = lone_pulses(table)
    icp_up, icp_dn = currents or pump.currents(setting, vctrl)
    lock = {"icp_up": icp_up, "icp_dn": icp_dn, "q_net": q_net, "t_reset": t_reset}
    return gains, _values(lock, ("icp_up", "icp_dn", "q_net", "t_reset")), pulses


def pulse_table(charges):
    """(width, q_up, q_dn) rows from (divider offset, charge) pairs."""
    rows = {}
    for offset, q in charges:
        width = round(abs(offset), 15)
        entry = rows.setdefault(width, [None, None])
        # a late divider is a lone up pulse, an early one a lone down pulse
        entry[0 if offset > 0 else 1] = q if offset > 0 else -q
    table = []
    for width in sorted(rows):
        q_up, q_dn = rows[width]
        if q_up is None or q_dn is None:
            raise measure.MeasureError(f"the {width * 1e12:.0f} ps pulse lacks its up or down run")
        if not (q_up > 0 and q_dn > 0):
            raise measure.MeasureError(f"the {width * 1e12:.0f} ps pulse moved charge the wrong way "
                                       f"(up {q_up:.3e} C, down {q_dn:.3e} C)")
        table.append((width, float(q_up), float(q_dn)))
    return table


def filter_blocks(setting):
    pump = _module("pump")
    return pump, _values(pump.filter_values(setting), ("r1", "c1", "c2", "r3", "c3", "c_cpo"))


def pump_blocks(setting):
    pump, filter_values = filter_blocks(setting)
    hold = _values(pump.hold(setting), ("tau", "t_5mv", "vmid"))
    window = pump.window(setting)
    window = window["window"] if isinstance(window, dict) else window
    return pump, filter_values, hold, float(window)


def hold_constant(hold):
    """Time constant that reaches 5 mV no earlier than the measured settling.

    A slewing hold buffer settles later than its small-signal time constant
    says, so the slower of the two is used.
    """
    if hold["tau"] <= 0 or hold["t_5mv"] <= 0:
        raise measure.MeasureError("hold settling times must be positive")
    return max(hold["tau"], hold["t_5mv"] / math.log(hold["vmid"] / HOLD_SETTLED))


# ----------------------------------------------------------------------------
# parameters and loop figures
# ----------------------------------------------------------------------------

def grid(low, high, spacing=GRID_SPACING):
    """Points from low to high, both included, no farther apart than spacing."""
    if not high > low:
        raise measure.MeasureError(f"the window {low:.4f} to {high:.4f} V is empty")
    count = int(math.ceil((high - low) / spacing - 1e-9)) + 1
    return [float(v) for v in np.linspace(low, high, count)]


def resolved_curve(setting, band, low, high, workers):
    """The band's tuning curve from rest on a grid over low to high, each point read to 0.1 MHz.

    The grid reaches one spacing beyond each end, within the oscillator's
    vctrl range, so that the slope at an end comes from points on both
    sides of it.
    """
    vco = _module("vco")
    ends = (max(vco.VCTRL_ENDS[0], low - GRID_SPACING), min(vco.VCTRL_ENDS[1], high + GRID_SPACING))
    volts = [round(v, 4) for v in grid(*ends)]
    found = vco.sweep(setting, [(band, v) for v in volts], workers, f"gain_b{band}", "tune")
    return sorted((v, float(found[(band, v)]["frequency"])) for v in volts)


def dc_current(table, vctrl):
    """Mean of the DC up and down currents at vctrl, from the pump's I-V table."""
    volts = [row[0] for row in table]
    return 0.5 * (float(np.interp(vctrl, volts, [row[1] for row in table]))
                  + float(np.interp(vctrl, volts, [row[2] for row in table])))


def kept_band(setting, table, band, vctrl, vmid, hold_tau, window, filter_values, compliance,
              t_start, t_bias, folder):
    """The band that the logic's search keeps, from a cold start of the model through the logic.

    The search runs with the pump held off and vctrl held at vmid, so the
    pump's values of this first model (its DC current, no net charge) do not
    enter the band it keeps; the loop that closes after it is not judged.
    """
    current = dc_current(compliance, vmid)
    first = model.Params(
        setting["name"], tuning=table, icp_up=current, icp_dn=current, q_net=0.0, t_reset=0.5e-9,
        filter={key: filter_values[key] for key in model.FILTER_KEYS}, c_vctrl=2e-12,
        c_cpo=filter_values["c_cpo"], vmid=vmid, hold_tau=hold_tau, window=window, t_start=t_start,
        t_bias=t_bias, supply=setting["vdd"], band_tuned=band, vctrl_tuned=vctrl)
    result = _module("logicbench").cold_start(first, folder)
    kept = result.get("band") if isinstance(result, dict) else None
    if isinstance(kept, bool) or not isinstance(kept, int) or not 0 <= kept <= 15:
        raise BenchError(f"the cold start for the kept band gave band {kept!r}")
    return kept


class Kept:
    """The band that the logic keeps, its lock point and the runs that found them."""

    def __init__(self, **values):
        self.__dict__.update(values)


def kept_point(setting, workers, log=print):
    """The band that the logic's search keeps and its lock point on that band's resolved curve.

    The model's cold start through the logic decides the band on the measured
    points at vmid, with the two bands around the target there run at vmid
    first; that band is then run from rest over its landing window and
    decided again until the decision repeats. The loop benches take the band
    and the lock point from here, so they judge where the part locks.
    """
    vdd = setting["vdd"]
    target = TARGET
    pump, filter_values, hold, window = pump_blocks(setting)
    vmid = hold["vmid"]
    log(f"# hold: tau {hold['tau'] * 1e9:.1f} ns, 5 mV after {hold['t_5mv'] * 1e9:.1f} ns, "
        f"vmid {vmid:.4f} V")

    walked, walk_vctrl, walk_frequency, walk_curve, others = tuning(setting, workers, vmid)
    for code, (v, f) in others.items():
        log(f"# band {code} at {v:.4f} V: {f / 1e9:.5f} GHz (measured)")
    log(f"# tuning walk: band {walked} at {walk_vctrl:.4f} V, {walk_frequency / 1e9:.5f} GHz")

    compliance = pump_compliance(setting)
    t_bias, bias_wave = bias_time(setting)
    hold_tau = hold_constant(hold)
    vco = _module("vco")

    def decide(table, band, vctrl, t_start, name):
        return kept_band(setting, table, band, vctrl, vmid, hold_tau, window, filter_values,
                         compliance, t_start, t_bias, setting["dir"] / name)

    # points at vmid, each band run there once
    at_vmid = {code: f for code, (v, f) in others.items() if v == vmid}

    def vmid_point(code):
        if code not in at_vmid:
            at_vmid[code] = vco.point((setting, code, vmid, setting["dir"] / f"neighbour_b{code}"))
        return at_vmid[code]

    # single points of the other bands, run at vmid where the resolved curve
    # does not reach the walk's point
    pool = dict(others)
    pool[walked] = min(walk_curve, key=lambda point: abs(point[0] - vmid))

    def neighbours(band, curve):
        for code in (band - 1, band + 1):
            if 0 <= code <= 15 and code not in pool:
                pool[code] = (vmid, vmid_point(code))
        chosen = {}
        for code, (v, f) in pool.items():
            if code == band:
                continue
            if not curve[0][0] <= v <= curve[-1][0]:
                if abs(code - band) > 1:
                    continue
                pool[code] = (vmid, vmid_point(code))
            chosen[code] = pool[code]
        return chosen

    def window_ends(band, table, vctrl):
        provisional = model.Params(
            setting["name"], tuning=table, icp_up=1.0, icp_dn=1.0,
            q_net=0.0, t_reset=1e-10, filter={key: filter_values[key] for key in model.FILTER_KEYS},
            c_vctrl=1e-12, c_cpo=filter_values["c_cpo"], vmid=vmid, hold_tau=1.0, window=window,
            t_start=0.0, t_bias=0.0, supply=vdd, band_tuned=band, vctrl_tuned=vctrl)
        return model.landing_window(provisional, band)

    def resolve(band, guess):
        """The band's curve on a grid over its landing window, the window placed first on guess."""
        low, high, _ = window_ends(band, guess, None)
        curve = resolved_curve(setting, band, low, high, workers)
        for _ in range(2):
            around = neighbours(band, curve)
            table = band_table(band, curve, around)
            vctrl = model.Curve(curve).inverse(target)
            low, high, step = window_ends(band, table, vctrl)
            if low >= curve[0][0] and high <= curve[-1][0]:
                return curve, around, table, vctrl, (low, high, step)
            more = resolved_curve(setting, band, min(low, curve[0][0]), max(high, curve[-1][0]), workers)
            curve = merge_points(curve + more, more[0], spacing=1e-3)
        raise measure.MeasureError(f"band {band}: the landing window {low:.3f} to {high:.3f} V "
                                   "lies beyond the oscillator's range")

    # The band that the logic keeps: its search decides at vmid on the
    # measured points of the bands around the target. It is decided again on
    # the resolved curve, which moves the kept band's point at vmid a little.
    t_start, _, _ = ring_start(setting, walked, walk_vctrl)
    table = band_table(walked, walk_curve, others)

    # A band read at vmid off a curve through points far from it can be a
    # MHz out, enough to turn the search's tie, and a wrong first decision
    # costs a whole resolved curve. The two bands around the target are
    # therefore run at vmid first where no point lies near it.
    measured = {code: [point] for code, point in others.items()}
    measured[walked] = walk_curve
    probed = probe_bands(table, measured, vmid)
    if probed:
        curve, points = walk_curve, dict(others)
        for code in probed:
            frequency = vmid_point(code)
            log(f"# band {code} at {vmid:.4f} V: {frequency / 1e9:.5f} GHz (measured for the first decision)")
            if code == walked:
                curve = merge_points(walk_curve, (vmid, frequency))
            else:
                points[code] = (vmid, frequency)
        table = band_table(walked, curve, points)
    band = decide(table, walked, walk_vctrl, t_start, "kept_band")
    where = " and at vmid" if probed else ""
    log(f"# the logic's search keeps band {band} (cold start through the logic on the walk's points{where})")
    for attempt in range(3):
        curve, others, table, vctrl, (low, high, step) = resolve(band, table)
        t_start, f_start, start_wave = ring_start(setting, band, vctrl)
        again = decide(table, band, vctrl, t_start, f"kept_band_{attempt + 1}")
        log(f"# the logic's search keeps band {again} on band {band}'s resolved curve")
        if again == band:
            break
        band = again
    else:
        raise measure.MeasureError("the band that the search keeps does not settle in the model")
    spacing = max(b[0] - a[0] for a, b in zip(curve, curve[1:]))
    if spacing > GRID_SPACING + 1e-6:
        raise measure.MeasureError(f"band {band}: points {spacing:.3f} V apart in the window")
    frequency = model.Curve(curve)(vctrl)
    log(f"# band {band}: " + ", ".join(f"{v:.4f} V {f / 1e9:.5f} GHz" for v, f in curve))
    log(f"# band {band} reaches the target at {vctrl:.4f} V on its resolved curve; landing window "
        f"{low:.4f} to {high:.4f} V")
    log(f"# at vmid the band search finds band {search_band(table, vmid)} nearest in the model")
    log(f"# start from rest at band {band}, {vctrl:.4f} V: {f_start / 1e9:.5f} GHz, wanted mode")
    return Kept(band=band, vctrl=vctrl, frequency=frequency, curve=curve, others=others, table=table,
                landing=(low, high, step), walked=walked, walk_vctrl=walk_vctrl,
                walk_frequency=walk_frequency, pump=pump, filter_values=filter_values, hold=hold,
                window=window, vmid=vmid, hold_tau=hold_tau, compliance=compliance, t_bias=t_bias,
                bias_wave=bias_wave, t_start=t_start, f_start=f_start, start_wave=start_wave)


def measure_params(setting, workers, log=print):
    vdd = setting["vdd"]
    q = float(os.environ.get("SIGNOFF_COIL_Q", "nan"))
    if not math.isfinite(q):
        raise BenchError("SIGNOFF_COIL_Q is not set")
    wanted = (1 / q + math.sqrt(1 / q ** 2 + 4)) / 2
    reversed_ratio = (-1 / q + math.sqrt(1 / q ** 2 + 4)) / 2 / wanted

    kept = kept_point(setting, workers, log)
    band, vctrl, (low, high, step) = kept.band, kept.vctrl, kept.landing
    filter_values, compliance = kept.filter_values, kept.compliance
    log("# pump range (DC, current within 5 % of its value at the lock point): "
        + ", ".join(f"{name} {start:.2f} to {stop:.2f} V"
                    for name, (start, stop) in pump_range(compliance, vctrl).items()))
    points = sorted({low, vctrl, high})
    loads = {v: varactor_load(setting, band, v) for v in points}
    load_points = list(loads.items())

    # The loop's gain is the slope of a settled cycle's charge against a small
    # skew, which in lock lies well below the DC current.
    gains, lock, pulses = pump_in_lock(setting, kept.pump, points, vctrl, loads, filter_values["c_cpo"])
    pump_points = [(v, gains[v], gains[v]) for v in points]

    params = model.Params(
        setting["name"], tuning=kept.table, icp_up=lock["icp_up"], icp_dn=lock["icp_dn"],
        q_net=lock["q_net"], t_reset=lock["t_reset"],
        filter={key: filter_values[key] for key in model.FILTER_KEYS}, c_vctrl=loads[vctrl],
        c_cpo=filter_values["c_cpo"], vmid=kept.vmid, hold_tau=kept.hold_tau, window=kept.window,
        t_start=kept.t_start, t_bias=kept.t_bias, supply=vdd, reversed_ratio=reversed_ratio,
        measured_bands=sorted([band] + list(kept.others)), band_tuned=band, vctrl_tuned=vctrl,
        c_vctrl_points=load_points, pump_points=pump_points, pump_iv=compliance,
        pump_pulse=pulses)
    waves = {"start": kept.start_wave, "bias": kept.bias_wave,
             "measured": list(kept.curve) + list(kept.others.values())}
    return params, step, kept.frequency, waves


def loop_figures(params):
    """Bandwidth and margin over the landing window of the kept band.

    Every point of the band's resolved curve inside the window is taken, with
    both window ends and the lock point; the pump's gain in lock and the
    varactor load are interpolated between their measured points.
    """
    band = params.band_tuned
    low, high, _ = model.landing_window(params, band)
    inside = [v for v, _ in params.tuning[band] if low < v < high]
    rows = []
    for v in sorted(set([low, high, params.vctrl_tuned] + inside)):
        icp, kvco, c_var = model.loop_values(params, v)
        crossing, margin = model.margins(params, v)
        end = "low" if v == low else "high" if v == high else \
            "lock" if v == params.vctrl_tuned else "inside"
        rows.append(dict(end=end, vctrl=v, icp=icp, kvco=kvco, c_var=c_var, crossing=crossing,
                         margin=margin))
    return rows


def model_step(params, cycles=150, degrees=30.0):
    """Edge-by-edge response to a reference phase step from lock at the tuned point."""
    plant = model.Plant(params)
    band, v = params.band_tuned, params.vctrl_tuned
    plant.set_state(v, v, v, 0.0, band=band)
    for _ in range(200):
        plant.cycle(band, False, True, True)
    settled = [plant.cycle(band, False, True, True) for _ in range(10)]
    offset = float(np.mean([out.phase_error for out in settled]))
    step = degrees / 360 / params.ref_hz
    plant.step_reference(step)
    outs = [plant.cycle(band, False, True, True) for _ in range(cycles)]
    errors = np.array([out.phase_error for out in outs])
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the model lost the divider after the step")
    times = np.arange(cycles) / params.ref_hz
    linear = offset - step * model.step_response(params, v, times)
    return times, errors, linear, np.array([out.vctrl for out in outs]), offset


# ----------------------------------------------------------------------------
# noise and cold start
# ----------------------------------------------------------------------------

def noise_figures(setting, params, folder):
    """Locked phase noise and jitter at the tuned point, an estimate, with its plot."""
    noise = _module("noise")
    v = params.vctrl_tuned
    icp, kvco, c_var = model.loop_values(params, v)
    lf = model.loop_filter(params)
    loop = dict(icp=icp, kvco=kvco, r1=lf.r1, c1=lf.c1, c2=lf.c2, r3=lf.r3, c3=lf.c3,
                c_vctrl=c_var, divide=params.divide, ref_hz=params.ref_hz)
    result = noise.estimate(setting, params.band_tuned, v, loop)
    for name in ("jitter_rms_ps", "pn_1mhz_dbc", "jitter_by_source_ps", "pn_1mhz_by_source_dbc"):
        if name not in result:
            raise BenchError(f"the noise estimate gave no {name}")
    noise.plot(result, setting["name"], folder / "phase_noise.png")
    return result


def cold_start(params, folder):
    logicbench = _module("logicbench")
    result = logicbench.cold_start(params, folder)
    if not isinstance(result, dict):
        raise BenchError("the cold start returned no result")
    if "lock_time_us" in result:
        value = result["lock_time_us"]
    elif "lock_time_s" in result:
        value = result["lock_time_s"] * 1e6
    else:
        raise BenchError(f"the cold start gave no lock time ({sorted(result)})")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"the cold start gave lock time {value!r}")
    low, high = result.get("closing_vctrl_min_v"), result.get("closing_vctrl_max_v")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (low, high)) or low > high:
        raise BenchError(f"the cold start gave no vctrl range from closing to lock ({low!r}, {high!r})")
    return float(value), result


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def plot_step(times, errors, linear, vctrl, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    bottom.plot(times * 1e6, errors * 1e12, ".", ms=3, label="edge by edge")
    bottom.plot(times * 1e6, linear * 1e12, lw=0.8, label="linear loop")
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time after the 30 degree reference step (us)")
    bottom.legend(fontsize=8)
    top.plot(times * 1e6, vctrl, lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Model: reference phase step in lock at {corner}")
    top.title.set_fontsize(9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def gain_points(params):
    """(vctrl, Kvco, unity gain) along the kept band's resolved curve, and the window's ends."""
    band = params.band_tuned
    low, high, _ = model.landing_window(params, band)
    curve = model.Curve(params.tuning[band])
    volts = np.linspace(curve.low, curve.high, 121)
    rows = [(float(v), curve.slope(v), model.margins(params, v)[0]) for v in volts]
    return rows, (low, high)


def plot_gain(paths, out):
    """Kvco and unity gain against vctrl on the kept band of each run's params.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for path in paths:
        params = model.Params.from_json(Path(path).read_text())
        rows, (low, high) = gain_points(params)
        volts, gains, crossings = (np.array(column) for column in zip(*rows))
        label = f"{params.corner}, band {params.band_tuned}"
        line, = top.plot(volts, gains / 1e6, lw=0.8, label=label)
        inside = (volts >= low) & (volts <= high)
        top.plot(volts[inside], gains[inside] / 1e6, lw=2.2, color=line.get_color())
        top.plot([v for v, _ in params.tuning[params.band_tuned]],
                 [model.Curve(params.tuning[params.band_tuned]).slope(v) / 1e6
                  for v, _ in params.tuning[params.band_tuned]], ".", ms=3, color=line.get_color())
        bottom.plot(volts[inside], crossings[inside] / 1e6, lw=1.2, color=line.get_color(), label=label)
        bottom.plot([params.vctrl_tuned], [model.margins(params, params.vctrl_tuned)[0] / 1e6], "o",
                    ms=4, color=line.get_color())
    top.set_ylabel("Kvco (MHz/V)")
    top.set_title("Kept band from rest, landing window bold, dots at the run points", fontsize=9)
    bottom.axhspan(3, 5, color="0.9", zorder=0)
    bottom.set_ylabel("unity gain (MHz)")
    bottom.set_xlabel("vctrl (V)")
    bottom.set_title("Loop unity gain over the landing window, lock point marked", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_blocks(params, waves, corner, path, source="schematic"):
    """Tuning used by the model, pump compliance, bias start and ring start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5))

    tuning = axes[0][0]
    band = params.band_tuned
    volts = np.linspace(0.3, 1.4, 111)
    for code in range(max(0, band - 3), min(15, band + 3) + 1):
        curve = model.Curve(params.tuning[code])
        tuning.plot(volts, [curve(v) / 1e9 for v in volts], lw=0.8, label=f"band {code}")
    tuning.plot(*zip(*[(v, f / 1e9) for v, f in waves["measured"]]), "k.", ms=4)
    tuning.axhline(params.divide * params.ref_hz / 1e9, color="0.5", lw=0.6)
    tuning.set_xlabel("vctrl (V)")
    tuning.set_ylabel("GHz")
    tuning.set_title("tuning in the model (dots measured)", fontsize=8)
    tuning.legend(fontsize=6)

    pump = axes[0][1]
    cpo, up, down = zip(*params.pump_iv)
    pump.plot(cpo, np.array(up) * 1e3, label="up")
    pump.plot(cpo, np.array(down) * 1e3, label="down")
    pump.set_xlabel("cpo (V)")
    pump.set_ylabel("mA")
    pump.set_title("pump current, DC", fontsize=8)
    pump.legend(fontsize=7)

    bias = axes[1][0]
    wave = waves["bias"]
    for name, label in (("i(vm0)", "ring tail leg"), ("i(vmcp)", "pump leg")):
        bias.plot(wave["time"] * 1e9, wave[name] * 1e6, lw=0.8, label=label)
    bias.axvline((BIAS_ENABLE_AT + params.t_bias) * 1e9, color="0.5", lw=0.6)
    bias.set_xlabel("time (ns)")
    bias.set_ylabel("uA")
    bias.set_title("bias start after enable", fontsize=8)
    bias.legend(fontsize=7)

    start = axes[1][1]
    wave = waves["start"]
    start.plot(wave["time"] * 1e9, wave["v(tap0)"], lw=0.5, label="tap0")
    start.plot(wave["time"] * 1e9, wave["v(rev)"], lw=0.8, label="rev")
    start.axvline((decks.ENABLE_AT + params.t_start) * 1e9, color="0.5", lw=0.6)
    start.set_xlabel("time (ns)")
    start.set_ylabel("V")
    start.set_title("ring start from rest through osc_en", fontsize=8)
    start.legend(fontsize=7)

    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Model bench blocks at {corner} ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_cold_start(folder, corner, path):
    """Cold start from the logic bench's cycle trace: band, vctrl and phase error."""
    import csv
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    traces = sorted((folder / "traces").glob("*.csv"))
    if not traces:
        raise BenchError(f"the cold start left no trace under {folder}")
    with open(traces[0]) as stream:
        rows = [row for row in csv.DictReader(stream) if row["vctrl"] not in ("", None)]
    if not rows:
        raise BenchError(f"{traces[0]} holds no cycles")
    cycle = np.array([int(row["cycle"]) for row in rows])
    time_us = cycle / 100.0
    vctrl = np.array([float(row["vctrl"]) for row in rows])
    band = np.array([int(row["band"]) for row in rows])
    error = np.array([float(row["phase_error"]) for row in rows]) * 1e12
    lock = np.array([int(row["lock"]) for row in rows])

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.5, 6), sharex=True)
    top.step(time_us, band, where="post", lw=0.8)
    top.set_ylabel("band")
    middle.plot(time_us, vctrl, lw=0.8)
    if rows[0].get("vctrl_low") not in ("", None):
        low = np.array([float(row["vctrl_low"]) for row in rows])
        high = np.array([float(row["vctrl_high"]) for row in rows])
        middle.fill_between(time_us, low, high, color="C0", alpha=0.3, lw=0, label="within the cycle")
        middle.legend(loc="upper left", fontsize=7)
    middle.set_ylabel("vctrl (V)")
    bottom.plot(time_us, np.clip(error, -5000, 5000), lw=0.6)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time after reset (us)")
    if np.any(lock):
        for axis in (top, middle, bottom):
            axis.axvline(time_us[np.argmax(lock > 0)], color="0.5", lw=0.6)
    top.set_title(f"Cold start, logic through cocotb around the model at {corner}")
    top.title.set_fontsize(9)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--gain-plot", nargs="+", metavar="PARAMS_JSON",
                        help="draw the kept band's gain from these runs' params.json, and run nothing")
    parser.add_argument("--out", default="gain.png")
    options = parser.parse_args(argv)
    if options.gain_plot:
        plot_gain(options.gain_plot, options.out)
        return 0
    setting = spice.corner()
    folder = setting["dir"]
    wall = time.time()
    failures = []

    def attempt(name, action):
        try:
            return action()
        except Exception as error:
            failures.append(f"{name}: {error}")
            traceback.print_exc()
            return None

    # a plot that cannot be made is reported, and judges nothing
    def draw(name, action):
        try:
            action()
        except Exception as error:
            print(f"# note: {name} not drawn ({error})")

    measured = attempt("block measurements", lambda: measure_params(setting, options.workers))
    if measured is None:
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        print("# FAILED " + "; ".join(failures))
        return 1
    params, step, frequency, waves = measured
    (folder / "params.json").write_text(params.to_json())

    # measured parameters
    print(f"band_tuned = {params.band_tuned}")
    print(f"vctrl_tuned_v = {params.vctrl_tuned:.4f}")
    print(f"# band_tuned is the band that the logic keeps, vctrl_tuned its lock point on its curve")
    print(f"f_tuned_ghz = {frequency / 1e9:.5f}")
    print(f"band_step_v = {step:.4f}")
    print(f"kvco_mhz_per_v = {model.loop_values(params, params.vctrl_tuned)[1] / 1e6:.2f}")
    print(f"icp_up_ua = {params.icp_up * 1e6:.1f}")
    print(f"icp_dn_ua = {params.icp_dn * 1e6:.1f}")
    print(f"q_net_fc = {params.q_net * 1e15:.2f}")
    print(f"t_reset_ns = {params.t_reset * 1e9:.3f}")
    print(f"c_vctrl_pf = {params.c_vctrl * 1e12:.3f}")
    print(f"c_cpo_pf = {params.c_cpo * 1e12:.3f}")
    print(f"hold_tau_ns = {params.hold_tau * 1e9:.1f}")
    print(f"vmid_v = {params.vmid:.4f}")
    print(f"window_ps = {params.window * 1e12:.1f}")
    print(f"t_start_ns = {params.t_start * 1e9:.2f}")
    print(f"t_bias_ns = {params.t_bias * 1e9:.1f}")
    print("# filter " + ", ".join(f"{key} {value:.4g}" for key, value in params.filter.items()))
    for v, up, down in params.pump_points:
        print(f"# pump gain in lock at {v:.4f} V: {up * 1e6:.1f} uA (DC current {params.icp_up * 1e6:.1f} "
              f"and {params.icp_dn * 1e6:.1f} uA at the tuned point)")
    for v, load in params.c_vctrl_points:
        print(f"# varactors at {v:.4f} V: {load * 1e12:.3f} pF")
    for width, q_up, q_dn in params.pump_pulse:
        print(f"# lone pulse of {width * 1e12:.0f} ps from lock: up {q_up * 1e12:.3f} pC, "
              f"down {q_dn * 1e12:.3f} pC, DC currents {params.icp_up * width * 1e12:.3f} "
              f"and {params.icp_dn * width * 1e12:.3f} pC")

    draw("block plot", lambda: plot_blocks(params, waves, setting["name"], folder / "blocks.png",
                                            spice.netlist_source(setting["netlist"])))

    # small-signal loop at both ends of the landing window
    rows = attempt("margins", lambda: loop_figures(params))
    # every point of the kept band's landing window is judged, the lock point too
    for row in rows or []:
        print(f"# {row['end']}: vctrl {row['vctrl']:.4f} V, pump gain {row['icp'] * 1e6:.1f} uA, "
              f"Kvco {row['kvco'] / 1e6:.1f} MHz/V, varactors {row['c_var'] * 1e12:.3f} pF, "
              f"unity gain {row['crossing'] / 1e6:.3f} MHz, margin {row['margin']:.2f} deg")
        print(f"bandwidth_mhz = {row['crossing'] / 1e6:.4f}")
        print(f"phase_margin_deg = {row['margin']:.3f}")
    if rows:
        gains = [row["kvco"] for row in rows]
        print(f"# Kvco over the landing window {min(gains) / 1e6:.1f} to {max(gains) / 1e6:.1f} MHz/V, "
              f"ratio {max(gains) / min(gains):.3f}")

    # step response of the model, for the plot
    stepped = attempt("model step", lambda: model_step(params))
    if stepped is not None:
        times, errors, linear, vctrl, offset = stepped
        print(f"# model static error {offset * 1e12:.2f} ps")
        draw("step plot", lambda: plot_step(times, errors, linear, vctrl, setting["name"],
                                            folder / "model_step.png"))

    # noise estimate
    estimate = attempt("noise", lambda: noise_figures(setting, params, folder))
    if estimate is not None:
        print("# the two figures below are estimates from the kicked ISF and .noise, "
              "not a jitter measured in a run")
        print(f"jitter_rms_ps = {estimate['jitter_rms_ps']:.4f}")
        print(f"pn_1mhz_dbc = {estimate['pn_1mhz_dbc']:.2f}")
        for name, value in sorted(estimate["jitter_by_source_ps"].items(), key=lambda item: -item[1]):
            print(f"# estimate by source: {name}, {value:.4f} ps rms, "
                  f"{estimate['pn_1mhz_by_source_dbc'][name]:.1f} dBc/Hz at 1 MHz")

    # cold start with the logic
    started = attempt("cold start", lambda: cold_start(params, folder / "cold_start"))
    if started is not None:
        lock_time, result = started
        for name, when in sorted(result.get("states", {}).items(), key=lambda item: item[1]):
            print(f"# cold start: {name} at {when * 1e6:.2f} us")
        print(f"# cold start: band {result.get('band')}, model's band {params.band_tuned}")
        if result.get("band") != params.band_tuned:
            failures.append(f"the cold start kept band {result.get('band')}, while the figures "
                            f"judge band {params.band_tuned}")
        if result.get("failed_checks"):
            failures.append(f"cold start checks failed: {result['failed_checks']}")
        print(f"lock_time_us = {lock_time:.3f}")
        late = "after the timeout" if result.get("closed_late") else "at alignment"
        print(f"# cold start: closed {late}, {result.get('align_cycles')} cycles after the walk band settled")
        print(f"closing_vctrl_min_v = {result['closing_vctrl_min_v']:.4f}")
        print(f"closing_vctrl_max_v = {result['closing_vctrl_max_v']:.4f}")
        acquisition = result.get("acquisition_cycles")
        if isinstance(acquisition, int) and acquisition > 0:
            # closing to lock declared, against lock_detect.sv's acquisition limit
            print(f"# cold start: acquisition limit {model.ACQUISITION_LIMIT} reference cycles")
            print(f"acquisition_cycles = {acquisition}")
            print(f"acquisition_margin = {model.ACQUISITION_LIMIT / acquisition:.3f}")
        else:
            failures.append(f"cold start gave no acquisition time ({acquisition!r})")
        draw("cold start plot", lambda: plot_cold_start(folder / "cold_start", setting["name"],
                                                        folder / "cold_start.png"))

    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"# wall time {time.time() - wall:.0f} s")
    if failures:
        print("# FAILED " + "; ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
