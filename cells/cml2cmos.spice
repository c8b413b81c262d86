* ============================================================================
* cml2cmos.spice : CML-to-CMOS output buffer with tap
* ============================================================================
* The input sits at the tank level (vdd), so the pair works with its gates up to 0.45 V
* above the supply. Both CML outputs are AC-coupled into inverters held at their own trip
* point, which sets the duty cycle without any matching between stages.

.subckt cml2cmos inp inn out tap ib en vdd vss

* tail mirror, 50 uA in, 0.5 mA out
* 2 um finger, long channel for matching
xmd    ib    ib    ds    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt    tail  ib    ts    vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9
* The tail is switched at its source and its gate stays on ib. A switch between ib and the gate
* sits near cut-off at ss and -40 C (source at 0.96 V), and left the tail short for over 60 ns
* after en rose.
* 20 um: 13 to 30 mV across it at 0.5 mA
xms    ts    en    vss   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9
* always-on tenth of the switch under the diode, so the ratio stays 1:10
xmds   ds    vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable inverter
xmen   enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair and loads
* fixed by the ring's tank load budget
xm1    cn    inp   tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2    cp    inn   tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.0 kohm: 1.0 V swing at 0.5 mA, enough to switch the first inverters fully
xr1    vdd   cn    vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
xr2    vdd   cp    vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
* wire load, 2.5 fF of it the coupling capacitors' bottom plates
cwn    cn    vss   4.5f
cwp    cp    vss   4.5f

* coupling and self-biased inverters
* 50 fF against about 30 fF of inverter input: 60 % of the swing passes
xca    ga    cn    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb    gb    cp    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 100 kohm with 80 fF: corner far below 2.4 GHz even after the Miller division
xra    a1    ga    vss  sky130_fd_pr__res_high_po w=0.35 l=99.5
xrb    b1    gb    vss  sky130_fd_pr__res_high_po w=0.35 l=99.5
* en low parks the two sides at opposite levels, so out rests high
xmza   ga    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmzb   gb    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 9.6/24 um: the first inverters set most of the delay mismatch, so they are the largest
xm1an  a1    ga    vss   vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14
xm1ap  a1    ga    vdd   vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm1bn  b1    gb    vss   vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14
xm1bp  b1    gb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* second inverters
* p/n ratio 2.7 centres the duty cycle between ss and ff
xm2an  a2    a1    vss   vss  sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16
xm2ap  a2    a1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xm2bn  b2    b1    vss   vss  sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16
xm2bp  b2    b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* cross-coupled keepers
* about a third of the second inverter: they pull one side's edge towards the other's, which
* cancels part of a trip-point shift common to both sides
xmkan  b2    a2    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkap  b2    a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmkbn  a2    b2    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkbp  a2    b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* output and tap inverters on a2
* out carries 50 fF and a monitor leg (about 17 fF), the tap the divider or its replica and
* an order_det pin
* 7/18 um, twice the tap's: the pfet is weakest against the nfet at ss and -40 C, and with the
* tap's size out's slow rise into 50 fF took its duty cycle down to 46.5 % there; with the
* leg added it reads 48.0 % there, so the size stays
xmon   out   a2    vss   vss  sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xmop   out   a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* 3.5/8.5 um into div_load and order_det
xmtn   tap   a2    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmtp   tap   a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
* wire load
cwa    a2    vss   3f
cwb    b2    vss   2f
.ends cml2cmos
