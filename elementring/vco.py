# ============================================================================
# vco.py : oscillator bench, bands and tuning at one corner
# ============================================================================
import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, measure, spice

VCTRL_POINTS = (0.45, 0.85, 1.25)
SETTLE = 12e-9
CYCLES = 20


def equation_1_ratio(q):
    """Oscillation over tank centre of a tuned ring at 45 degrees an element."""
    return (1 / q + math.sqrt(1 / q ** 2 + 4)) / 2


def point(args):
    """Frequency of the differential tank ph0-ph4 at one band and vctrl."""
    setting, band, vctrl, folder = args
    deck = decks.oscillator(setting, band, vctrl, stop=SETTLE + 10.5e-9)
    spice.run(deck, folder)
    wave = spice.read_table(Path(folder) / decks.WAVE_OUT)
    differential = wave["v(ph0)"] - wave["v(ph4)"]
    return measure.frequency(wave["time"], differential, 0.0, cycles=CYCLES, after=SETTLE)


def tank_centre(setting, band, vctrl):
    """Frequency of the largest differential tank impedance of one element."""
    folder = setting["dir"] / f"tank_b{band}"
    spice.run(decks.tank(setting, band, vctrl), folder)
    wave = spice.read_table(folder / decks.WAVE_OUT)
    return measure.peak(wave["frequency"], wave["z"])


def sweep(setting, points, workers=4, tag="pt"):
    """Frequencies of (band, vctrl) points, each run in its own folder."""
    jobs = [(setting, band, vctrl, setting["dir"] / f"{tag}_b{band}_v{vctrl:.4f}")
            for band, vctrl in points]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(point, jobs))
    return dict(zip(points, results))


def tune(setting, workers=3, target=decks.F_TARGET):
    """Band and vctrl for the target frequency at this corner.

    Three bands at mid vctrl place the target on the band scale by a line
    fit, the nearest band's curve is run at both ends, and at most two secant
    steps follow. The returned frequency is the one measured at the returned
    vctrl.
    """
    middle = VCTRL_POINTS[1]
    coarse = sweep(setting, [(band, middle) for band in (3, 8, 13)], workers, "coarse")
    codes = np.array([3, 8, 13])
    freqs = np.array([coarse[(band, middle)] for band in codes])
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("frequency does not rise with the band code")
    slope, offset = np.polyfit(codes, freqs, 1)
    guess = int(np.clip(np.rint((target - offset) / slope), 0, 15))

    # walk by the estimated number of bands, four steps at most
    table = {}
    for attempt in range(4):
        known = {(guess, middle): coarse[(guess, middle)]} if (guess, middle) in coarse else {}
        wanted = [(guess, v) for v in VCTRL_POINTS if (guess, v) not in known]
        known.update(sweep(setting, wanted, workers, f"band{attempt}"))
        table[guess] = [(v, known[(guess, v)]) for v in VCTRL_POINTS]
        low, high = table[guess][0][1], table[guess][-1][1]
        if low <= target <= high:
            break
        step = int(np.rint((target - known[(guess, middle)]) / slope)) or (1 if target > high else -1)
        following = int(np.clip(guess + step, 0, 15))
        if following == guess:
            raise measure.MeasureError("no band reaches the target")
        guess = following
    else:
        raise measure.MeasureError("no band reaches the target after four bands")
    band, vctrl = measure.pick_band({guess: table[guess]}, target)

    curve = sorted(table[band])
    for attempt in range(3):
        frequency = point((setting, band, vctrl, setting["dir"] / f"tune_{attempt}"))
        if abs(frequency - target) < 1e6 or attempt == 2:
            break
        curve = sorted(curve + [(vctrl, frequency)])
        volts = np.array([p[0] for p in curve])
        freqs = np.array([p[1] for p in curve])
        slope = np.interp(vctrl, volts[1:], np.diff(freqs) / np.diff(volts))
        vctrl = vctrl + (target - frequency) / slope
    return band, vctrl, frequency, table


def plot(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5.5, 4))
    for band in range(16):
        axis.plot(VCTRL_POINTS, [result[(band, v)] / 1e9 for v in VCTRL_POINTS], ".-", lw=0.8)
    axis.axhspan(2.35, 2.45, color="0.85", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves, 16 bands, osc_ring with buffers at {corner} (schematic)")
    axis.title.set_fontsize(9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator bench")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(argv)
    setting = spice.corner()

    points = [(band, v) for band in range(16) for v in VCTRL_POINTS]
    result = sweep(setting, points, options.workers)
    table = {band: (result[(band, VCTRL_POINTS[0])], result[(band, VCTRL_POINTS[-1])])
             for band in range(16)}
    f_low, f_high, overlap = measure.band_figures(table)
    curves = {band: [(v, result[(band, v)]) for v in VCTRL_POINTS] for band in range(16)}
    band, vctrl = measure.pick_band(curves)
    volts = np.array(VCTRL_POINTS)
    freqs = np.array([result[(band, v)] for v in VCTRL_POINTS])
    gain = np.interp(vctrl, volts[1:], np.diff(freqs) / np.diff(volts))

    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"overlap_min_mhz = {overlap / 1e6:.3f}")
    print(f"band_2g4 = {band}")
    print(f"vctrl_2g4_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")

    q = float(os.environ["SIGNOFF_COIL_Q"])
    centre = tank_centre(setting, band, vctrl)
    print(f"tank_centre_ghz = {centre / 1e9:.5f}")
    print(f"osc_over_centre = {decks.F_TARGET / centre:.5f}")
    print(f"equation_1_ratio = {equation_1_ratio(q):.5f}")
    for code in range(16):
        row = " ".join(f"{result[(code, v)] / 1e9:.5f}" for v in VCTRL_POINTS)
        print(f"# band {code:2d}: {row} GHz at vctrl {VCTRL_POINTS}")
    plot(result, setting["name"], setting["dir"] / "tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
