#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lag_trace.tcl  reset window of the lag bench at ff_hot
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {common ngspice plot} {
    source [file join $project tool $part.tcl]
}

set stem    [file join $project build study trace]
set script  [file join $project build study lag_trace.gp]
set png     [file join $project doc lag_reset_ff_hot.png]
set nets    {v(xcore.xarr.xp01.pd) v(xcore.col1) v(ibn) v(clp)}
set window  {2.9 4.5}
set frames  {1 bright 2 dark}

# ---- run -------------------------------------------------------------------

file mkdir [file dirname $stem]
puts [exec tclsh [file join $project bin aropixelsizer] lag --corner ff_hot --trace $stem 2>@1]

# ---- data ------------------------------------------------------------------

# Inline blocks of the window, time in us
lassign $window from to
set lines {}
foreach {frame name} $frames {
    set trace [ngspice::read_table ${stem}_$frame.txt time $nets]
    lappend lines "\$$name << EOD"
    foreach t [dict get $trace time] pd [dict get $trace [lindex $nets 0]] \
        col [dict get $trace [lindex $nets 1]] vbn [dict get $trace [lindex $nets 2]] {
        set us [expr {$t * 1e6}]
        if {$us >= $from && $us <= $to} {
            lappend lines [format "%.6f %.12g %.12g %.12g" $us $pd $col $vbn]
        }
    }
    lappend lines "EOD"
}

# ---- figure ----------------------------------------------------------------

lappend lines "set terminal pngcairo size 900,900 noenhanced font 'sans,11'"
lappend lines "set output '$png'"
lappend lines "set multiplot layout 3,1 title 'aropixelsizer lag --corner ff_hot --trace,\
    same pattern, reset window $from to $to us'"
lappend lines "set grid" "set xrange \[$from:$to\]" "set key top right"
lappend lines "set lmargin 12" "set format x ''"
set panels {2 {V(PD) of row 0, column 1 (V)} 3 {COL1 (V)} 4 {VBN (V)}}
foreach {column label} $panels {
    if {$column == 4} {
        lappend lines "set format x '%g'" "set xlabel 'time (us)'"
    }
    lappend lines "set ylabel '$label'"
    lappend lines "plot \$bright using 1:$column with lines linewidth 2 title 'bright previous frame',\
        \$dark using 1:$column with lines linewidth 2 dashtype 2 title 'dark previous frame'"
}
lappend lines "unset multiplot" "unset output"

set file [open $script w]
puts $file [join $lines \n]
close $file
plot::draw $script $png
puts "wrote $png"
