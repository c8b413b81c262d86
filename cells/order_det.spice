* ============================================================================
* order_det.spice : ring order sampler, out2 on out0
* ============================================================================
* d (out2) is taken on the rising edge of clk (out0). The wanted mode holds d low for 104 ps
* on either side of the edge, and the reversed mode holds it high, so the kit flop's aperture
* sits in the middle of a 208 ps window in both modes.

.subckt order_det clk d rev vdd vss
xff    clk   d     vss   vss   vdd   vdd   rev   sky130_fd_sc_hd__dfxtp_1
.ends order_det
