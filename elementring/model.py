# ============================================================================
# model.py : edge-by-edge loop model and small-signal loop
# ============================================================================
"""Between detector events the pump current is constant, so the filter

    dx/dt = A x + b i,      x = (v_cpo, v_c1, v_vctrl)

is advanced exactly in its eigenmodes, together with the integral of vctrl
that moves the oscillator's phase.
"""
import json
import math
from dataclasses import KW_ONLY, asdict, dataclass, field, fields

import numpy as np
from scipy import signal
from scipy.interpolate import PchipInterpolator

from . import loopfilter

FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
# pump current is re-read from cpo this often while it follows the I-V curve
PUMP_STEP = 20e-12
# osc_en low this long lets the tanks decay, so the next start is from rest
REST_TIME = 20e-9
# vctrl is sampled this often inside a cycle while the pump can act
TRACK_STEP = 20e-12
# a count slip falls this many cycles into a band's dwell, inside its count
SLIP_CYCLE = 40
# The final counts gate 256 reference cycles (band_search.sv), so a count is
# the target frequency over 256.
FINAL_GATE = 256
# A closed loop that has not declared lock within this many reference cycles
# counts as a loss of lock (lock_detect.sv's ACQ_LIMIT).
ACQUISITION_LIMIT = 512


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

@dataclass
class Params:
    corner: str
    _: KW_ONLY
    ref_hz: float = 100e6
    divide: int = 24
    tuning: dict
    icp_up: float
    icp_dn: float
    q_net: float
    t_reset: float
    filter: dict
    c_vctrl: float
    c_cpo: float
    vmid: float
    hold_tau: float
    window: float
    t_start: float
    t_bias: float
    supply: float = 1.8
    reversed_ratio: float = 0.913
    measured_bands: list = field(default_factory=list)
    band_tuned: int = -1
    vctrl_tuned: float = None
    c_vctrl_points: list = field(default_factory=list)
    pump_points: list = field(default_factory=list)
    pump_iv: list = field(default_factory=list)
    pump_pulse: list = field(default_factory=list)

    def __post_init__(self):
        self.tuning = _tuning(self.tuning)
        self.filter = {key: _number(self.filter, key) for key in _keys(self.filter, FILTER_KEYS)}
        try:
            self.measured_bands = [int(band) for band in self.measured_bands]
            self.c_vctrl_points = [tuple(float(x) for x in point) for point in self.c_vctrl_points]
            self.pump_points = [tuple(float(x) for x in point) for point in self.pump_points]
            self.pump_iv = [tuple(float(x) for x in point) for point in self.pump_iv]
            self.pump_pulse = [tuple(float(x) for x in point) for point in self.pump_pulse]
        except (TypeError, ValueError) as error:
            raise ModelError(f"a list of points is garbled ({error})") from None
        if isinstance(self.band_tuned, bool) or not isinstance(self.band_tuned, int):
            raise ModelError(f"band_tuned {self.band_tuned!r} is not an integer")
        self.check()

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner must be a name")
        if isinstance(self.divide, bool) or not isinstance(self.divide, int) or self.divide < 1:
            raise ModelError(f"divide {self.divide!r} is not a positive integer")
        positive = ("ref_hz", "icp_up", "icp_dn", "t_reset", "c_vctrl", "hold_tau", "window",
                    "supply", "reversed_ratio")
        for name in positive:
            value = getattr(self, name)
            if not _finite(value) or value <= 0:
                raise ModelError(f"{name} = {value!r} must be a positive number")
        for name in ("q_net", "c_cpo", "vmid", "t_start", "t_bias"):
            value = getattr(self, name)
            if not _finite(value):
                raise ModelError(f"{name} = {value!r} is not a number")
        for name in ("c_cpo", "t_start", "t_bias"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} is negative")
        if not 0 < self.vmid < self.supply:
            raise ModelError(f"vmid {self.vmid} lies outside the supply")
        if self.pump_iv:
            volts = [point[0] for point in self.pump_iv]
            if len(volts) < 2 or np.any(np.diff(volts) <= 0) or any(len(p) != 3 for p in self.pump_iv):
                raise ModelError("pump_iv must hold (v_cpo, i_up, i_dn) rows with v_cpo rising")
            if not all(math.isfinite(x) for point in self.pump_iv for x in point):
                raise ModelError("pump_iv holds a value that is not a number")
        if self.pump_pulse:
            widths = [point[0] for point in self.pump_pulse]
            if any(len(p) != 3 for p in self.pump_pulse) or widths[0] <= 0 \
                    or np.any(np.diff(widths) <= 0):
                raise ModelError("pump_pulse must hold (width, q_up, q_dn) rows, widths rising from above 0")
            if not all(math.isfinite(x) and x > 0 for point in self.pump_pulse for x in point[1:]):
                raise ModelError("pump_pulse charges must be positive numbers")
        if self.vctrl_tuned is not None and not _finite(self.vctrl_tuned):
            raise ModelError(f"vctrl_tuned = {self.vctrl_tuned!r} is not a number")
        for key, value in self.filter.items():
            if value <= 0:
                raise ModelError(f"filter {key} = {value} must be positive")
        if self.window >= 0.5 / self.ref_hz:
            raise ModelError("the lock window spans half a reference period or more")

    def to_json(self):
        data = asdict(self)
        data["tuning"] = {str(band): [list(p) for p in points] for band, points in self.tuning.items()}
        return json.dumps(data, indent=1, allow_nan=False)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"parameters are not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError("parameters are not a JSON object")
        known = {item.name for item in fields(cls) if item.name != "_"}
        unknown = set(data) - known
        if unknown:
            raise ModelError(f"unknown parameters {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ModelError(f"parameters incomplete ({error})") from None


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(mapping, key):
    value = mapping[key]
    if not _finite(value):
        raise ModelError(f"{key} = {value!r} is not a number")
    return float(value)


def _keys(mapping, wanted):
    if not isinstance(mapping, dict) or set(mapping) != set(wanted):
        raise ModelError(f"expected exactly the keys {wanted}, got {mapping!r}")
    return wanted


def _tuning(table):
    if not isinstance(table, dict) or not table:
        raise ModelError("tuning must map bands to points")
    result = {}
    for band, points in table.items():
        try:
            code = int(band)
        except (TypeError, ValueError):
            raise ModelError(f"band {band!r} is not an integer") from None
        if str(code) != str(band).strip():
            raise ModelError(f"band {band!r} is not an integer")
        if not 0 <= code <= 15:
            raise ModelError(f"band {code} lies outside 0..15")
        try:
            pairs = [(float(v), float(f)) for v, f in points]
        except (TypeError, ValueError):
            raise ModelError(f"band {code}: points are not (vctrl, frequency) pairs") from None
        if len(pairs) < 2:
            raise ModelError(f"band {code}: fewer than two points")
        volts = np.array([p[0] for p in pairs])
        freqs = np.array([p[1] for p in pairs])
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
            raise ModelError(f"band {code}: a point is not a number")
        if np.any(np.diff(volts) <= 0):
            raise ModelError(f"band {code}: vctrl does not rise")
        if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
            raise ModelError(f"band {code}: frequency does not rise with vctrl")
        result[code] = pairs
    return result


# ----------------------------------------------------------------------------
# oscillator and filter
# ----------------------------------------------------------------------------

class Curve:
    """Tuning curve of one band, monotone cubic between points, linear beyond."""

    def __init__(self, points):
        volts = np.array([p[0] for p in points])
        freqs = np.array([p[1] for p in points])
        self.low, self.high = volts[0], volts[-1]
        self.spline = PchipInterpolator(volts, freqs)
        self.derivative = self.spline.derivative()
        self.slopes = (float(self.derivative(self.low)), float(self.derivative(self.high)))

    def __call__(self, v):
        if v < self.low:
            return float(self.spline(self.low)) + self.slopes[0] * (v - self.low)
        if v > self.high:
            return float(self.spline(self.high)) + self.slopes[1] * (v - self.high)
        return float(self.spline(v))

    def slope(self, v):
        if v < self.low:
            return self.slopes[0]
        if v > self.high:
            return self.slopes[1]
        return float(self.derivative(v))

    def inverse(self, frequency):
        """vctrl at which the band reaches a frequency."""
        low, high = self.low - 2.0, self.high + 2.0
        if not self(low) < frequency < self(high):
            raise ModelError(f"{frequency / 1e9:.4f} GHz is beyond the band's reach")
        for _ in range(200):
            middle = 0.5 * (low + high)
            if self(middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def network(params):
    """Conductance matrix and node capacitances of lf, nodes (cpo, c1, vctrl)."""
    r1, c1, c2, r3, c3 = (params.filter[key] for key in FILTER_KEYS)
    g1, g3 = 1 / r1, 1 / r3
    conductance = np.array([[-(g1 + g3), g1, g3],
                            [g1, -g1, 0.0],
                            [g3, 0.0, -g3]])
    capacitance = np.array([c2 + params.c_cpo, c1, c3 + params.c_vctrl])
    return conductance, capacitance


def state_matrix(params):
    """A and b of dx/dt = A x + b i, pump current i into cpo."""
    conductance, capacitance = network(params)
    return conductance / capacitance[:, None], np.array([1 / capacitance[0], 0.0, 0.0])


def _phi(rate, dt):
    """(e^(rate dt) - 1) / rate and (e^(rate dt) - 1 - rate dt) / rate^2, exact near zero."""
    x = rate * dt
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, rate)
    first = np.where(small, dt * (1 + x / 2 + x * x / 6), np.expm1(x) / safe)
    second = np.where(small, dt * dt * (0.5 + x / 6 + x * x / 24), (np.expm1(x) - x) / safe ** 2)
    return first, second


class Filter:
    """Exact step of the lf network under a constant source.

    C dx/dt = G x + s, with G symmetric, is diagonalised once through
    C^-1/2 G C^-1/2, so a step needs no matrix exponential. The hold
    switches add the same conductance per capacitance on every node, which
    only shifts the eigenvalues.
    """

    def __init__(self, params):
        conductance, capacitance = network(params)
        root = np.sqrt(capacitance)
        rates, basis = np.linalg.eigh(conductance / root[:, None] / root[None, :])
        self.capacitance = capacitance
        self.rates = rates
        self.to_nodes = basis / root[:, None]
        self.to_modes = basis.T * root[None, :]

    def step(self, x, current, dt, hold_rate=0.0, hold_level=0.0):
        """Node voltages after dt, and the integral of vctrl over the step."""
        source = np.array([current / self.capacitance[0], 0.0, 0.0]) + hold_rate * hold_level
        rates = self.rates - hold_rate
        modes = self.to_modes @ x
        drive = self.to_modes @ source
        first, second = _phi(rates, dt)
        end = np.exp(rates * dt) * modes + drive * first
        area = modes * first + drive * second
        return self.to_nodes @ end, float(self.to_nodes[2] @ area)

    def vctrl_at(self, x, current, times, hold_rate=0.0, hold_level=0.0):
        """vctrl at each of the times (an array) after x under a constant source."""
        source = np.array([current / self.capacitance[0], 0.0, 0.0]) + hold_rate * hold_level
        rates = self.rates - hold_rate
        modes = self.to_modes @ x
        drive = self.to_modes @ source
        first, _ = _phi(rates[:, None], np.asarray(times, dtype=float)[None, :])
        end = np.exp(rates[:, None] * times[None, :]) * modes[:, None] + drive[:, None] * first
        return self.to_nodes[2] @ end


# ----------------------------------------------------------------------------
# plant
# ----------------------------------------------------------------------------

@dataclass
class CycleOut:
    div_edges: list
    rev: bool
    inwin: bool
    vctrl: float
    phase_error: float
    vctrl_low: float = math.nan
    vctrl_high: float = math.nan


class Plant:
    """pfd, cp, lf, vmid_buf, oscillator, div24, order_det and lock_det, edge by edge.

    Time zero is power-up and a reference rising edge. The bias is ready
    t_bias (plus bias_delay) after bias_en rises, and bias_en is taken as high
    from time zero unless a cycle says otherwise. The hold switches pull
    towards vmid only while the bias is ready, because vmid_buf runs from the
    bias. A start from rest reaches full amplitude t_start after osc_en rises
    (or after the bias, if later), and the divider then begins at phase0 the
    first time and at a seeded random phase after.

    release_delay is the time after a reference edge at which a rising cp_en
    frees the detector (the logic releases it on the falling reference edge).

    Faults for the logic bench: reverse_at flips the running ring into the
    reversed mode at that time (reverse() does it at once), and count_slips
    maps a band to an edge (+1) added to or (-1) dropped from what the
    divider shows during each open-loop dwell in that band, so that its
    count reads one off.
    """

    def __init__(self, params, *, seed=1, band_offset_hz=0.0, reversed_starts=0,
                 div_dead=False, pump_dead=False, phase0=0.0, bias_delay=0.0,
                 reverse_at=None, count_slips=None, release_delay=0.0):
        if not _finite(phase0) or not _finite(band_offset_hz):
            raise ModelError("phase0 and band_offset_hz must be numbers")
        if not _finite(release_delay) or not 0 <= release_delay < 1 / params.ref_hz:
            raise ModelError("release_delay must lie within one reference period")
        if not _finite(bias_delay) or bias_delay < 0:
            raise ModelError("bias_delay must be a number of seconds, 0 or more")
        if reverse_at is not None and not _finite(reverse_at):
            raise ModelError("reverse_at must be a time in seconds")
        slips = {}
        for band, edges in (count_slips or {}).items():
            if int(edges) not in (-1, 1) or int(band) not in params.tuning:
                raise ModelError(f"count slip {band!r}: {edges!r} needs a tuned band and +1 or -1")
            slips[int(band)] = int(edges)
        self.params = params
        self.period = 1 / params.ref_hz
        self.curves = {band: Curve(points) for band, points in params.tuning.items()}
        self.band_offset_hz = float(band_offset_hz)
        self.reversed_starts = int(reversed_starts)
        self.div_dead = div_dead
        self.pump_dead = pump_dead
        self.random = np.random.default_rng(seed)
        self.filter = Filter(params)
        self.bias_delay = float(bias_delay)
        self.release_delay = float(release_delay)
        self.reverse_at = None if reverse_at is None else float(reverse_at)
        self.count_slips = slips
        self.dwell = 0
        self.compliance = None
        if params.pump_iv:
            volts, up, down = (np.array(column) for column in zip(*params.pump_iv))
            lock = params.vctrl_tuned if params.vctrl_tuned is not None else params.vmid
            up_lock, down_lock = np.interp(lock, volts, up), np.interp(lock, volts, down)
            if up_lock <= 0 or down_lock <= 0:
                raise ModelError("pump_iv gives no current at the lock point")
            self.compliance = (volts, np.clip(up / up_lock, 0, None), np.clip(down / down_lock, 0, None))
        self.pulse = None
        if params.pump_pulse:
            widths, up, down = (np.array((0.0,) + column) for column in zip(*params.pump_pulse))
            self.pulse = (widths, np.diff(up) / np.diff(widths), np.diff(down) / np.diff(widths))

        # filter, oscillator and divider
        self.x = np.zeros(3)
        self.phase = float(phase0) % 1.0
        self.index = 0
        self.band = None
        self.bias_on = True
        self.bias_at = params.t_bias + self.bias_delay
        self.osc_en = False
        self.running_at = math.inf
        self.ringing = False
        self.first_ring = True
        self.off_since = -math.inf
        self.starts = 0
        self.reversed = False
        # order_det powers up with rev high in the transistor start run
        self.rev = True

        # detector and edge record
        self.up = False
        self.down = False
        self.reset_end = None
        self.lone_since = None
        self.cp_en = False
        self.shifts = [(0, 0.0)]
        self.recent = []
        self.charge = 0.0
        self.tracking = False
        self.low = self.high = math.nan

    # ---- present state ----
    @property
    def time(self):
        return self.index * self.period

    @property
    def cpo(self):
        return float(self.x[0])

    @property
    def c1(self):
        return float(self.x[1])

    @property
    def vctrl(self):
        return float(self.x[2])

    def frequency(self, band, vctrl=None):
        """Oscillator frequency in the present mode at a vctrl (default the present one)."""
        if band not in self.curves:
            raise ModelError(f"band {band} has no tuning curve")
        v = self.vctrl if vctrl is None else vctrl
        f = self.curves[band](v) + self.band_offset_hz
        return f * self.params.reversed_ratio if self.reversed else f

    # ---- reference edges ----
    def _shift(self, edge):
        shift = 0.0
        for first, value in self.shifts:
            if edge >= first:
                shift = value
        return shift

    def reference_edge(self, edge):
        """Time of reference rising edge number `edge` seen by the detector."""
        return edge * self.period + self._shift(edge)

    def step_reference(self, seconds):
        """Delay the reference by `seconds` (advance it when negative).

        The shift applies from the next reference edge that has not been
        simulated. A negative step cannot move that edge before the start of
        its cycle, so it applies from the edge after it, and the cycle then
        holds two reference edges.
        """
        if not _finite(seconds):
            raise ModelError(f"reference step {seconds!r} is not a number")
        total = self._shift(self.index) + seconds
        if abs(total) >= 0.5 * self.period:
            raise ModelError("the reference shift must stay under half a period")
        first = self.index if total >= 0 else self.index + 1
        self.shifts = [(edge, value) for edge, value in self.shifts if edge < first]
        self.shifts.append((first, total))

    # ---- state from a transistor run ----
    def set_state(self, cpo, c1, vctrl, phase_error, band=None):
        """Start the closed loop from node voltages and a divider-minus-reference time.

        The ring is taken as running in the wanted mode with the bias ready,
        and phase_error places the divider edge against the next reference edge.
        """
        for name, value in (("cpo", cpo), ("c1", c1), ("vctrl", vctrl), ("phase_error", phase_error)):
            if not _finite(value):
                raise ModelError(f"{name} = {value!r} is not a number")
        if abs(phase_error) >= 0.5 * self.period:
            raise ModelError("phase_error must be under half a reference period")
        band = band if band is not None else (self.band if self.band is not None else self.params.band_tuned)
        if band not in self.curves:
            raise ModelError("set_state needs a band: pass one, run a cycle first or set band_tuned")
        self.band = band
        self.x = np.array([cpo, c1, vctrl], dtype=float)
        self.bias_at = -math.inf
        self.osc_en = True
        self.running_at = -math.inf
        self.ringing = True
        self.first_ring = False
        self.starts = max(self.starts, 1)
        self.reversed = False
        self.rev = False
        self.up = self.down = False
        self.reset_end = None
        self.lone_since = None
        self.cp_en = True

        rate = self.frequency(band) / self.params.divide
        reference = self.reference_edge(self.index)
        edge = reference + phase_error
        if edge >= self.time:
            self.phase = 1.0 - (edge - self.time) * rate
            self.recent = []
        else:
            self.phase = (self.time - edge) * rate
            self.recent = [edge]
            # the divider edge came first, so down is on until the reference arrives
            self.down = True
            self.lone_since = edge
        if not 0 <= self.phase <= 1:
            raise ModelError("phase_error is beyond one divider period")

    # ---- faults ----
    def reverse(self):
        """Flip the running ring into the reversed mode, which then sustains."""
        if self.ringing:
            self.reversed = True

    # ---- one reference cycle ----
    def cycle(self, band, hold, cp_en, osc_en, bias_en=True):
        """Advance one reference period with the controls held for the whole of it."""
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or band not in self.curves:
            raise ModelError(f"band {band!r} has no tuning curve")
        open_dwell = band == self.band and hold and not cp_en
        self.dwell = self.dwell + 1 if open_dwell else 0
        self.band = int(band)
        start = self.time
        stop = (self.index + 1) * self.period
        if self.reverse_at is not None and start >= self.reverse_at and self.ringing:
            self.reverse_at = None
            self.reverse()

        # bias, then the ring's controls at the reference edge
        if not bias_en and self.bias_on:
            self.bias_on = False
            self.bias_at = math.inf
            if self.osc_en:
                self.running_at = math.inf
                self.ringing = False
                self.off_since = start
        elif bias_en and not self.bias_on:
            self.bias_on = True
            self.bias_at = start + self.params.t_bias + self.bias_delay
            if self.osc_en and osc_en:
                self._osc_on(start)
        if osc_en and not self.osc_en:
            self._osc_on(start)
        elif not osc_en and self.osc_en:
            self.running_at = math.inf
            self.ringing = False
            self.off_since = start
        self.osc_en = bool(osc_en)
        self.tracking = bool(cp_en)
        self.low = self.high = self.vctrl
        if not cp_en:
            self.up = self.down = False
            self.reset_end = None
            self.lone_since = None

        # cp_en follows this edge by the logic's clock-to-output delay, so a
        # detector released now misses the reference edge that released it
        pending = [self.reference_edge(edge) for edge in (self.index, self.index + 1)]
        first = start + self.release_delay if cp_en and not self.cp_en else start - 1.0
        pending = [t for t in pending if start <= t < stop and t > first]
        self.cp_en = bool(cp_en)
        edges = []
        t = start
        while True:
            if self.reset_end is not None and self.reset_end <= t:
                self.up = self.down = False
                self.reset_end = None
                self.lone_since = None
            for reference in [r for r in pending if r <= t]:
                pending.remove(reference)
                if cp_en:
                    self._detector(reference, "ref")
            if not self.ringing and self.running_at <= t:
                self._ring_up()
            if t >= stop:
                break

            # next event: reference, end of reset, ring start, bias, end of cycle
            horizon = min([stop] + pending)
            if self.reset_end is None and (self.up or self.down):
                corner = self._pulse_corner(t)
                if corner is not None:
                    horizon = min(horizon, corner)
                elif self.compliance is not None:
                    horizon = min(horizon, t + PUMP_STEP)
            if self.reset_end is not None:
                horizon = min(horizon, self.reset_end)
            if not self.ringing:
                horizon = min(horizon, max(self.running_at, t))
            holding = hold and t >= self.bias_at
            if hold and t < self.bias_at:
                horizon = min(horizon, self.bias_at)
            if horizon <= t:
                continue

            current = self._current(cp_en, t)
            edge = self._advance(t, horizon, current, holding)
            self.charge += current * ((horizon if edge is None else edge) - t)
            if edge is None:
                t = horizon
                continue
            t = edge
            self.phase = 0.0
            if not self.div_dead:
                edges.append(float(edge - start))
                self.recent.append(edge)
                if cp_en and edge > first:
                    self._detector(edge, "div")

        if self.ringing:
            self.rev = self.reversed
        error = self._phase_error()
        self.index += 1
        slip = self.count_slips.get(self.band) if self.dwell == SLIP_CYCLE else None
        if slip is not None and edges:
            edges = self._slip(edges, slip)
        return CycleOut(div_edges=edges, rev=bool(self.rev),
                        inwin=bool(np.isfinite(error) and abs(error) < self.params.window),
                        vctrl=self.vctrl, phase_error=error,
                        vctrl_low=min(self.low, self.vctrl), vctrl_high=max(self.high, self.vctrl))

    def _slip(self, edges, slip):
        """The cycle's divider edges with one dropped or one added half a period on."""
        if slip < 0:
            return edges[1:]
        extra = (edges[0] + 0.5 * self.period) % self.period
        return sorted(edges + [extra])

    # ---- ring start ----
    def _osc_on(self, t):
        if t - self.off_since >= REST_TIME * (1 - 1e-9) or self.starts == 0:
            self.starts += 1
            self.reversed = self.starts <= self.reversed_starts
        self.running_at = max(t, self.bias_at) + self.params.t_start

    def _ring_up(self):
        self.ringing = True
        if not self.first_ring:
            self.phase = float(self.random.random())
        self.first_ring = False

    # ---- detector ----
    def _detector(self, t, which):
        # edges are lost while the reset pulse holds both flip-flops
        if self.reset_end is not None:
            return
        if not (self.up or self.down):
            self.lone_since = t
        if which == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.reset_end = t + self.params.t_reset

    def _lone_segment(self, t):
        """Segment of the pulse table that the lone pulse is in at t, None past its end."""
        if self.pulse is None or self.lone_since is None:
            return None
        widths = self.pulse[0]
        # a time that rounds onto a corner belongs to the segment after it
        index = int(np.searchsorted(widths, t - self.lone_since + 1e-16, side="right")) - 1
        return index if index < widths.size - 1 else None

    def _pulse_corner(self, t):
        index = self._lone_segment(t)
        return None if index is None else self.lone_since + self.pulse[0][index + 1]

    def _current(self, cp_en, t):
        p = self.params
        if not cp_en or self.pump_dead:
            return 0.0
        if self.reset_end is not None:
            # the measured net charge of a locked cycle flows during the reset pulse
            return p.q_net / p.t_reset
        # Within the widths of the pulse table the current is the slope of the
        # measured charge against width, because a lone pulse delivers well
        # short of the DC current. Beyond the table the DC current serves.
        index = self._lone_segment(t)
        if index is not None:
            if self.up:
                return float(self.pulse[1][index])
            if self.down:
                return -float(self.pulse[2][index])
        scale_up = scale_down = 1.0
        if self.compliance is not None:
            volts, up, down = self.compliance
            scale_up = float(np.interp(self.cpo, volts, up))
            scale_down = float(np.interp(self.cpo, volts, down))
        if self.up:
            return p.icp_up * scale_up
        if self.down:
            return -p.icp_dn * scale_down
        return 0.0

    # ---- exact filter step and oscillator phase ----
    def _propagate(self, current, holding, dt):
        if holding:
            return self.filter.step(self.x, current, dt, 1 / self.params.hold_tau, self.params.vmid)
        return self.filter.step(self.x, current, dt)

    def _advance(self, t, horizon, current, holding):
        """Advance to horizon, or to the first divider edge before it (returned)."""
        dt = horizon - t
        x_end, area = self._propagate(current, holding, dt)
        if not self.ringing:
            self._track(current, holding, dt)
            self.x = self._clip(x_end)
            return None

        v0 = self.vctrl
        f0 = self.frequency(self.band, v0)
        if f0 <= 0:
            raise ModelError(f"band {self.band} gives no frequency at {v0:.3f} V")
        slope = self.curves[self.band].slope(v0) * (self.params.reversed_ratio if self.reversed else 1)
        n = self.params.divide

        def phase_at(area, tau):
            return self.phase + (f0 * tau + slope * (area - v0 * tau)) / n

        if phase_at(area, dt) < 1.0:
            self.phase = phase_at(area, dt)
            self._track(current, holding, dt)
            self.x = self._clip(x_end)
            return None

        # Newton on the divider phase, kept inside its bracket
        low, high = 0.0, dt
        tau = min(max((1.0 - self.phase) * n / f0, 0.0), dt)
        for _ in range(80):
            x_tau, area_tau = self._propagate(current, holding, tau)
            error = phase_at(area_tau, tau) - 1.0
            if error < 0:
                low = tau
            else:
                high = tau
            rate = (f0 + slope * (x_tau[2] - v0)) / n
            following = tau - error / rate if rate > 0 else 0.5 * (low + high)
            if not low <= following <= high:
                following = 0.5 * (low + high)
            converged = abs(following - tau) < 1e-18 or high - low < 1e-18
            tau = following
            if converged:
                break
        else:
            raise ModelError("divider edge search did not converge")
        if t + tau >= horizon:
            # an edge that rounds onto the horizon belongs to the next interval
            self.phase = 1.0
            self._track(current, holding, dt)
            self.x = self._clip(x_end)
            return None
        self._track(current, holding, tau)
        self.x = self._clip(self._propagate(current, holding, tau)[0])
        return t + tau

    def _track(self, current, holding, span):
        """Lowest and highest vctrl inside a step, pump pulses included."""
        if not self.tracking or span <= 0:
            return
        times = np.linspace(0.0, span, max(2, math.ceil(span / TRACK_STEP)) + 1)[1:]
        if holding:
            v = self.filter.vctrl_at(self.x, current, times, 1 / self.params.hold_tau, self.params.vmid)
        else:
            v = self.filter.vctrl_at(self.x, current, times)
        v = np.clip(v, 0.0, self.params.supply)
        self.low = min(self.low, float(v.min()))
        self.high = max(self.high, float(v.max()))

    def _clip(self, x):
        return np.clip(x, 0.0, self.params.supply)

    def _phase_error(self):
        reference = self.reference_edge(self.index)
        self.recent = [edge for edge in self.recent if edge > reference - self.period]
        if not self.recent:
            return math.nan
        nearest = min(self.recent, key=lambda edge: abs(edge - reference))
        return float(nearest - reference)


# ----------------------------------------------------------------------------
# small-signal loop
# ----------------------------------------------------------------------------

def _at(points, vctrl, column):
    volts = np.array([p[0] for p in points])
    values = np.array([p[column] for p in points])
    order = np.argsort(volts)
    return float(np.interp(vctrl, volts[order], values[order]))


def loop_values(params, vctrl, band=None):
    """Pump current, oscillator gain and varactor load at a lock vctrl."""
    band = params.band_tuned if band is None else band
    if band not in params.tuning:
        raise ModelError(f"band {band} has no tuning curve")
    kvco = Curve(params.tuning[band]).slope(vctrl)
    if params.pump_points:
        icp = 0.5 * (_at(params.pump_points, vctrl, 1) + _at(params.pump_points, vctrl, 2))
    else:
        icp = 0.5 * (params.icp_up + params.icp_dn)
    c_var = _at(params.c_vctrl_points, vctrl, 1) if params.c_vctrl_points else params.c_vctrl
    return icp, kvco, c_var


def loop_filter(params):
    """The lf values with the pump's own capacitance counted in C2."""
    f = params.filter
    return loopfilter.Filter(f["r1"], f["c1"], f["c2"] + params.c_cpo, f["r3"], f["c3"])


def margins(params, vctrl, band=None):
    """Open-loop unity-gain frequency (Hz) and phase margin (degrees), sampling delay included.

    The phase is unwrapped from low frequencies, where the loop is two
    integrators, so a margin below zero reads as negative and not as 360
    degrees more.
    """
    icp, kvco, c_var = loop_values(params, vctrl, band)
    if kvco <= 0:
        raise ModelError(f"oscillator gain {kvco} at {vctrl} V is not positive")
    lf = loop_filter(params)
    crossing, _ = loopfilter.margin(lf, icp, kvco, c_var, params.divide, params.ref_hz)
    grid = np.geomspace(crossing * 1e-4, crossing, 4001)
    gain = loopfilter.open_loop(grid, lf, icp, kvco, c_var, params.divide, params.ref_hz)
    rest = gain * (2j * np.pi * grid) ** 2
    return crossing, float(np.degrees(np.unwrap(np.angle(rest))[-1]))


def open_loop_polynomials(params, vctrl, band=None, delay=True):
    """Numerator and denominator of G(s), the delay as a first-order Pade term."""
    icp, kvco, c_var = loop_values(params, vctrl, band)
    f = params.filter
    r1, c1, r3 = f["r1"], f["c1"], f["r3"]
    c_cpo = f["c2"] + params.c_cpo
    c_out = f["c3"] + c_var
    zero = np.array([r1 * c1, 1.0])
    pole3 = np.array([r3 * c_out, 1.0])
    # Z = (1 + s R1 C1) / (s [Ccpo (1 + s R1 C1)(1 + s R3 Cout) + C1 (1 + s R3 Cout) + Cout (1 + s R1 C1)])
    bracket = np.polyadd(np.polyadd(c_cpo * np.polymul(zero, pole3), c1 * pole3), c_out * zero)
    numerator = icp * kvco / params.divide * zero
    denominator = np.polymul(np.polymul(bracket, [1.0, 0.0]), [1.0, 0.0])
    if delay:
        half = 0.5 / params.ref_hz
        numerator = np.polymul(numerator, [-half / 2, 1.0])
        denominator = np.polymul(denominator, [half / 2, 1.0])
    return numerator, denominator


def step_response(params, vctrl, times, band=None):
    """Divider-minus-reference error after a unit reference phase step, linear loop.

    The error is 1 just after the step and settles to 0.
    """
    numerator, denominator = open_loop_polynomials(params, vctrl, band)
    closed = signal.lti(denominator, np.polyadd(denominator, numerator))
    _, response = signal.step(closed, T=np.asarray(times, dtype=float))
    return response


def band_step_volts(params, band, target):
    """vctrl distance between neighbouring bands at the target frequency."""
    inner = [code for code in (band - 1, band + 1) if code in params.tuning]
    if not inner:
        raise ModelError(f"band {band} has no neighbour with a tuning curve")
    here = Curve(params.tuning[band]).inverse(target)
    steps = [abs(Curve(params.tuning[code]).inverse(target) - here) for code in inner]
    return float(np.mean(steps))


def landing_window(params, band, target=None):
    """Ends of the vctrl window in which the band search can leave the lock point.

    The search counts with vctrl held at vmid and keeps the nearer of the
    chosen band and its neighbour by two final counts, each up to one count
    off, so the kept band lies within half a band step plus one count of the
    target. The window is widened to hold the tuned vctrl where that lies
    outside.
    """
    target = params.divide * params.ref_hz if target is None else target
    step = band_step_volts(params, band, target)
    count = target / FINAL_GATE / Curve(params.tuning[band]).slope(params.vmid)
    low = params.vmid - step / 2 - count
    high = params.vmid + step / 2 + count
    if params.vctrl_tuned is not None:
        low = min(low, params.vctrl_tuned)
        high = max(high, params.vctrl_tuned)
    return low, high, step
