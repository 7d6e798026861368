# ----------------------------------------------------------------------------
# cds.tcl  CDS offset of the cds bench over mismatch seeds
# ----------------------------------------------------------------------------

namespace eval cds {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable bench   [file join $project bench cds.sp]
    variable column  [file join $project build extracted aps_column.spice]

    # Samples of a run, as in the specification's row
    variable samples 40
}

# ---- offsets ---------------------------------------------------------------

# Offset printed in TEXT, the log of one run at PATH, mV. It must be
# printed exactly once as "offset_mv = number", and a line that names it in
# another form fails.
proc cds::offset {text path} {
    set values [dict get [ngspice::printed $text $path offset_mv cds] offset_mv]
    if {[llength $values] == 0} {
        error "cds: $path gives no value for offset_mv"
    }
    if {[llength $values] > 1} {
        error "cds: $path gives offset_mv [llength $values] times"
    }
    return [lindex $values 0]
}

# Mean and sigma of VALUES, mV, as {mean sigma}. The sigma divides by the
# count less one, as signoff's sigma over samples does.
proc cds::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "cds: a sigma needs at least two offsets, not $count"
    }
    set sum 0.0
    foreach value $values {
        eq9::finite "cds: offset" $value
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# ---- deck by hand ----------------------------------------------------------

# The bench deck for the run of mismatch seed SEED: the kit's section with
# mismatch on, the seed and the column after the title line, and the
# bench's own includes made absolute
proc cds::deck {context seed} {
    variable bench
    if {[dict get $context signoff]} {
        error "cds: the bench by hand runs outside signoff only"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "cds: seed $seed is not a whole number from 1"
    }
    set lines [spice::lines $bench]
    set gmin [ngspice::stated_gmin $lines "cds: the bench by hand"]
    if {$gmin != $ngspice::gmin} {
        error "cds: the bench by hand states gmin=$gmin, not the tool's $ngspice::gmin"
    }

    # mismatch on
    set header [split [join [dict get $context header] \n] \n]
    set off [lsearch -all -exact $header {.param MC_MM_SWITCH=0}]
    if {[llength $off] != 1} {
        error "cds: the kit's section does not set MC_MM_SWITCH=0 exactly once"
    }
    set header [lreplace $header $off $off {.param MC_MM_SWITCH=1}]

    set circuit [list {*}$header ".option seed=$seed" \
        ".param vdd = [dict get $context vdd]" ".include [dict get $context netlist]"]
    set lines [lmap line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            set line ".include [file join [file dirname $bench] $path]"
        }
        set line
    }]
    return [join [concat [lrange $lines 0 0] $circuit [lrange $lines 1 end]] \n]\n
}

# Offset of the run of seed SEED, mV
proc cds::run {context seed} {
    set name cds_seed_$seed
    set folder [ngspice::run $name [cds::deck $context $seed]]
    set log [file join $folder ngspice.log]
    return [cds::offset [common::read_file $log "cds: run log"] $log]
}

# ---- command ---------------------------------------------------------------

# The bench at tt on the extracted column for the samples from seed --seed
# on: the mean and sigma of the offset. It gates nothing.
proc cds::command {args} {
    variable column
    variable samples
    set start [clock milliseconds]
    set options [setup::options $args {seed netlist}]
    if {![dict exists $options seed]} {
        error "--seed is required"
    }
    set first [dict get $options seed]
    if {![string is integer -strict $first] || $first < 1} {
        error "--seed $first is not a whole number from 1"
    }
    if {![dict exists $options netlist]} {
        dict set options netlist $column
    }
    set context [setup::context cds [dict create corner tt netlist [dict get $options netlist]]]
    setup::prepare $context

    set offsets {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        lappend offsets [cds::run $context $seed]
    }
    lassign [cds::statistics $offsets] mean sigma

    setup::by_hand_note cds $context [dict get $context folder]
    setup::note "seeds $first to [expr {$first + $samples - 1}],\
        [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    setup::figure offset_sigma_mv $sigma %.6f
    setup::figure offset_mean_mv  $mean  %.6f
}
