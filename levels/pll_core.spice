* ============================================================================
* pll_core.spice : loop, oscillator and bias, without the monitor
* ============================================================================
* pll_top adds the monitor on the outputs. The loop bench runs this level with
* mon_load, the monitor's input load, on out0..out7, because the monitor is
* off in lock and would add about half again as many devices to the longest run.

.subckt pll_core ref out0 out1 out2 out3 out4 out5 out6 out7 vctrl b0 b1 b2 b3
+ hold cp_en osc_en bias_en div_clk rev inwin
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mon_clk imon vdd vss

* bias
xbias vdd vss bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias

* oscillator with its buffers and tap loads, divider on tap0
xosc out0 out1 out2 out3 out4 out5 out6 out7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ rev vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 ibuf osc_en vdd vss oscillator
xdiv tap0 div_out vdd vss div24
* The divider's last stage gives a 95 to 115 ps edge. A kit buffer gives
* div_clk an edge like the reference's, so the detector buffers below see
* equal edges and the loop locks with div_clk on ref.
xdivbuf div_out vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_4

* detector, pump and filter
* The pump's own enable follows the bias, because its mirrors take about 40 ns
* to wake and would kick vctrl if they were enabled with the loop. cp_en holds
* the detector in reset, so an open loop leaves both currents on the dump node.
* equal buffers and loads on both detector inputs
xrefbuf ref     vss vss vdd vdd ref_d sky130_fd_sc_hd__buf_2
xdivd   div_clk vss vss vdd vdd div_d sky130_fd_sc_hd__buf_2
xpfd ref_d div_d cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpo icp bias_en vdd vss cp
xlf cpo vctrl hold holdb vmid vss lf
xholdb hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1

* hold level, on with the bias so that C1 precharges during the bias wait
xvmid vdd vss bias_en vmid vmid_buf

* lock window
xlock ref_d div_d inwin vdd vss lock_det

* comparator clock for the monitor
* The monitor's clock has its own kit buffer on ref, so that ref_d and div_d
* keep equal loads.
xmonclk ref vss vss vdd vdd mon_clk sky130_fd_sc_hd__buf_1

* wire loads
cw_div  div_clk vss 10f
cw_dout div_out vss 3f
cw_refd ref_d   vss 5f
cw_divd div_d   vss 5f
cw_vc   vctrl   vss 20f
cw_cpo  cpo     vss 10f
cw_up   up      vss 3f
cw_dn   dn      vss 3f
cw_vmid vmid    vss 20f
cw_win  inwin   vss 5f
cw_mclk mon_clk vss 5f
cw_imon imon    vss 10f
.ends pll_core
