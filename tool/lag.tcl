# ----------------------------------------------------------------------------
# lag.tcl  reset lag from the lag bench's reset levels
# ----------------------------------------------------------------------------

namespace eval lag {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable bench   [file join $project bench lag.sp]
    variable core    [file join $project netlist aps_core4.spice]

    # Pattern -> the two levels whose difference is its lag
    variable patterns {
        same     {same_dark     same_bright}
        opposite {opposite_dark opposite_bright}
    }

    # Accuracy settings of the bench, as written in the deck
    variable options_line {.options reltol=1e-6 vntol=1e-9 method=gear gmin=1e-12}
    variable tran_line    {tran $&t_step $&t_stop 0 $&t_max}

    # Agreement of the tight rerun, V
    variable accuracy_limit 5e-6

    # Nets of the trace: photodiode of the measured pixel, its column, VBN
    variable trace_nets {v(xcore.xarr.xp01.pd) v(xcore.col1) v(ibn) v(clp)}
}

# ---- levels ----------------------------------------------------------------

# The four reset levels printed in TEXT, the bench log at PATH: name ->
# volts. Each must be printed exactly once as "name = number", and a line
# that names one of them in another form fails.
proc lag::levels {text path} {
    variable patterns
    set names [concat {*}[dict values $patterns]]
    set printed [ngspice::printed $text $path $names lag]
    set levels [dict create]
    foreach name $names {
        set values [dict get $printed $name]
        if {[llength $values] > 1} {
            error "lag: the bench printed $name twice"
        }
        if {[llength $values] == 0} {
            error "lag: the bench printed no value for $name"
        }
        dict set levels $name [lindex $values 0]
    }
    return $levels
}

# Magnitude of the difference of two reset levels, uV
proc lag::magnitude_uv {dark bright} {
    return [expr {abs($dark - $bright) * 1e6}]
}

# The pattern of greatest lag in LAGS (pattern -> uV), as {pattern uV}
proc lag::worse {lags} {
    return [eq9::greatest $lags "lag: no pattern to compare" "lag of pattern"]
}

# Lag of each pattern and the worse, from the levels: a dict of
# pattern -> uV, with "worse" the greatest
proc lag::figures {levels} {
    variable patterns
    set lags [dict create]
    dict for {pattern names} $patterns {
        lassign $names dark bright
        dict set lags $pattern [lag::magnitude_uv [dict get $levels $dark] [dict get $levels $bright]]
    }
    dict set lags worse [lindex [lag::worse $lags] 1]
    return $lags
}

# Figures from the bench log at PATH
proc lag::from_log {path} {
    return [lag::figures [lag::levels [common::read_file $path "lag: bench log"] $path]]
}

# Whether a rerun's lag agrees with the bench's within the limit: the
# largest difference over the patterns, V, and 1 or 0
proc lag::agreement {bench rerun} {
    variable accuracy_limit
    set largest 0.0
    foreach pattern {same opposite} {
        foreach {run lags} [list bench $bench rerun $rerun] {
            if {![dict exists $lags $pattern]} {
                error "lag: the $run gives no lag for the pattern $pattern"
            }
            eq9::finite "lag of the $run, pattern $pattern" [dict get $lags $pattern]
        }
        set difference [expr {abs([dict get $bench $pattern] - [dict get $rerun $pattern]) * 1e-6}]
        set largest [expr {max($largest, $difference)}]
    }
    return [list $largest [expr {$largest <= $accuracy_limit}]]
}

# ---- deck by hand ----------------------------------------------------------

# Replace the one line equal to OLD in LINES by NEW, or fail
proc lag::replace_line {lines old new} {
    set index [lsearch -exact $lines $old]
    if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $lines $old] >= 0} {
        error "lag: the bench does not hold exactly one line '$old'"
    }
    return [lreplace $lines $index $index $new]
}

# The bench deck for a run by hand. SETTINGS may hold reltol, step (the
# largest time step, s), ibn (A into IBN), bitline (F added on every
# column), clamp (0 holds CLP low) and trace (a file stem: each frame's
# nets are written to STEM_N.txt).
proc lag::deck {context settings} {
    variable bench
    variable options_line
    variable tran_line
    variable trace_nets
    # continuation lines joined, so that a replaced source loses its tail
    set lines [spice::lines $bench]

    # accuracy
    if {[dict exists $settings reltol] || [dict exists $settings step]} {
        set timing [common::row_timing]
        set reltol [expr {[dict exists $settings reltol] ? [dict get $settings reltol] : 1e-6}]
        set step   [expr {[dict exists $settings step] ? [dict get $settings step]
            : [dict get $timing t_max]}]
        set lines [lag::replace_line $lines $options_line \
            ".options reltol=$reltol vntol=1e-9 method=gear gmin=$ngspice::gmin"]
        set new_tran [format "tran %g %g 0 %g" [dict get $timing t_step] \
            [dict get $timing t_stop] $step]
        while {[lsearch -exact $lines $tran_line] >= 0} {
            set index [lsearch -exact $lines $tran_line]
            set lines [lreplace $lines $index $index $new_tran]
        }
    }

    # bias current into IBN
    if {[dict exists $settings ibn]} {
        set lines [lag::replace_line $lines "Ibn   vdd   ibn  {i_ibn}" \
            [format "Ibn   vdd   ibn  %g" [dict get $settings ibn]]]
    }

    # clamp held off
    if {[dict exists $settings clamp] && ![dict get $settings clamp]} {
        set index [lsearch -glob $lines {Vclp *}]
        if {$index < 0} {
            error "lag: the bench has no clamp source Vclp"
        }
        set lines [lreplace $lines $index $index "Vclp   clp   0  0"]
    }

    # trace of each frame
    if {[dict exists $settings trace]} {
        set frame 0
        set traced {}
        foreach line $lines {
            lappend traced $line
            if {[string match {tran *} $line]} {
                incr frame
                lappend traced "wrdata [dict get $settings trace]_$frame.txt [join $trace_nets]"
            }
        }
        set lines $traced
    }

    # added bitline
    set added {}
    if {[dict exists $settings bitline]} {
        foreach column {0 1 2 3} {
            lappend added "Cbitline$column xcore.col$column 0 [dict get $settings bitline]"
        }
    }
    return [lag::by_hand $lines $context $added]
}

# True when aps_core4 in NETLIST holds no instance of aps_array4, as in
# the flat netlist that signoff extracts
proc lag::flat {netlist} {
    set circuits [spice::subcircuits $netlist]
    set core [lsearch -inline -nocase [dict keys $circuits] aps_core4]
    if {$core eq ""} {
        error "lag: $netlist has no subcircuit aps_core4"
    }
    foreach instance [dict get $circuits $core] {
        if {[string equal -nocase [lindex $instance 0] aps_array4]} {
            return 0
        }
    }
    return 1
}

# Net names of the array in LINES as the flat netlist spells them
# (xcore.xarr.xp01.pd becomes xcore.xarr_xp01_pd), as signoff renames them
# in its own runs
proc lag::flat_names {lines} {
    return [lmap line $lines {
        regsub -all -nocase {\mxcore\.xarr\.(xp[0-9]+)\.([a-z0-9_]+)} $line \
            {xcore.xarr_\1_\2}
    }]
}

# Bench LINES for a run by hand: the corner's models, VDD and the context's
# netlist, then ADDED lines, after the title line. The run folder lies
# elsewhere, so an include of the bench folder is made absolute. The bench
# must state the tool's gmin. On a flat netlist the array's nets are
# renamed.
proc lag::by_hand {lines context {added {}}} {
    variable bench

    # The bench's own gmin must be the tool's
    set gmin [ngspice::stated_gmin $lines "lag: the bench by hand"]
    if {$gmin != $ngspice::gmin} {
        error "lag: the bench by hand states gmin=$gmin, not the tool's $ngspice::gmin"
    }
    set circuit [list {*}[dict get $context header] \
        ".param vdd = [dict get $context vdd]" ".include [dict get $context netlist]" {*}$added]
    set lines [lmap line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            set line ".include [file join [file dirname $bench] $path]"
        }
        set line
    }]
    if {[lag::flat [dict get $context netlist]]} {
        set lines [lag::flat_names $lines]
    }
    return [join [concat [lrange $lines 0 0] $circuit [lrange $lines 1 end]] \n]
}

# Run the bench by hand in run folder NAME: the figures of lag::figures,
# with the levels beside them under "levels"
proc lag::run {context name settings} {
    set folder [ngspice::run $name [lag::deck $context $settings]]
    set text [ngspice::operating_point $folder "lag: run $name"]
    set levels [lag::levels $text [file join $folder ngspice.log]]
    set result [lag::figures $levels]
    dict set result levels $levels
    dict set result folder $folder
    return $result
}

# ---- command ---------------------------------------------------------------

# With --log, the figures of a lag bench log (signoff's post step);
# otherwise the bench is run by hand at a corner, with its settings changed
proc lag::command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {log corner process temp passives netlist reltol step bitline clamp trace}]
    if {[dict exists $options log]} {
        if {[dict size $options] != 1} {
            error "--log takes no other option"
        }
        lag::print_figures [lag::from_log [dict get $options log]]
        return
    }
    if {![dict exists $options netlist]} {
        dict set options netlist $lag::core
    }
    set context [setup::context lag $options]
    setup::prepare $context
    set settings [dict create]
    foreach name {reltol step bitline} {
        if {[dict exists $options $name]} {
            dict set settings $name [setup::number --$name [dict get $options $name]]
        }
    }
    if {[dict exists $options clamp]} {
        set clamp [dict get $options clamp]
        if {$clamp ni {on off}} {
            error "--clamp is on or off, not '$clamp'"
        }
        dict set settings clamp [expr {$clamp eq "on"}]
    }
    if {[dict exists $options trace]} {
        dict set settings trace [file normalize [dict get $options trace]]
    }
    set result [lag::run $context bench $settings]
    lag::print_figures $result
    dict for {name value} [dict get $result levels] {
        setup::figure $name $value %.9f
    }
    setup::by_hand_note lag $context [dict get $result folder]
    common::speed $start
}

proc lag::print_figures {result} {
    setup::figure lag_same_uv     [dict get $result same] %.3f
    setup::figure lag_opposite_uv [dict get $result opposite] %.3f
    setup::figure lag_uv          [dict get $result worse] %.3f
}

# The lag pair at the bench's settings and again at reltol 1e-7 with half
# the step; fails when they differ by more than the limit
proc lag::accuracy_command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist}]
    if {![dict exists $options netlist]} {
        dict set options netlist $lag::core
    }
    set context [setup::context lagaccuracy $options]
    setup::prepare $context
    set step [expr {[dict get [common::row_timing] t_max] / 2.0}]
    set bench [lag::run $context bench {}]
    set tight [lag::run $context tight [dict create reltol 1e-7 step $step]]
    lassign [lag::agreement $bench $tight] difference agrees
    foreach pattern {same opposite} {
        setup::figure lag_${pattern}_uv       [dict get $bench $pattern] %.3f
        setup::figure lag_${pattern}_tight_uv [dict get $tight $pattern] %.3f
    }
    setup::figure accuracy_uv [expr {$difference * 1e6}] %.3f
    setup::note "tight rerun at reltol 1e-7 and a [format %g [expr {$step * 1e9}]] ns step,\
        corner [dict get $context corner]\
        at [dict get $context temp] C"
    common::speed $start
    if {!$agrees} {
        error [format "the lag pair moved %.3f uV in the tight rerun, more than %.0f uV" \
            [expr {$difference * 1e6}] [expr {$lag::accuracy_limit * 1e6}]]
    }
}
