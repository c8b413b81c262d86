* div_tran : div24 and div_load on two buffer taps at 2.4 GHz
* ============================================================================
* div_tran.sp : div24 output, power and tap balance against div_load
* ============================================================================

.param f0 = 2.4e9
.param amp = 0.45

* supplies
vdd    vdd   0     {vdd}
vdiv   vdv   0     {vdd}
vld    vdl   0     {vdd}
vbias  vb    0     {vdd}
iib0   vb    ib0   50u
iib1   vb    ib1   50u

* tank source, 300 ohm and 4 fF a side for each buffer
vsp    sp    0     sin({vdd} {amp} {f0})
vsn    sn    0     sin({vdd} {-amp} {f0})
rsp0   sp    inp0  300
rsn0   sn    inn0  300
rsp1   sp    inp1  300
rsn1   sn    inn1  300
cp0    inp0  0     4f
cn0    inn0  0     4f
cp1    inp1  0     4f
cn1    inn1  0     4f

* two equal buffers, tap0 to the divider and tap1 to the replica
xb0    inp0  inn0  out0  tap0  ib0   vdd   vdd   0     cml2cmos
xb1    inp1  inn1  out1  tap1  ib1   vdd   vdd   0     cml2cmos
cout0  out0  0     50f
cout1  out1  0     50f
vm0    tap0  ck0   0
vm1    tap1  ck1   0
xdiv   ck0   dout  vdv   0     div24
xload  ck1   vdl   0     div_load

.include levels/div24.spice

* PFD clock pin and wire
xpfd   dout  vdv   vdv   0     0     vdv   vdv   qpfd  sky130_fd_sc_hd__dfrtp_1
cpfd   dout  0     3f

.options method=trap
.control
set num_threads=1
tran 0.5p 30n 0 2.08p
let per = 1/2.4e9

* divided clock
meas tran to1 when v(dout)=0.9 rise=1 from=7n
meas tran to2 when v(dout)=0.9 rise=2 from=7n
let div_period_ns = 1e9*(to2 - to1)

* supply currents over one output period
meas tran idiv avg i(vdiv) from=to1 to=to2
meas tran ild avg i(vld) from=to1 to=to2
meas tran ibuf avg i(vdd) from=to1 to=to2
let div24_ua = -1e6*idiv
let div_load_ua = -1e6*ild
let buffers_ma = -1e3*ibuf

* tap balance, mean over two clock cycles
meas tran a0r when v(tap0)=0.9 rise=40
meas tran a1r when v(tap1)=0.9 rise=40
meas tran a0s when v(tap0)=0.9 rise=41
meas tran a1s when v(tap1)=0.9 rise=41
meas tran a0f when v(tap0)=0.9 fall=40
meas tran a1f when v(tap1)=0.9 fall=40
meas tran a0g when v(tap0)=0.9 fall=41
meas tran a1g when v(tap1)=0.9 fall=41
let skew_rise_ps = 1e12*((a1r - a0r) + (a1s - a0s))/2
let skew_fall_ps = 1e12*((a1f - a0f) + (a1g - a0g))/2
let skew_rise_a_ps = 1e12*(a1r - a0r)
let skew_rise_b_ps = 1e12*(a1s - a0s)

* charge drawn by each load on rising edges, two cycles
meas tran q0a integ i(vm0) from=a0r-100p to=a0r+100p
meas tran q0b integ i(vm0) from=a0s-100p to=a0s+100p
meas tran q1a integ i(vm1) from=a1r-100p to=a1r+100p
meas tran q1b integ i(vm1) from=a1s-100p to=a1s+100p
meas tran q0c integ i(vm0) from=a0f-100p to=a0f+100p
meas tran q0d integ i(vm0) from=a0g-100p to=a0g+100p
meas tran q1c integ i(vm1) from=a1f-100p to=a1f+100p
meas tran q1d integ i(vm1) from=a1g-100p to=a1g+100p
let cdiv_rise_ff = 1e15*(q0a + q0b)/2/1.8
let cload_rise_ff = 1e15*(q1a + q1b)/2/1.8
let cdiv_fall_ff = -1e15*(q0c + q0d)/2/1.8
let cload_fall_ff = -1e15*(q1c + q1d)/2/1.8
print div_period_ns div24_ua div_load_ua buffers_ma skew_rise_ps skew_fall_ps skew_rise_a_ps skew_rise_b_ps cdiv_rise_ff cload_rise_ff cdiv_fall_ff cload_fall_ff
.endc
.end
