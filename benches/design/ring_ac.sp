* ============================================================================
* ring_ac.sp : element gain, tank centre and common-mode impedance
* ============================================================================

* ============================================================================
* Element under test, loaded by the next element and two buffer pairs
* ============================================================================

xdut inp inn op on vctrl b0 b1 b2 b3 ib0 vdd vdd 0 ring_element
xl0  op on vdd coil_pi
xnxt op on np nn vctrl b0 b1 b2 b3 ib1 vdd vdd 0 ring_element
xl1  np nn vdd coil_pi

xbi0 vdd op s0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj0 vdd on s0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi4 vdd on s4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbj4 vdd op s4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
it0 s0 0 0.8m
it4 s4 0 0.8m

* ring wiring, as in osc_ring
cwp op 0 20f
cwn on 0 20f
cx  op on 1f

* ============================================================================
* Drive and bias
* ============================================================================

vdd  vdd 0 {vdd}
icmp 0 op dc 0 ac 0
icmn 0 on dc 0 ac 0
vip  inp 0 dc {vdd} ac 0.5
vin  inn 0 dc {vdd} ac 0.5 180
iib0 vdd ib0 100u
iib1 vdd ib1 100u
vctl vctrl 0 0.85
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

.control
set num_threads=1
ac lin 2001 1.6e9 3.2e9
let h = v(op)-v(on)
let ph = 180/pi*cph(h)
let mag = abs(h)
meas ac f0 when ph=0
meas ac fwd when ph=-45
meas ac rev when ph=45
meas ac h0 find mag when ph=0
meas ac hfwd find mag when ph=-45
meas ac hrev find mag when ph=45
let start = hfwd*0.7071
echo "gm_z_cos45 = $&start"

* common-mode impedance of the loaded tank
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac lin 2001 1.5e9 6e9
let zcm = abs(v(op)+v(on))/2
meas ac zcm_max max zcm
let zth = zcm_max*0.999
meas ac fcm1 when zcm=zth rise=1
meas ac fcm2 when zcm=zth fall=1
let fcm = (fcm1+fcm2)/2e9
echo "fcm_ghz = $&fcm"
meas ac zcm_2f find zcm at=4.8e9
.endc
.end
