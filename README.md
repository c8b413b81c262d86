# elementring

elementring is an eight-phase 2.4 GHz integer-N clock generator for the LO path of a phased-array
receiver, designed in SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd cells) for 1.8 V +-5 % and -40 to
125 C. It locks a four-element tuned ring oscillator at 24 times a 100 MHz reference and drives eight
CMOS outputs 45 degrees apart. Its logic calibrates the band, guards the ring's mode and declares lock.

Each ring element is an NMOS differential transconductor driving an LC tank (a 6 nH centre-tapped
coil, a 4-bit cap_mim_m3_1 bank and an nfet_01v8 varactor). The last element is cross-wired into the
first, so each element shifts 45 degrees and the ring runs above the tank centre by
x = (1/Q + sqrt(1/Q^2 + 4))/2, after "A Rigorous Phase Noise Analysis of Tuned Ring Oscillators"
(Krishnaswamy and Hashemi, section II, equation 1).

```
 ref --buf--+--> pfd --up/dn--> cp --> lf --vctrl--> osc_ring: E0 -> E1 -> E2 -> E3 --(crossed)--> E0
            |     ^ held in reset      ^ hold       vctrl, band[3:0] and osc_en reach all four elements
            |     | while cp_en low    |                |
            |     |                 vmid_buf            ph0..ph7 --> 8 x cml2cmos --> out0..out7
            |     |                                     tap0 --> div24 --buf--> div_clk
            +--> lock_det --> inwin                     tap1..tap7 --> div_load
                  ^                                     tap0, tap2 --> order_det --> rev
                  +--buf-- div_clk (also into the pfd)

            out0..out7 --> mon_mux --a,b--> mon_xor (RC average) --> mon_cmp --> mon_q
                           ^ mon_sel, far, swap, en      mon_dac --^   ^ ref (clock)

 pll_ctrl (SystemVerilog, ref_clk domain): sequencer, band search, lock detection, registers and the
 monitor SAR; reads div_clk, rev, inwin and mon_q, drives bias_en, band[3:0], hold, cp_en, osc_en and
 the monitor lines (mon_sel[2:0], mon_far, mon_swap, mon_en, mon_dac[7:0])
 bias (beta multiplier with a Vgs/R term, mirrors) feeds the ring tails, buffers, pump and monitor
```

## 1 Status

The ring element is drawn, and its own configuration (`signoff/ring_element.toml`: DRC, LVS,
extraction, its start-up gain and a layout fault) ends SIGNOFF PASS. The loop's configuration
(`signoff/pll.toml`) ends SIGNOFF OPEN: every row that fails is on the pending list
(`signoff/pending`, printed by CI before and after the run), and nothing is signed off until the last
line reads SIGNOFF PASS. Every loop bench simulates the extracted element in all four positions. Met at
every corner in the CI run of this step: the range and band overlap, transistor lock, the lock count and
correction sign, power at tt, the model's agreement with the transistors on a 30 degree step, the
model's cold start, jitter, bandwidth and phase margin on the pump's gain in lock (on the band that the
logic keeps, over its landing window), the outputs' spacing and duty cycle (also under mismatch), the mode from
rest and after a restart, the order detector, the reference spur (also under mismatch), the monitor's
reading (also under mismatch), the logic's bench and reset test, the logic's OpenROAD flow (slack, routing, derate), and the project's own rows
on Icp x R over temperature, the ring's gate voltage, the order after band switches, vctrl's range
while the loop closes and the acquisition limit's margin. The pump bench measures the charge of a
settled cycle against phase error in lock at every corner, and the model's bandwidth and margin rows
use that gain, never the DC current; the filter's R1 is sized for it, and a 20 ps reference step of
the spur bench's transistor loop follows the model. The pump's gain in lock is 0.77 to 0.87 of its DC
current, short of the project's own 0.9 row (pending). Three planted faults (logic, order detector,
pump) and the layout fault are caught.

The logic guards the ring's order in every state after its first run check, restarting the ring and
searching again on a reversal; it drives bias_en and counts the bias wait and C1's precharge from it;
and it closes the loop at phase alignment, after running the ring on the neighbour band so that the
divider slips quickly, with a timeout; a final count of 0, whose sign is unknown, gets a second walk two
bands away before a late closing is flagged. The loop bench, the spur bench and `make loop` run the
band that the logic keeps, at its lock point on that band's resolved curve, from the same function as
the model bench (kept_point), print it as band_kept beside the tuning walk's band, and stop if the
band they run differs; the spur bench's mismatch samples keep the bench's own band rule (pending). The model's cold start reports vctrl's range from closing to
lock (own rows closing_vctrl_min and closing_vctrl_max), and a bench switches the band of the running
ring 15 times at every corner with no order error (own row band_switch_order). The phase-spacing
monitor's legs hang on the outputs, so it reads the spacing that the mixers see. The sign-off runs its
bench at every corner and on five mismatch samples, and it reads within 1.5 degrees of the output
spacings in every one (datasheet section 13). A closed loop that has not declared lock within 512
reference cycles sets acq_fail and counts as a loss of lock, and a failed drift count in CLOSED is a
loss of lock whether or not lock was declared, so a dead pump or a stopped ring is reported and, with
recalibration on, searched again. The crossings were run outside CI on this step's circuits and logic
(`make crossings`, datasheet section 14). The whole transistor loop from a 0.5 ns error at tt (`make loop`) locks to 25.3 ps on the kept band 7 (datasheet section 12). The model judges
bandwidth and margin on the band that the logic's search keeps, found by a cold start through the
logic, with that band's gain from rest resolved to 0.05 V over its landing window. The varactor has
three slices with spread bias points, so the gain stays within a ratio of 1.16 inside every landing
window at the corners and crossings, where two slices had left 1.9 at -40 C with res high. At ss_cold
the pump's gain in lock still rises over the window and the loop crosses at up to 5.24 MHz (pending
bandwidth_ss_cold); the loop-gain calibration is not built.

## 2 Results

Every figure below was printed by the CI run of this design step on a clean clone (`signoff run`, the
same run that `make test` makes), except the whole transistor loop (`make loop`). The ring element is
its extracted layout in every bench; the other blocks are schematics with estimated wire loads; the
model is built from block runs at the corner. The last column names the run. Each is the worst of tt,
ss and ff unless a corner is named. The datasheet (`doc/datasheet.rst`) gives every corner and every
run.

| Figure | Definition | Value | Limit | Run |
|---|---|---|---|---|
| Range | lowest band at vctrl 0.45 V to highest band at 1.25 V | lowest 2.303 GHz at ff, highest 2.531 GHz at ss, the tightest ends | covers 2.35 to 2.45 GHz | vco |
| Band overlap | least overlap of neighbouring bands across 2.35 to 2.45 GHz | 65.4 MHz (ss) | at least 10 MHz | vco |
| Start-up gain | one element with its coil, loaded as in the ring, at its -45 degree point | 2.31 (ss, band 0, 0.45 V) | at least 2 | element, extracted |
| Lock error | worst \|div - ref\| at vdd/2 over ten reference cycles of the transistor loop in lock, before the step, on the band that the logic keeps | 12.8 ps at tt, 27.8 ps at ss, 2.6 ps at ff | at most 50 ps | loop, transistor run |
| Whole loop | the transistor loop from a 0.5 ns error at tt, 80 reference cycles, on the kept band 7 | within 50 ps after 7 cycles, 25.3 ps over the last ten | at most 50 ps | make loop of this step, extracted element |
| Cycles per reference | oscillator cycles in each of those ten reference cycles | 24 in every cycle | 24 | loop, transistor run |
| Correction sign | 1 when the loop reduces a set error by more than the open oscillator would drift | 1 | 1 | loop, transistor run |
| Step agreement | worst model-minus-transistor difference after a 30 degree reference step, in % of the step | 4.9 % (ss) | at most 20 % | loop, both runs |
| Small step | worst model-minus-transistor difference after a 20 ps reference step, transistor detector, pump and filter | 12.1 % (tt) | at most 20 % (own row) | spur |
| Power | supply power in lock, eight outputs on 50 fF and the disabled monitor's legs | 53.9 mW at tt (61.6 mW at ff, printed only) | at most 60 mW at tt | loop, transistor run |
| Spacing | worst adjacent error of the outputs' fundamental phases | 0.06 degree (ss); 1.69 degrees over 10 samples at tt | at most 4 degrees | phases |
| Duty cycle | lowest and highest of the eight outputs | 48.99 to 51.36 %; 49.43 to 50.22 % over 10 samples | 47 to 53 % | phases |
| Band switching | windows out of the wanted mode or with rev high after 15 band switches of the running ring | 0 at every corner | 0 (own row) | band_switch |
| Mode | starts from rest or restarts in the reversed mode; order_det disagreeing with the mode | 0; 0 | 0; 0 | phases |
| Reference spur | from vctrl's 100 MHz ripple and the measured gain, on the kept band | -62.3 dBc (ss); -65.9 dBc over 10 samples at tt (on the bench's own band rule) | at most -40 dBc | spur |
| Pump gain in lock | slope of a settled cycle's charge against divider skew within +-20 ps, lower window end | 1.30 mA (ss), 0.77 of the DC current | at least 1.0 mA; ratio at least 0.9 (own rows; ratio pending) | pump |
| Static offset | skew at which a settled cycle carries no net charge, 10 mismatch samples at tt | -26.0 to +49.5 ps | within 50 ps (own row) | pump |
| Cold start | reset to lock declared, band search included, logic through cocotb | 14.61 us (tt) | at most 20 us | model |
| Closing | lowest and highest vctrl from closing to lock in the cold start, pump pulses included | 0.802 V (ss) to 1.090 V (tt) | 0.45 to 1.25 V (own rows) | model |
| Bandwidth | open-loop unity-gain frequency over the landing window of the band that the logic keeps (its gain from rest at points 0.05 V apart or closer), on the pump's gain in lock | 3.29 (ss) to 4.01 MHz (tt) | 3 to 5 MHz | model |
| Phase margin | at the same points, sampling delay included | 57.5 degrees (ss) | at least 55 degrees | model |
| Jitter | 10 kHz to 50 MHz, estimate from the ISF and .noise | 0.65 ps rms (ss) | at most 1.5 ps | model, estimate |
| Phase noise | at 1 MHz offset, estimate | -111.4 dBc/Hz (ss) | -105 dBc/Hz (stretch) | model, estimate |
| Monitor reading | reading against the spacing measured on the same waveforms at the outputs, 41 to 49 degrees, no trim | 0.59 degree (ss); 1.16 degrees over 5 samples at tt, pair errors 0.47 degree sigma | at most 1.5 degrees | monitor |
| Gate voltage | worst gate-drain or gate-source voltage of a 1.8 V ring device | 1.94 V (ff) | at most 1.98 V (own row) | vco |
| Icp x R | deviation from its design value over -40 to 125 C | 3.2 % (ss) | 10 % (own row) | loop, bias deck |
| Logic | failed checks in 42 cases; unknown outputs after reset | 0; 0 | 0; 0 | logic |
| Acquisition limit | 512 reference cycles over the cold start's acquisition from closing to lock | 5.63 (tt) | at least 2 (own row) | model |
| Logic flow | worst setup and hold slack at the slow and fast corners, 5 % derate; routing and antenna violations | 0.263 ns; 0.119 ns; 0 | 0 ns or more; 0 | flow |

The tuning curves at each corner are in `doc/img/tuning_tt.png`, `tuning_ss.png` and `tuning_ff.png`,
the lock transient and step at tt in `doc/img/lock_transient_tt.png` and the phase noise by source at
tt in `doc/img/phase_noise_tt.png` (all five from the sign-off run, extracted ring element), the
element's layout in `doc/img/ring_element_layout.png` and the routed logic in
`doc/img/logic_routed.png`. The design review's findings and their state are in
`doc/design_review.rst`, and the failures met in design, with their causes and fixes, in
`doc/design_notes.rst`.

## 3 Use

The sign-off command `signoff` must be installed; it is the project's sign-off, and only a last line
of SIGNOFF PASS is signed off. The project also needs ngspice 45, Icarus Verilog 13 (iverilog, vvp),
Yosys with read_slang, Magic (the element's device cells), OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` and KLayout (the logic's flow), Python 3.11 with the packages in `requirements.txt`
(cocotb and gdstk among them), and the SKY130 kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`, with
sky130_fd_pr, sky130_fd_sc_hd and Magic's sky130A tech). The layout plots (`make layout-image`,
`make flow-image`) need the klayout Python module.

Tests: the unit tests, then `signoff run signoff/ring_element.toml` and `signoff run signoff/pll.toml`,
whole, with the pending list printed before and after (`make test`, 34 minutes on 8 cores and 4.27 CPU-hours in the passing CI run on a clean clone of db97db4 (5.03 in the one before it with the same circuits, design notes 15.11), over the 3.0 CPU-hours that a two-core machine needs to finish within CI's 120 minutes; pending item ci_time). The
build draws the element (`make layout`, gdstk on the kit's Magic device generators) and extracts it
(`make extract`):

    make setup test

The benches run at tt, ss and ff at once, one worker each, and the mismatch samples at tt. Their CPU
time a corner is in the datasheet's run-time table; the loop bench is the longest at 16 to 19 minutes of CPU.

One bench at one corner, while designing:

    make vco CORNER=ss        # or model, or: signoff sim signoff/pll.toml loop --corner tt
    make vco-images CORNER=ss # copies its tuning plot to doc/img

The whole transistor loop from a 0.5 ns error at one corner is a longer job outside CI: 80 reference
cycles at tt on the kept band took 2056 s of CPU and 34 minutes on a shared machine in this step. It prints each run as it starts and its CPU time as it ends, and writes its plot
under `build/signoff/loop.sim.loop_full/`; `make loop-images` copies it to doc/img:

    make loop CORNER=tt

Design benches of single blocks run one at a time, for example
`make design BENCH=ring_gain CORNER=ff`.

Two longer jobs stay outside CI and their results are recorded in the datasheet: the logic's flow
alone (`make flow`, about 8 minutes on two threads; `make flow-image` copies its picture) and the
crossings (`make crossings`, each block's shortest bench at four crossings of process, passives, supply
and temperature, written to `doc/crossings.csv`, about 1.7 CPU-hours). The monitor bench at one corner
with no mismatch is `make monitor CORNER=tt` (6 to 10 CPU-minutes; `make monitor-images` copies its
transfer plot).

## 4 Contents

The repository holds the following.

| Path | Content |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the reason for each size |
| `levels/` | osc_ring, oscillator (ring, buffers, tap loads), div24, monitor, pll_core (loop, oscillator and bias) and pll_top (pll_core with the monitor) |
| `flow/` | the logic's OpenROAD flow settings, SDC and hooks (`make flow`) |
| `layout/` | the ring element's layout script, its device cells, the finger merge of its extraction and the plot |
| `rtl/` | pll_ctrl and its submodules, synthesisable SystemVerilog |
| `elementring/` | bench scripts, measurements, the edge-by-edge model, the noise estimate, the logic bench's runner |
| `benches/` | sign-off decks; `benches/design/` holds the blocks' design benches; `benches/crossings/` the crossing corners (`make crossings`) |
| `signoff/` | `pll.toml`, `ring_element.toml`, the locked limits and `pending` |
| `tests/` | unit tests; `tests/logic/` the cocotb bench and reset test; `tests/cases/` its cases; `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
