* ============================================================================
* div2_tspc.spice : TSPC divide-by-two
* ============================================================================
* A Yuan-Svensson flop whose inverting output z feeds its own input. z, x and y are dynamic
* and hold only while the clock runs.

.subckt div2_tspc clk q qb vdd vss

* input stage, transparent while clk is low
* near-minimum devices: 4.8 GHz at ss with the clock load kept to about 3 fF
xm1    s1    z     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm2    x     clk   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm3    x     z     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharged stage
xm4    y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5    y     x     s2    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm6    s2    clk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output stage
* 1.0 um pull-up: z also drives the input stage and q
xm7    z     y     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8    z     clk   s3    vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm9    s3    y     vss   vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* static outputs
* q drives the next stage's clock, qb only a spare load
xm10   q     z     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm11   q     z     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm12   qb    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load
cwz    z     vss   1f
cwq    q     vss   2f
.ends div2_tspc
