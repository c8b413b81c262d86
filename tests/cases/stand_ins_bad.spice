* ============================================================================
* stand_ins_bad.spice : known-bad cell for tests/test_kit_devices.py
* ============================================================================
* Every element below whose name starts with "bad" stands in for devices and
* must be found; the others are kit devices, a project cell or named wire
* loads, and must pass.

.subckt stand_ins_bad a b vdd vss
xgood    b       a       vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xgoodsc  a       vss     vss     vdd     vdd     b       sky130_fd_sc_hd__inv_1
xgoodcell a b vdd vss
+ mon_xor_like
cwgood   a       vss     2f
cx_good  a       b       1f
* a plain capacitor standing for gates, as bc's load once did
cbad     b       vss     6f
rbad     a       b       1k
lbad     a       b       1n
vbad     a       vss     0.9
ibad     vdd     a       10u
ebad     b       vss     a       vss     2
gbad     b       vss     a       vss     1m
bbad     b       vss     v = v(a) * 2
swbad    a       b       vdd     vss     sw_model
dbad     a       vss     some_diode
xbad     a       b       ideal_amplifier
.model   sw_model sw vt=0.9
.ends stand_ins_bad

.subckt mon_xor_like a b vdd vss
cwload   a       vss     1f
.ends mon_xor_like
