# ============================================================================
# decks.py : bench decks around the oscillator level
# ============================================================================


REF_HZ = 100e6
F_TARGET = 2.4e9
DIVIDE = 24
STEP_FREQUENCY = 1 / F_TARGET / 50     # trap, 50 steps a cycle
OUTPUT_LOAD = "50f"
EDGE = 50e-12
ENABLE_AT = 0.2e-9
# a ring that has not swung ARM_SWING above vdd by START_LIMIT did not start
START_LIMIT = 80e-9
ARM_SWING = 0.1
OSCILLATOR_LEVELS = ("osc_ring.spice", "oscillator.spice")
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


def _vctrl_source(vctrl):
    # held through 100 ohm, so the varactors' 1.3 to 2.6 pF settle within 0.3 ns
    return [f"vvctrl vctrl_src 0 {vctrl:.5f}", "rvctrl vctrl_src vctrl 100"]


def oscillator_core(vdd, enable_at=ENABLE_AT, instance="xosc"):
    """The oscillator level fed by the bias, started from rest by osc_en.

    tap0 carries a div_load in place of the divider, and every output 50 fF
    and the disabled monitor's leg, so each tap and output is loaded as in
    pll_top. enable_at None holds osc_en high from the start, for AC runs at
    the bias point.
    """
    lines = [
        "vdd vdd 0 {vdd}",
        "vben bias_en_src 0 {vdd}",
        "rben bias_en_src bias_en 1k",
        "xbias vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias",
        # the pump leg is not part of this bench; the monitor is off, as in lock
        "cicp icp 0 1f",
        f"vosc osc_en_src 0 {vdd}" if enable_at is None else
        f"vosc osc_en_src 0 pulse(0 {vdd} {enable_at:.4e} {EDGE:.4e} {EDGE:.4e} 1 2)",
        "rosc osc_en_src osc_en 1k",
        f"{instance} " + " ".join(f"out{k}" for k in range(8))
        + " " + " ".join(f"tap{k}" for k in range(8))
        + " rev vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 ibuf osc_en vdd 0 oscillator",
        "xload0 tap0 vdd 0 div_load",
        # no reference here, so the monitor's clock pin sits low
        "xmonload " + " ".join(f"out{k}" for k in range(8)) + " 0 imon vdd 0 mon_load",
    ]
    lines += [f"cout{k} out{k} 0 {OUTPUT_LOAD}" for k in range(8)]
    return lines


def oscillator_runs(setting, points, after, save, outputs, step=STEP_FREQUENCY,
                    start_limit=START_LIMIT):
    """Transients of the oscillator from rest, one for each (band, vctrl) point.

    Each run pauses when ph0 first rises ARM_SWING above vdd and then goes on
    for `after` seconds; a ring that never gets there ends at start_limit.
    Run k writes outputs[k]. One deck holds every run, so the netlist is read
    once; each tran starts again from its own operating point.
    """
    from .spice import prolog
    vdd = setting["vdd"]
    band, vctrl = points[0]
    lines = [f"* oscillator from rest, {len(points)} runs from band {band}, vctrl {vctrl:.4f} V",
             prolog(setting, levels=OSCILLATOR_LEVELS)]
    lines += oscillator_core(vdd)
    lines += _controls(vdd, band)
    lines += _vctrl_source(vctrl)
    lines += [".option method=trap klu",
              ".save " + " ".join(save),
              ".control",
              "set wr_singlescale", "set wr_vecnames"]
    for (band, vctrl), output in zip(points, outputs):
        lines += [f"* band {band}, vctrl {vctrl:.5f} V"]
        lines += [f"alter vb{bit} dc = {vdd if value else 0}"
                  for bit, value in enumerate(band_bits(band))]
        lines += [f"alter vvctrl dc = {vctrl:.5f}",
                  f"stop when v(xosc.ph0) > {vdd + ARM_SWING:.4f}",
                  f"tran {step:.4e} {start_limit + after:.4e} 0 {step:.4e}",
                  "let armed = time[length(time) - 1]",
                  f"let finish = armed + {after:.4e}",
                  # the first condition still holds, so it is cleared before the second
                  "delete all",
                  "stop when time > $&finish",
                  "resume",
                  f"wrdata {output} " + " ".join(save),
                  "delete all",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def oscillator(setting, band, vctrl, after, save, step=STEP_FREQUENCY, start_limit=START_LIMIT):
    """One run of oscillator_runs, written to WAVE_OUT."""
    return oscillator_runs(setting, [(band, vctrl)], after, save, [WAVE_OUT], step, start_limit)


def _element_loads():
    """One element's outputs p and n loaded as in the ring, with the bias's other loads."""
    lines = ["xcoil p n vdd coil_pi",
             "xnext p n q r vctrl b0 b1 b2 b3 ib1 en vdd 0 ring_element",
             "xcoil1 q r vdd coil_pi",
             # idle elements keep the bias's own load on ib2 and ib3
             "xidle2 vdd vdd q2 r2 vctrl b0 b1 b2 b3 ib2 en vdd 0 ring_element",
             "xcoil2 q2 r2 vdd coil_pi",
             "xidle3 vdd vdd q3 r3 vctrl b0 b1 b2 b3 ib3 en vdd 0 ring_element",
             "xcoil3 q3 r3 vdd coil_pi",
             "xbuf0 p n out0 tap0 ibuf en vdd 0 cml2cmos",
             "xbuf4 n p out4 tap4 ibuf en vdd 0 cml2cmos"]
    # the other six buffers share ibuf, inputs at the tank level
    for k in (1, 2, 3, 5, 6, 7):
        lines.append(f"xbuf{k} vdd vdd out{k} tap{k} ibuf en vdd 0 cml2cmos")
    for k in range(8):
        lines += [f"cout{k} out{k} 0 {OUTPUT_LOAD}", f"xload{k} tap{k} vdd 0 div_load"]
    # wire load, phase nets and crossing as in osc_ring
    lines += ["cwp p 0 15f", "cwn n 0 15f", "cx p n 1f", "cwv vctrl 0 20f"]
    return lines


def tank(setting, band, vctrl, start=1.6e9, stop=3.4e9, points=1801):
    """AC impedance of one element's tank at its bias point, loaded as in the ring.

    The element's inputs sit at the tank's DC level, so its pair adds only its
    own capacitance and output conductance.
    """
    from .spice import prolog
    vdd = setting["vdd"]
    lines = [f"* tank of one element at band {band}, vctrl {vctrl:.4f} V",
             prolog(setting),
             "vdd vdd 0 {vdd}",
             "ven en_src 0 {vdd}", "ren en_src en 1k",
             "xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias",
             "cimon imon 0 1f", "cicp icp 0 1f",
             "xdut vdd vdd p n vctrl b0 b1 b2 b3 ib0 en vdd 0 ring_element"]
    lines += _element_loads()
    lines += _controls(vdd, band)
    lines += _vctrl_source(vctrl)
    lines += ["iinj n p dc 0 ac 1",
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
             prolog(setting, levels=OSCILLATOR_LEVELS)]
    lines += oscillator_core(vdd, enable_at=None)
    lines += _controls(vdd, band)
    lines += [f"vvctrl vctrl 0 dc {vctrl:.5f} ac 1",
              ".control",
              f"ac lin 3 {frequency / 2:.4e} {frequency * 2:.4e}",
              "let c = abs(imag(i(vvctrl)))/(2*pi*real(frequency))",
              "let c_vctrl = mean(c)",
              "print c_vctrl",
              ".endc", ".end", ""]
    return "\n".join(lines)
