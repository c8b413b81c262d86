* ring_cvslice : varactor slices' capacitance under the tank's swing
* ============================================================================
* ring_cvslice.sp : varactor slices' capacitance under the tank's swing
* ============================================================================

* Each slice is copied from ring_element and driven alone by a sine at the
* tank's DC level (vdd). The capacitance printed is the first harmonic of the
* drive current in quadrature, over the drive's amplitude and frequency.

.param amp = 0.5
.param fdrive = 2.4e9

* ============================================================================
* Gated slice, gate on the tank
* ============================================================================

vtg   tg 0 dc {vdd} sin({vdd} {amp} {fdrive})
xvg   vctrl tg vctrl 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32

* ============================================================================
* Coupled slice at each divider tap, k of 7 units of vdd
* ============================================================================

* Tap 4 (vbias) is the element's own. The taps are ideal sources here.
vtc1  tc1 0 dc {vdd} sin({vdd} {amp} {fdrive})
xcc1  gc1 tc1 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xvc1  vctrl gc1 vctrl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xrc1  gc1 vt1 0 sky130_fd_pr__res_high_po w=0.35 l=40
vt1   vt1 0 {vdd*1/7}

vtc2  tc2 0 dc {vdd} sin({vdd} {amp} {fdrive})
xcc2  gc2 tc2 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xvc2  vctrl gc2 vctrl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xrc2  gc2 vt2 0 sky130_fd_pr__res_high_po w=0.35 l=40
vt2   vt2 0 {vdd*2/7}

vtc3  tc3 0 dc {vdd} sin({vdd} {amp} {fdrive})
xcc3  gc3 tc3 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xvc3  vctrl gc3 vctrl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xrc3  gc3 vt3 0 sky130_fd_pr__res_high_po w=0.35 l=40
vt3   vt3 0 {vdd*3/7}

vtc4  tc4 0 dc {vdd} sin({vdd} {amp} {fdrive})
xcc4  gc4 tc4 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xvc4  vctrl gc4 vctrl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xrc4  gc4 vt4 0 sky130_fd_pr__res_high_po w=0.35 l=40
vt4   vt4 0 {vdd*4/7}

vtc5  tc5 0 dc {vdd} sin({vdd} {amp} {fdrive})
xcc5  gc5 tc5 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xvc5  vctrl gc5 vctrl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xrc5  gc5 vt5 0 sky130_fd_pr__res_high_po w=0.35 l=40
vt5   vt5 0 {vdd*5/7}

vtc6  tc6 0 dc {vdd} sin({vdd} {amp} {fdrive})
xcc6  gc6 tc6 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xvc6  vctrl gc6 vctrl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xrc6  gc6 vt6 0 sky130_fd_pr__res_high_po w=0.35 l=40
vt6   vt6 0 {vdd*6/7}

* ============================================================================
* Whole element in band 12, tail off, driven differentially
* ============================================================================

* Capacitance across the tank counts twice on each side, as in oscillation.
vep   ep 0 dc {vdd} sin({vdd} {amp} {fdrive})
ven   en 0 dc {vdd} sin({vdd} {-amp} {fdrive})
xel   vdd vdd ep en vctrl 0 0 vdd vdd 0 0 vdd 0 ring_element

vdd   vdd 0 {vdd}
vctl  vctrl 0 0.85

.options method=trap
.csparam vsup = {vdd}
.csparam fsig = {fdrive}

* ============================================================================
* Amplitudes 0.02 to 0.65 V, vctrl 0.30 to 1.50 V in 25 mV steps
* ============================================================================

* Ten cycles pass before two are read, so the start is forgotten.
.control
set num_threads=1
let w = 2*pi*fsig
let period = 1/fsig
let amps = vector(6)
let amps[0] = 0.02
let amps[1] = 0.30
let amps[2] = 0.40
let amps[3] = 0.50
let amps[4] = 0.60
let amps[5] = 0.70
let k = 0
while k < 6
  let a = amps[k]
  alterparam amp = $&a
  reset
  let amv = floor(a*1000 + 0.5)
  let j = 0
  while j < 49
    let vc = 0.30 + 0.025*j
    alter vctl dc = vc
    let t0 = 10*period
    let t1 = 12*period
    tran 1p $&t1 $&t0
    linearize
    let c1 = cos(w*time)
    let np = length(time) - 1
    let cg  = -2*mean(i(vtg)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let cc1 = -2*mean(i(vtc1)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let cc2 = -2*mean(i(vtc2)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let cc3 = -2*mean(i(vtc3)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let cc4 = -2*mean(i(vtc4)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let cc5 = -2*mean(i(vtc5)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let cc6 = -2*mean(i(vtc6)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let ce  = -2*mean(i(vep)[0,np-1]*c1[0,np-1])/(w*a)*1e12
    let vmv = floor(vc*1000 + 0.5)
    echo "cg_a{$&amv}_v{$&vmv} = $&cg"
    echo "cc1_a{$&amv}_v{$&vmv} = $&cc1"
    echo "cc2_a{$&amv}_v{$&vmv} = $&cc2"
    echo "cc3_a{$&amv}_v{$&vmv} = $&cc3"
    echo "cc4_a{$&amv}_v{$&vmv} = $&cc4"
    echo "cc5_a{$&amv}_v{$&vmv} = $&cc5"
    echo "cc6_a{$&amv}_v{$&vmv} = $&cc6"
    echo "celem_a{$&amv}_v{$&vmv} = $&ce"
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
