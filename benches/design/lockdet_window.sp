* lockdet_window : lock detector window from a slowly sliding divider
* ============================================================================
* lockdet_window.sp : window edges of inwin, the divider 20 ps later each cycle
* ============================================================================
* A 5 ns period keeps the run short. The window depends on the delays and the
* flip-flops alone, as long as both clocks stay high longer than it.

.param tref  = 5n
.param slide = 20p
.param start = -0.7n

vdd    vdd    0      {vdd}

* ----------------------------------------------------------------------------
* Reference and divider, 40 ps edges through 200 ohm
* ----------------------------------------------------------------------------
vref   refs   0      pulse(0 {vdd} 3n 40p 40p {tref/2-40p} {tref})
vdiv   divs   0      pulse(0 {vdd} {3n+start} 40p 40p {(tref+slide)/2-40p} {tref+slide})
rref   refs   ref    200
rdiv   divs   div    200
cref   ref    0      5f
cdiv   div    0      5f

xdut   ref div inwin vdd 0 lock_det
* logic input on inwin
cin    inwin  0      5f

.control
set num_threads=1
tran 20p 360n 0 20p
meas tran t_in when v(inwin)=0.9 rise=last
meas tran t_out when v(inwin)=0.9 fall=last
* the divider edge of cycle k sits start + k slide after the reference edge
let cycle_in = floor((t_in - 3n)/5n)
let cycle_out = floor((t_out - 3n)/5n)
let window_lead_ps = -1e12*(-0.7n + cycle_in*20p - 10p)
let window_lag_ps = 1e12*(-0.7n + cycle_out*20p - 10p)
print window_lead_ps window_lag_ps
.endc
.end
