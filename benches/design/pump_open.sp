* pump_open : loop opened with up high, no charge into cpo
* ============================================================================
* pump_open.sp : divider stopped, so up is left high, then cp_en falls
* ============================================================================

.param topen = 20n

* ----------------------------------------------------------------------------
* Supply, bias and enables through 1 kohm
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vbias  bias_s 0      {vdd}
rbias  bias_s bias_en 1k
vcpen  cpen_s 0      pwl(0 0 1n 0 1.1n {vdd} {topen} {vdd} {topen+100p} 0)
rcpen  cpen_s cp_en  1k
vhold  hold   0      0
vholdb holdb  0      {vdd}
xbias  vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
rb0    ib0    0      7k
rb1    ib1    0      7k
rb2    ib2    0      7k
rb3    ib3    0      7k
rbuf   ibuf   0      1.7k
rmon   imon   0      7k

* ----------------------------------------------------------------------------
* Reference running, divider stopped low
* ----------------------------------------------------------------------------
vref   refs   0      pulse(0 {vdd} 3n 40p 40p {5n-40p} 10n)
rref   refs   ref    200
cref   ref    0      5f
vdiv   divs   0      0
rdiv   divs   div    200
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

.ic v(cpo)=0.85 v(vctrl)=0.85 v(xlf.zero)=0.85 v(xcp.dump)=0.85

.control
set num_threads=1
tran 5p 80n 0 5p

* loop closed, up high from the first reference edge
meas tran q_closed integ i(vprobe) from=4n to=19n
* Loop open. The first 30 ns are left out, because cpo falls back through R1
* and its own capacitance on the pump side follows it.
meas tran q_open integ i(vprobe) from=50n to=80n
meas tran up_open max v(up) from=22n to=80n
meas tran dn_open max v(dn) from=22n to=80n
let q_closed_pc = 1e12*q_closed
let q_open_fc = 1e15*q_open
let up_open_v = up_open
let dn_open_v = dn_open
print q_closed_pc q_open_fc up_open_v dn_open_v
.endc
.end
