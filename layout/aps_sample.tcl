# ----------------------------------------------------------------------------
# aps_sample.tcl  Magic generator of one column sample branch
# ----------------------------------------------------------------------------
# Run with: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/aps_sample.tcl
# Overrides come from APS_PARAMS as key and value pairs; output goes to
# $APS_BUILD (default build).

source [file join [file dirname [info script]] common.tcl]

aps::run {

# ---- parameters -----------------------------------------------------------------

set defaults {
    kit         sky130A
    fet_device  sky130_fd_pr__nfet_g5v0d10v5
    cap_device  sky130_fd_pr__cap_mim_m3_1
    switch_w    0.84
    switch_l    0.5
    dummy_w     0.42
    dummy_l     0.5
    cap_units   4
    cap_w       9.5
    cap_l       25.61
}
set p [aps::parameters $defaults]

aps::check_kit $p
aps::check_device $p fet_device {sky130_fd_pr__nfet_g5v0d10v5}
aps::check_device $p cap_device {sky130_fd_pr__cap_mim_m3_1}

# Ranges over which the floorplan below was drawn
aps::check_size $p switch_w  0.42 1.2
aps::check_size $p switch_l  0.5  0.5
aps::check_size $p dummy_w   0.42 0.6
aps::check_size $p dummy_l   0.5  0.5
aps::check_size $p cap_units 2    6
aps::check_size $p cap_w     9.5  9.5
aps::check_size $p cap_l     10.0 30.0
if {[dict get $p cap_units] != round([dict get $p cap_units])} {
    aps::fail "parameter cap_units = [dict get $p cap_units] is not a whole number"
}
dict with p {}

set cell  aps_sample
set draft aps_sample_draft
snap internal
aps::clear_cell $cell

# ---- floorplan -------------------------------------------------------------------

# Vertical lines on metal2 at the pixel's x positions of VSS and COL; OUT
# leaves at the bottom on its own lane, and the lane beside it is kept free
# so that aps_column can carry the other branch's output past this one
set pitch    12.0
set line_w    0.30
set half_w   [expr {$line_w / 2.0}]
set vss_x     0.10
set col_x    10.95
set out_x     8.40
set feed_x    9.30

# MiM stack at the bottom, the units one above the other on one met3
# plate; the gap between the units must stay at least 0.84 um (capm.2a)
set cap_x     6.00
set cap_base  0.70
set cap_gap   1.20
set plate_over 0.50
set cap_pitch [expr {$cap_l + $cap_gap}]
set cap_top   [expr {$cap_base + $cap_units * $cap_l + ($cap_units - 1) * $cap_gap}]
set plate_top [expr {$cap_top + $plate_over}]

# The met3 island that takes OUT up to the top plates keeps 1.34 um from
# every MiM (capm.11), which the joined plate does not need
set island_y  [expr {$cap_top + 1.34 + 0.40}]

# Switch and dummy above the island, their gates up to SH and SHB at the top
set bar_y     [expr {$island_y + 0.70}]
set switch_x  9.80
set dummy_x   7.20
set tap_x     1.50
set dev_bot   [expr {$bar_y + 0.65}]
set dev_top   [expr {$dev_bot + max($switch_w, $dummy_w)}]
set sh_y      [expr {$dev_top + 0.85}]
set shb_y     [expr {$sh_y + 0.70}]
set height    [expr {$shb_y + $line_w + 0.30}]

proc fet_centre {x bottom w} {
    return [list $x [expr {$bottom + ($w + 0.57) / 2.0 - 0.13}]]
}
lassign [fet_centre $switch_x $dev_bot $switch_w] sw_x sw_y
lassign [fet_centre $dummy_x $dev_bot $dummy_w] dm_x dm_y
set gs [aps::mos_geometry $sw_x $sw_y $switch_w $switch_l 1]
set gd [aps::mos_geometry $dm_x $dm_y $dummy_w $dummy_l 1]

# ---- devices ---------------------------------------------------------------------

set fet_options {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
aps::device $draft aps_sample_ms $fet_device $sw_x $sw_y \
    [dict merge $fet_options [list w $switch_w l $switch_l nf 1]]
aps::device $draft aps_sample_md $fet_device $dm_x $dm_y \
    [dict merge $fet_options [list w $dummy_w l $dummy_l nf 1]]

# One MiM unit drawn once and placed cap_units times
set unit_options [list w $cap_w l $cap_l nx 1 ny 1 bconnect 0 tconnect 1]
for {set k 0} {$k < $cap_units} {incr k} {
    set y [expr {$cap_base + $cap_l / 2.0 + $k * $cap_pitch}]
    if {$k == 0} {
        aps::device $draft aps_sample_cap $cap_device $cap_x $y $unit_options
    } else {
        aps::setbox $cap_x $y $cap_x $y
        getcell aps_sample_cap child 0 0
    }
}
aps::flatten_into $draft $cell

# ---- storage plate ---------------------------------------------------------------

# Bottom plates as one met3 plate across the cell, joined by abutment
aps::rect m3 0 0 $pitch $plate_top

# Top plates joined on metal4 and taken up to the island
set strap_x1 [expr {$out_x - 0.40}]
set strap_x2 [expr {$out_x + $line_w + 0.40}]
aps::rect m4 $strap_x1 [expr {$cap_base + 0.30}] $strap_x2 [expr {$island_y + 0.25}]

# ---- output ----------------------------------------------------------------------

# Island with via2 and via3 on the OUT lane
set out_c [expr {$out_x + $half_w}]
aps::rect m3 [expr {$out_c - 0.30}] [expr {$island_y - 0.30}] \
    [expr {$out_c + 0.30}] [expr {$island_y + 0.30}]
aps::setbox [expr {$out_c - 0.14}] [expr {$island_y - 0.14}] \
    [expr {$out_c + 0.14}] [expr {$island_y + 0.14}]
sky130::via2_draw
aps::setbox [expr {$out_c - 0.16}] [expr {$island_y - 0.16}] \
    [expr {$out_c + 0.16}] [expr {$island_y + 0.16}]
sky130::via3_draw

# OUT bar on metal1 under the devices, joining the switch's source and both
# sides of the dummy, down to the OUT lane
lassign [dict get $gs contacts] sw_s sw_d
lassign [dict get $gd contacts] dm_a dm_b
set sw_bot [dict get $gs bottom]
set dm_bot [dict get $gd bottom]
foreach {x bottom} [list $sw_s $sw_bot $dm_a $dm_bot $dm_b $dm_bot] {
    aps::rect locali [expr {$x - 0.085}] [expr {$bar_y - 0.085}] \
        [expr {$x + 0.085}] $bottom
    aps::mcon $x $bar_y
}
aps::rect m1 [expr {$dm_a - 0.145}] [expr {$bar_y - 0.145}] \
    [expr {$sw_s + 0.145}] [expr {$bar_y + 0.145}]
aps::via1 $out_c $bar_y
aps::rect m2 $out_x 0 [expr {$out_x + $line_w}] [expr {$bar_y + 0.18}]

# ---- switch ----------------------------------------------------------------------

# Drain to the COL lane
set sw_mid [expr {($sw_bot + [dict get $gs top]) / 2.0}]
aps::mcon $sw_d $sw_mid vert
aps::via1 [expr {$col_x + $half_w}] $sw_mid
aps::rect m1 [expr {$sw_d - 0.115}] [expr {$sw_mid - 0.145}] \
    [expr {$col_x + $line_w}] [expr {$sw_mid + 0.145}]

# Gates up to SH and SHB
aps::rect locali [expr {$sw_x - 0.085}] [dict get $gs gate_y] \
    [expr {$sw_x + 0.085}] [expr {$sh_y + $half_w}]
aps::mcon $sw_x [expr {$sh_y + $half_w}]
aps::rect locali [expr {$dm_x - 0.085}] [dict get $gd gate_y] \
    [expr {$dm_x + 0.085}] [expr {$shb_y + $half_w}]
aps::mcon $dm_x [expr {$shb_y + $half_w}]

# ---- substrate tap ---------------------------------------------------------------

# Body of the switch and dummy, tied to the VSS lane
set tap_y [expr {($dev_bot + $dev_top) / 2.0}]
aps::setbox [expr {$tap_x - 0.085}] [expr {$tap_y - 0.30}] \
    [expr {$tap_x + 0.085}] [expr {$tap_y + 0.30}]
sky130::mvsubconn_draw
aps::mcon $tap_x $tap_y vert
aps::via1 [expr {$vss_x + $half_w}] $tap_y
aps::rect m1 [expr {$vss_x + $half_w}] [expr {$tap_y - 0.145}] \
    [expr {$tap_x + 0.115}] [expr {$tap_y + 0.145}]

# ---- lines -----------------------------------------------------------------------

foreach y [list $sh_y $shb_y] {
    aps::rect m1 0 $y $pitch [expr {$y + $line_w}]
}
foreach x [list $vss_x $col_x] {
    aps::rect m2 $x 0 [expr {$x + $line_w}] $height
}

# VSS lane to the plate
for {set k 0} {$k < $cap_units} {incr k} {
    set y [expr {$cap_base + $cap_l / 2.0 + $k * $cap_pitch}]
    aps::setbox [expr {$vss_x + $half_w - 0.14}] [expr {$y - 0.14}] \
        [expr {$vss_x + $half_w + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# ---- ports -----------------------------------------------------------------------

aps::pin COL 1 m2 $col_x 0 [expr {$col_x + $line_w}] $height
aps::pin SH  2 m1 0 $sh_y  $pitch [expr {$sh_y + $line_w}]
aps::pin SHB 3 m1 0 $shb_y $pitch [expr {$shb_y + $line_w}]
aps::pin OUT 4 m2 $out_x 0 [expr {$out_x + $line_w}] [expr {$bar_y + 0.18}]
aps::pin VSS 5 m2 $vss_x 0 [expr {$vss_x + $line_w}] $height

# Boundary of the cell for abutment
aps::setbox 0 0 $pitch $height
property FIXED_BBOX [box values]
puts [format "aps cell aps_sample %.3f %.3f" $pitch $height]

aps::write_cell $cell
}
