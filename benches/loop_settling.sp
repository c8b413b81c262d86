* ============================================================================
* loop_settling.sp : loop with behavioural oscillator and divider
* ============================================================================
* The settling run of the two-run route. Bias, detector, pump, filter and hold
* level are transistors. The oscillator and divider are the divider's phase,
* integrated from the frequency fitted to the oscillator runs at the corner,
*   f = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2
* with cvar, the varactors' capacitance on vctrl from an AC run of osc_ring.
* Included by elementring.loopdecks, which moves the reference edges of vref.

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vref    ref_src 0   pulse(0 {vdd} {ref_delay} 30p 30p {5n-30p} 10n)
rref    ref_src ref 100

* ----------------------------------------------------------------------------
* Transistor blocks
* ----------------------------------------------------------------------------
xbias   vdd 0 vdd ib0 ib1 ib2 ib3 ibuf icp imon bias
* diode-like loads on the unused bias legs
rb0     ib0     0   7k
rb1     ib1     0   7k
rb2     ib2     0   7k
rb3     ib3     0   7k
rbuf    ibuf    0   1.7k
cimon   imon    0   1f
* cp_en holds the detector in reset, as in pll_top
xrefbuf ref     0 0 vdd vdd ref_d sky130_fd_sc_hd__buf_2
* the monitor's comparator clock buffer also hangs on ref in pll_top
xmonclk ref     0 0 vdd vdd mon_clk sky130_fd_sc_hd__buf_1
cw_mclk mon_clk 0   5f
xdivd   div     0 0 vdd vdd div_d sky130_fd_sc_hd__buf_2
cw_refd ref_d   0   5f
cw_divd div_d   0   5f
xpfd    ref_d div_d cp_en up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb cpo icp vdd vdd 0 cp
xlf     cpo vctrl 0 vdd vmid 0 lf
xvmid   vdd 0 vdd vmid vmid_buf
* lock_det loads ref and div as in pll_top
xlock   ref_d div_d inwin vdd 0 lock_det
cw_win  inwin   0   5f
* loop closed on one rising edge
vcp_en  cp_en_src 0 pulse(0 {vdd} {enable_at} 100p 100p 1 2)
rcp_en  cp_en_src cp_en 1k

* ----------------------------------------------------------------------------
* Behavioural oscillator and divider
* ----------------------------------------------------------------------------
cvar    vctrl   0   {cvar}
* wire load, as in pll_top
cw_vc   vctrl   0   20f
cw_cpo  cpo     0   10f
* divider phase in reference cycles on a 1 F capacitor
bphase  0 theta i = ({f0} + {k1}*(v(vctrl)-{v0}) + {k2}*(v(vctrl)-{v0})**2)/24
ctheta  theta   0   1
bdiv    div_src 0   v = {vdd}/2*(1+tanh(30*sin(6.283185307*v(theta))))
rdiv    div_src div_out 200
* wire load
cdiv    div_out 0   3f
* the kit buffer of pll_top, so div has the transistor loop's edge
xdivbuf div_out 0 0 vdd vdd div sky130_fd_sc_hd__buf_4
cw_div  div     0   10f
