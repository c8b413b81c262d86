* pump_pfd : pfd driving the pump at zero phase error
* ============================================================================
* pump_pfd.sp : reset pulse, on-time, edge skew and charge a cycle
* ============================================================================

.param tref = 10n
.param skew = 0

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
iib    vdd    ib     100u

* ----------------------------------------------------------------------------
* Reference and divider clocks, 40 ps edges through 200 ohm
* ----------------------------------------------------------------------------
vref   refs   0      pulse(0 {vdd} 2n 40p 40p {tref/2-40p} {tref})
vdiv   divs   0      pulse(0 {vdd} {2n+skew} 40p 40p {tref/2-40p} {tref})
rref   refs   ref    200
rdiv   divs   div    200
cref   ref    0      5f
cdiv   div    0      5f

xpfd   ref div en up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb out ib en vdd 0 cp
vout   out    0      {vout}

.param vout = 0.85

.control
set num_threads=1
tran 1p 42n 0 2p

* reset pulse and on-time in the last cycle
meas tran t_rst_fall when v(xpfd.rstb)=0.9 fall=1 from=32n
meas tran t_rst_rise when v(xpfd.rstb)=0.9 rise=1 from=32n
meas tran t_up_rise when v(up)=0.9 rise=1 from=32n
meas tran t_up_fall when v(up)=0.9 fall=1 from=32n
meas tran t_dn_rise when v(dn)=0.9 rise=1 from=32n
meas tran t_dn_fall when v(dn)=0.9 fall=1 from=32n
meas tran t_upb_fall when v(upb)=0.9 fall=1 from=32n
meas tran t_upb_rise when v(upb)=0.9 rise=1 from=32n
meas tran t_dnb_fall when v(dnb)=0.9 fall=1 from=32n
meas tran t_dnb_rise when v(dnb)=0.9 rise=1 from=32n
let reset_ps = 1e12*(t_rst_rise - t_rst_fall)
let up_on_ps = 1e12*(t_up_fall - t_up_rise)
let dn_on_ps = 1e12*(t_dn_fall - t_dn_rise)
let up_skew_rise_ps = 1e12*(t_upb_fall - t_up_rise)
let up_skew_fall_ps = 1e12*(t_upb_rise - t_up_fall)
let dn_skew_rise_ps = 1e12*(t_dnb_fall - t_dn_rise)
let dn_skew_fall_ps = 1e12*(t_dnb_rise - t_dn_fall)
print reset_ps up_on_ps dn_on_ps up_skew_rise_ps up_skew_fall_ps dn_skew_rise_ps dn_skew_fall_ps

* charge into out over one reference cycle
let iout = -i(vout)
meas tran q_cycle integ iout from=31n to=41n
let charge_fc = 1e15*q_cycle
let offset_ps = 1e12*q_cycle/2m
let avg_supply_ua = 0
meas tran i_supply avg i(vdd) from=31n to=41n
let power_mw = -1e3*i_supply*v(vdd)[0]
print charge_fc offset_ps power_mw
.endc
.end
