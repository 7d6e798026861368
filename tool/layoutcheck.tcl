# ----------------------------------------------------------------------------
# layoutcheck.tcl  guard rings and pitch of the laid-out cells
# ----------------------------------------------------------------------------

namespace eval layoutcheck {
    variable project   [file dirname [file dirname [file normalize [info script]]]]
    variable script    [file join $project tool layoutcheck.py]
    variable column    [file join $project netlist aps_column.spice]

    # Layers of each ring in the order the script reports them
    variable layers    {tap met1}

    # Blocks whose pitch is checked: cell -> its array, pixel and column
    variable blocks    {aps_core4 {array aps_array4 pixel aps_pixel column aps_column}}

    # Largest mismatch of the pitch, um
    variable tolerance 0.001

    # Pitch figures in the order printed
    variable pitches   {pixel_w pixel_h array_pitch_x array_pitch_y column_pitch col_offset array_gap}
}

# ---- command ---------------------------------------------------------------

proc layoutcheck::command {args} {
    variable column
    variable blocks
    variable pitches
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

    # Rings and, in a block, its cells' places found by KLayout
    set names {}
    set cells {}
    if {[dict exists $blocks $cell]} {
        set names [dict get $blocks $cell]
        set cells [lmap part {array pixel column} {dict get $names $part}]
    }
    set output [layoutcheck::run [layoutcheck::python] $gds $cell [format %.10g $length] {*}$cells]
    lassign [layoutcheck::split_output $output] ring_output pitch_output
    set diffusions [layoutcheck::read_rings $ring_output]
    set rings [layoutcheck::group $diffusions]
    if {$names ne ""} {
        set pitch [layoutcheck::pitch [layoutcheck::read_pitch $pitch_output] $cell $names]
    } elseif {$pitch_output ne ""} {
        error "layoutcheck output gives places of cells in $cell, which is no block"
    }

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
    if {$names ne ""} {
        setup::note "pitch of $cell: [dict get $names array] of [dict get $names pixel]\
            above the [dict get $names column] instances in um, of each pitch the step\
            furthest from the pixel's size, of COL offset and array gap the largest"
        foreach name $pitches {
            setup::figure ${name}_um [dict get $pitch $name] %.3f 22
        }
    }

    # Verdict
    set faults [layoutcheck::faults $rings]
    if {$names ne ""} {
        lappend faults {*}[layoutcheck::pitch_faults $pitch $cell $names]
    }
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
proc layoutcheck::run {python gds cell length args} {
    variable script
    if {![catch {exec $python $script $gds $cell $length {*}$args} output options]} {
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

# Ring lines and pitch lines of the script's output
proc layoutcheck::split_output {output} {
    set rings {}
    set pitch {}
    foreach line [split $output \n] {
        if {[lindex [split $line] 0] in {bounds place label}} {
            lappend pitch $line
        } else {
            lappend rings $line
        }
    }
    return [list [join $rings \n] [join $pitch \n]]
}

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

# ---- pitch -----------------------------------------------------------------

# Facts of the script's pitch lines: bounds (cell -> box), places (parent
# child -> list of x y) and labels (cell -> name -> x), all in um
proc layoutcheck::read_pitch {output} {
    set number {(-?[0-9]+\.[0-9]+)}
    set facts [dict create bounds {} places {} labels {}]
    set index 0
    foreach line [split $output \n] {
        incr index
        set where "layoutcheck pitch line $index"
        if {[regexp "^bounds (\\S+) $number $number $number $number\$" $line \
            -> cell x1 y1 x2 y2]} {
            if {[dict exists $facts bounds $cell]} {
                error "$where gives the bounds of $cell again: '$line'"
            }
            dict set facts bounds $cell [list $x1 $y1 $x2 $y2]
        } elseif {[regexp "^place (\\S+) (\\S+) $number $number\$" $line -> parent child x y]} {
            dict set facts places "$parent $child" \
                [concat [layoutcheck::places $facts $parent $child] [list [list $x $y]]]
        } elseif {[regexp "^label (\\S+) (\\S+) $number\$" $line -> cell name x]} {
            if {[dict exists $facts labels $cell $name]} {
                error "$where gives the label $name of $cell again: '$line'"
            }
            dict set facts labels $cell $name $x
        } else {
            error "$where does not parse: '$line'"
        }
    }
    if {[dict size [dict get $facts bounds]] == 0} {
        error "layoutcheck output gives no bounds of a cell for the pitch"
    }
    return $facts
}

# Places of CHILD in PARENT of the facts
proc layoutcheck::places {facts parent child} {
    set key "$parent $child"
    return [expr {[dict exists $facts places $key] ? [dict get $facts places $key] : {}}]
}

# Of VALUES the one furthest from TARGET, the first on a tie
proc layoutcheck::furthest {values target} {
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($found - $target)} {
            set found $value
        }
    }
    return $found
}

# Steps between sorted positions
proc layoutcheck::steps {positions} {
    return [lmap low [lrange $positions 0 end-1] high [lrange $positions 1 end] {
        expr {$high - $low}
    }]
}

# Pitch figures of the block CELL of NAMES (array, pixel, column), um: the
# pixel's size, of each pitch the step furthest from the pixel's size, and
# the largest misalignment of the COL lines and of the array's bottom on
# the columns' top
proc layoutcheck::pitch {facts cell names} {
    dict with names {}
    foreach name [list $pixel $array $column] {
        if {![dict exists $facts bounds $name]} {
            error "layoutcheck output gives no bounds of $name"
        }
    }
    lassign [dict get $facts bounds $pixel] x1 y1 x2 y2
    set pixel_w [expr {$x2 - $x1}]
    set pixel_h [expr {$y2 - $y1}]

    # Pixels on a full grid
    set pixels [layoutcheck::places $facts $array $pixel]
    set xs [lsort -real -unique [lmap place $pixels {lindex $place 0}]]
    set ys [lsort -real -unique [lmap place $pixels {lindex $place 1}]]
    if {[llength $xs] < 2 || [llength $ys] < 2} {
        error "the [llength $pixels] $pixel instances of $array stand in [llength $ys]\
            rows and [llength $xs] columns, too few for a pitch"
    }
    if {[llength [lsort -unique $pixels]] != [llength $pixels]
        || [llength $pixels] != [llength $xs] * [llength $ys]} {
        error "the [llength $pixels] $pixel instances of $array do not fill one grid\
            of [llength $ys] rows and [llength $xs] columns"
    }

    # Columns side by side under one array
    set arrays [layoutcheck::places $facts $cell $array]
    if {[llength $arrays] != 1} {
        error "the $array instances of $cell number [llength $arrays], not one"
    }
    lassign [lindex $arrays 0] array_x array_y
    set columns [lsort -real -index 0 [layoutcheck::places $facts $cell $column]]
    if {[llength $columns] < 2} {
        error "the $column instances of $cell number [llength $columns], too few for a pitch"
    }

    # COL labels, one a column
    set wanted {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        lappend wanted COL$index
    }
    set held [expr {[dict exists $facts labels $array]
        ? [lsort [dict keys [dict get $facts labels $array]]] : {}}]
    if {$held ne [lsort $wanted]} {
        error "$array has the metal2 labels {$held}, not {$wanted} for the\
            [llength $columns] $column instances of $cell"
    }
    if {![dict exists $facts labels $column COL]} {
        error "$column has no metal2 label COL"
    }
    set column_col [dict get $facts labels $column COL]
    set column_top [lindex [dict get $facts bounds $column] 3]
    set array_bottom [lindex [dict get $facts bounds $array] 1]

    # Misalignments
    set offsets {}
    set gaps {}
    set index 0
    foreach place $columns {
        lassign $place x y
        set array_col [dict get $facts labels $array COL$index]
        lappend offsets [expr {($x + $column_col) - ($array_x + $array_col)}]
        lappend gaps [expr {($array_y + $array_bottom) - ($y + $column_top)}]
        incr index
    }

    return [dict create \
        pixel_w       $pixel_w \
        pixel_h       $pixel_h \
        array_pitch_x [layoutcheck::furthest [layoutcheck::steps $xs] $pixel_w] \
        array_pitch_y [layoutcheck::furthest [layoutcheck::steps $ys] $pixel_h] \
        column_pitch  [layoutcheck::furthest [layoutcheck::steps \
            [lmap place $columns {lindex $place 0}]] $pixel_w] \
        col_offset    [expr {abs([layoutcheck::furthest $offsets 0.0])}] \
        array_gap     [expr {abs([layoutcheck::furthest $gaps 0.0])}]]
}

# Whether two lengths differ by more than the tolerance. The guard of
# 1e-9 um keeps a mismatch of exactly the tolerance, read as two numbers
# of six decimals, from failing on the rounding of their difference.
proc layoutcheck::apart {a b} {
    variable tolerance
    return [expr {abs($a - $b) > $tolerance + 1e-9}]
}

# Reasons the pitch fails
proc layoutcheck::pitch_faults {pitch cell names} {
    dict with names {}
    dict with pitch {}
    set faults {}
    foreach {figure size what} [list \
        array_pitch_x $pixel_w "the pixels of $array stand [format %.3f $array_pitch_x] um\
            apart in x, not the width of $pixel, [format %.3f $pixel_w] um" \
        array_pitch_y $pixel_h "the pixels of $array stand [format %.3f $array_pitch_y] um\
            apart in y, not the height of $pixel, [format %.3f $pixel_h] um" \
        column_pitch  $pixel_w "the $column instances of $cell stand [format %.3f $column_pitch]\
            um apart, not the width of $pixel, [format %.3f $pixel_w] um" \
        col_offset    0.0      "a column's COL is [format %.3f $col_offset] um from its\
            line in $array in x" \
        array_gap     0.0      "$array stands [format %.3f $array_gap] um off the top of a\
            column"] {
        if {[layoutcheck::apart [set $figure] $size]} {
            lappend faults $what
        }
    }
    return $faults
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
