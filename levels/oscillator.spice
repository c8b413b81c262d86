* ============================================================================
* oscillator.spice : ring, output buffers and equal tap loads
* ============================================================================
* tap0 leaves the level for the divider (pll_top) or its replica (oscillator
* benches), so every tap carries the same load in both. The monitor's input
* legs hang on out0..out7 in pll_top, never on the taps.

.subckt oscillator out0 out1 out2 out3 out4 out5 out6 out7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ rev vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 ibuf osc_en vdd vss

* ring
xosc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 osc_en vdd vss osc_ring

* output buffers, buffer k on (ph_k, ph_k+4)
xbuf0 ph0 ph4 out0 tap0 ibuf osc_en vdd vss cml2cmos
xbuf1 ph1 ph5 out1 tap1 ibuf osc_en vdd vss cml2cmos
xbuf2 ph2 ph6 out2 tap2 ibuf osc_en vdd vss cml2cmos
xbuf3 ph3 ph7 out3 tap3 ibuf osc_en vdd vss cml2cmos
xbuf4 ph4 ph0 out4 tap4 ibuf osc_en vdd vss cml2cmos
xbuf5 ph5 ph1 out5 tap5 ibuf osc_en vdd vss cml2cmos
xbuf6 ph6 ph2 out6 tap6 ibuf osc_en vdd vss cml2cmos
xbuf7 ph7 ph3 out7 tap7 ibuf osc_en vdd vss cml2cmos

* divider replicas on taps 1 to 7
xload1 tap1 vdd vss div_load
xload2 tap2 vdd vss div_load
xload3 tap3 vdd vss div_load
xload4 tap4 vdd vss div_load
xload5 tap5 vdd vss div_load
xload6 tap6 vdd vss div_load
xload7 tap7 vdd vss div_load

* order detector on tap0 and tap2
* The three dummies put one clock pin or one data pin on every other tap, so
* all eight taps load alike; their outputs are left open.
xorder  tap0 tap2 rev   vdd vss order_det
xdummy1 tap1 tap3 revd1 vdd vss order_det
xdummy2 tap4 tap6 revd2 vdd vss order_det
xdummy3 tap5 tap7 revd3 vdd vss order_det

* wire load
cw_rev rev vss 5f
.ends oscillator
