# ----------------------------------------------------------------------------
# pixel.tcl  gain, floor and swing from the pixel bench
# ----------------------------------------------------------------------------

namespace eval pixel {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable bench   [file join $project bench pixel.sp]
    variable core    [file join $project netlist aps_core4.spice]

    # Gain point below the reset level, V
    variable gain_offset 0.1

    # Largest difference of PD from the forcing source in the sweep, V
    variable forcing_tolerance 1e-3
}

# ---- figures ---------------------------------------------------------------

# The reset level printed once in TEXT, the bench log at PATH; a line that
# names it in another form fails
proc pixel::level {text path} {
    set found [dict get [ngspice::printed $text $path level_at_shr pixel] level_at_shr]
    if {[llength $found] != 1} {
        error "pixel: the bench printed level_at_shr [llength $found] times, not once"
    }
    return [lindex $found 0]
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

# Figures from a bench log and its transfer table
proc pixel::from_files {log table} {
    set text [common::read_file $log "pixel: bench log"]
    set sweep [ngspice::read_table $table v-sweep {col pd}]

    # PD must follow the forcing source through its closed switch
    foreach forced [dict get $sweep v-sweep] pd [dict get $sweep pd] {
        if {abs($pd - $forced) > $pixel::forcing_tolerance} {
            error "pixel: PD is $pd V with $forced V forced; the precharge switch is not closed"
        }
    }
    return [pixel::figures [pixel::level $text $log] \
        [dict create pd [dict get $sweep pd] col [dict get $sweep col]]]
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
    set result [pixel::from_files [file join $folder ngspice.log] \
        [file join $folder transfer.txt]]
    dict set result folder $folder
    return $result
}

# ---- command ---------------------------------------------------------------

# With --log and --table, the figures of a pixel bench run (signoff's post
# step); otherwise the bench is run by hand at a corner
proc pixel::command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {log table corner process temp passives netlist ibn}]
    if {[dict exists $options log] || [dict exists $options table]} {
        if {[dict size $options] != 2 || ![dict exists $options log]
            || ![dict exists $options table]} {
            error "--log and --table go together and take no other option"
        }
        pixel::print_figures [pixel::from_files [dict get $options log] [dict get $options table]]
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
