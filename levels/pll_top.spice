* ============================================================================
* pll_top.spice : elementring analog top level
* ============================================================================

.subckt pll_top ref out0 out1 out2 out3 out4 out5 out6 out7 vctrl b0 b1 b2 b3
+ hold cp_en osc_en bias_en div_clk rev inwin
+ mon_sel0 mon_sel1 mon_sel2 mon_far mon_swap mon_en
+ mon_d0 mon_d1 mon_d2 mon_d3 mon_d4 mon_d5 mon_d6 mon_d7 mon_q vdd vss

* bias_en comes from pll_ctrl, which raises it at reset release and counts
* its bias wait and the C1 precharge from that edge

* loop, oscillator and bias
xcore ref out0 out1 out2 out3 out4 out5 out6 out7 vctrl b0 b1 b2 b3
+ hold cp_en osc_en bias_en div_clk rev inwin
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mon_clk imon vdd vss pll_core

* phase-spacing monitor on the eight outputs
* The legs hang on out0..out7, not on the taps, so a reading includes the
* output inverters' own delay spread that the mixers see.
xmon out0 out1 out2 out3 out4 out5 out6 out7 mon_sel0 mon_sel1 mon_sel2 mon_far mon_swap
+ mon_d0 mon_d1 mon_d2 mon_d3 mon_d4 mon_d5 mon_d6 mon_d7 mon_clk mon_q imon mon_en
+ mon_avgp mon_avgn vdd vss monitor

* wire load
cw_monq mon_q   vss 5f
.ends pll_top
