# ----------------------------------------------------------------------------
# sizing.tcl  column bias current and storage capacitance picked
# ----------------------------------------------------------------------------

namespace eval sizing {
    variable project [file dirname [file dirname [file normalize [info script]]]]

    # Candidates: column current (A), MiM units a branch
    variable currents {2.0e-6 2.2e-6 2.5e-6}
    variable counts   {2 3 4 5 6}

    # MiM unit: capacitance at typical density (F), width (um)
    variable unit_capacitance 0.5e-12
    variable unit_width       9.5

    # Corners of the noise condition, and where the others bind
    variable noise_corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable corners {
        settling ff_hot
        lag      ff_hot
        swing    ss_cold
    }

    # Limits (V). The noise is held to the stretch row less a margin of 5%,
    # and the swing to the schematic's target before layout.
    variable limits {
        noise    95e-6
        lag      50e-6
        target   1.08
    }
}

# ---- variants --------------------------------------------------------------

# Mirror ratio of MB to one M4, the settling check's
proc sizing::mirror {} {
    return $settling::mirror_ratio
}

# Length of one MiM unit (um)
proc sizing::unit_length {} {
    variable unit_capacitance
    variable unit_width
    return [devices::mim_length $unit_capacitance $unit_width]
}

# Schematics copied to FOLDER with COUNT units of LENGTH; aps_core4's path
proc sizing::variant {folder count length} {
    variable project
    variable unit_width
    file mkdir $folder
    foreach path [glob [file join $project netlist *.spice]] {
        file copy -force $path $folder
    }
    set sample [file join $folder aps_sample.spice]
    set names [lmap unit [devices::mim_units $sample aps_sample] {dict get $unit instance}]
    if {[llength $names] == 0} {
        error "sizing: [file join $project netlist aps_sample.spice] has no MiM unit line"
    }

    # The first unit's line takes the new units, the others go
    set kept {}
    set replaced 0
    foreach line [split [common::read_file $sample "sizing: sample schematic"] \n] {
        if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] ni $names} {
            lappend kept $line
            continue
        }
        if {!$replaced} {
            for {set k 0} {$k < $count} {incr k} {
                lappend kept "XC$k  OUT  VSS  $devices::mim_model  W=$unit_width L=$length"
            }
            set replaced 1
        }
    }
    set file [open $sample w]
    puts -nonewline $file [join $kept \n]
    close $file
    return [file join $folder aps_core4.spice]
}

# Context of CORNER on NETLIST
proc sizing::context {corner netlist name} {
    set context [setup::context sizing [dict create corner $corner netlist $netlist]]
    dict set context folder [file join $ngspice::root $name]
    return $context
}

# BODY in the run folder of CONTEXT
proc sizing::within {context body} {
    set saved $ngspice::root
    set ngspice::root [dict get $context folder]
    file mkdir $ngspice::root
    catch {uplevel 1 $body} result options
    set ngspice::root $saved
    return -options $options $result
}

# ---- conditions ------------------------------------------------------------

# Readout noise at every noise corner: corner -> V
proc sizing::noise {netlist name current} {
    variable noise_corners
    set noise [dict create]
    foreach corner $noise_corners {
        set context [sizing::context $corner $netlist ${name}_$corner]
        sizing::within $context {
            set result [readout::analyse $context [expr {$current * [sizing::mirror]}]]
        }
        dict set noise $corner [expr {[dict get $result figures noise_uv] * 1e-6}]
    }
    return $noise
}

# Worst settling residual with the allowance at the settling corner, V
proc sizing::settling {netlist name current} {
    variable corners
    set context [sizing::context [dict get $corners settling] $netlist $name]
    sizing::within $context {
        set result [settling::analyse $context [expr {$current * [sizing::mirror]}] \
            $settling::allowance]
    }
    return [expr {[lindex [dict get $result worse] 1] * 1e-6}]
}

# Lag with the clamp at the lag corner, V
proc sizing::lag {netlist name current} {
    variable corners
    set context [sizing::context [dict get $corners lag] $netlist $name]
    sizing::within $context {
        set result [lag::run $context bench [dict create ibn [expr {$current * [sizing::mirror]}]]]
    }
    return [expr {[dict get $result worse] * 1e-6}]
}

# Swing at the swing corner, V
proc sizing::swing {netlist name current} {
    variable corners
    set context [sizing::context [dict get $corners swing] $netlist $name]
    sizing::within $context {
        set result [pixel::run $context bench [expr {$current * [sizing::mirror]}]]
    }
    return [dict get $result swing]
}

# Limits with the settling check's own
proc sizing::limits {} {
    variable limits
    return [dict merge $limits [dict create settling $settling::limit]]
}

# Worst noise of a corner table, as {corner V}
proc sizing::worst_noise {noise} {
    return [eq9::greatest $noise "sizing: no noise corner to compare" "sizing noise at"]
}

# Margins: the fraction of each limit left, negative when missed
proc sizing::margins {figures} {
    set limits [sizing::limits]
    foreach name {noise settling lag swing} {
        if {![dict exists $figures $name]} {
            error "sizing: the candidate has no $name figure"
        }
    }
    set figures [dict replace $figures noise [lindex [sizing::worst_noise [dict get $figures noise]] 1]]
    foreach name {settling lag swing} {
        eq9::finite "sizing $name" [dict get $figures $name]
    }
    set margins [dict create]
    foreach name {noise settling lag} {
        dict set margins $name [expr {1.0 - [dict get $figures $name] / [dict get $limits $name]}]
    }
    dict set margins swing [expr {[dict get $figures swing] / [dict get $limits target] - 1.0}]
    return $margins
}

# Least margin, as {condition margin}
proc sizing::binding {margins} {
    if {[dict size $margins] == 0} {
        error "sizing: no condition to compare"
    }
    set least {}
    dict for {name margin} $margins {
        eq9::finite "sizing margin of $name" $margin
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return $least
}

# Pick among ROWS: the smallest capacitance with no margin below zero, and
# at it the lowest current; empty when none passes
proc sizing::pick {rows} {
    set best {}
    foreach row $rows {
        if {[lindex [sizing::binding [dict get $row margins]] 1] < 0.0} {
            continue
        }
        if {$best eq ""
            || [dict get $row capacitance] < [dict get $best capacitance]
            || ([dict get $row capacitance] == [dict get $best capacitance]
                && [dict get $row current] < [dict get $best current])} {
            set best $row
        }
    }
    return $best
}

# ---- search ----------------------------------------------------------------

# Candidate rows: current, units, capacitance, figures, margins, binding.
# Swing is run once a current, because the storage capacitor moves it by
# less than 0.1 mV.
proc sizing::candidates {} {
    variable currents
    variable counts
    variable unit_capacitance
    set length [sizing::unit_length]
    set rows {}
    set swings [dict create]
    foreach count $counts {
        set tag [format "u%d" $count]
        set netlist [sizing::variant [file join $ngspice::root $tag netlist] $count $length]
        foreach current $currents {
            set name ${tag}_[format "i%03.0f" [expr {$current * 1e8}]]
            if {![dict exists $swings $current]} {
                dict set swings $current [sizing::swing $netlist ${name}_swing $current]
            }
            set figures [dict create \
                noise    [sizing::noise $netlist ${name}_noise $current] \
                settling [sizing::settling $netlist ${name}_settling $current] \
                lag      [sizing::lag $netlist ${name}_lag $current] \
                swing    [dict get $swings $current]]
            set margins [sizing::margins $figures]
            lappend rows [dict create current $current units $count length $length \
                capacitance [expr {$count * $unit_capacitance}] \
                figures $figures margins $margins binding [sizing::binding $margins]]
        }
    }
    return $rows
}

# ---- command ---------------------------------------------------------------

# aropixelsizer size
proc sizing::command {args} {
    variable noise_corners
    variable corners
    variable limits
    variable unit_width
    set start [clock milliseconds]
    setup::options $args {}
    setup::prepare [dict create folder [file join $sizing::project build runs size_[pid]]]
    set rows [sizing::candidates]

    # candidates
    setup::note "candidates: [format %g $unit_width] x [sizing::unit_length] um MiM units a branch;\
        noise is the worst of [join $noise_corners {, }] against\
        [format %g [expr {[dict get $limits noise] * 1e6}]] uV, the stretch row less its\
        margin of 5%; settling at [dict get $corners settling] with the storage capacitance\
        raised by [format %g [expr {$settling::allowance * 100}]]%; lag at\
        [dict get $corners lag]; swing at [dict get $corners swing] against the\
        [format %g [dict get $limits target]] V target; margin is the fraction of the limit left"
    setup::note "  I_uA  units  Cs_pF  noise_uV  at        settling_uV  lag_uV  swing_V  binding   margin"
    foreach row $rows {
        set figures [dict get $row figures]
        lassign [sizing::worst_noise [dict get $figures noise]] corner noise
        lassign [dict get $row binding] name margin
        setup::note [format "%6.2f %6d %6.2f %9.2f  %-8s %12.3f %7.3f %8.4f  %-9s %7.3f" \
            [expr {[dict get $row current] * 1e6}] [dict get $row units] \
            [expr {[dict get $row capacitance] * 1e12}] [expr {$noise * 1e6}] $corner \
            [expr {[dict get $figures settling] * 1e6}] [expr {[dict get $figures lag] * 1e6}] \
            [dict get $figures swing] $name $margin]
    }

    # noise by corner
    setup::note "noise by corner (uV):"
    setup::note [format "  I_uA  units  %s" [join [lmap corner $noise_corners {format %8s $corner}] ""]]
    foreach row $rows {
        set noise [dict get $row figures noise]
        setup::note [format "%6.2f %6d  %s" [expr {[dict get $row current] * 1e6}] \
            [dict get $row units] \
            [join [lmap corner $noise_corners {format %8.2f [expr {[dict get $noise $corner] * 1e6}]}] ""]]
    }

    # pick
    set pick [sizing::pick $rows]
    if {$pick eq ""} {
        error "no candidate meets every condition"
    }
    set figures [dict get $pick figures]
    lassign [sizing::worst_noise [dict get $figures noise]] corner noise
    setup::figure pick_current_ua      [expr {[dict get $pick current] * 1e6}] %.2f
    setup::figure pick_units           [dict get $pick units] %.0f
    setup::figure pick_unit_length_um  [dict get $pick length] %.2f
    setup::figure pick_capacitance_pf  [expr {[dict get $pick capacitance] * 1e12}] %.3f
    setup::figure pick_noise_uv        [expr {$noise * 1e6}] %.2f
    setup::figure pick_settling_uv     [expr {[dict get $figures settling] * 1e6}] %.3f
    setup::figure pick_swing_v         [dict get $figures swing] %.4f
    setup::note "pick: the smallest capacitance that meets every condition, and at it the lowest\
        current; its worst noise is at $corner"
    common::speed $start
}
