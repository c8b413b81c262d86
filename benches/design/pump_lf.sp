* pump_lf : hold settling of the filter on the real hold level
* ============================================================================
* pump_lf.sp : cpo, C1 and vctrl from a rail to vmid with hold engaged
* vstart picks the rail: 0 for vss, 1 for vdd
* ============================================================================

.param vstart = 0
.param tbias  = 10n

* ----------------------------------------------------------------------------
* Supply and controls, as from logic outputs through 1 kohm
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vbias  bias_s 0      pwl(0 0 {tbias} 0 {tbias+100p} {vdd})
rbias  bias_s bias_en 1k
vhold  hold_s 0      {vdd}
rhold  hold_s hold   1k
vcpen  cp_en  0      0
xbias  vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
rb0    ib0    0      7k
rb1    ib1    0      7k
rb2    ib2    0      7k
rb3    ib3    0      7k
rbuf   ibuf   0      1.7k
rmon   imon   0      7k

* ----------------------------------------------------------------------------
* Detector held in reset, pump, filter, hold level and the varactors
* ----------------------------------------------------------------------------
vref   ref    0      0
vdiv   div    0      0
xpfd   ref div cp_en up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb cpo icp bias_en vdd 0 cp
xlf    cpo vctrl hold holdb vmid 0 lf
xholdb hold 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_1
xvmid  vdd 0 bias_en vmid vmid_buf
* largest varactor load
cvar   vctrl  0      2.6p

.ic v(cpo)={vstart*vdd} v(vctrl)={vstart*vdd} v(xlf.zero)={vstart*vdd} v(xcp.dump)={vstart*vdd}

.control
set num_threads=1

* from vss, as at power-up
tran 1n 3u 0 1n
meas tran vmid_low find v(vmid) at=2.99u
let e_cpo = abs(v(cpo) - vmid_low)
let e_zero = abs(v(xlf.zero) - vmid_low)
let e_vctrl = abs(v(vctrl) - vmid_low)
meas tran t_cpo when e_cpo=5m cross=last
meas tran t_zero when e_zero=5m cross=last
meas tran t_vctrl when e_vctrl=5m cross=last
let settle_low_ns = 1e9*(max(max(t_cpo, t_zero), t_vctrl) - 10n)
meas tran i_hold avg i(vdd) from=2.5u to=2.99u
print settle_low_ns vmid_low

* from vdd
alterparam vstart = 1
reset
tran 1n 3u 0 1n
meas tran vmid_high find v(vmid) at=2.99u
let e_cpo = abs(v(cpo) - vmid_high)
let e_zero = abs(v(xlf.zero) - vmid_high)
let e_vctrl = abs(v(vctrl) - vmid_high)
meas tran t_cpo_h when e_cpo=5m cross=last
meas tran t_zero_h when e_zero=5m cross=last
meas tran t_vctrl_h when e_vctrl=5m cross=last
let settle_high_ns = 1e9*(max(max(t_cpo_h, t_zero_h), t_vctrl_h) - 10n)
print settle_high_ns vmid_high
.endc
.end
