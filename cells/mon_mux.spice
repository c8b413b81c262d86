* ============================================================================
* mon_mux.spice : input legs and pair selection for the monitor
* ============================================================================
* Every output (out0..out7) drives one leg, gated by en alone, so its load
* does not depend on the selection. Each leg reaches bus a and bus b through
* its own transmission gate, and the swap is made in the decode, so a phase takes its
* a gate in one read of a pair and its b gate in the other. A phase's own
* devices are therefore its leg and its two gates, sized below for matching.
* Two inverters restore each bus, so a and b carry the inputs inverted, which
* the XOR does not see (a xor b is not-a xor not-b).

.subckt mon_mux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swap a b en vdd vss

* ----------------------------------------------------------------------------
* Select decode
* ----------------------------------------------------------------------------
* kit cells, static while a reading holds its selection
* second index m = sel + 1 + far
xm0      sel0 far  vss vss vdd vdd m0   sky130_fd_sc_hd__xnor2_1
xc1      far  sel0 vss vss vdd vdd c1   sky130_fd_sc_hd__and2b_1
xt1      far  c1   vss vss vdd vdd t1   sky130_fd_sc_hd__or2_1
xm1      sel1 t1   vss vss vdd vdd m1   sky130_fd_sc_hd__xor2_1
xc2      sel1 t1   vss vss vdd vdd c2   sky130_fd_sc_hd__and2_1
xm2      sel2 c2   vss vss vdd vdd m2   sky130_fd_sc_hd__xor2_1

* bus a takes sel and bus b takes m, exchanged by swap
xia0     sel0 m0   swap vss vss vdd vdd ia0  sky130_fd_sc_hd__mux2_1
xia1     sel1 m1   swap vss vss vdd vdd ia1  sky130_fd_sc_hd__mux2_1
xia2     sel2 m2   swap vss vss vdd vdd ia2  sky130_fd_sc_hd__mux2_1
xib0     m0   sel0 swap vss vss vdd vdd ib0  sky130_fd_sc_hd__mux2_1
xib1     m1   sel1 swap vss vss vdd vdd ib1  sky130_fd_sc_hd__mux2_1
xib2     m2   sel2 swap vss vss vdd vdd ib2  sky130_fd_sc_hd__mux2_1
xia0n    ia0  vss vss vdd vdd ia0n sky130_fd_sc_hd__inv_1
xia1n    ia1  vss vss vdd vdd ia1n sky130_fd_sc_hd__inv_1
xia2n    ia2  vss vss vdd vdd ia2n sky130_fd_sc_hd__inv_1
xib0n    ib0  vss vss vdd vdd ib0n sky130_fd_sc_hd__inv_1
xib1n    ib1  vss vss vdd vdd ib1n sky130_fd_sc_hd__inv_1
xib2n    ib2  vss vss vdd vdd ib2n sky130_fd_sc_hd__inv_1

* one-hot gate enables, nor3 of the index bits, and their complements
xea0      ia0   ia1   ia2   vss vss vdd vdd ea0  sky130_fd_sc_hd__nor3_1
xea0n     ea0   vss vss vdd vdd ea0n sky130_fd_sc_hd__inv_1
xea1      ia0n  ia1   ia2   vss vss vdd vdd ea1  sky130_fd_sc_hd__nor3_1
xea1n     ea1   vss vss vdd vdd ea1n sky130_fd_sc_hd__inv_1
xea2      ia0   ia1n  ia2   vss vss vdd vdd ea2  sky130_fd_sc_hd__nor3_1
xea2n     ea2   vss vss vdd vdd ea2n sky130_fd_sc_hd__inv_1
xea3      ia0n  ia1n  ia2   vss vss vdd vdd ea3  sky130_fd_sc_hd__nor3_1
xea3n     ea3   vss vss vdd vdd ea3n sky130_fd_sc_hd__inv_1
xea4      ia0   ia1   ia2n  vss vss vdd vdd ea4  sky130_fd_sc_hd__nor3_1
xea4n     ea4   vss vss vdd vdd ea4n sky130_fd_sc_hd__inv_1
xea5      ia0n  ia1   ia2n  vss vss vdd vdd ea5  sky130_fd_sc_hd__nor3_1
xea5n     ea5   vss vss vdd vdd ea5n sky130_fd_sc_hd__inv_1
xea6      ia0   ia1n  ia2n  vss vss vdd vdd ea6  sky130_fd_sc_hd__nor3_1
xea6n     ea6   vss vss vdd vdd ea6n sky130_fd_sc_hd__inv_1
xea7      ia0n  ia1n  ia2n  vss vss vdd vdd ea7  sky130_fd_sc_hd__nor3_1
xea7n     ea7   vss vss vdd vdd ea7n sky130_fd_sc_hd__inv_1
xeb0      ib0   ib1   ib2   vss vss vdd vdd eb0  sky130_fd_sc_hd__nor3_1
xeb0n     eb0   vss vss vdd vdd eb0n sky130_fd_sc_hd__inv_1
xeb1      ib0n  ib1   ib2   vss vss vdd vdd eb1  sky130_fd_sc_hd__nor3_1
xeb1n     eb1   vss vss vdd vdd eb1n sky130_fd_sc_hd__inv_1
xeb2      ib0   ib1n  ib2   vss vss vdd vdd eb2  sky130_fd_sc_hd__nor3_1
xeb2n     eb2   vss vss vdd vdd eb2n sky130_fd_sc_hd__inv_1
xeb3      ib0n  ib1n  ib2   vss vss vdd vdd eb3  sky130_fd_sc_hd__nor3_1
xeb3n     eb3   vss vss vdd vdd eb3n sky130_fd_sc_hd__inv_1
xeb4      ib0   ib1   ib2n  vss vss vdd vdd eb4  sky130_fd_sc_hd__nor3_1
xeb4n     eb4   vss vss vdd vdd eb4n sky130_fd_sc_hd__inv_1
xeb5      ib0n  ib1   ib2n  vss vss vdd vdd eb5  sky130_fd_sc_hd__nor3_1
xeb5n     eb5   vss vss vdd vdd eb5n sky130_fd_sc_hd__inv_1
xeb6      ib0   ib1n  ib2n  vss vss vdd vdd eb6  sky130_fd_sc_hd__nor3_1
xeb6n     eb6   vss vss vdd vdd eb6n sky130_fd_sc_hd__inv_1
xeb7      ib0n  ib1n  ib2n  vss vss vdd vdd eb7  sky130_fd_sc_hd__nor3_1
xeb7n     eb7   vss vss vdd vdd eb7n sky130_fd_sc_hd__inv_1


* ----------------------------------------------------------------------------
* Input legs
* ----------------------------------------------------------------------------
* nand2 of the input and en, the input nfet at vss so that its channel does not
* change with en. The leg's own mismatch is not cancelled by the exchange;
* with the pfet at minimum length its threshold spread is 2.2 times the
* area law, and the pfet's rising edge gave the largest share of the pair
* error, so the pfet is 10 um (was 6) and the nfets 5 and 6 um (were 4): the
* input sees about 16 fF instead of 12 (design bench mon_legcap). The en pfet
* only holds the leg high while disabled.
xl0n     l0x     in0     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl0e     l0      en      l0x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl0p     l0      in0     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl0q     l0      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1n     l1x     in1     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl1e     l1      en      l1x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl1p     l1      in1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl1q     l1      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2n     l2x     in2     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl2e     l2      en      l2x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl2p     l2      in2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl2q     l2      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3n     l3x     in3     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl3e     l3      en      l3x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl3p     l3      in3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl3q     l3      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl4n     l4x     in4     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl4e     l4      en      l4x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl4p     l4      in4     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl4q     l4      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl5n     l5x     in5     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl5e     l5      en      l5x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl5p     l5      in5     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl5q     l5      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl6n     l6x     in6     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl6e     l6      en      l6x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl6p     l6      in6     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl6q     l6      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl7n     l7x     in7     vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xl7e     l7      en      l7x     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xl7p     l7      in7     vdd     vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl7q     l7      en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ----------------------------------------------------------------------------
* Transmission gates onto the buses
* ----------------------------------------------------------------------------
* 4 um nfet and 4 um pfet in two fingers each, the bus on the shared inner
* drain, so that the eight gates on a bus load it with half the junction of
* one-finger devices. The bus edge is set by the gates' own junctions, so
* wider gates do not make it faster; the nfet, which carries both edges at the
* mid-rail threshold of the restoring inverter, is made wider (was 2 um) for
* its threshold spread.
xga0n    busa    ea0     l0      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga0p    busa    ea0n    l0      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga1n    busa    ea1     l1      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga1p    busa    ea1n    l1      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga2n    busa    ea2     l2      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga2p    busa    ea2n    l2      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga3n    busa    ea3     l3      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga3p    busa    ea3n    l3      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga4n    busa    ea4     l4      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga4p    busa    ea4n    l4      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga5n    busa    ea5     l5      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga5p    busa    ea5n    l5      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga6n    busa    ea6     l6      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga6p    busa    ea6n    l6      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga7n    busa    ea7     l7      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xga7p    busa    ea7n    l7      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb0n    busb    eb0     l0      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb0p    busb    eb0n    l0      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb1n    busb    eb1     l1      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb1p    busb    eb1n    l1      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb2n    busb    eb2     l2      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb2p    busb    eb2n    l2      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb3n    busb    eb3     l3      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb3p    busb    eb3n    l3      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb4n    busb    eb4     l4      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb4p    busb    eb4n    l4      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb5n    busb    eb5     l5      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb5p    busb    eb5n    l5      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb6n    busb    eb6     l6      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb6p    busb    eb6n    l6      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb7n    busb    eb7     l7      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb7p    busb    eb7n    l7      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* The bus edges take 70 to 110 ps (20 to 80 %). One 2/4 um inverter on the
* bus drove the XOR's input at 50 to 60 ps, and the XOR's 52 ps pulses of a
* near pair did not reach full height. Each bus now has a 2/4 um inverter
* (light load on the bus) and a 6/12 um inverter into the XOR (fan-out 3):
* a and b swing in 25 to 30 ps.
xoa0n    a1      busa    vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoa0p    a1      busa    vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoa1n    a       a1      vss     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xoa1p    a       a1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xob0n    b1      busb    vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob0p    b1      busb    vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob1n    b       b1      vss     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xob1p    b       b1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* wire load
cw_l0    l0       vss     2f
cw_l1    l1       vss     2f
cw_l2    l2       vss     2f
cw_l3    l3       vss     2f
cw_l4    l4       vss     2f
cw_l5    l5       vss     2f
cw_l6    l6       vss     2f
cw_l7    l7       vss     2f
cw_busa  busa     vss     6f
cw_busb  busb     vss     6f
.ends mon_mux
