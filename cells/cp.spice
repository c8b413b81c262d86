* ============================================================================
* cp.spice : current-steering charge pump with driven dump node
* ============================================================================

.subckt cp up upb dn dnb out ib en vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* minimum inverter for the enable
xen_p      enb      en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n      enb      en       vss      vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Input reference, low-voltage cascode
* ----------------------------------------------------------------------------
* 100 uA unit at 20:1, main at 0.2 V so the pump reaches 0.45 V. The
* reference has twice the first cut's gate area, for up/down matching.
xref_c     ib       vcn      refmid   vss   sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
xref_m     refmid   ib       vss      vss   sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------
* 12 uA branches for the cascode gates
xvcp_n     vcp      ib       vss      vss   sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long diode puts vcp near 0.45 V
xvcp_p     vcp      vcp      vdd      vdd   sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcn_p     vcn      vcp      vdd      vdd   sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* long diode puts vcn near 0.93 V
xvcn_n     vcn      vcn      vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* PMOS reference
* ----------------------------------------------------------------------------
* NMOS copy of ib feeds the PMOS reference, sized as the reference
xpref_nc   pgate    vcn      prmid    vss   sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
xpref_nm   prmid    ib       vss      vss   sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 100 uA unit at 1.15 V source-gate, 20 um^2
xpref_pc   pgate    vcp      ppmid    vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
xpref_pm   ppmid    pgate    vdd      vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32

* ----------------------------------------------------------------------------
* Up source and steering
* ----------------------------------------------------------------------------
* 20 units, 2.0 mA
xup_m      upmid    pgate    vdd      vdd   sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=160 ad=116 as=116 pd=846.4 ps=846.4
xup_c      psw      vcp      upmid    vdd   sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=160 ad=116 as=116 pd=846.4 ps=846.4
* body on psw, because the well at vdd leaves 0.25 V across the switch
xup_out    out      upb      psw      psw   sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28
xup_dump   dump     up       psw      psw   sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28

* ----------------------------------------------------------------------------
* Down sink and steering
* ----------------------------------------------------------------------------
* 20 units, 2.0 mA
xdn_m      dnmid    ib       vss      vss   sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=160 ad=92.8 as=92.8 pd=686.4 ps=686.4
xdn_c      nsw      vcn      dnmid    vss   sky130_fd_pr__nfet_01v8 w=640 l=0.25 nf=160 ad=92.8 as=92.8 pd=686.4 ps=686.4
* 70 mV at 2.0 mA and 0.45 V. Both switches run in triode at low out, so in the
* make-before-break overlap they tie out to the 9 pF on dump. At twice this
* width the tie cut the pump's gain at ss -40 C and 0.6 V to 0.26 mA, and the
* loop did not settle there.
xdn_out    out      dn       nsw      vss   sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdn_dump   dump     dnb      nsw      vss   sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ----------------------------------------------------------------------------
* Dump follower, NMOS and PMOS pairs in parallel
* ----------------------------------------------------------------------------
* NMOS pair serves out above 0.75 V. Its 200 uA tail lets dump absorb an
* up/down mismatch of several percent.
xfn_tail   fntail   ib       vss      vss   sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
xfn_inp    fnload   out      fntail   vss   sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
xfn_inn    dump     dump     fntail   vss   sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* Loads at l=0.5, because at l=0.15 xfn_lo copied several times the current
* of xfn_ld in weak inversion and held dump 40 mV above out at ff 125 C. Four
* times wider, so that fnload keeps the short loads' headroom at ss -40 C.
xfn_ld     fnload   fnload   vdd      vdd   sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=18.56 pd=137.28 ps=137.28
xfn_lo     dump     fnload   vdd      vdd   sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=18.56 pd=137.28 ps=137.28
* PMOS pair serves out below 0.85 V, 200 uA tail. Its devices are long,
* because with short ones dump sat 37 mV above out at 0.45 V.
xfp_tail   fptail   pgate    vdd      vdd   sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
* Low-threshold pair. The standard PMOS needs 1.1 V source-gate at ss -40 C,
* which left the tail 26 mV at 1.71 V and dump 30 mV below out at 0.6 V.
xfp_inp    fpload   out      fptail   vdd   sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=32 ad=18.56 as=18.56 pd=137.28 ps=137.28
xfp_inn    dump     dump     fptail   vdd   sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=32 ad=18.56 as=18.56 pd=137.28 ps=137.28
* Load four times wider, so that fpload stays low enough to keep xfp_inp
* saturated when the low-threshold pair brings fptail down to 1.0 V at ff 125 C.
xfp_ld     fpload   fpload   vss      vss   sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
xfp_lo     dump     fpload   vss      vss   sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
* 9 pF holds dump within 0.1 V while one current is on out alone for 0.45 ns
xdump_c    dump     vss      sky130_fd_pr__cap_mim_m3_1 w=67 l=67

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
* minimum switches, they only hold gates
xoff_ib    ib       enb      vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcn   vcn      enb      vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pg    pgate    en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcp   vcp      en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load, with the MIM bottom plate on dump
cw_dump    dump     vss      110f
cw_psw     psw      vss      5f
cw_nsw     nsw      vss      5f
cw_out     out      vss      10f

.ends cp
