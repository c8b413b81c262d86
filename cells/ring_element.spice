* ============================================================================
* ring_element.spice : tuned-ring element, pair, bank and varactor
* ============================================================================

.subckt ring_element inp inn outp outn vctrl b0 b1 b2 b3 ib en vdd vss

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------

* 80 um, l 0.25: gm 13 mS at 1.25 mA, and ro 4 kohm, which at l 0.15 would
* fall to 1.5 kohm and take a third off the tank's parallel resistance
xpair1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xpair2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32

* tail mirror, 100 uA in, 2.5 mA out
xdiode ib   ib   dsrc vss sky130_fd_pr__nfet_01v8 w=2  l=0.5  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xtail  tail ib   tsrc vss sky130_fd_pr__nfet_01v8 w=50 l=0.5  nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54

* enable in series with the tail, and its always-on replica under the diode
xdsw   dsrc vdd  vss  vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
* 25 um: 50 mV at 2.5 mA; ten fingers keep each drawn stripe under 1 mA/um
xen    tsrc en   vss  vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=3.625 pd=27.9 ps=27.9

* 0.5 pF: with the diode's 1/gm, filters its noise above about 100 MHz
xcib   ib   vss  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------

* A set bit takes its capacitors out (switch off), so the code rises with
* frequency. Each bit has its own pair of minimum inverters, which only hold
* DC: sw turns the switch on, and lift biases the bottom plates through 41 kohm
* resistors, far above the plates' reactance. The lift inverter's pfet sits on
* vmid (3/7 vdd, own n-well) instead of vdd, because off plates lifted to vdd
* carry the tank swing and put 2.4 V across the off switch's gate at ff.

* bit 0, 36 fF a side
xb0n   sw0   b0   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xb0p   sw0   b0   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xl0n   lift0 sw0  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xl0p   lift0 sw0  vmid vmid sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xc0p   outp  bp0  sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc0n   outn  bn0  sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
* 6 um a unit: 127 ohm, bank Q about 30, each bit scaled alike
xs0    bp0   sw0  bn0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr0p   bp0   lift0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr0n   bn0   lift0 vss sky130_fd_pr__res_high_po w=0.35 l=40

* bit 1, 72 fF a side
xb1n   sw1   b1   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xb1p   sw1   b1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xl1n   lift1 sw1  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xl1p   lift1 sw1  vmid vmid sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xc1p   outp  bp1  sky130_fd_pr__cap_mim_m3_1 w=4.1 l=8.35
xc1n   outn  bn1  sky130_fd_pr__cap_mim_m3_1 w=4.1 l=8.35
xs1    bp1   sw1  bn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1p   bp1   lift1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr1n   bn1   lift1 vss sky130_fd_pr__res_high_po w=0.35 l=40

* bit 2, 144 fF a side
xb2n   sw2   b2   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xb2p   sw2   b2   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xl2n   lift2 sw2  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xl2p   lift2 sw2  vmid vmid sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xc2p   outp  bp2  sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
xc2n   outn  bn2  sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
xs2    bp2   sw2  bn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xr2p   bp2   lift2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr2n   bn2   lift2 vss sky130_fd_pr__res_high_po w=0.35 l=40

* bit 3, 289 fF a side
xb3n   sw3   b3   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xb3p   sw3   b3   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xl3n   lift3 sw3  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xl3p   lift3 sw3  vmid vmid sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
xc3p   outp  bp3  sky130_fd_pr__cap_mim_m3_1 w=8.35 l=16.85
xc3n   outn  bn3  sky130_fd_pr__cap_mim_m3_1 w=8.35 l=16.85
xs3    bp3   sw3  bn3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
xr3p   bp3   lift3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr3n   bn3   lift3 vss sky130_fd_pr__res_high_po w=0.35 l=40

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------

* Split between vss and across the tank. This places the common-mode resonance
* near 3.7 GHz, away from both the oscillation and its second harmonic.
xfixp  outp  vss  sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
xfixn  outn  vss  sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
* 9.0 um, re-centred on the extracted tank: the range sits midway between
* the slow corner's top and the fast corner's bottom
xfixd1 outp  outn sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0
xfixd2 outn  outp sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0

* ----------------------------------------------------------------------------
* Varactor
* ----------------------------------------------------------------------------

* Three slices with their C-V steps spread over vctrl. The gated slice sees
* the tank's DC level (vdd) and steps near 1.1 V. The coupled slices are
* biased at 4/7 vdd (1.03 V) and 5/7 vdd (1.29 V), which put their steps near
* 0.45 V and 0.7 V. With two steps only, the 0.33 to 0.41 V swing of -40 C
* and res high left a dip of a third between them, and the middle slice
* fills it. Together they give about 130 MHz/V at 2.4 GHz.

* gated slice, three quarters of the first cut
xvap   vctrl outp vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=4.35 pd=32.32 ps=32.32
xvan   vctrl outn vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=4.35 pd=32.32 ps=32.32

* low slice, 0.48 pF is four times the slice at its largest
xccp   gp    outp sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4
xccn   gn    outn sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4
xvbp   vctrl gp   vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=4.35 pd=32.32 ps=32.32
xvbn   vctrl gn   vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=4.35 pd=32.32 ps=32.32
* 41 kohm, several hundred times the gate node's reactance, so no Q is lost
xrgp   gp    vbias vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgn   gn    vbias vss sky130_fd_pr__res_high_po w=0.35 l=40

* middle slice, 0.36 pF coupling, about the low slice's ratio
xchp   hp    outp sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xchn   hn    outn sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xvhp   vctrl hp   vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=4 ad=3.19 as=3.19 pd=24.32 ps=24.32
xvhn   vctrl hn   vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=4 ad=3.19 as=3.19 pd=24.32 ps=24.32
xrhp   hp    vd2   vss sky130_fd_pr__res_high_po w=0.35 l=40
xrhn   hn    vd2   vss sky130_fd_pr__res_high_po w=0.35 l=40

* bias divider, 12 uA: vbias at 4 of 7 units of 21 kohm, vmid at 3
xrd1   vdd   vd1   vss sky130_fd_pr__res_high_po w=0.35 l=20
xrd2   vd1   vd2   vss sky130_fd_pr__res_high_po w=0.35 l=20
xrd3   vd2   vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
xrd4   vbias vmid  vss sky130_fd_pr__res_high_po w=0.35 l=20
xrd5   vmid  vd5   vss sky130_fd_pr__res_high_po w=0.35 l=20
xrd6   vd5   vd6   vss sky130_fd_pr__res_high_po w=0.35 l=20
xrd7   vd6   vss   vss sky130_fd_pr__res_high_po w=0.35 l=20
* 0.2 pF each: hold vbias and vd2 against the gates' second-harmonic current
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvd2  vd2   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends ring_element
