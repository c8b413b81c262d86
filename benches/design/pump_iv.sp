* pump_iv : charge pump up and down current against output voltage
* ============================================================================
* pump_iv.sp : up and down current from the bias, mismatch and power
* ============================================================================

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
xbias  vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias
rb0    ib0    0      7k
rb1    ib1    0      7k
rb2    ib2    0      7k
rb3    ib3    0      7k
rbuf   ibuf   0      1.7k
rmon   imon   0      7k

* pump switches held by static levels
vup    up     0      0
vupb   upb    0      {vdd}
vdn    dn     0      0
vdnb   dnb    0      {vdd}
vout   out    0      0.85
xdut   up upb dn dnb out icp en vdd 0 cp

.control
set num_threads=1

* idle, both currents in the dump node
op
let idle_ua = -1e6*(i(vdd))
let dump_err_mv = 1e3*(v(xdut.dump)-v(out))
print idle_ua dump_err_mv

* up alone
alter vup dc={vdd}
alter vupb dc=0
dc vout 0.45 1.25 0.01
let iup = 1e6*i(vout)
alter vup dc=0
alter vupb dc={vdd}

* down alone
alter vdn dc={vdd}
alter vdnb dc=0
dc vout 0.45 1.25 0.01
let idn = -1e6*i(vout)
let mis = 100*(dc1.iup - idn)/(0.5*(dc1.iup + idn))
let amis = abs(mis)
meas dc iup_low_ua find dc1.iup at=0.45
meas dc iup_mid_ua find dc1.iup at=0.85
meas dc iup_high_ua find dc1.iup at=1.25
meas dc idn_low_ua find idn at=0.45
meas dc idn_mid_ua find idn at=0.85
meas dc idn_high_ua find idn at=1.25
meas dc mismatch_max_pct max amis
meas dc mis_low_pct find mis at=0.45
meas dc mis_mid_pct find mis at=0.85
meas dc mis_high_pct find mis at=1.25

* enable low with both switches on out
alter ven dc=0
alter vup dc={vdd}
alter vupb dc=0
op
let off_na = 1e9*i(vout)
print off_na
.endc
.end
