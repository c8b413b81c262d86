* ============================================================================
* ring_mode.sp : wanted and reversed modes from patterned kicks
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

ven  enx 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
ren  enx en 200

* Patterned kick, 0.5 mA into every node for 2 ns. A dir of +1 sets up the
* reversed pattern (ph1 leading ph0), -1 the wanted one.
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
  tran 1p 40n 0 8.3p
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
  let n = n + 1
end
.endc
.end
