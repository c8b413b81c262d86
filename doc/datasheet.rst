==============================================================================
elementring datasheet
==============================================================================

1 Description
==============================================================================

elementring is an eight-phase 2.4 GHz integer-N clock generator in SKY130 for
1.8 V +-5 % and -40 to 125 C. A four-element tuned ring with boundary
inversion is locked at 24 times a 100 MHz reference by a tristate detector, a
current-steering pump and a passive third-order filter. Eight CML-to-CMOS
buffers give outputs 45 degrees apart, each with an equal tap, so the divider,
its replicas and the order detector load every phase alike. The
phase-spacing monitor's input legs hang on the outputs themselves, so it reads
the spacing that the mixers see. The logic
(pll_ctrl) starts the ring, checks its mode, searches the band, closes the
loop and declares lock.

Every figure here names the run that made it and says whether it comes from
the extracted layout, the schematic with estimated wire loads, the
edge-by-edge model built from block runs, or an estimate. The ring element is
drawn, and every loop bench simulates its extracted netlist in all four
positions; the other blocks are schematics. Sign-off figures are from the sign-off run of this
design step (``make test``) at tt (1.8 V, 27 C, coil Q 11), ss (1.71 V,
125 C, resistors and capacitors high, Q 10) and ff (1.89 V, -40 C, low, Q 12).

2 Ports
==============================================================================

The analog top level ``pll_top`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 100 MHz reference
   * - out0 .. out7
     - out
     - CMOS outputs, out(k+1) lagging out(k) by 45 degrees
   * - vctrl
     - analog
     - oscillator control voltage, 0.45 to 1.25 V
   * - b0 .. b3
     - in
     - band code; a higher code gives a higher frequency
   * - hold
     - in
     - ties cpo, C1 and vctrl to vmid (0.47 vdd) through the hold switches
   * - cp_en
     - in
     - high closes the loop; low holds both detector flip-flops in reset
   * - osc_en
     - in
     - enables the ring and the buffers; the ring starts from rest
   * - bias_en
     - in
     - enables the bias, the pump's mirrors and vmid_buf; driven by
       pll_ctrl's bias_en, high from the first reference edge after reset
   * - div_clk
     - out
     - divided clock, 100 MHz in lock
   * - rev
     - out
     - order_det, high when the ring runs in the reversed mode
   * - inwin
     - out
     - lock_det, high while the divider is within the lock window of ref
   * - mon_sel0 .. mon_sel2, mon_far, mon_swap
     - in
     - monitor pair k (k, k+1), or (k, k+2) with mon_far; mon_swap exchanges
       the paths
   * - mon_en
     - in
     - enables the monitor's legs, XOR and comparator preamplifier
   * - mon_d0 .. mon_d7
     - in
     - monitor DAC code
   * - mon_q
     - out
     - comparator decision, taken on ref's rising edge
   * - vdd, vss
     - supply
     - 1.8 V and ground

The logic ``pll_ctrl`` runs from ref_clk and has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk, rst_n
     - in
     - 100 MHz reference clock, active-low asynchronous reset
   * - div_clk, rev, inwin, mon_q
     - in
     - from pll_top and the monitor, each behind a two-flop synchroniser
   * - band[3:0], hold, cp_en, osc_en
     - out
     - to pll_top
   * - mon_sel[2:0], mon_far, mon_swap, mon_en, mon_dac[7:0]
     - out
     - to the monitor; mon_en is high from the start of a reading to its
       last read
   * - reg_addr[4:0], reg_wdata[15:0], reg_we, reg_rdata[15:0]
     - in, out
     - register port, synchronous to ref_clk

3 Blocks
==============================================================================

The table below gives each block's main sizes, from the cells and the design
benches named.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Run
   * - ring_element (x4)
     - NMOS pair 80/0.25 um, 2.5 mA tail, bank of 36 to 289 fF a side with
       off plates lifted to 3/7 vdd, three varactor slices; drawn (section 5)
     - ring_gain, ring_tran, element
   * - coil_pi (x4)
     - 3 nH a half, series resistance for Q from the corner, 20 fF an end
     - model of the coil
   * - cml2cmos (x8)
     - input pair 4/0.15 um, 0.5 mA tail switched at its source,
       self-biased inverters of 9.6/24 and 5.5/15 um, output inverter
       7/18 um and tap inverter 3.5/8.5 um, 1.95 mA at tt
     - buf_tran, buf_match
   * - div24, div_load (x7)
     - three div2_tspc and one div3_tspc; a replica of the first stage's
       clock load on taps 1 to 7
     - div_tran
   * - order_det
     - true single-phase flip-flop with 1.2 um latch pfets, tap2 sampled on
       tap0, with three equal dummies
     - phases, buf_order
   * - lock_det
     - two dfxtp_1, each clock sampled on the other delayed by buf_1 and
       dlygate4sd1_1; window +-150 ps at tt, +-210 ps at ss, +-130 ps at ff
     - lockdet_window
   * - pfd
     - two dfrtp_4 with a buf/nor reset path held by cp_en, x8 gates and
       inv_12 drivers whose slow rises give the make-before-break overlap;
       equal buf_2 on ref and div_clk, buf_4 on the divider's output
     - pump, pump_lock, pump_open
   * - cp
     - 2.0 mA cascoded mirrors at 20:1, 160/32 um up/down switches, dump node
       held by NMOS and low-threshold PMOS followers with 200 uA tails
     - pump, pump_lock, pump_iv, pump_gain
   * - lf
     - R1 2.83 kohm, C1 212 pF, C2 1.0 pF, R3 335 ohm, C3 0.5 pF, low-
       threshold hold switches on cpo, C1 and vctrl
     - pump_lf
   * - vmid_buf
     - class-AB follower at 0.47 vdd, 0.54 mA source and 0.27 mA sink at
       0.2 V off its level, 0.14 to 0.23 mW
     - pump_vmid
   * - bias
     - beta multiplier with a Vgs/R term for the pump and buffers (flat
       Icp R), and its PTAT core current for the ring tails
     - bias_dc, bias_start
   * - mon_mux
     - eight nand2 legs (5/10 um input devices on out0..out7) gated by en, a 4/4 um
       transmission gate from each leg onto bus a and bus b, two restoring
       inverters on each bus, decode of kit cells with the swap made in it,
       3.6 mW on
     - mon_legs
   * - mon_xor
     - Gilbert cell, lvt quad on a (one inverter and one always-on
       transmission gate) and lower pair on b against 1.1 V, 2 kohm loads,
       0.55 V swing, RC average 60 kohm and 0.5 pF a side (32 ns), 0.58 mW on
     - mon_xor, mon_avg
   * - mon_dac
     - res_high_po string from vdd to a window sink of 1/16 of the XOR tail,
       14 coarse and 16 fine steps, two 30-pfet trees; outp - outn = (code -
       192) LSB, LSB 2.13 / 2.43 / 1.90 mV at tt / ss / ff
     - mon_dac
   * - mon_cmp
     - degenerated four-input preamp (25 uA), StrongARM latch and NOR SR
       latch, decision on the rising clock
     - mon_cmp, mon_kick

4 Oscillator
==============================================================================

The oscillator bench runs the oscillator level of pll_top (ring, eight
buffers on 50 fF and the disabled monitor's legs, divider replicas,
order_det and its dummies, tap0 on a divider replica) fed by the bias cell. Every point starts from rest through
osc_en, is measured once the ring runs, and fails the bench if the ring comes
up reversed, or if order_det reads reversed at the end of a run of 12 ns or
more. Its figures are below (``vco`` bench runs of this step with ``signoff
sim`` at each corner, extracted ring element with three varactor slices, the
disabled monitor's load on every tap).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency (band 0, 0.45 V), GHz
     - 2.204
     - 2.108
     - 2.303
     - at most 2.35
   * - Highest frequency (band 15, 1.25 V), GHz
     - 2.644
     - 2.531
     - 2.755
     - at least 2.45
   * - Least overlap of neighbouring bands, MHz
     - 70.88
     - 65.37
     - 78.35
     - at least 10
   * - Band and vctrl for 2.4 GHz (the walk's band)
     - band 8, 0.762 V
     - band 12, 0.824 V
     - band 3, 0.802 V
     -
   * - Oscillator gain there, MHz/V
     - 129.6
     - 124.8
     - 125.9
     -
   * - Worst gate voltage of a 1.8 V ring device, V
     - 1.851
     - 1.773
     - 1.939
     - at most 1.98 (own row)

The range rows are met on the extracted element. Its own wiring lowered the
range by about 2 % against the schematic with estimated wire loads, and the
cross capacitors were trimmed from 9.3 to 9.0 um to centre it between the
slow corner's top (3.3 % above 2.45 GHz with three varactor slices) and the fast corner's bottom (2.0 %
below 2.35 GHz). The tuning curves, with
the bands labelled and the lock point marked, are in ``img/tuning_tt.png``,
``img/tuning_ss.png`` and ``img/tuning_ff.png``.

The varactor has three slices whose C-V steps are spread over vctrl: the
gated slice steps where vdd less vctrl reaches its threshold (near 1.1 V at
tt), and two slices coupled through MIM capacitors, biased at 4/7 and 5/7
vdd, step near 0.45 and 0.7 V. The tank swing spreads each step. With two
slices the swing of -40 C and res high (0.33 to 0.41 V against 0.53 V at
tt) left a dip between the steps, and the gain on the kept band ran 88 to
167 MHz/V over one landing window at ff_rc_high and 94 to 181 MHz/V at
ss_cold (design notes 1.21 and 16.3). The table gives the kept band's gain
over its landing window, from rest on a grid 0.05 V apart or closer
(``model`` bench runs of this step, extracted element), and
``img/kept_band_gain.png`` plots it.

.. list-table::
   :header-rows: 1

   * - Setting
     - Kept band
     - Landing window, V
     - Gain, MHz/V
     - Ratio
   * - tt
     - 7
     - 0.681 to 1.014
     - 118.1 to 137.4
     - 1.16
   * - ss
     - 12
     - 0.639 to 0.965
     - 122.9 to 141.0
     - 1.15
   * - ff
     - 2
     - 0.738 to 1.045
     - 115.5 to 131.1
     - 1.14
   * - ss_cold
     - 11
     - 0.645 to 0.982
     - 128.4 to 140.2
     - 1.09
   * - ff_rc_high
     - 12
     - 0.710 to 1.073
     - 122.9 to 136.5
     - 1.11
   * - ff_hot_low
     - 4
     - 0.657 to 0.934
     - 125.0 to 136.3
     - 1.09
   * - ss_rc_low
     - 2
     - 0.656 to 0.942
     - 119.8 to 134.0
     - 1.12

The ring has a reversed mode (each element +45 degrees, below the tank
centre) that sustains itself once established. From rest the mode with the
larger small-signal gain wins, so the element keeps the wanted mode's gain at
least 1.2 times the reversed one's. The table below gives that ratio and the
start-up gain (the element's gain at the -45 degree point), from an AC run of
one element loaded as in the ring (design bench ``ring_gain``, schematic
before the layout; the extracted element's figures are in section 5).

.. list-table::
   :header-rows: 1

   * - Corner
     - band 0, 0.45 V
     - band 0, 1.25 V
     - band 15, 0.45 V
     - band 15, 1.25 V
   * - tt
     - 1.267 / 3.68
     - 1.310 / 4.18
     - 1.503 / 6.54
     - 1.593 / 8.25
   * - ss
     - 1.255 / 2.37
     - 1.253 / 2.55
     - 1.419 / 4.05
     - 1.490 / 4.85
   * - ff
     - 1.385 / 6.40
     - 1.456 / 7.68
     - 1.612 / 11.27
     - 1.721 / 15.46

The ring tails take the bias's PTAT core current (99, 109 and 96 uA a tail
unit at tt, ss and ff), so the swing at ff, where the pump's 1/R current is
19 % high, stays within the gate-voltage ceiling. No corner combines fast
devices, low resistors and 125 C. At the crossing of fast devices, 125 C and
1.71 V the ring reads 1.922 V (section 14); at 1.89 V, which is not one of
the specification's crossings, an earlier 45 ns run read about 2.18 V on the
gated varactor.

The band search switches the bank of the running ring four to six times, so
the ``band_switch`` bench starts the ring from rest at band 8 with vctrl
held at vmid and switches its band 15 times, 5.25 ns apart: the search's
steps 8, 12, 10 and 11, band 0 to 15 and back three times, and the steps 8,
4, 6, 7 and 8, the last of which changes all four bits. A window of three
cycles 3 ns after each switch is an order error if any element's lag leaves
25 to 65 degrees or if rev rises above vdd/2 at any time from the switch on.
The figures below are from that bench's runs of this step (extracted ring
element).

.. list-table::
   :header-rows: 1

   * - Corner
     - Order errors (own row band_switch_order, 0)
     - Longest rev high after start-up settling, ns
     - Lowest amplitude after a switch, V
     - Slowest recovery to 5 %, ns
     - CPU, s
   * - tt
     - 0
     - 0
     - 0.679
     - 2.01
     - 146
   * - ss
     - 0
     - 0
     - 0.572
     - 2.47
     - 143
   * - ff
     - 0
     - 0
     - 0.802
     - 1.86
     - 161

Every lag reads 44.4 to 45.6 degrees in every window, and rev, which settles
9.1 / 13.1 / 6.6 ns after the start at tt / ss / ff, stays below 0.07 V
through every switch. A slow part follows each large switch: element 0's
switched-off plates reach their new level through 41 kohm over tens of ns,
swinging to -0.65 V meanwhile, and the frequency moves with them (band 0
read 2.1517 GHz on its first visit and 2.1363 GHz on its fourth at ss). How
long this lasts against the search's 200 ns wait was not measured (design
notes 1.19, pending item band_switch_drift).

5 Ring element layout
==============================================================================

One ring element (pair, tail and enable, the four-bit bank with its switches
and lift resistors, the three varactor slices, the coupling capacitors and the
bias divider) is drawn by layout/ring_element.py with gdstk, from device cells
that the kit's own Magic generators write (layout/devices.tcl). The two
halves are mirror images about the cell's vertical axis. The coils stay pi
models outside the cell, and the pair has no gate resistors, because the
wanted mode's gain is 1.26 times the reversed one's or more without them. The
cell is 103.9 by 158.3 um (16,442 um2), and the layout is shown in
``img/ring_element_layout.png``.

``make layout`` builds build/gds/ring_element.gds, and ``make extract`` has
Magic extract it (capacitance only) and merges the parallel fingers of each
transistor into one device with nf fingers, as in the schematic, leaving every
capacitance in place. The element's configuration checks DRC (KLayout deck and
Magic's full rules), LVS (70 devices and 13 ports match) and the extraction,
and every loop bench simulates the merged netlist in all four positions of
the ring. Antenna and density rules were not run, and wire resistance is not
extracted. The table below gives the extracted capacitance of the main nets
(``signoff extract``, 624.0 fF of wiring in all).

.. list-table::
   :header-rows: 1

   * - Net
     - Total, fF
     - To vss, fF
   * - outp / outn
     - 138.03 / 137.79
     - 34.59 / 33.96
   * - inp / inn
     - 6.12 / 6.12
     - 1.43 / 1.43
   * - gp / gn (low varactor slice gates)
     - 34.61 / 34.58
     - 9.29 / 9.26
   * - hp / hn (middle varactor slice gates)
     - 24.00 / 24.00
     - 4.16 / 4.16
   * - vctrl
     - 42.48
     - 26.12
   * - tail
     - 52.24
     - 7.77
   * - ib
     - 42.66
     - 34.08
   * - bank plates, bit 0 / 3 (p side)
     - 7.94 / 37.64
     - 3.28 / 9.22

In the two-slice element about 80 fF of each tank node's capacitance lay between the plates of the
element's own MIM capacitors, on top of the kit's capacitor model (not derived again for three slices). The
table below gives the start-up gain of the extracted element, loaded as in
the ring, followed by its wanted-to-reversed gain ratio (``element`` bench of
``signoff run signoff/ring_element.toml``, extracted; the row holds the gain
to 2 or more).

.. list-table::
   :header-rows: 1

   * - Corner
     - band 0, 0.45 V
     - band 0, 1.25 V
     - band 15, 0.45 V
     - band 15, 1.25 V
   * - tt
     - 3.66 / 1.282
     - 4.14 / 1.325
     - 6.73 / 1.538
     - 8.47 / 1.630
   * - ss
     - 2.31 / 1.258
     - 2.48 / 1.259
     - 4.11 / 1.452
     - 4.90 / 1.523
   * - ff
     - 6.37 / 1.407
     - 7.59 / 1.476
     - 11.66 / 1.652
     - 16.01 / 1.762

6 Output phases
==============================================================================

Each output buffer takes one tank pair differentially and AC-couples both CML
outputs into self-biased inverters, so the duty cycle needs no matching
between stages. The stages after the coupling capacitors are sized for a
delay mismatch of 0.474 ps sigma (eight buffers on one bias line, design bench
``buf_match``, 10 samples at tt, schematic), and each buffer draws 1.95 mA at
tt. The tail is switched at its source, because a switch in its gate path
left the tail short for over 60 ns at ss, 1.71 V and -40 C (section 14). order_det is a true single-phase flip-flop that samples tap2 on tap0's
rising edge, with a gate load on its data pin equal to its clock pin's, and
three dummies put the same load on every other tap.

The phases bench starts the oscillator of pll_top from rest through the bias
and osc_en, in band 8 at vctrl 0.85 V, and measures the eight outputs over
eight whole periods from 12 ns after the start, at 200 steps a cycle. It then
establishes the reversed mode with a stimulus of its own (sources in the
reversed order through 10 fF on every tank node, removed before the mode is
checked), shows that it holds alone and that rev is high, drops osc_en for
40 ns and restarts. Spacing is the difference of the outputs' fundamental
phases. The figures below are from the ``phases`` bench of the CI run of
this step, with the monitor's legs on the outputs (extracted ring element,
schematic buffers). The rev row gives the last change of rev in the run
from rest, as the bench prints it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, 10 samples
     - Limit
   * - Frequency, GHz
     - 2.408
     - 2.305
     - 2.512
     - 2.406 to 2.408
     -
   * - Worst adjacent spacing error, degrees
     - 0.033
     - 0.062
     - 0.011
     - 0.45 to 1.69
     - at most 4
   * - Lowest duty cycle, %
     - 49.73
     - 51.29
     - 48.99
     - 49.43
     - at least 47
   * - Highest duty cycle, %
     - 49.76
     - 51.36
     - 49.00
     - 50.22
     - at most 53
   * - Starts in the reversed mode (from rest, restart)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - order_det errors (from rest, reversed, restart)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rev settled after the start, ns
     - 8.99
     - 12.54
     - 6.54
     - 8.85 to 9.17
     -

The spacing at tt with no mismatch is within 0.04 degree at every output, so
order_det and its dummies add no systematic error. rev is judged over the last
cycle of each window, because the sequencer reads it about 200 ns after the
start. Until the buffers' self-bias has settled the duty cycle is far from
50 %, and rev settles up to 12.5 ns after the start at ss. The oscillator bench
judges rev only on runs that last 12 ns or more after the start, and the
phases bench judges it at every corner and sample.
In the wanted mode rev carries charge-sharing glitches of up to 0.30 V at ss
(0.11 V at tt) each cycle, well below the synchroniser's threshold (earlier
runs of the bench, not read again on this step).

7 Reference spur
==============================================================================

The spur bench locks the detector, pump, filter, hold level and bias on
transistors around the loop bench's behavioural oscillator and divider. It
runs the band that the logic keeps, at that band's lock point on its
resolved curve, both taken from the model bench's cold start through the
logic (kept_point, section 10). The bench prints band_kept, band_walk (the
oscillator bench's tuning walk) and the band it runs, and stops if the band
run differs from the kept band. The behavioural oscillator is a quadratic
held to the target at the lock point and fitted to the kept band's resolved
points within 0.15 V of it, which it meets within 0.036 MHz at tt, ss and
ff in the CI run of this step. The filter values
and the pump's DC currents come from the same runs, so a corner runs no
oscillator of its own. The measured run starts at the offset where the pump
leaves no net charge in the filter's capacitors, and its last ten reference
cycles give vctrl's component V1 at 100 MHz. The spur is 20 log10(Kvco V1 /
(2 f_ref)). Without mismatch the run from lock goes on for 20 cycles after a
20 ps reference step, and the model, built from the bench's own oscillator
fit, filter, varactor load and a pump run in lock at the lock point, takes
the same step (own row small_step_agreement).

A mismatch sample keeps a band rule of its own, because kept_point alone
takes several times a sample's budget of 80 CPU-s. It steps vctrl by 0.15 V
either side of the lock point and reads each level within 4.6 ns, before the
coupled varactor slice's bias follows, and it runs the neighbour band when
the measured band misses the target at the hold level by more than a
quarter of a band step (pending item spur_samples_band). A sample runs no
step.

The figures below are from the ``spur`` bench of the CI run of this step
(schematic detector, pump, filter and bias, behavioural oscillator fitted
to the extracted element's runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, 10 samples
   * - Band run (band_kept, band_walk)
     - 7 (7, 8)
     - 12 (12, 12)
     - 2 (2, 4)
     - 8 (own rule; band_kept not computed)
   * - Lock point, V
     - 0.9535
     - 0.8236
     - 0.9497
     - 0.754 to 0.775
   * - Oscillator gain, MHz/V
     - 123.4
     - 136.0
     - 122.7
     - 132.8 to 135.9
   * - V1 at 100 MHz, mV
     - 0.291
     - 1.127
     - 0.100
     - 0.065 to 0.747
   * - Static offset, div minus ref, ps
     - -12.5
     - -28.8
     - -2.4
     - -38.1 to 48.5
   * - Reference spur, dBc
     - -74.9
     - -62.3
     - -84.3
     - -87.2 to -65.9
   * - 20 ps step, largest difference from the model, % of the step
     - 12.1
     - 6.2
     - 9.1
     - not run

The limit is -40 dBc at every corner (row ref_spur) and under mismatch (the
project's row ref_spur_mismatch). The spur grows with the static offset,
because the longer of the two pump pulses sets the ripple. After the step
the transistor loop crosses zero 8 or 9 edges later and the model 9 or 10
(``small_step.png`` in the run folder). The small step agrees within only
12.1 % at tt, because the transistor loop there locks 12.8 ps before the
model (-12.78 against 0.00 ps over the five edges before the step). The
model's lock sits 9.0 to 16.5 ps later than the transistor loop's at every
corner of this run (design notes 10.10 and 10.11).

8 Detector, pump, filter and hold level
==============================================================================

The loop's gain is the pump's charge a reference cycle against the phase
error at the detector, measured in lock. The pump bench runs the detector,
pump, filter, hold level and bias from lock, with ref and div through the
detector's kit buffers and lock_det as in pll_core and 2.4 pF of varactor
load on vctrl. Each divider skew gets one reference cycle, followed by a
locked one, and the charge of that whole cycle into the filter is taken
from the pump's output current. The runs sit at 0.62 and 1.06 V, which
hold the landing window of every corner. The table below gives the slope
of charge against skew within +-20 ps (the gain in lock), its ratio to the
DC current, the charge of a locked cycle (zero skew) and the skew at which
a cycle carries no net charge (the pump's static offset, divider late
positive). Figures are from the ``pump`` bench of the CI run of this step
(schematic, the ring element does not enter). A run now simulates 16
reference cycles at each end instead of 25, without the wide skews and the
trailing locked cycle that no figure read (design notes 15.6), and every
figure below printed as in ``make pump`` before that cut.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC current up / down at 0.62 V
     - Gain at 0.62 / 1.06 V
     - Ratio to DC
     - Locked cycle
     - Static offset
   * - tt
     - 1.987 / 1.989 mA
     - 1.618 / 1.670 mA
     - 0.814 / 0.840
     - -20.5 / +7.8 fC
     - +12.7 / -4.7 ps
   * - ss
     - 1.675 / 1.675 mA
     - 1.404 / 1.297 mA
     - 0.838 / 0.774
     - +7.7 / +26.7 fC
     - -5.5 / -20.6 ps
   * - ff
     - 2.374 / 2.374 mA
     - 1.883 / 2.077 mA
     - 0.793 / 0.874
     - -24.2 / -6.8 fC
     - +12.8 / +3.3 ps

.. image:: img/pump_transfer.png
   :width: 100%

The own row pump_gain_ratio asks for 0.9 and is not met (pending). While
both switches of a pair are closed in triode they join out to the 9 pF dump
node, so part of the charge that an error puts on C2 goes to dump. The
detector now drives the switches without delay copies (design notes 4.22),
which raised the ratio from 0.46 / 0.72 at tt, but about 110 to 120 ps of
overlap remain at one end of each pulse. The own row pump_gain (at least
1.0 mA, below which the filter gives 3 MHz or less at every corner) is met,
and the filter's R1 is sized for the gain in lock (section 10). The 20 fC
budget for a locked cycle is missed at three of the six points (pending item
pump_net_charge); the static offset stays within 21 ps, and under
fixed-seed mismatch at tt it spread from -26.0 to +49.5 ps over ten samples
in the CI run of this step (own row static_offset_mismatch, 50 ps,
met with 0.5 ps to spare). With cp_en low both detector flip-flops are held in reset: opening
the loop with up high leaves up and down below 1 mV (design bench
``pump_open``).

vmid_buf holds vmid at 0.469 to 0.471 vdd. With hold engaged, cpo, C1 and
vctrl settle to within 5 mV of vmid from a rail in 0.52 / 0.74 us at tt,
0.82 / 1.12 us at ss and 0.33 / 0.48 us at ff, from vss and from vdd (design
bench ``pump_lf``). The logic engages hold from reset, so C1 is precharged
during the bias wait and the first count starts 1.6 us after reset.

The pump's current times a res_high_po resistor, which sets the bandwidth,
stays within 0.94 / 3.23 / 0.42 % of its design value (0.995 V) at tt / ss /
ff over -40 to 125 C (``benches/bias.sp`` in the loop bench of the CI run
of this step, own row icp_r_temperature, limit 10 %).

9 Logic
==============================================================================

pll_ctrl holds the sequencer, the band search with its frequency counter (in
the div_clk domain behind two-flop synchronisers and a toggle handshake),
the lock detector, the register block and the monitor's successive
approximation. Synthesised by Yosys (``make rtl`` in the CI run of this
step) it has 3691 generic cells, 585 of them flip-flops. The sequence from
reset is below; every count is in reference cycles.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Count
   * - bias
     - bias_en rises on the first reference edge after reset; hold high,
       cp_en and osc_en low, wait for the bias from that rise
     - 64
   * - start
     - osc_en high, wait, then count div_clk to see the ring run
     - 20, then 16 (12 or more, 4 tries)
   * - mode
     - read rev; if high drop osc_en and restart from rest, at most twice,
       then rev_fail
     - osc_en low for 4
   * - settle
     - C1 precharge and hold level: the first count starts 160 or more after
       bias_en and 48 or more after the ring is seen running
     - 160, 48
   * - search
     - bits 3 to 0 from the top, 128 cycles (256 in the last two); 20 cycles
       after every band change
     - 128, 256
   * - neighbour
     - count the chosen band for 256 cycles (reused from the last step when
       it kept its bit) and its neighbour when the count is not exact; keep
       the nearer; a final count more than 3 off its window gives cal_fail
     - 256
   * - align
     - run on the kept band's neighbour on the side that its final count
       points to, so that div slips against the reference by at least a band
       step; after 20 cycles wait for inwin (synchronised). A final count of
       0 gives no side, so the walk goes one band up (down from band 15), and
       if it times out a second walk goes two bands away (down from bands
       14 and 15)
     - 20, at most 150 (twice after a zero count)
   * - close
     - on inwin, or on the last walk's timeout with closed_late set, the
       kept band returns, hold falls and cp_en rises half a reference period
       later (a falling-edge flop, so the detector is released between
       edges); lock after inwin high for 64 cycles; loss of lock after 4
       cycles low or a drift of 2 counts in 256; with no lock 512 cycles
       after closing, acq_fail and a loss of lock
     - 64, 4, 256, 512

From the settle step on, rev (synchronised) is watched in every state. Four
consecutive cycles of it raise hold, drop cp_en, stop the search and
restart the ring from rest on the same restart count, or give rev_fail once
the count is spent; rev's settling after a start (up to 13 ns at ss) is
over before the guard is armed. A loss of lock sets its flag, and with
CONTROL bit 0 set it also reopens the loop and searches again. The bit is
low from reset, because a short disturbance (a reference glitch or a supply
step) is pulled back by the loop within about a microsecond on its own band,
while a recalibration opens the loop for about 13 us and may move the band;
the flag tells the host, which can set the bit. A closed loop that has not
declared lock within 512 reference cycles (the acquisition limit; the
model's cold start acquires in 64 to 84 cycles at the corners and crossings)
sets acq_fail, held until cleared with loss of lock, and counts as a loss of
lock; so does a drift count that fails, locked or not, as when the ring
stops after closing (review G7). The limit counts the cycles closed with
lock low, so it also covers a relock after a loss of lock, and fires once in
each such run. A monitor reading starts
only in lock with rev low, and a loss of lock or a reversal during it ends it
with monitor_fail.

Every wait on the div_clk domain has a timeout of 32 reference cycles, and a
dead div_clk or a count that never completes gives cal_fail with the loop
open before closing, and a loss of lock after it. The registers are below; a
write takes effect at the ref_clk edge with reg_we high, and reg_rdata shows
the addressed register one cycle later.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - STATUS
     - R
     - 0 lock, 1 loss of lock (held until cleared), 2 cal_fail, 3 rev_fail,
       4 mon_busy, 5 mon_done, 6 mon_fail (also for a refused or ended
       reading), 7 rev (synchronised, while the guard is armed or in
       rev_fail), 9:8 restarts, 10 closed_late, 11 acq_fail (no lock within
       512 cycles of closing; held until cleared), 15:12 state
   * - 0x01
     - BAND
     - R
     - 3:0 band driven, 7:4 band from the search, 15:8 final count error
   * - 0x02
     - FORCE
     - R/W
     - 0 force enable, 7:4 forced band (it also overrides the align step's
       neighbour)
   * - 0x03
     - COMMAND
     - W
     - 0 start a monitor reading, 1 clear loss of lock and acq_fail
   * - 0x04, 0x05
     - MON_NEAR, MON_FAR
     - R
     - 11:0 sums of the 16 adjacent and 16 far reads
   * - 0x06
     - COUNT
     - R
     - 9:0 last div_clk count, 14:12 search step
   * - 0x07
     - CONTROL
     - R/W
     - 0 recalibrate on loss of lock (0 from reset)
   * - 0x08 to 0x0F
     - MON_DEV0 to MON_DEV7
     - R
     - spacing k as 45 (r_k - mean r) / (mean r90 - mean r), signed, LSB
       1/256 degree

The state codes are 0 bias, 1 start, 2 run check, 3 restart, 4 settle,
5 search, 6 close wait, 7 closed, 8 cal_fail, 9 rev_fail and 10 align.

The logic bench (``logic``, cocotb on Icarus around the edge-by-edge model)
runs 42 named cases: cold start with each corner's parameters, a band offset
swept across one band step, no band reaching (fast and slow), div_clk dead
and dying inside a count, a ring reversed once and always, reset in the
middle of a count, a dead pump (twice, with the acquisition limit flagged
and the loop kept closed), a dead pump after closing with recalibration, the
ring stopping after closing (with and without recalibration), a pump
failure after lock with recovery, a drift with inwin stuck high, a final
count of 0 with div at eight phases as the walk starts, register writes,
reads and band force, and the SAR against a comparator model with known
spacings, offset and path skew. In the CI run of this step every check of
the 42 cases passed, the Icarus reset test printed 0 unknown outputs, and
the bench took 185.4 s of wall time and 295.2 s of CPU. The cases that
exercise the sequence's special paths are below, with their results in that
run.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - reversed during the search
     - the loop opens one cycle after the reversal, one restart, a new search
     - lock on band 7
   * - reversed in lock
     - opens after 7 cycles, one restart, loss of lock flagged
     - lock on band 8
   * - reversal beyond the restart count
     - a reversed start, a reversal in the search, then one in lock
     - rev_fail, restarts 2, rev bit 1
   * - reading while unlocked
     - readings refused in the search and after closing before lock
     - refused; the reading after lock is within 0.13 degree
   * - reversal during a reading
     - a reversal, then inwin held low, each during a reading
     - monitor_fail and mon_en low within 12 cycles each; then a valid reading
   * - bias late
     - the bias ready 1.2 us after bias_en
     - first count 48 cycles or more after the ring runs; lock at 14.85 us
   * - closing at alignment
     - closing on inwin after the walk, vctrl from closing to lock
     - aligned after 24 cycles, -331 ps at closing, vctrl 0.610 to
       0.848 V, lock at 17.25 us
   * - closing timeout
     - inwin forced low during the align step
     - closes after exactly 150 cycles, closed_late set, lock at 18.60 us
   * - closing zero reading 1 to 4
     - final count 0 with the kept band 0.9 count slow and a band step of
       1.84 counts (ff parameters), div at 1/8 to 4/8 of a period as the
       walk starts (review G9)
     - aligned on the first walk (band 3) after 14, 48, 82 and 117 cycles,
       within 18.5 ps of alignment, lock by 15.10 us
   * - closing zero reading 0, 5, 6, 7
     - the same at 0, 5/8, 6/8 and 7/8 of a period
     - the first walk times out, aligned on the second (band 4) after 184,
       237, 248 and 174 cycles, -269 to -328 ps at closing, vctrl 0.7405
       to 0.9945 V, closed_late low, lock by 16.58 us
   * - landing decision
     - final counts slipped one count each way at the worst neighbour
       decision (review G4)
     - keeps the farther band (+1.64 counts); vctrl in lock 0.732 V,
       inside the model's window of 0.685 to 1.011 V
   * - recalibration after loss of lock
     - CONTROL bit 0 set, then a loss of lock
     - search again without a ring restart, relock
   * - dead pump after closing
     - CONTROL bit 0 set, the pump dead from the start; the pump healthy
       again once the loop reopens
     - acq_fail and loss of lock 512 cycles after closing, the loop reopens
       at once, a new search on an idle counter, relock on band 8 after 86
       cycles closed (37.6 us from reset)
   * - ring stops after closing
     - div_clk stops 10 cycles after closing, before lock
     - loss of lock from the failed drift count 283 cycles later, the loop
       kept closed, acq_fail 512 cycles after closing
   * - ring stops after closing, recalibrate
     - the same with CONTROL bit 0 set
     - loss of lock after 283 cycles, the loop reopens at once, cal_fail
       after the new search
   * - dead_pump, dead_pump_close
     - the pump dead, no recalibration
     - acq_fail and loss of lock 512 cycles after closing, the loop kept
       closed, both flags cleared by COMMAND bit 1

Before the second walk four of the eight zero-reading cases closed on the
150-cycle timeout, with closing errors up to 3.8 ns and vctrl up to
1.835 V (design notes 5.14). A walk of two bands from the start closed
every case at alignment, but over a wider sweep of the bench's plant it
closed up to 855 ps from alignment, because inwin reaches the sequencer
three cycles after the edge it measured (design notes 5.15). The corner
parameter files in ``tests/cases`` are typed in from the model bench's runs
and say which.

The logic is placed and routed by the stock OpenROAD flow on sky130hd
(``flow/config.mk``, run by ``make flow`` and by the sign-off bench
``flow``). Yosys reads the SystemVerilog through slang, and the flow times
and repairs at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a derate of 0.95 early and 1.05 late in the SDC.
ref_clk is constrained at 10 ns and div_clk at 8.76 ns (24 periods of the
fastest band at ff), in asynchronous groups, because every crossing passes
a two-flop synchroniser or the toggle handshake. rst_n is timed as an input
with 4 ns of input delay, so the chip must release it in step with ref_clk.
The flow's own LVS step is not used, because it fails as installed. The
figures below come from the flow's reports in the ``flow`` bench of the CI
run of this step, on the logic with the second alignment walk (760 s of
CPU, 519 s of wall time on two threads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow / fast corner
     - 0.263 ns (slow) / 1.345 ns (fast)
     - 0 ns or more
   * - Worst hold slack, slow / fast corner
     - 0.294 ns (slow) / 0.119 ns (fast)
     - 0 ns or more
   * - Detailed-routing and antenna violations
     - 0 and 0
     - 0
   * - Derate early and late
     - 5 %
     - 5 % or more
   * - Instances, utilisation, die
     - 5,108 instances, 41 % of the core, die 323.7 by 323.7 um
     -
   * - Clock skew after the clock tree
     - 0.43 ns (setup), 0.36 ns (hold), worst of the clocks
     -

The die comes from the floorplan's log of the same run (35 % utilisation
asked for in ``flow/config.mk``). The detailed router ran six rounds in
that run. The routed block in ``doc/img/logic_routed.png`` is from the flow
run of the monitor sign-off step, and the run of this step writes its own
picture into ``build/flow``. In the closing step's run the worst setup path
at the slow corner was the half-cycle path from cp_en's falling-edge flop
to the cp_en output; the paths of this run were not read.

10 Model
==============================================================================

The model bench measures the blocks at its corner, builds the edge-by-edge
model from them and runs a cold start with the logic through cocotb. The
bandwidth and margin rows judge the band that the logic keeps. A first cold
start of the model through the logic, on the tuning walk's points, gives the
kept band. Where neither band about the target has a point within 25 mV of
vmid, both are run from rest at vmid before that decision, because a band
read at vmid off a curve through distant points can turn the search's near
tie between two bands (design notes 16.9). The kept band is then run from
rest on a grid 0.05 V apart or closer over its landing window (reaching one
grid step beyond each end), the band is decided again on that curve, and
the final cold start must keep the same band. The same function
(kept_point) gives the loop bench, ``make loop`` and the spur bench their
band and lock point. The pump enters as
it works in lock: runs of the pump bench's deck at the kept band's lock
point and at both ends of its landing window give the gain in lock (the
slope of a settled cycle's charge within +-20 ps of skew), and at the lock
point the net charge of a locked cycle and the charge of lone pulses of 10
ps to 0.9 ns, which the model's pump follows. Between those points the gain
in lock and the varactor load are interpolated. Bandwidth and margin are
printed, and judged, at every grid point inside the window, at both ends
and at the lock point, never from the DC current. The landing window follows
from the logic: the search keeps the
nearer of two bands by two 256-cycle counts, each up to one count off, so
the lock point lies within half a band step plus one count (9.4 MHz) of
vmid, 0.681 to 1.014 V at tt. The cold start closes the loop at phase
alignment (section 9), and the model reports the lowest and highest vctrl
from closing to lock with the pump pulses inside each cycle; before the
align step it fell to about 0.1 V at tt and 0.02 V at ss. Its figures are
below (``model`` bench of the CI run of this step at each corner, extracted
ring element with three varactor slices, schematic blocks). The jitter and
phase noise are estimates at the kept band's lock point. Against the model
runs quoted here before, only the tt column moved, where the kept band's
grid moved by about 1 mV (design notes 16.9).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Kept band, lock point, V
     - 7, 0.9535
     - 12, 0.8236
     - 2, 0.9497
     -
   * - Landing window, V
     - 0.681 to 1.014
     - 0.639 to 0.965
     - 0.738 to 1.045
     -
   * - Oscillator gain over the window, MHz/V
     - 118.0 to 137.5
     - 122.9 to 141.0
     - 115.5 to 131.1
     -
   * - Pump's gain in lock over the window, mA
     - 1.66 to 1.73
     - 1.27 to 1.39
     - 1.90 to 2.08
     -
   * - Bandwidth over the window, MHz
     - 3.59 to 4.01
     - 3.29 to 3.96
     - 3.67 to 3.90
     - 3 to 5
   * - Phase margin over the window, degrees
     - 61.0 or more
     - 57.5 or more
     - 64.7 or more
     - at least 55
   * - Cold-start lock time, us
     - 14.61
     - 14.48
     - 14.26
     - at most 20
   * - vctrl from closing to lock, lowest and highest, V
     - 0.848 / 1.090
     - 0.802 / 0.880
     - 0.891 / 1.082
     - 0.45 / 1.25 (own rows)
   * - Jitter 10 kHz to 50 MHz, ps rms (estimate)
     - 0.56
     - 0.65
     - 0.51
     - at most 1.5
   * - Phase noise at 1 MHz, dBc/Hz (estimate)
     - -111.7
     - -111.4
     - -112.0
     - -105 (stretch)

The gain against vctrl of the kept band at each corner and at the two
crossings where it bent most before the third varactor slice, with the
landing window and the loop's unity gain over it, is in
``img/kept_band_gain.png`` (model bench runs of this step). The table of
every setting, with the figures before the change, is in the design notes
(section 16).

The gain in lock is 0.75 to 0.87 of the DC current (section 8), so R1 is
2.83 kohm, 1.2 times its value for the DC current. At the four crossings the
model bench gives 3.25 to 5.24 MHz and 57.0 degrees or more on the kept
bands, and ss_cold crosses above 5 MHz at the top of its window (section 14).

11 Phase noise and jitter
==============================================================================

ngspice has no periodic noise analysis and its devices are silent in
transient, so every phase-noise and jitter figure is an estimate. The
oscillator's impulse sensitivity function comes from 20 alternating 10 fC
kicks into ph0 in one transient of the oscillator level, and its noise
sources from .noise at 24 bias points of the cycle; the pump, filter and bias
noise from .noise at the locked point, gated by the pump's on-time and shaped
by the loop. Reference noise lies outside the IP and is excluded, and so are
the divider, detector and output buffers. The table gives the integrated
jitter by source at each corner (model bench, runs of the pump step at
each corner, extracted ring element, estimate). The CI run of the closing
step, with the monitor's legs on the outputs, printed totals of 0.67 / 0.64
/ 0.87 ps at tt / ss / ff (section 10); its split by source is not in this
table.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, ps
     - ss, ps
     - ff, ps
   * - Oscillator bias
     - 0.506
     - 0.157
     - 0.645
   * - Pump
     - 0.367
     - 0.515
     - 0.288
   * - Pump bias
     - 0.232
     - 0.331
     - 0.162
   * - Oscillator tail
     - 0.067
     - 0.025
     - 0.095
   * - Filter R1
     - 0.038
     - 0.049
     - 0.031
   * - Oscillator pair
     - 0.030
     - 0.036
     - 0.024
   * - Oscillator coil
     - 0.025
     - 0.022
     - 0.023
   * - Total
     - 0.672
     - 0.636
     - 0.732

Every other source is 0.017 ps or less. The ISF's fundamental is 0.159 /
0.144 / 0.177 at tt / ss / ff for a kick into one tank node, largest 299 to
314 degrees into the cycle, against
1/(2 N cos 45) = 0.177, largest at the input's zero crossing (315 degrees),
from the paper's equations 5 and 6. Equation 1 gives 1.0465 / 1.0512 /
1.0425. The pair's own noise by equations 8 and 9 is -125.1 / -123.2 /
-126.9 dBc/Hz at 1 MHz, against -127.4 / -126.1 / -129.8 dBc/Hz from the ISF
and .noise. The free-running oscillator reads -99.8 / -110.7 / -98.4 dBc/Hz
at 1 MHz. The ISF deck now has the disabled monitor's load and ib_mon's
diode, as every other oscillator bench (design notes 3.20). Its noise is set by the bias shared by the four tails, and since
the ring tails moved to the bias's PTAT core current (for the gate-voltage
row) that current's noise misses the plan's -106 dBc/Hz oscillator budget at
tt and ff; filtering the tail mirror's gate is the next step. In band the
pump's reference flicker gives about -103 dBc/Hz at 10 kHz, over the plan's
-113 dBc/Hz. The totals meet the specification's 1.5 ps and the stretch row.
The locked phase noise by source at tt is plotted in
``img/phase_noise_tt.png``.

12 Loop
==============================================================================

The whole transistor loop costs about 4.7 s of CPU for each simulated ns, so
the loop bench takes the two-run route. Both runs use the band that the
logic keeps. The model bench's kept_point (section 10) gives the band and
its lock point on the band's resolved curve, and the lock point is refined
by secant steps from rest on that band alone until the oscillator reads
within 0.1 MHz of the target. The bench prints band_kept, band_walk (the
oscillator bench's tuning walk) and band_2g4 (the band run), and it stops if
the band bits of the transistor deck differ from the kept band.

The settling run has bias, detector, pump, filter and hold level on
transistors, with the oscillator and divider replaced by a behavioural phase
integrator fitted to the kept band's resolved curve through the lock point.
It starts from the model settled in lock, with cpo at C1 and the divider
placed for its kit buffer's delay and the reference's lag, which a 2 ns run
of the same deck reads first. After 25 cycles it takes a 30 degree
reference step (833 ps) and runs 40 cycles more, and the bench fails if the
largest difference from the model falls within five cycles of the end. The
transistor run is the whole of pll_top: the ring starts from rest, the loop
closes at 60 ns with the charges of the settling run and the reference
aligned on its own measured crossing, ten reference cycles run in lock, and
then the same step with nine cycles after it. Both steps are compared edge
by edge with the model started from the same state. The transistor run
simulates pll_core, which is pll_top without the monitor, with the disabled
monitor's input load (mon_load) on the outputs, the reference and the bias.
The figures are below (``loop`` bench of the CI run of this step, extracted
ring element, schematic blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band run (band_kept, band_walk)
     - 7 (7, 8)
     - 12 (12, 12)
     - 2 (2, 4)
     - the kept band
   * - Lock point, frequency from rest there
     - 0.9535 V, 2.399990 GHz
     - 0.8236 V, 2.400002 GHz
     - 0.9497 V, 2.399996 GHz
     - within 0.1 MHz
   * - Settled offset, div - ref, ps (settling run)
     - -13.29
     - -29.01
     - -3.18
     -
   * - Lock error, ten cycles in lock, ps (transistor run)
     - 12.76
     - 27.76
     - 2.63
     - at most 50
   * - Oscillator cycles per reference cycle
     - 24 to 24
     - 24 to 24
     - 24 to 24
     - 24
   * - Correction sign
     - 1
     - 1
     - 1
     - 1
   * - Step error, settling / transistor run, % of the step
     - 2.0 / 2.9
     - 2.7 / 4.9
     - 1.4 / 2.5
     - at most 20
   * - Power in lock, mW
     - 53.93
     - 49.84
     - 61.59
     - at most 60 at tt (ff printed only)
   * - Locked vctrl against the lock point, mV
     - 1.1
     - 1.9
     - 1.0
     - within 20
   * - Worst adjacent output spacing error, degrees (T/50)
     - 0.038
     - 0.044
     - 0.044
     -

The static phase error comes from the pump's net charge a locked cycle over
its gain in lock, and from the detector's input buffer, about 19 ps slower
on div_clk's edge than on the reference's sharper edge at ss. The pump's
charge in lock at the lock point is -0.01 / +15.09 / -13.47 fC a cycle at
tt / ss / ff (q_net_fc of the same runs). On the walk's band the same bench
had read 3.76 / 30.63 / 17.49 ps of lock error (runs of the bench alone
before the change, design notes 16.11). The largest difference from the
model after the step falls on edge 25, 22 and 30 of the settling run's 40
and on edge 3, 4 and 3 of the transistor run's 9 at tt, ss and ff. The
spacing figure comes from 8.3 ps steps and mean edge phases, and section 6
gives the phases bench's figures at T/200. Power at ff (a stretch row that
is printed only) is over 60 mW. The lock transient and step at tt in
``img/lock_transient_tt.png`` are from an earlier step (band 8 and the
former settling run) and were not replaced. The CI run writes the plot of
this step into its run folder.

The whole transistor loop from a 0.5 ns error (``make loop CORNER=tt``)
runs from its own configuration (``benches/loop/loop.toml``), which takes
the sign-off's library, so it simulates the extracted element. It takes the
kept band and its lock point as the loop bench does. The ring starts from
rest with the filter charged to the lock point, and at 71 ns the loop closes
with the divider 0.5 ns after the reference. The run of this step (tt, 80
reference cycles) was made before the model bench ran both bands about the
target at vmid (design notes 16.9). Its first decision therefore kept band
8, the cold start on band 8's resolved curve kept band 7, and its lock point
is 0.9536 V against 0.9535 V in the CI run of this step. It gave the figures
below, and its transient is in ``img/lock_full_tt.png``. The run prints the
first and last errors, so the errors after one to three cycles, the cycle
counts to 50 ps and to the overshoot and the range of vctrl were read from
its saved waveform (``closed/wave.txt``) with the bench's own edge
measurement. The other figures are as the run printed them.

.. list-table::
   :header-rows: 1

   * - Figure (``make loop CORNER=tt`` of this step, extracted ring element)
     - Value
   * - Band run (band_kept, band_walk)
     - 7 (7, 8)
   * - Lock point, frequency from rest there
     - 0.9536 V, 2.399993 GHz
   * - Error at the first closed edge, ps
     - 500.59
   * - Error after 1, 2, 3 cycles, ps
     - 441.0, 359.6, 277.7
   * - First cycle within 50 ps, ps
     - 47.7 after 7 cycles
   * - Largest overshoot, ps
     - -45.9 after 16 cycles
   * - Lock error, last ten cycles, ps
     - 25.33 (-25.33 to -23.79, its size still shrinking by 0.16 to 0.19 ps
       a cycle)
   * - vctrl after closing, lowest and highest
     - 0.946 and 1.209 V
   * - Locked vctrl against the lock point, mV
     - 1.0
   * - Oscillator cycles per reference cycle
     - 24 to 24
   * - Worst adjacent output spacing error, degrees (T/50)
     - 0.046
   * - Power in lock, mW
     - 53.93
   * - CPU time
     - 2055.5 s (kept band 466 s, lock point 19 s, closed run 1569 s), wall
       2063 s (34 minutes)

The loop acts from the first closed reference edge, and the error falls by
59.6, 81.5 and 81.9 ps in the first three cycles. The highest vctrl, 1.209
V, comes in the second cycle after closing. The slow tail after the
overshoot is C1 charging through R1 (R1 C1 = 0.6 us), and it still moves the
error by 0.16 ps a cycle at the end of the run. On band 8 at 0.8812 V the
make loop run of the previous step ended at 21.1 ps (-21.5 to -19.4 ps). The
last error of this run, -23.8 ps, still lies 10.5 ps from the settled offset
of the loop bench's settling run at tt (-13.29 ps, CI run of this step).

13 Phase-spacing monitor
==============================================================================

The monitor measures the eight spacings for a self-test. mon_mux routes a
pair of outputs, adjacent (k, k+1) or far (k, k+2), onto paths a and b, and
mon_xor's CML XOR of the two is averaged on its RC nodes avgp and avgn. The
logic's successive approximation sets mon_dac[7:0], and mon_cmp, clocked by
the reference, compares the average with the ladder's level. Each pair is
read twice with the paths exchanged (mon_swap), 24 reference cycles after
every change of the selection and 4 cycles a bit, so a reading of 32 reads
takes about 2,000 reference cycles. The logic reports spacing k as 45 (r_k -
mean r) / (mean r90 - mean r) degrees, where r_k is the sum of the two
reads of pair k and r90 that of the far pair, so the comparator's offset,
the window's gain and the paths' skew cancel. The monitor is enabled by
mon_en only while a reading runs.

The reading is only as good as the XOR's linearity between the near reads
(about 45 degrees) and the far reads (about 90 degrees). Each bus is
therefore restored by a 2/4 um and a 6/12 um inverter, so that a and b
switch in 23 to 30 ps, and the XOR takes a through one inverter and one
always-on transmission gate with a weak cross-coupled pair, so that both
sides of its quad switch together (design notes 12.11). Each phase uses
its own leg and its own two gates in both reads of a pair, which the
exchange does not cancel, so the legs and gates are sized for their own
mismatch (design notes 12.12).

The design benches below give each block's share (``benches/design``,
schematic, runs of the present cells). The comparator's row is from a step
before the mux and the XOR's input stage changed: its rerun on the present
cells found no edge of q within its measure windows (not examined).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - mux path delay, tt / ss / ff
     - 172.6 / 219.7 / 131.2 ps
     - mon_legs
   * - mux pair error, nominal, tt / ss / ff
     - 0.074 / 0.118 / 0.032 degree or less (pairs 3 and 7)
     - mon_legs
   * - mux pair error under mismatch, 6 samples at tt
     - 0.416 degree sigma, -0.97 to +0.74 degrees
     - mon_legs
   * - XOR slope near 45 degrees against the mean slope 45 to 90 degrees,
       exchanged reads, tt / ss / ff
     - 1.051 / 0.936 / 1.056
     - mon_xor
   * - worst 5 or 10 degree segment from 40 to 100 degrees against the mean
       slope, tt / ss / ff
     - 5.2 / 8.6 / 6.6 %
     - mon_xor
   * - leg input capacitance on an output, enabled (disabled)
     - 18.1 (16.8) fF
     - mon_legcap
   * - RC average: time constant; error 240 ns after a 50 degree step;
       ripple
     - 32.3 ns; 0.084 LSB; 0.25 degree peak to peak
     - mon_avg
   * - DAC LSB at tt; DNL / INL
     - 2.13 mV (0.32 degree); 0.002 / 0.002 LSB at tt, 0.115 / 0.122 at ss,
       0.101 / 0.143 at ff
     - mon_dac
   * - Comparator offset; decision at 1 mV
     - 1.27 mV or less; 427 / 571 ps
     - mon_cmp, previous step
   * - Kickback of eight decisions 40 ns apart
     - 9.7e-4 LSB on avgp - avgn
     - mon_kick
   * - Supply power with en high (en low), tt
     - mux 3.60 mW (0.07 uW), XOR 0.58 mW, DAC 23 uW, comparator 41 uW
     - mon_power

The mux draws 3.60 mW while a reading runs, over its 0.3 mW budget. The
eight legs toggle on every output edge whether or not they are selected, so
that an output's load does not depend on the selection. An output carries
50 fF and about 17 fF of leg, and its 7/18 um inverter keeps its size: the
lowest duty cycle is 48.00 % at the ss_cold crossing (phases bench through
the crossings' configuration, section 14). The design benches of the monitor
(mon_xor, mon_edges, mon_power, mon_legs) feed it from tap-sized
inverters, not from the outputs' 7/18 um inverters that carry the legs.

The monitor bench (``elementring/monitor.py``) feeds the eight inputs from
ideal 25 ps edges through the output inverter of cml2cmos (7/18 um), each
loaded with 50 fF, at spacings of 41 to 49 degrees (``tests/cases/monitor``), and
measures the spacings on the same waveforms at the monitor's inputs. One
ngspice process holds the sample. Each of the 32 settings is settled by
Newton steps on the drift of its average over a whole cycle, one 1.24 ns
run a step with the comparator's clock held low, from presets that
bench-only switches apply and release before any measurement. The
comparator is then clocked once in runs of their own from the confirmed
preset, with the DAC code applied from the operating point on, until two
adjacent codes decide differently; the flip code is predicted from the
earlier settings, so most settings take two decisions. Every run releases
the average and clocks the comparator at the same instants, with the input on
bus b rising at the same phase. The reading itself is made by pll_ctrl in
Icarus through cocotb, which asks the comparator at each reference cycle;
the answers come from the transistor decisions at the flip and from the
ladder's monotonic transfer elsewhere.

The sign-off runs the bench at tt, ss and ff and on five fixed-seed
mismatch samples at tt (rows monitor_error and monitor_error_mismatch). The
comparator is read over the reference's high phase, during which the logic
accepts a decision (design notes 14.6). The table gives this schematic's
runs of the bench by ``signoff sim`` at tt (with its five samples), ss and
ff, with no trim, each judged against the output spacings measured on its
own waveforms, on a machine shared with up to eight other simulations.
Over the five samples the 40 pair errors have a sigma of 0.466 degree, so
the 1.5 degree limit lies 3.2 sigma out. The crossing runs are those of
section 14, made before mon_xor's dummy complement inverter was loaded by
two dummy quad gates, and were not rerun.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst error, degrees
     - Runs
     - Simulated, ns
     - Slowest decision, ns
     - CPU, s
   * - tt
     - 0.164
     - 134
     - 154.3
     - 0.653
     - 299
   * - ss
     - 0.588
     - 129
     - 160.0
     - 0.864
     - 435
   * - ff
     - 0.224
     - 134
     - 145.6
     - 0.480
     - 657
   * - tt, mismatch sample 1
     - 1.153
     - 170
     - 193.3
     - 0.618
     - 385
   * - tt, mismatch sample 2
     - 0.410
     - 143
     - 165.0
     - 0.576
     - 326
   * - tt, mismatch sample 3
     - 0.545
     - 152
     - 176.9
     - 0.718
     - 350
   * - tt, mismatch sample 4
     - 1.165
     - 148
     - 172.1
     - 0.699
     - 340
   * - tt, mismatch sample 5
     - 0.627
     - 187
     - 214.0
     - 0.645
     - 425
   * - ss_cold, ff_hot_low, ff_rc_high, ss_rc_low (crossings)
     - 0.232, 0.548, 0.172, 0.309
     - 130, 173, 144, 122
     - not printed
     - 1.203, 0.603, 0.476, 0.822
     - 438, 548, 625, 399

Under mismatch the errors change sign along the ring (sample 1: +0.43,
+0.14, -0.47, +0.34, +0.54, -0.44, +0.61, -1.15 degree), because a phase's
own leg moves the two spacings beside it in opposite directions, and the
legs' mismatch is over its share (mon_legs in the table above). At ss the
reading is compressed towards 45 degrees by about 13 % (41.58 degrees read
at the 41 degree pair, 48.55 at the 49 degree pair), in line with the XOR's
lower slope near 45 degrees at ss (0.936, mon_xor). The readings at tt with
no mismatch are given below (tt run above).

.. list-table::
   :header-rows: 1

   * - Pair
     - Set, degrees
     - Measured, degrees
     - Reading, degrees
     - Error, degrees
   * - 0
     - 41
     - 40.993
     - 41.156
     - +0.164
   * - 1
     - 49
     - 49.004
     - 49.035
     - +0.031
   * - 2
     - 43
     - 43.000
     - 42.934
     - -0.066
   * - 3
     - 47
     - 47.001
     - 47.004
     - +0.003
   * - 4
     - 45
     - 44.999
     - 44.969
     - -0.030
   * - 5
     - 44
     - 43.993
     - 43.953
     - -0.040
   * - 6
     - 46
     - 46.008
     - 45.984
     - -0.024
   * - 7
     - 45
     - 45.003
     - 44.969
     - -0.034

The transfer plot in ``doc/img/monitor_transfer.png`` is from the tt run of
an earlier step. A run took 299 to 657 CPU-s in the runs above, over the
190 CPU-s of its budget (design notes 12.22 and 12.23, pending item
ci_time).

14 Crossings
==============================================================================

The crossings combine the specification's ranges in ways that no sign-off
corner does: slow process, 1.71 V and -40 C with high passives (ss_cold);
fast process, 1.71 V and 125 C with low passives (ff_hot_low); fast process
with high passives, 1.89 V and -40 C (ff_rc_high); slow process with low
passives, 1.71 V and 125 C (ss_rc_low). Coil Q is 10 with slow and 12 with
fast process. ``make crossings`` runs each block's shortest bench once at
each (``benches/crossings``), with no mismatch, and writes every figure
against its row to ``doc/crossings.csv``. The first run found the output
buffers stuck high and the loop unable to settle at ss_cold, and order_det
failing there once the buffers switched; each was mended (design notes
14.1 to 14.4). The table gives the worst figure of each bench in the crossing runs of
this step on its circuits and logic (``make crossings`` with every bench
of the list, 6893 CPU-s on seven workers, extracted ring element with three
varactor slices, the rest schematic). ``doc/crossings.csv`` holds 220 of
its 226 lines met. The loop and band_switch benches were not run at the
crossings.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - vco, lowest / highest frequency, GHz
     - 2.114 / 2.559
     - 2.297 / 2.708
     - 2.089 / 2.538
     - 2.314 / 2.732
     - 2.35 / 2.45
   * - vco, least band overlap, MHz
     - 68.2
     - 72.8
     - 74.0
     - 74.9
     - at least 10
   * - vco, worst ring gate voltage, V
     - 1.755
     - 1.930
     - 1.938
     - 1.837
     - at most 1.98
   * - phases, worst spacing error, degrees
     - 0.016
     - 0.022
     - 0.059
     - 0.017
     - at most 4
   * - phases, duty cycle, %
     - 48.00 to 48.01
     - 51.35 to 51.38
     - 49.64 to 49.72
     - 50.64 to 50.65
     - 47 to 53
   * - phases, reversed starts; order_det errors
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - spur, reference spur, dBc
     - -59.1
     - -63.7
     - -82.0
     - -59.5
     - at most -40
   * - spur, static offset, ps
     - -9.8
     - -20.4
     - 7.8
     - -33.2
     -
   * - spur, band and oscillator gain at the lock point, MHz/V
     - 11, 139.0
     - 4, 127.2
     - 12, 127.6
     - 3, 129.1
     -
   * - spur, 20 ps step against the model, %
     - 28.4
     - 3.5
     - 6.0
     - 7.8
     - at most 20
   * - pump, gain in lock, mA; ratio to DC
     - 1.235; 0.704
     - 1.423; 0.662
     - 1.442; 0.825
     - 1.754; 0.765
     - at least 1.0; 0.9
   * - model, kept band, landing window, V
     - 11, 0.6445 to 0.9815
     - 4, 0.6572 to 0.9344
     - 12, 0.7100 to 1.0727
     - 2, 0.6555 to 0.9421
     -
   * - model, bandwidth over the landing window, MHz
     - 3.34 to 5.24
     - 3.25 to 3.73
     - 3.52 to 3.85
     - 3.44 to 4.00
     - 3 to 5
   * - model, phase margin over the landing window, degrees
     - 57.0 or more
     - 63.5 or more
     - 60.9 or more
     - 62.2 or more
     - at least 55
   * - model, cold start, us; jitter, ps
     - 14.46; 0.54
     - 17.76; 0.48
     - 14.78; 0.40
     - 14.06; 0.62
     - at most 20; 1.5
   * - model, vctrl from closing to lock, V
     - 0.813 to 0.979
     - 0.669 to 0.796
     - 0.761 to 0.893
     - 0.799 to 0.974
     - 0.45 to 1.25
   * - model, acquisition limit over acquisition
     - 7.21
     - 6.92
     - 7.21
     - 7.21
     - at least 2
   * - element, start-up gain
     - 2.70
     - 4.64
     - 3.63
     - 3.27
     - at least 2
   * - div_tran, divided period, ns; div_fmax, GHz
     - 10.000; 4.8
     - 10.000; 6.4
     - 10.000; 6.4
     - 10.000; 4.8
     - 9.99 to 10.01; 2.45
   * - bias, Icp x R deviation, %
     - 3.2
     - 2.0
     - 2.5
     - 5.7
     - at most 10
   * - monitor, worst reading error, degrees
     - 0.232
     - 0.548
     - 0.172
     - 0.309
     - at most 1.5

The pump's gain ratio is missed at every crossing. At ss_cold the loop
crosses at up to 5.24 MHz at the top of the kept band's landing window,
where the pump's gain in lock reaches 1.98 mA against its 1.75 mA DC
current, and the small step there reads 28.4 %, where the model settles on
the other side of the reference from the transistor loop (design notes
10.10). With three varactor slices ff_rc_high crosses at 3.52 to 3.85 MHz,
where the two-slice element's kept band crossed at 2.58 to 4.76 MHz. In
these runs the spur bench kept band 3 at ss_rc_low by its own rule, where
the logic keeps band 2, whose counts at vmid lie within one count of band
3's; at the other crossings both kept the same band. The spur bench now
runs the band that the logic keeps (section 7), and the crossings were not
run again after that change. The monitor reads within 0.55 degree at
every crossing, on mon_xor as it was before its dummy quad gates.

15 Run time
==============================================================================

The sign-off run starts every bench at every corner on eight cores, one
worker each (the flow two threads), and then reruns the rows of the planted
faults. The table gives each bench's CPU time a corner as it printed in the
CI run of this step on a clean clone (cpu_s, children included), on a
machine shared with other work.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, s
     - ss, s
     - ff, s
     - Budget a corner
   * - loop
     - 1165
     - 1144
     - 1250
     - 25 min
   * - monitor
     - 406 (samples 414 to 463, sample 3 stopped)
     - 371
     - 481
     - 5 min a run
   * - model
     - 614
     - 591
     - 678
     - 10 min
   * - vco
     - 222
     - 276
     - 231
     - 8 min
   * - spur
     - 409 (samples 78 to 103)
     - 443
     - 477
     - 2 min a run
   * - pump
     - 87 (samples 37 to 45)
     - 80
     - 86
     - 3 min
   * - phases
     - 85 (samples 70 to 100)
     - 87
     - 79
     - 3 min a run
   * - band_switch
     - 79
     - 75
     - 81
     - 4 min
   * - flow
     - 760 on two threads (no corners)
     -
     -
     - 10 min
   * - logic
     - 295 (no corners, as cocotb printed it; the bench prints no cpu_s)
     -
     -
     - 10 min (the configuration's limit)

At the end of its log ``.ci/run`` printed "ci cpu time: 15701 s (4.36
CPU-hours)", against 4.08 CPU-hours in the CI run of the previous step. The
sign-off printed 1924 s for its spec rows and 188 s for the faults. The run
stopped on the failed spec rows before it printed its wall time, so the
wall time of this run is not known. It is over the 3.5 CPU-hours that a
two-core machine holds in CI's 120 minutes (pending item ci_time).

Four benches were cut in this step, each with its runs before and after in
the design notes (15.6, 15.8, 15.9 and 12.22). The pump bench runs 16
reference cycles at each end instead of 25, and the spur bench's step is
followed for 20 edges instead of 30. The loop bench's settling run starts
from the model's lock and runs 25 cycles before its step and 40 after it
instead of 70 and 70 (160 to 165 CPU-s a corner in this run). The monitor
bench takes its last Newton step from the map, its first codes from the
setting's own group and its operating point in fixed gmin steps, for 110 to
121 runs and 122 to 138 simulated ns a run against 131 to 176 runs before.
The loop and spur benches now find the kept band themselves (kept_point, 278
to 343 CPU-s a corner in this run), so the spur bench takes 409 to 477 CPU-s
a corner against 201 to 213 on the walk's band in the CI run of the previous
step, and the loop bench 1144 to 1250 against 1048 to 1154 there. The loop
bench's settling run keeps its 20 ps step, since every coarser grid tried
moved its figures (design notes 15.5). The element's own configuration (DRC,
LVS, extraction, its fault and the start-up bench) runs first, and its items
took 26 s in this run.

16 Sign-off status
==============================================================================

In the CI run of this step the element's configuration
(``signoff/ring_element.toml``) ended SIGNOFF PASS, with 5 passed. The
loop's (``signoff/pll.toml``) ended "SIGNOFF FAIL pll (not signed off): 1
passed; failed: spec", with 42 of 44 spec items passed and the faults
passed, and ``.ci/run`` exited with 2. One item failed on the open pump gain
ratio (0.774 at ss against 0.9, pending item pump_gain_ratio). The other,
monitor_error_mismatch, gave no value, because the monitor bench stopped on
mismatch sample 3 with an ngspice error (section 13). The four samples that
ran read 0.434 to 0.942 degree against the 1.5 degree limit. Only SIGNOFF
PASS is signed off. Every row of the specification is run by the sign-off,
the monitor's two rows included. The bandwidth and margin rows are met at
tt, ss and ff on the band that the logic keeps, over its landing window, and
the loop and spur rows are now judged on that band as well (the spur bench's
mismatch samples excepted, section 7). At the crossing ss_cold the loop
crosses above 5 MHz (pending item bandwidth_ss_cold). The three planted
faults of the loop and the element's layout fault are caught. The rows met
are listed in the README. The rows that fail, and the project's items still
open, stand in ``signoff/pending`` with their reasons, which CI prints
before and after the run (this run printed them before only, because it
stopped on the failed spec rows).

Each planted fault is a patch under ``tests/faults`` that the sign-off
applies to a copy of the project; the table gives what it breaks and the row
that caught it in the CI run of this step.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - band_search_skipped_bit
     - the band search shifts its next trial bit by the step it moves to,
       so bit 2 is never tried
     - logic_bench (26 failed checks)
   * - order_det_taps_swapped
     - order_det's clock and data taps exchanged in the oscillator level
     - order_detect at tt, ss and ff
   * - cp_reference_doubled
     - the pump's input reference diode drawn with twice its fingers, so
       the pump runs at about half its current
     - pump_gain, a row of the pump bench, at tt and ss (0.693 mA at ss);
       at ff the gain reads 1.055 mA, over the 1.0 mA limit (the model
       bench's bandwidth row caught it in earlier steps)
   * - ring_element_bank_via
     - the bank lines of the drawn element without their via2 to the plates
     - the element's LVS (faults 1 of 1 passed)
