* pump_dump : dump node under a standing phase error
* ============================================================================
* pump_dump.sp : dump tracking with the pump into the filter, error held;
* the pump stays enabled from the operating point, as in pll_top
* ============================================================================

.param tref = 10n
.param skew = 70p

vdd    vdd    0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     1k
iib    vdd    ib     100u

* ----------------------------------------------------------------------------
* Clocks, 40 ps edges through 200 ohm
* ----------------------------------------------------------------------------
vref   refs   0      pulse(0 {vdd} 2n 40p 40p {tref/2-40p} {tref})
vdiv   divs   0      pulse(0 {vdd} {2n+skew} 40p 40p {tref/2-40p} {tref})
rref   refs   ref    200
rdiv   divs   div    200
cref   ref    0      5f
cdiv   div    0      5f

* ----------------------------------------------------------------------------
* Detector, pump, filter and the varactors' load
* ----------------------------------------------------------------------------
xpfd   ref div en up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb cpo ib en vdd 0 cp
xlf    cpo vctrl 0 vdd vmid 0 lf
vmid   vmid   0      0.85
cvar   vctrl  0      1.9p

.ic v(cpo)=0.85 v(vctrl)=0.85 v(xlf.zero)=0.85

.control
set num_threads=1
tran 5p 80n 0 5p
let track = v(xcp.dump)-v(cpo)
meas tran dump_err_end_mv find track at=79n
meas tran dump_err_max_v max track from=6n to=80n
meas tran dump_err_min_v min track from=6n to=80n
meas tran vctrl_end_v find v(vctrl) at=79n
print dump_err_end_mv dump_err_max_v dump_err_min_v vctrl_end_v
.endc
.end
