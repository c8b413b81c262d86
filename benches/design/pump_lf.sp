* pump_lf : loop filter hold switch settling and leakage
* ============================================================================
* pump_lf.sp : hold settling from the range ends, leakage when open
* ============================================================================

.param vstart = 0.45
.param thold = 100n

vdd    vdd    0      {vdd}
vmids  vmids  0      0.85
rmid   vmids  vmid   500
vhold  holds  0      pwl(0 0 {thold} 0 {thold+50p} {vdd})
vholdb holdbs 0      pwl(0 {vdd} {thold} {vdd} {thold+50p} 0)
rhold  holds  hold   100
rholdb holdbs holdb  100
xlf    cpo vctrl hold holdb vmid 0 lf
* varactor load of the oscillator
cvar   vctrl  0      1.5p

* pump switches left open, about 20 fF
ccp    cpo    0      20f

.ic v(cpo)={vstart} v(vctrl)={vstart} v(xlf.zero)={vstart}

.control
set num_threads=1

* hold closes at 100 ns, from the low end
tran 1n 1.1u
let err = abs(v(vctrl)-0.85)*1e3
meas tran settle_low_mv find err at=1.1u
meas tran t_low when err=5 fall=1
let settle_low_ns = (t_low - 100n)*1e9
print settle_low_ns

* from the high end
alterparam vstart = 1.25
reset
tran 1n 1.1u
let err = abs(v(vctrl)-0.85)*1e3
meas tran settle_high_mv find err at=1.1u
meas tran t_high when err=5 fall=1
let settle_high_ns = (t_high - 100n)*1e9
print settle_high_ns

* cold end
option temp=-40
tran 1n 1.1u
let err = abs(v(vctrl)-0.85)*1e3
meas tran settle_cold_mv find err at=1.1u

* leakage with the hold open, 0.4 V across the switch
alterparam thold = 10u
reset
option temp=125
tran 2n 2u
meas tran v_a find v(vctrl) at=1u
meas tran v_b find v(vctrl) at=2u
let leak_hot_mv_per_us = 1e3*(v_b - v_a)
print leak_hot_mv_per_us
.endc
.end
