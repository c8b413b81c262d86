* buf_tran : cml2cmos at 2.4 GHz from a tank-like source
* ============================================================================
* buf_tran.sp : cml2cmos duty, delay and current at 2.4 GHz
* ============================================================================

.param f0 = 2.4e9
.param amp = 0.45

* supplies
vdd    vdd   0     {vdd}
vbias  vb    0     {vdd}
iib    vb    ib    50u
ven    en    0     {vdd}

* tank source, 300 ohm and 4 fF a side
vsp    sp    0     sin({vdd} {amp} {f0})
vsn    sn    0     sin({vdd} {-amp} {f0})
rsp    sp    inp   300
rsn    sn    inn   300
cinp   inp   0     4f
cinn   inn   0     4f

* device under test and loads
xdut   inp   inn   out   tap   ib    en    vdd   0     cml2cmos
cout   out   0     50f
ctap   tap   0     12f

.options method=trap
.control
set num_threads=1
tran 0.5p 11.9n 0 2.08p
let per = 1/2.4e9
let vd = v(inp) - v(inn)
meas tran tin1 when vd=0 rise=20
meas tran tin2 when vd=0 fall=20
meas tran tr1 when v(out)=0.9 rise=20
meas tran tf1 when v(out)=0.9 fall=20
meas tran tf2 when v(out)=0.9 fall=21
meas tran ttr when v(tap)=0.9 rise=20
meas tran ttf when v(tap)=0.9 fall=20
meas tran idd avg i(vdd) from=4.1667n to=8.3333n
let thigh = tf1 - tr1
if thigh < 0
  let thigh = tf2 - tr1
end
let duty_pct = 100*thigh/per
let dr = tr1 - tin1
let df = tf1 - tin2
* delays modulo the period
while dr < 0
  let dr = dr + per
end
while df < 0
  let df = df + per
end
let dly_rise_ps = 1e12*dr
let dly_fall_ps = 1e12*df
let tap_rise_ps = 1e12*(ttr - tr1)
let tap_fall_ps = 1e12*(ttf - tf1)
let idd_ma = -1e3*idd
print duty_pct dly_rise_ps dly_fall_ps tap_rise_ps tap_fall_ps idd_ma
.endc
.end
