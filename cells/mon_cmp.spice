* ============================================================================
* mon_cmp.spice : clocked comparator of the average against the DAC
* ============================================================================
* q goes high on a rising clk edge when inp - inn is above refp - refn, and
* holds until the next rising edge. A degenerated preamplifier sums the two
* differences and keeps the latch's kickback off the average nodes.

.subckt mon_cmp inp inn refp refn clk q en vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xen      enb     en      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xep      enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 5 uA through 250 kohm
xrb      vdd     rb      vss          sky130_fd_pr__res_high_po w=0.35 l=270
xbs      rb      en      nb      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd      nb      nb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en low holds the mirror gate at vss
xbo      nb      enb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* 5 uA on each source, 60 kohm between them keeps each pair linear over
* the +-0.3 V that the XOR average and the DAC reach
xt0      sa1     nb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1      sa2     nb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2      sb1     nb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3      sb2     nb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsa     sa1     sa2     vss          sky130_fd_pr__res_high_po w=0.35 l=61.5
xrsb     sb1     sb2     vss          sky130_fd_pr__res_high_po w=0.35 l=61.5
* 2/0.5 um inputs, offset a few mV, which the reading cancels
xa1      pon     inp     sa1     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2      pop     inn     sa2     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1      pop     refp    sb1     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2      pon     refn    sb2     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 kohm loads, output level near 1.2 V, gain about 1.6
xrlp     vdd     pop     vss          sky130_fd_pr__res_high_po w=0.35 l=61.5
xrln     vdd     pon     vss          sky130_fd_pr__res_high_po w=0.35 l=61.5

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* StrongARM, resets while clk is low
xlt      lt      clk     vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/0.3 um inputs for a latch offset near 5 mV
xli1     lx1     pop     lt      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xli2     lx2     pon     lt      vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xln1     ly1     ly2     lx1     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2     ly2     ly1     lx2     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1     ly1     ly2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2     ly2     ly1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr1     ly1     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr2     ly2     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr3     lx1     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr4     lx2     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Hold and output
* ----------------------------------------------------------------------------
* inverters give both latch sides the same load whatever the held state
xv1n     ls1     ly1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xv1p     ls1     ly1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv2n     ls2     ly2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xv2p     ls2     ly2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor latch, set by ls1; both inputs low during reset
xs1n     hqb     ls1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1m     hqb     hq      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p     hs1     ls1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1q     hqb     hq      hs1     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2n     hq      ls2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2m     hq      hqb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p     hs2     ls2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2q     hq      hqb     hs2     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* two inverters to q
xo1n     qb      hq      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p     qb      hq      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n     q       qb      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2p     q       qb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire load
cwpop   pop    vss    1f
cwpon   pon    vss    1f
cwlx1   lx1    vss    1f
cwlx2   lx2    vss    1f
cwly1   ly1    vss    1f
cwly2   ly2    vss    1f
cwls1   ls1    vss    1f
cwls2   ls2    vss    1f
cwhq    hq     vss    1f
cwhqb   hqb    vss    1f
.ends mon_cmp
