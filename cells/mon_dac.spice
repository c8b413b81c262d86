* ============================================================================
* mon_dac.spice : segmented 4+4 ladder, differential over vhi..vlo
* ============================================================================
* One string carries the window current from vhi to vlo: 14 coarse steps of
* 16 LSB and, between the taps of codes 192 and 176, a fine section of 16
* steps. outp picks a coarse tap (d7..d4) and outn a fine tap (d3..d0), so
* outp - outn = (code - 192) LSB and no tap loads another. Every tap is
* selected through a four-level tree of pfet switches, which conduct well at
* the ladder's level near vdd.

.subckt mon_dac d0 d1 d2 d3 d4 d5 d6 d7 vhi vlo outp outn vdd vss

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
* minimum, they only hold switch gates
xi0n     d0b     d0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p     d0b     d0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n     d1b     d1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p     d1b     d1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n     d2b     d2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p     d2b     d2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n     d3b     d3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p     d3b     d3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4n     d4b     d4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p     d4b     d4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi5n     d5b     d5      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5p     d5b     d5      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi6n     d6b     d6      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6p     d6b     d6      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi7n     d7b     d7      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7p     d7b     d7      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* coarse step: the XOR load resistor made 29 % longer, so that one LSB is
* 0.3 to 0.37 degree of the XOR average over the corners; it carries a
* sixteenth of the tail current
xrc15    vhi     c14     vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc14    c14     c13     vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc13    c13     c12     vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc11    c11     c10     vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc10    c10     c9      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc9     c9      c8      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc8     c8      c7      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc7     c7      c6      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc6     c6      c5      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc5     c5      c4      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc4     c4      c3      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc3     c3      c2      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc2     c2      c1      vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
xrc1     c1      vlo     vss          sky130_fd_pr__res_high_po w=1.41 l=10.21
* fine step: a sixteenth of the coarse one, 16 times as wide; the length is
* trimmed for the fixed head resistance of the contacts
xrf0     c12     f1      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf1     f1      f2      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf2     f2      f3      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf3     f3      f4      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf4     f4      f5      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf5     f5      f6      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf6     f6      f7      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf7     f7      f8      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf8     f8      f9      vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf9     f9      f10     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf10    f10     f11     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf11    f11     f12     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf12    f12     f13     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf13    f13     f14     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf14    f14     f15     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12
xrf15    f15     c11     vss          sky130_fd_pr__res_high_po w=22.56 l=10.12

* ----------------------------------------------------------------------------
* Switch trees
* ----------------------------------------------------------------------------
* 1 um pfets: four in series settle a tap change within 1 ns
* coarse, code bits d4..d7 onto outp
xc0_0e   c1_0    d4      vlo     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_0o   c1_0    d4b     c1      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_1e   c1_1    d4      c2      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_1o   c1_1    d4b     c3      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_2e   c1_2    d4      c4      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_2o   c1_2    d4b     c5      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_3e   c1_3    d4      c6      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_3o   c1_3    d4b     c7      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_4e   c1_4    d4      c8      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_4o   c1_4    d4b     c9      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_5e   c1_5    d4      c10     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_5o   c1_5    d4b     c11     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_6e   c1_6    d4      c12     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_6o   c1_6    d4b     c13     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_7e   c1_7    d4      c14     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0_7o   c1_7    d4b     vhi     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_0e   c2_0    d5      c1_0    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_0o   c2_0    d5b     c1_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_1e   c2_1    d5      c1_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_1o   c2_1    d5b     c1_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_2e   c2_2    d5      c1_4    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_2o   c2_2    d5b     c1_5    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_3e   c2_3    d5      c1_6    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_3o   c2_3    d5b     c1_7    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_0e   c3_0    d6      c2_0    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_0o   c3_0    d6b     c2_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_1e   c3_1    d6      c2_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_1o   c3_1    d6b     c2_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3_0e   outp    d7      c3_0    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3_0o   outp    d7b     c3_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fine, code bits d0..d3 onto outn; fine tap 0 is the coarse tap c12
xf0_0e   f1_0    d0      c12     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_0o   f1_0    d0b     f1      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_1e   f1_1    d0      f2      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_1o   f1_1    d0b     f3      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_2e   f1_2    d0      f4      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_2o   f1_2    d0b     f5      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_3e   f1_3    d0      f6      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_3o   f1_3    d0b     f7      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_4e   f1_4    d0      f8      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_4o   f1_4    d0b     f9      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_5e   f1_5    d0      f10     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_5o   f1_5    d0b     f11     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_6e   f1_6    d0      f12     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_6o   f1_6    d0b     f13     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_7e   f1_7    d0      f14     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_7o   f1_7    d0b     f15     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_0e   f2_0    d1      f1_0    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_0o   f2_0    d1b     f1_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_1e   f2_1    d1      f1_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_1o   f2_1    d1b     f1_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_2e   f2_2    d1      f1_4    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_2o   f2_2    d1b     f1_5    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_3e   f2_3    d1      f1_6    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_3o   f2_3    d1b     f1_7    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2_0e   f3_0    d2      f2_0    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2_0o   f3_0    d2b     f2_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2_1e   f3_1    d2      f2_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2_1o   f3_1    d2b     f2_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3_0e   outn    d3      f3_0    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3_0o   outn    d3b     f3_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwp     outp   vss    3f
cwn     outn   vss    3f
.ends mon_dac
