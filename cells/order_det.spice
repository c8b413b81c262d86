* ============================================================================
* order_det.spice : ring order sampler, out2 on out0
* ============================================================================
* d (out2) is taken on the rising edge of clk (out0). The wanted mode holds d low for 104 ps
* on either side of the edge, and the reversed mode holds it high. A true single-phase
* flip-flop of the divider's kind samples it, because the kit's dfxtp_1 failed to flip its
* master within the half period at ss. Its nodes are dynamic and are refreshed every cycle
* while the ring runs; rev is only read then.

.subckt order_det clk d rev vdd vss

* p latch, transparent while clk is low: x = not d
* The series pfets are 1.2 um, because at 0.6 um the latch missed its setup at
* ss, 1.71 V and -40 C. Both grew alike, so d and clk keep equal loads.
xm1    s1    d     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2    x     clk   s1    vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3    x     d     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharged while clk is low, evaluated on its rising edge
xm4    y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5    y     x     s2    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm6    s2    clk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* n latch, transparent while clk is high: z = not y
xm7    z     y     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8    z     clk   s3    vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm9    s3    y     vss   vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* static output, high in the reversed mode
xm10   rev   z     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11   rev   z     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate load on d equal to the clock pin's, so that every tap carries the same load
xmbp   vdd   d     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmbn   vss   d     vss   vss  sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34

* wire load
cwx    x     vss   0.5f
cwy    y     vss   0.5f
cwz    z     vss   1f
.ends order_det
