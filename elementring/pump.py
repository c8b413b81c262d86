# ============================================================================
# pump.py : pump charge, hold settling, lock window, filter values
# ============================================================================
"""Block measurements of the detector, pump, filter, hold level and lock
detector at one corner, for the model and pump benches.

Most functions take the circuit of their design bench under benches/design
and replace its analysis with their own; the runs in lock use the pulse deck
below. Each runs in its own folder under setting["dir"].
"""
import re

import numpy as np

from . import spice
from .measure import MeasureError

BENCHES = spice.ROOT / "benches" / "design"
WAVE = "wave.txt"
REF_PERIOD = 10e-9

# window deck, the divider sliding past the reference
WINDOW_PERIOD = 5e-9
WINDOW_START = -0.7e-9
WINDOW_SLIDE = 20e-12
WINDOW_CYCLES = 70

PARTS = {"r1_ohm": ("r1", 1.0), "c1_pf": ("c1", 1e-12), "c2_pf": ("c2", 1e-12),
         "r3_ohm": ("r3", 1.0), "c3_pf": ("c3", 1e-12), "c_cpo_pf": ("c_cpo", 1e-12)}

# KLU cuts the transient decks' CPU by about a quarter; no deck here runs .noise
TRANSIENT = (".options klu",)

HOLD_START = 10e-9
HOLD_STOP = 3e-6
HOLD_BAND = 5e-3


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def circuit(text, params=None):
    """Circuit lines of a bench deck: no title, analysis or .end.

    params replaces the values of the bench's own .param lines; a name that
    the bench does not define raises.
    """
    lines = text.splitlines()[1:]
    kept = []
    inside = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not word.startswith(".end"):
            kept.append(line)
    body = "\n".join(kept)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+\s*$", re.MULTILINE)
        body, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", body)
        if count != 1:
            raise ValueError(f"the bench defines .param {name} {count} times, not once")
    return body + "\n"


def deck(setting, bench, analysis, params=None, options=()):
    text = (BENCHES / f"{bench}.sp").read_text()
    title = f"* {bench} at {setting.get('name', 'corner')} for elementring.pump"
    control = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join([title, spice.prolog(setting), circuit(text, params), *options]
                     + control + analysis + [".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def cycle_charge(t, current, start, stop):
    """Charge (C) of a current over [start, stop], trapezoids on the samples."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise MeasureError("time and current differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def low_pulse(t, v, level, after):
    """Width (s) of the first low pulse of v that starts after `after`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 3:
        raise MeasureError("waveform too short or misshapen")
    above = v > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]

    def when(index):
        return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    falls = [when(i) for i in falls if when(i) > after]
    if not falls:
        raise MeasureError("no falling edge after the given time")
    rises = [when(i) for i in rises if when(i) > falls[0]]
    if not rises:
        raise MeasureError("the pulse never ends")
    return float(rises[0] - falls[0])


def window_edges(t, inwin, level, first_edge, period, start, slide, cycles, delay=4e-9):
    """Lead and lag (s) of the divider at which inwin still reads high.

    inwin is sampled `delay` after each reference edge; in cycle k the divider
    edge sits start + k slide after the reference edge. The edges are taken
    halfway between the last cycle out and the first cycle in.
    """
    t = np.asarray(t, dtype=float)
    inwin = np.asarray(inwin, dtype=float)
    times = first_edge + period * np.arange(cycles) + delay
    if times[-1] > t[-1]:
        raise MeasureError("the run ends before the last cycle")
    high = np.interp(times, t, inwin) > level
    offset = start + slide * np.arange(cycles)
    if not high.any():
        raise MeasureError("inwin is never high")
    if high[0] or high[-1]:
        raise MeasureError("inwin is high at an end of the sweep, so the window is wider")
    inside = np.nonzero(high)[0]
    if np.any(np.diff(inside) != 1):
        raise MeasureError("inwin is high in more than one stretch")
    lead = -(offset[inside[0]] - slide / 2)
    lag = offset[inside[-1]] + slide / 2
    return float(lead), float(lag)


def settling(t, waves, final, band, start):
    """Time after `start` at which every wave has last left final +- band."""
    t = np.asarray(t, dtype=float)
    latest = start
    for wave in waves:
        outside = np.abs(np.asarray(wave, dtype=float) - final) > band
        if outside[-1]:
            raise MeasureError("a node has not settled by the end of the run")
        if outside.any():
            latest = max(latest, t[np.nonzero(outside)[0][-1] + 1])
    return float(latest - start)


def tail_constant(t, wave, final, high, low):
    """Time constant (s) of the approach to final between errors high and low."""
    t = np.asarray(t, dtype=float)
    error = np.abs(np.asarray(wave, dtype=float) - final)
    above_high = np.nonzero(error > high)[0]
    above_low = np.nonzero(error > low)[0]
    if above_high.size == 0 or above_low.size == 0:
        raise MeasureError("the error never reaches the fitting band")
    first, last = above_high[-1] + 1, above_low[-1] + 1
    if last - first < 3:
        raise MeasureError("too few points in the fitting band")
    slope = np.polyfit(t[first:last], np.log(error[first:last]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not decay")
    return float(-1 / slope)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def currents(setting, vctrl):
    """Up and down currents (A) into a held output at vctrl, from the bias."""
    vdd = setting["vdd"]
    analysis = [
        f"alter vout dc={vctrl:.5f}",
        f"alter vup dc={vdd}", "alter vupb dc=0",
        "op", "let icp_up = i(vout)", "print icp_up",
        "alter vup dc=0", f"alter vupb dc={vdd}",
        f"alter vdn dc={vdd}", "alter vdnb dc=0",
        "op", "let icp_dn = -i(vout)", "print icp_dn",
    ]
    folder = spice.run(deck(setting, "pump_iv", analysis), setting["dir"] / f"pump_iv_{vctrl * 1e3:.0f}mv")
    values = spice.measures((folder / "run.log").read_text(errors="replace"), ("icp_up", "icp_dn"))
    for name, value in values.items():
        if not 0.5e-3 < value < 5e-3:
            raise MeasureError(f"{name} = {value:.3e} A is no pump current")
    return values["icp_up"], values["icp_dn"]


def hold(setting):
    """Settling of cpo, C1 and vctrl from vss to vmid with hold engaged."""
    analysis = [f"tran 1n {HOLD_STOP:.3e} 0 1n",
                f"wrdata {WAVE} v(cpo) v(xlf.zero) v(vctrl) v(vmid)"]
    folder = spice.run(deck(setting, "pump_lf", analysis, {"vstart": 0.0}, TRANSIENT),
                       setting["dir"] / "pump_hold")
    wave = spice.read_table(folder / WAVE)
    vmid = float(wave["v(vmid)"][-1])
    if not 0.4 * setting["vdd"] < vmid < 0.55 * setting["vdd"]:
        raise MeasureError(f"vmid = {vmid:.3f} V is not a hold level")
    nodes = [wave[name] for name in ("v(cpo)", "v(xlf.zero)", "v(vctrl)")]
    t_5mv = settling(wave["time"], nodes, vmid, HOLD_BAND, HOLD_START)
    tau = tail_constant(wave["time"], wave["v(xlf.zero)"], vmid, 4 * HOLD_BAND, HOLD_BAND)
    return {"tau": tau, "t_5mv": t_5mv, "vmid": vmid}


def window(setting):
    """Half-width (s) of lock_det's window, the smaller of lead and lag."""
    stop = 3e-9 + (WINDOW_PERIOD + WINDOW_SLIDE) * (WINDOW_CYCLES + 0.5)
    params = {"tref": WINDOW_PERIOD, "slide": WINDOW_SLIDE, "start": WINDOW_START}
    analysis = [f"tran 20p {stop:.4e} 0 20p", f"wrdata {WAVE} v(inwin)"]
    folder = spice.run(deck(setting, "lockdet_window", analysis, params, TRANSIENT),
                       setting["dir"] / "lock_det")
    wave = spice.read_table(folder / WAVE)
    lead, lag = window_edges(wave["time"], wave["v(inwin)"], setting["vdd"] / 2, 3e-9,
                             WINDOW_PERIOD, WINDOW_START, WINDOW_SLIDE, WINDOW_CYCLES,
                             delay=WINDOW_PERIOD / 2)
    return min(lead, lag)


def _own_analysis(bench):
    """The .control lines of a bench, for a function that needs its printed figures."""
    text = (BENCHES / f"{bench}.sp").read_text()
    match = re.search(r"^\.control\s*\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{bench}.sp has no .control block")
    return [line for line in match.group(1).splitlines() if "num_threads" not in line]


def filter_values(setting):
    """The lf cell's R and C values at the corner and the pump's capacitance on cpo.

    C2 takes in the cpo side's switch junctions and wiring, C3 the vctrl side's.
    """
    analysis = _own_analysis("pump_parts")
    folder = spice.run(deck(setting, "pump_parts", analysis), setting["dir"] / "pump_parts")
    return parts((folder / "run.log").read_text(errors="replace"))


def parts(log_text):
    printed = spice.measures(log_text, PARTS)
    values = {name: printed[key] * scale for key, (name, scale) in PARTS.items()}
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"{name} = {value} is not a positive value")
    return values


# ----------------------------------------------------------------------------
# Pulse deck
# ----------------------------------------------------------------------------

# The bias feeds the pump; its other legs go into resistors near their
# working points.
BIAS_LOADS = """xbias  vdd 0 {enable} ib0 ib1 ib2 ib3 ibuf icp imon bias
rb0    ib0    0      7k
rb1    ib1    0      7k
rb2    ib2    0      7k
rb3    ib3    0      7k
rbuf   ibuf   0      1.7k
rmon   imon   0      7k"""


def bias_loads(enable):
    return BIAS_LOADS.format(enable=enable)


# The detector sees ref and div through the loop's own input buffers and lock
# detector, and the pump drives the filter with the varactors' load on vctrl.
PULSE_DECK = """* pump pulses from lock, charge into the filter
{prolog}
vdd    vdd    0      {vdd}
vbias  bias_s 0      {vdd}
rbias  bias_s bias_en 1k
vcpen  cpen_s 0      pwl(0 0 1n 0 1.1n {vdd})
rcpen  cpen_s cp_en  1k
vhold  hold   0      0
vholdb holdb  0      {vdd}
{bias}

* reference and divider, 40 ps edges through 200 ohm
vref   refs   0      pwl({ref})
vdiv   divs   0      pwl({div})
rref   refs   ref    200
rdiv   divs   div    200
cref   ref    0      5f
cdiv   div    0      5f

* detector inputs as in pll_top
xrefbuf ref   0 0 vdd vdd ref_d sky130_fd_sc_hd__buf_2
xdivd  div    0 0 vdd vdd div_d sky130_fd_sc_hd__buf_2
xlock  ref_d div_d inwin vdd 0 lock_det
xpfd   ref_d div_d cp_en up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb out icp bias_en vdd 0 cp
vprobe out    cpo    0
xlf    cpo vctrl hold holdb vmid 0 lf
xvmid  vdd 0 bias_en vmid vmid_buf
cvar   vctrl  0      {cvar:.4e}

* wire load, as in pll_top
cw_refd ref_d 0      5f
cw_divd div_d 0      5f
cw_win inwin  0      5f
cw_vc  vctrl  0      20f
cw_cpo cpo    0      10f
cw_vm  vmid   0      20f
{grid}
.ic v(cpo)={vpoint:.5f} v(vctrl)={vpoint:.5f} v(xlf.zero)={vpoint:.5f} v(xcp.dump)={vpoint:.5f}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata {wave} i(vprobe) v(cpo) v(xcp.dump) v(xpfd.rstb)
.endc
.end
"""

CLOCK_EDGE = 40e-12
# the pulses and their hand-overs lie within this span of the reference edge
GRID_SPAN = (-0.35e-9, 1.2e-9)


def clock_wave(edges, period, vdd):
    """pwl points of a clock that rises at each of the given edges."""
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + period / 2
        points += [(edge, 0.0), (edge + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def grid_source(edges, spacing, span=GRID_SPAN):
    """A bench-only source whose pwl corners put a time point every `spacing` around each edge."""
    count = int(round((span[1] - span[0]) / spacing))
    points = [0.0]
    for edge in edges:
        points += list(edge + span[0] + spacing * np.arange(count))
    values = " ".join(f"{t:.6e} {1e-3 * (k % 2):g}" for k, t in enumerate(points))
    return f"* time points around the pulses\nvgrid  grid   0      pwl({values})\nrgrid  grid   0      1meg\n"


def pulse_deck(setting, edges, offsets, c_vctrl, vctrl, step, stop, period=REF_PERIOD, grid=None):
    """The pulse deck with the divider offset from each reference edge (positive: late).

    With grid, time points come every `grid` seconds around each edge and
    `step` bounds the step elsewhere.
    """
    vdd = setting["vdd"]
    return PULSE_DECK.format(prolog=spice.prolog(setting), vdd=f"{vdd:.4f}", bias=bias_loads("bias_en"),
                             ref=clock_wave(edges, period, vdd),
                             div=clock_wave(np.asarray(edges) + np.asarray(offsets), period, vdd),
                             cvar=c_vctrl, vpoint=vctrl, step=step, stop=stop, wave=WAVE,
                             grid=grid_source(edges, grid) if grid else "")


# ----------------------------------------------------------------------------
# Transfer in lock
# ----------------------------------------------------------------------------

TRANSFER_FIRST = 3e-9
TRANSFER_LOCKED = 3
# a cycle's charge is taken from this long before its reference edge
TRANSFER_LEAD = 2.5e-9
# After each pwl corner ngspice steps at about a sixth of the gap, so a 20 ps
# grid gives about 3 ps steps through the pulses and 50 ps elsewhere. Against
# a 4 ps step throughout this moves a cycle's charge by about 1 fC and the
# slope by 1 %, at a fifth of the CPU.
TRANSFER_STEP = 50e-12
TRANSFER_GRID = 20e-12
GAIN_SPAN = 20e-12


def transfer_schedule(skews, locked=TRANSFER_LOCKED, period=REF_PERIOD, trailing=True):
    """Reference edges, divider offsets and the cycle of each skew.

    Every skewed cycle is followed by a locked one, so that each starts from
    the state of lock. Without trailing the run ends with the last skew,
    whose locked cycle would only be printed.
    """
    offsets = [0.0] * locked
    cycles = []
    for skew in skews:
        cycles.append(len(offsets))
        offsets += [skew, 0.0]
    if not trailing and cycles:
        offsets.pop()
    edges = TRANSFER_FIRST + period * np.arange(len(offsets))
    return edges, np.array(offsets), cycles


def transfer_charges(t, current, cpo, edges, cycles, c_cpo, period=REF_PERIOD):
    """Charge (C) into the filter in each given cycle, the pump's own capacitance included."""
    charges = []
    for index in cycles:
        start = edges[index] - TRANSFER_LEAD
        stop = start + period
        held = c_cpo * (np.interp(stop, t, cpo) - np.interp(start, t, cpo))
        charges.append(cycle_charge(t, current, start, stop) + held)
    return charges


def small_gain(skews, charges, span=GAIN_SPAN):
    """Least-squares slope (A) of charge against skew within +-span, and its zero-skew charge."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    near = np.abs(skews) <= span * (1 + 1e-9)
    if np.count_nonzero(near) < 3 or not np.any(skews[near] < 0) or not np.any(skews[near] > 0):
        raise MeasureError("the gain needs skews on both sides of zero within its span")
    slope, intercept = np.polyfit(skews[near], charges[near], 1)
    if not slope > 0:
        raise MeasureError(f"the charge falls as the divider lags ({slope:.3e} A)")
    return float(slope), float(intercept)


def transfer(setting, vctrl, c_vctrl, c_cpo, skews, name, trailing=True):
    """Charge of one settled cycle at each skew, from lock at vctrl, in one run.

    The locked cycles after the skews come in their order; without trailing
    the last skew has none.
    """
    edges, offsets, cycles = transfer_schedule(skews, trailing=trailing)
    stop = edges[-1] + REF_PERIOD - TRANSFER_LEAD + 0.1e-9
    deck = pulse_deck(setting, edges, offsets, c_vctrl, vctrl, TRANSFER_STEP, stop, grid=TRANSFER_GRID)
    folder = spice.run(deck, setting["dir"] / name)
    wave = spice.read_table(folder / WAVE)
    charges = transfer_charges(wave["time"], wave["i(vprobe)"], wave["v(cpo)"], edges, cycles, c_cpo)
    locked = transfer_charges(wave["time"], wave["i(vprobe)"], wave["v(cpo)"], edges,
                              [index + 1 for index in cycles if index + 1 < edges.size], c_cpo)
    return list(zip(skews, charges)), locked, wave


def reset_pulse(wave, vdd):
    """Width (s) of the detector's reset pulse in the last locked cycle before the skews."""
    after = TRANSFER_FIRST + (TRANSFER_LOCKED - 1) * REF_PERIOD - 0.1e-9
    return low_pulse(wave["time"], wave["v(xpfd.rstb)"], vdd / 2, after)
