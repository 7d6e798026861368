# ----------------------------------------------------------------------------
# setup.tcl  corner, kit header and netlist of one tool run
# ----------------------------------------------------------------------------

namespace eval setup {
    variable project [file dirname [file dirname [file normalize [info script]]]]

    # Corners of the specification: name -> process, temperature (C) and
    # the resistor and capacitor corner
    variable corners {
        tt       {tt   27  typical}
        ss_cold  {ss  -40  high}
        ss_hot   {ss   85  low}
        ff_cold  {ff  -40  low}
        ff_hot   {ff   85  high}
    }
    variable vdd 3.3
}

# ---- context ---------------------------------------------------------------

# Context of a run: corner, process, temp, vdd, header (deck lines), netlist,
# folder (root of the run folders) and signoff (1 under signoff). Run by
# hand, the kit's own library section stands in for signoff's header, with
# the corner's passives in place of its typical ones.
proc setup::context {command options} {
    variable project
    variable corners
    variable vdd
    global env

    # Under signoff
    if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        foreach name {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
            if {![info exists env($name)] || $env($name) eq ""} {
                error "setup: $name is not set, though SIGNOFF_NETLIST is"
            }
        }
        foreach path [list $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER)] {
            if {![file exists $path]} {
                error "setup: $path is missing"
            }
        }
        set process [expr {[info exists env(SIGNOFF_PROCESS)] ? $env(SIGNOFF_PROCESS) : ""}]
        return [dict create \
            corner  $env(SIGNOFF_CORNER) \
            process $process \
            temp    [setup::number SIGNOFF_TEMP $env(SIGNOFF_TEMP)] \
            vdd     [setup::number SIGNOFF_VDD $env(SIGNOFF_VDD)] \
            header  [list ".include [file normalize $env(SIGNOFF_HEADER)]"] \
            netlist [file normalize $env(SIGNOFF_NETLIST)] \
            folder  [file join [file normalize $env(SIGNOFF_DIR)] runs] \
            signoff 1]
    }

    # By hand: a corner of the specification, or a process and temperature
    set corner [expr {[dict exists $options corner] ? [dict get $options corner] : "tt"}]
    set passives typical
    if {[dict exists $corners $corner]} {
        lassign [dict get $corners $corner] process temp passives
    } elseif {[dict exists $options process] && [dict exists $options temp]} {
        set process $corner
    } else {
        error "setup: corner $corner is not one of [dict keys $corners]"
    }
    if {[dict exists $options process]} {
        set process [dict get $options process]
    }
    if {[dict exists $options temp]} {
        set temp [setup::number --temp [dict get $options temp]]
    }
    if {[dict exists $options passives]} {
        set passives [dict get $options passives]
    }
    set netlist [expr {[dict exists $options netlist] ? [dict get $options netlist]
        : [file join $project build extracted aps_pixel.spice]}]
    if {![file exists $netlist]} {
        error "setup: netlist $netlist is missing"
    }
    # One run folder a process, so that runs at the same corner never share one
    set name ${command}_${process}_[string map {- m} $temp]_${passives}_[pid]
    return [dict create \
        corner  $corner \
        process $process \
        temp    $temp \
        vdd     $vdd \
        header  [list [setup::passives [ngspice::kit_library $process] $passives] ".temp $temp"] \
        netlist [file normalize $netlist] \
        folder  [file join $project build runs $name] \
        signoff 0]
}

# Library lines with the typical resistor and capacitor corner replaced by
# CORNER (typical, high or low for both)
proc setup::passives {library corner} {
    if {$corner ni {typical high low}} {
        error "setup: passive corner $corner is not typical, high or low"
    }
    set typical res_typical__cap_typical
    if {[string first $typical $library] < 0} {
        error "setup: the kit library section has no $typical passives"
    }
    set parameters [expr {$corner eq "typical" ? "nom" : $corner}]
    return [string map [list $typical res_${corner}__cap_${corner} \
        parameters_res_nom parameters_res_$parameters \
        parameters_cap_nom parameters_cap_$parameters] $library]
}

# One judged or reported figure as the tool prints it, "name = number",
# the name padded to WIDTH; a figure that is not finite is an error
proc setup::figure {name value {form %.6g} {width 18}} {
    eq9::finite $name $value
    puts [format "%-${width}s = $form" $name $value]
}

# Figures of the tool's output TEXT: name -> list of values, since a figure
# may be printed once for each start. Blank lines and "#" notes are
# allowed, every other line must read "name = number"; WHAT names the
# output in the error.
proc setup::read_figures {text what} {
    set values [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value]} {
            error "$what line $index does not parse: '$line'"
        }
        dict lappend values $name [ngspice::number "$what line $index: $name" $value]
    }
    return $values
}

# Outputs of the tool at TOOL run for every case of CASES, PARALLEL at a
# time, each with the arguments that the command prefix ARGUMENTS gives for
# it: case -> {failed output}, failed 1 where the run exited non-zero
proc setup::tool_runs {tool cases parallel arguments} {
    set outputs [dict create]
    for {set first 0} {$first < [llength $cases]} {incr first $parallel} {
        set batch [lrange $cases $first [expr {$first + $parallel - 1}]]
        set pipes {}
        foreach case $batch {
            lappend pipes [open |[list tclsh $tool {*}[{*}$arguments $case] 2>@1] r]
        }
        foreach case $batch pipe $pipes {
            set output [read $pipe]
            set failed [catch {close $pipe}]
            dict set outputs $case [list $failed $output]
        }
    }
    return $outputs
}

# A note of the tool's output, after "#"
proc setup::note {text} {
    puts "# $text"
}

# The note of a bench run by hand at the context's corner in FOLDER
proc setup::by_hand_note {bench context folder} {
    setup::note "$bench bench by hand on [dict get $context netlist],\
        corner [dict get $context corner] at [dict get $context temp] C\
        with the kit's library section, $folder"
}

# Run folders of the tool's runs under the context's folder
proc setup::prepare {context} {
    set ngspice::root [dict get $context folder]
    file mkdir $ngspice::root
}

# A number given by NAME, or an error naming it
proc setup::number {name value} {
    if {![string is double -strict $value]} {
        error "setup: $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# ---- options ---------------------------------------------------------------

# Options "--name value" of ARGS against the names in ALLOWED: name -> value
proc setup::options {args allowed} {
    set options [dict create]
    if {[llength $args] % 2 != 0} {
        error "options come in pairs: --name value"
    }
    foreach {key value} $args {
        if {![regexp {^--([a-z][a-z-]*)$} $key -> name] || $name ni $allowed} {
            error "unknown option $key; the options are --[join $allowed { --}]"
        }
        dict set options $name $value
    }
    return $options
}
