* ============================================================================
* lf.spice : third-order passive loop filter with hold switch
* ============================================================================

.subckt lf cpo vctrl hold holdb vmid vss

* ----------------------------------------------------------------------------
* Filter values for the pump's gain in lock, 1.3 to 2.1 mA over the corners
* and the landing window (pump bench), not its 2.0 mA DC current: 3.3 to
* 4.0 MHz and 57 degrees or more over the kept band's window at every
* corner, with 1.8 to 2.7 pF of varactors on vctrl and the pump's 0.2 pF on
* cpo. A smaller R1 does not bring ss_cold's top under 5 MHz.
* ----------------------------------------------------------------------------
.param r1 = 2.83k
.param c1 = 212p
.param c2 = 1.0p
.param r3 = 335
.param c3 = 0.5p
* R3 is short, so it is drawn 4 um wide to keep its heads below its value
.param w3 = 4

* res_high_po at w = 1 um, and MIM at 2 fF/um^2
.param rsheet = 325
.param rend   = 380
.param cmim   = 2e-15

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
* MIM bottom plates sit on vss, so their parasitic needs no wire load
xr1        cpo      zero     vss   sky130_fd_pr__res_high_po w=1 l={(r1-rend)/rsheet}
xc1        zero     vss      sky130_fd_pr__cap_mim_m3_1 w={sqrt(c1/cmim)} l={sqrt(c1/cmim)}
xc2        cpo      vss      sky130_fd_pr__cap_mim_m3_1 w={sqrt(c2/cmim)} l={sqrt(c2/cmim)}
xr3        cpo      vctrl    vss   sky130_fd_pr__res_high_po w={w3} l={(r3-rend/w3)*w3/rsheet}
xc3        vctrl    vss      sky130_fd_pr__cap_mim_m3_1 w={sqrt(c3/cmim)} l={sqrt(c3/cmim)}

* ----------------------------------------------------------------------------
* Hold switches
* ----------------------------------------------------------------------------
* Low-threshold devices, because a mid-rail switch of standard ones opens at ss -40 C.
* C1 has its own wide switch, so it precharges without R1
xh1_n      zero     hold     vmid     vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xh1_p      zero     holdb    vmid     well  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* small on cpo, whose junctions count against the phase margin
xhc_n      cpo      hold     vmid     vss   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhc_p      cpo      holdb    vmid     well  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhv_n      vctrl    hold     vmid     vss   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhv_p      vctrl    holdb    vmid     well  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The cell has no supply pin, so the switch well follows whichever of hold and holdb is high.
xwell_a    well     holdb    hold     well  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwell_b    well     hold     holdb    well  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
cw_cpo     cpo      vss      10f
cw_zero    zero     vss      10f
cw_vctrl   vctrl    vss      10f

.ends lf
