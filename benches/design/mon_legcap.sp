* mon_legcap : input capacitance of a monitor leg on its tap
* ============================================================================
* mon_legcap.sp : charge a tap edge draws into its leg, enabled and disabled
* ============================================================================
* in0 is driven by an ideal 40 ps edge with no other load; the charge taken
* from its source over a rising and a falling edge, over vdd, is the leg's
* input capacitance with its Miller share. The other taps run 45 degrees apart
* and pair 0 is selected.
.include cells/mon_mux.spice
.include cells/mon_xor.spice

.param per  = {1/2.4e9}
.param edge = 40p
.param on   = 1

vdd    vdd   0     {vdd}
vss    vss   0     0
iib    vdd   ib    50u
ven    en    0     {on*vdd}
vsel0  sel0  0     0
vsel1  sel1  0     0
vsel2  sel2  0     0
vfar   far   0     0
vswap  swp   0     0
vwin   vw    0     {vdd}
rwin   vw    vlo   30k
vt0    in0   0     pulse(0 {vdd} {0.2n+0*per/8} {edge} {edge} {per/2-edge} {per})
vt1    in1   0     pulse(0 {vdd} {0.2n+1*per/8} {edge} {edge} {per/2-edge} {per})
vt2    in2   0     pulse(0 {vdd} {0.2n+2*per/8} {edge} {edge} {per/2-edge} {per})
vt3    in3   0     pulse(0 {vdd} {0.2n+3*per/8} {edge} {edge} {per/2-edge} {per})
vt4    in4   0     pulse(0 {vdd} {0.2n+4*per/8} {edge} {edge} {per/2-edge} {per})
vt5    in5   0     pulse(0 {vdd} {0.2n+5*per/8} {edge} {edge} {per/2-edge} {per})
vt6    in6   0     pulse(0 {vdd} {0.2n+6*per/8} {edge} {edge} {per/2-edge} {per})
vt7    in7   0     pulse(0 {vdd} {0.2n+7*per/8} {edge} {edge} {per/2-edge} {per})
xmux   in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swp a b en vdd vss mon_mux
xxor   a b avgp avgn vlo ib en vdd vss mon_xor
cwa    a     vss   4f
cwb    b     vss   4f

.options method=trap
.control
set num_threads=1
foreach e 1 0
  alterparam on = $e
  reset
  tran 0.5p 1.5n 0 0.5p
  * third rising edge starts at 1.0333 ns, falling at 1.2417 ns
  meas tran qr integ i(vt0) from=1.02n to=1.23n
  meas tran qf integ i(vt0) from=1.23n to=1.44n
  let vs = mean(v(vdd))
  let cr = abs(qr) / vs * 1e15
  let cf = abs(qf) / vs * 1e15
  if $e = 1
    echo "leg_cin_on_rise_ff = $&cr"
    echo "leg_cin_on_fall_ff = $&cf"
  else
    echo "leg_cin_off_rise_ff = $&cr"
    echo "leg_cin_off_fall_ff = $&cf"
  end
end
.endc
.end
