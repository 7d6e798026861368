#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lag_bitline.tcl  reset lag against added bitline capacitance
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {common ngspice setup plot} {
    source [file join $project tool $part.tcl]
}

set tool    [file join $project bin aropixelsizer]
set table   [file join $project build study lag_bitline.txt]
set script  [file join $project build study lag_bitline.gp]
set png     [file join $project doc lag_bitline.png]

set corners   {ff_hot ss_cold}
set clamps    {on off}
set bitlines  {0 0.1 0.2 0.3 0.5 0.7 1.0}
set limit_uv  50
# tool runs at a time
set parallel  4
set names     {lag_same_uv lag_opposite_uv lag_uv}

# ---- cases -----------------------------------------------------------------

set cases {}
foreach corner $corners {
    foreach clamp $clamps {
        foreach pf $bitlines {
            lappend cases [list $corner $clamp $pf]
        }
    }
}

# Arguments of the tool for one case; 0 pF is the bench without --bitline
proc arguments {case} {
    lassign $case corner clamp pf
    set words [list lag --corner $corner --clamp $clamp]
    if {$pf > 0} {
        lappend words --bitline [format %g [expr {$pf * 1e-12}]]
    }
    return $words
}

# Figures of one finished run, or an error naming the case; every line of
# the output must be a figure or a note
proc figures {case output} {
    global names
    set printed [setup::read_figures $output "lag_bitline: case $case, output"]
    set values [dict create]
    foreach name $names {
        if {![dict exists $printed $name] || [llength [dict get $printed $name]] != 1} {
            error "lag_bitline: case $case gave no single $name:\n$output"
        }
        dict set values $name [lindex [dict get $printed $name] 0]
    }
    return $values
}

# ---- runs ------------------------------------------------------------------

# Sourced by the tests for its reader alone
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

# Every case must run
set results [dict create]
dict for {case run} [setup::tool_runs $tool $cases $parallel arguments] {
    lassign $run failed output
    if {$failed} {
        error "lag_bitline: case $case failed:\n$output"
    }
    dict set results $case [figures $case $output]
}

# ---- table -----------------------------------------------------------------

file mkdir [file dirname $table]
set rows [list [format "%-8s %-5s %10s %12s %16s %10s" \
    corner clamp bitline_pf lag_same_uv lag_opposite_uv lag_uv]]
foreach case $cases {
    lassign $case corner clamp pf
    set values [dict get $results $case]
    lappend rows [format "%-8s %-5s %10.1f %12.3f %16.3f %10.3f" $corner $clamp $pf \
        [dict get $values lag_same_uv] [dict get $values lag_opposite_uv] \
        [dict get $values lag_uv]]
}
set file [open $table w]
puts $file [join $rows \n]
close $file
puts [join $rows \n]

# Largest bitline below which every point holds the limit
puts ""
foreach corner $corners {
    foreach clamp $clamps {
        set largest none
        foreach pf $bitlines {
            if {[dict get $results [list $corner $clamp $pf] lag_uv] > $limit_uv} {
                break
            }
            set largest "$pf pF"
        }
        puts [format "%-8s clamp %-3s  largest bitline holding %d uV: %s" \
            $corner $clamp $limit_uv $largest]
    }
}

# ---- figure ----------------------------------------------------------------

set lines {}
lappend lines "set terminal pngcairo size 900,650 noenhanced font 'sans,11'"
lappend lines "set output '$png'"
lappend lines "set title 'bench/study/lag_bitline.tcl, lag bench by hand at ff_hot and ss_cold'"
lappend lines "set xlabel 'added bitline capacitance (pF)'"
lappend lines "set ylabel 'lag, worse pattern (uV)'"
lappend lines "set logscale y"
lappend lines "set grid"
lappend lines "set key top left"
lappend lines "set xrange \[0:1.05\]"
set plots {}
foreach corner $corners {
    foreach clamp $clamps {
        set block [string map {_ {}} "\$${corner}_$clamp"]
        lappend lines "$block << EOD"
        foreach pf $bitlines {
            lappend lines "$pf [dict get $results [list $corner $clamp $pf] lag_uv]"
        }
        lappend lines "EOD"
        set dash [expr {$clamp eq "on" ? 1 : 2}]
        lappend plots "$block using 1:2 with linespoints linewidth 2 dashtype $dash\
            title '$corner, clamp $clamp'"
    }
}
lappend plots "$limit_uv with lines linecolor rgb 'black' dashtype 3 title 'limit $limit_uv uV'"
lappend lines "plot [join $plots {, }]"
lappend lines "unset output"

set file [open $script w]
puts $file [join $lines \n]
close $file
plot::draw $script $png
puts "\nwrote $table and $png"
