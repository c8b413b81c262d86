* ============================================================================
* div_load.spice : replica of the divider clock load
* ============================================================================
* The four clock devices of div24's first halving, at their own sizes. The input-stage
* device (xm2) has its source and drain on vss because in the divider they float or sit
* low for half the count, and on vdd it draws 10 % more charge than the divider does.

.subckt div_load in vdd vss

* clock devices of the first halving
xm2    vss   in    vss   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm4    vdd   in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm6    vss   in    vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm8    vss   in    vss   vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends div_load
