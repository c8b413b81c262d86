* ============================================================================
* monitor.spice : phase-spacing monitor level
* ============================================================================
* The DAC ladder hangs from vdd and takes its window current from the XOR, so
* its span follows the XOR swing.

.subckt monitor in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swap
+ d0 d1 d2 d3 d4 d5 d6 d7 clk q ib en avgp avgn vdd vss

xmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 far swap a b en vdd vss mon_mux
xxor a b avgp avgn vlo ib en vdd vss mon_xor
xdac d0 d1 d2 d3 d4 d5 d6 d7 vdd vlo outp outn vdd vss mon_dac
xcmp avgp avgn outp outn clk q en vdd vss mon_cmp

* wire loads
cw_a    a      vss   4f
cw_b    b      vss   4f
cw_vlo  vlo    vss   5f
cw_outp outp   vss   5f
cw_outn outn   vss   5f
cw_avgp avgp   vss   5f
cw_avgn avgn   vss   5f
.ends monitor
