* pump_gain : pump charge against a small phase error
* ============================================================================
* pump_gain.sp : pump charge a cycle against a small phase error
* ============================================================================

.param vpoint = 0.85
.param skew   = 0
.param tref   = 10n

* ----------------------------------------------------------------------------
* Supply, bias and enables through 1 kohm
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vbias  bias_s 0      {vdd}
rbias  bias_s bias_en 1k
vcpen  cpen_s 0      pwl(0 0 1n 0 1.1n {vdd})
rcpen  cpen_s cp_en  1k
vhold  hold   0      0
vholdb holdb  0      {vdd}
xbias  vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
* diode-like loads on the other legs
rb0    ib0    0      7k
rb1    ib1    0      7k
rb2    ib2    0      7k
rb3    ib3    0      7k
rbuf   ibuf   0      1.7k
rmon   imon   0      7k

* ----------------------------------------------------------------------------
* Reference and divider, divider late by skew, 40 ps edges through 200 ohm
* ----------------------------------------------------------------------------
vref   refs   0      pulse(0 {vdd} 3n 40p 40p {tref/2-40p} {tref})
vdiv   divs   0      pulse(0 {vdd} {3n+skew} 40p 40p {tref/2-40p} {tref})
rref   refs   ref    200
rdiv   divs   div    200
cref   ref    0      5f
cdiv   div    0      5f

* ----------------------------------------------------------------------------
* Detector, pump, filter, hold level and the varactors
* ----------------------------------------------------------------------------
xpfd   ref div cp_en up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb out icp bias_en vdd 0 cp
vprobe out    cpo    0
xlf    cpo vctrl hold holdb vmid 0 lf
xvmid  vdd 0 bias_en vmid vmid_buf
cvar   vctrl  0      1.9p

.ic v(cpo)={vpoint} v(vctrl)={vpoint} v(xlf.zero)={vpoint} v(xcp.dump)={vpoint}

* KLU cuts this run by about a quarter
.options klu

.control
set num_threads=1

* divider late by skew: a positive skew lengthens the up pulse
foreach delay -20p 0 20p
  alterparam skew = $delay
  reset
  tran 4p 64n 0 4p
  meas tran q_a integ i(vprobe) from=51n to=61n
  let q_fc = 1e15*q_a
  let tag = 100 + 1e12*$delay
  echo "q_fc_{$&tag} = $&q_fc"
end
.endc
.end
