* ============================================================================
* div3_tspc.spice : TSPC divide-by-three
* ============================================================================
* Two TSPC flops count (Q1, Q2) through 00, 10, 01, with Q1 = not z1 and Q2 = z2. Flop 1 takes
* nor(Q1, Q2), built as nand(z1, q2b) in its input stage, so the unused state 11 goes to 01.

.subckt div3_tspc clk q vdd vss

* flop 1 input, nand of z1 and q2b
* 0.6 um throughout: 300 MHz input leaves wide margin
xm11a  s1    z1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm11b  s1    q2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm12   x1    clk   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm13a  x1    z1    d1    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm13b  d1    q2b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* flop 1 precharged and output stages
xm14   y1    clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm15   y1    x1    e1    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm16   e1    clk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm17   z1    y1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18   z1    clk   f1    vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm19   f1    y1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* flop 2 input, z1 inverted
xm21   s2    z1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm22   x2    clk   s2    vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm23   x2    z1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flop 2 precharged and output stages
xm24   y2    clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm25   y2    x2    e2    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm26   e2    clk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm27   z2    y2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm28   z2    clk   f2    vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm29   f2    y2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* static outputs
* q drives the PFD clock pin and about 5 fF of wire
xm30   q2b   z2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm31   q2b   z2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm32   q     q2b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm33   q     q2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* wire load
cwz    z1    vss   1f
.ends div3_tspc
