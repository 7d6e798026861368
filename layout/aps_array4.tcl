# ----------------------------------------------------------------------------
# aps_array4.tcl  Magic generator of the 4 x 4 pixel array
# ----------------------------------------------------------------------------
# Run after layout/aps_pixel.tcl, which leaves aps_pixel.mag in $APS_BUILD/mag.
# Row 0 is the bottom row and column 0 the left column.

source [file join [file dirname [info script]] common.tcl]

aps::run {

# ---- parameters -----------------------------------------------------------------

set defaults {
    kit    sky130A
    pixel  aps_pixel
    rows   4
    cols   4
}
set p [aps::parameters $defaults]
aps::check_kit $p
aps::check_device $p pixel {aps_pixel}
foreach key {rows cols} {
    if {[dict get $p $key] != 4} {
        aps::fail "parameter $key = [dict get $p $key]: aps_array4 is 4 x 4"
    }
}
dict with p {}

set cell aps_array4
snap internal
aps::clear_cell $cell
set build [aps::build_dir]
if {![file exists $build/mag/$pixel.mag]} {
    aps::fail "$build/mag/$pixel.mag is missing: build aps_pixel first"
}
addpath [file normalize $build/mag]
load $pixel -silent
select top cell
set bbox [box values]
set pitch_x [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set pitch_y [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
if {[lindex $bbox 0] != 0 || [lindex $bbox 1] != 0} {
    aps::fail "$pixel does not start at the origin"
}

# ---- placement -------------------------------------------------------------------

# Each pixel abuts its neighbours on the pitch of its own boundary
load $cell -silent
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        aps::setbox $x $y $x $y
        getcell $pixel child 0 0
        identify P$r$c
    }
}

# ---- ports ---------------------------------------------------------------------------

# Each label sits on a copy of the pixel's own line in this cell
set lines [aps::pixel_lines $pixel]
set index 1
foreach name {VDD VSS} {
    lassign [dict get $lines $name] layer x1 y1 x2 y2
    aps::rect $layer $x1 $y1 $x2 $y2
    aps::pin $name $index $layer $x1 $y1 $x2 $y2
    incr index
}
foreach name {RST RSTD SEL} {
    lassign [dict get $lines $name] layer x1 y1 x2 y2
    for {set r 0} {$r < $rows} {incr r} {
        set dy [expr {$r * $pitch_y}]
        aps::rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
        aps::pin $name$r $index $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
        incr index
    }
}
lassign [dict get $lines COL] layer x1 y1 x2 y2
for {set c 0} {$c < $cols} {incr c} {
    set dx [expr {$c * $pitch_x}]
    aps::rect $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    aps::pin COL$c $index $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    incr index
}

aps::write_cell $cell
}
