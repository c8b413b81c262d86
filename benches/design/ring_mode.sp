* ring_mode : wanted and reversed modes from patterned currents
* ============================================================================
* ring_mode.sp : wanted and reversed modes from patterned currents
* ============================================================================

.include levels/osc_ring.spice

* ============================================================================
* Contents of the oscillator level, written out so the tank nodes can be driven
* ============================================================================

xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 osc_en vdd 0 osc_ring
xbuf0 ph0 ph4 out0 tap0 ibuf osc_en vdd 0 cml2cmos
xbuf1 ph1 ph5 out1 tap1 ibuf osc_en vdd 0 cml2cmos
xbuf2 ph2 ph6 out2 tap2 ibuf osc_en vdd 0 cml2cmos
xbuf3 ph3 ph7 out3 tap3 ibuf osc_en vdd 0 cml2cmos
xbuf4 ph4 ph0 out4 tap4 ibuf osc_en vdd 0 cml2cmos
xbuf5 ph5 ph1 out5 tap5 ibuf osc_en vdd 0 cml2cmos
xbuf6 ph6 ph2 out6 tap6 ibuf osc_en vdd 0 cml2cmos
xbuf7 ph7 ph3 out7 tap7 ibuf osc_en vdd 0 cml2cmos
xld0  tap0 vdd 0 div_load
xld1  tap1 vdd 0 div_load
xld2  tap2 vdd 0 div_load
xld3  tap3 vdd 0 div_load
xld4  tap4 vdd 0 div_load
xld5  tap5 vdd 0 div_load
xld6  tap6 vdd 0 div_load
xld7  tap7 vdd 0 div_load
xord  tap0 tap2 rev   vdd 0 order_det
xdm1  tap1 tap3 revd1 vdd 0 order_det
xdm2  tap4 tap6 revd2 vdd 0 order_det
xdm3  tap5 tap7 revd3 vdd 0 order_det
cout0 out0 0 50f
cout1 out1 0 50f
cout2 out2 0 50f
cout3 out3 0 50f
cout4 out4 0 50f
cout5 out5 0 50f
cout6 out6 0 50f
cout7 out7 0 50f
* wire load
cwrev rev 0 5f

xbias vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
cicp  icp  0 1f
cimon imon 0 1f

* ============================================================================
* Supply, enables, controls and the patterned currents
* ============================================================================

vdd   vdd 0 {vdd}
vben  bias_en_src 0 {vdd}
rben  bias_en_src bias_en 1k
vosc  osc_en_src 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
rosc  osc_en_src osc_en 1k

* Patterned current, 0.5 mA into every node for 2 ns. A dir of +1 sets up the
* reversed pattern (ph1 leading ph0), -1 the wanted one. This bench sets up
* each mode on purpose; it is no start from rest.
vdir dir 0 1
vfk  fk  0 2.2
bk0 0 ph0 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*0*pi/4)*(time > 1n)*(time < 3n)
bk1 0 ph1 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*1*pi/4)*(time > 1n)*(time < 3n)
bk2 0 ph2 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*2*pi/4)*(time > 1n)*(time < 3n)
bk3 0 ph3 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*3*pi/4)*(time > 1n)*(time < 3n)
bk4 0 ph4 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*4*pi/4)*(time > 1n)*(time < 3n)
bk5 0 ph5 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*5*pi/4)*(time > 1n)*(time < 3n)
bk6 0 ph6 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*6*pi/4)*(time > 1n)*(time < 3n)
bk7 0 ph7 i = 0.5m*sin(2*pi*v(fk)*1e9*time + v(dir)*7*pi/4)*(time > 1n)*(time < 3n)

vctl  vctrl_src 0 0.85
rctl  vctrl_src vctrl 100

vb0   b0_src 0 0
vb1   b1_src 0 0
vb2   b2_src 0 0
vb3   b3_src 0 {vdd}
rb0   b0_src b0 1k
rb1   b1_src b1 1k
rb2   b2_src b2 1k
rb3   b3_src b3 1k

.options method=trap klu

.control
set num_threads=1
let n = 0
while n < 2
  if n = 0
    alter vdir dc = 1
    alter vfk dc = 2.2
  else
    alter vdir dc = -1
    alter vfk dc = 2.4
  end
  tran 8.33p 40n 0 8.33p
  let d0 = v(ph0)-v(ph4)
  let d1 = v(ph1)-v(ph5)
  meas tran ta when d0=0 rise=1 td=18n
  meas tran tb when d0=0 rise=41 td=18n
  let fghz = 40/(tb-ta)/1e9
  meas tran t0 when d0=0 rise=1 td=30n
  meas tran t1 when d1=0 rise=1 td=30n
  let lag = (t1-t0)*fghz*1e9*360
  if lag < 0
    let lag = lag + 360
  end
  meas tran vmax max v(ph0) from=30n to=40n
  meas tran vmin min v(ph0) from=30n to=40n
  let swing = (vmax-vmin)/2
  if n = 0
    echo "rev_f_ghz = $&fghz"
    echo "rev_lag_deg = $&lag"
    echo "rev_swing_v = $&swing"
    set frev = "$&fghz"
  else
    echo "fwd_f_ghz = $&fghz"
    echo "fwd_lag_deg = $&lag"
    echo "fwd_swing_v = $&swing"
    let x = sqrt(fghz/$frev)
    let f0 = sqrt(fghz*$frev)
    echo "f0_ghz = $&f0"
    echo "x_meas = $&x"
  end
  destroy all
  let n = n + 1
end
.endc
.end
