# ----------------------------------------------------------------------------
# pixel.tcl  gain, floor and swing from the pixel bench
# ----------------------------------------------------------------------------

namespace eval pixel {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable bench   [file join $project bench pixel.sp]
    variable core    [file join $project netlist aps_core4.spice]

    # Follower sweep of the bench, and the names it must define
    variable sweep_file  [file join $project bench pixel_sweep.sp]
    variable sweep_names {sweep_from sweep_to sweep_settle sweep_time}

    # Largest distance of the level's point from the stop time, s
    variable time_tolerance 1e-12

    # Gain point below the reset level, V
    variable gain_offset 0.1

    # Largest difference of PD from the forcing source in the sweep, V
    variable forcing_tolerance 1e-3
}

# ---- figures ---------------------------------------------------------------

# Window of the bench's trace: the stop time of the row timing, and the
# start, turn and end of the ramps (s)
proc pixel::window {{timing_path ""} {sweep_path ""}} {
    variable sweep_file
    variable sweep_names
    if {$sweep_path eq ""} {
        set sweep_path $sweep_file
    }
    set timing [common::row_timing $timing_path]
    set sweep [common::params $sweep_path $sweep_names "pixel sweep"]
    set start [expr {[dict get $timing t_stop] + [dict get $timing t_edge]
        + [dict get $sweep sweep_settle]}]
    set turn [expr {$start + [dict get $sweep sweep_time]}]
    return [dict create stop [dict get $timing t_stop] start $start turn $turn \
        end [expr {$turn + [dict get $sweep sweep_time]}]]
}

# The reset level: PD at the point of the trace nearest the stop time,
# which must lie within the tolerance. ngspice puts a point at the stop
# time and the next one may follow less than a picosecond later.
proc pixel::level {trace stop} {
    variable time_tolerance
    set nearest ""
    set level ""
    foreach time [dict get $trace time] pd [dict get $trace pd] {
        set distance [expr {abs($time - $stop)}]
        if {$nearest eq "" || $distance < $nearest} {
            set nearest $distance
            set level $pd
        }
    }
    if {$nearest eq "" || $nearest > $time_tolerance} {
        error [format "pixel: the trace holds no point within 1 ps of the stop time %.9g s" $stop]
    }
    return $level
}

# Points of the trace in TIMES (a list of first and last, s): lists of pd
# and col, where PD must follow the forcing source
proc pixel::ramp {trace first last} {
    set pds {}
    set cols {}
    foreach time [dict get $trace time] pd [dict get $trace pd] \
        col [dict get $trace col] forced [dict get $trace force] {
        if {$time < $first || $time > $last} {
            continue
        }
        if {abs($pd - $forced) > $pixel::forcing_tolerance} {
            error "pixel: PD is $pd V with $forced V forced; the precharge switch is not closed"
        }
        lappend pds $pd
        lappend cols $col
    }
    if {[llength $pds] < 3} {
        error [format "pixel: the trace holds %d points from %.9g to %.9g s, fewer than 3" \
            [llength $pds] $first $last]
    }
    return [list $pds $cols]
}

# The follower transfer: at each point of the rising ramp, the mean of its
# column level and the falling ramp's at the same PD
proc pixel::transfer {trace window} {
    lassign [pixel::ramp $trace [expr {[dict get $window start] + $pixel::time_tolerance}] \
        [dict get $window turn]] up_pd up_col
    lassign [pixel::ramp $trace [dict get $window turn] [dict get $window end]] down_pd down_col
    set down_pd  [lreverse $down_pd]
    set down_col [lreverse $down_col]
    for {set i 1} {$i < [llength $down_pd]} {incr i} {
        if {[lindex $down_pd $i] <= [lindex $down_pd $i-1]} {
            error "pixel: PD does not fall at point $i of the falling ramp"
        }
    }
    set pds {}
    set cols {}
    set k 1
    foreach pd $up_pd col $up_col {
        if {$pd < [lindex $down_pd 0] || $pd > [lindex $down_pd end]} {
            continue
        }
        while {[lindex $down_pd $k] < $pd} {
            incr k
        }
        set x0 [lindex $down_pd $k-1]
        set x1 [lindex $down_pd $k]
        set y0 [lindex $down_col $k-1]
        set y1 [lindex $down_col $k]
        set down [expr {$y0 + ($y1 - $y0) * ($pd - $x0) / ($x1 - $x0)}]
        lappend pds $pd
        lappend cols [expr {($col + $down) / 2.0}]
    }
    if {[llength $pds] < 3} {
        error "pixel: the two ramps share [llength $pds] points of PD, fewer than 3"
    }
    return [dict create pd $pds col $cols]
}

# Incremental gain of a transfer at PD = AT, interpolated between the
# midpoints of the sweep
proc pixel::gain_at {transfer at} {
    lassign [schemes::gains $transfer] points gains
    if {$at <= [lindex $points 0] || $at >= [lindex $points end]} {
        error "pixel: $at V lies outside the follower sweep"
    }
    return [eq9::interpolate $points $gains $at]
}

# Figures from the reset level and the transfer: dict of reset_level,
# gain, floor and swing
proc pixel::figures {level transfer} {
    variable gain_offset
    lassign [schemes::floor $transfer $level] floor
    return [dict create \
        reset_level $level \
        gain        [pixel::gain_at $transfer [expr {$level - $gain_offset}]] \
        floor       $floor \
        swing       [expr {$level - $floor}]]
}

# Figures from the bench's trace table
proc pixel::from_table {table {window ""}} {
    if {$window eq ""} {
        set window [pixel::window]
    }
    set trace [ngspice::read_table $table time {col pd force}]
    return [pixel::figures [pixel::level $trace [dict get $window stop]] \
        [pixel::transfer $trace $window]]
}

# ---- bench by hand ---------------------------------------------------------

# The bench deck with the corner's models, VDD and the schematic of
# aps_core4 at NETLIST, after the title line. IBN, if given, replaces the
# 20 uA of the bench.
proc pixel::deck {context netlist {ibn ""}} {
    variable bench
    set lines [spice::lines $bench]
    if {$ibn ne ""} {
        set index [lsearch -exact $lines "Ibn   vdd   ibn  {i_ibn}"]
        if {$index < 0} {
            error "pixel: the bench has no line 'Ibn   vdd   ibn  {i_ibn}'"
        }
        set lines [lreplace $lines $index $index "Ibn   vdd   ibn  $ibn"]
    }
    return [lag::by_hand $lines [dict replace $context netlist $netlist]]
}

# Run the bench by hand in run folder NAME: the figures, with the folder
proc pixel::run {context name {ibn ""}} {
    set folder [ngspice::run $name [pixel::deck $context [dict get $context netlist] $ibn]]
    set result [pixel::from_table [file join $folder sweep.txt]]
    dict set result folder $folder
    return $result
}

# ---- command ---------------------------------------------------------------

# With --table, the figures of a pixel bench run (signoff's post step);
# otherwise the bench is run by hand at a corner
proc pixel::command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {table corner process temp passives netlist ibn}]
    if {[dict exists $options table]} {
        if {[dict size $options] != 1} {
            error "--table takes no other option"
        }
        pixel::print_figures [pixel::from_table [dict get $options table]]
        return
    }
    if {![dict exists $options netlist]} {
        dict set options netlist $pixel::core
    }
    set context [setup::context pixel $options]
    setup::prepare $context
    set ibn ""
    if {[dict exists $options ibn]} {
        set ibn [setup::number --ibn [dict get $options ibn]]
    }
    set result [pixel::run $context bench $ibn]
    pixel::print_figures $result
    setup::by_hand_note pixel $context [dict get $result folder]
    common::speed $start
}

proc pixel::print_figures {result} {
    setup::figure reset_level [dict get $result reset_level] %.6f
    setup::figure gain        [dict get $result gain] %.5f
    setup::figure floor       [dict get $result floor] %.5f
    setup::figure swing       [dict get $result swing] %.5f
}
