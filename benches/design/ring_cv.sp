* ============================================================================
* ring_cv.sp : nfet_01v8 varactor C-V against source and drain
* ============================================================================

xv sd g sd 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vg g 0 pwl 0 0.2 3u 3.2
vs sd 0 dc 0.85
vdd vdd 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vc = 0.2
let n = 0
while n < 29
  alter vs dc = vc
  tran 2n 3u
  * C per um of width, from i = C dV/dt at 1 V/us
  let cgg = -i(vg)/1e6/10
  wrdata ring_cv_{$&n}.txt v(g) cgg
  let vc = vc + 0.05
  let n = n + 1
end
echo "runs = $&n"
.endc
.end
