# ============================================================================
# measure.py : waveform measurements for the benches
# ============================================================================
"""Edge times, frequency, cycle counts, lock error, spacing, power and bands.

Every function raises MeasureError on input it cannot measure, so a bench
that calls it fails instead of printing a stale or empty figure.
"""

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------

def waveform(t, v):
    """Time and value as arrays, refused where they can't be measured."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("time and value differ in shape")
    if t.size < 3:
        raise MeasureError("waveform has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = waveform(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, cycles=20, after=0.0):
    """Mean frequency over the last `cycles` rising crossings after `after`."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising edges, {cycles + 1} needed")
    edges = edges[-(cycles + 1):]
    return cycles / (edges[-1] - edges[0])


def lock_error(t, ref, div, level, cycles=10):
    """Worst |t_div - t_ref| over the last `cycles` reference rising edges.

    Each reference edge is paired with the nearest divider rising edge, so the
    sign of the error does not matter.
    """
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise")
    if ref_edges.size < cycles or div_edges.size < cycles:
        raise MeasureError(
            f"{ref_edges.size} reference and {div_edges.size} divider edges, {cycles} needed")
    ref_edges = ref_edges[-cycles:]
    nearest = np.searchsorted(div_edges, ref_edges)
    errors = []
    for edge, position in zip(ref_edges, nearest):
        candidates = div_edges[max(position - 1, 0):position + 1]
        errors.append(np.min(np.abs(candidates - edge)))
    return float(np.max(errors))


def cycle_counts(t, ref, out, level, start, stop):
    """Rising edges of out in each reference cycle between start and stop.

    A reference cycle runs from one rising edge of ref to the next, and both
    must lie in [start, stop]. An out edge on the opening reference edge
    counts in that cycle. A flat out gives zero counts, not an error, so a
    dead oscillator reaches the count rows.
    """
    t = np.asarray(t, dtype=float)
    if not (t.size and t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start}..{stop} lies outside the run")
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if ref_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} reference edges in the window, two needed")
    out_edges = crossings(t, out, level, "rise")
    return np.diff(np.searchsorted(out_edges, ref_edges, side="left"))


def phase_errors(t, ref, div, level):
    """Signed divider-minus-reference time of every reference rising edge."""
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise")
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or divider edges")
    position = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1) \
        if div_edges.size > 1 else np.zeros(ref_edges.size, dtype=int)
    before = div_edges[np.maximum(position - 1, 0)]
    after = div_edges[position]
    pick = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    return ref_edges, pick - ref_edges


def peak(x, y):
    """Abscissa of the largest sample, refined by a parabola through its neighbours."""
    x, y = waveform(x, y)
    index = int(np.argmax(y))
    if index == 0 or index == y.size - 1:
        raise MeasureError("the peak lies at the edge of the sweep")
    y0, y1, y2 = y[index - 1:index + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return float(x[index] + shift * (x[index + 1] - x[index]))


def spacings(t, outputs, level, start, stop):
    """Mean adjacent spacing, in degrees, of rising edges over [start, stop].

    outputs holds the eight waveforms out0..out7. Spacing k runs from output k
    to output k+1 (out7 to out0 for the last), and is positive when k+1 lags.
    Each output's edges are reduced to one mean phase against out0's period.
    """
    if len(outputs) != 8:
        raise MeasureError(f"{len(outputs)} outputs, eight needed")
    edges = [crossings(t, v, level, "rise") for v in outputs]
    edges = [e[(e >= start) & (e <= stop)] for e in edges]
    if min(e.size for e in edges) < 3:
        raise MeasureError("fewer than three edges on an output in the window")
    period = float(np.mean(np.diff(edges[0])))
    reference = edges[0]
    phases = []
    for e in edges:
        nearest = reference[np.clip(np.searchsorted(reference, e) - 1, 0, reference.size - 1)]
        offset = np.mod(e - nearest, period)
        # unwrap around the mean so a phase near 0 or 360 does not split
        angle = np.angle(np.mean(np.exp(2j * np.pi * offset / period)))
        phases.append(np.degrees(angle) % 360)
    phases = np.array(phases)
    return np.mod(np.diff(np.append(phases, phases[0] + 360)), 360)


# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------

def average_power(t, supply_current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop].

    ngspice reports the current of a voltage source flowing into its positive
    node, so a supply that delivers power shows a negative current.
    """
    t, i = waveform(t, supply_current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start}..{stop} lies outside the run {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    current = np.interp(grid, t, i)
    # exact for the simulator's piecewise-linear waveform; np.trapezoid needs numpy 2
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))
    return float(-vdd * charge / (stop - start))


# ----------------------------------------------------------------------------
# bands
# ----------------------------------------------------------------------------

def band_figures(table, lower=2.35e9, upper=2.45e9):
    """Range and least overlap of a band table.

    table maps a band code to its frequencies at the low and high ends of the
    control range, (f_at_vctrl_low, f_at_vctrl_high). Returns (f_low, f_high,
    overlap_min), where overlap_min is the least f_high(k) - f_low(k+1) over
    neighbouring codes whose union meets [lower, upper]. A gap between two
    bands gives a negative overlap.

    Both ends of every band must rise with the code, and a table that falls
    anywhere is refused rather than sorted by frequency. The band search
    assumes a rising code, so a falling step is a fault of the bank (a bit
    weight out of order, for example) that sorting would hide.
    """
    if not table:
        raise MeasureError("empty band table")
    codes = sorted(table)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("band codes are not consecutive")
    for code in codes:
        low, high = table[code]
        if not (np.isfinite(low) and np.isfinite(high)) or low >= high:
            raise MeasureError(f"band {code}: frequency does not rise with vctrl")
    for code, following in zip(codes[:-1], codes[1:]):
        if not (table[following][0] > table[code][0] and table[following][1] > table[code][1]):
            raise MeasureError(f"bands {code} and {following}: frequency does not rise with the code")

    f_low = table[codes[0]][0]
    f_high = table[codes[-1]][1]
    overlaps = []
    for code, following in zip(codes[:-1], codes[1:]):
        if table[following][1] < lower or table[code][0] > upper:
            continue
        overlaps.append(table[code][1] - table[following][0])
    if not overlaps:
        raise MeasureError("no pair of bands reaches the range")
    return f_low, f_high, min(overlaps)


def pick_band(table, target=2.4e9):
    """Band whose middle frequency lies nearest the target.

    table maps a band code to a list of (vctrl, frequency) points.
    Returns (band, vctrl) with vctrl interpolated on that band's curve.
    """
    if not table:
        raise MeasureError("empty band table")
    best = None
    for code, points in table.items():
        points = sorted(points)
        if len(points) < 2:
            raise MeasureError(f"band {code}: fewer than two points")
        volts = np.array([p[0] for p in points])
        freqs = np.array([p[1] for p in points])
        if np.any(np.diff(freqs) <= 0):
            raise MeasureError(f"band {code}: frequency does not rise with vctrl")
        middle = np.interp(0.5 * (volts[0] + volts[-1]), volts, freqs)
        if freqs[0] <= target <= freqs[-1]:
            score = abs(middle - target)
            if best is None or score < best[0]:
                best = (score, code, float(np.interp(target, freqs, volts)))
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    return best[1], best[2]


# ----------------------------------------------------------------------------
# output phases and duty cycle
# ----------------------------------------------------------------------------

def component(t, v, start, stop, frequency):
    """Complex amplitude of v at `frequency` over [start, stop], phase from start.

    Trapezoidal integral over the run's own points, with both window ends
    interpolated; the caller makes the window a whole number of periods.
    """
    t, v = waveform(t, v)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start}..{stop} lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    product = np.interp(grid, t, v) * np.exp(-2j * np.pi * frequency * (grid - start))
    integral = np.sum(np.diff(grid) * (product[1:] + product[:-1]) / 2)
    return 2 * integral / (stop - start)


def fundamental_phases(t, waves, start, stop, frequency):
    """Phase in degrees of each wave's fundamental over [start, stop].

    The window must hold a whole number of periods of `frequency`, to 1 %
    of a period, so that the DFT has no leakage. A wave whose fundamental
    is under a tenth of its peak-to-peak swing is refused as garbled.
    """
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not positive")
    cycles = (stop - start) * frequency
    if cycles < 3 or abs(cycles - round(cycles)) > 0.01:
        raise MeasureError(f"window holds {cycles:.3f} periods, a whole number of three or more needed")
    phases = []
    for index, wave in enumerate(waves):
        t, v = waveform(t, wave)
        fundamental = component(t, v, start, stop, frequency)
        swing = np.ptp(v[(t >= start) & (t <= stop)])
        if swing <= 0 or abs(fundamental) < 0.1 * swing:
            raise MeasureError(f"wave {index} has no fundamental at {frequency / 1e9:.4f} GHz")
        phases.append(np.degrees(np.angle(fundamental)))
    return np.array(phases)


def adjacent_spacings(phases):
    """Lag of wave k+1 behind wave k in degrees, wrapped to (-180, 180].

    The last entry is the lag of wave 0 behind the last wave.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("two or more finite phases needed")
    lag = phases - np.roll(phases, -1)
    return 180.0 - np.mod(180.0 - lag, 360.0)


def spacing_error(spacings, nominal=45.0):
    """Worst |spacing - nominal|; a reversed ring of eight reads 90 degrees."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size == 0 or not np.all(np.isfinite(spacings)):
        raise MeasureError("no finite spacings")
    return float(np.max(np.abs(spacings - nominal)))


def ring_mode(spacings, nominal=45.0, margin=30.0):
    """'wanted' if every spacing lies within margin of +nominal, 'reversed' if of -nominal."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size == 0 or not np.all(np.isfinite(spacings)):
        raise MeasureError("no finite spacings")
    if np.all(np.abs(spacings - nominal) < margin):
        return "wanted"
    if np.all(np.abs(spacings + nominal) < margin):
        return "reversed"
    raise MeasureError(f"phase order unclear, spacings {np.round(spacings, 1)} degrees")


def duty_cycles(t, waves, level, start, stop):
    """Mean duty cycle in % of each wave over the whole cycles in [start, stop].

    A cycle runs from one rising crossing of level to the next, and its high
    time ends at the falling crossing between them. Cycles that differ by
    more than 10 % from the median are refused as a glitch.
    """
    duties = []
    for index, wave in enumerate(waves):
        rises = crossings(t, wave, level, "rise")
        falls = crossings(t, wave, level, "fall")
        rises = rises[(rises >= start) & (rises <= stop)]
        if rises.size < 4:
            raise MeasureError(f"wave {index}: {rises.size} rising edges in the window, four needed")
        periods = np.diff(rises)
        if np.any(np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)):
            raise MeasureError(f"wave {index}: cycles differ by more than 10 %, a glitch or a missed edge")
        values = []
        for opening, closing in zip(rises[:-1], rises[1:]):
            inside = falls[(falls > opening) & (falls < closing)]
            if inside.size != 1:
                raise MeasureError(f"wave {index}: {inside.size} falling edges in the cycle at "
                                   f"{opening * 1e9:.4f} ns")
            values.append((inside[0] - opening) / (closing - opening))
        duties.append(100.0 * float(np.mean(values)))
    return np.array(duties)
