* pump_lock : net pump charge in lock over the lock range
* ============================================================================
* pump_lock.sp : pump charge a cycle with coincident edges
* ============================================================================

.param vpoint = 0.85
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
* Reference and divider, coincident, 40 ps edges through 200 ohm
* ----------------------------------------------------------------------------
vref   refs   0      pulse(0 {vdd} 3n 40p 40p {tref/2-40p} {tref})
vdiv   divs   0      pulse(0 {vdd} 3n 40p 40p {tref/2-40p} {tref})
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

* the middle and both ends of the lock range
foreach point 0.45 0.85 1.25
  alterparam vpoint = $point
  reset
  tran 4p 64n 0 4p

  * Last two cycles. The dump node takes about four cycles to settle at ss.
  meas tran q_a integ i(vprobe) from=51n to=61n
  meas tran q_b integ i(vprobe) from=41n to=51n
  meas tran t_rst_fall when v(xpfd.rstb)=0.9 fall=1 from=52n
  meas tran t_rst_rise when v(xpfd.rstb)=0.9 rise=1 from=52n
  meas tran dump_off find v(xcp.dump) at=52n
  meas tran cpo_off find v(cpo) at=52n
  meas tran i_supply avg i(vdd) from=51n to=61n
  let mv = 1000*$point
  let q_net_fc = 1e15*q_a
  let q_prev_fc = 1e15*q_b
  let reset_ps = 1e12*(t_rst_rise - t_rst_fall)
  let dump_err_mv = 1e3*(dump_off - cpo_off)
  let pump_mw = -1e3*i_supply*v(vdd)[0]
  echo "q_net_fc_{$&mv}mv = $&q_net_fc"
  echo "q_prev_fc_{$&mv}mv = $&q_prev_fc"
  echo "reset_ps_{$&mv}mv = $&reset_ps"
  echo "dump_err_mv_{$&mv}mv = $&dump_err_mv"
  echo "pump_mw_{$&mv}mv = $&pump_mw"
end
.endc
.end
