==============================================================================
elementring datasheet
==============================================================================

1 Description
==============================================================================

elementring is an eight-phase 2.4 GHz integer-N clock generator in SKY130 for
1.8 V +-5 % and -40 to 125 C. A four-element tuned ring with boundary
inversion is locked at 24 times a 100 MHz reference by a tristate detector, a
current-steering pump and a passive third-order filter. Eight CML-to-CMOS
buffers give outputs 45 degrees apart, each with an equal tap, so the divider
and its replicas load every phase alike.

Every figure in this datasheet comes from the schematic with estimated wire
loads, at the typical corner (tt, 1.8 V, 27 C, coil Q 11) unless a corner is
named, and names the run that made it. No figure here comes from an extracted
layout or from the edge-by-edge model, which are not built yet.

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
     - ties vctrl to vmid (0.85 V at tt) during the band search
   * - cp_en
     - in
     - passes the reference and the divided clock to the detector
   * - osc_en
     - in
     - enables the ring and the buffers
   * - bias_en
     - in
     - enables the bias and the pump's mirrors
   * - div_clk
     - out
     - divided clock, 100 MHz in lock
   * - rev
     - out
     - high when the ring runs in the reversed mode
   * - vdd, vss
     - supply
     - 1.8 V and ground

The pump's mirrors follow bias_en rather than cp_en. They take about 40 ns to
wake, and a wake-up with the loop closed pulled vctrl down by 0.4 V, so the
loop is opened and closed at the detector's inputs instead. cp_en must change
while both ref and div_clk are low (for example on the falling edge of ref) to
avoid a spurious edge at the detector.

3 Blocks
==============================================================================

The table below gives each block's main sizes and its supply current, from
the design benches named.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Current
     - Run
   * - ring_element (x4)
     - NMOS pair 80/0.25 um, 2.5 mA tail, bank of 36 to 289 fF a side,
       two varactor slices
     - 2.5 mA each
     - ring_tran
   * - coil_pi (x4)
     - 3 nH a half, Q from the corner, 20 fF shunt an end
     - none
     - model
   * - cml2cmos (x8)
     - fixed input pair 4/0.15, 0.54 mA tail, self-biased inverters, equal
       out and tap inverters
     - 1.35 mA each
     - buf_tran
   * - div24
     - three div2_tspc and one div3_tspc
     - 0.1 mA
     - div_tran
   * - order_det
     - one dfxtp_1, out2 sampled on out0
     - 29 uA
     - buf_order
   * - pfd
     - two dfrtp_4, and2 reset with a buf/inv delay, inv_12 drivers
     - see pump
     - pump_pfd
   * - cp
     - 1.6 mA cascoded mirrors, 160/64 um switches, dump node held by NMOS
       and PMOS followers and 7.2 pF
     - 1.9 mA with the detector
     - pump_pfd
   * - lf
     - R1 2.95 kohm, C1 170 pF, C2 1.18 pF, R3 335 ohm, C3 0.5 pF,
       low-threshold hold switches
     - none
     - pump_lf
   * - bias
     - beta multiplier with a Vgs/R term, cascoded PMOS mirrors
     - 62 uA own
     - bias_dc

4 Oscillator
==============================================================================

The oscillator bench runs osc_ring with its bias, eight buffers, the divider
on tap0 and replicas on taps 1 to 7, every band at vctrl 0.45, 0.85 and
1.25 V, with trap at a maximum step of T/50. Its figures at tt are below
(``signoff sim signoff/pll.toml vco --corner tt``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Lowest frequency (band 0, 0.45 V)
     - 2.205 GHz
     - at most 2.35 GHz
   * - Highest frequency (band 15, 1.25 V)
     - 2.650 GHz
     - at least 2.45 GHz
   * - Least overlap of neighbouring bands
     - 74.0 MHz
     - at least 10 MHz
   * - Band and vctrl for 2.4 GHz
     - band 7, 0.933 V
     -
   * - Oscillator gain at 2.4 GHz
     - 128.8 MHz/V
     -
   * - Tank centre of one loaded element (AC)
     - 2.236 GHz
     -
   * - Oscillation over tank centre, measured
     - 1.073
     -
   * - Equation 1 of the tuned-ring paper at Q 11
     - 1.0465
     -

The measured ratio is above equation 1 because the element's loaded Q is
lower than the coil's (about 9.7 at tt, mostly bank switch loss) and because
the varactors' capacitance averaged over the swing differs from their
capacitance at the bias point, where the AC run takes the tank centre.

The tuning curves are plotted in ``img/tuning_tt.png`` (vco bench at tt,
schematic). The design bench ring_ends gives 2.107 to 2.535 GHz at ss and
2.306 to 2.751 GHz at ff for bands 0 and 15 with an ideal 100 uA bias. With
the bias block's 119 uA at ff the ring fell into the reversed mode at vctrl
1.25 V in a trial run (section 6).

The reversed mode (each element +45 degrees, below the tank centre) sustains
itself when it is started at every corner (ring_mode: 2.176 GHz at tt, band 8,
0.85 V). A ring started from rest settles in the wanted mode (ring_rest).

5 Loop
==============================================================================

The loop bench (``signoff sim signoff/pll.toml loop --corner tt``) first
finds the band and vctrl for 2.4 GHz on the transistor oscillator with its
buffers and loads. The whole transistor loop runs more than 25 minutes on one
core, so the bench takes the two-run route: a settling run with the oscillator
and divider fitted to those oscillator runs (bias, detector, pump and filter
on transistors), then ten reference cycles of the whole transistor loop
started in lock. The transistor run starts 15 ps nearer zero error than the
settled offset, so the direction of the pump's correction shows in its first
cycles. Its figures at tt are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - Band and vctrl for 2.4 GHz
     - band 7, 0.933 V (2.4002 GHz)
     -
     - oscillator runs of the loop bench
   * - Fitted oscillator gain
     - 131.1 MHz/V
     -
     - oscillator runs of the loop bench
   * - Varactors' capacitance on vctrl (AC at the bias point)
     - 1.87 pF
     -
     - loop bench
   * - Lock error, last 10 reference cycles
     - 3.2 ps
     -
     - settling run, from a 0.5 ns error
   * - Static phase offset, settled
     - +3.0 ps
     -
     - settling run
   * - Lock error, 10 reference cycles
     - 26.7 ps
     - at most 50 ps
     - transistor run, started in lock
   * - Oscillator cycles in each reference cycle
     - 24 in every cycle
     - 24
     - transistor run
   * - Correction of the right sign
     - yes (-26.7 ps to -6.9 ps)
     -
     - transistor run
   * - Power, locked, eight outputs on 50 fF
     - 42.1 mW
     - at most 60 mW
     - transistor run
   * - Locked vctrl against the tuned vctrl
     - -7.8 mV
     - within 20 mV (review R5)
     - transistor run
   * - Worst adjacent output spacing error, locked
     - 0.63 degree
     -
     - transistor run, T/50 steps
   * - out0 against its neighbours
     - 0.63 degree late
     -
     - transistor run, T/50 steps
   * - CPU time of the bench
     - 1227 to 1294 s (two runs)
     - 25 minutes
     - loop bench

The lock figure of the specification's row is the worse of the two runs'.
The spacing figures come from 8.3 ps steps and mean edge phases over 240
oscillator cycles; they show that tap0's divider and the replicas on the
other taps load the phases alike within about 0.7 ps, and they are no
substitute for the phases bench at T/200, which is not built yet.

The filter was sized by ``elementring.loopfilter`` from the exact impedance,
with the pump's sampling delay and the varactors' load: 1.6 mA, R1
2.95 kohm, C1 170 pF, C2 1.18 pF, R3 335 ohm, C3 0.5 pF. That calculation
gives 3.2 to 4.5 MHz and at least 57 degrees for Kvco +-12 %, Icp R1 +-5 %
and 1.3 to 2.6 pF on vctrl. These are calculations, not the model bench's
figures, which are pending.

The whole transistor loop was also run once from the tuned band and vctrl
with the reference 0.5 ns ahead (``make loop``, route full, at tt). It
brought the error from 485 ps to zero in about 0.1 us, undershot to -39 ps,
and crept back to -17 ps by 0.5 us, holding lock to the end of the run. Over
the last 10 reference cycles its lock error was 19.9 ps, its power 42.1 mW,
and its locked vctrl 4.8 mV below the tuned one. The closed run took 2498 s
of CPU (3253 s of wall time on a loaded machine). Its lock transient is
plotted in ``img/lock_transient_tt.png``. The per-cycle sawtooth of 10 to
20 mV on vctrl in that plot is the pump's ripple, which the spur bench (not
built yet) must bound.

The pump's current times a res_high_po resistor, which sets the bandwidth,
stays within 1.0, 3.5 and 0.8 % of its design value (0.497 V) at tt, ss and
ff over -40 to 125 C (``benches/bias.sp``, run by the loop bench at each
corner and held to 10 % by the project's own row icp_r_temperature).

6 Sign-off status
==============================================================================

``make test`` runs the unit tests and ``signoff run signoff/pll.toml`` at
tt, ss and ff. The rows for lock on transistors at tt and for power are met
(26.7 ps and 42.1 mW, loop bench on the two-run route). The range rows are
met on the schematic at tt but stay open, because they are judged on the
extracted ring element, which is not drawn yet. Every other row, and every
block, model, layout and fault not built yet, stands in ``signoff/pending``
with its reason, which CI prints before and after the sign-off run. The
verdict is therefore SIGNOFF OPEN, and only SIGNOFF PASS is signed off.

In the sign-off run the loop bench at ss locked with a lock error of 42 ps
(two-run route, 35.6 mW), and at ff it failed because the ring fell into the
reversed mode at vctrl 1.25 V (design notes 4.9). The whole ``.ci/run`` took
2074 s on 8 cores.
