# ============================================================================
# devices.tcl : kit device cells for the ring element layout
# ============================================================================

# Run in build/layout, which receives the .mag files and devices.gds:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/devices.tcl

# ----------------------------------------------------------------------------
# Generator wrapper
# ----------------------------------------------------------------------------

# Poly contacts on top only, each device in its own tap ring
set mos_options {topc 1 botc 0 guard 1}

# At l 0.15 the kit alternates the contacts between both ends of the fingers.
set alternate {botc 1}

# Start from an empty cell: load would reopen a .mag left by an earlier run.
proc device {name kind params} {
    file delete -force $name.mag
    load $name -quiet
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
}

proc nfet {name w l nf {more {}}} {
    device $name sky130_fd_pr__nfet_01v8 [dict merge $::mos_options [list w $w l $l nf $nf] $more]
}

proc pfet {name w l nf} {
    device $name sky130_fd_pr__pfet_01v8 [dict merge $::mos_options [list w $w l $l nf $nf]]
}

proc mim {name w l} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
}

# No guard ring: the resistors sit in the element's own tapped substrate.
proc resistor {name l} {
    device $name sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l guard 0]
}

# ----------------------------------------------------------------------------
# Transistors (w is per finger)
# ----------------------------------------------------------------------------

# At l 0.25 the contacts still clear 0.21 in one row, so the pair keeps one gate bar.
nfet pair_fet    10   0.25 8 {min_allc 0}
nfet diode_fet   2    0.5  1
nfet tail_fet    2    0.5  25
nfet dsw_fet     1    0.15 1
# The enable is ten fingers of 2.5 um, so that no stripe carries over 1 mA/um.
nfet en_fet      2.5  0.15 10 $alternate
nfet inv_nfet    0.65 0.15 1
pfet inv_pfet    1.3  0.15 1
nfet switch0_fet 6    0.15 1
nfet switch1_fet 6    0.15 2 $alternate
nfet switch2_fet 6    0.15 4 $alternate
nfet switch3_fet 6    0.15 8 $alternate
# gated and low slices share one cell
nfet gated_var   5    0.5  6
nfet middle_var  5.5  0.5  4

# ----------------------------------------------------------------------------
# Capacitors and resistors
# ----------------------------------------------------------------------------

mim  cib_mim    15.66 15.66
mim  bit0_mim   4.1   4.1
mim  bit1_mim   4.1   8.35
mim  bit2_mim   8.35  8.35
mim  bit3_mim   8.35  16.85
mim  fix_mim    8.1   8.1
mim  cross_mim  9.0   9.0
mim  couple_mim 15.4  15.4
mim  middle_mim 13.3  13.3
mim  bias_mim   10    10

resistor lift_res 40
resistor div_res  20

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load devices -quiet
set column 0
foreach cell {pair_fet diode_fet tail_fet dsw_fet en_fet inv_nfet inv_pfet
              switch0_fet switch1_fet switch2_fet switch3_fet gated_var middle_var
              cib_mim bit0_mim bit1_mim bit2_mim bit3_mim fix_mim cross_mim
              couple_mim middle_mim bias_mim lift_res div_res} {
    box values ${column}um 0 ${column}um 0
    getcell $cell
    incr column 60
}
save devices
gds write devices.gds
quit -noprompt
