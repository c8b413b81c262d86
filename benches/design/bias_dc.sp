* bias_dc : bias currents into diode loads
* ============================================================================
* bias_dc.sp : bias currents into diode loads, I x R, power
* ============================================================================

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
xdut   vdd 0 en o0 o1 o2 o3 obuf ocp omon bias

* ----------------------------------------------------------------------------
* Consumer diodes, 0.55 to 0.8 V
* ----------------------------------------------------------------------------
vm0    o0     d0     0
vm1    o1     d1     0
vm2    o2     d2     0
vm3    o3     d3     0
vmbuf  obuf   dbuf   0
vmcp   ocp    dcp    0
vmmon  omon   dmon   0
xd0    d0     d0     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xd1    d1     d1     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xd2    d2     d2     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xd3    d3     d3     0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdbuf  dbuf   dbuf   0      0     sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
xdcp   dcp    dcp    0      0     sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdmon  dmon   dmon   0      0     sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Resistor of 10 kohm at tt 27 C
* ----------------------------------------------------------------------------
vrt    rt     0      1
xrt    rt     0      0      sky130_fd_pr__res_high_po w=1 l=29.6

.control
set num_threads=1
op
let ib_osc_ua = 1e6*(i(vm0)+i(vm1)+i(vm2)+i(vm3))/4
let ib_buf_ua = 1e6*i(vmbuf)
let ib_cp_ua = 1e6*i(vmcp)
let ib_mon_ua = 1e6*i(vmmon)
let load_v_osc = v(d0)
let load_v_buf = v(dbuf)
let outputs = i(vm0)+i(vm1)+i(vm2)+i(vm3)+i(vmbuf)+i(vmcp)+i(vmmon)
let own_ua = 1e6*(-i(vdd) - outputs)
let own_mw = 1e3*(-i(vdd) - outputs)*v(vdd)
let cp_ir_v = -i(vmcp)/i(vrt)
print ib_osc_ua ib_buf_ua ib_cp_ua ib_mon_ua load_v_osc load_v_buf own_ua own_mw cp_ir_v

* temperature ends at this corner
option temp=-40
op
let cp_ir_cold_v = -i(vmcp)/i(vrt)
let ib_cp_cold_ua = 1e6*i(vmcp)
let ib_osc_cold_ua = 1e6*(i(vm0)+i(vm1)+i(vm2)+i(vm3))/4
print cp_ir_cold_v ib_cp_cold_ua ib_osc_cold_ua
option temp=125
op
let cp_ir_hot_v = -i(vmcp)/i(vrt)
let ib_cp_hot_ua = 1e6*i(vmcp)
let ib_osc_hot_ua = 1e6*(i(vm0)+i(vm1)+i(vm2)+i(vm3))/4
print cp_ir_hot_v ib_cp_hot_ua ib_osc_hot_ua

* enable low
option temp=27
alter ven dc=0
op
let off_na = 1e9*(i(vm0)+i(vm1)+i(vm2)+i(vm3)+i(vmbuf)+i(vmcp)+i(vmmon))
let off_supply_na = -1e9*i(vdd)
print off_na off_supply_na
.endc
.end
