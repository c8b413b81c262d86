* mon_dac : ladder transfer at every code against the XOR swing
* ============================================================================
* mon_dac.sp : DAC transfer, INL, DNL, window and settling
* ============================================================================
* The XOR sets the window current, and its static outputs give the swing that
* the window must follow: one LSB is a 256th of it.
.include cells/mon_xor.spice
.include cells/mon_dac.spice


vdd    vdd   0     {vdd}
iib    vdd   ib    50u
ven    en    0     {vdd}
va     a     0     0
vb     b     0     {vdd}
xxor   a b avgp avgn vlo ib en vdd 0 mon_xor

* the code as a voltage, bits decoded from it
vcode  code0 0     0
vstep  code  code0 pwl(0 0 1n 0 1.04n 0)
bd0    d0    0     v = {vdd}*(floor(v(code)/1) - 2*floor(v(code)/2))
bd1    d1    0     v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bd2    d2    0     v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bd3    d3    0     v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bd4    d4    0     v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
bd5    d5    0     v = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
bd6    d6    0     v = {vdd}*(floor(v(code)/64) - 2*floor(v(code)/128))
bd7    d7    0     v = {vdd}*(floor(v(code)/128) - 2*floor(v(code)/256))
xdut   d0 d1 d2 d3 d4 d5 d6 d7 vdd vlo outp outn vdd 0 mon_dac
* comparator inputs and wiring
cp     outp  0     10f
cn     outn  0     10f

.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static transfer
* ----------------------------------------------------------------------------
op
let swing = v(xxor.op) - v(xxor.on)
set swing = "$&swing"
dc vcode 0.5 255.5 1
let level = v(outp) - v(outn)
let steps = level[1,255] - level[0,254]
let step = (level[255] - level[0]) / 255
let lsb_ideal = $swing / 256
let codes = vector(256)
let dac_dnl_lsb = vecmax(abs(steps / step - 1))
let dac_inl_lsb = vecmax(abs((level - level[0]) / step - codes))
let dac_lsb_mv = step * 1000
let dac_gain_vs_swing = step / lsb_ideal
let dac_zero_lsb = level[0] / lsb_ideal
let xor_swing_mv = $swing * 1000
print dac_dnl_lsb dac_inl_lsb dac_lsb_mv dac_gain_vs_swing dac_zero_lsb xor_swing_mv
set step = "$&step"

* ----------------------------------------------------------------------------
* Settling, mid-scale step 127 to 128 at 1 ns
* ----------------------------------------------------------------------------
alter vcode dc = 127.5
alter vstep pwl = [ 0 0 1n 0 1.04n 1 ]
tran 5p 12n 0 5p
let vdiff = v(outp) - v(outn)
meas tran final find vdiff at=12n
let upper = final + 0.1 * $step
let lower = final - 0.1 * $step
meas tran t_hi when vdiff=upper fall=last
meas tran t_lo when vdiff=lower rise=last
let dac_settle_ns = (max(t_hi, t_lo) - 1n) * 1e9
print dac_settle_ns
.endc
.end
