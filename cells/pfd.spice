* ============================================================================
* pfd.spice : tristate phase-frequency detector of kit flip-flops
* ============================================================================

.subckt pfd ref div up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Flip-flops and reset
* ----------------------------------------------------------------------------
xff_ref    ref vdd rstb vss vss vdd vdd qup      sky130_fd_sc_hd__dfrtp_4
xff_div    div vdd rstb vss vss vdd vdd qdn      sky130_fd_sc_hd__dfrtp_4
xboth      qup qdn vss vss vdd vdd both          sky130_fd_sc_hd__and2_1
* buffer and inverter set the reset pulse, 0.31 ns at tt
xdelay1    both vss vss vdd vdd late             sky130_fd_sc_hd__buf_1
xdelay2    late vss vss vdd vdd rstb             sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Up outputs
* ----------------------------------------------------------------------------
* inv_12 drivers for the 160 um pump switches
xup_i1     qup vss vss vdd vdd upi               sky130_fd_sc_hd__inv_2
xup_o      upi vss vss vdd vdd up                sky130_fd_sc_hd__inv_12
* always-on pass gate in place of xup_i1. Its length was set for the least pump
* charge a cycle, which leaves upb about 0.1 ns late on the rising edge.
xup_tgn    qup      vdd      upp      vss   sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xup_tgp    qup      vss      upp      vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xupb_o     upp vss vss vdd vdd upb               sky130_fd_sc_hd__inv_12

* ----------------------------------------------------------------------------
* Down outputs
* ----------------------------------------------------------------------------
xdn_i1     qdn vss vss vdd vdd dni               sky130_fd_sc_hd__inv_2
xdn_o      dni vss vss vdd vdd dn                sky130_fd_sc_hd__inv_12
* pass gate as on the up side
xdn_tgn    qdn      vdd      dnp      vss   sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_tgp    qdn      vss      dnp      vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdnb_o     dnp vss vss vdd vdd dnb               sky130_fd_sc_hd__inv_12

.ends pfd
