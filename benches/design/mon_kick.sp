* mon_kick : comparator kickback onto the XOR average
* ============================================================================
* mon_kick.sp : eight decisions 40 ns apart against the running XOR average
* ============================================================================
* The XOR runs at 45 degrees and the DAC holds a code near its average, so
* the decisions are close calls. The same run without clock edges gives the
* reference, and the kick is the difference of the two averages.
.include cells/mon_xor.spice
.include cells/mon_dac.spice
.include cells/mon_cmp.spice

.param per   = {1/2.4e9}
.param edge  = 40p
.param code  = 60
.param clkon = 1

vdd    vdd   0     {vdd}
vss    vss   0     0
iib    vdd   ib    50u
ven    en    0     {vdd}
va     as    0     pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per})
vb     bs    0     pulse(0 {vdd} {0.1n+per/8} {edge} {edge} {per/2-edge} {per})
xan    a     as    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap    a     as    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn    b     bs    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp    b     bs    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xxor   a b avgp avgn vlo ib en vdd vss mon_xor

bd0    d0    0     v = {vdd}*(floor({code}/1) - 2*floor({code}/2))
bd1    d1    0     v = {vdd}*(floor({code}/2) - 2*floor({code}/4))
bd2    d2    0     v = {vdd}*(floor({code}/4) - 2*floor({code}/8))
bd3    d3    0     v = {vdd}*(floor({code}/8) - 2*floor({code}/16))
bd4    d4    0     v = {vdd}*(floor({code}/16) - 2*floor({code}/32))
bd5    d5    0     v = {vdd}*(floor({code}/32) - 2*floor({code}/64))
bd6    d6    0     v = {vdd}*(floor({code}/64) - 2*floor({code}/128))
bd7    d7    0     v = {vdd}*(floor({code}/128) - 2*floor({code}/256))
xdac   d0 d1 d2 d3 d4 d5 d6 d7 vdd vlo outp outn vdd vss mon_dac

* eight rising edges from 10 ns, 40 ns apart; the average is read 2 ns after
* the last
vclk   clk   0     pulse(0 {clkon*vdd} 10n 50p 50p 5n 40n 8)
xcmp   avgp avgn outp outn clk q en vdd vss mon_cmp
cq     q     vss   5f

.ic v(avgp)=1.378 v(avgn)=1.668
.options method=trap
.control
set num_threads=1
tran 2p 295n 0 2p
let vd = v(avgp) - v(avgn)
meas tran k1 avg vd from=292n to=294.0833n
meas tran k0 avg vd from=9n to=9.8333n
let kick = k1 - k0
set kickv = "$&kick"

alterparam clkon = 0
reset
tran 2p 295n 0 2p
let vd = v(avgp) - v(avgn)
meas tran r1 avg vd from=292n to=294.0833n
meas tran r0 avg vd from=9n to=9.8333n
* one LSB is 2.36 mV at tt (mon_dac)
let kick_8_decisions_lsb = abs($kickv - (r1 - r0)) / 2.36m
print kick_8_decisions_lsb
.endc
.end
