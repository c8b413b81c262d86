* buf_match : eight cml2cmos on one bias line, delay spread
* ============================================================================
* buf_match.sp : delay of eight buffers that share the tail bias
* ============================================================================
* The eight tail diodes sit in parallel on one bias line as in the oscillator,
* so a buffer's own tail current varies with its output device alone.

.param f0 = 2.4e9
.param amp = 0.45
.csparam vddp = {vdd}

* supplies
vdd    vdd   0     {vdd}
vbias  vb    0     {vdd}
iib    vb    ib    400u
ven    en    0     {vdd}

* tank source, 300 ohm and 4 fF a side for every buffer
vsp    sp    0     sin({vdd} {amp} {f0})
vsn    sn    0     sin({vdd} {-amp} {f0})

rsp0   sp    inp0  300
rsn0   sn    inn0  300
cinp0  inp0  0     4f
cinn0  inn0  0     4f
rsp1   sp    inp1  300
rsn1   sn    inn1  300
cinp1  inp1  0     4f
cinn1  inn1  0     4f
rsp2   sp    inp2  300
rsn2   sn    inn2  300
cinp2  inp2  0     4f
cinn2  inn2  0     4f
rsp3   sp    inp3  300
rsn3   sn    inn3  300
cinp3  inp3  0     4f
cinn3  inn3  0     4f
rsp4   sp    inp4  300
rsn4   sn    inn4  300
cinp4  inp4  0     4f
cinn4  inn4  0     4f
rsp5   sp    inp5  300
rsn5   sn    inn5  300
cinp5  inp5  0     4f
cinn5  inn5  0     4f
rsp6   sp    inp6  300
rsn6   sn    inn6  300
cinp6  inp6  0     4f
cinn6  inn6  0     4f
rsp7   sp    inp7  300
rsn7   sn    inn7  300
cinp7  inp7  0     4f
cinn7  inn7  0     4f

* buffers with the output and tap loads of the oscillator
xdut0  inp0  inn0  out0  tap0  ib    en    vdd   0     cml2cmos
cout0  out0  0     50f
xload0 tap0  vdd   0     div_load
xdut1  inp1  inn1  out1  tap1  ib    en    vdd   0     cml2cmos
cout1  out1  0     50f
xload1 tap1  vdd   0     div_load
xdut2  inp2  inn2  out2  tap2  ib    en    vdd   0     cml2cmos
cout2  out2  0     50f
xload2 tap2  vdd   0     div_load
xdut3  inp3  inn3  out3  tap3  ib    en    vdd   0     cml2cmos
cout3  out3  0     50f
xload3 tap3  vdd   0     div_load
xdut4  inp4  inn4  out4  tap4  ib    en    vdd   0     cml2cmos
cout4  out4  0     50f
xload4 tap4  vdd   0     div_load
xdut5  inp5  inn5  out5  tap5  ib    en    vdd   0     cml2cmos
cout5  out5  0     50f
xload5 tap5  vdd   0     div_load
xdut6  inp6  inn6  out6  tap6  ib    en    vdd   0     cml2cmos
cout6  out6  0     50f
xload6 tap6  vdd   0     div_load
xdut7  inp7  inn7  out7  tap7  ib    en    vdd   0     cml2cmos
cout7  out7  0     50f
xload7 tap7  vdd   0     div_load

.options method=trap
.control
set num_threads=1
tran 0.5p 11.9n 0 2.08p
let per = 1/2.4e9
let half = vddp/2
let vd = v(inp0) - v(inn0)
meas tran tin1 when vd=0 rise=20
meas tran tin2 when vd=0 fall=20
meas tran idd avg i(vdd) from=4.1667n to=8.3333n
let idd_ma = -1e3*idd/8
print idd_ma
meas tran tr0 when v(out0)=$&half rise=20
meas tran tf0 when v(out0)=$&half fall=20
let dr = tr0 - tin1
let df = tf0 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly0_ps = 1e12*(dr + df)/2
let duty0_pct = 100*(0.5 + (df - dr)/per)
print dly0_ps duty0_pct
meas tran tr1 when v(out1)=$&half rise=20
meas tran tf1 when v(out1)=$&half fall=20
let dr = tr1 - tin1
let df = tf1 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly1_ps = 1e12*(dr + df)/2
let duty1_pct = 100*(0.5 + (df - dr)/per)
print dly1_ps duty1_pct
meas tran tr2 when v(out2)=$&half rise=20
meas tran tf2 when v(out2)=$&half fall=20
let dr = tr2 - tin1
let df = tf2 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly2_ps = 1e12*(dr + df)/2
let duty2_pct = 100*(0.5 + (df - dr)/per)
print dly2_ps duty2_pct
meas tran tr3 when v(out3)=$&half rise=20
meas tran tf3 when v(out3)=$&half fall=20
let dr = tr3 - tin1
let df = tf3 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly3_ps = 1e12*(dr + df)/2
let duty3_pct = 100*(0.5 + (df - dr)/per)
print dly3_ps duty3_pct
meas tran tr4 when v(out4)=$&half rise=20
meas tran tf4 when v(out4)=$&half fall=20
let dr = tr4 - tin1
let df = tf4 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly4_ps = 1e12*(dr + df)/2
let duty4_pct = 100*(0.5 + (df - dr)/per)
print dly4_ps duty4_pct
meas tran tr5 when v(out5)=$&half rise=20
meas tran tf5 when v(out5)=$&half fall=20
let dr = tr5 - tin1
let df = tf5 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly5_ps = 1e12*(dr + df)/2
let duty5_pct = 100*(0.5 + (df - dr)/per)
print dly5_ps duty5_pct
meas tran tr6 when v(out6)=$&half rise=20
meas tran tf6 when v(out6)=$&half fall=20
let dr = tr6 - tin1
let df = tf6 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly6_ps = 1e12*(dr + df)/2
let duty6_pct = 100*(0.5 + (df - dr)/per)
print dly6_ps duty6_pct
meas tran tr7 when v(out7)=$&half rise=20
meas tran tf7 when v(out7)=$&half fall=20
let dr = tr7 - tin1
let df = tf7 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
while dr > per
  let dr = dr - per
end
while df > per
  let df = df - per
end
let dly7_ps = 1e12*(dr + df)/2
let duty7_pct = 100*(0.5 + (df - dr)/per)
print dly7_ps duty7_pct
.endc
.end
