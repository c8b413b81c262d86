* ring_rest : oscillator from rest, frequency, lag, swing, current
* ============================================================================
* ring_rest.sp : oscillator from rest, frequency, lag, swing, current
* ============================================================================

.include levels/osc_ring.spice
.include levels/oscillator.spice

* ============================================================================
* Oscillator of pll_top, fed by the bias, loaded as in pll_top
* ============================================================================

xosc  out0 out1 out2 out3 out4 out5 out6 out7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 rev vctrl b0 b1 b2 b3
+     ib0 ib1 ib2 ib3 ibuf osc_en vdd 0 oscillator
* divider replica in place of div24
xld0  tap0 vdd 0 div_load
cout0 out0 0 50f
cout1 out1 0 50f
cout2 out2 0 50f
cout3 out3 0 50f
cout4 out4 0 50f
cout5 out5 0 50f
cout6 out6 0 50f
cout7 out7 0 50f

xbias vdd 0 bias_en ib0 ib1 ib2 ib3 ibuf icp imon bias
cicp  icp  0 1f
cimon imon 0 1f

* ============================================================================
* Supply, enables and controls
* ============================================================================

vdd   vdd 0 {vdd}
vben  bias_en_src 0 {vdd}
rben  bias_en_src bias_en 1k
* the ring starts from rest when osc_en rises
vosc  osc_en_src 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
rosc  osc_en_src osc_en 1k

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
.csparam vsup = {vdd}

.control
set num_threads=1
let varm = vsup + 0.1
  stop when v(xosc.ph0) > $&varm
  tran 8.33p 80n 0 8.33p
  let armed = time[length(time)-1]
  let finish = armed + 20n
  let from = armed + 14n
  delete all
  stop when time > $&finish
  resume
  delete all
  let d0 = v(xosc.ph0)-v(xosc.ph4)
  meas tran ta when d0=0 rise=1 td=$&from
  meas tran tb when d0=0 rise=11 td=$&from
  let fghz = 10/(tb-ta)/1e9
let d1 = v(xosc.ph1)-v(xosc.ph5)
meas tran t0 when d0=0 rise=1 td=$&from
meas tran t1 when d1=0 rise=1 td=$&t0
let lag = (t1-t0)*fghz*1e9*360
meas tran vmax max v(xosc.ph0) from=$&from
meas tran vmin min v(xosc.ph0) from=$&from
meas tran iavg avg i(vdd) from=$&from
let swing = (vmax-vmin)/2
let idd = -iavg*1e3
echo "f_ghz = $&fghz"
echo "lag_deg = $&lag"
echo "swing_v = $&swing"
echo "idd_ma = $&idd"
set wr_singlescale
wrdata ring_rest.txt v(xosc.ph0) v(xosc.ph1) v(xosc.ph2) v(xosc.ph3) v(xosc.ph4) v(xosc.ph5) v(xosc.ph6) v(xosc.ph7) v(out0) v(rev) v(xosc.xosc.xe0.tail) v(ib0)
.endc
.end
