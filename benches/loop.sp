* ============================================================================
* loop.sp : whole loop on transistors, reference, loads and controls
* ============================================================================
* Included by elementring.loopdecks, which sets the parameters, the initial
* charges and the analysis. The ring starts from rest when osc_en rises. The
* reference and cp_en edges are moved by the analysis once the divider's own
* phase is known, so vref and vcp_en keep these names.

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vdd     vdd     0   {vdd}
* 100 MHz through a 100 ohm source impedance with 30 ps edges
vref    ref_src 0   pulse(0 {vdd} {ref_delay} 30p 30p {5n-30p} 10n)
rref    ref_src ref 100

* ----------------------------------------------------------------------------
* Loop and output loads
* ----------------------------------------------------------------------------
xpll ref out0 out1 out2 out3 out4 out5 out6 out7 vctrl b0 b1 b2 b3
+    hold cp_en osc_en bias_en div rev inwin tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+    mon_clk imon vdd 0 pll_core
* the monitor, off in lock, as its input load on the outputs
xmonload out0 out1 out2 out3 out4 out5 out6 out7 mon_clk imon vdd 0 mon_load
cout0   out0    0   50f
cout1   out1    0   50f
cout2   out2    0   50f
cout3   out3    0   50f
cout4   out4    0   50f
cout5   out5    0   50f
cout6   out6    0   50f
cout7   out7    0   50f

* ----------------------------------------------------------------------------
* Controls, as from logic outputs through 1 kohm
* ----------------------------------------------------------------------------
vb0     b0_src  0   {bit0*vdd}
rb0     b0_src  b0  1k
vb1     b1_src  0   {bit1*vdd}
rb1     b1_src  b1  1k
vb2     b2_src  0   {bit2*vdd}
rb2     b2_src  b2  1k
vb3     b3_src  0   {bit3*vdd}
rb3     b3_src  b3  1k
vhold   hold_src 0  0
rhold   hold_src hold 1k
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
* ring from rest, 100 ps edge
vosc_en osc_en_src 0 pulse(0 {vdd} {osc_at} 100p 100p 1 2)
rosc_en osc_en_src osc_en 1k
* loop closed on one rising edge
vcp_en  cp_en_src 0 pulse(0 {vdd} {enable_at} 100p 100p 1 2)
rcp_en  cp_en_src cp_en 1k
