* pump_iv : charge pump up and down current against output voltage
* ============================================================================
* pump_iv.sp : up and down current, mismatch and power
* ============================================================================

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
iib    vdd    ib     50u
vup    up     0      0
vupb   upb    0      {vdd}
vdn    dn     0      0
vdnb   dnb    0      {vdd}
vout   out    0      0.85
xdut   up upb dn dnb out ib en vdd 0 cp

.control
set num_threads=1

* idle, both currents in the dump node
op
let idle_ua = -1e6*i(vdd)
let idle_mw = -1e3*i(vdd)*v(vdd)
let dump_err_mv = 1e3*(v(xdut.dump)-v(out))
print idle_ua idle_mw dump_err_mv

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
meas dc iup_mid_ua find dc1.iup at=0.85
meas dc idn_mid_ua find idn at=0.85
meas dc mismatch_max_pct max amis
meas dc iup_min_ua min dc1.iup
meas dc idn_min_ua min idn
meas dc mis_low_pct find mis at=0.45
meas dc mis_mid_pct find mis at=0.85
meas dc mis_high_pct find mis at=1.25

* enable low with both switches on out
alter ven dc=0
alter vup dc={vdd}
alter vupb dc=0
op
let off_na = 1e9*i(vout)
let off_supply_ua = -1e6*i(vdd) - 50
print off_na off_supply_ua
.endc
.end
