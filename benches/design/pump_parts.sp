* pump_parts : loop filter values and pump output capacitance at the corner
* ============================================================================
* pump_parts.sp : R1, C1, C2, R3, C3 of lf and the pump's capacitance on cpo
* ============================================================================

vdd    vdd    0      {vdd}
ven    en     0      {vdd}

* ----------------------------------------------------------------------------
* Filter with the hold switches open, driven from either end
* ----------------------------------------------------------------------------
vcpo   cpo    0      dc 1 ac 1
vvctrl vctrl  0      dc 0 ac 0
vmid   vmid   0      0.85
vhold  hold   0      0
vholdb holdb  0      {vdd}
xlf    cpo vctrl hold holdb vmid 0 lf

* ----------------------------------------------------------------------------
* Idle pump on its bias, output held at mid-range
* ----------------------------------------------------------------------------
xbias  vdd 0 en ib0 ib1 ib2 ib3 ibuf icp imon bias
rb0    ib0    0      7k
rb1    ib1    0      7k
rb2    ib2    0      7k
rb3    ib3    0      7k
rbuf   ibuf   0      1.7k
rmon   imon   0      7k
vup    up     0      0
vupb   upb    0      {vdd}
vdn    dn     0      0
vdnb   dnb    0      {vdd}
vout   out    0      dc 0.85 ac 1
xcp    up upb dn dnb out icp en vdd 0 cp

.control
set num_threads=1

* R3 carries the only DC path from cpo to vctrl
op
let r3 = 1/abs(i(vvctrl))
set r3_keep = "$&r3"

* C1 + C2 far below the zero, R1 and C2 well above it
ac lin 1 1e3 1e3
let c_total = imag(-i(vcpo))/(2*pi*1e3)
set c_total_keep = "$&c_total"
ac lin 1 20e6 20e6
let c_total = $c_total_keep
let w = 2*pi*20e6
* R3 to the grounded vctrl is in parallel
let y_real = real(-i(vcpo)) - 1/$r3_keep
let y_imag = imag(-i(vcpo))
let r1 = 1/y_real
let c2 = 0
let pass = 0
while pass < 3
  let c1 = c_total - c2
  let x1 = 1/(w*c1)
  let c2 = (y_imag - x1/(r1*r1 + x1*x1))/w
  let pass = pass + 1
end
let c1 = c_total - c2

* pump output capacitance, mostly switch junctions and follower gates
let c_cpo = imag(i(vout))/w
let c_cpo = abs(c_cpo)

let r1_ohm = r1
let c1_pf = 1e12*c1
let c2_pf = 1e12*c2
let c_cpo_pf = 1e12*c_cpo
print r1_ohm c1_pf c2_pf c_cpo_pf

* C3 with the varactor side driven
alter vcpo acmag=0
alter vvctrl acmag=1
ac lin 1 1e6 1e6
let r3_ohm = $r3_keep
let c3_pf = 1e12*imag(-i(vvctrl))/(2*pi*1e6)
print r3_ohm c3_pf
.endc
.end
