# ============================================================================
# loopdecks.py : decks of the loop bench
# ============================================================================
import re
from dataclasses import dataclass

from . import decks
from .spice import ROOT, prolog

LEVELS      = ("osc_ring.spice", "div24.spice", "oscillator.spice", "pll_core.spice")
REF_EDGE    = 30e-12
REF_WIDTH   = 0.5 / decks.REF_HZ - REF_EDGE
ENABLE_EDGE = 100e-12
# one-edge pulses (osc_en, cp_en) stay high this long
HELD        = 1.0


@dataclass
class Schedule:
    """Times of a transistor run.

    The ring starts at osc_at. The reference runs from first_ref, so that its
    lag behind the source is measured before the loop closes. At probe the
    run stops, reads the divider's own phase and moves the reference to it,
    with the divider `offset` seconds after the reference, closing the loop at
    the first divider edge `lead` or more after the probe. After `cycles`
    reference cycles the reference is delayed by `step`, and the run goes on
    for `after` cycles more.
    """
    probe: float
    cycles: int
    offset: float = 0.0
    step: float = 0.0
    after: int = 0
    osc_at: float = 0.5e-9
    first_ref: float = 1e-9
    lead: float = 5e-9
    enable_lead: float = 4e-9

    def check(self):
        # alter cuts the reference where it stands, so the probe must find it low
        phase = (self.probe - self.first_ref) * decks.REF_HZ % 1
        if not 0.55 < phase < 0.95:
            raise ValueError(f"the probe at {self.probe * 1e9:.1f} ns meets the reference high")
        if not self.lead > self.enable_lead > abs(self.offset) + 1e-9:
            raise ValueError("cp_en must rise after the probe and well before both edges")


# ----------------------------------------------------------------------------
# common parts
# ----------------------------------------------------------------------------

def _ics(charges):
    return ".ic " + " ".join(f"v({net})={value:.6f}" for net, value in charges.items())


def _pulse(vdd, delay_vector):
    return f"[ 0 {vdd} $&{delay_vector} {REF_EDGE:.4e} {REF_EDGE:.4e} {REF_WIDTH:.6e} {1 / decks.REF_HZ:.6e} ]"


def _header(save, stop):
    return [".option method=trap",
            ".options klu",
            ".save " + " ".join(save),
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            f"stop when time > {stop:.6e}"]


def _footer(save):
    return [f"wrdata {decks.WAVE_OUT} " + " ".join(save), ".endc", ".end", ""]


# ----------------------------------------------------------------------------
# whole loop on transistors
# ----------------------------------------------------------------------------

def transistor_loop(setting, band, charges, schedule, save, step=decks.STEP_FREQUENCY):
    """Whole loop of benches/loop.sp, ring from rest, closed on the divider's own phase.

    charges maps the nets of the filter (vctrl, xpll.cpo, xpll.xlf.zero) to
    their starting voltages. The run prints ref_lag (reference crossing after
    the source's delay), closes (first closed divider edge) and ref_td.
    """
    vdd = setting["vdd"]
    period = 1 / decks.REF_HZ
    half = vdd / 2
    s = schedule
    s.check()
    bits = " ".join(f"bit{index}={bit}" for index, bit in enumerate(decks.band_bits(band)))
    # the run is cut by the last stop, so tran only needs a generous end
    end = s.probe + s.lead + (s.cycles + s.after + 3) * period + abs(s.step)
    lines = [f"* whole loop at band {band}, started in lock",
             prolog(setting, levels=LEVELS),
             f".param {bits} ref_delay={s.first_ref:.6e} osc_at={s.osc_at:.6e} enable_at={HELD}",
             f".include {ROOT / 'benches' / 'loop.sp'}",
             _ics(charges)]
    lines += _header(save, s.probe)
    lines += [f"tran {step:.4e} {end:.6e} 0 {step:.4e}",

              # reference and divider in the open segment
              f"meas tran ref_first when v(ref)={half} rise=1",
              f"meas tran div_last when v(div)={half} rise=last",
              f"let ref_lag = ref_first - {s.first_ref:.6e}",
              f"let closes = div_last + {period:.6e} * ceil(({s.probe:.6e} + {s.lead:.6e} - div_last) / {period:.6e})",
              f"let ref_td = closes - ({s.offset:.6e}) - ref_lag",
              f"let en_td = closes - {s.enable_lead:.6e}",
              "print ref_lag closes ref_td en_td",

              # close the loop
              "alter @vref[pulse] = " + _pulse(vdd, "ref_td"),
              f"alter @vcp_en[pulse] = [ 0 {vdd} $&en_td {ENABLE_EDGE:.4e} {ENABLE_EDGE:.4e} {HELD} {2 * HELD} ]",
              "delete all"]
    if s.step:
        # alter while the reference is low, before the first stepped edge
        lines += [f"let step_at = ref_td + {s.cycles * period + 0.75 * period:.6e}",
                  f"let step_td = ref_td + {(s.cycles + 1) * period + s.step:.6e}",
                  "stop when time > $&step_at",
                  "resume",
                  "alter @vref[pulse] = " + _pulse(vdd, "step_td"),
                  "delete all"]
        finish = f"let finish = step_td + {s.after * period + 0.5 * period:.6e}"
    else:
        finish = f"let finish = ref_td + {(s.cycles + 0.5) * period:.6e}"
    lines += [finish,
              "stop when time > $&finish",
              "resume"]
    return "\n".join(lines + _footer(save))


def deck_band(deck):
    """Band code that a transistor deck sets on b0 to b3."""
    lines = [line for line in deck.splitlines() if line.startswith(".param") and "bit0=" in line]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of band bits in the deck, one expected")
    found = re.findall(r"\bbit(\d+)=(\S+)", lines[0])
    bits = dict(found)
    if len(found) != 4 or sorted(bits) != ["0", "1", "2", "3"] \
            or not all(bit in ("0", "1") for bit in bits.values()):
        raise ValueError(f"band bits {found} are not four bits")
    return sum(int(bits[str(index)]) << index for index in range(4))


# ----------------------------------------------------------------------------
# settling run, behavioural oscillator and divider
# ----------------------------------------------------------------------------

def _behavioural_circuit(setting, fit, c_vctrl, charges, error, first_ref):
    v0, f0, k1, k2 = fit
    # divider edges fall on whole turns of theta
    theta0 = 1 - (first_ref + error) * f0 / decks.DIVIDE
    return [f"* settling run, behavioural oscillator, vctrl {v0:.4f} V",
            prolog(setting),
            f".param v0={v0:.6f} f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} cvar={c_vctrl:.4e}",
            f".param ref_delay={first_ref:.6e} enable_at={0.2 * first_ref:.6e}",
            f".include {ROOT / 'benches' / 'loop_settling.sp'}",
            _ics({**charges, "theta": theta0})]


def behavioural_loop(setting, fit, c_vctrl, charges, error, cycles, step, after, save,
                     first_ref=1e-9, max_step=20e-12):
    """Settling run of benches/loop_settling.sp with the fitted oscillator.

    fit holds (v0, f0, k1, k2). The behavioural divider's edge (div_out,
    ahead of its kit buffer) starts `error` seconds after the reference, and
    the loop is closed from the first reference edge. After `cycles`
    reference cycles the reference is delayed by `step`, and the run goes on
    for `after` cycles more.
    """
    vdd = setting["vdd"]
    period = 1 / decks.REF_HZ
    step_at = first_ref + (cycles + 0.75) * period
    step_td = first_ref + (cycles + 1) * period + step
    stop = step_td + (after + 0.5) * period
    lines = _behavioural_circuit(setting, fit, c_vctrl, charges, error, first_ref)
    lines += _header(save, step_at)
    lines += [f"tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}",
              f"let step_td = {step_td:.6e}",
              "alter @vref[pulse] = " + _pulse(vdd, "step_td"),
              "delete all",
              "resume"]
    return "\n".join(lines + _footer(save))


def first_edges(setting, fit, c_vctrl, charges, first_ref=1e-9, max_step=20e-12):
    """The settling deck up to its first edges.

    It prints ref_lag (the reference's crossing after the source's delay)
    and div_delay (div_out to div through the kit buffer).
    """
    half = setting["vdd"] / 2
    lines = _behavioural_circuit(setting, fit, c_vctrl, charges, 0.0, first_ref)
    lines += [".option method=trap",
              ".options klu",
              ".control",
              f"tran {max_step:.4e} {first_ref + 1e-9:.6e} 0 {max_step:.4e}",
              f"meas tran ref_first when v(ref)={half} rise=1",
              f"meas tran div_buffer trig v(div_out) val={half} rise=1 targ v(div) val={half} rise=1",
              f"let ref_lag = ref_first - {first_ref:.6e}",
              "let div_delay = div_buffer",
              "print ref_lag div_delay",
              ".endc", ".end", ""]
    return "\n".join(lines)


def session_parts(deck):
    """A settling deck split for a pipe session: circuit, run to the step, the step, the write.

    The circuit keeps every line outside .control, so the session runs the
    same commands as the batch deck.
    """
    lines = deck.splitlines()
    try:
        begin, end = lines.index(".control"), lines.index(".endc")
        control = lines[begin + 1:end]
        step = next(index for index, line in enumerate(control) if line.startswith("let step_td"))
        write = next(index for index, line in enumerate(control) if line.startswith("wrdata"))
    except (ValueError, StopIteration):
        raise ValueError("the deck has no step between .control and .endc") from None
    circuit = "\n".join(lines[:begin] + [line for line in lines[end + 1:]]) + "\n"
    return circuit, control[:step], control[step:write], control[write:]
