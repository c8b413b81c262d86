* ============================================================================
* div24.spice : feedback divider, 2.4 GHz to 100 MHz
* ============================================================================

.subckt div24 clk out vdd vss
* three halvings
xd1    clk   c1    c1b   vdd   vss   div2_tspc
xd2    c1    c2    c2b   vdd   vss   div2_tspc
xd3    c2    c3    c3b   vdd   vss   div2_tspc

* divide by three to the reference rate
xd4    c3    out   vdd   vss   div3_tspc

* wire load
cw1    c1    vss   2f
cw2    c2    vss   2f
cw3    c3    vss   2f
.ends div24
