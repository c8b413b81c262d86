* buf_off : cml2cmos with en low
* ============================================================================
* buf_off.sp : cml2cmos held off by en
* ============================================================================

.param f0 = 2.4e9
.param amp = 0.45

* supplies
vdd    vdd   0     {vdd}
vbias  vb    0     {vdd}
iib    vb    ib    50u
ven    en    0     0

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
tran 0.5p 6n 0 8.3p
meas tran out_min min v(out) from=2n to=6n
meas tran out_max max v(out) from=2n to=6n
meas tran tap_min min v(tap) from=2n to=6n
meas tran idd avg i(vdd) from=2n to=6n
let idd_ua = -1e6*idd
print out_min out_max tap_min idd_ua
.endc
.end
