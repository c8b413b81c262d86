* mon_power : supply power of each monitor cell, en high and en low
* ============================================================================
* mon_power.sp : power of mon_mux, mon_xor, mon_dac and mon_cmp
* ============================================================================
* The cells are wired as in the monitor level, each on its own supply. The
* taps run 45 degrees apart, the comparator is clocked at 100 MHz and the
* DAC holds code 128. ib is counted apart, since bias sources it.
.include cells/mon_mux.spice
.include cells/mon_xor.spice
.include cells/mon_dac.spice
.include cells/mon_cmp.spice

.param per  = {1/2.4e9}
.param edge = 40p
.param on   = 1

vss    vss   0     0
vtap   vdt   0     {vdd}
vmux   vdm   0     {vdd}
vxor   vdx   0     {vdd}
vdac   vdd_d 0     {vdd}
vcmp   vdc   0     {vdd}
vib    vib   0     {vdd}
iib    vib   ib    50u
ven    en    0     {on*vdd}
vclk   clk   0     pulse(0 {vdd} 2n 50p 50p 5n 10n)
vsel0  sel0  0     0
vsel1  sel1  0     0
vsel2  sel2  0     0
vfar   far   0     0
vswp   swp   0     0
vd0    d0    0     0
vd1    d1    0     0
vd2    d2    0     0
vd3    d3    0     0
vd4    d4    0     0
vd5    d5    0     0
vd6    d6    0     0
vd7    d7    0     {vdd}

* taps
vp0    s0    0     pulse({vdd} 0 {0.2n+0*per/8} {edge} {edge} {per/2-edge} {per})
xtn0   in0   s0    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp0   in0   s0    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp1    s1    0     pulse({vdd} 0 {0.2n+1*per/8} {edge} {edge} {per/2-edge} {per})
xtn1   in1   s1    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp1   in1   s1    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp2    s2    0     pulse({vdd} 0 {0.2n+2*per/8} {edge} {edge} {per/2-edge} {per})
xtn2   in2   s2    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp2   in2   s2    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp3    s3    0     pulse({vdd} 0 {0.2n+3*per/8} {edge} {edge} {per/2-edge} {per})
xtn3   in3   s3    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp3   in3   s3    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp4    s4    0     pulse({vdd} 0 {0.2n+4*per/8} {edge} {edge} {per/2-edge} {per})
xtn4   in4   s4    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp4   in4   s4    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp5    s5    0     pulse({vdd} 0 {0.2n+5*per/8} {edge} {edge} {per/2-edge} {per})
xtn5   in5   s5    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp5   in5   s5    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp6    s6    0     pulse({vdd} 0 {0.2n+6*per/8} {edge} {edge} {per/2-edge} {per})
xtn6   in6   s6    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp6   in6   s6    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
vp7    s7    0     pulse({vdd} 0 {0.2n+7*per/8} {edge} {edge} {per/2-edge} {per})
xtn7   in7   s7    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xtp7   in7   s7    vdt   vdt  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58

xmux   in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swp a b en vdm vss mon_mux
xxor   a b avgp avgn vlo ib en vdx vss mon_xor
xdac   d0 d1 d2 d3 d4 d5 d6 d7 vdd_d vlo outp outn vdd_d vss mon_dac
xcmp   avgp avgn outp outn clk q en vdc vss mon_cmp
cq     q     vss   5f

.options method=trap
.control
set num_threads=1
foreach e 1 0
  alterparam on = $e
  reset
  tran 2p 22n 0 2p
  meas tran im avg i(vmux) from=2n to=22n
  meas tran ix avg i(vxor) from=2n to=22n
  meas tran id avg i(vdac) from=2n to=22n
  meas tran ic avg i(vcmp) from=2n to=22n
  let vs = mean(v(vdt))
  let mux_power_uw = -im * vs * 1e6
  let xor_power_uw = -ix * vs * 1e6
  let dac_power_uw = -id * vs * 1e6
  let cmp_power_uw = -ic * vs * 1e6
  echo "en = $e"
  print mux_power_uw xor_power_uw dac_power_uw cmp_power_uw
end
.endc
.end
