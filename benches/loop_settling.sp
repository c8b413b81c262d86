* ============================================================================
* loop_settling.sp : loop with behavioural oscillator and divider
* ============================================================================
* The settling run of the two-run route. Bias, detector, pump and filter are
* transistors; the oscillator and divider are replaced by the divider's phase,
* integrated from a frequency fitted to the oscillator bench at the corner:
*   f = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2
* and cvar, the varactors' capacitance on vctrl from an AC run of osc_ring.
* Parameters: v0, f0, k1, k2, cvar, ref_delay, enable_at.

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
* cp_en gates the detector's inputs, as in pll_top
xgref   ref cp_en 0 0 vdd vdd ref_g sky130_fd_sc_hd__and2_1
xgdiv   div cp_en 0 0 vdd vdd div_g sky130_fd_sc_hd__and2_1
xpfd    ref_g div_g up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb cpo icp vdd vdd 0 cp
xlf     cpo vctrl 0 vdd vmid 0 lf
vvmid   vmid    0   0.85
vcp_en  cp_en_src 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
rcp_en  cp_en_src cp_en 1k

* ----------------------------------------------------------------------------
* Behavioural oscillator and divider
* ----------------------------------------------------------------------------
cvar    vctrl   0   {cvar}
* divider phase in reference cycles on a 1 F capacitor
bphase  0 theta i = ({f0} + {k1}*(v(vctrl)-{v0}) + {k2}*(v(vctrl)-{v0})**2)/24
ctheta  theta   0   1
bdiv    div_src 0   v = {vdd}/2*(1+tanh(30*sin(6.283185307*v(theta))))
rdiv    div_src div 200
cdiv    div     0   10f
