# ----------------------------------------------------------------------------
# buildreport.tcl  short report of the built cells
# ----------------------------------------------------------------------------

foreach part {common spice} {
    source [file join [file dirname [info script]] $part.tcl]
}

proc fail {message} {
    puts stderr "buildreport: $message"
    exit 1
}

if {$argc == 0} {
    fail "no cell named; usage: tclsh tool/buildreport.tcl CELL ..."
}

# Bounding box and netlist of each cell, written by layout/extract.tcl

set build build
if {[info exists env(APS_BUILD)] && $env(APS_BUILD) ne ""} {
    set build $env(APS_BUILD)
}

puts [format "%-12s %9s %9s %8s  %s" cell width_um height_um devices "by model"]
foreach cell $argv {
    set bbox_file  $build/ext/$cell.bbox
    set spice_file $build/ext/$cell.spice
    foreach path [list $bbox_file $spice_file] {
        if {![file exists $path]} {
            fail "$path is missing"
        }
    }
    set bbox [string trim [common::read_file $bbox_file "bounding box"]]
    set numbers [lmap value $bbox {string is double -strict $value}]
    if {[llength $bbox] != 4 || 0 in $numbers} {
        fail "$bbox_file does not hold four numbers"
    }
    lassign $bbox x1 y1 x2 y2
    if {[catch {spice::device_counts $spice_file $cell} counts]} {
        fail $counts
    }
    set total 0
    set parts {}
    foreach model [lsort [dict keys $counts]] {
        set n [dict get $counts $model]
        incr total $n
        lappend parts "[string map {sky130_fd_pr__ {}} $model] $n"
    }
    puts [format "%-12s %9.3f %9.3f %8d  %s" $cell [expr {$x2 - $x1}] \
        [expr {$y2 - $y1}] $total [join $parts {, }]]
}
