* ============================================================================
* ring_gm.sp : pair device gm and gds at the tail current
* ============================================================================

xa d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xb d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
vd1 d1 0 0.8
vd2 d2 0 0.8
vg1 g1 0 0.5
vg2 g2 0 0.5
vdd vdd 0 {vdd}
.control
set num_threads=1
dc vg1 0.3 1.2 0.002
let id1 = -i(vd1)
let gm1 = deriv(id1)
meas dc vg15 find v(g1) when id1=1.25e-3
meas dc gm15 find gm1 when id1=1.25e-3
set v15 = "$&vg15"
dc vg2 0.3 1.2 0.002
let id2 = -i(vd2)
let gm2 = deriv(id2)
meas dc vg25 find v(g2) when id2=1.25e-3
meas dc gm25 find gm2 when id2=1.25e-3
set v25 = "$&vg25"
alter vg1 dc = $v15
alter vg2 dc = $v25
dc vd1 0.6 1.0 0.01 
let g1 = deriv(-i(vd1))
meas dc gds15 find g1 at=0.8
dc vd2 0.6 1.0 0.01
let g2 = deriv(-i(vd2))
meas dc gds25 find g2 at=0.8
.endc
.end
