* ============================================================================
* bias.spice : beta multiplier, temperature trim and mirrors
* ============================================================================

.subckt bias vdd vss en ib_osc0 ib_osc1 ib_osc2 ib_osc3 ib_buf ib_cp ib_mon

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* minimum inverter for the enable
xen_p      enb      en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n      enb      en       vss      vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* 10 uA at 1.24 V source-gate, long for matching
xcore_p1   nbias    pbias    vdd      vdd   sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_p2   pbias    pbias    vdd      vdd   sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wide so the pair stays in weak inversion at 10 uA
xcore_n1   nbias    nbias    vss      vss   sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 8 times the diode, ln 8 sets the PTAT drop
xcore_n2   pbias    nbias    rsource  vss   sky130_fd_pr__nfet_01v8 w=320 l=2 nf=32 ad=46.4 as=46.4 pd=329.28 ps=329.28
* 8.2 kohm: 75 mV of PTAT drop gives 9 uA
xcore_r    rsource  vss      vss      sky130_fd_pr__res_high_po w=1 l=24

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* weak pull-up, about 1.5 uA
xstart_p   kick     enb      vdd      vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half the diode, outruns the pull-up threefold once running
xstart_n   kick     nbias    vss      vss   sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pulls pbias low while kick is high
xstart_i   pbias    kick     vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds kick low when disabled
xstart_off kick     enb      vss      vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Vgs over resistor
* ----------------------------------------------------------------------------
* 10 uA PTAT into the Vgs stack
xctat_p    stack    pbias    vdd      vdd   sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* same size as the core diode, so mid copies nbias
xctat_n5   stack    stack    mid      vss   sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xctat_n3   mid      mid      vss      vss   sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* twice the stack device, for equal current density at 20 uA
xctat_n6   sum      stack    csource  vss   sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
* 26 kohm: Vgs over it gives 22 uA, CTAT
xctat_r    csource  vss      vss      sky130_fd_pr__res_high_po w=1 l=80.5

* 3.4 uA PTAT share, set for flat I R over temperature
xptat_n    sum      nbias    vss      vss   sky130_fd_pr__nfet_01v8 w=15 l=2 nf=4 ad=2.175 as=2.175 pd=16.16 ps=16.16

* ----------------------------------------------------------------------------
* Reference and cascode bias
* ----------------------------------------------------------------------------
* 25 uA unit, short for a low gate voltage above csource
xref_m     refmid   sum      vdd      vdd   sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref_c     sum      pcas     refmid   vdd   sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long diode puts pcas near 0.46 V, main devices at 0.2 V
xcas_p     pcas     pcas     vdd      vdd   sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA for the cascode bias
xcas_n     pcas     nbias    vss      vss   sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* ----------------------------------------------------------------------------
* Ring reference
* ----------------------------------------------------------------------------
* The ring tails mirror the core's PTAT current, not sum. The 1/R current of
* sum is 19 % higher at ff and drove the gated varactor over 1.98 V there.
* PTAT falls when cold and rises at 125 C, where start-up gain is lowest.
* 25 uA at tt, 2.6 times the core diode
xring_n    ring     nbias    vss      vss   sky130_fd_pr__nfet_01v8 w=105 l=2 nf=10 ad=15.225 as=15.225 pd=107.9 ps=107.9
* same unit and cascode as the sum reference
xring_m    ringmid  ring     vdd      vdd   sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xring_c    ring     pcas     ringmid  vdd   sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
* minimum switches, they only hold gates
xoff_n     nbias    enb      vss      vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p1    pbias    en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p2    sum      en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p3    pcas     en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p4    ring     en       vdd      vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* 4 units, 100 uA each, from the ring reference
xosc0_m    osc0m    ring     vdd      vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc0_c    ib_osc0  pcas     osc0m    vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc1_m    osc1m    ring     vdd      vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc1_c    ib_osc1  pcas     osc1m    vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc2_m    osc2m    ring     vdd      vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc2_c    ib_osc2  pcas     osc2m    vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc3_m    osc3m    ring     vdd      vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xosc3_c    ib_osc3  pcas     osc3m    vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 16 units, 400 uA
xbuf_m     bufm     sum      vdd      vdd   sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
xbuf_c     ib_buf   pcas     bufm     vdd   sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
* 4 units, 100 uA
xcp_m      cpm      sum      vdd      vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcp_c      ib_cp    pcas     cpm      vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 2 units, 50 uA
xmon_m     monm     sum      vdd      vdd   sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon_c     ib_mon   pcas     monm     vdd   sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load
cw_sum     sum      vss      10f
cw_pcas    pcas     vss      10f
cw_ring    ring     vss      10f

.ends bias
