* ============================================================================
* pll_top.spice : elementring analog top level
* ============================================================================

.subckt pll_top ref out0 out1 out2 out3 out4 out5 out6 out7 vctrl b0 b1 b2 b3
+ hold cp_en osc_en bias_en div_clk rev vdd vss

* bias
xbias vdd vss bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
* monitor leg, unused until the monitor is built
cimon imon vss 1f

* oscillator and buffers
xosc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 osc_en vdd vss osc_ring
xbuf0 ph0 ph4 out0 tap0 ibuf osc_en vdd vss cml2cmos
xbuf1 ph1 ph5 out1 tap1 ibuf osc_en vdd vss cml2cmos
xbuf2 ph2 ph6 out2 tap2 ibuf osc_en vdd vss cml2cmos
xbuf3 ph3 ph7 out3 tap3 ibuf osc_en vdd vss cml2cmos
xbuf4 ph4 ph0 out4 tap4 ibuf osc_en vdd vss cml2cmos
xbuf5 ph5 ph1 out5 tap5 ibuf osc_en vdd vss cml2cmos
xbuf6 ph6 ph2 out6 tap6 ibuf osc_en vdd vss cml2cmos
xbuf7 ph7 ph3 out7 tap7 ibuf osc_en vdd vss cml2cmos

* divider on tap0, replicas on the other taps
xdiv tap0 div_clk vdd vss div24
xload1 tap1 vdd vss div_load
xload2 tap2 vdd vss div_load
xload3 tap3 vdd vss div_load
xload4 tap4 vdd vss div_load
xload5 tap5 vdd vss div_load
xload6 tap6 vdd vss div_load
xload7 tap7 vdd vss div_load
xorder out0 out2 rev vdd vss order_det

* detector, pump and filter
* cp_en gates the detector's inputs, so an open loop leaves both pump currents
* on the dump node. The pump's own enable follows the bias, because its mirrors
* take about 40 ns to wake and would kick vctrl if they were enabled with the loop.
xgref ref cp_en vss vss vdd vdd ref_g sky130_fd_sc_hd__and2_1
xgdiv div_clk cp_en vss vss vdd vdd div_g sky130_fd_sc_hd__and2_1
xpfd ref_g div_g up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpo icp bias_en vdd vss cp
xlf cpo vctrl hold holdb vmid vss lf
xholdb hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1

* hold level, 0.47 vdd from a res_high_po divider (about 14 uA)
xrmid1 vdd vmid vss sky130_fd_pr__res_high_po w=1 l=200
xrmid2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=178
cvmid vmid vss 5f

* wire loads
cw_div  div_clk vss 10f
cw_vc   vctrl   vss 20f
cw_cpo  cpo     vss 10f
cw_up   up      vss 3f
cw_dn   dn      vss 3f
.ends pll_top
