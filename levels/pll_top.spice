* ============================================================================
* pll_top.spice : elementring analog top level
* ============================================================================

.subckt pll_top ref out0 out1 out2 out3 out4 out5 out6 out7 vctrl b0 b1 b2 b3
+ hold cp_en osc_en bias_en div_clk rev vdd vss

* bias
xbias vdd vss bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
* monitor leg, unused until the monitor is built
cimon imon vss 1f

* oscillator with its buffers and tap loads, divider on tap0
xosc out0 out1 out2 out3 out4 out5 out6 out7 tap0 rev vctrl b0 b1 b2 b3
+ ib0 ib1 ib2 ib3 ibuf osc_en vdd vss oscillator
xdiv tap0 div_clk vdd vss div24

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
