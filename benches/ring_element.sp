* ring_element : start-up gain of one loaded element
* ============================================================================
* ring_element.sp : element gain at -45 and +45 degrees, bands 0 and 15
* ============================================================================

* ============================================================================
* Element under test, loaded as in the ring
* ============================================================================

* The neighbours are loads from their own schematics: the coil is never drawn,
* and the sign-off would hold a listed cell without layout to its row.
.include $ROOT/cells/coil_pi.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/div_load.spice
.include $ROOT/cells/bias.spice

xdut  inp inn op on vctrl b0 b1 b2 b3 ib0 en vdd 0 ring_element
xl0   op  on  vdd coil_pi

* next element and its tank
xnext op  on  np nn vctrl b0 b1 b2 b3 ib1 en vdd 0 ring_element
xl1   np  nn  vdd coil_pi

* the other two elements, idle, so that the bias sees its own load
xe2   vdd vdd p2 n2 vctrl b0 b1 b2 b3 ib2 en vdd 0 ring_element
xl2   p2  n2  vdd coil_pi
xe3   vdd vdd p3 n3 vctrl b0 b1 b2 b3 ib3 en vdd 0 ring_element
xl3   p3  n3  vdd coil_pi

* two buffer inputs on each output
xbuf0 op  on  out0 tap0 ibuf en vdd 0 cml2cmos
xbuf4 on  op  out4 tap4 ibuf en vdd 0 cml2cmos

* the other six buffers, inputs at the tank level, share ibuf as in the oscillator
xbuf1 vdd vdd out1 tap1 ibuf en vdd 0 cml2cmos
xbuf2 vdd vdd out2 tap2 ibuf en vdd 0 cml2cmos
xbuf3 vdd vdd out3 tap3 ibuf en vdd 0 cml2cmos
xbuf5 vdd vdd out5 tap5 ibuf en vdd 0 cml2cmos
xbuf6 vdd vdd out6 tap6 ibuf en vdd 0 cml2cmos
xbuf7 vdd vdd out7 tap7 ibuf en vdd 0 cml2cmos

* output and tap loads
cout0 out0 0 50f
cout1 out1 0 50f
cout2 out2 0 50f
cout3 out3 0 50f
cout4 out4 0 50f
cout5 out5 0 50f
cout6 out6 0 50f
cout7 out7 0 50f
xld0  tap0 vdd 0 div_load
xld1  tap1 vdd 0 div_load
xld2  tap2 vdd 0 div_load
xld3  tap3 vdd 0 div_load
xld4  tap4 vdd 0 div_load
xld5  tap5 vdd 0 div_load
xld6  tap6 vdd 0 div_load
xld7  tap7 vdd 0 div_load

* wire load, phase nets and their crossing as in osc_ring
cwp   op  0  15f
cwn   on  0  15f
cx    op  on 1f
cwv   vctrl 0 20f

* ============================================================================
* Bias, drive and controls
* ============================================================================

vdd   vdd 0 {vdd}
ven   en_src 0 {vdd}
ren   en_src en 1k
xbias vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias
cicp  icp 0 1f
cimon imon 0 1f

* differential drive of 1 V at the tank level
vip   inp 0 dc {vdd} ac 0.5
vin   inn 0 dc {vdd} ac 0.5 180

vctl  vctrl_src 0 0.45
rctl  vctrl_src vctrl 100
vb0   b0_src 0 0
vb1   b1_src 0 0
vb2   b2_src 0 0
vb3   b3_src 0 0
rb0   b0_src b0 1k
rb1   b1_src b1 1k
rb2   b2_src b2 1k
rb3   b3_src b3 1k

.csparam vsup = {vdd}

.control
set num_threads=1
let worst_ratio = 100
let worst_gain = 100
let k = 0
while k < 2
  let band = 15*k
  alter vb0 dc = k*vsup
  alter vb1 dc = k*vsup
  alter vb2 dc = k*vsup
  alter vb3 dc = k*vsup
  let j = 0
  while j < 2
    let vc = 0.45 + 0.8*j
    alter vctl dc = vc
    ac lin 1801 1.6e9 3.4e9
    let h = v(op)-v(on)
    let ph = 180/pi*cph(h)
    let mag = abs(h)
    meas ac fwd when ph=-45
    meas ac rev when ph=45
    meas ac gfwd find mag when ph=-45
    meas ac grev find mag when ph=45
    let ratio = gfwd/grev
    let fw = fwd/1e9
    let fr = rev/1e9
    let vmv = 45 + 80*j
    echo "gain_ratio = $&ratio"
    echo "startup_gain = $&gfwd"
    echo "gain_ratio_b{$&band}_v{$&vmv} = $&ratio"
    echo "startup_gain_b{$&band}_v{$&vmv} = $&gfwd"
    echo "f_wanted_ghz_b{$&band}_v{$&vmv} = $&fw"
    echo "f_reversed_ghz_b{$&band}_v{$&vmv} = $&fr"
    if ratio < worst_ratio
      let worst_ratio = ratio
    end
    if gfwd < worst_gain
      let worst_gain = gfwd
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "gain_ratio_min = $&worst_ratio"
echo "startup_gain_min = $&worst_gain"
.endc
.end
