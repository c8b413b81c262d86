* bias_start : bias start-up from a supply ramp and enable toggling
* ============================================================================
* bias_start.sp : start-up from zero, enable off and on
* ============================================================================

vdd    vdd    0      pwl(0 0 2u {vdd})
ven    ens    0      pwl(0 0 2u {vdd} 6u {vdd} 6.1u 0 10u 0 10.1u {vdd})
ren    ens    en     1k
xdut   vdd 0 en o0 o1 o2 o3 obuf ocp omon bias

* ----------------------------------------------------------------------------
* Consumer diodes
* ----------------------------------------------------------------------------
vm0    o0     d0     0
vmbuf  obuf   dbuf   0
vmcp   ocp    dcp    0
xd0    d0     d0     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1    o1     o1     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2    o2     o2     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3    o3     o3     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf  dbuf   dbuf   0      0     sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdcp   dcp    dcp    0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdmon  omon   omon   0      0     sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 2n 14u
let icp = 1e6*i(vmcp)
let iosc = 1e6*i(vm0)
meas tran ib_cp_on_ua find icp at=5.9u
meas tran ib_cp_off_ua find icp at=9.9u
meas tran ib_cp_again_ua find icp at=13.9u
meas tran ib_osc_on_ua find iosc at=5.9u
let target = 0.9*ib_cp_on_ua
meas tran t_start when icp=target rise=1
meas tran t_restart when icp=target rise=1 td=10u
let start_us = 1e6*t_start
let restart_us = 1e6*t_restart - 10
print start_us restart_us
.endc
.end
