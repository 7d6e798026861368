# ----------------------------------------------------------------------------
# sizing.tcl  column bias current and storage capacitance picked
# ----------------------------------------------------------------------------

namespace eval sizing {
    variable project [file dirname [file dirname [file normalize [info script]]]]

    # Candidates: column current (A), storage capacitance (F)
    variable currents    {2.0e-6 2.2e-6 2.5e-6}
    variable capacitors  {0.75e-12 0.85e-12 1.0e-12 1.1e-12}

    # Stretch candidates
    variable stretch_capacitors {1.5e-12 2.0e-12 2.5e-12 3.0e-12}
    variable stretch_currents   {2.5e-6 3.0e-6 4.0e-6 5.0e-6 6.0e-6 8.0e-6}

    # Corners where the conditions bind
    variable corners {
        noise    ss_hot
        settling ff_hot
        lag      ff_hot
        swing    ss_cold
    }

    # Limits, V; the swing is held to the schematic's target before layout
    variable limits {
        noise    150e-6
        stretch  100e-6
        lag      50e-6
        target   1.08
    }

    # MiM units: width and largest side (um), count, pitch beyond length (um)
    variable unit_width  9.5
    variable unit_limit  30.0
    variable units       2
    variable unit_margin 0.4
}

# ---- variants --------------------------------------------------------------

# Mirror ratio of MB to one M4, the settling check's
proc sizing::mirror {} {
    return $settling::mirror_ratio
}

# MiM unit length (um) for TARGET (F), typical densities
proc sizing::unit_length {target} {
    variable unit_width
    variable unit_limit
    set area      2.0e-15
    set perimeter 0.19e-15
    set length [expr {($target - 2.0 * $perimeter * $unit_width)
        / ($area * $unit_width + 2.0 * $perimeter)}]
    set length [expr {round($length * 100.0) / 100.0}]
    if {$length < 2.0 || $length > $unit_limit} {
        error "sizing: a MiM unit of [format %.3g [expr {$target * 1e12}]] pF needs\
            L = $length um, outside 2 to $unit_limit um"
    }
    return $length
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
    set file [open $sample]
    set lines [split [read $file] \n]
    close $file
    set kept {}
    set replaced 0
    foreach line $lines {
        if {[regexp {^XC[A-Z]\s+OUT\s+VSS\s+sky130_fd_pr__cap_mim_m3_1} $line]} {
            if {!$replaced} {
                for {set k 0} {$k < $count} {incr k} {
                    lappend kept "XC$k  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=$unit_width L=$length"
                }
                set replaced 1
            }
            continue
        }
        lappend kept $line
    }
    if {!$replaced} {
        error "sizing: [file join $project netlist aps_sample.spice] has no MiM unit line"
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

# Readout noise at the noise corner, V
proc sizing::noise {netlist name current} {
    variable corners
    set context [sizing::context [dict get $corners noise] $netlist $name]
    sizing::within $context {
        set result [readout::analyse $context [expr {$current * [sizing::mirror]}]]
    }
    return [expr {[dict get $result figures noise_uv] * 1e-6}]
}

# Worse settling residual at the settling corner, V
proc sizing::settling {netlist name current} {
    variable corners
    set context [sizing::context [dict get $corners settling] $netlist $name]
    sizing::within $context {
        set result [settling::analyse $context [expr {$current * [sizing::mirror]}]]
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

# Swing at the swing corner, V, with the dark column level there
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

# Margins: the fraction of each limit left, negative when missed
proc sizing::margins {figures} {
    set limits [sizing::limits]
    foreach name {noise settling lag swing} {
        if {![dict exists $figures $name]} {
            error "sizing: the candidate has no $name figure"
        }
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

# Pick among ROWS: the lowest current with no margin below zero, and at it
# the largest capacitance for the most noise margin; empty when none passes
proc sizing::pick {rows} {
    set best {}
    foreach row $rows {
        if {[lindex [sizing::binding [dict get $row margins]] 1] < 0.0} {
            continue
        }
        if {$best eq ""
            || [dict get $row current] < [dict get $best current]
            || ([dict get $row current] == [dict get $best current]
                && [dict get $row capacitance] > [dict get $best capacitance])} {
            set best $row
        }
    }
    return $best
}

# ---- search ----------------------------------------------------------------

# Candidate rows: current, capacitance, length, figures, margins, binding
proc sizing::candidates {} {
    variable currents
    variable capacitors
    variable units
    set rows {}
    set per_current [dict create]
    foreach capacitance $capacitors {
        set length [sizing::unit_length [expr {$capacitance / $units}]]
        set tag [format "c%03.0f" [expr {$capacitance * 1e14}]]
        set netlist [sizing::variant [file join $ngspice::root $tag netlist] $units $length]
        foreach current $currents {
            set name ${tag}_[format "i%03.0f" [expr {$current * 1e8}]]
            # Lag and swing are run once a current, on the first capacitor's
            # copy, because the storage capacitor moves the swing by less
            # than 0.1 mV
            if {![dict exists $per_current $current]} {
                dict set per_current $current [dict create \
                    lag   [sizing::lag $netlist ${name}_lag $current] \
                    swing [sizing::swing $netlist ${name}_swing $current]]
            }
            set figures [dict merge [dict get $per_current $current] [dict create \
                noise    [sizing::noise $netlist ${name}_noise $current] \
                settling [sizing::settling $netlist ${name}_settling $current]]]
            set margins [sizing::margins $figures]
            lappend rows [dict create current $current capacitance $capacitance \
                length $length figures $figures margins $margins \
                binding [sizing::binding $margins]]
        }
    }
    return $rows
}

# Stretch noise row: the smallest capacitance, and at it the lowest
# current, that settles and meets the stretch limit. A higher current
# settles a larger capacitor but raises the noise, so both are measured at
# every pair tried.
proc sizing::stretch {} {
    variable stretch_capacitors
    variable stretch_currents
    variable unit_margin
    set limits [sizing::limits]
    set tried {}
    foreach capacitance $stretch_capacitors {
        # units of at most 0.5 pF
        set count [expr {int(ceil($capacitance / 0.5e-12 - 1e-9))}]
        set length [sizing::unit_length [expr {$capacitance / $count}]]
        set tag [format "s%03.0f" [expr {$capacitance * 1e14}]]
        set netlist [sizing::variant [file join $ngspice::root $tag netlist] $count $length]
        foreach current $stretch_currents {
            set name ${tag}_[format "i%03.0f" [expr {$current * 1e8}]]
            set settling [sizing::settling $netlist ${name}_settling $current]
            if {$settling > [dict get $limits settling]} {
                lappend tried [list $capacitance $current $settling {}]
                continue
            }
            set noise [sizing::noise $netlist ${name}_noise $current]
            lappend tried [list $capacitance $current $settling $noise]
            if {$noise <= [dict get $limits stretch]} {
                return [dict create \
                    capacitance $capacitance units $count length $length \
                    current     $current \
                    noise       $noise \
                    settling    $settling \
                    swing       [sizing::swing $netlist ${name}_swing $current] \
                    height      [expr {2 * $count * ($length + $unit_margin)}] \
                    tried       $tried]
            }
            break
        }
    }
    return [dict create tried $tried]
}

# ---- command ---------------------------------------------------------------

# aropixelsizer size
proc sizing::command {args} {
    set start [clock milliseconds]
    setup::options $args {}
    setup::prepare [dict create folder [file join $sizing::project build runs size_[pid]]]
    set rows [sizing::candidates]

    # candidates
    setup::note "candidates: noise at [dict get $sizing::corners noise], settling and lag at\
        [dict get $sizing::corners settling], swing at [dict get $sizing::corners swing];\
        margin is the fraction of the limit left (swing against the\
        [format %g [dict get $sizing::limits target]] V target)"
    setup::note "  I_uA  Cs_pF  unit_um  noise_uV  settling_uV  lag_uV  swing_V  binding   margin"
    foreach row $rows {
        set figures [dict get $row figures]
        lassign [dict get $row binding] name margin
        setup::note [format "%6.2f %6.2f %8.2f %9.2f %12.3f %7.3f %8.4f  %-9s %7.3f" \
            [expr {[dict get $row current] * 1e6}] [expr {[dict get $row capacitance] * 1e12}] \
            [dict get $row length] [expr {[dict get $figures noise] * 1e6}] \
            [expr {[dict get $figures settling] * 1e6}] [expr {[dict get $figures lag] * 1e6}] \
            [dict get $figures swing] $name $margin]
    }

    # pick
    set pick [sizing::pick $rows]
    if {$pick eq ""} {
        error "no candidate meets every condition"
    }
    setup::figure pick_current_ua     [expr {[dict get $pick current] * 1e6}] %.2f
    setup::figure pick_capacitance_pf [expr {[dict get $pick capacitance] * 1e12}] %.3f
    setup::figure pick_unit_length_um [dict get $pick length] %.2f

    # stretch
    set stretch [sizing::stretch]
    foreach tried [dict get $stretch tried] {
        lassign $tried capacitance current settling noise
        set noise [expr {$noise eq "" ? "not run, unsettled" : [format "%.2f uV" [expr {$noise * 1e6}]]}]
        setup::note [format "stretch: %.2f pF at %.2f uA settles to %.3f uV, noise %s" \
            [expr {$capacitance * 1e12}] [expr {$current * 1e6}] [expr {$settling * 1e6}] $noise]
    }
    if {[dict exists $stretch current]} {
        setup::figure stretch_capacitance_pf [expr {[dict get $stretch capacitance] * 1e12}] %.3f
        setup::figure stretch_units          [dict get $stretch units] %.0f
        setup::figure stretch_current_ua     [expr {[dict get $stretch current] * 1e6}] %.2f
        setup::figure stretch_noise_uv       [expr {[dict get $stretch noise] * 1e6}] %.2f
        setup::figure stretch_settling_uv    [expr {[dict get $stretch settling] * 1e6}] %.3f
        setup::figure stretch_swing_v        [dict get $stretch swing] %.4f
        setup::figure stretch_height_um      [dict get $stretch height] %.1f
    } else {
        setup::note "stretch: no capacitance tried meets\
            [format %g [expr {[dict get $sizing::limits stretch] * 1e6}]] uV"
    }
    common::speed $start
}
