* mon_legs : delay of every tap through both selection trees
* ============================================================================
* mon_legs.sp : per-tap delay through the monitor mux, for mismatch samples
* ============================================================================
* Each run gives the delay of a tap to a and of the next tap to b, from each
* tap edge to the first crossing of the path 60 ps or more after it (a and b
* carry the taps inverted, and the path takes 150 to 250 ps). A phase uses the first tree when it leads its pair and the second
* when it lags, and the exchange sends it once to a and once to b, so its error
* is the mean of those two delays. A pair's spacing error is the second
* phase's error less the first's, taken about the mean of the eight pairs.
.include cells/mon_mux.spice
.include cells/mon_xor.spice

.param per  = {1/2.4e9}
.param edge = 50p
.param sel  = 0
.param swap = 0

vdd    vdd   0     {vdd}
vss    vss   0     0
iib    vdd   ib    50u
ven    en    0     {vdd}
vsel0  sel0  0     {vdd*(floor(sel/1)-2*floor(sel/2))}
vsel1  sel1  0     {vdd*(floor(sel/2)-2*floor(sel/4))}
vsel2  sel2  0     {vdd*(floor(sel/4)-2*floor(sel/8))}
vfar   far   0     0
vswap  swp   0     {swap*vdd}
vwin   vw    0     {vdd}
rwin   vw    vlo   30k

* taps 45 degrees apart as in the ring, 12 fF of divider replica and order
* detector pins on each
vt0    in0   0     pulse(0 {vdd} {0.2n+0*per/8} {edge} {edge} {per/2-edge} {per})
vt1    in1   0     pulse(0 {vdd} {0.2n+1*per/8} {edge} {edge} {per/2-edge} {per})
vt2    in2   0     pulse(0 {vdd} {0.2n+2*per/8} {edge} {edge} {per/2-edge} {per})
vt3    in3   0     pulse(0 {vdd} {0.2n+3*per/8} {edge} {edge} {per/2-edge} {per})
vt4    in4   0     pulse(0 {vdd} {0.2n+4*per/8} {edge} {edge} {per/2-edge} {per})
vt5    in5   0     pulse(0 {vdd} {0.2n+5*per/8} {edge} {edge} {per/2-edge} {per})
vt6    in6   0     pulse(0 {vdd} {0.2n+6*per/8} {edge} {edge} {per/2-edge} {per})
vt7    in7   0     pulse(0 {vdd} {0.2n+7*per/8} {edge} {edge} {per/2-edge} {per})
ct0    in0   vss   12f
ct1    in1   vss   12f
ct2    in2   vss   12f
ct3    in3   vss   12f
ct4    in4   vss   12f
ct5    in5   vss   12f
ct6    in6   vss   12f
ct7    in7   vss   12f

xmux   in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swp a b en vdd vss mon_mux
xxor   a b avgp avgn vlo ib en vdd vss mon_xor
cwa    a     vss   4f
cwb    b     vss   4f

.options method=trap
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Delays, mean of rising and falling edges
* ----------------------------------------------------------------------------
* sel s, no swap: a takes tap s, b tap s+1; with swap the two change places
alterparam sel = 0
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in0)=0.9 rise=3
meas tran ia_f when v(in0)=0.9 fall=3
meas tran ib_r when v(in1)=0.9 rise=3
meas tran ib_f when v(in1)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da00 = "$&da"
set db00 = "$&db"

alterparam sel = 0
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in1)=0.9 rise=3
meas tran ia_f when v(in1)=0.9 fall=3
meas tran ib_r when v(in0)=0.9 rise=3
meas tran ib_f when v(in0)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da01 = "$&da"
set db01 = "$&db"

alterparam sel = 1
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in1)=0.9 rise=3
meas tran ia_f when v(in1)=0.9 fall=3
meas tran ib_r when v(in2)=0.9 rise=3
meas tran ib_f when v(in2)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da10 = "$&da"
set db10 = "$&db"

alterparam sel = 1
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in2)=0.9 rise=3
meas tran ia_f when v(in2)=0.9 fall=3
meas tran ib_r when v(in1)=0.9 rise=3
meas tran ib_f when v(in1)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da11 = "$&da"
set db11 = "$&db"

alterparam sel = 2
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in2)=0.9 rise=3
meas tran ia_f when v(in2)=0.9 fall=3
meas tran ib_r when v(in3)=0.9 rise=3
meas tran ib_f when v(in3)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da20 = "$&da"
set db20 = "$&db"

alterparam sel = 2
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in3)=0.9 rise=3
meas tran ia_f when v(in3)=0.9 fall=3
meas tran ib_r when v(in2)=0.9 rise=3
meas tran ib_f when v(in2)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da21 = "$&da"
set db21 = "$&db"

alterparam sel = 3
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in3)=0.9 rise=3
meas tran ia_f when v(in3)=0.9 fall=3
meas tran ib_r when v(in4)=0.9 rise=3
meas tran ib_f when v(in4)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da30 = "$&da"
set db30 = "$&db"

alterparam sel = 3
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in4)=0.9 rise=3
meas tran ia_f when v(in4)=0.9 fall=3
meas tran ib_r when v(in3)=0.9 rise=3
meas tran ib_f when v(in3)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da31 = "$&da"
set db31 = "$&db"

alterparam sel = 4
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in4)=0.9 rise=3
meas tran ia_f when v(in4)=0.9 fall=3
meas tran ib_r when v(in5)=0.9 rise=3
meas tran ib_f when v(in5)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da40 = "$&da"
set db40 = "$&db"

alterparam sel = 4
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in5)=0.9 rise=3
meas tran ia_f when v(in5)=0.9 fall=3
meas tran ib_r when v(in4)=0.9 rise=3
meas tran ib_f when v(in4)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da41 = "$&da"
set db41 = "$&db"

alterparam sel = 5
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in5)=0.9 rise=3
meas tran ia_f when v(in5)=0.9 fall=3
meas tran ib_r when v(in6)=0.9 rise=3
meas tran ib_f when v(in6)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da50 = "$&da"
set db50 = "$&db"

alterparam sel = 5
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in6)=0.9 rise=3
meas tran ia_f when v(in6)=0.9 fall=3
meas tran ib_r when v(in5)=0.9 rise=3
meas tran ib_f when v(in5)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da51 = "$&da"
set db51 = "$&db"

alterparam sel = 6
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in6)=0.9 rise=3
meas tran ia_f when v(in6)=0.9 fall=3
meas tran ib_r when v(in7)=0.9 rise=3
meas tran ib_f when v(in7)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da60 = "$&da"
set db60 = "$&db"

alterparam sel = 6
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in7)=0.9 rise=3
meas tran ia_f when v(in7)=0.9 fall=3
meas tran ib_r when v(in6)=0.9 rise=3
meas tran ib_f when v(in6)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da61 = "$&da"
set db61 = "$&db"

alterparam sel = 7
alterparam swap = 0
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in7)=0.9 rise=3
meas tran ia_f when v(in7)=0.9 fall=3
meas tran ib_r when v(in0)=0.9 rise=3
meas tran ib_f when v(in0)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da70 = "$&da"
set db70 = "$&db"

alterparam sel = 7
alterparam swap = 1
reset
tran 1p 2.4n 0 1p
meas tran ia_r when v(in0)=0.9 rise=3
meas tran ia_f when v(in0)=0.9 fall=3
meas tran ib_r when v(in7)=0.9 rise=3
meas tran ib_f when v(in7)=0.9 fall=3
let wa_r = ia_r + 60e-12
meas tran ta_r when v(a)=0.9 cross=1 td=$&wa_r
let wa_f = ia_f + 60e-12
meas tran ta_f when v(a)=0.9 cross=1 td=$&wa_f
let wb_r = ib_r + 60e-12
meas tran tb_r when v(b)=0.9 cross=1 td=$&wb_r
let wb_f = ib_f + 60e-12
meas tran tb_f when v(b)=0.9 cross=1 td=$&wb_f
let da = (ta_r + ta_f - ia_r - ia_f) / 2
let db = (tb_r + tb_f - ib_r - ib_f) / 2
set da71 = "$&da"
set db71 = "$&db"
* ----------------------------------------------------------------------------
* Phase errors and pair spacing errors
* ----------------------------------------------------------------------------
let ef0 = ($da00 + $db01) / 2
let es0 = ($db70 + $da71) / 2
let ef1 = ($da10 + $db11) / 2
let es1 = ($db00 + $da01) / 2
let ef2 = ($da20 + $db21) / 2
let es2 = ($db10 + $da11) / 2
let ef3 = ($da30 + $db31) / 2
let es3 = ($db20 + $da21) / 2
let ef4 = ($da40 + $db41) / 2
let es4 = ($db30 + $da31) / 2
let ef5 = ($da50 + $db51) / 2
let es5 = ($db40 + $da41) / 2
let ef6 = ($da60 + $db61) / 2
let es6 = ($db50 + $da51) / 2
let ef7 = ($da70 + $db71) / 2
let es7 = ($db60 + $da61) / 2
let pe0 = es1 - ef0
let pe1 = es2 - ef1
let pe2 = es3 - ef2
let pe3 = es4 - ef3
let pe4 = es5 - ef4
let pe5 = es6 - ef5
let pe6 = es7 - ef6
let pe7 = es0 - ef7
let pmean = (pe0 + pe1 + pe2 + pe3 + pe4 + pe5 + pe6 + pe7) / 8
let deg = 360 * 2.4e9
let mux_pair_error_deg = (pe0 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe1 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe2 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe3 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe4 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe5 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe6 - pmean) * deg
print mux_pair_error_deg
let mux_pair_error_deg = (pe7 - pmean) * deg
print mux_pair_error_deg
let mux_path_delay_ps = ef0 * 1e12
print mux_path_delay_ps
.endc
.end
