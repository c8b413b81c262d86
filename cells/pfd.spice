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
* buffer and nor set the reset pulse: rstb low for 0.59 / 0.82 / 0.45 ns
* at tt / ss / ff (design bench pump_pfd, at half supply)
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
* No delay copy. The inv_12 rise into the 160 um gates is about twice as
* slow as its fall, so the out switch (upb) still closes before the dump switch
* (up) opens and opens after it closes, and psw never floats. A buf_2 copy of Q
* gave overlaps of 125 and 218 ps, and over that time both switches in triode
* tied out to dump and took a third of the small-signal gain.
xup_n      qup vss vss vdd vdd qupn              sky130_fd_sc_hd__inv_8
* tied x8 gates and paired inv_12 drivers for the 160 um switches
xup_g      qup qup vss vss vdd vdd upg           sky130_fd_sc_hd__nand2_8
xup_o1     upg vss vss vdd vdd up                sky130_fd_sc_hd__inv_12
xup_o2     upg vss vss vdd vdd up                sky130_fd_sc_hd__inv_12
xupb_g     qupn qupn vss vss vdd vdd upbg        sky130_fd_sc_hd__nand2_8
xupb_o1    upbg vss vss vdd vdd upb              sky130_fd_sc_hd__inv_12
xupb_o2    upbg vss vss vdd vdd upb              sky130_fd_sc_hd__inv_12

* ----------------------------------------------------------------------------
* Down outputs
* ----------------------------------------------------------------------------
* No delay copy either. The slow rise of the nor2 outputs keeps dn closed
* while dnb changes, by about 120 ps at the start and 25 ps at the end at tt.
xdn_n      qdn vss vss vdd vdd qdnn              sky130_fd_sc_hd__inv_8
* tied x8 gates, for the 32 um switches
xdn_g      qdn qdn vss vss vdd vdd dng           sky130_fd_sc_hd__nor2_8
xdn_o      dng vss vss vdd vdd dn                sky130_fd_sc_hd__inv_12
xdnb_g     qdnn qdnn vss vss vdd vdd dnbg        sky130_fd_sc_hd__nor2_8
xdnb_o     dnbg vss vss vdd vdd dnb              sky130_fd_sc_hd__inv_12

* wire load
cw_rstb    rstb     vss      3f
cw_up      up       vss      5f
cw_upb     upb      vss      5f
cw_dn      dn       vss      5f
cw_dnb     dnb      vss      5f

.ends pfd
