# ============================================================================
# decks.py : bench decks around the oscillator and the loop
# ============================================================================
import math

from .spice import ROOT

REF_HZ = 100e6
F_TARGET = 2.4e9
DIVIDE = 24
STEP_FREQUENCY = 1 / F_TARGET / 50     # trap, 50 steps a cycle
OUTPUT_LOAD = "50f"
WAVE_OUT = "wave.txt"


def band_bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0..15")
    return [(band >> bit) & 1 for bit in range(4)]


def _controls(vdd, band, names=("b0", "b1", "b2", "b3")):
    # static codes reach the blocks through 1 kohm, as from a logic output
    lines = []
    for name, bit in zip(names, band_bits(band)):
        lines.append(f"v{name} {name}_src 0 {vdd if bit else 0}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def _kick(vdd, amplitude=0.2):
    # seed the wanted mode, ph(k+1) lagging ph(k) by 45 degrees
    nodes = []
    for k in range(8):
        value = vdd + amplitude * math.cos(-math.radians(45 * k))
        nodes.append(f"v(ph{k})={value:.4f}")
    return ".ic " + " ".join(nodes)


def oscillator_core(vdd):
    """osc_ring, bias, eight buffers, div24 on tap0, div_load on taps 1 to 7."""
    lines = [
        "vdd vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias",
        "xosc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 en vdd 0 osc_ring",
    ]
    for k in range(8):
        lines.append(f"xbuf{k} ph{k} ph{(k + 4) % 8} out{k} tap{k} ibuf en vdd 0 cml2cmos")
        lines.append(f"cout{k} out{k} 0 {OUTPUT_LOAD}")
    lines.append("xdiv tap0 div vdd 0 div24")
    lines.append("cdiv div 0 5f")
    for k in range(1, 8):
        lines.append(f"xload{k} tap{k} vdd 0 div_load")
    # the monitor's bias leg is unused until the monitor is built
    lines.append("cimon imon 0 1f")
    lines.append("cicp icp 0 1f")
    return lines


def oscillator(setting, band, vctrl, stop=30e-9, step=STEP_FREQUENCY,
               save=("v(ph0)", "v(ph4)")):
    from .spice import prolog
    vdd = setting["vdd"]
    lines = [f"* oscillator at band {band}, vctrl {vctrl:.4f} V",
             prolog(setting, levels=("osc_ring.spice", "div24.spice"))]
    lines += oscillator_core(vdd)
    lines += _controls(vdd, band)
    lines += [f"vvctrl vctrl 0 {vctrl:.5f}", _kick(vdd),
              ".option method=trap",
              ".save " + " ".join(save),
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {WAVE_OUT} " + " ".join(save),
              ".endc", ".end", ""]
    return "\n".join(lines)


def _analysis(ics, save, step, stop):
    lines = [".ic " + " ".join(f"v({net})={value:.6f}" for net, value in ics.items()),
             ".option method=trap",
             ".save " + " ".join(save),
             ".control",
             "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             f"wrdata {WAVE_OUT} " + " ".join(save)]
    return lines + [".endc", ".end", ""]


def loop(setting, band, vctrl, stop, ref_delay, enable_at, initial=None, step=STEP_FREQUENCY,
         save=("v(ref)", "v(div)", "v(vctrl)", "i(vdd)")):
    """Whole transistor loop of benches/loop.sp from a preset band and vctrl.

    The pump is enabled at enable_at, so until then the oscillator runs with
    the loop open. initial maps nets to .ic values.
    """
    from .spice import prolog
    vdd = setting["vdd"]
    bits = " ".join(f"bit{index}={bit}" for index, bit in enumerate(band_bits(band)))
    lines = [f"* whole loop at band {band}, vctrl {vctrl:.4f} V",
             prolog(setting, levels=("osc_ring.spice", "div24.spice", "oscillator.spice", "pll_top.spice")),
             f".param {bits} ref_delay={ref_delay:.6e} enable_at={enable_at:.6e}",
             f".include {ROOT / 'benches' / 'loop.sp'}"]
    ics = {f"xpll.ph{k}": vdd + 0.2 * math.cos(-math.radians(45 * k)) for k in range(8)}
    ics["vctrl"] = vctrl
    ics.update(initial or {})
    return "\n".join(lines + _analysis(ics, save, step, stop))


def behavioural_loop(setting, fit, c_vctrl, vctrl, stop, ref_delay, enable_at, theta0=0.0,
                     initial=None, step=20e-12, save=("v(ref)", "v(div)", "v(vctrl)")):
    """Settling run of benches/loop_settling.sp with the fitted oscillator.

    fit holds (v0, f0, k1, k2) and c_vctrl is the varactors' capacitance.
    """
    from .spice import prolog
    v0, f0, k1, k2 = fit
    lines = [f"* settling run, behavioural oscillator, vctrl {vctrl:.4f} V",
             prolog(setting),
             f".param v0={v0:.6f} f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} cvar={c_vctrl:.4e}",
             f".param ref_delay={ref_delay:.6e} enable_at={enable_at:.6e}",
             f".include {ROOT / 'benches' / 'loop_settling.sp'}"]
    ics = {"vctrl": vctrl, "cpo": vctrl, "theta": theta0}
    ics.update(initial or {})
    return "\n".join(lines + _analysis(ics, save, step, stop))


def tank(setting, band, vctrl, start=1.6e9, stop=3.2e9, points=1601):
    """AC impedance of one element's tank at its bias point, loaded as in the ring.

    The element's inputs sit at the tank's DC level, so its pair adds only its
    own capacitance and output conductance. The next element's pair and two
    buffers load each output, as in the ring.
    """
    from .spice import prolog
    vdd = setting["vdd"]
    lines = [f"* tank of one element at band {band}, vctrl {vctrl:.4f} V",
             prolog(setting),
             "vdd vdd 0 {vdd}",
             "ven en_src 0 {vdd}", "ren en_src en 1k",
             "xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias",
             "cimon imon 0 1f", "cicp icp 0 1f", "cib2 ib2 0 1f", "cib3 ib3 0 1f",
             "xdut vdd vdd p n vctrl b0 b1 b2 b3 ib0 en vdd 0 ring_element",
             "xcoil p n vdd coil_pi",
             "xnext p n q r vctrl b0 b1 b2 b3 ib1 en vdd 0 ring_element",
             "xcoil2 q r vdd coil_pi",
             "xbufp p n outp tapp ibuf en vdd 0 cml2cmos",
             "xbufn n p outn tapn ibuf en vdd 0 cml2cmos",
             f"coutp outp 0 {OUTPUT_LOAD}", f"coutn outn 0 {OUTPUT_LOAD}",
             "xloadp tapp vdd 0 div_load", "xloadn tapn vdd 0 div_load",
             # the other six buffers of ib_buf, idle, keep its current share
             "rbuf ibuf 0 2.2k"]
    lines += _controls(vdd, band)
    lines += [f"vvctrl vctrl 0 {vctrl:.5f}",
              "iinj n p dc 0 ac 1",
              ".control",
              f"ac lin {points} {start:.4e} {stop:.4e}",
              "let z = mag(v(p)-v(n))",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVE_OUT} z",
              ".endc", ".end", ""]
    return "\n".join(lines)


def vctrl_load(setting, band, vctrl, frequency=1e6):
    """AC run of the oscillator at its bias point, seen from vctrl."""
    from .spice import prolog
    vdd = setting["vdd"]
    lines = [f"* vctrl load at band {band}, vctrl {vctrl:.4f} V",
             prolog(setting, levels=("osc_ring.spice", "div24.spice"))]
    lines += oscillator_core(vdd)
    lines += _controls(vdd, band)
    lines += [f"vvctrl vctrl 0 dc {vctrl:.5f} ac 1",
              ".control",
              f"ac lin 3 {frequency / 2:.4e} {frequency * 2:.4e}",
              "let c = abs(imag(i(vvctrl)))/(2*pi*real(frequency))",
              "let c_vctrl = mean(c)",
              "print c_vctrl",
              ".endc", ".end", ""]
    return "\n".join(lines)
