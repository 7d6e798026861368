# ----------------------------------------------------------------------------
# layoutcheck.tcl  p-tap guard rings of the long-gate diffusions
# ----------------------------------------------------------------------------

namespace eval layoutcheck {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable script  [file join $project tool layoutcheck.py]
    variable column  [file join $project netlist aps_column.spice]

    # Layers of each ring in the order the script reports them
    variable layers  {tap met1}
}

# ---- command ---------------------------------------------------------------

proc layoutcheck::command {args} {
    variable column
    set options [setup::options $args {gds cell length}]
    foreach name {gds cell} {
        if {![dict exists $options $name]} {
            error "--$name is missing: layoutcheck --gds PATH --cell NAME \[--length L\]"
        }
    }
    if {[dict exists $options length]} {
        set length [setup::number --length [dict get $options length]]
        set source "given by --length"
    } else {
        set length [layoutcheck::bias_length $column]
        set source "of the column bias device in [common::relative $column]"
    }
    eq9::positive --length $length
    set gds  [dict get $options gds]
    set cell [dict get $options cell]

    # Rings found by KLayout
    set output [layoutcheck::run [layoutcheck::python] $gds $cell [format %.10g $length]]
    set diffusions [layoutcheck::read_rings $output]
    set rings [layoutcheck::group $diffusions]

    # Figures
    setup::note "p-tap rings in $cell of $gds around the diffusions with a gate\
        of L = [format %g $length] um, the length $source"
    setup::figure diffusions [llength $diffusions] %d 22
    setup::figure rings [llength $rings] %d 22
    set index 0
    foreach ring $rings {
        incr index
        layoutcheck::print $index $ring
    }

    # Verdict
    set faults [layoutcheck::faults $rings]
    if {[llength $faults] > 0} {
        error [join $faults "; "]
    }
}

# Length of the column bias device, um
proc layoutcheck::bias_length {path} {
    set device [devices::column_bias_device $path aps_column]
    if {![dict exists $device settings l]} {
        error "layoutcheck: the column bias device [dict get $device instance] of $path has no L"
    }
    return [setup::number "L of [dict get $device instance]" [dict get $device settings l]]
}

# ---- KLayout ---------------------------------------------------------------

# Python of PYTHON_EXE
proc layoutcheck::python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: the check runs tool/layoutcheck.py with a\
            Python that has the klayout.db module"
    }
    if {[auto_execok $env(PYTHON_EXE)] eq ""} {
        error "PYTHON_EXE '$env(PYTHON_EXE)' is not a program that can be run"
    }
    return $env(PYTHON_EXE)
}

# Output of the script. Any line on stderr fails the run too, since a
# warning of KLayout's reader leaves the rings undecided.
proc layoutcheck::run {python gds cell length} {
    variable script
    if {![catch {exec $python $script $gds $cell $length} output options]} {
        return $output
    }
    set lines [split $output \n]
    set said [lsearch -all -inline -glob $lines "layoutcheck: *"]
    if {[llength $said] > 0} {
        error [join [lmap line $said {string range $line 13 end}] "; "]
    }
    set code [dict get $options -errorcode]
    error "tool/layoutcheck.py failed ([lrange $code 0 2]): [string trim $output]"
}

# ---- reading ---------------------------------------------------------------

# Diffusions of the script's OUTPUT, each a dict of box (um), gates and one
# ring a layer, the ring a dict of outer, inner (boxes in um), enclosed and
# gaps, or empty where the layer has no ring round the diffusion. Every
# diffusion line is followed by one ring line a layer, in order.
proc layoutcheck::read_rings {output} {
    variable layers
    set number {(-?[0-9]+\.[0-9]+)}
    set box "$number $number $number $number"
    set diffusions {}
    set diffusion {}
    set expected {}
    set index 0
    foreach line [split $output \n] {
        incr index
        set where "layoutcheck output line $index"
        if {[regexp "^diffusion $box gates (\[1-9\]\[0-9\]*)\$" $line -> x1 y1 x2 y2 gates]} {
            if {[llength $expected] > 0} {
                error "$where: a diffusion before the $expected rings of the last one"
            }
            set diffusion [dict create box [list $x1 $y1 $x2 $y2] gates $gates]
            set expected $layers
            continue
        }
        if {[regexp {^ring (\S+) (.*)$} $line -> layer rest]} {
            if {$layer ne [lindex $expected 0]} {
                error "$where: a $layer ring where the [expr {[llength $expected] > 0
                    ? "[lindex $expected 0] ring" : "next diffusion"}] belongs: '$line'"
            }
            set expected [lrange $expected 1 end]
            if {$rest eq "none"} {
                dict set diffusion $layer {}
            } elseif {[regexp "^$box $box enclosed (\[01\]) gaps (\[0-9\]+)\$" $rest \
                -> ox1 oy1 ox2 oy2 ix1 iy1 ix2 iy2 enclosed gaps]} {
                dict set diffusion $layer [dict create \
                    outer    [list $ox1 $oy1 $ox2 $oy2] \
                    inner    [list $ix1 $iy1 $ix2 $iy2] \
                    enclosed $enclosed \
                    gaps     $gaps]
            } else {
                error "$where does not parse: '$line'"
            }
            if {[llength $expected] == 0} {
                lappend diffusions $diffusion
            }
            continue
        }
        error "$where does not parse: '$line'"
    }
    if {[llength $expected] > 0} {
        error "layoutcheck output ends before the $expected rings of its last diffusion"
    }
    if {[llength $diffusions] == 0} {
        error "layoutcheck output names no diffusion"
    }
    return $diffusions
}

# Diffusions in the same rings taken as one: each a dict of boxes (of its
# diffusions), gates and the ring a layer
proc layoutcheck::group {diffusions} {
    variable layers
    set rings [dict create]
    foreach diffusion $diffusions {
        set key [lmap layer $layers {dict get $diffusion $layer}]
        if {[dict exists $rings $key]} {
            set ring [dict get $rings $key]
        } else {
            set ring [dict create boxes {} gates 0]
            foreach layer $layers {
                dict set ring $layer [dict get $diffusion $layer]
            }
        }
        dict lappend ring boxes [dict get $diffusion box]
        dict incr ring gates [dict get $diffusion gates]
        dict set rings $key $ring
    }
    return [dict values $rings]
}

# ---- output ----------------------------------------------------------------

# Figures of one ring
proc layoutcheck::print {index ring} {
    variable layers
    set boxes [lmap box [dict get $ring boxes] {format "%.3f %.3f %.3f %.3f" {*}$box}]
    set plural [expr {[llength $boxes] > 1 ? "s" : ""}]
    setup::note "ring $index round the diffusion$plural [join $boxes {, }] um\
        with [dict get $ring gates] long gates"
    foreach layer $layers {
        set found [dict get $ring $layer]
        if {$found eq ""} {
            setup::note "ring $index has no closed or open $layer ring"
            continue
        }
        foreach part {outer inner} {
            foreach name {x1 y1 x2 y2} value [dict get $found $part] {
                setup::figure ring${index}_${layer}_${part}_$name $value %.3f 22
            }
        }
        setup::figure ring${index}_${layer}_gaps [dict get $found gaps] %d 22
        if {![dict get $found enclosed]} {
            setup::note "ring $index on $layer holds no hole round the whole diffusion"
        }
    }
}

# Reasons the rings fail
proc layoutcheck::faults {rings} {
    variable layers
    set faults {}
    set index 0
    foreach ring $rings {
        incr index
        foreach layer $layers {
            set found [dict get $ring $layer]
            if {$found eq ""} {
                lappend faults "ring $index: no $layer ring round its diffusion"
                continue
            }
            set gaps [dict get $found gaps]
            if {$gaps > 0} {
                lappend faults "ring $index: the $layer ring is not closed, $gaps\
                    [expr {$gaps == 1 ? "gap" : "gaps"}] in its frame"
            }
            if {![dict get $found enclosed]} {
                lappend faults "ring $index: the $layer ring holds no hole round the whole diffusion"
            }
        }
    }
    return $faults
}
