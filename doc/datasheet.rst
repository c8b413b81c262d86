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
2.306 to 2.751 GHz at ff for bands 0 and 15; the sign-off run of the vco bench
at ss and ff is recorded in section 6.

The reversed mode (each element +45 degrees, below the tank centre) sustains
itself when it is started at every corner (ring_mode: 2.176 GHz at tt, band 8,
0.85 V). A ring started from rest settles in the wanted mode (ring_rest).

5 Loop
==============================================================================

LOOP_SECTION

6 Sign-off status
==============================================================================

SIGNOFF_SECTION
