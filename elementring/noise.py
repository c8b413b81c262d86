# ============================================================================
# noise.py : phase noise and jitter estimate of the locked loop
# ============================================================================
"""Phase noise and jitter estimate at one corner.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate built from simulated
sensitivities and device noise densities. It is never a random jitter
measured in a run.
"""
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from . import decks, loopfilter, measure, spice, vco
from .measure import MeasureError

ELEMENTS = 4

# ---- kick transient ----
KICKS = 20
KICK_CHARGE = 10e-15
FIRST_KICK = 26e-9
KICK_ENABLE = 2e-9
KICK_CYCLES = 18
# The kicks step through 1.45 cycles of phase, not one, so that a whole cycle
# is covered while the ring's period differs from the target by up to 0.12 %
# (it settles by about 0.05 % over the run, and the lock point is tuned to
# 1 MHz).
COVERAGE = 1.45
STEPS_FREE = 50
STEPS_KICK = 200
# Fit windows around each kick, in seconds from the kick. A kick also excites
# the ring's other modes, whose beat with the wanted one moves the edges for
# about 6 ns, so the later window starts once it has mostly died down.
BEFORE = (-2.0e-9, -0.02e-9)
AFTER = (5.8e-9, 7.45e-9)

# ---- noise analyses ----
BIAS_POINTS = 24
HARMONICS = 3
NOISE_SWEEP = "dec 4 1k 10g"
BAND = (10e3, 50e6)
PLOT_SPAN = (1e3, 100e6)
# leakage holder of the floating filter in its .noise run, noiseless
FILTER_HOLD = "10meg"

SAVE = ("v(xo.ph0)", "v(xo.ph4)", "v(xo.ph3)", "v(xo.ph7)")


class NoiseError(RuntimeError):
    pass



def _check_setting(setting):
    """Refuse settings under which .noise reads wrong."""
    header = Path(setting["header"]).read_text()
    if re.search(r"^\s*\.options?\b.*\bklu\b", header, re.IGNORECASE | re.MULTILINE):
        raise NoiseError("the header selects KLU, which breaks .noise")
    # the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise
    if "g5v0d10v5" in Path(setting["netlist"]).read_text():
        raise NoiseError("a g5v0d10v5 device is in the cells, and its .noise is not trusted")


def coil_half_inductance():
    text = (spice.ROOT / "cells" / "coil_pi.spice").read_text()
    match = re.search(r"^\.param\s+lhalf\s*=\s*([0-9.]+)n", text, re.MULTILINE)
    if not match:
        raise NoiseError("coil_pi gives no lhalf")
    return float(match.group(1)) * 1e-9


# ============================================================================
# ISF from charge kicks
# ============================================================================

def kick_times(period, kicks=KICKS, first=FIRST_KICK, cycles=KICK_CYCLES, coverage=COVERAGE):
    """Kick starts, a whole number of cycles plus coverage/kicks of a cycle apart."""
    spacing = (cycles + coverage / kicks) * period
    return first + spacing * np.arange(kicks)


def kick_charges(kicks=KICKS, charge=KICK_CHARGE):
    """Alternate signs, so drift and even-order effects leave the fitted harmonics."""
    return charge * (-1.0) ** np.arange(kicks)


def kick_source(times, charges, step):
    """PWL current of charge kicks, each a trapezoid of two steps' area.

    The corner points sit one step apart, so they are breakpoints that hold
    the time step to `step` through every kick.
    """
    points = ["0 0"]
    for start, charge in zip(times, charges):
        height = charge / (2 * step)
        for offset, value in ((-step, 0), (0, 0), (step, height), (2 * step, height),
                              (3 * step, 0), (4 * step, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    points.append("1 0")
    return "ikick 0 xo.ph0 pwl(" + " ".join(points) + ")"


def isf_deck(setting, band, vctrl, times, charges, period):
    """Oscillator level from rest, charge kicks into ph0."""
    vdd = setting["vdd"]
    stop = times[-1] + AFTER[1] + 0.1e-9
    lines = [f"* oscillator kicked into ph0, band {band}, vctrl {vctrl:.4f} V",
             spice.prolog(setting, levels=decks.OSCILLATOR_LEVELS)]
    # the ring starts from rest when osc_en rises, after the bias
    lines += decks.oscillator_core(vdd, enable_at=KICK_ENABLE, instance="xo")
    lines += decks._controls(vdd, band)
    lines += [f"vvctrl vctrl 0 {vctrl:.5f}",
              kick_source(times, charges, period / STEPS_KICK),
              ".option method=trap",
              ".save " + " ".join(SAVE),
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {period / STEPS_FREE:.4e} {stop:.4e} 0 {period / STEPS_FREE:.4e}",
              "wrdata wave.txt " + " ".join(SAVE),
              ".endc", ".end", ""]
    return "\n".join(lines)


def timing_steps(rise, fall, times, before=BEFORE, after=AFTER):
    """Timing step of the edges at each kick, in seconds (positive: later).

    Rising and falling edges each get their own offset, a common slope takes
    up slow drift, and the step is fitted across the kick from the edges in
    the two windows. Also returns the period.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.size < 4 or fall.size < 4:
        raise MeasureError("too few edges for the kick fit")
    period = float(np.median(np.diff(rise)))
    if not period > 0:
        raise MeasureError("edges do not advance")
    edges = np.concatenate([rise, fall])
    falling = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])
    count = np.rint((edges - rise[0]) / period - 0.5 * falling)
    steps = []
    for start in times:
        offset = edges - start
        pre = (offset > before[0]) & (offset < before[1])
        post = (offset > after[0]) & (offset < after[1])
        if pre.sum() < 4 or post.sum() < 4:
            raise MeasureError(f"too few edges around the kick at {start:.4e} s")
        use = pre | post
        residual = edges[use] - (rise[0] + (count[use] + 0.5 * falling[use]) * period)
        design = np.column_stack([1 - falling[use], falling[use], offset[use], post[use]])
        solution, *_ = np.linalg.lstsq(design, residual, rcond=None)
        steps.append(solution[3])
    return np.array(steps), period


def kick_phases(rise, times, width, period):
    """Phase of each kick's centre, 0 at the rising zero crossing of ph0 - ph4."""
    rise = np.asarray(rise, dtype=float)
    phases = []
    for start in times:
        centre = start + width / 2
        earlier = rise[rise <= centre]
        if earlier.size == 0:
            raise MeasureError("a kick comes before the first edge")
        phases.append(2 * np.pi * ((centre - earlier[-1]) / period % 1.0))
    return np.array(phases)


def check_coverage(phases, kicks=KICKS):
    """Refuse kicks that leave a gap of more than three even spacings in the cycle."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * np.pi))
    gaps = np.diff(np.append(phases, phases[0] + 2 * np.pi))
    if gaps.max() > 3 * 2 * np.pi / kicks:
        raise MeasureError(f"the kicks leave {np.degrees(gaps.max()):.0f} degrees of the cycle uncovered")


def sensitivity(steps, charges, period):
    """Phase shift per unit charge (rad/C); a later edge is a phase loss."""
    steps = np.asarray(steps, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), steps.shape)
    if np.any(charges == 0):
        raise MeasureError("zero kick charge")
    return -2 * np.pi * steps / period / charges


def fourier_fit(theta, values, harmonics=4):
    """Least-squares series a0 + sum(a_n cos n theta + b_n sin n theta)."""
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.size < 2 * harmonics + 2:
        raise MeasureError("too few ISF samples for the series")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise MeasureError("ISF samples hold NaN or infinity")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def series(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    total = np.full_like(theta, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * n - 1] * np.cos(n * theta) + coefficients[2 * n] * np.sin(n * theta)
    return total


def isf_figures(coefficients, q_max):
    """DC and rms value of Gamma = q_max x sensitivity."""
    gamma = np.asarray(coefficients) * q_max
    dc = gamma[0]
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(gamma[1:] ** 2)))
    return dc, rms


# ============================================================================
# element noise at the cycle's bias points
# ============================================================================

def bias_points(wave, rise, period, before, points=BIAS_POINTS):
    """Tank and input voltages of element 0 at evenly spaced phases of one cycle."""
    t = wave["time"]
    starts = rise[rise < before - period]
    if starts.size == 0:
        raise MeasureError("no whole cycle before the first kick")
    start = starts[-1]
    theta = 2 * np.pi * np.arange(points) / points
    when = start + theta / (2 * np.pi) * period
    nets = {"outp": "v(xo.ph0)", "outn": "v(xo.ph4)", "inp": "v(xo.ph7)", "inn": "v(xo.ph3)"}
    voltages = {name: np.interp(when, t, wave[column]) for name, column in nets.items()}
    return theta, voltages


# ============================================================================
# element devices by role
# ============================================================================

# The extracted element splits every finger into its own device and renumbers
# them, so each device is placed in its group by the nets it connects.
_TAIL_NETS = {"tail", "tsrc", "dsrc", "ib"}


def element_lines(netlist):
    """Device lines of the ring_element subcircuit in a netlist, continuations joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "ring_element":
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and not line.startswith("*"):
            lines.append(line)
    return lines


def element_roles(netlist):
    """Group of every device of ring_element in a netlist: pair, tail, or bank and varactor."""
    roles = {}
    for line in element_lines(netlist):
        words = line.split()
        name = words[0].lower()
        if not name.startswith("x"):
            continue
        if "sky130_fd_pr__nfet_01v8" not in words:
            roles[name] = "bank and varactor"
            continue
        drain, gate, source = words[1:4]
        if gate in ("inp", "inn"):
            roles[name] = "pair"
        elif {drain, gate, source} & _TAIL_NETS or gate == "en":
            roles[name] = "tail"
        else:
            roles[name] = "bank and varactor"
    if "pair" not in roles.values() or "tail" not in roles.values():
        raise MeasureError(f"{netlist}: no pair or tail devices found in ring_element")
    return roles


def tail_mirror(roles, netlist):
    """Devices of ring_element that carry the tail current (drain on tail, gate on ib)."""
    names = [line.split()[0].lower() for line in element_lines(netlist)
             if roles.get(line.split()[0].lower()) == "tail"
             and line.split()[1:3] in (["tail", "ib"], ["tsrc", "ib"])]
    if not names:
        raise MeasureError(f"{netlist}: no tail mirror device in ring_element")
    return names


def element_deck(setting, band, vctrl, voltages, points):
    """Element 0 with its coil and the bias, tank and inputs held at each bias point.

    The tank nodes are held by sources whose currents are the short-circuit
    noise currents into ph0 and ph4; the H sources turn them into volts
    without adding noise.
    """
    vdd = setting["vdd"]
    lines = [f"* element 0 noise at {points} bias points, band {band}, vctrl {vctrl:.4f} V",
             spice.prolog(setting),
             "vdd vdd 0 {vdd}",
             "ven en_src 0 {vdd}",
             "ren en_src en 1k",
             "xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias",
             "cicp icp 0 1f", "cimon imon 0 1f", "cibuf ibuf 0 1f"]
    # the other tails' diodes keep the mirror outputs in their own operating region
    for k in (1, 2, 3):
        lines.append(f"xdiode{k} ib{k} ib{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += ["xe0 inp inn outp outn vctrl b0 b1 b2 b3 ib0 en vdd 0 ring_element",
              "xl0 outp outn vdd coil_pi",
              f"vop outp 0 {voltages['outp'][0]:.6f}",
              f"von outn 0 {voltages['outn'][0]:.6f}",
              f"vip inp 0 {voltages['inp'][0]:.6f}",
              f"vin inn 0 {voltages['inn'][0]:.6f}",
              "hp senp 0 vop 1",
              "hn senn 0 von 1",
              "vnin nin 0 dc 0 ac 1",
              "rnin nin 0 1k noisy=0",
              f"vvctrl vctrl 0 {vctrl:.5f}"]
    lines += decks._controls(vdd, band)
    tails = tail_mirror(element_roles(setting["netlist"]), setting["netlist"])
    lines += [".control", "set filetype=binary"]
    for j in range(points):
        lines += [f"alter vop dc={voltages['outp'][j]:.6f}",
                  f"alter von dc={voltages['outn'][j]:.6f}",
                  f"alter vip dc={voltages['inp'][j]:.6f}",
                  f"alter vin dc={voltages['inn'][j]:.6f}",
                  "op",
                  "let itail = 0"]
        lines += [f"let itail = itail + abs(@m.xe0.{name}.msky130_fd_pr__nfet_01v8[id])" for name in tails]
        lines += [f"echo \"tail_{j} = $&itail\"",
                  "destroy all"]
        for name, output in (("p", "v(senp)"), ("n", "v(senn)"), ("d", "v(senp,senn)")):
            lines += [f"noise {output} vnin {NOISE_SWEEP} 1",
                      "setplot previous",
                      f"write point{j}_{name}.raw",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of a binary ngspice raw file holding real data."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:"))
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: unreadable header") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data where real was expected")
    start = header.index("Variables:") + 1
    names = [line.split("\t")[2] if line.startswith("\t") else line.split()[1]
             for line in header[start:start + count]]
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values, {count * points} expected")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


# noise parts of one device, summed into its own total by ngspice
_PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")


def device_spectra(vectors):
    """Output noise PSD (unit^2/Hz) of every device, checked against the total."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise data without frequency or total")
    spectra = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or _PARTS.search(name):
            continue
        device = re.sub(r"^onoise[._](m\.|r\.)?", "", name)
        device = re.sub(r"\.m?sky130_fd_pr__\w+$", "", device)
        device = re.sub(r"\.(rbody|rhead)$", "", device)
        density = np.asarray(values, dtype=float) ** 2
        spectra[device] = spectra.get(device, 0) + density
    for device, density in spectra.items():
        if not np.all(np.isfinite(density)):
            raise MeasureError(f"noise of {device} is not finite")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    summed = sum(spectra.values())
    if not np.allclose(summed, total, rtol=0.02, atol=1e-60):
        raise MeasureError("device noise does not add up to the total")
    return np.asarray(vectors["frequency"], dtype=float), spectra


def oscillator_group(device, roles):
    """Source group of an element-deck device, and whether the four elements share it."""
    if device.startswith("xl0."):
        return "coil", False
    if device.startswith(("xbias.xosc0_", "xdiode")):
        return "bias", False
    if device.startswith("xbias."):
        return "bias", True
    if device.startswith("xe0."):
        name = device.split(".")[1]
        if name not in roles:
            raise MeasureError(f"noise source {device} is not a device of ring_element")
        return roles[name], False
    return "other", False


def _loglog(frequency, density, at):
    density = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def ring_coherence(harmonic, elements=ELEMENTS):
    """|sum of the elements' phasors|^2 of a source that all elements share."""
    phasors = np.exp(-1j * harmonic * np.pi / elements * np.arange(elements))
    return abs(phasors.sum()) ** 2


def phase_rate(offsets, f_osc, theta, spectra_p, spectra_n, spectra_d, s_p, s_n, shared):
    """One-sided PSD of d(phase)/dt (rad^2/s^2/Hz) of one device at each offset.

    spectra_* hold, for each bias point, the device's PSD (A^2/Hz) of the
    current into ph0, into ph4 and of their difference, as callables of
    frequency. The current into ph4 is split into a part correlated with the
    current into ph0, by their cross-spectrum, and a remainder. Harmonic n of
    each part's weighted noise picks the noise near n f_osc; the DC term picks
    the noise at the offset.
    """
    def weighted(at):
        p = np.array([f(at) for f in spectra_p])
        n = np.array([f(at) for f in spectra_n])
        d = np.array([f(at) for f in spectra_d])
        product = np.sqrt(p * n)
        rho = np.divide(0.5 * (p + n - d), product, out=np.zeros_like(p), where=product > 0)
        rho = np.clip(rho, -1, 1)
        coherent = s_p[:, None] * np.sqrt(p) + rho * s_n[:, None] * np.sqrt(n)
        remainder = s_n[:, None] * np.sqrt((1 - rho ** 2) * n)
        return coherent, remainder

    rate = 0
    for part in weighted(offsets):
        rate = rate + part.mean(axis=0) ** 2 * (ring_coherence(0) if shared else ELEMENTS)
    for harmonic in range(1, HARMONICS + 1):
        gain = ring_coherence(harmonic) if shared else ELEMENTS
        for part in weighted(np.array([harmonic * f_osc])):
            component = np.mean(part[:, 0] * np.exp(-1j * harmonic * theta))
            rate = rate + 2 * abs(component) ** 2 * gain
    return rate


# ============================================================================
# pump, filter and bias at the locked point
# ============================================================================

def on_time_deck(setting, vctrl):
    """Detector and pump in lock: reference and divider edges together."""
    lines = ["* detector and pump in lock, reset pulse width",
             spice.prolog(setting),
             "vdd vdd 0 {vdd}",
             "ven en_src 0 {vdd}", "ren en_src en 1k",
             "xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias",
             "cib0 ib0 0 1f", "cib1 ib1 0 1f", "cib2 ib2 0 1f", "cib3 ib3 0 1f",
             "cibuf ibuf 0 1f", "cimon imon 0 1f",
             # both clocks through 100 ohm with 30 ps edges, from 40 ns when the pump is awake
             "vref ref_src 0 pulse(0 {vdd} 40n 30p 30p 4.97n 10n)", "rref ref_src ref 100",
             "vdiv div_src 0 pulse(0 {vdd} 40n 30p 30p 4.97n 10n)", "rdiv div_src div 100",
             "xgref ref en 0 0 vdd vdd ref_g sky130_fd_sc_hd__and2_1",
             "xgdiv div en 0 0 vdd vdd div_g sky130_fd_sc_hd__and2_1",
             "xpfd ref_g div_g en up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb cpo icp en vdd 0 cp",
             f"vcpo cpo 0 {vctrl:.5f}",
             ".option method=trap",
             ".save v(upb) v(dn)",
             ".control",
             "set wr_singlescale", "set wr_vecnames",
             "tran 10p 62n 0 10p",
             "wrdata wave.txt v(upb) v(dn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def on_time(wave, vdd, after=35e-9):
    """Mean time that each pump current reaches the output, after `after`.

    The up current passes while upb is low and the dn current while dn is
    high.
    """
    t = wave["time"]
    widths = []
    for column, start_edge, end_edge in (("v(upb)", "fall", "rise"), ("v(dn)", "rise", "fall")):
        starts = measure.crossings(t, wave[column], vdd / 2, start_edge)
        ends = measure.crossings(t, wave[column], vdd / 2, end_edge)
        # a pulse cut off by the end of the run is not counted
        starts = starts[(starts > after) & (starts < t[-1] - 2e-9)]
        if starts.size < 2:
            raise MeasureError(f"{column}: fewer than two pulses in lock")
        for start in starts:
            later = ends[ends > start]
            if later.size == 0:
                raise MeasureError(f"{column}: a pulse does not end")
            widths.append(later[0] - start)
    widths = np.array(widths)
    if np.any(widths <= 0) or np.any(widths > 5e-9):
        raise MeasureError("pump pulse widths out of range")
    return float(widths.mean())


def gated_density(frequency, density, duty, ref_hz, offsets):
    """One-sided PSD of a noise current passed only for a duty of each reference cycle.

    The gate's DC term keeps duty^2 of the noise at the offset, and its
    harmonics fold down the noise near every multiple of the reference, taken
    at the multiple. Above the sweep the last value holds.
    """
    if not 0 < duty < 1:
        raise MeasureError(f"pump duty {duty} is outside (0, 1)")
    harmonics = np.arange(1, 20001)
    folded = _loglog(frequency, density, np.minimum(harmonics * ref_hz, frequency[-1]))
    weights = 2 * duty ** 2 * np.sinc(harmonics * duty) ** 2
    return duty ** 2 * _loglog(frequency, density, offsets) + float(np.sum(weights * folded))


def pump_filter_deck(setting, vctrl, c_vctrl):
    """Pump on (both currents) into a held output, and the filter with the pump off."""
    lines = ["* pump, filter and bias noise at the locked point",
             spice.prolog(setting),
             "vdd vdd 0 {vdd}",
             "ven en_src 0 {vdd}", "ren en_src en 1k",
             "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0",
             # pump on: up and dn both conducting, as in the reset pulse
             "xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias",
             "cib0 ib0 0 1f", "cib1 ib1 0 1f", "cib2 ib2 0 1f", "cib3 ib3 0 1f",
             "cibuf ibuf 0 1f", "cimon imon 0 1f",
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
             "xcp up upb dn dnb cpo icp en vdd 0 cp",
             f"vcpo cpo 0 {vctrl:.5f}",
             "hcp sencp 0 vcpo 1",
             # filter: pump off, hold open, the varactors as their measured capacitance
             "xbiasf vdd 0 en fb0 fb1 fb2 fb3 fbuf ficp fmon bias",
             "cfb0 fb0 0 1f", "cfb1 fb1 0 1f", "cfb2 fb2 0 1f", "cfb3 fb3 0 1f",
             "cfbuf fbuf 0 1f", "cfmon fmon 0 1f",
             "vfup fup 0 0", "vfupb fupb 0 {vdd}", "vfdn fdn 0 0", "vfdnb fdnb 0 {vdd}",
             "xcpf fup fupb fdn fdnb fcpo ficp en vdd 0 cp",
             "xlf fcpo fvctrl fhold fholdb fvmid 0 lf",
             "vfhold fhold 0 0", "vfholdb fholdb 0 {vdd}",
             f"vfvmid fvmid 0 {vctrl:.5f}",
             f"cvar fvctrl 0 {c_vctrl:.4e}",
             # the pump and hold switches leak, so a noiseless resistor sets the DC level
             f"rfix fvctrl ffix {FILTER_HOLD} noisy=0",
             f"vffix ffix 0 {vctrl:.5f}",
             "* wire load",
             "cw_vc fvctrl 0 20f",
             "cw_cpo fcpo 0 10f",
             ".control", "set filetype=binary",
             f"noise v(sencp) vnin {NOISE_SWEEP} 1",
             "setplot previous", "write pump.raw", "destroy all",
             f"noise v(fvctrl) vnin {NOISE_SWEEP} 1",
             "setplot previous", "write filter.raw", "destroy all",
             ".endc", ".end", ""]
    return "\n".join(lines)


def loop_transfers(frequency, loop):
    """Open-loop gain and the transfers to output phase of the three inputs."""
    lf = loopfilter.Filter(loop["r1"], loop["c1"], loop["c2"], loop["r3"], loop["c3"])
    frequency = np.asarray(frequency, dtype=float)
    gain = loopfilter.open_loop(frequency, lf, loop["icp"], loop["kvco"], loop["c_vctrl"],
                                loop["divide"], loop["ref_hz"])
    closed = 1 / (1 + gain)
    # rad of output phase per volt on vctrl
    oscillator = loop["kvco"] / (1j * frequency)
    return {
        "gain": gain,
        "oscillator": closed,
        "vctrl": oscillator * closed,
        "pump": loopfilter.impedance(frequency, lf, loop["c_vctrl"]) * oscillator * closed,
    }


# ============================================================================
# combination
# ============================================================================

def dbc(density):
    return 10 * np.log10(np.maximum(density, 1e-300))


def jitter_rms(frequency, phase_noise, f_carrier, band=BAND):
    """rms jitter (s) of a single-sideband phase noise L(f) in 1/Hz over the band.

    The integral runs on the trapezoid rule in log frequency, over the
    samples within the band with the ends interpolated.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or frequency.size < 2:
        raise MeasureError("phase noise and frequency differ in shape")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)):
        raise MeasureError("phase noise is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise MeasureError("phase noise does not span the band")
    inside = (frequency > band[0]) & (frequency < band[1])
    grid = np.concatenate(([band[0]], frequency[inside], [band[1]]))
    values = _loglog(frequency, phase_noise, grid)
    integrand = values * grid
    area = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(grid)))
    return math.sqrt(2 * area) / (2 * np.pi * f_carrier)


def equation_9(amplitude, capacitance, omega, shift, theta, density, elements=ELEMENTS):
    """Constant c of the paper's equation 9 (s).

    theta is the phase of the element's input A cos(theta), and density the
    two-sided PSD of the element's differential output noise current at each
    theta, on an even grid.
    """
    integral = 2 * np.pi * np.mean(np.sin(theta) ** 2 * density)
    return integral / (2 * np.pi * elements * capacitance ** 2 * amplitude ** 2 * omega ** 2
                       * math.cos(shift) ** 2)


def equation_8(f_carrier, c, offset):
    return 10 * math.log10(f_carrier ** 2 * c / offset ** 2)


# ============================================================================
# estimate
# ============================================================================

def _kick_run(setting, band, vctrl, folder):
    period = 1 / decks.F_TARGET
    times = kick_times(period)
    charges = kick_charges()
    spice.run(isf_deck(setting, band, vctrl, times, charges, period), folder)
    wave = spice.read_table(folder / "wave.txt")
    t = wave["time"]
    differential = wave["v(xo.ph0)"] - wave["v(xo.ph4)"]
    rise = measure.crossings(t, differential, 0.0, "rise")
    fall = measure.crossings(t, differential, 0.0, "fall")
    rise = rise[rise > FIRST_KICK - 6e-9]
    fall = fall[fall > FIRST_KICK - 6e-9]
    steps, measured = timing_steps(rise, fall, times)
    if np.ptp(np.diff(rise[rise < times[0]])) > 1e-3 * measured:
        raise MeasureError("the ring has not settled before the first kick")
    phases = kick_phases(rise, times, 3 * period / STEPS_KICK, measured)
    check_coverage(phases)
    swing = differential[(t > times[0] - 5e-9) & (t < times[0])]
    amplitude = 0.5 * float(swing.max() - swing.min())
    element_input = wave["v(xo.ph7)"] - wave["v(xo.ph3)"]
    input_rise = measure.crossings(t, element_input, 0.0, "rise")
    last = rise[rise < times[0]][-1]
    earlier = input_rise[input_rise < last]
    lead = 2 * np.pi * ((last - earlier[-1]) / measured % 1.0)
    # the reversed mode leads by -45 degrees
    if not np.radians(20) < lead < np.radians(70):
        raise MeasureError(f"element phase shift {np.degrees(lead):.0f} degrees, not the wanted mode")
    return {"wave": wave, "times": times, "charges": charges, "rise": rise, "period": measured,
            "steps": steps, "phases": phases, "amplitude": amplitude, "lead": lead}


def _element_run(setting, band, vctrl, kicked, folder):
    theta, voltages = bias_points(kicked["wave"], kicked["rise"], kicked["period"], kicked["times"][0])
    spice.run(element_deck(setting, band, vctrl, voltages, theta.size), folder)
    log = (folder / "run.log").read_text()
    tails = spice.measures(log, [f"tail_{j}" for j in range(theta.size)])
    spectra = {}
    frequency = None
    for j in range(theta.size):
        for name in ("p", "n", "d"):
            frequency, devices = device_spectra(read_raw(folder / f"point{j}_{name}.raw"))
            spectra[(j, name)] = devices
    return theta, voltages, frequency, spectra, float(np.mean(list(tails.values())))


def estimate(setting, band, vctrl, loop):
    """Locked phase noise and jitter at one corner, an estimate."""
    for key in ("icp", "kvco", "r1", "c1", "c2", "r3", "c3", "c_vctrl", "divide", "ref_hz"):
        if key not in loop:
            raise NoiseError(f"loop value {key} is missing")
    _check_setting(setting)
    started = spice.cpu_seconds()
    wall = time.time()
    root = Path(setting["dir"]) / "noise"
    try:
        q = float(setting.get("coil_q") or os.environ["SIGNOFF_COIL_Q"])
    except (KeyError, ValueError):
        raise NoiseError("coil Q is not set") from None

    # ---- ISF ----
    kicked = _kick_run(setting, band, vctrl, root / "kicks")
    f_osc = 1 / kicked["period"]
    omega = 2 * np.pi * f_osc
    s_kick = sensitivity(kicked["steps"], kicked["charges"], kicked["period"])
    coefficients = fourier_fit(kicked["phases"], s_kick)
    l_half = coil_half_inductance()
    ratio = vco.equation_1_ratio(q)
    # single-ended node: half coil to the centre tap, tuned below the oscillation by ratio
    c_node = ratio ** 2 / (omega ** 2 * l_half)
    q_max = c_node * kicked["amplitude"] / 2
    gamma_dc, gamma_rms = isf_figures(coefficients, q_max)

    stages = {"kicks": spice.cpu_seconds() - started}

    # ---- element sources ----
    theta, voltages, frequency, spectra, tail = _element_run(setting, band, vctrl, kicked,
                                                             root / "element")
    s_p = series(coefficients, theta)
    s_n = series(coefficients, theta + np.pi)
    offsets = np.logspace(np.log10(PLOT_SPAN[0]), np.log10(PLOT_SPAN[1]), 121)
    devices = sorted(spectra[(0, "p")])
    roles = element_roles(setting["netlist"])
    groups = {}
    for device in devices:
        group, shared = oscillator_group(device, roles)
        picks = [[(lambda at, j=j, name=name: _loglog(frequency, spectra[(j, name)][device], at))
                  for j in range(theta.size)] for name in ("p", "n", "d")]
        rate = phase_rate(offsets, f_osc, theta, *picks, s_p, s_n, shared)
        groups[group] = groups.get(group, 0) + rate
    free = {f"oscillator {group}": rate / (2 * np.pi * offsets) ** 2 / 2
            for group, rate in groups.items()}
    free_total = sum(free.values())

    stages["element"] = spice.cpu_seconds() - started - sum(stages.values())

    # ---- pump, filter and bias ----
    folder = root / "pump_on"
    spice.run(on_time_deck(setting, vctrl), folder)
    pulse = on_time(spice.read_table(folder / "wave.txt"), setting["vdd"])
    duty = pulse * loop["ref_hz"]
    folder = root / "pump_filter"
    spice.run(pump_filter_deck(setting, vctrl, loop["c_vctrl"]), folder)
    f_pump, pump = device_spectra(read_raw(folder / "pump.raw"))
    f_filter, lf_noise = device_spectra(read_raw(folder / "filter.raw"))
    transfer = loop_transfers(offsets, loop)
    stages["pump and filter"] = spice.cpu_seconds() - started - sum(stages.values())

    locked = {name: density * abs(transfer["oscillator"]) ** 2 for name, density in free.items()}
    pump_groups = {"pump": np.zeros_like(f_pump), "pump bias": np.zeros_like(f_pump)}
    for device, density in pump.items():
        name = "pump bias" if device.startswith("xbias.") else "pump"
        pump_groups[name] = pump_groups[name] + density
    for name, density in pump_groups.items():
        current = gated_density(f_pump, density, duty, loop["ref_hz"], offsets)
        locked[name] = current * abs(transfer["pump"]) ** 2 / 2
    filter_groups = {name: np.zeros_like(f_filter) for name in ("filter R1", "filter R3", "filter other")}
    for device, density in lf_noise.items():
        name = {"xlf.xr1": "filter R1", "xlf.xr3": "filter R3"}.get(device, "filter other")
        filter_groups[name] = filter_groups[name] + density
    for name, density in filter_groups.items():
        locked[name] = _loglog(f_filter, density, offsets) * abs(transfer["vctrl"]) ** 2 / 2
    total = sum(locked.values())

    # ---- figures ----
    def at_1mhz(density):
        return float(_loglog(offsets, density, np.array([1e6]))[0])

    by_source = {name: jitter_rms(offsets, density, f_osc) * 1e12 for name, density in locked.items()}
    jitter = jitter_rms(offsets, total, f_osc) * 1e12
    if abs(math.sqrt(sum(v ** 2 for v in by_source.values())) - jitter) > 0.02 * jitter:
        raise NoiseError("jitter by source does not add up to the total")

    # ---- the paper's equations 8 and 9, the pair alone ----
    capacitance = c_node / 2
    pair = [sum(density for device, density in spectra[(j, "d")].items()
                if device.startswith("xe0.") and roles.get(device.split(".")[1]) == "pair")
            for j in range(theta.size)]
    pair_white = np.array([_loglog(frequency, density, np.array([f_osc]))[0] for density in pair])
    # differential current (i_p - i_n)/2, two-sided
    density = pair_white / 4 / 2
    theta_input = theta + kicked["lead"] - np.pi / 2
    order = np.argsort(np.mod(theta_input, 2 * np.pi))
    c9 = equation_9(kicked["amplitude"], capacitance, omega, np.pi / 4,
                    np.mod(theta_input, 2 * np.pi)[order], density[order])

    # the paper's equations 5 and 6 as Gamma of a single-ended kick, and equation 2's swing
    # with the coil's loss alone
    fundamental = float(np.hypot(coefficients[1], coefficients[2]) * q_max)
    peak = math.degrees(math.atan2(coefficients[2], coefficients[1])) % 360
    centre = omega / ratio
    swing = 2 / np.pi * tail * q * centre * 2 * l_half * math.cos(np.pi / 4)

    result = {
        "label": "estimate from the kicked ISF and .noise at bias points, not a measured jitter",
        "excluded": "reference, divider, detector and output buffers",
        "corner": setting.get("name", ""),
        "band": band, "vctrl_v": vctrl, "source": spice.netlist_source(setting["netlist"]),
        "f_osc_hz": f_osc,
        "amplitude_v": kicked["amplitude"],
        "element_current_ma": tail * 1e3,
        "element_lag_deg": math.degrees(kicked["lead"]),
        "isf_theta": kicked["phases"], "isf_sensitivity": s_kick,
        "isf_coefficients": coefficients,
        "isf_q_max_c": q_max,
        "isf_dc": gamma_dc, "isf_rms": gamma_rms,
        "isf_fundamental": fundamental, "isf_peak_deg": peak,
        "equation_6_fundamental": 1 / (2 * ELEMENTS * math.cos(np.pi / 4)),
        "input_zero_crossing_deg": (math.degrees(-kicked["lead"])) % 360,
        "equation_2_amplitude_v": swing,
        "pump_on_time_ps": pulse * 1e12,
        "equation_1_ratio": ratio,
        "equation_9_c_s": c9,
        "equation_8_pn_1mhz_dbc": equation_8(f_osc, c9, 1e6),
        "isf_pair_pn_1mhz_dbc": float(dbc(at_1mhz(free["oscillator pair"]))),
        "free_pn_1mhz_dbc": float(dbc(at_1mhz(free_total))),
        "pn_1mhz_dbc": float(dbc(at_1mhz(total))),
        "jitter_rms_ps": jitter,
        "jitter_by_source_ps": by_source,
        "pn_1mhz_by_source_dbc": {name: float(dbc(at_1mhz(d))) for name, d in locked.items()},
        "frequency": offsets,
        "pn_total": total,
        "pn_by_source": locked,
        "pn_free": free_total,
        "loop_gain": transfer["gain"],
        "cpu_s": spice.cpu_seconds() - started,
        "cpu_by_stage_s": stages,
        "wall_s": time.time() - wall,
    }
    for line in summary(result):
        print(line)
    return result


def summary(result):
    """Comment lines for a bench log."""
    lines = [f"# noise ({result['corner']}): {result['label']}",
             f"# noise: ISF Gamma rms {result['isf_rms']:.4f}, dc {result['isf_dc']:+.4f} "
             f"(q_max {result['isf_q_max_c'] * 1e12:.3f} pC)",
             f"# noise: ISF fundamental {result['isf_fundamental']:.4f}, largest at "
             f"{result['isf_peak_deg']:.0f} deg; equations 5 and 6 give "
             f"{result['equation_6_fundamental']:.4f}, largest at the input's zero crossing "
             f"({result['input_zero_crossing_deg']:.0f} deg)",
             f"# noise: free-running oscillator {result['free_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, "
             f"pair alone {result['isf_pair_pn_1mhz_dbc']:.1f} (ISF and .noise)",
             f"# noise: equation 1 ratio {result['equation_1_ratio']:.4f}, "
             f"equations 8 and 9 for the pair {result['equation_8_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz "
             f"(A {result['amplitude_v']:.3f} V differential, {result['element_current_ma']:.2f} mA; "
             f"equation 2 with the coil's loss alone {result['equation_2_amplitude_v']:.3f} V)",
             f"# noise: locked {result['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, "
             f"{result['jitter_rms_ps']:.3f} ps rms from 10 kHz to 50 MHz"]
    for name, value in sorted(result["jitter_by_source_ps"].items(), key=lambda item: -item[1]):
        lines.append(f"# noise:   {name:22s} {value:7.3f} ps "
                     f"{result['pn_1mhz_by_source_dbc'][name]:7.1f} dBc/Hz at 1 MHz")
    lines.append(f"# noise: not included: {result['excluded']}")
    lines.append(f"# noise: pump on-time {result['pump_on_time_ps']:.0f} ps, "
                 f"CPU {result['cpu_s']:.0f} s")
    return lines


# ============================================================================
# plot
# ============================================================================

def plot(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    frequency = result["frequency"]
    figure, axis = plt.subplots(figsize=(8, 4.8))
    colours = iter(plt.get_cmap("tab20").colors)
    for name, density in sorted(result["pn_by_source"].items()):
        if np.max(density) > 1e-6 * np.max(result["pn_total"]):
            axis.semilogx(frequency, dbc(density), lw=0.9, color=next(colours),
                          label=f"{name}, {result['jitter_by_source_ps'][name]:.3f} ps")
    axis.semilogx(frequency, dbc(result["pn_total"]), "k", lw=1.8,
                  label=f"total, {result['jitter_rms_ps']:.3f} ps rms")
    axis.semilogx(frequency, dbc(result["pn_free"]), "k:", lw=0.9, label="free-running oscillator")
    axis.axvspan(*BAND, color="0.94", zorder=0)
    axis.set_ylim(-170, dbc(result["pn_total"]).max() + 15)
    axis.set_xlim(*PLOT_SPAN)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Locked phase noise by source at {corner}, an estimate (no periodic noise analysis)\n"
                   f"run: elementring.noise, {result.get('source', 'schematic')}, band {result['band']}, "
                   f"vctrl {result['vctrl_v']:.3f} V, {result['f_osc_hz'] / 1e9:.4f} GHz; "
                   f"jitter band 10 kHz to 50 MHz shaded", fontsize=8)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=90, bbox_inches="tight")
    plt.close(figure)
