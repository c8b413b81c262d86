* ============================================================================
* mon_xor.spice : CML XOR of the monitor paths with RC average
* ============================================================================
* The swing is the tail current times one load resistor. vlo sinks a sixteenth
* of the tail current through the DAC ladder, whose coarse step is the same
* resistor made 15 % longer, so the DAC window follows the swing over process
* and temperature.

.subckt mon_xor a b avgp avgn vlo ib en vdd vss

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------
* 50 uA in, 1 um fingers throughout for the 16:1 window ratio
xmd      ib      ib      vss     vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmt      tail    tg      vss     vss  sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
* window current into the DAC ladder
xmw      vlo     tg      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en low grounds the tail gate, the pfet keeps tg on ib while enabled
xmg      tg      en      ib      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgp     tg      enb     ib      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo      tg      enb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen     enb     en      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep     enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lower pair reference, 1.1 V from 10 uA, off with en
xrr1     vdd     vr      vss          sky130_fd_pr__res_high_po w=0.35 l=70
xrr2     vr      vrb     vss          sky130_fd_pr__res_high_po w=0.35 l=110
xmr      vrb     en      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds vr against the kick of the lower pair at every edge
xcr      vr      vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Gilbert cell
* ----------------------------------------------------------------------------
* a drives one side of the quad directly and an inverter the other. b drives
* the lower pair directly against vr. The lower pair acts through the quad,
* which takes about as long as the inverter on the a side, so the two inputs
* switch the output within a few ps of each other. A buffered splitter on a
* put 25 to 50 ps between them and cut the short pulses of the near reads.
xian     an      a       vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiap     an      a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* With b high its device runs in triode under the quad and lifts the tail
* above vr, so the vr side is off.
xlb      xb      b       tail    vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlr      xr      vr      tail    vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* lvt quad for headroom at 1.8 V, 3 um for small output drains. The lvt
* fingers are 3 um wide: the model bin of 2 um fingers fails its check at ff.
xu1      op      a       xb      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2      on      an      xb      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3      on      a       xr      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4      op      an      xr      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2 kohm loads, about 0.55 V swing
xrp      vdd     op      vss          sky130_fd_pr__res_high_po w=1.41 l=7.65
xrn      vdd     on      vss          sky130_fd_pr__res_high_po w=1.41 l=7.65

* ----------------------------------------------------------------------------
* Average
* ----------------------------------------------------------------------------
* 60 kohm and 0.5 pF: 30 ns, settles to 0.1 LSB within the 240 ns wait
xrap     op      avgp    vss          sky130_fd_pr__res_high_po w=0.35 l=60.5
xran     on      avgn    vss          sky130_fd_pr__res_high_po w=0.35 l=60.5
xcap     avgp    vss     sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcan     avgn    vss     sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* wire load
cwop     op      vss     3f
cwon     on      vss     3f
cwxb     xb      vss     1f
cwxr     xr      vss     1f
cwtail   tail    vss     2f
cwan     an      vss     1.5f
cwvr     vr      vss     2f
cwavgp   avgp    vss     2f
cwavgn   avgn    vss     2f
.ends mon_xor
