* mon_edges : waveforms of the monitor path at one phase
* ============================================================================
* mon_edges.sp : edges, 20 to 80 %, and delays along the path at 45 degrees
* ============================================================================
* Taps and loads as in mon_xor. Pair 0, no swap: a takes in0, b in1, which
* lags by phase. Full-swing nodes are timed between 20 and 80 % of vdd; the
* XOR outputs op - on between -0.165 and 0.165 V. Waveforms go to edges.txt.
.include cells/mon_mux.spice
.include cells/mon_xor.spice

.param per   = {1/2.4e9}
.param edge  = 40p
.param phase = 45
.param swap  = 0

vdd    vdd   0     {vdd}
vss    vss   0     0
iib    vdd   ib    50u
ven    en    0     {vdd}
vsel0  sel0  0     0
vsel1  sel1  0     0
vsel2  sel2  0     0
vfar   far   0     0
vswap  swp   0     {swap*vdd}
vwin   vw    0     {vdd}
rwin   vw    vlo   30k

vp0    s0    0     pulse({vdd} 0 {0.2n} {edge} {edge} {per/2-edge} {per})
vp1    s1    0     pulse({vdd} 0 {0.2n+phase/360*per} {edge} {edge} {per/2-edge} {per})
vp2    s2    0     pulse({vdd} 0 {0.2n+2*per/8} {edge} {edge} {per/2-edge} {per})
vp3    s3    0     pulse({vdd} 0 {0.2n+3*per/8} {edge} {edge} {per/2-edge} {per})
vp4    s4    0     pulse({vdd} 0 {0.2n+4*per/8} {edge} {edge} {per/2-edge} {per})
vp5    s5    0     pulse({vdd} 0 {0.2n+5*per/8} {edge} {edge} {per/2-edge} {per})
vp6    s6    0     pulse({vdd} 0 {0.2n+6*per/8} {edge} {edge} {per/2-edge} {per})
vp7    s7    0     pulse({vdd} 0 {0.2n+7*per/8} {edge} {edge} {per/2-edge} {per})
xtn0   in0   s0    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp0   in0   s0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn1   in1   s1    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp1   in1   s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn2   in2   s2    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp2   in2   s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn3   in3   s3    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp3   in3   s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn4   in4   s4    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp4   in4   s4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn5   in5   s5    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp5   in5   s5    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn6   in6   s6    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp6   in6   s6    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xtn7   in7   s7    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp7   in7   s7    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
ct0    in0   vss   12f
ct1    in1   vss   12f
ct2    in2   vss   12f
ct3    in3   vss   12f
ct4    in4   vss   12f
ct5    in5   vss   12f
ct6    in6   vss   12f
ct7    in7   vss   12f

xmux   in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swp a b en vdd vss mon_mux
xdut   a b avgp avgn vlo ib en vdd vss mon_xor
cwa    a     vss   4f
cwb    b     vss   4f

.options method=trap
.control
set num_threads=1
tran 1p 3.4n 0 1p
let lo = 0.2 * {vdd}
let hi = 0.8 * {vdd}
let vx = v(xdut.op) - v(xdut.on)
* rising and falling 20 to 80 % edges of the third period on each node
foreach nd in0 in1 xmux.l0 xmux.l1 xmux.busa xmux.busb xmux.a1 xmux.b1 a b xdut.at xdut.ac xdut.bt xdut.bc
  meas tran r1 when v($nd)=lo rise=4
  meas tran r2 when v($nd)=hi rise=4
  meas tran f1 when v($nd)=hi fall=4
  meas tran f2 when v($nd)=lo fall=4
  meas tran rm when v($nd)=0.9 rise=4
  meas tran fm when v($nd)=0.9 fall=4
  let trise = (r2 - r1) * 1e12
  let tfall = (f2 - f1) * 1e12
  let tr50 = rm * 1e12
  let tf50 = fm * 1e12
  echo "edge $nd rise_ps=$&trise fall_ps=$&tfall t50r_ps=$&tr50 t50f_ps=$&tf50"
end
meas tran x1 when vx=-0.165 rise=4
meas tran x2 when vx=0.165 rise=4
meas tran x3 when vx=0.165 fall=4
meas tran x4 when vx=-0.165 fall=4
meas tran xm1 when vx=0 rise=4
meas tran xm2 when vx=0 fall=4
let trise = (x2 - x1) * 1e12
let tfall = (x4 - x3) * 1e12
let t1 = xm1 * 1e12
let t2 = xm2 * 1e12
echo "edge vx rise_ps=$&trise fall_ps=$&tfall t0r_ps=$&t1 t0f_ps=$&t2"
meas tran vxmax max vx from=1.6666667n to=3.3333333n
meas tran vxmin min vx from=1.6666667n to=3.3333333n
meas tran xa avg vx from=1.6666667n to=3.3333333n
print vxmax vxmin xa
wrdata edges.txt v(in0) v(in1) v(xmux.busa) v(xmux.busb) v(a) v(b) v(xdut.at) v(xdut.ac) v(xdut.bt) v(xdut.xb) v(xdut.xr) v(xdut.op) v(xdut.on) v(xdut.tail) v(xdut.vr)
.endc
.end
