* buf_order : order_det window between out0 and out2
* ============================================================================
* buf_order.sp : order_det decision and margins against out2 phase
* ============================================================================

.csparam vddp = {vdd}
.param f0 = 2.4e9
.param amp = 0.45

* supplies
vdd    vdd   0     {vdd}
vbias  vb    0     {vdd}
iib0   vb    ib0   50u
iib2   vb    ib2   50u

* tank sources, out2 input lagging out0 input by 90 degrees
* The lag is a start delay, never a phase, so that every source starts at its mean and the
* coupling capacitors of the buffers need not settle.
vsp0   sp0   0     sin({vdd} {amp} {f0})
vsn0   sn0   0     sin({vdd} {-amp} {f0})
vsp2   sp2   0     sin({vdd} {amp} {f0} {0.25/f0})
vsn2   sn2   0     sin({vdd} {-amp} {f0} {0.25/f0})
rsp0   sp0   inp0  300
rsn0   sn0   inn0  300
rsp2   sp2   inp2  300
rsn2   sn2   inn2  300
cp0    inp0  0     4f
cn0    inn0  0     4f
cp2    inp2  0     4f
cn2    inn2  0     4f

* buffers 0 and 2 with their loads
xb0    inp0  inn0  out0  tap0  ib0   vdd   vdd   0     cml2cmos
xb2    inp2  inn2  out2  tap2  ib2   vdd   vdd   0     cml2cmos
cout0  out0  0     50f
cout2  out2  0     50f
xl0    tap0  vdd   0     div_load
xl2    tap2  vdd   0     div_load

* detector, with meters on its inputs
vmc    out0  ck    0
vmd    out2  dd    0
vod    vdo   0     {vdd}
xdut   ck    dd    rev   vdo   0     order_det
crev   rev   0     5f

.options method=trap
.control
set num_threads=1
let per = 1/2.4e9

* wanted mode and input charge
tran 2.08p 3.3n 0 2.08p
meas tran rev_wanted find v(rev) at=3.2n
meas tran t0 when v(out0)=0.9 rise=4
meas tran t2 when v(out2)=0.9 rise=4
meas tran qc integ i(vmc) from=t0-100p to=t0+100p
meas tran qd integ i(vmd) from=t2-100p to=t2+100p
meas tran iod avg i(vod) from=1.25n to=2.9167n
let clk_load_ff = 1e15*qc/1.8
let d_load_ff = 1e15*qd/1.8
let out2_lag_ps = 1e12*(t2 - t0)
let det_ua = -1e6*iod
print rev_wanted clk_load_ff d_load_ff out2_lag_ps
set revw = "$&rev_wanted"
set cl = "$&clk_load_ff"
set dl = "$&d_load_ff"
set lagw = "$&out2_lag_ps"
set du = "$&det_ua"
setplot const
destroy all

* reversed mode
let td = 0.75*per
alter @vsp2[sin] = [ $&vddp 0.45 2.4e9 $&td ]
alter @vsn2[sin] = [ $&vddp -0.45 2.4e9 $&td ]
tran 2.08p 3.3n 0 2.08p
meas tran rev_reversed find v(rev) at=3.2n
set revr = "$&rev_reversed"
setplot const
destroy all

* decision boundaries by bisection, lag in degrees
let lo1 = -90
let hi1 = 90
let lo2 = 90
let hi2 = 270
let k = 0
while k < 14
  if k < 7
    let mid = (lo1 + hi1)/2
  else
    let mid = (lo2 + hi2)/2
  end
  let td = per*(mid + 360)/360
  if mid > 0
    let td = per*mid/360
  end
  alter @vsp2[sin] = [ $&vddp 0.45 2.4e9 $&td ]
  alter @vsn2[sin] = [ $&vddp -0.45 2.4e9 $&td ]
  tran 2.08p 3.3n 0 2.08p
  let rv = 0
  meas tran rv find v(rev) at=3.2n
  set rvx = "$&rv"
  setplot const
  destroy all
  if k < 7
    if $rvx > 0.9
      let lo1 = mid
    else
      let hi1 = mid
    end
  else
    if $rvx > 0.9
      let hi2 = mid
    else
      let lo2 = mid
    end
  end
  let k = k + 1
end
let b1 = (lo1 + hi1)/2
let b2 = (lo2 + hi2)/2
let margin_wanted_lead_ps = 1e12*per*(90 - b1)/360
let margin_wanted_lag_ps = 1e12*per*(b2 - 90)/360
let margin_reversed_lag_ps = 1e12*per*(b1 + 90)/360
let margin_reversed_lead_ps = 1e12*per*(270 - b2)/360
let rev_wanted = $revw
let rev_reversed = $revr
let clk_load_ff = $cl
let d_load_ff = $dl
let out2_lag_ps = $lagw
let det_ua = $du
print det_ua rev_wanted rev_reversed out2_lag_ps clk_load_ff d_load_ff b1 b2 margin_wanted_lead_ps margin_wanted_lag_ps margin_reversed_lag_ps margin_reversed_lead_ps
.endc
.end
