# elementring

elementring is an eight-phase 2.4 GHz integer-N clock generator for the LO path of a phased-array
receiver, designed in SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd cells) for 1.8 V +-5 % and -40 to
125 C. It locks a four-element tuned ring oscillator at 24 times a 100 MHz reference and drives eight
CMOS outputs 45 degrees apart.

Each ring element is an NMOS differential transconductor driving an LC tank (a 6 nH centre-tapped
coil, a 4-bit cap_mim_m3_1 bank and an nfet_01v8 varactor). The last element is cross-wired into the
first, so each element shifts 45 degrees and the ring runs above the tank centre by
x = (1/Q + sqrt(1/Q^2 + 4))/2, after "A Rigorous Phase Noise Analysis of Tuned Ring Oscillators"
(Krishnaswamy and Hashemi, section II, equation 1).

```
 ref --> pfd --up/dn--> cp --> lf --vctrl--+
          ^                                |    osc_ring: 4 x ring_element, 4 x coil_pi
          |                                +--> E0 -> E1 -> E2 -> E3 --(crossed)--> E0
          |                                       ph0..ph7, 45 degrees apart
        div24 <-- tap0                            |
 (3 x div2_tspc, div3_tspc)                 8 x cml2cmos --> out0..out7, tap0..tap7
                                                  |          tap1..tap7 --> div_load
                                                  +--> order_det (out0 samples out2)
 bias (beta multiplier with a Vgs/R term, cascoded mirrors) feeds the ring, buffers and pump
```

## 1 Results

The table gives the figures that stand now, at the typical corner (tt, 1.8 V, 27 C, coil Q 11). Each
names the run that made it; all come from schematics with estimated wire loads. The specification holds
the range rows to the extracted ring element, which is not drawn yet, so those rows stay open. Rows that
are not met or not built yet are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Frequency range, 16 bands, vctrl 0.45 to 1.25 V | 2.205 to 2.650 GHz | covers 2.35 to 2.45 GHz | vco bench, schematic |
| Least overlap of neighbouring bands | 74.0 MHz | at least 10 MHz | vco bench, schematic |
| Oscillator gain at 2.4 GHz (band 7, 0.933 V) | 128.8 MHz/V | | vco bench, schematic |
| Oscillation over tank centre (equation 1: 1.0465) | 1.073 | | vco bench, schematic |
| Lock error, last 10 reference cycles | 26.7 ps | at most 50 ps | loop bench, two-run route: 3.2 ps settling run, 26.7 ps transistor run |
| Power, locked, outputs on 50 fF | 42.1 mW | at most 60 mW | loop bench, transistor run |
| Locked vctrl against tuned vctrl | -7.8 mV | within 20 mV | loop bench, transistor run |
| Adjacent output spacing error, locked, no mismatch | 0.63 degree | | loop bench, transistor run at T/50 |
| CPU time of the loop bench | 1227 to 1294 s | 25 minutes | loop bench, two runs at tt |
| Icp x R against its design value, -40 to 125 C | 1.0 / 3.5 / 0.8 % (tt / ss / ff) | 10 % (own row) | benches/bias.sp in the loop bench, schematic |
| Whole transistor loop from a 0.5 ns error: lock error after 0.5 us | 19.9 ps | | `make loop` at tt, schematic (2498 s of CPU for the closed run) |
| Whole transistor loop: power, locked vctrl against tuned | 42.1 mW, -4.8 mV | | `make loop` at tt, schematic |

The oscillator's tuning curves are in `doc/img/tuning_tt.png` and the lock transient of the whole
transistor loop in `doc/img/lock_transient_tt.png`. The datasheet is `doc/datasheet.rst`; the design
review's findings and their state are in `doc/design_review.rst`, and the failures met in design, with
their causes and fixes, in `doc/design_notes.rst`.

## 2 Use

The sign-off command `signoff` must be installed; it is the project's sign-off, and only a last line
of SIGNOFF PASS is signed off. ngspice 45 and Python 3.11 with the packages in `requirements.txt` are
needed too.

Main job, the whole loop on transistors at the typical corner, after installing the Python packages
(about 50 minutes on one core). It writes the lock transient to `doc/img/lock_transient_tt.png`:

    make setup loop

Tests: the measurement code's unit tests and `signoff run signoff/pll.toml`, whole, with the pending list
printed before and after (about 35 minutes on 8 cores):

    make test

Design benches of single blocks run one at a time, for example
`signoff sim benches/design/design.toml ring_bands --corner tt -j 2`.

## 3 Contents

The repository holds the following.

| Path | Content |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the reason for each size |
| `levels/` | osc_ring, div24 and pll_top, included by the benches |
| `elementring/` | bench scripts, measurements, loop filter sizing |
| `benches/` | sign-off decks; `benches/design/` holds the blocks' design benches |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `pending` |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests of the measurement code |
