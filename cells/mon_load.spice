* ============================================================================
* mon_load.spice : the disabled monitor's load on outputs, clock and bias
* ============================================================================
* The input devices of mon_mux's legs, mon_cmp's clock and mon_xor's bias diode
* at their own sizes, on out0..out7 as in pll_top. With en low a leg's input
* nfet has its en partner off and its input pfet has the leg held at vdd, so
* their channels sit on vss and vdd.

.subckt mon_load in0 in1 in2 in3 in4 in5 in6 in7 clk ib vdd vss

* leg input devices, 5/10 um as in mon_mux
xl0n   vss   in0   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl0p   vdd   in0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl1n   vss   in1   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl1p   vdd   in1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl2n   vss   in2   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl2p   vdd   in2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl3n   vss   in3   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl3p   vdd   in3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl4n   vss   in4   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl4p   vdd   in4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl5n   vss   in5   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl5p   vdd   in5   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl6n   vss   in6   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl6p   vdd   in6   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl7n   vss   in7   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl7p   vdd   in7   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* comparator clock: latch tail and four reset pfets
xct     vss   clk     vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr     vdd   clk     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* XOR bias diode, which takes ib_mon whether or not the monitor is on
xmd     ib    ib      vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

.ends mon_load
