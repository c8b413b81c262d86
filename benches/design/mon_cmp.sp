* mon_cmp : comparator offset, decision time and kickback
* ============================================================================
* mon_cmp.sp : offset, decision time and kickback of the monitor comparator
* ============================================================================
* The DAC and the XOR's window current give the reference as in the monitor.
* The input difference follows the reference plus vramp, so the offset is the
* vramp at which q first goes high.
.include cells/mon_xor.spice
.include cells/mon_dac.spice
.include cells/mon_cmp.spice

.param code = 80
.param vcm  = 1.55

vdd    vdd   0     {vdd}
vss    vss   0     0
iib    vdd   ib    50u
ven    en    0     {vdd}
va     a     0     0
vb     b     0     0
xxor   a b avgp avgn vlo ib en vdd vss mon_xor
bd0    d0    0     v = {vdd}*(floor({code}/1) - 2*floor({code}/2))
bd1    d1    0     v = {vdd}*(floor({code}/2) - 2*floor({code}/4))
bd2    d2    0     v = {vdd}*(floor({code}/4) - 2*floor({code}/8))
bd3    d3    0     v = {vdd}*(floor({code}/8) - 2*floor({code}/16))
bd4    d4    0     v = {vdd}*(floor({code}/16) - 2*floor({code}/32))
bd5    d5    0     v = {vdd}*(floor({code}/32) - 2*floor({code}/64))
bd6    d6    0     v = {vdd}*(floor({code}/64) - 2*floor({code}/128))
bd7    d7    0     v = {vdd}*(floor({code}/128) - 2*floor({code}/256))
xdac   d0 d1 d2 d3 d4 d5 d6 d7 vdd vlo outp outn vdd vss mon_dac

* input difference around the reference
vramp  ramp  0     pwl(0 -4m 320n 4m)
binp   inp   0     v = {vcm} + (v(outp) - v(outn) + v(ramp)) / 2
binn   inn   0     v = {vcm} - (v(outp) - v(outn) + v(ramp)) / 2
vclk   clk   0     pulse(0 {vdd} 2n 50p 50p 2n 4n)
xdut   inp inn outp outn clk q en vdd vss mon_cmp
cq     q     vss   5f

.options method=trap
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Offset at a near-read and a far-read code
* ----------------------------------------------------------------------------
foreach c 50 180
  alterparam code = $c
  reset
  tran 10p 322n 0 20p
  meas tran t_flip when v(q)=0.9 rise=1
  meas tran cmp_offset_mv find v(ramp) at=t_flip
  let cmp_offset_mv = cmp_offset_mv * 1000
  print cmp_offset_mv
end

* ----------------------------------------------------------------------------
* Decision time at half an LSB of overdrive, decisions alternating
* ----------------------------------------------------------------------------
alterparam code = 80
reset
alter @vramp[pwl] = [ 0 1m 3.9n 1m 4n -1m 7.9n -1m 8n 1m 12n 1m ]
tran 2p 12n 0 2p
meas tran t_clk1 when v(clk)=0.9 rise=2
meas tran t_q1 when v(q)=0.9 fall=1 td=6n
meas tran t_clk2 when v(clk)=0.9 rise=3
meas tran t_q2 when v(q)=0.9 rise=1 td=10n
let cmp_decision_ps = (t_q1 - t_clk1) * 1e12
print cmp_decision_ps
let cmp_decision_ps = (t_q2 - t_clk2) * 1e12
print cmp_decision_ps
.endc
.end
