* ============================================================================
* ring_ends.sp : osc_ring frequency and swing in bands 0 and 15
* ============================================================================

.include levels/osc_ring.spice

* ============================================================================
* Ring and its loads
* ============================================================================

xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 en vdd 0 osc_ring

* buffer input pairs, 0.8 mA tail each
xbi0 vddl ph0 s0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj0 vddl ph4 s0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi1 vddl ph1 s1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj1 vddl ph5 s1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi2 vddl ph2 s2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj2 vddl ph6 s2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi3 vddl ph3 s3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj3 vddl ph7 s3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi4 vddl ph4 s4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj4 vddl ph0 s4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi5 vddl ph5 s5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj5 vddl ph1 s5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi6 vddl ph6 s6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj6 vddl ph2 s6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi7 vddl ph7 s7 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj7 vddl ph3 s7 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
it0 s0 0 0.8m
it1 s1 0 0.8m
it2 s2 0 0.8m
it3 s3 0 0.8m
it4 s4 0 0.8m
it5 s5 0 0.8m
it6 s6 0 0.8m
it7 s7 0 0.8m

* buffer wiring
cl0 ph0 0 5f
cl1 ph1 0 5f
cl2 ph2 0 5f
cl3 ph3 0 5f
cl4 ph4 0 5f
cl5 ph5 0 5f
cl6 ph6 0 5f
cl7 ph7 0 5f

* ============================================================================
* Supplies, bias and controls
* ============================================================================

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
iib0 vddb ib0 100u
iib1 vddb ib1 100u
iib2 vddb ib2 100u
iib3 vddb ib3 100u

ven  enx 0 pulse(0 {vdd} 1n 50p 50p 1u 2u)
ren  enx en 200

* start kick, 10 fC into ph0
ikick 0 ph0 pulse(0 100u 1.1n 20p 20p 100p 1u)

vctl vcx 0 0.85
rctl vcx vctrl 1k
cctl vctrl 0 2p

vb0 bx0 0 0
vb1 bx1 0 0
vb2 bx2 0 0
vb3 bx3 0 {vdd}
rb0 bx0 b0 1k
rb1 bx1 b1 1k
rb2 bx2 b2 1k
rb3 bx3 b3 1k

.options method=trap
.csparam vsup = {vdd}

.control
set num_threads=1
let k = 0
while k < 2
  let band = 15*k
  alter vb0 dc = (band - 2*floor(band/2))*vsup
  alter vb1 dc = (floor(band/2) - 2*floor(band/4))*vsup
  alter vb2 dc = (floor(band/4) - 2*floor(band/8))*vsup
  alter vb3 dc = floor(band/8)*vsup
  let j = 0
  while j < 3
    let vc = 0.45 + 0.4*j
    alter vctl dc = vc
    tran 1p 32n 0 8.3p
    let d0 = v(ph0)-v(ph4)
    meas tran ta when d0=0 rise=1 td=12n
    meas tran tb when d0=0 rise=41 td=12n
    let fghz = 40/(tb-ta)/1e9
    let vmv = 45 + 40*j
    meas tran vmax max v(ph0) from=22n to=32n
    meas tran vmin min v(ph0) from=22n to=32n
    let swing = (vmax-vmin)/2
    echo "f_b{$&band}_v{$&vmv} = $&fghz"
    echo "swing_b{$&band}_v{$&vmv} = $&swing"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
