* ring_bands : oscillator frequency over all bands and vctrl
* ============================================================================
* ring_bands.sp : oscillator frequency over all bands and vctrl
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
let k = 0
while k < 16
  let band = k
  alter vb0 dc = (band - 2*floor(band/2))*vsup
  alter vb1 dc = (floor(band/2) - 2*floor(band/4))*vsup
  alter vb2 dc = (floor(band/4) - 2*floor(band/8))*vsup
  alter vb3 dc = floor(band/8)*vsup
  let j = 0
  while j < 3
    let vc = 0.45 + 0.4*j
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
    let vmv = 45 + 40*j
    echo "f_b{$&band}_v{$&vmv} = $&fghz"
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
