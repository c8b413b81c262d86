* div_states : div3_tspc from each of its four states
* ============================================================================
* div_states.sp : div3_tspc recovery from every start state
* ============================================================================
* Q1 is the inverse of z1 and Q2 is z2. Copy k starts in state (Q1, Q2) = k, and (1, 1) is
* the state outside the count.

.param fck = 300e6

* supplies and clock, 30 ps edges through 200 ohm
vdd    vdd   0     {vdd}
vck    ck    0     pulse(0 {vdd} 0 30p 30p {0.5/fck-30p} {1/fck})
rck0   ck    c0    200
rck1   ck    c1    200
rck2   ck    c2    200
rck3   ck    c3    200

* four copies, each loaded like the PFD clock pin
xd0    c0    q0    vdd   0     div3_tspc
xd1    c1    q1    vdd   0     div3_tspc
xd2    c2    q2    vdd   0     div3_tspc
xd3    c3    q3    vdd   0     div3_tspc
cq0    q0    0     5f
cq1    q1    0     5f
cq2    q2    0     5f
cq3    q3    0     5f
.ic v(xd0.z1)={vdd} v(xd0.z2)=0
.ic v(xd1.z1)={vdd} v(xd1.z2)={vdd}
.ic v(xd2.z1)=0 v(xd2.z2)=0
.ic v(xd3.z1)=0 v(xd3.z2)={vdd}

.options method=trap
.control
set num_threads=1
tran 10p 40n 0 20p
let period = 3/300e6
foreach k 0 1 2 3
  meas tran ta when v(q$k)=0.9 rise=2
  meas tran tb when v(q$k)=0.9 rise=3
  let ratio_$k = (tb - ta)/period
end
meas tran t11 when v(q3)=0.9 rise=1
let first_rise_11_ns = 1e9*t11
print ratio_0 ratio_1 ratio_2 ratio_3 first_rise_11_ns
.endc
.end
