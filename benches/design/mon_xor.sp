* mon_xor : XOR average against phase difference, through the mux
* ============================================================================
* mon_xor.sp : transfer, slope, edges and exchange of the monitor XOR
* ============================================================================
* Taps come from inverters of the tap's size with the divider replica's load.
* Pair 0 is read: in1 lags in0 by phase, the other taps sit 45 degrees apart.
* The average is taken on op - on over four whole periods, so it needs no RC
* settling; mon_avg covers the RC average itself. Edges are timed between
* -0.165 and 0.165 V, 20 and 80 % of the 0.55 V swing.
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
* window stand-in for the DAC ladder
vwin   vw    0     {vdd}
rwin   vw    vlo   30k

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------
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
* divider replica and order detector pins on every tap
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

* ----------------------------------------------------------------------------
* Transfer, both exchanged reads
* ----------------------------------------------------------------------------
foreach sw 0 1
  alterparam swap = $sw
  foreach ph 30 35 40 41 45 49 50 55 60 70 80 82 90 98 100 110
    alterparam phase = $ph
    reset
    tran 1p 3n 0 1p
    let vx = v(xdut.op) - v(xdut.on)
    meas tran xa avg vx from=1.25n to=2.9166667n
    echo "read swap=$sw phase=$ph avg=$&xa"
    if $sw = 0
      set p$ph = "$&xa"
    else
      set q$ph = "$&xa"
    end
    if $ph = 45
      set a45_$sw = "$&xa"
    end
    if $ph = 41
      set a41_$sw = "$&xa"
    end
    if $ph = 49
      set a49_$sw = "$&xa"
    end
    if $ph = 90
      set a90_$sw = "$&xa"
    end
    if $ph = 90
      meas tran t1 when vx=-0.165 rise=3
      meas tran t2 when vx=0.165 rise=3
      meas tran t3 when vx=0.165 fall=3
      meas tran t4 when vx=-0.165 fall=3
      let xor_rise_2080_ps = (t2 - t1) * 1e12
      let xor_fall_2080_ps = (t4 - t3) * 1e12
      print xor_rise_2080_ps xor_fall_2080_ps
    end
  end
end

* slope over the near reads against the mean slope from 45 to 90 degrees
let s_near0 = ($a49_0 - $a41_0) / 8
let s_mean0 = ($a90_0 - $a45_0) / 45
let s_near1 = ($a49_1 - $a41_1) / 8
let s_mean1 = ($a90_1 - $a45_1) / 45
let xor_slope_ratio = s_near0 / s_mean0
print xor_slope_ratio
let xor_slope_ratio = s_near1 / s_mean1
print xor_slope_ratio
* the reading uses the mean of the two exchanged reads
let xor_slope_ratio = (s_near0 + s_near1) / (s_mean0 + s_mean1)
print xor_slope_ratio
let xor_slope_mv_per_deg = s_mean0 * 1000
print xor_slope_mv_per_deg
* the exchange moves a read by twice the path skew
let xor_path_skew_deg = ($a45_0 - $a45_1) / (2 * s_mean0)
print xor_path_skew_deg
let xor_path_skew_deg = ($a90_0 - $a90_1) / (2 * s_mean0)
print xor_path_skew_deg

* slope of the mean of the two exchanged reads in each segment, mV/degree,
* and the worst segment from 40 degrees up against their mean
let xor_seg_30_35_mv = (($p35 + $q35) - ($p30 + $q30)) / 2 / 5 * 1000
let xor_seg_35_40_mv = (($p40 + $q40) - ($p35 + $q35)) / 2 / 5 * 1000
let xor_seg_40_45_mv = (($p45 + $q45) - ($p40 + $q40)) / 2 / 5 * 1000
let xor_seg_45_50_mv = (($p50 + $q50) - ($p45 + $q45)) / 2 / 5 * 1000
let xor_seg_50_55_mv = (($p55 + $q55) - ($p50 + $q50)) / 2 / 5 * 1000
let xor_seg_55_60_mv = (($p60 + $q60) - ($p55 + $q55)) / 2 / 5 * 1000
let xor_seg_60_70_mv = (($p70 + $q70) - ($p60 + $q60)) / 2 / 10 * 1000
let xor_seg_70_80_mv = (($p80 + $q80) - ($p70 + $q70)) / 2 / 10 * 1000
let xor_seg_80_90_mv = (($p90 + $q90) - ($p80 + $q80)) / 2 / 10 * 1000
let xor_seg_90_100_mv = (($p100 + $q100) - ($p90 + $q90)) / 2 / 10 * 1000
let xor_seg_100_110_mv = (($p110 + $q110) - ($p100 + $q100)) / 2 / 10 * 1000
print xor_seg_30_35_mv xor_seg_35_40_mv xor_seg_40_45_mv xor_seg_45_50_mv xor_seg_50_55_mv xor_seg_55_60_mv xor_seg_60_70_mv xor_seg_70_80_mv xor_seg_80_90_mv xor_seg_90_100_mv xor_seg_100_110_mv
let segm = (xor_seg_40_45_mv * 5 + xor_seg_45_50_mv * 5 + xor_seg_50_55_mv * 5 + xor_seg_55_60_mv * 5 + xor_seg_60_70_mv * 10 + xor_seg_70_80_mv * 10 + xor_seg_80_90_mv * 10 + xor_seg_90_100_mv * 10) / 60
let segd = vector(8)
let segd[0] = abs(xor_seg_40_45_mv / segm - 1)
let segd[1] = abs(xor_seg_45_50_mv / segm - 1)
let segd[2] = abs(xor_seg_50_55_mv / segm - 1)
let segd[3] = abs(xor_seg_55_60_mv / segm - 1)
let segd[4] = abs(xor_seg_60_70_mv / segm - 1)
let segd[5] = abs(xor_seg_70_80_mv / segm - 1)
let segd[6] = abs(xor_seg_80_90_mv / segm - 1)
let segd[7] = abs(xor_seg_90_100_mv / segm - 1)
let xor_seg_dev_pct = vecmax(segd) * 100
print xor_seg_dev_pct
.endc
.end
