# ----------------------------------------------------------------------------
# aps_core4.tcl  Magic generator of the central block
# ----------------------------------------------------------------------------
# Run after layout/aps_array4.tcl and layout/aps_column.tcl, which leave
# their cells in $APS_BUILD/mag. Column 0 is the left column.

source [file join [file dirname [info script]] common.tcl]

aps::run {

# ---- parameters -----------------------------------------------------------------

set defaults {
    kit         sky130A
    fet_device  sky130_fd_pr__nfet_g5v0d10v5
    array       aps_array4
    column      aps_column
    columns     4
    bias_w      48.0
    bias_l      2.0
    bias_nf     4
    mb_devices  10
}
set p [aps::parameters $defaults]

aps::check_kit $p
aps::check_device $p fet_device {sky130_fd_pr__nfet_g5v0d10v5}
aps::check_device $p array {aps_array4}
aps::check_device $p column {aps_column}
if {[dict get $p columns] != 4} {
    aps::fail "parameter columns = [dict get $p columns]: aps_core4 has four columns"
}
if {[dict get $p mb_devices] != 10} {
    aps::fail "parameter mb_devices = [dict get $p mb_devices]: MB is ten devices"
}

# Ranges over which the floorplan below was drawn
aps::check_size $p bias_w  32.0 48.0
aps::check_size $p bias_l  1.0  2.0
aps::check_size $p bias_nf 4    4
dict with p {}

set cell  aps_core4
set draft aps_core4_draft
snap internal
aps::clear_cell $cell
set build [aps::build_dir]
addpath [file normalize $build/mag]
set array_lines [aps::cell_lines $array \
    {VDD VSS RST0 RST1 RST2 RST3 RSTD0 RSTD1 RSTD2 RSTD3 SEL0 SEL1 SEL2 SEL3 COL0 COL1 COL2 COL3}]
set column_lines [aps::cell_lines $column \
    {COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS}]
lassign [aps::cell_size $array] array_w array_h
lassign [aps::cell_size $column] column_w column_h

# Each column's COL runs straight up into the array's
set pitch $column_w
if {$array_w != $columns * $pitch} {
    aps::fail "$array is $array_w um wide, not $columns columns of $pitch um"
}
set array_col [lindex [dict get $array_lines COL0] 1]
set column_col [lindex [dict get $column_lines COL] 1]
if {$array_col != $column_col} {
    aps::fail "COL of $column at x = $column_col um does not meet COL0 of $array at $array_col um"
}

# ---- floorplan -------------------------------------------------------------------

set line_w   0.30
set half_w  [expr {$line_w / 2.0}]
set block_w [expr {$columns * $pitch}]

# MB beside the columns in two rows of five, each device drawn as M4 is, so
# the upper row takes the column's VBN and VSS lines straight across
set vbn_y    [lindex [dict get $column_lines VBN] 2]
set finger_w [expr {$bias_w / $bias_nf}]
set per_row  [expr {$mb_devices / 2}]
set mb_gap    0.90
set mb_left  [expr {$block_w + 1.50}]

proc row_geometry {ring_top finger_w l nf x0 count gap} {
    set gate_y [expr {$ring_top - 0.69}]
    set top    [expr {$gate_y - 0.275}]
    set bottom [expr {$top - $finger_w}]
    set y [expr {$bottom + ($finger_w + 0.57) / 2.0 - 0.13}]
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $width / 2.0 + $k * ($width + $gap)}]
        lappend devices [list $x $y [aps::mos_geometry $x $y $finger_w $l $nf]]
    }
    return [dict create devices $devices ring_top $ring_top \
        ring_bot [expr {$bottom - 0.965}] gate_y $gate_y \
        left $x0 right [expr {$x0 + $count * $width + ($count - 1) * $gap}]]
}
set upper [row_geometry [expr {$vbn_y - 0.645}] $finger_w $bias_l $bias_nf \
    $mb_left $per_row $mb_gap]
set lower [row_geometry [dict get $upper ring_bot] $finger_w $bias_l $bias_nf \
    $mb_left $per_row $mb_gap]
set ring_x1 [expr {$mb_left - 0.525}]
set ring_x2 [expr {[dict get $upper right] + 0.525}]
set width   [expr {$ring_x2 + 0.145}]
set height  [expr {$column_h + $array_h}]

# ---- bias reference MB --------------------------------------------------------------

set fet_options {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
set index 0
foreach row [list $upper $lower] {
    foreach device [dict get $row devices] {
        lassign $device x y
        aps::device $draft aps_core4_mb$index $fet_device $x $y \
            [dict merge $fet_options [list w $finger_w l $bias_l nf $bias_nf]]
        incr index
    }
}
aps::flatten_into $draft $cell

# ---- cells -----------------------------------------------------------------------

for {set c 0} {$c < $columns} {incr c} {
    aps::setbox [expr {$c * $pitch}] 0 [expr {$c * $pitch}] 0
    getcell $column child 0 0
    identify XC$c
}
aps::setbox 0 $column_h 0 $column_h
getcell $array child 0 0
identify XARR

# ---- MB wiring -------------------------------------------------------------------


# Sources to each row's ring, drains and gates to IBN on metal2 lanes that
# run from the lower row's drains up to the VBN line
foreach row [list $upper $lower] {
    set drains {}
    foreach device [dict get $row devices] {
        lassign $device x y geometry
        lassign [aps::finger_wiring $geometry [dict get $row ring_bot]] row_drains mid
        lappend drains {*}$row_drains
    }
    aps::rect m2 [expr {[lindex $drains 0] - 0.18}] [expr {$mid - 0.18}] \
        [expr {[lindex $drains end] + 0.18}] [expr {$mid + 0.18}]
    set lower_mid $mid
}
set lower_gate [dict get $lower gate_y]
set upper_gate [dict get $upper gate_y]
foreach device [dict get $upper devices] {
    set contacts [dict get [lindex $device 2] contacts]
    set x [expr {[lindex $contacts 1] + ($bias_l + 0.29) / 2.0}]
    foreach gate_y [list $lower_gate $upper_gate] {
        aps::mcon $x $gate_y
        aps::via1 $x $gate_y
    }
    aps::rect m2 [expr {$x - 0.15}] [expr {$lower_mid - 0.18}] [expr {$x + 0.15}] \
        [expr {$vbn_y + $half_w}]
    aps::via1 $x [expr {$vbn_y + $half_w}]
}

# Closed p-tap rings round both rows, sharing the side between them, each
# contacted at the default size by 30 spots of two cuts, about 10 ohm to the
# substrate in 60 cuts, and not along its whole length, because sign-off
# extraction gives every cut its own resistor
set rings {}
foreach {name row} [list MB_upper $upper MB_lower $lower] {
    set ring [aps::tap_ring $ring_x1 [dict get $row ring_bot] $ring_x2 [dict get $row ring_top]]
    lassign $ring outer inner
    puts [format "aps ring $name outer %.3f %.3f %.3f %.3f inner %.3f %.3f %.3f %.3f" \
        {*}$outer {*}$inner]
}

# ---- lines ----------------------------------------------------------------------------

# VBN and VSS lines of the columns carried across MB
set vss_y [dict get $upper ring_bot]
aps::rect m1 0 [expr {$vss_y - $half_w}] $ring_x2 [expr {$vss_y + $half_w}]
aps::rect m1 0 $vbn_y $ring_x2 [expr {$vbn_y + $line_w}]

# ---- ports ----------------------------------------------------------------------------

# Each label sits on a copy of its cell's own line in this cell
set index 1
foreach name {VDD} {
    lassign [dict get $array_lines $name] layer x1 y1 x2 y2
    aps::rect $layer $x1 [expr {$y1 + $column_h}] $x2 [expr {$y2 + $column_h}]
    aps::pin $name $index $layer $x1 [expr {$y1 + $column_h}] $x2 [expr {$y2 + $column_h}]
    incr index
}
aps::pin VSS $index m1 0 [expr {$vss_y - $half_w}] $ring_x2 [expr {$vss_y + $half_w}]
incr index
aps::pin IBN $index m1 0 $vbn_y $ring_x2 [expr {$vbn_y + $line_w}]
incr index
foreach name {CLP} {
    lassign [dict get $column_lines $name] layer x1 y1 x2 y2
    aps::rect $layer $x1 $y1 $block_w $y2
    aps::pin $name $index $layer $x1 $y1 $block_w $y2
    incr index
}
foreach name {RST0 RST1 RST2 RST3 RSTD0 RSTD1 RSTD2 RSTD3 SEL0 SEL1 SEL2 SEL3} {
    lassign [dict get $array_lines $name] layer x1 y1 x2 y2
    aps::rect $layer $x1 [expr {$y1 + $column_h}] $x2 [expr {$y2 + $column_h}]
    aps::pin $name $index $layer $x1 [expr {$y1 + $column_h}] $x2 [expr {$y2 + $column_h}]
    incr index
}
foreach name {SHS SHSB SHR SHRB} {
    lassign [dict get $column_lines $name] layer x1 y1 x2 y2
    aps::rect $layer $x1 $y1 $block_w $y2
    aps::pin $name $index $layer $x1 $y1 $block_w $y2
    incr index
}
foreach name {OUTS OUTR} {
    lassign [dict get $column_lines $name] layer x1 y1 x2 y2
    for {set c 0} {$c < $columns} {incr c} {
        set dx [expr {$c * $pitch}]
        aps::rect $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        aps::pin $name$c $index $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        incr index
    }
}

# Boundary of the cell
aps::setbox 0 0 $width $height
property FIXED_BBOX [box values]
puts [format "aps cell aps_core4 %.3f %.3f" $width $height]

aps::write_cell $cell
}
