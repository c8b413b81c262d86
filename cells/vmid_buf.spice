* ============================================================================
* vmid_buf.spice : class-AB hold level at 0.47 vdd
* ============================================================================

.subckt vmid_buf vdd vss en vmid

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* minimum inverter for the enable
xen_p      enb      en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n      enb      en       vss      vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum, it carries only the reference current
xen_top    vdde     enb      vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Divider, 0.47 vdd at about 14 uA
* ----------------------------------------------------------------------------
* Switched at the bottom, so ref rises to vdd when disabled. Switched at the
* top, ref fell to vss and the drain of xshift_p forward-biased its well
* (19 uA off current).
xrtop      vdd      ref      vss   sky130_fd_pr__res_high_po w=1 l=200
xrbot      ref      rlow     vss   sky130_fd_pr__res_high_po w=1 l=179
* its drop is taken up in the length of xrbot
xen_bot    rlow     en       vss      vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ----------------------------------------------------------------------------
* Current reference, 10 uA at tt
* ----------------------------------------------------------------------------
* 120 kohm from the switched supply into a long diode
xrref      vdde     nref     vss   sky130_fd_pr__res_high_po w=0.35 l=125
xref_d     nref     nref     vss      vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half copies, 5 uA each, long for matching between source and sink
xsink      low      nref     vss      vss   sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsrc_n    pmir     nref     vss      vss   sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsrc_d    pmir     pmir     vdd      vdd   sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc      high     pmir     vdd      vdd   sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Level shifts around the divider node
* ----------------------------------------------------------------------------
* Low-threshold diodes, so high stays below vdd and low above vss at ss. The
* NMOS diode has its source at the output level, so its body effect matches
* the output device.
xshift_n   high     high     ref      vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_p   low      low      ref      ref   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Push-pull followers
* ----------------------------------------------------------------------------
* 16 times the diodes, about 70 uA standing at tt and 0.36 mA or more
* at 0.2 V off level
xout_n     vdd      high     vmid     vss   sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
xout_p     vss      low      vmid     vmid  sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
* minimum switches, they only hold gates
xoff_ref   nref     enb      vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_high  high     enb      vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pmir  pmir     en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_low   low      en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load, vmid runs to the three hold switches of lf
cw_ref     ref      vss      5f
cw_high    high     vss      3f
cw_low     low      vss      3f
cw_vmid    vmid     vss      30f

.ends vmid_buf
