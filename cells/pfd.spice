* ============================================================================
* pfd.spice : tristate phase-frequency detector of kit flip-flops
* ============================================================================

.subckt pfd ref div en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Flip-flops and reset
* ----------------------------------------------------------------------------
xff_ref    ref vdd rstb vss vss vdd vdd qup      sky130_fd_sc_hd__dfrtp_4
xff_div    div vdd rstb vss vss vdd vdd qdn      sky130_fd_sc_hd__dfrtp_4
xboth      qup qdn vss vss vdd vdd both          sky130_fd_sc_hd__and2_1
* buffer and nor set the reset pulse, 0.42 to 0.74 ns over the corners
xdelay1    both vss vss vdd vdd late             sky130_fd_sc_hd__buf_1
xdelay2    late enb vss vss vdd vdd rstb         sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* Both flip-flops stay in reset while en is low. Gating the clocks instead
* leaves a lone high Q, and the pump on, whenever the loop is opened.
xen_inv    en vss vss vdd vdd enb                sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Up outputs
* ----------------------------------------------------------------------------
* The out switch (upb) closes before the dump switch (up) opens and opens
* after it closes, so psw never floats. buf_2 sets the overlap.
xup_late   qup vss vss vdd vdd qupd              sky130_fd_sc_hd__buf_2
xup_n1     qup vss vss vdd vdd qupn              sky130_fd_sc_hd__inv_2
xup_n2     qupd vss vss vdd vdd qupdn            sky130_fd_sc_hd__inv_2
* x4 gates and inv_12 drivers for the 160 um switches
xup_g      qup qupd vss vss vdd vdd upg          sky130_fd_sc_hd__nand2_4
xup_o      upg vss vss vdd vdd up                sky130_fd_sc_hd__inv_12
xupb_g     qupn qupdn vss vss vdd vdd upbg       sky130_fd_sc_hd__nand2_4
xupb_o     upbg vss vss vdd vdd upb              sky130_fd_sc_hd__inv_12

* ----------------------------------------------------------------------------
* Down outputs
* ----------------------------------------------------------------------------
* mirror of the up side, dn closes before dnb opens
xdn_late   qdn vss vss vdd vdd qdnd              sky130_fd_sc_hd__buf_2
xdn_n1     qdn vss vss vdd vdd qdnn              sky130_fd_sc_hd__inv_2
xdn_n2     qdnd vss vss vdd vdd qdndn            sky130_fd_sc_hd__inv_2
* as on the up side, for the 64 um switches
xdn_g      qdn qdnd vss vss vdd vdd dng          sky130_fd_sc_hd__nor2_4
xdn_o      dng vss vss vdd vdd dn                sky130_fd_sc_hd__inv_12
xdnb_g     qdnn qdndn vss vss vdd vdd dnbg       sky130_fd_sc_hd__nor2_4
xdnb_o     dnbg vss vss vdd vdd dnb              sky130_fd_sc_hd__inv_12

* wire load
cw_rstb    rstb     vss      3f
cw_up      up       vss      5f
cw_upb     upb      vss      5f
cw_dn      dn       vss      5f
cw_dnb     dnb      vss      5f

.ends pfd
