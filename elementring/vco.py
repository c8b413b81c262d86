# ============================================================================
# vco.py : oscillator bench, bands, mode and tuning at one corner
# ============================================================================
import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, measure, spice

VCTRL_ENDS = (0.45, 1.25)
TOLERANCE = 0.1e6

# Settling after the ring first swings 0.1 V, and cycles measured. The band
# table reads up to 2 MHz high (the ring settles from above); a tuning point
# needs 0.1 MHz and waits longer.
TABLE_SETTLE, TABLE_CYCLES = 3e-9, 4
TUNE_SETTLE, TUNE_CYCLES = 8.5e-9, 8

# a wanted-mode element lags by 45 degrees; anything outside this band is refused
LAG_WINDOW = (25.0, 65.0)
# order_det reads true only once the buffers' self-bias has settled, about
# 10 ns after the start at ss (phases bench), so shorter runs leave rev unjudged
ORDER_SETTLE = 12e-9


# ----------------------------------------------------------------------------
# nets of the oscillator level
# ----------------------------------------------------------------------------

def _element_nets(k):
    """Pins of element k's 1.8 V devices: (name, gate, drain, source) with top-level nets."""
    inner = f"xosc.xosc.xe{k}."
    # element 0 takes (ph7, ph3), the crossed connection
    inp, inn = f"xosc.ph{(k - 1) % 8}", f"xosc.ph{(k + 3) % 8}"
    outp, outn = f"xosc.ph{k}", f"xosc.ph{k + 4}"
    pins = [("pair", inp, outn, inner + "tail"),
            ("pair", inn, outp, inner + "tail"),
            ("tail", f"ib{k}", inner + "tail", inner + "tsrc"),
            ("enable", "osc_en", inner + "tsrc", "0"),
            ("varactor", outp, "vctrl", "vctrl"),
            ("varactor", outn, "vctrl", "vctrl"),
            ("varactor", inner + "gp", "vctrl", "vctrl"),
            ("varactor", inner + "gn", "vctrl", "vctrl")]
    for bit in range(4):
        pins.append(("bank switch", inner + f"sw{bit}", inner + f"bp{bit}", inner + f"bn{bit}"))
    return pins


DEVICES = [pins for k in range(4) for pins in _element_nets(k)]
TANK = [f"xosc.ph{k}" for k in range(8)]
SAVE = sorted({net for _, *nets in DEVICES for net in nets if net != "0"} | set(TANK)
              | {"out0", "rev", "osc_en", "vctrl"})


def _vector(wave, net):
    return np.zeros_like(wave["time"]) if net == "0" else wave[net]


# ----------------------------------------------------------------------------
# one point
# ----------------------------------------------------------------------------

def phase_lags(t, tanks, start, stop):
    """Lag in degrees of each element's output behind its input, over [start, stop].

    tanks holds the four differential tank voltages d0..d3; element 0's input
    is -d3, the crossed connection. Phases are those of the fundamental over
    whole cycles of d0.
    """
    edges = measure.crossings(t, tanks[0], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError("fewer than three cycles for the phase order")
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1), endpoint=False)
    carrier = np.exp(-2j * np.pi * (edges.size - 1) * (grid - edges[0]) / (edges[-1] - edges[0]))
    phases = [np.angle(np.mean(np.interp(grid, t, d) * carrier)) for d in tanks]
    inputs = [phases[3] + np.pi] + phases[:3]
    lags = [np.degrees(np.angle(np.exp(1j * (x - y)))) for x, y in zip(inputs, phases)]
    return np.array(lags)


def analyse(setting, band, vctrl, path, settle, cycles):
    """Frequency, mode, swing and device voltages of one run from rest."""
    vdd = setting["vdd"]
    wave = spice.read_table(path)
    t = wave["time"]
    where = f"band {band}, vctrl {vctrl:.4f} V"
    running = np.nonzero(wave["xosc.ph0"] > vdd + decks.ARM_SWING)[0]
    if running.size == 0:
        raise measure.MeasureError(f"{where}: the ring did not start within {t[-1] * 1e9:.1f} ns")
    start = t[running[0]] + settle
    tanks = [wave[f"xosc.ph{k}"] - wave[f"xosc.ph{k + 4}"] for k in range(4)]
    frequency = measure.frequency(t, tanks[0], 0.0, cycles=cycles, after=start)

    lags = phase_lags(t, tanks, start, t[-1])
    if np.all((lags > -LAG_WINDOW[1]) & (lags < -LAG_WINDOW[0])):
        raise measure.MeasureError(
            f"{where}: reversed mode at {frequency / 1e9:.4f} GHz, each element leads by "
            f"{-lags.mean():.1f} degrees")
    if not np.all((lags > LAG_WINDOW[0]) & (lags < LAG_WINDOW[1])):
        raise measure.MeasureError(f"{where}: phase order unclear, element lags {np.round(lags, 1)}")
    rev_judged = t[-1] - t[running[0]] >= ORDER_SETTLE
    if rev_judged and wave["rev"][-1] > vdd / 2:
        raise measure.MeasureError(f"{where}: order_det reads reversed in the wanted mode")

    window = t >= start
    stress = {}
    for kind, gate, drain, source in DEVICES:
        g = _vector(wave, gate)
        worst = max(np.max(np.abs(g - _vector(wave, drain))), np.max(np.abs(g - _vector(wave, source))))
        stress[kind] = max(stress.get(kind, 0.0), float(worst))
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "lag": float(lags.mean()),
            "swing": float(np.max(np.abs(tanks[0][window]))), "stress": stress, "rev_judged": rev_judged,
            "path": str(path)}


def _grade(grade):
    settle, cycles = (TABLE_SETTLE, TABLE_CYCLES) if grade == "table" else (TUNE_SETTLE, TUNE_CYCLES)
    # the run ends up to a cycle and a half after the last edge it needs, at
    # the lowest frequency of the range (2.1 GHz)
    return settle, cycles, settle + (cycles + 1.5) / decks.F_TARGET * 1.15


def probe(args):
    """Run one point from rest and analyse it; args as for point()."""
    setting, band, vctrl, folder, *grade = args
    settle, cycles, after = _grade(grade[0] if grade else "tune")
    spice.run(decks.oscillator(setting, band, vctrl, after, SAVE), folder)
    return analyse(setting, band, vctrl, Path(folder) / decks.WAVE_OUT, settle, cycles)


def _batch(args):
    setting, points, folder, grade = args
    settle, cycles, after = _grade(grade)
    outputs = [f"wave_b{band}_v{vctrl:.4f}.txt" for band, vctrl in points]
    spice.run(decks.oscillator_runs(setting, points, after, SAVE, outputs), folder)
    return [analyse(setting, band, vctrl, Path(folder) / output, settle, cycles)
            for (band, vctrl), output in zip(points, outputs)]


def point(args):
    """Frequency of the wanted mode at one band and vctrl.

    args is (setting, band, vctrl, folder), read to 0.1 MHz, or (setting,
    band, vctrl, folder, "table") for a shorter run read to about 2 MHz. The
    ring starts from rest, and a reversed or unclear mode raises MeasureError.
    """
    return probe(args)["frequency"]


def sweep(setting, points, workers=1, tag="pt", grade="table"):
    """analyse() results of (band, vctrl) points, one deck and folder for each worker."""
    shares = [points[index::workers] for index in range(workers) if points[index::workers]]
    jobs = [(setting, share, setting["dir"] / f"{tag}_{index}", grade)
            for index, share in enumerate(shares)]
    if len(jobs) == 1:
        results = [_batch(jobs[0])]
    else:
        with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(_batch, jobs))
    found = {}
    for share, result in zip(shares, results):
        found.update(zip(share, result))
    return found


# ----------------------------------------------------------------------------
# tuning
# ----------------------------------------------------------------------------

# (band, vctrl, folder, grade) of every run that the last tune() made
tune_runs = []


def _tuning_point(setting, band, vctrl, name, grade="tune"):
    folder = setting["dir"] / name
    frequency = point((setting, band, vctrl, folder, grade))
    tune_runs.append((band, vctrl, folder, grade))
    return frequency


def _band_ends(setting, band, workers, table):
    # the walk only needs to know which side of the target a band lies on
    if band not in table:
        names = [f"walk_b{band}_v{v:.2f}" for v in VCTRL_ENDS]
        if workers > 1:
            jobs = [(setting, band, v, setting["dir"] / name, "table")
                    for v, name in zip(VCTRL_ENDS, names)]
            with ProcessPoolExecutor(max_workers=2) as pool:
                freqs = list(pool.map(point, jobs))
            tune_runs.extend((band, v, folder, grade) for _, band, v, folder, grade in jobs)
        else:
            freqs = [_tuning_point(setting, band, v, name, "table") for v, name in zip(VCTRL_ENDS, names)]
        table[band] = list(zip(VCTRL_ENDS, freqs))
    points = sorted(table[band])
    return points[0][1], points[-1][1]


def tune(setting, workers=1, target=decks.F_TARGET, tolerance=TOLERANCE, table=None):
    """Band and vctrl that give the target frequency at this corner.

    table maps bands to measured (vctrl, frequency) points; bands missing
    from it are run at both vctrl ends as the walk reaches them. The walk
    starts at the band that a line through the table (or band 8) suggests,
    steps one band at a time towards the target, and ends at the band that
    holds the target nearest the middle of vctrl. Secant steps on vctrl then
    run until a measured frequency is within tolerance.
    Returns (band, vctrl, frequency, table) with the frequency measured.
    """
    table = {band: list(points) for band, points in (table or {}).items()}
    tune_runs.clear()
    middle = sum(VCTRL_ENDS) / 2

    # first guess
    if len(table) >= 2:
        codes = np.array(sorted(table))
        centres = np.array([np.mean([f for _, f in table[code]]) for code in codes])
        slope, offset = np.polyfit(codes, centres, 1)
        if slope <= 0:
            raise measure.MeasureError("frequency does not rise with the band code")
        band = int(np.clip(np.rint((target - offset) / slope), 0, 15))
    else:
        band = 8

    # walk to a band that holds the target
    visited = []
    while True:
        low, high = _band_ends(setting, band, workers, table)
        if low >= high:
            raise measure.MeasureError(f"band {band}: frequency does not rise with vctrl")
        visited.append(band)
        if low <= target <= high:
            break
        following = band + (1 if target > high else -1)
        if not 0 <= following <= 15 or following in visited:
            raise measure.MeasureError(f"no band reaches {target / 1e9:.4f} GHz")
        band = following

    # the neighbour may hold the target nearer the middle of vctrl
    def crossing(code):
        points = sorted(table[code])
        volts = np.array([p[0] for p in points])
        freqs = np.array([p[1] for p in points])
        return float(np.interp(target, freqs, volts))

    guess = crossing(band)
    neighbour = band + (1 if guess > middle else -1)
    if 0 <= neighbour <= 15:
        low, high = _band_ends(setting, neighbour, workers, table)
        if low <= target <= high and abs(crossing(neighbour) - middle) < abs(guess - middle):
            band, guess = neighbour, crossing(neighbour)

    # secant steps on vctrl
    vctrl = guess
    for attempt in range(6):
        frequency = _tuning_point(setting, band, vctrl, f"tune_{attempt}")
        table[band] = sorted(table[band] + [(vctrl, frequency)])
        if abs(frequency - target) <= tolerance:
            return band, vctrl, frequency, table
        points = table[band]
        below = [p for p in points if p[1] < target]
        above = [p for p in points if p[1] > target]
        if not below or not above:
            raise measure.MeasureError(f"band {band}: the target left the band while tuning")
        (v0, f0), (v1, f1) = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
        vctrl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise measure.MeasureError(
        f"band {band}: {frequency / 1e6:.2f} MHz after six tuning runs, "
        f"{tolerance / 1e6:.2f} MHz from the target needed")


def gain_at(points, vctrl):
    """df/dvctrl at vctrl from a quadratic through a band's points."""
    volts = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    if volts.size < 3:
        raise measure.MeasureError("three points are needed for the oscillator gain")
    k2, k1, _ = np.polyfit(volts - vctrl, freqs, 2)
    return float(k1)


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def equation_1_ratio(q):
    """Oscillation over tank centre of a tuned ring at 45 degrees an element."""
    return (1 / q + math.sqrt(1 / q ** 2 + 4)) / 2


def tank_centre(setting, band, vctrl):
    """Frequency of the largest differential tank impedance of one loaded element."""
    folder = setting["dir"] / f"tank_b{band}"
    spice.run(decks.tank(setting, band, vctrl), folder)
    wave = spice.read_table(folder / decks.WAVE_OUT)
    return measure.peak(wave["frequency"], wave["z"])


def plot(table, lock, corner, path, source="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    band, vctrl, frequency = lock
    figure, axis = plt.subplots(figsize=(6.5, 5))
    for code in sorted(table):
        points = sorted(table[code])
        volts = [p[0] for p in points]
        freqs = [p[1] / 1e9 for p in points]
        axis.plot(volts, freqs, ".-", lw=0.8, color="C1" if code == band else "0.35")
        axis.annotate(f"{code}", (volts[-1], freqs[-1]), xytext=(4, 0), textcoords="offset points",
                      fontsize=7, va="center")
    axis.axhspan(2.35, 2.45, color="0.88", zorder=0)
    axis.plot([vctrl], [frequency / 1e9], "o", color="C3")
    axis.annotate(f"band {band}, {vctrl:.3f} V", (vctrl, frequency / 1e9), xytext=(-70, 12),
                  textcoords="offset points", fontsize=8, color="C3")
    axis.set_xlim(VCTRL_ENDS[0] - 0.05, VCTRL_ENDS[1] + 0.12)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator tuning, 16 bands, from rest at {corner} ({source})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator bench")
    parser.add_argument("--workers", type=int, default=1)
    options = parser.parse_args(argv)
    setting = spice.corner()

    # band table from rest
    points = [(band, v) for band in range(16) for v in VCTRL_ENDS]
    runs = sweep(setting, points, options.workers)
    table = {band: [(v, runs[(band, v)]["frequency"]) for v in VCTRL_ENDS] for band in range(16)}
    for band in range(15):
        if table[band + 1][0][1] <= table[band][0][1] or table[band + 1][1][1] <= table[band][1][1]:
            raise measure.MeasureError(f"band {band + 1} does not lie above band {band}")
    f_low, f_high, overlap = measure.band_figures({band: (table[band][0][1], table[band][1][1])
                                                   for band in range(16)})

    # lock point
    band, vctrl, frequency, table = tune(setting, options.workers, table=table)
    gain = gain_at(table[band], vctrl)
    tuned = [analyse(setting, code, v, Path(folder) / decks.WAVE_OUT, *_grade(grade)[:2])
             for code, v, folder, grade in tune_runs]
    every = list(runs.values()) + tuned

    stress = {}
    for run in every:
        for kind, value in run["stress"].items():
            stress[kind] = max(stress.get(kind, 0.0), value)
    worst = max(every, key=lambda run: max(run["stress"].values()))

    q = float(os.environ["SIGNOFF_COIL_Q"])
    centre = tank_centre(setting, band, vctrl)

    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"overlap_min_mhz = {overlap / 1e6:.3f}")
    print(f"band_2g4 = {band}")
    print(f"vctrl_2g4_v = {vctrl:.5f}")
    print(f"f_2g4_ghz = {frequency / 1e9:.6f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"device_v_max = {max(stress.values()):.4f}")
    for kind in sorted(stress):
        print(f"# {kind}: worst gate-drain or gate-source {stress[kind]:.4f} V")
    print(f"# worst device voltage at band {worst['band']}, vctrl {worst['vctrl']:.4f} V")
    print(f"swing_max_v = {max(run['swing'] for run in every):.4f}")
    print(f"swing_min_v = {min(run['swing'] for run in every):.4f}")
    print(f"lag_min_deg = {min(run['lag'] for run in every):.3f}")
    print(f"lag_max_deg = {max(run['lag'] for run in every):.3f}")
    print(f"tank_centre_ghz = {centre / 1e9:.5f}")
    print(f"osc_over_centre = {frequency / centre:.5f}")
    print(f"equation_1_ratio = {equation_1_ratio(q):.5f}")
    for code in range(16):
        row = "  ".join(f"{f / 1e9:.5f}" for _, f in sorted(table[code]))
        print(f"# band {code:2d}: {row} GHz")
    plot(table, (band, vctrl, frequency), setting["name"], setting["dir"] / "tuning.png",
         spice.netlist_source(setting["netlist"]))
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
