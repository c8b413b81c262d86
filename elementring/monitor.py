# ============================================================================
# monitor.py : spacing monitor bench, logic reading transistor decisions
# ============================================================================
import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, logicbench, measure, spice

ROOT          = Path(__file__).resolve().parent.parent
CASE          = ROOT / "tests" / "cases" / "monitor" / "spacings.json"
LEVEL         = ROOT / "levels" / "monitor.spice"

PERIOD        = 1 / decks.F_TARGET
STEP          = PERIOD / 200             # trap, 200 steps a cycle
SOURCE_EDGE   = 25e-12
# The XOR's tail bias starts from its operating point and settles with a
# time constant of about 1.5 ns, its 1.1 V reference more slowly, and how far
# each moves depends on the level of b at t = 0 (the tail sits 0.3 V higher
# with b high). The taps are therefore advanced for each setting so that the
# tap on bus b rises at B_PHASE: b is low at the operating point and has the
# same waveform in every setting, and with spacings of 41 to 49 degrees no
# selected tap's source edge lies within 20 degrees of t = 0.
B_PHASE       = 20.0
Q_LOAD        = "2f"
CLOCK_EDGE    = 50e-12

# Bench-only switches hold avgp and avgn at a preset level from the start
# until HOLD. They stand in for .ic, which a running ngspice process cannot
# change, and are open for every measurement and decision.
# The mux passes the first edge of every tap by about 0.57 ns, 18 ps late,
# and the second within 0.3 ps, so the average is held until then.
# Because the tail is still settling, every run of a setting has the same
# timing from t = 0, and the average is settled and decided on in the first
# window pair after the release, never in a later one.
HOLD          = 0.6e-9
GAP           = 20e-12
WINDOW        = 0.2e-9
PAIR          = PERIOD + WINDOW
PAIR_END      = HOLD + GAP + PAIR
# A decision run has one clock edge, CLOCK_DELAY after the release. The
# clock then stays high, as the reference does: a decision at a small
# overdrive takes up to 0.55 ns, and a 0.25 ns high phase reset the
# StrongARM before it had decided.
CLOCK_DELAY   = 20e-12
CLOCK_EDGE_AT = HOLD + GAP + CLOCK_DELAY
REF_PERIOD    = 24 * PERIOD
CLOCK_HIGH    = REF_PERIOD / 2
# The StrongARM resets when the reference falls and the output latch then
# holds q until sync2 samples it on the next rising edge, so a decision is
# good for the logic up to the end of the high phase. Near the flip at
# ss_cold the StrongARM took 0.85 ns to regenerate and q rose 1.02 ns after
# the edge, past the 1 ns that the bench once allowed.
READ_LIMIT    = CLOCK_HIGH - 0.5e-9
READ_AGAIN    = 50e-12
RUN_LIMIT     = max(PAIR_END, CLOCK_EDGE_AT + READ_LIMIT) + 0.1e-9

# settled average: Newton steps on the drift over one whole cycle, taken
# between two equal windows at the same phase of the taps, one run a step
TRIAL_STEP    = 0.05
TOLERANCE_V   = 300e-6
NEWTON_LIMIT  = 6
SECANT_MIN    = 10e-3
TOLERANCE_LSB = 0.05
DECISION_LIMIT = 16

# the latch is set low at the operating point, so q alone cannot tell a 0
# from no decision; the StrongARM outputs that set and reset it tell
LATCH_NODES   = ("xdut.xcmp.hq", "xdut.xcmp.hqb")
SET_NODE      = "xdut.xcmp.ls1"
RESET_NODE    = "xdut.xcmp.ls2"
# the ladder spans 240 LSB from vhi to vlo
DAC_STEPS     = 240
DAC_NODES     = ("xdut.outp", "xdut.outn", "xdut.vlo")

# DAC window: 256 codes over XOR duty 0.15 to 0.65, that is 90 degrees
CODES_PER_DEG = 256 / 90

CONTROLS      = ["sel0", "sel1", "sel2", "far", "swap", "en"] + [f"d{bit}" for bit in range(8)]
TAPS          = [f"in{k}" for k in range(8)]
SAVE          = ["avgp", "avgn", "q", "clk"] + TAPS + list(DAC_NODES)
WAVE          = "settle.txt"
# in pipe mode a missing vector is only a warning
MISSING       = re.compile(r"^.*(?:checkvalid|is not available|no such vector).*$",
                           re.IGNORECASE | re.MULTILINE)

# the logic reads 32 settings: pair k near, near swapped, far, far swapped
SETTINGS      = [(pair, far, swap) for pair in range(8) for far in (0, 1) for swap in (0, 1)]
# The bench settles the near pairs first and each exchanged read right after
# its partner, so that each setting's preset and code can be predicted.
BENCH_ORDER   = sorted(SETTINGS, key=lambda key: (key[1], key[0], key[2]))


class MonitorError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# case and stimulus
# ----------------------------------------------------------------------------

def load_spacings(path=CASE):
    """Eight set spacings in degrees, 41 to 49, summing to 360."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MonitorError(f"case file {path}: {error}") from None
    values = data.get("spacings_deg") if isinstance(data, dict) else None
    if not isinstance(values, list) or len(values) != 8:
        raise MonitorError(f"{path}: spacings_deg must hold eight values")
    values = [float(value) for value in values]
    if any(not 41.0 <= value <= 49.0 for value in values):
        raise MonitorError(f"{path}: a spacing lies outside 41 to 49 degrees")
    if abs(sum(values) - 360.0) > 1e-6:
        raise MonitorError(f"{path}: spacings sum to {sum(values)}, not 360")
    if min(values) > 41.5 or max(values) < 48.5:
        raise MonitorError(f"{path}: the spacings do not reach both ends of 41 to 49 degrees")
    return values


def tap_phases(spacings):
    """Lag of each tap behind tap 0 in degrees."""
    return [float(sum(spacings[:k])) for k in range(8)]


def square_points(lag, period, edge, high, stop):
    """PWL (time, value) of a square wave of 50 % duty that rises at lag + n period.

    The wave is periodic from t = 0, so a run sees no start-up step.
    """
    if not (period > 0 and 0 < edge < period / 2 and stop > 0):
        raise MonitorError("square wave needs 0 < edge < period / 2 and a positive stop")

    def level(t):
        phase = (t - lag) % period
        if phase < edge / 2:
            return high * (0.5 + phase / edge)
        if phase < period / 2 - edge / 2:
            return high
        if phase < period / 2 + edge / 2:
            return high * (0.5 - (phase - period / 2) / edge)
        if phase < period - edge / 2:
            return 0.0
        return high * (phase - period + edge / 2) / edge

    corners = []
    first = int(np.floor((0 - lag) / period)) - 1
    last = int(np.ceil((stop - lag) / period)) + 1
    for n in range(first, last + 1):
        start = lag + n * period
        for offset in (-edge / 2, edge / 2, period / 2 - edge / 2, period / 2 + edge / 2):
            time = start + offset
            if 0 < time < stop:
                corners.append(time)
    times = [0.0] + sorted(corners) + [stop]
    return [(time, level(time)) for time in times]


def pwl_of_time(points, argument="time"):
    return f"pwl({argument}, " + ", ".join(f"{t:.6e}, {v:.6g}" for t, v in points) + ")"


def bus_taps(key):
    """Taps on bus a and bus b for a setting (select, far, swap)."""
    select, far, swap = key
    second = (select + 1 + far) % 8
    return (second, select) if swap else (select, second)


def tap_advance(spacings, key):
    """Time by which every tap is advanced, so that the tap on bus b rises at B_PHASE."""
    lag = tap_phases(spacings)[bus_taps(key)[1]]
    return ((lag - B_PHASE) / 360 * PERIOD) % PERIOD


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def deck(setting, spacings, level=LEVEL):
    """The sample's one netlist: outputs, bias, controls and the monitor level.

    Every run of a sample is a tran of this netlist in one process, so all
    of them see the same devices and the same mismatch draw.
    """
    vdd = setting["vdd"]
    phases = tap_phases(spacings)
    lines = [f"* monitor bench, outputs at {decks.F_TARGET / 1e9:.1f} GHz, spacings "
             + " ".join(f"{value:g}" for value in spacings) + " degrees",
             spice.prolog(setting),
             f".include {level}",
             "vdd vdd 0 {vdd}",
             "",
             "* bias, ib_mon into the monitor",
             "vben bias_en_src 0 {vdd}",
             "rben bias_en_src bias_en 1k",
             "xbias vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias"]
    lines += [f"c{name} {name} 0 1f" for name in ("ib0", "ib1", "ib2", "ib3", "ibuf", "icp")]

    # Ideal squares drive the output inverter of cml2cmos, which carries the
    # mixers' 50 fF beside the leg as out0..out7 do, so every input sees the
    # outputs' own source impedance and edges and the spacings below are the
    # outputs'. The inverter flips every output alike.
    # Each square is a table of time in a B source because the corners of a
    # pwl source are breakpoints, and 32 of them a cycle add half the time points.
    # v(advance) shifts all eight alike for each setting.
    lines += ["", "* outputs", "vadvance advance 0 0"]
    for k, lag in enumerate(phases):
        source_lag = (lag / 360 * PERIOD + PERIOD / 2) % PERIOD
        points = square_points(source_lag, PERIOD, SOURCE_EDGE, vdd, RUN_LIMIT + PERIOD)
        lines += [f"bsrc{k} src{k} 0 v = {pwl_of_time(points, 'time + v(advance)')}",
                  f"xon{k} in{k} src{k} 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 "
                  "ad=1.015 as=2.03 pd=7.58 ps=15.16",
                  f"xop{k} in{k} src{k} vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 "
                  "ad=2.61 as=5.22 pd=18.58 ps=37.16",
                  f"cout{k} in{k} 0 {decks.OUTPUT_LOAD}"]

    # logic outputs reach the monitor through 1 kohm
    lines += ["", "* controls"]
    for name in CONTROLS:
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} 1k"]
    lines += [f"vclk clk_src 0 {clock_pulse(vdd)}",
              "rclk clk_src clk 1k",
              f"cq q 0 {Q_LOAD}",
              "",
              "* preset of the average, bench only",
              f"vpreset_p preset_p 0 {vdd / 2:.4f}",
              f"vpreset_n preset_n 0 {vdd / 2:.4f}",
              f"vhold hold 0 pwl(0 {vdd} {HOLD:.4e} {vdd} {HOLD + 5e-12:.4e} 0)",
              "spreset_p avgp preset_p hold 0 preset_switch",
              "spreset_n avgn preset_n hold 0 preset_switch",
              f".model preset_switch sw vt={vdd / 2:.4f} vh=0 ron=0.1 roff=1e12",
              "",
              "* output latch low at the operating point, bench only",
              f".ic v({LATCH_NODES[0]})=0 v({LATCH_NODES[1]})={vdd}",
              "",
              "xdut " + " ".join(TAPS) + " sel0 sel1 sel2 far swap "
              + " ".join(f"d{bit}" for bit in range(8)) + " clk q imon en avgp avgn vdd 0 monitor",
              # The plain Newton start of the operating point never converges on this
              # deck and cost 0.5 s a run before gmin stepping; the point is the same.
              ".option method=trap klu noopiter",
              ".save " + " ".join(SAVE),
              ".end", ""]
    return "\n".join(lines)


def clock_pulse(high):
    return (f"pulse(0 {high:.6g} {CLOCK_EDGE_AT - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
            f"{CLOCK_HIGH:.4e} {REF_PERIOD:.4e})")


def control_levels(vdd, select, far, swap, code, enable=1):
    levels = {"sel0": select & 1, "sel1": (select >> 1) & 1, "sel2": (select >> 2) & 1,
              "far": far, "swap": swap, "en": enable}
    levels.update({f"d{bit}": (code >> bit) & 1 for bit in range(8)})
    return {name: vdd * value for name, value in levels.items()}


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

class Session(spice.Session):
    """One ngspice process in pipe mode that holds the sample's netlist.

    Separate ngspice processes with the same header and seed do give the same
    device parameters (the operating points of two runs of one deck agree to
    the last digit), but only while their netlists list the same devices in
    the same order, because the kit draws mismatch per instance as the
    netlist is expanded. One process for the whole sample, with only alter
    and tran between runs, keeps one draw by construction and reads the kit
    and the standard cells once.
    """

    def __init__(self, text, folder, vdd, spacings):
        super().__init__(text, folder, name="monitor")
        self.spacings = spacings
        self.vdd = vdd
        self.runs = 0
        self.pairs = 0
        self.decisions = 0
        self.decision_times = []
        self.simulated = 0.0
        self.started = False
        self.command(["set wr_singlescale", "set wr_vecnames"])

    def command(self, lines):
        text = super().command(lines)
        missing = MISSING.search(text)
        if missing:
            raise spice.SimulationError(f"{self.folder}: {missing.group(0).strip()}")
        return text

    def _start(self, preset, key, code, clocked):
        """Lines that set up a new run: the average held at preset, the setting and DAC code from the operating point."""
        self.runs += 1
        self.started = False
        pulse = clock_pulse(self.vdd if clocked else 0)
        # ngspice keeps every run's plot, about 40 MB each, and a sample runs
        # up to 180 of them, so the last run's plot is freed first
        lines = ["destroy all",
                 f"alter vpreset_p dc = {preset[0]:.9f}", f"alter vpreset_n dc = {preset[1]:.9f}",
                 f"alter vadvance dc = {tap_advance(self.spacings, key):.6e}",
                 "alter @vclk[pulse] = [ " + pulse[len("pulse("):-1] + " ]"]
        lines += [f"alter v{name} dc = {value:.6g}"
                  for name, value in control_levels(self.vdd, *key, code).items()]
        return lines

    def _until(self, time, conditions=()):
        """Run or resume the tran up to time, or until one of the other stop conditions holds."""
        command = "resume" if self.started else f"tran {STEP:.4e} {RUN_LIMIT:.4e} 0 {STEP:.4e}"
        self.started = True
        return ["delete all", f"stop when time > {time:.6e}"] + [f"stop when {text}" for text in conditions] + [command]

    def _decide(self, lines):
        """The comparator's answer to the clock edge of this run.

        The run stops as soon as q has risen or the StrongARM has reset the
        latch, and is read again every READ_AGAIN until both StrongARM outputs
        and q have settled, at the latest READ_LIMIT after the edge. At a
        small overdrive both outputs rise together before one of them wins.
        """
        self.decisions += 1
        edge = CLOCK_EDGE_AT
        full = 0.9 * self.vdd
        lines = lines + self._until(edge + READ_LIMIT, [f"v(q) > {full:.4f}", f"v({RESET_NODE}) > {full:.4f}"])
        for _ in range(int(round(READ_LIMIT / READ_AGAIN)) + 1):
            self.command(lines)
            text = self.command(["let stop_time = time[length(time) - 1]", "print stop_time",
                                 "let q_level = v(q)[length(time) - 1]", "print q_level",
                                 f"let set_level = v({SET_NODE})[length(time) - 1]", "print set_level",
                                 f"let reset_level = v({RESET_NODE})[length(time) - 1]", "print reset_level"])
            levels = spice.measures(text, ["stop_time", "q_level", "set_level", "reset_level"])
            answer = decide(levels["q_level"], levels["set_level"], levels["reset_level"], self.vdd)
            if answer is not None or levels["stop_time"] >= edge + READ_LIMIT * (1 - 1e-6):
                break
            lines = self._until(min(levels["stop_time"] + READ_AGAIN, edge + READ_LIMIT))
        self.decision_times.append(levels["stop_time"] - edge)
        self.simulated += levels["stop_time"]
        if answer is None:
            raise MonitorError(f"no decision {levels['stop_time'] - edge:.3e} s after the clock: "
                               f"q {levels['q_level']:.3f} V, set {levels['set_level']:.3f} V, "
                               f"reset {levels['reset_level']:.3f} V")
        return answer

    def settle_run(self, preset, key, code):
        """One run with the clock held low, up to the end of its window pair; returns the wave.

        A decision in the same run would kick the average inside the window
        pair by an amount that depends on its answer and on how long it took.
        """
        self.pairs += 1
        self.command(self._start(preset, key, code, clocked=False) + self._until(PAIR_END))
        wave = spice.read_table(self._write_wave())
        if wave["time"][-1] < PAIR_END * (1 - 1e-6):
            raise MonitorError(f"the run ended at {wave['time'][-1]:.4e} s, before its window pair")
        self.simulated += wave["time"][-1]
        return wave

    def decision_run(self, preset, key, code):
        """One run that decides at CLOCK_EDGE_AT, from a preset settled by settle_run."""
        return self._decide(self._start(preset, key, code, clocked=True))

    def _write_wave(self):
        path = self.folder / WAVE
        if path.exists():
            path.unlink()
        self.command([f"wrdata {WAVE} " + " ".join(SAVE)])
        return self.folder / WAVE


def decide(q, set_level, reset_level, vdd):
    """q as a bit, or None unless q and the two StrongARM outputs all stand at the levels of one answer."""
    if q > 0.9 * vdd and set_level > 0.9 * vdd and reset_level < 0.1 * vdd:
        return 1
    if q < 0.1 * vdd and reset_level > 0.9 * vdd and set_level < 0.1 * vdd:
        return 0
    return None


# ----------------------------------------------------------------------------
# settled average
# ----------------------------------------------------------------------------

def window_mean(t, v, start, stop):
    """Mean of the piecewise-linear v over [start, stop]."""
    t, v = measure.waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start}..{stop} lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def drift(wave, start, period=PERIOD, width=WINDOW):
    """Rise of (avgp, avgn) over one whole cycle, in volts.

    The two windows lie at the same phase of the taps, so the ripple
    cancels and a settled average shows no rise.
    """
    t = wave["time"]
    result = []
    for node in ("avgp", "avgn"):
        first = window_mean(t, wave[node], start, start + width)
        second = window_mean(t, wave[node], start + period, start + period + width)
        result.append(second - first)
    return np.array(result)


def jacobian(base, stepped, step):
    """Drift per volt of preset on each node, from one base run and one run per stepped node."""
    matrix = np.column_stack([(np.asarray(moved) - np.asarray(base)) / step for moved in stepped])
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-12:
        raise MonitorError("the average does not respond to its preset")
    return matrix


def newton_step(preset, rise, matrix):
    """Preset at which the affine drift vanishes."""
    return np.asarray(preset, dtype=float) - np.linalg.solve(matrix, np.asarray(rise, dtype=float))


def secant_update(matrix, step, change):
    """Broyden's update of the drift map from one more pair of runs."""
    step = np.asarray(step, dtype=float)
    change = np.asarray(change, dtype=float)
    size = float(step @ step)
    if size == 0:
        return matrix
    return matrix + np.outer(change - matrix @ step, step) / size


def start_offset(rise, matrix):
    """How far a preset lies from the settled average, per node, in volts."""
    return -np.linalg.solve(matrix, np.asarray(rise, dtype=float))


def edge_phases(t, waves, level, start, stop, period):
    """Phase in degrees of each wave's 50 % crossings against the period.

    Rising and falling crossings weigh equally (a falling one half a period
    late), so a spacing is the mean of the two edges' spacings. Returns one
    phasor per wave, to be summed over runs.
    """
    sums = []
    for index, wave in enumerate(waves):
        rising = measure.crossings(t, wave, level, "rise")
        falling = measure.crossings(t, wave, level, "fall")
        rising = rising[(rising >= start) & (rising <= stop)]
        falling = falling[(falling >= start) & (falling <= stop)]
        if rising.size == 0 or falling.size == 0:
            raise measure.MeasureError(f"wave {index} has no rising or no falling edge in the window")
        sums.append(np.mean(np.exp(2j * np.pi * rising / period))
                    + np.mean(np.exp(2j * np.pi * (falling - period / 2) / period)))
    return np.array(sums)


def undo_advance(phasors, advance, period=PERIOD):
    """Phasors of a run whose taps were advanced, turned back to the taps' own phases."""
    return np.asarray(phasors) * np.exp(2j * np.pi * advance / period)


def pooled_spacings(phasors):
    """Adjacent spacings in degrees from the runs' phasors, tap k+1 lagging tap k."""
    phases = np.degrees(np.angle(np.sum(np.atleast_2d(phasors), axis=0)))
    return np.mod(np.roll(phases, -1) - phases, 360.0)


def differential_lsb(starts):
    """Volts of (avgp - avgn) for one LSB of the model window, from the settled averages.

    starts maps (select, far, swap) to the settled (avgp, avgn). The mean of
    the far pairs lies exactly 45 degrees above that of the near pairs,
    because the spacings sum to 360.
    """
    near = [start[0] - start[1] for key, start in starts.items() if key[1] == 0]
    far = [start[0] - start[1] for key, start in starts.items() if key[1] == 1]
    if len(near) != 16 or len(far) != 16:
        raise MonitorError("16 near and 16 far settings are needed")
    slope = (np.mean(far) - np.mean(near)) / 45.0
    if not np.isfinite(slope) or slope <= 0:
        raise MonitorError(f"the average falls or stays flat from near to far pairs ({slope:.3g} V/deg)")
    return slope / CODES_PER_DEG


# ----------------------------------------------------------------------------
# one read
# ----------------------------------------------------------------------------

def pair_angle(spacings, key):
    select, far, _ = key
    return spacings[select] + (spacings[(select + 1) % 8] if far else 0.0)


class Bracket:
    """Comparator answers of one setting, from decisions on each side of the flip.

    Codes up to low answered 1 and codes from high on answered 0 on
    transistors, with high = low + 1. Any other code is answered from the
    DAC's monotonic transfer.
    """

    def __init__(self):
        self.probes = {}

    def add(self, code, answer):
        self.probes[int(code)] = int(answer)
        ones = [c for c, q in self.probes.items() if q == 1]
        zeros = [c for c, q in self.probes.items() if q == 0]
        if ones and zeros and max(ones) > min(zeros):
            raise MonitorError(f"q is 1 at code {max(ones)} but 0 at code {min(zeros)}: "
                               "the decisions are not monotonic")

    @property
    def low(self):
        ones = [c for c, q in self.probes.items() if q == 1]
        return max(ones) if ones else (-1 if 0 in self.probes else None)

    @property
    def high(self):
        zeros = [c for c, q in self.probes.items() if q == 0]
        return min(zeros) if zeros else (256 if 255 in self.probes else None)

    @property
    def closed(self):
        return self.low is not None and self.high is not None and self.high == self.low + 1

    def next_code(self, guess, tries):
        """Next code to decide, stepping from the bracket towards guess, the predicted last code of 1.

        The first step goes straight to the guess, the next is one code and
        later ones double, and an open bracket with both sides known is halved.
        """
        low, high = self.low, self.high
        if low is None and high is None:
            return int(np.clip(guess, 0, 255))
        if low is not None and high is not None:
            return (low + high) // 2
        if high is None:
            step = max(1, guess - low) if tries == 0 else 2 ** (tries - 1)
            return min(low + step, 255)
        step = max(1, high - 1 - guess) if tries == 0 else 2 ** (tries - 1)
        return max(high - step, 0)

    def answer(self, code):
        """(q, simulated) for a code; raises where the bracket says nothing."""
        if not self.closed:
            raise MonitorError("the bracket is open")
        if code <= self.low:
            return 1, code in self.probes
        if code >= self.high:
            return 0, code in self.probes
        raise MonitorError(f"code {code} lies inside the bracket {self.low}..{self.high}")


def group_fit(angles, values, angle, slope=None):
    """Value at angle from the settled values of one group, linear in the pair angle.

    With one point the slope is taken from elsewhere; with points at one
    angle only, their mean is returned.
    """
    angles = np.asarray(angles, dtype=float)
    values = np.asarray(values, dtype=float)
    if angles.size == 0 or angles.shape != values.shape:
        raise MonitorError("a group fit needs settled values at known angles")
    if angles.size >= 2 and np.ptp(angles) >= 1.0:
        return float(np.polyval(np.polyfit(angles, values, 1), angle))
    return float(np.mean(values) + (slope or 0.0) * (angle - np.mean(angles)))


def threshold_fit(differences, thresholds, difference, codes_per_volt):
    """Predicted threshold (last code of 1 plus a half) at difference, a line through earlier settings.

    With fewer than two settings, or all at one difference, the line has the
    ladder's own slope.
    """
    differences = np.asarray(differences, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if differences.size == 0 or differences.shape != thresholds.shape:
        raise MonitorError("a threshold fit needs earlier thresholds")
    if differences.size >= 2 and np.ptp(differences) > 1e-3:
        return float(np.polyval(np.polyfit(differences, thresholds, 1), difference))
    if codes_per_volt is None:
        raise MonitorError("one earlier threshold and no ladder slope")
    return float(np.mean(thresholds) + (difference - np.mean(differences)) * codes_per_volt)


def ladder_threshold(wave, code, vdd, difference):
    """Threshold (last code of 1 plus a half) predicted from the ladder alone at difference = avgp - avgn.

    The ladder's level at code is read from the run, and one LSB is its
    span over DAC_STEPS. Returns (threshold, codes per volt).
    """
    t = wave["time"]
    start, stop = HOLD + GAP, HOLD + GAP + PERIOD
    reference = window_mean(t, wave[DAC_NODES[0]] - wave[DAC_NODES[1]], start, stop)
    span = vdd - window_mean(t, wave[DAC_NODES[2]], start, stop)
    # a working ladder spans about 0.5 V
    if not span > 0.05 * vdd:
        raise MonitorError(f"the ladder spans only {span:.4f} V")
    lsb = span / DAC_STEPS
    return code + (difference - reference) / lsb, 1 / lsb


class Reader:
    """Settled average and comparator bracket of each of the 32 settings.

    The average is an RC filter, so its drift over a whole cycle is affine
    in the preset. A settling run holds the average at a preset, releases
    it and measures the drift over one window pair with the comparator idle.
    A Newton step on the drift gives the preset of the next settling run,
    until a run confirms its own preset. Decision runs from the confirmed
    preset then close the bracket on two adjacent codes, starting at the
    code that the earlier settings predict. The first setting also steps
    each node once, which gives the map that the later settings use.
    """

    def __init__(self, session, spacings, vdd):
        self.session = session
        self.spacings = spacings
        self.vdd = vdd
        self.matrix = None
        self.ladder = None
        self.settled = {}
        self.offsets = {}
        self.steps = {}
        self.drifts = {}
        self.brackets = {}
        self.predicted = {}
        self.confirmed_first = 0
        self.taps = []

    def predict_preset(self, key):
        """Preset predicted from the settled settings.

        A read with the paths exchanged is its partner's settled average plus
        the shift that the pairs already settled both ways show, a line in the
        pair angle, because the exchange moves only the shared paths.
        Otherwise the settings of the same group give a line in the angle.
        """
        if not self.settled:
            return np.array([self.vdd / 2, self.vdd / 2])
        angle = pair_angle(self.spacings, key)
        partner = (key[0], key[1], 1 - key[2])
        if partner in self.settled:
            done = [other for other in self.settled
                    if other[1:] == key[1:] and (other[0], other[1], 1 - other[2]) in self.settled]
            if not done:
                return np.array(self.settled[partner], dtype=float)
            angles = [pair_angle(self.spacings, other) for other in done]
            shifts = np.array([self.settled[other] - self.settled[(other[0], other[1], 1 - other[2])]
                               for other in done])
            return np.array([self.settled[partner][node] + group_fit(angles, shifts[:, node], angle)
                             for node in range(2)])
        groups = {}
        for other, preset in self.settled.items():
            groups.setdefault(other[1:], []).append((pair_angle(self.spacings, other), preset))
        slopes = []
        for members in groups.values():
            angles = np.array([member[0] for member in members])
            if len(members) >= 2 and np.ptp(angles) >= 1.0:
                presets = np.array([member[1] for member in members])
                slopes.append([np.polyfit(angles, presets[:, node], 1)[0] for node in range(2)])
        slope = np.mean(slopes, axis=0) if slopes else np.zeros(2)
        members = groups.get(key[1:])
        if members is None:
            # first of its group: a line through the other settings of the same swap
            members = [member for group, others in groups.items() if group[1] == key[2] for member in others]
            members = members or [member for others in groups.values() for member in others]
        angles = [member[0] for member in members]
        return np.array([group_fit(angles, [member[1][node] for member in members], angle, slope[node])
                         for node in range(2)])

    def predict_code(self, preset):
        """Last code predicted to answer 1 at this preset."""
        difference = preset[0] - preset[1]
        done = [key for key in self.brackets if key in self.settled]
        if done:
            threshold = threshold_fit([self.settled[key][0] - self.settled[key][1] for key in done],
                                      [self.brackets[key].low + 0.5 for key in done],
                                      difference, self.ladder[1] if self.ladder else None)
        elif self.ladder is not None:
            threshold = self.ladder[0] + difference * self.ladder[1]
        else:
            return 128
        return int(np.clip(np.floor(threshold), 0, 255))

    def _settle(self, preset, key, code):
        wave = self.session.settle_run(preset, key, code)
        return wave, drift(wave, HOLD + GAP)

    def _map(self, key, preset, code):
        """The first setting's drift map, from one run at the preset and one with each node stepped."""
        wave, base = self._settle(preset, key, code)
        stepped = []
        for node in range(2):
            moved = np.array(preset, dtype=float)
            moved[node] += TRIAL_STEP
            stepped.append(self._settle(moved, key, code)[1])
        self.matrix = jacobian(base, stepped, TRIAL_STEP)
        return wave, base

    def read(self, key):
        """Settle the average by Newton steps, one run each, then close the bracket from the settled preset."""
        preset = self.predict_preset(key)
        code = self.predict_code(preset)
        self.predicted[key] = (preset.copy(), code)

        if self.matrix is None:
            wave, rise = self._map(key, preset, code)
        else:
            wave, rise = self._settle(preset, key, code)
        if self.ladder is None:
            self.ladder = ladder_threshold(wave, code, self.vdd, 0.0)

        steps = 0
        offset = start_offset(rise, self.matrix)
        while abs(offset[0] - offset[1]) > TOLERANCE_V:
            if steps == NEWTON_LIMIT:
                raise MonitorError(f"setting {key}: the average is not settled after {steps} Newton steps "
                                   f"({(offset[0] - offset[1]) * 1e6:.0f} uV from its last preset)")
            steps += 1
            target = newton_step(preset, rise, self.matrix)
            wave, target_rise = self._settle(target, key, self.predict_code(target))
            if np.max(np.abs(target - preset)) > SECANT_MIN:
                self.matrix = secant_update(self.matrix, target - preset, target_rise - rise)
            preset, rise = target, target_rise
            offset = start_offset(rise, self.matrix)
        if steps == 0:
            self.confirmed_first += 1
        self.drifts[key] = rise
        self.settled[key], self.offsets[key], self.steps[key] = preset, offset, steps
        phasors = edge_phases(wave["time"], [wave[name] for name in TAPS], self.vdd / 2, HOLD, PAIR_END, PERIOD)
        self.taps.append(undo_advance(phasors, tap_advance(self.spacings, key)))

        bracket = Bracket()
        guess = self.predict_code(preset)
        for tries in range(DECISION_LIMIT):
            if bracket.closed:
                break
            code = bracket.next_code(guess, max(tries - 1, 0))
            bracket.add(code, self.session.decision_run(preset, key, code))
        if not bracket.closed:
            raise MonitorError(f"setting {key}: no bracket after {DECISION_LIMIT} decisions")
        self.brackets[key] = bracket
        print(f"# setting {key}: avgp {preset[0]:.5f} V, avgn {preset[1]:.5f} V, "
              f"drift {(rise[0] - rise[1]) * 1e6:.2f} uV a cycle after {steps} Newton steps, "
              f"bracket {bracket.low}/{bracket.high} from {len(bracket.probes)} decisions (guess {guess}), "
              f"preset predicted {(self.predicted[key][0][0] - self.predicted[key][0][1] - preset[0] + preset[1]) * 1e3:+.2f} mV off",
              flush=True)
        return bracket


# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------

def to_degrees(raw):
    """A MON_DEV register, two's complement in 1/256 degree."""
    if not 0 <= raw <= 0xFFFF:
        raise MonitorError(f"register value {raw} is not 16 bits")
    return (raw - 0x10000 if raw & 0x8000 else raw) / 256


def readings(raw_deviations):
    if len(raw_deviations) != 8:
        raise MonitorError(f"{len(raw_deviations)} deviations, eight needed")
    return np.array([45.0 + to_degrees(raw) for raw in raw_deviations])


def reading_error(reading, measured):
    reading = np.asarray(reading, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reading.shape != (8,) or measured.shape != (8,):
        raise MonitorError("eight readings and eight measured spacings are needed")
    if not (np.all(np.isfinite(reading)) and np.all(np.isfinite(measured))):
        raise MonitorError("a reading or a measured spacing is not finite")
    return float(np.max(np.abs(reading - measured)))


def write_reads(path, rows):
    columns = ["read", "sel", "far", "swap", "avgp_v", "avgn_v", "offset_lsb", "newton_steps",
               "simulated", "bracket", "trials", "code"]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] for column in columns])


def write_readings(path, spacings, measured, reading):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["pair", "set_deg", "measured_deg", "reading_deg", "error_deg"])
        for k in range(8):
            writer.writerow([k, f"{spacings[k]:.4f}", f"{measured[k]:.4f}", f"{reading[k]:.4f}",
                             f"{reading[k] - measured[k]:.4f}"])


def plot(measured, reading, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 5))
    axis.plot([41, 49], [41, 49], color="0.5", lw=1, label="ideal")
    axis.plot(measured, reading, "o", color="C0", label="reading")
    for k, (x, y) in enumerate(zip(measured, reading)):
        axis.annotate(f"{k}", (x, y), textcoords="offset points", xytext=(5, -10), fontsize=8)
    axis.set_xlim(40.5, 49.5)
    axis.set_ylim(40.5, 49.5)
    axis.set_xlabel("spacing measured at the outputs (deg)")
    axis.set_ylabel("monitor reading, 45 + deviation (deg)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def key_name(key):
    return "{}.{}.{}".format(*key)


def run_logic(job, folder):
    """The cocotb reading on Icarus; returns the results that the test wrote."""
    folder = Path(folder).resolve()
    job_path = folder / "job.json"
    results = folder / "results.json"
    job["results"] = str(results)
    job_path.write_text(json.dumps(job, indent=1))
    if results.exists():
        results.unlink()
    get_runner = logicbench.tools()
    build_dir = logicbench.build(folder)
    env = {"MONITOR_JOB": str(job_path),
           "COCOTB_RANDOM_SEED": "1",
           "OPENBLAS_NUM_THREADS": "1",
           "OMP_NUM_THREADS": "1"}
    log = folder / "logic.log"
    try:
        get_runner("icarus").test(test_module="elementring.monitor_cocotb", hdl_toplevel=logicbench.TOP,
                                  hdl_toplevel_lang="verilog", build_dir=build_dir,
                                  test_dir=folder / "logic", extra_env=env, seed=1,
                                  results_xml=str(folder / "cocotb.xml"), log_file=log)
    except (RuntimeError, SystemExit) as failure:
        raise MonitorError(f"the logic simulation failed ({failure}); see {log}") from None
    if not results.exists():
        raise MonitorError(f"the cocotb test wrote no results; see {log}")
    data = json.loads(results.read_text())
    if data.get("error"):
        raise MonitorError(f"the reading failed: {data['error']}")
    return data


def analog(setting, spacings, level, folder):
    """Settled averages, brackets and tap phases of the 32 settings, in one ngspice process."""
    with Session(deck(setting, spacings, level), folder / "spice", setting["vdd"], spacings) as session:
        reader = Reader(session, spacings, setting["vdd"])
        for key in BENCH_ORDER:
            reader.read(key)
    return reader, session


def main(argv=None):
    parser = argparse.ArgumentParser(description="spacing monitor bench")
    parser.add_argument("--workers", type=int, default=1, choices=[1],
                        help="a sample runs in one ngspice process")
    parser.add_argument("--level", default=str(LEVEL), help="monitor level file")
    parser.add_argument("--case", default=str(CASE))
    options = parser.parse_args(argv)

    try:
        setting = spice.corner()
        spacings = load_spacings(options.case)
        level = Path(options.level).resolve()
        if not level.is_file():
            raise MonitorError(f"no monitor level at {level}")
        folder = setting["dir"]
        folder.mkdir(parents=True, exist_ok=True)

        reader, session = analog(setting, spacings, level, folder)
        measured = pooled_spacings(reader.taps)
        per_run = np.array([pooled_spacings(phasors) for phasors in reader.taps])
        lsb = differential_lsb(reader.settled)
        offsets = {key: abs(offset[0] - offset[1]) / lsb for key, offset in reader.offsets.items()}
        drifts = {key: abs(rise[0] - rise[1]) / lsb for key, rise in reader.drifts.items()}
        worst = max(drifts, key=drifts.get)
        if drifts[worst] > TOLERANCE_LSB:
            raise MonitorError(f"the average of setting {worst} drifts {drifts[worst]:.3f} LSB a cycle "
                               f"from its last preset")

        job = {"brackets": {key_name(key): bracket.probes for key, bracket in reader.brackets.items()}}
        data = run_logic(job, folder)

        reading = readings(data["deviations_raw"])
        error = reading_error(reading, measured)
        spread = float(np.max(np.abs(measured - np.asarray(spacings))))

        rows = []
        for index, read in enumerate(data["reads"]):
            key = tuple(read["key"])
            bracket = reader.brackets[key]
            rows.append({"read": index, "sel": key[0], "far": key[1], "swap": key[2],
                         "avgp_v": f"{reader.settled[key][0]:.7f}", "avgn_v": f"{reader.settled[key][1]:.7f}",
                         "offset_lsb": f"{offsets[key]:.4f}", "newton_steps": reader.steps[key],
                         "simulated": " ".join(f"{code}:{q}" for code, q in sorted(bracket.probes.items())),
                         "bracket": f"{bracket.low}/{bracket.high}",
                         "trials": " ".join(f"{code}:{q}" for code, q in read["trials"]),
                         "code": read["code"]})
        write_reads(folder / "monitor_reads.csv", rows)
        write_readings(folder / "monitor_readings.csv", spacings, measured, reading)
        seed = os.environ.get("SIGNOFF_SEED")
        sample = f"mismatch sample {seed}" if seed else "no mismatch"
        plot(measured, reading, f"monitor transfer at {setting['name']}, {sample}",
             folder / "monitor_transfer.png")
    except (MonitorError, spice.SimulationError, measure.MeasureError, logicbench.LogicBenchError,
            OSError, KeyError, ValueError) as failure:
        print(f"monitor bench cannot run: {failure}", file=sys.stderr)
        return 2

    print("#   pair      set   measured  reading    error")
    for k in range(8):
        print(f"#   {k:>4} {spacings[k]:8.3f} {measured[k]:10.3f} {reading[k]:8.3f} "
              f"{reading[k] - measured[k]:8.3f}")
    print(f"# outputs measured over {len(reader.taps)} runs, largest spread between runs "
          f"{float(np.max(np.ptp(per_run, axis=0))):.4f} deg")
    print(f"# presets: drift at most {max(drifts.values()):.4f} LSB a cycle, estimated offset from the "
          f"settled average at most {max(offsets.values()):.4f} LSB (LSB {lsb * 1e3:.4f} mV of avgp - avgn)")
    print(f"reading_err_deg = {error:.4f}")
    print(f"spacing_err_max_deg = {spread:.4f}")
    print(f"decks = {session.runs}")
    print(f"window_pairs = {session.pairs}")
    print(f"decisions = {session.decisions}")
    print(f"settled_at_first_run = {reader.confirmed_first}")
    print(f"simulated_ns = {session.simulated * 1e9:.2f}")
    print(f"decision_time_max_ns = {max(session.decision_times) * 1e9:.3f}")
    print(f"decisions_simulated = {data['simulated']}")
    print(f"decisions_inferred = {data['inferred']}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
