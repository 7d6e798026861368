# ----------------------------------------------------------------------------
# extract.tcl  Magic extraction of a built cell to SPICE
# ----------------------------------------------------------------------------
# Run with APS_CELL set; reads $APS_BUILD/mag and writes $APS_BUILD/ext.

source [file join [file dirname [info script]] common.tcl]

aps::run {
if {![info exists ::env(APS_CELL)] || $::env(APS_CELL) eq ""} {
    aps::fail "APS_CELL is not set"
}
set cell  $::env(APS_CELL)
set build [aps::build_dir]
if {![file exists $build/mag/$cell.mag]} {
    aps::fail "$build/mag/$cell.mag is missing"
}
file mkdir $build/ext
addpath [file normalize $build/mag]
load $cell -silent
select top cell
lassign [box values] x1 y1 x2 y2
set info [open $build/ext/$cell.bbox w]
puts $info [format "%.3f %.3f %.3f %.3f" [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
    [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
close $info
cd $build/ext
extract all
ext2spice lvs
ext2spice -o $cell.spice
}
