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
* Input splitters
* ----------------------------------------------------------------------------
* The quad switches where its two gates cross. With a on one side and one
* inverter of a on the other, the complement came 30 ps late and the quad
* switched 20 ps after a, while b switched the lower pair at once: the pulses
* of a near pair were 10 and 26 ps wide instead of 52, and did not reach full
* height. a now reaches the quad through two branches of one stage each, an
* inverter for the complement ac and an always-on transmission gate for the
* true at, with a weak cross-coupled pair that makes them cross together. b
* takes the same transmission gate onto bt, and a dummy of the complement
* inverter loads b as a is loaded. 2/4 um: larger branches load the mux's
* output stage more than they sharpen the quad's edges.
xsan     ac      a       vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsap     ac      a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsat     at      vdd     a       vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsatp    at      vss     a       vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xk1n     ac      at      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1p     ac      at      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk2n     at      ac      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p     at      ac      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbt     bt      vdd     b       vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsbtp    bt      vss     b       vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbn     bc      b       vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsbp     bc      b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* the dummy's output carries what ac carries at the quad: two gates of the
* quad's size (3 um lvt), drain, source and body on vss
xdq1     vss     bc      vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdq2     vss     bc      vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Gilbert cell
* ----------------------------------------------------------------------------
* bt drives the lower pair against vr. With bt high its device runs in
* triode under the quad and lifts the tail above vr, so the vr side is off.
* 4 um (was 6): less charge on the tail and xb at every edge of b.
xlb      xb      bt      tail    vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlr      xr      vr      tail    vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* lvt quad for headroom at 1.8 V, 3 um for small output drains. The lvt
* fingers are 3 um wide: the model bin of 2 um fingers fails its check at ff.
xu1      op      at      xb      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2      on      ac      xb      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3      on      at      xr      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4      op      ac      xr      vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
cwat     at      vss     1.5f
cwac     ac      vss     1.5f
cwbc     bc      vss     1.5f
cwbt     bt      vss     1.5f
cwvr     vr      vss     2f
cwavgp   avgp    vss     2f
cwavgn   avgn    vss     2f
.ends mon_xor
