* ============================================================================
* lock_det.spice : phase window of the reference against the divider
* ============================================================================

.subckt lock_det ref div inwin vdd vss

* ----------------------------------------------------------------------------
* Delayed clocks, about 0.3 ns at tt
* ----------------------------------------------------------------------------
xref_d1    ref vss vss vdd vdd refa              sky130_fd_sc_hd__buf_1
xref_d2    refa vss vss vdd vdd refd             sky130_fd_sc_hd__dlygate4sd1_1
xdiv_d1    div vss vss vdd vdd diva              sky130_fd_sc_hd__buf_1
xdiv_d2    diva vss vss vdd vdd divd             sky130_fd_sc_hd__dlygate4sd1_1

* ----------------------------------------------------------------------------
* Each edge sampled on the other's delayed edge
* ----------------------------------------------------------------------------
* qref is high while ref leads divd, qdiv while div leads refd
xff_ref    divd ref vss vss vdd vdd qref         sky130_fd_sc_hd__dfxtp_1
xff_div    refd div vss vss vdd vdd qdiv         sky130_fd_sc_hd__dfxtp_1
xboth      qref qdiv vss vss vdd vdd inwin       sky130_fd_sc_hd__and2_1

* wire load
cw_refd    refd     vss      3f
cw_divd    divd     vss      3f
cw_inwin   inwin    vss      5f

.ends lock_det
