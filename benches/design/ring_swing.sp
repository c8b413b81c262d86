* ring_swing : tank level, swing and tail current against vctrl
* ============================================================================
* ring_swing.sp : tank level, swing and tail current against vctrl
* ============================================================================

.include levels/osc_ring.spice
.include levels/oscillator.spice

* ============================================================================
* Oscillator of pll_top, fed by the bias, loaded as in pll_top
* ============================================================================

xosc  out0 out1 out2 out3 out4 out5 out6 out7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 rev vctrl b0 b1 b2 b3
+     ib0r ib1 ib2 ib3 ibuf osc_en vdd 0 oscillator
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
* element 0's reference current, read through a 0 V source
vib0  ib0 ib0r 0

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
vb3   b3_src 0 0
rb0   b0_src b0 1k
rb1   b1_src b1 1k
rb2   b2_src b2 1k
rb3   b3_src b3 1k

.options method=trap klu
.csparam vsup = {vdd}

* ============================================================================
* Band 12, vctrl 0.45 to 1.25 V in 80 mV steps
* ============================================================================

* The tail current is the mean of the two half-coil currents of element 0,
* since nothing else on its tank nodes carries DC.

.control
set num_threads=1
let varm = vsup + 0.1
let band = 12
alter vb0 dc = (band - 2*floor(band/2))*vsup
alter vb1 dc = (floor(band/2) - 2*floor(band/4))*vsup
alter vb2 dc = (floor(band/4) - 2*floor(band/8))*vsup
alter vb3 dc = floor(band/8)*vsup
let j = 0
while j < 11
  let vc = 0.45 + 0.08*j
  alter vctl dc = vc
  stop when v(xosc.ph0) > $&varm
  tran 8.33p 80n 0 8.33p
  let armed = time[length(time)-1]
  let finish = armed + 13n
  let from = armed + 7n
  delete all
  stop when time > $&finish
  resume
  delete all
  let d0 = v(xosc.ph0)-v(xosc.ph4)
  meas tran ta when d0=0 rise=1 td=$&from
  meas tran tb when d0=0 rise=11 td=$&from
  let fghz = 10/(tb-ta)/1e9
  meas tran vmax max v(xosc.ph0) from=$&ta to=$&tb
  meas tran vmin min v(xosc.ph0) from=$&ta to=$&tb
  meas tran vavg avg v(xosc.ph0) from=$&ta to=$&tb
  meas tran gmax max v(xosc.xosc.xe0.gp) from=$&ta to=$&tb
  meas tran gmin min v(xosc.xosc.xe0.gp) from=$&ta to=$&tb
  meas tran gavg avg v(xosc.xosc.xe0.gp) from=$&ta to=$&tb
  meas tran vbavg avg v(xosc.xosc.xe0.vbias) from=$&ta to=$&tb
  let icoil = -(l.xosc.xosc.xl0.l1#branch + l.xosc.xosc.xl0.l2#branch)
  meas tran itail avg icoil from=$&ta to=$&tb
  meas tran iref avg i(vib0) from=$&ta to=$&tb
  let swing = (vmax-vmin)/2
  let gswing = (gmax-gmin)/2
  let itail_ma = itail*1e3
  let iref_ua = iref*1e6
  let vmv = 45 + 8*j
  echo "f_v{$&vmv} = $&fghz"
  echo "swing_v{$&vmv} = $&swing"
  echo "level_v{$&vmv} = $&vavg"
  echo "gate_swing_v{$&vmv} = $&gswing"
  echo "gate_level_v{$&vmv} = $&gavg"
  echo "vbias_v{$&vmv} = $&vbavg"
  echo "itail_ma_v{$&vmv} = $&itail_ma"
  echo "iref_ua_v{$&vmv} = $&iref_ua"
  if j = 5
    set wr_singlescale
    wrdata ring_swing.txt v(xosc.ph0) v(xosc.ph4) v(xosc.xosc.xe0.gp) icoil
  end
  destroy all
  let j = j + 1
end
.endc
.end
