* mon_avg : RC average of the monitor XOR, settling, ripple and restart
* ============================================================================
* mon_avg.sp : settling, ripple and restart from .ic of the XOR average
* ============================================================================
* The XOR is driven as by the mux's output inverters. The phase steps from
* 45 to 95 degrees. Averages are taken over whole XOR periods.
.include cells/mon_xor.spice

.param per    = {1/2.4e9}
.param edge   = 40p
.param tstep  = 20n
.param avgp0  = 1.375
.param avgn0  = 1.665

vdd    vdd   0     {vdd}
vss    vss   0     0
iib    vdd   ib    50u
ven    en    0     {vdd}
vwin   vw    0     {vdd}
rwin   vw    vlo   30k

va     as    0     pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per})
vb45   b45   0     pulse(0 {vdd} {0.1n+per/8} {edge} {edge} {per/2-edge} {per})
vb95   b95   0     pulse(0 {vdd} {0.1n+95/360*per} {edge} {edge} {per/2-edge} {per})
* the lagging phase moves from 45 to 95 degrees at tstep
bbs    bs    0     v = time < tstep ? v(b45) : v(b95)
xan    a     as    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap    a     as    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn    b     bs    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp    b     bs    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xdut   a b avgp avgn vlo ib en vdd vss mon_xor

.ic v(avgp)={avgp0} v(avgn)={avgn0}
.options method=trap
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settled level at 45 degrees
* ----------------------------------------------------------------------------
alterparam tstep = 1
reset
tran 2p 260n 0 2p
meas tran v45p avg v(avgp) from=251.6667n to=260n
meas tran v45n avg v(avgn) from=251.6667n to=260n
set p45 = "$&v45p"
set n45 = "$&v45n"
let v45 = v45p - v45n
set d45 = "$&v45"

* ----------------------------------------------------------------------------
* Step from 45 to 95 degrees at 2 ns
* ----------------------------------------------------------------------------
alterparam tstep = 2n
alterparam avgp0 = $p45
alterparam avgn0 = $n45
reset
tran 2p 402n 0 2p
let vd = v(avgp) - v(avgn)
meas tran v95 avg vd from=393.6667n to=402n
meas tran v95p avg v(avgp) from=393.6667n to=402n
meas tran v95n avg v(avgn) from=393.6667n to=402n
meas tran e60 avg vd from=62n to=62.41667n
meas tran e120 avg vd from=122n to=122.41667n
meas tran e240 avg vd from=242n to=242.41667n
let lsb = 0.35 * (v95 - $d45) / 50
let xor_tau_ns = 60 / ln((v95 - e60) / (v95 - e120))
let avg_error_240ns_lsb = abs(v95 - e240) / lsb
print xor_tau_ns avg_error_240ns_lsb
meas tran rmax max vd from=394n to=402n
meas tran rmin min vd from=394n to=402n
let avg_ripple_deg = (rmax - rmin) * 50 / (v95 - $d45)
print avg_ripple_deg
set p95 = "$&v95p"
set n95 = "$&v95n"
set lsbv = "$&lsb"

* ----------------------------------------------------------------------------
* Restart at 95 degrees from the settled levels
* ----------------------------------------------------------------------------
alterparam tstep = 0
alterparam avgp0 = $p95
alterparam avgn0 = $n95
reset
tran 2p 20n 0 2p
let vd = v(avgp) - v(avgn)
meas tran s1 avg vd from=1.25n to=2.0833n
meas tran s2 avg vd from=19.1667n to=20n
let avg_restart_drift_lsb = abs(s2 - s1) / $lsbv
print avg_restart_drift_lsb
.endc
.end
