# ----------------------------------------------------------------------------
# settling.tcl  sample settling of OUTS and OUTR after row steps
# ----------------------------------------------------------------------------

namespace eval settling {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable core    [file join $project netlist aps_core4.spice]

    # Residual limit, V
    variable limit 50e-6

    # Storage capacitance allowance of the command, a fraction
    variable allowance 0.15

    # Steps in the order they run, the signal steps first: branch,
    # previous row's level, this row's level
    variable steps {
        dark_to_floor  {signal dark  floor}
        floor_to_dark  {signal floor dark}
        reset_fall     {reset  dark  lower}
        reset_rise     {reset  lower dark}
    }

    # Rows of each branch: the first row, then the row of each step
    variable rows {
        signal {1 0 1}
        reset  {3 2 3}
    }

    # Sampled output of each branch
    variable nodes {
        signal outs
        reset  outr
    }

    # Trace columns
    variable columns {outs outs_floating outr outr_floating}

    # Step between reset levels, V
    variable reset_step 0.2

    # Mirror ratio of MB to one M4
    variable mirror_ratio 10

    # Long sample in sample windows
    variable stretch 10

    # Previous frame of the levels run, V
    variable bright 0.5

    # Accuracy of the lag bench, because the limit is of the same size
    variable options "reltol=1e-6 vntol=1e-9 method=gear"

    # Time steps of the steps run: the largest, and the spacing of the
    # time points forced from each step's sample to its short read. The
    # truncation error alone lets the step grow to tens of ns in the tail,
    # which misreads the residual by microvolts, so a source that drives
    # nothing has a corner, and ngspice a breakpoint, at every spacing
    # there; the long windows take the largest step.
    variable step_max 1e-6
    variable pace     20e-9

    # Tail fit bounds (V) and fewest points. Between the bounds the follower
    # is back on and the residual is far above the accuracy.
    variable fit_high    2e-3
    variable fit_low     1e-4
    variable fit_points  4

    # Slew fractions of the step
    variable slew_from 0.8
    variable slew_to   0.2

    # Weak-inversion slope factor
    variable m 1.64

    # Slew hand check: band around the final level (V) and the bounds of
    # the simulated over the hand time. The simulation is expected a little
    # longer, because the column current also discharges the bitline and
    # the junctions on COL, and the last millivolts come on the follower's
    # exponential tail; a factor of 2 either way falls outside.
    variable slew_band   10e-3
    variable slew_bounds {0.75 1.33}

    # Column 1 is judged with its photodiodes held through the run, because
    # a floating PD droops whatever the previous row. At 27 C and below the
    # droop is ngspice's gmin of 1e-12 S across each of the photodiode's two
    # junctions (the diode and the reset device's source), about 2.4 pA
    # each at 2.4 V against the kit's own 50 fA; at 85 C the kit's diode
    # leaks 11 to 19 pA itself. Column 2 floats from the release as in the
    # lag bench and is printed beside.
    variable measured 1
    variable floating 2

    # Cells
    variable column_cell aps_column
    variable sample_cell aps_sample

    # Name of the allowance unit
    variable allowance_unit XCALLOWANCE
}

# ---- timing ----------------------------------------------------------------

# Row timing and the steps' own times. Each row is deselected in the edge
# after its sample and the next selected in the edge after that. A signal
# row is sampled as long after its select as in the row timing; a reset
# row's select stands in for RST's fall, so that COL has the operation
# table's settle time at the row's level before SHR closes. Each step is
# read where the falling edge of its clock would start after a window and
# after one ten times longer, the last instants at which the switch is
# fully on, so the opening pedestal is left out of both.
proc settling::timing {} {
    variable stretch
    variable steps
    set timing [common::row_timing]
    dict with timing {}
    set window       [expr {$t_shs_fall + $t_edge - $t_shs}]
    set reset_window [expr {$t_shr_fall + $t_edge - $t_shr}]
    set settle       [expr {$t_shr - $t_rst_fall}]
    set reset_open   [expr {$t_shr_fall - $t_shr}]
    dict set timing t_window       [settling::instant $window]
    dict set timing t_reset_window [settling::instant $reset_window]
    dict set timing t_settle       [settling::instant $settle]

    # The first signal row is selected from the start
    set open $t_shs_fall
    set first 1
    dict for {step spec} $steps {
        set branch [lindex $spec 0]

        # the first reset row, sampled once
        if {$branch eq "reset" && $first} {
            set previous [expr {$open + 2.0 * $t_edge}]
            dict set timing t_previous        [settling::instant $previous]
            dict set timing t_previous_sample [settling::instant [expr {$previous + $settle}]]
            set open [expr {$previous + $settle + $reset_open}]
            set first 0
        }

        set select [expr {$open + 2.0 * $t_edge}]
        if {$branch eq "signal"} {
            set sample [expr {$select + $t_shs}]
            set short  [expr {$select + $t_shs_fall}]
            set long   [expr {$sample + $stretch * $window - $t_edge}]
        } else {
            set sample [expr {$select + $settle}]
            set short  [expr {$sample + $reset_open}]
            set long   [expr {$sample + $stretch * $reset_window - $t_edge}]
        }
        foreach name {select sample short long} {
            dict set timing t_${step}_$name [settling::instant [set $name]]
        }
        set open $long
    }
    dict set timing t_end [settling::instant $open]
    return $timing
}

# A sum of row times rounded to 1 fs, so that it meets the same time
# written to a deck or read back from a trace
proc settling::instant {seconds} {
    return [expr {round($seconds * 1e15) / 1e15}]
}

# Branch of a step
proc settling::branch {step} {
    variable steps
    if {![dict exists $steps $step]} {
        error "settling: no step '$step'; the steps are [join [dict keys $steps] {, }]"
    }
    return [lindex [dict get $steps $step] 0]
}

# Instants of a step: select, sample (its clock closes), short and long
# (read)
proc settling::instants {step {timing {}}} {
    settling::branch $step
    if {$timing eq ""} {
        set timing [settling::timing]
    }
    set instants [dict create]
    foreach name {select sample short long} {
        dict set instants $name [dict get $timing t_${step}_$name]
    }
    return $instants
}

# Sample windows of a branch in us, as {short long}
proc settling::windows_us {{branch signal}} {
    variable stretch
    if {$branch ni {signal reset}} {
        error "settling: no branch '$branch'; the branches are signal and reset"
    }
    set name [dict get {signal t_window reset t_reset_window} $branch]
    set window [expr {[dict get [settling::timing] $name] * 1e6}]
    return [list [format %g $window] [format %g [expr {$stretch * $window}]]]
}

# ---- column bias -----------------------------------------------------------

# The core's own column netlist
proc settling::column_netlist {context} {
    return [settling::column_path [dict get $context netlist]]
}

# The column netlist beside the core NETLIST
proc settling::column_path {netlist} {
    return [file join [file dirname $netlist] aps_column.spice]
}

# Bias devices of the column that the follower run copies: the one device
# of a schematic column, or every finger of a flat column
proc settling::bias_devices {context} {
    variable column_cell
    set path [settling::column_netlist $context]
    if {![settling::holds_units $path]} {
        return [list [devices::column_bias_device $path $column_cell]]
    }
    set found [devices::column_bias $path $column_cell]
    if {[llength $found] == 0} {
        error "settling: no column bias finger (gate on VBN, one diffusion on COL, the\
            other on VSS) in $column_cell of $path"
    }
    return $found
}

# ---- storage capacitor -----------------------------------------------------

# The column netlist beside the core NETLIST when its column cell holds the
# MiM units itself, as the extracted column does; "" when there is no
# column netlist or its column holds sample cells
proc settling::flat_column {netlist} {
    variable column_cell
    variable sample_cell
    set path [settling::column_path $netlist]
    if {![file exists $path]} {
        return ""
    }
    if {[settling::holds_units $path]} {
        return $path
    }
    foreach element [spice::elements $path] {
        set nets [dict get $element nets]
        if {[dict get $element cell] eq $column_cell
            && [string index [dict get $element element] 0] eq "x"
            && [string tolower [lindex $nets end]] eq $sample_cell} {
            return ""
        }
    }
    error "settling: $column_cell in $path holds neither a $devices::mim_model unit\
        nor an instance of $sample_cell"
}

# True when the column cell of the netlist at PATH, if there is one, holds
# MiM units itself
proc settling::holds_units {path} {
    variable column_cell
    return [expr {[file exists $path] && [llength [devices::mim_units $path $column_cell]] > 0}]
}

# The netlist beside the core that defines the sample cell
proc settling::sample_netlist {netlist} {
    variable sample_cell
    set found {}
    foreach path [lsort [glob -nocomplain -directory [file dirname $netlist] *.spice]] {
        foreach element [spice::elements $path] {
            if {[dict get $element element] eq ".subckt"
                && [string tolower [dict get $element cell]] eq $sample_cell} {
                lappend found $path
            }
        }
    }
    if {[llength $found] != 1} {
        error "settling: [llength $found] netlists beside [file tail $netlist] define\
            $sample_cell, not one"
    }
    return [lindex $found 0]
}

# MiM units of the sample cell beside the core NETLIST, at least one
proc settling::sample_units {netlist} {
    variable sample_cell
    set path [settling::sample_netlist $netlist]
    set units [devices::mim_units $path $sample_cell]
    if {[llength $units] == 0} {
        error "settling: $sample_cell in $path holds no $devices::mim_model unit"
    }
    return $units
}

# MiM units of the flat column at PATH with the top plate on NET, at least
# one. The extraction writes the top plate first, so a unit with its bottom
# plate on the branch is an error rather than a unit of another branch.
proc settling::column_units {path net} {
    variable column_cell
    set net [string tolower $net]
    set found {}
    foreach unit [devices::mim_units $path $column_cell] {
        set nets [lmap node [dict get $unit nets] {devices::net_of $node}]
        set name [dict get $unit instance]
        if {[llength $nets] != 2} {
            error "settling: MiM unit $name of $column_cell in $path has [llength $nets]\
                nets, not two"
        }
        lassign $nets top bottom
        if {$bottom eq $net} {
            error "settling: MiM unit $name of $column_cell in $path has its bottom plate\
                on [string toupper $net]"
        }
        if {$top eq $net} {
            lappend found $unit
        }
    }
    if {[llength $found] == 0} {
        error "settling: $column_cell in $path holds no $devices::mim_model unit with its\
            top plate on [string toupper $net]"
    }
    return $found
}

# Sides of UNITS in order, each as W x L in um
proc settling::unit_sides {units} {
    return [lsort [lmap unit $units {format "%g x %g" [dict get $unit w] [dict get $unit l]}]]
}

# MiM units of one branch of the core NETLIST, at least one: the signal
# branch's units of a flat column, which must match the reset branch's, or
# the units of the sample cell
proc settling::storage_units {netlist} {
    variable column_cell
    set path [settling::flat_column $netlist]
    if {$path eq ""} {
        return [settling::sample_units $netlist]
    }
    set signal [settling::column_units $path outs]
    set reset  [settling::column_units $path outr]
    if {[settling::unit_sides $signal] ne [settling::unit_sides $reset]} {
        error "settling: $column_cell in $path holds OUTS units of\
            [join [settling::unit_sides $signal] {, }] um and OUTR units of\
            [join [settling::unit_sides $reset] {, }] um, not the same units"
    }
    return $signal
}

# Capacitance of MiM UNITS at typical density, F
proc settling::units_capacitance {units} {
    set capacitance 0.0
    foreach unit $units {
        set capacitance [expr {$capacitance
            + [devices::mim_capacitance [dict get $unit w] [dict get $unit l]]}]
    }
    return $capacitance
}

# Storage capacitance of one branch at typical density, F
proc settling::storage {netlist} {
    return [settling::units_capacitance [settling::storage_units $netlist]]
}

# Capacitance that the bias slews on OUTS, F: the branch's MiM units at
# typical density, and on a flat column also the wiring it adds to OUTS
proc settling::slew_capacitance {netlist} {
    set capacitance [settling::storage $netlist]
    set column [settling::flat_column $netlist]
    if {$column ne ""} {
        set capacitance [expr {$capacitance + [dict get [settling::added $column] outs added]}]
    }
    return $capacitance
}

# ---- added capacitance -----------------------------------------------------

# Capacitors of the flat column at PATH from any piece of NET to another
# net, summed by that net (lower case -> F). The MiM units are X lines and
# are left out. A capacitor between two pieces of NET holds no charge from
# it; a column without any capacitor on NET was extracted without
# parasitics and is an error.
proc settling::wiring {path net} {
    variable column_cell
    set net [string tolower $net]
    set sums [dict create]
    set found 0
    foreach element [spice::elements $path] {
        set name [dict get $element element]
        if {[dict get $element cell] ne $column_cell || [string index $name 0] ne "c"} {
            continue
        }
        set words [dict get $element nets]
        if {[llength $words] != 3 || [dict size [dict get $element settings]] > 0} {
            error "settling: capacitor $name of $column_cell in $path is not written as\
                two nets and a value"
        }
        lassign $words one two value
        set value [common::si "settling: capacitor $name of $column_cell in $path" $value]
        eq9::finite "settling: capacitor $name" $value
        if {$value < 0.0} {
            error "settling: capacitor $name of $column_cell in $path is negative: $value"
        }
        set first  [devices::net_of $one]
        set second [devices::net_of $two]
        if {($first eq $net) == ($second eq $net)} {
            continue
        }
        set other [expr {$first eq $net ? $second : $first}]
        dict set sums $other [expr {[dict exists $sums $other]
            ? [dict get $sums $other] + $value : $value}]
        incr found
    }
    if {$found == 0} {
        error "settling: $column_cell in $path holds no capacitor on [string toupper $net],\
            so it was not extracted with parasitics"
    }
    return $sums
}

# Capacitance the flat column at PATH adds to each branch: branch node ->
# dict of added and storage (F) and percent
proc settling::added {path} {
    variable nodes
    set result [dict create]
    dict for {branch node} $nodes {
        set added 0.0
        dict for {other value} [settling::wiring $path $node] {
            set added [expr {$added + $value}]
        }
        set storage [settling::units_capacitance [settling::column_units $path $node]]
        dict set result $node [dict create added $added storage $storage \
            percent [expr {$added / $storage * 100.0}]]
    }
    return $result
}

# Copy of the core NETLIST's folder in FOLDER with one more MiM unit in the
# sample cell, of FRACTION of the branch's capacitance and the first unit's
# width, so that it follows the MiM corner; the copy's core
proc settling::allowance_netlist {netlist fraction folder} {
    variable column_cell
    variable sample_cell
    variable allowance_unit
    eq9::positive "settling allowance" $fraction
    if {[catch {settling::flat_column $netlist} column]} {
        error "$column; an extracted netlist must pass --allowance 0"
    }
    if {$column ne ""} {
        error "settling: $column_cell in $column holds its MiM units itself, with no\
            $sample_cell to add a unit to; an extracted netlist must pass --allowance 0"
    }
    if {[catch {settling::sample_units $netlist} units]} {
        error "$units; an extracted netlist must pass --allowance 0"
    }
    set capacitance [settling::storage $netlist]
    set first [lindex $units 0]
    set width [dict get $first w]
    set length [devices::mim_length [expr {$fraction * $capacitance}] $width]

    # copied folder
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file dirname $netlist] *.spice] {
        file copy $path $folder
    }
    set copy [file join $folder [file tail $netlist]]
    set sample [settling::sample_netlist $copy]

    # extra unit before the end of the sample cell
    set unit [format "%s  %s  %s  W=%s L=%s" $allowance_unit \
        [join [dict get $first nets] "  "] $devices::mim_model $width $length]
    set inside 0
    set lines {}
    foreach line [split [common::read_file $sample netlist] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $sample_cell}]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            lappend lines \
                "* Allowance of [format %g [expr {$fraction * 100.0}]]% on\
                    [format %.4f [expr {$capacitance * 1e12}]] pF" \
                $unit ""
            set inside 0
        }
        lappend lines $line
    }
    set file [open $sample w]
    puts -nonewline $file [join $lines \n]
    close $file
    return $copy
}

# ---- testbench -------------------------------------------------------------

# Supplies, bias, emptied capacitors and the core
proc settling::supplies {context ibn timing} {
    variable options
    set vdd [dict get $context vdd]
    dict with timing {}
    set lines [list {*}[dict get $context header] \
        ".include [dict get $context netlist]" \
        ".options $options" \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Ibn   vdd  ibn  [format %.9g $ibn]" \
        "Vpre  pre  0  [common::pwl [list 0 1 $t_release 1 [expr {$t_release + $t_edge}] 0]]" \
        ".model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16" \
        "Xcore vdd vss ibn clp rst0 rst1 rst2 rst3 rstd0 rstd1 rstd2 rstd3" \
        "+ sel0 sel1 sel2 sel3 shs shsb shr shrb" \
        "+ outs0 outs1 outs2 outs3 outr0 outr1 outr2 outr3 aps_core4"]
    foreach column {0 1 2 3} {
        lappend lines \
            "Spreouts$column outs$column 0 pre 0 precharge" \
            "Spreoutr$column outr$column 0 pre 0 precharge"
    }
    return $lines
}

# Photodiodes of ROW held at START, in HELD through the run
proc settling::hold_row {row start {held {}}} {
    set lines {}
    foreach column {0 1 2 3} {
        set control [expr {$column in $held ? "hold" : "pre"}]
        lappend lines "Spre$row$column xcore.xarr.xp$row$column.pd $start $control 0 precharge"
    }
    return $lines
}

# Sample clock and its inverse from {rise fall} pairs. A fall of "" leaves
# it high to STOP, and each time of MARKS becomes a corner, so that a time
# point falls on it; a mark must lie on a level, not on an edge.
proc settling::sample_clock {name pulses stop vdd edge {marks {}}} {
    set corners [list [list 0 0]]
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend corners [list $rise 0] [list [expr {$rise + $edge}] $vdd]
        if {$fall ne ""} {
            lappend corners [list $fall $vdd] [list [expr {$fall + $edge}] 0]
        }
    }
    set pulsed [lsort -real -index 0 $corners]
    foreach time [concat $marks $stop] {
        set level 0
        foreach corner $pulsed {
            if {[lindex $corner 0] <= $time} {
                set level [lindex $corner 1]
            }
        }
        lappend corners [list $time $level]
    }
    set high {}
    set low  {}
    set last -1
    foreach corner [lsort -real -index 0 $corners] {
        lassign $corner time level
        if {$time <= $last} {
            continue
        }
        lappend high $time $level
        lappend low  $time [expr {$vdd - $level}]
        set last $time
    }
    return [list \
        "V$name  $name  0  [common::pwl $high]" \
        "V${name}b  ${name}b  0  [common::pwl $low]"]
}

# Levels run: reset frame of the lag bench
proc settling::levels_deck {context ibn} {
    variable bright
    set vdd [dict get $context vdd]
    set timing [settling::timing]
    dict with timing {}
    set free [expr {$t_release + $t_edge}]

    # row 0 with the lag bench's clocks
    set lines [settling::supplies $context $ibn $timing]
    lappend lines \
        "Vsel0  sel0  0  $vdd" \
        "Vrst0  rst0  0  [common::pwl [common::pulse 0 $vdd $t_flash $t_rst_fall $t_edge]]" \
        "Vrstd0 rstd0 0  [common::pwl [common::pulse $vdd 0 $t_flash $t_flash_end $t_edge]]" \
        "Vclp   clp   0  [common::pwl [common::pulse 0 $vdd $t_flash $t_clamp_fall $t_edge]]" \
        {*}[settling::sample_clock shs [list [list $t_shs $t_shs_fall]] $t_stop $vdd $t_edge] \
        {*}[settling::sample_clock shr [list [list $t_shr $t_shr_fall]] $t_stop $vdd $t_edge]

    # idle rows
    foreach row {1 2 3} {
        lappend lines \
            "Vsel$row  sel$row  0  [common::pwl [list 0 $vdd $t_release $vdd $free 0]]" \
            "Vrst$row  rst$row  0  0" \
            "Vrstd$row rstd$row 0  $vdd"
    }

    # bright previous frame
    lappend lines "Vbright bright 0 $bright"
    foreach row {0 1 2 3} {
        lappend lines {*}[settling::hold_row $row bright]
    }

    set commands [join [list \
        "tran [format %.9g $t_step] [format %.9g $t_stop] 0 [format %.9g $t_step]" \
        "let dark = v(xcore.xarr.xp01.pd)\[length(time) - 1\]" \
        [ngspice::print_results dark]] \n]
    return [ngspice::deck "settling levels: reset level" [join $lines \n] $commands]
}

# Follower run: transfer of one pixel on a copy of the column's bias
# device, each finger copied for a flat column. The bias is a
# diode-connected copy fed IBN over the mirror ratio, as MB is ten devices
# of M4's size; the core is left out, because a sweep over it takes some
# thirty times as long.
proc settling::follower_deck {context ibn} {
    variable mirror_ratio
    variable options
    set vdd [dict get $context vdd]
    set devices [settling::bias_devices $context]
    set lines [list {*}[dict get $context header] \
        ".include [dict get $context netlist]" \
        ".options $options" \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Ibias vdd  vbn  [format %.9g [expr {$ibn / $mirror_ratio}]]" \
        "Xfollower vdd vss vss vdd vdd colf aps_pixel" \
        "Vforce xfollower.pd 0 dc 0"]

    # Copies of each finger
    set index 0
    foreach device $devices {
        set suffix [expr {[llength $devices] == 1 ? "" : $index}]
        lappend lines \
            [devices::copy_line XMBF$suffix $device {col vbn vbn vbn vss vss}] \
            [devices::copy_line XM4F$suffix $device {col colf vbn vbn vss vss}]
        incr index
    }
    set commands [join [list \
        "dc vforce 0 $vdd $schemes::floor_step" \
        "let col = v(colf)" \
        "wrdata transfer.txt col"] \n]
    return [ngspice::deck "settling follower: transfer on the column's bias" \
        [join $lines \n] $commands]
}

# Level of each row: row -> V, from the two levels of each step; a row
# given two levels is an error
proc settling::row_levels {levels} {
    variable steps
    variable rows
    set result [dict create]
    set index [dict create signal 0 reset 0]
    dict for {step spec} $steps {
        lassign $spec branch previous this
        set k [dict get $index $branch]
        foreach row [lrange [dict get $rows $branch] $k [expr {$k + 1}]] \
            level [list $previous $this] {
            set value [dict get $levels $level]
            if {[dict exists $result $row] && [dict get $result $row] != $value} {
                error "settling: row $row would hold two levels"
            }
            dict set result $row $value
        }
        dict incr index $branch
    }
    return $result
}

# Select windows of each row: row -> list of {rise fall}, a fall of ""
# leaving the row selected to the end
proc settling::select_windows {timing} {
    variable steps
    variable rows
    dict with timing {}
    set windows [dict create]
    dict lappend windows [lindex [dict get $rows signal] 0] [list 0 [expr {$t_shs_fall + $t_edge}]]
    dict lappend windows [lindex [dict get $rows reset] 0] \
        [list $t_previous [expr {$t_previous_sample + $t_shr_fall - $t_shr + $t_edge}]]
    set index [dict create signal 1 reset 1]
    set last [lindex [dict keys $steps] end]
    dict for {step spec} $steps {
        set branch [lindex $spec 0]
        set row [lindex [dict get $rows $branch] [dict get $index $branch]]
        set fall [expr {$step eq $last ? "" : [dict get $timing t_${step}_long] + $t_edge}]
        dict lappend windows $row [list [dict get $timing t_${step}_select] $fall]
        dict incr index $branch
    }
    return $windows
}

# Select of ROW from its WINDOWS. Every row is selected until the release,
# so that the operating point finds the follower sources at the column
# level; a row selected from the start stays so.
proc settling::select_line {row windows vdd timing} {
    dict with timing {}
    set points [list 0 $vdd]
    if {[lindex $windows 0 0] != 0} {
        lappend points $t_release $vdd [expr {$t_release + $t_edge}] 0
    }
    foreach window $windows {
        lassign $window rise fall
        if {$rise != 0} {
            lappend points $rise 0 [expr {$rise + $t_edge}] $vdd
        }
        if {$fall ne ""} {
            lappend points $fall $vdd [expr {$fall + $t_edge}] 0
        }
    }
    return "Vsel$row  sel$row  0  [common::pwl $points]"
}

# Pace source: a triangle with a corner every pace from each step's
# sample to its short read, on a node of its own
proc settling::pace_lines {timing} {
    variable steps
    variable pace
    set points {0 0}
    foreach step [dict keys $steps] {
        set instants [settling::instants $step $timing]
        set from [dict get $instants sample]
        set to   [dict get $instants short]
        set count [expr {max(1, int(ceil(($to - $from) / $pace - 1e-9)))}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend points [settling::instant [expr {$from + $k * ($to - $from) / $count}]] \
                [expr {$k % 2}]
        }
    }
    set words [lmap value $points {format %.9g $value}]
    set lines [list "Vpace  pace  0  pwl("]
    for {set i 0} {$i < [llength $words]} {incr i 16} {
        lappend lines "+ [join [lrange $words $i [expr {$i + 15}]]]"
    }
    lappend lines "+ )"
    return $lines
}

# Steps run: the four steps in one transient, each row's photodiodes held
# at its level
proc settling::steps_deck {context ibn levels} {
    variable steps
    variable nodes
    variable columns
    variable measured
    variable floating
    variable step_max
    set vdd [dict get $context vdd]
    set timing [settling::timing]
    dict with timing {}
    set reset_open [expr {$t_shr_fall - $t_shr}]

    # row levels
    set lines [settling::supplies $context $ibn $timing]
    dict for {row level} [settling::row_levels $levels] {
        lappend lines "Vlevel$row level$row 0 [format %.12g $level]"
    }
    lappend lines "Vhold   hold   0 1"
    foreach row {0 1 2 3} {
        lappend lines {*}[settling::hold_row $row level$row $measured]
    }

    # row selects
    set windows [settling::select_windows $timing]
    foreach row {0 1 2 3} {
        lappend lines [settling::select_line $row [dict get $windows $row] $vdd $timing]
    }
    lappend lines "Vclp   clp   0  0"
    foreach row {0 1 2 3} {
        lappend lines "Vrst$row  rst$row  0  0" "Vrstd$row rstd$row 0  $vdd"
    }

    # SHS opens before SHR first closes, and the last step's clock stays closed
    set pulses [dict create \
        signal [list [list $t_shs $t_shs_fall]] \
        reset  [list [list $t_previous_sample [expr {$t_previous_sample + $reset_open}]]]]
    set marks [dict create signal {} reset {}]
    set last [lindex [dict keys $steps] end]
    dict for {step spec} $steps {
        set branch [lindex $spec 0]
        set instants [settling::instants $step $timing]
        set fall [expr {$step eq $last ? "" : [dict get $instants long]}]
        dict lappend pulses $branch [list [dict get $instants sample] $fall]
        dict lappend marks $branch [dict get $instants short]
    }
    foreach {branch clock} {signal shs reset shr} {
        lappend lines {*}[settling::sample_clock $clock [dict get $pulses $branch] $t_end \
            $vdd $t_edge [dict get $marks $branch]]
    }

    # time points of the short windows
    lappend lines {*}[settling::pace_lines $timing]

    # trace
    set commands {}
    set saves {}
    foreach {branch node} $nodes {
        lappend saves "v($node$measured)" "v($node$floating)"
        lappend commands "let $node = v($node$measured)" "let ${node}_floating = v($node$floating)"
    }
    set commands [list "save [join $saves]" \
        "tran [format %.9g $t_step] [format %.9g $t_end] 0 [format %.9g $step_max]" \
        {*}$commands \
        "wrdata steps.txt [join $columns]"]
    return [ngspice::deck "settling steps: rows 1, 0 and 1 onto OUTS1, rows 3, 2 and 3 onto OUTR1" \
        [join $lines \n] [join $commands \n]]
}

# ---- traces ----------------------------------------------------------------

# Trace of the steps run, read strictly
proc settling::trace {path} {
    variable columns
    if {[catch {ngspice::read_table $path time $columns} table]} {
        error "settling: the steps run has no usable trace: $table"
    }
    return $table
}

# Levels of one step in the trace, on its own output or the floating
# one: short, long (V) and difference_uv
proc settling::step_levels {table step {which measured}} {
    variable nodes
    set column [dict get $nodes [settling::branch $step]]
    if {$which eq "floating"} {
        append column _floating
    }
    set instants [settling::instants $step]
    set times  [dict get $table time]
    set values [dict get $table $column]
    set short [common::value_at $times $values [dict get $instants short] settling]
    set long  [common::value_at $times $values [dict get $instants long] settling]
    return [dict create short $short long $long \
        difference_uv [expr {abs($short - $long) * 1e6}]]
}

# ---- figures ---------------------------------------------------------------

# Worst step of RESIDUALS (step -> uV), as {step uV}
proc settling::worse {residuals} {
    return [eq9::greatest $residuals "settling: no step to compare" "settling residual of"]
}

# Steps of RESIDUALS past the limit, each as {step uV}
proc settling::failures {residuals} {
    variable limit
    set failed {}
    dict for {step value} $residuals {
        eq9::finite "settling residual of $step" $value
        if {$value > $limit * 1e6} {
            lappend failed [list $step $value]
        }
    }
    return $failed
}

# Error naming every step past the limit at CORNER, with the storage
# capacitance raised by ALLOWANCE, or nothing
proc settling::judge {residuals corner {allowance 0}} {
    variable limit
    set failed [settling::failures $residuals]
    if {[llength $failed] == 0} {
        return
    }
    set parts [lmap item $failed {
        lassign $item step value
        lassign [settling::windows_us [settling::branch $step]] short long
        format "the %s step leaves %.3f uV between the %s us and the %s us sample" \
            [string map {_ -} $step] $value $short $long
    }]
    error "settling: [settling::where $corner $allowance] [join $parts { and }],\
        more than [format %g [expr {$limit * 1e6}]] uV"
}

# The run named by its corner and allowance
proc settling::where {corner allowance} {
    if {$allowance > 0} {
        return "at corner $corner with the storage capacitance raised by\
            [format %g [expr {$allowance * 100.0}]]%"
    }
    return "at corner $corner"
}

# Least-squares slope of Y against X
proc settling::slope {xs ys} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} {
        error "settling: a slope needs two points or more of equal lists"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx <= 0.0} {
        error "settling: a slope over points at one time"
    }
    return [expr {$sxy / $sxx}]
}

# Tail time constant towards FINAL after FROM, as {tau points}
proc settling::fit_tau {times values final from} {
    variable fit_high
    variable fit_low
    variable fit_points
    set xs {}
    set ys {}
    set inside 0
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        set residual [expr {abs($v - $final)}]
        if {!$inside && $residual <= $fit_high} {
            set inside 1
        }
        if {!$inside} {
            continue
        }
        if {$residual < $fit_low} {
            break
        }
        lappend xs $t
        lappend ys [expr {log($residual)}]
    }
    if {[llength $xs] < $fit_points} {
        error "settling: the tail holds [llength $xs] points between\
            [format %g [expr {$fit_high * 1e3}]] mV and [format %g [expr {$fit_low * 1e3}]] mV,\
            fewer than $fit_points"
    }
    set slope [settling::slope $xs $ys]
    if {!($slope < 0.0)} {
        error "settling: the tail does not decay (slope $slope per s)"
    }
    return [list [expr {-1.0 / $slope}] [llength $xs]]
}

# Slew rate after FROM between the slew fractions, V/s
proc settling::slew_rate {times values start final from} {
    variable slew_from
    variable slew_to
    set upper [expr {$final + $slew_from * ($start - $final)}]
    set lower [expr {$final + $slew_to * ($start - $final)}]
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        set fraction [expr {($v - $final) / double($start - $final)}]
        if {$fraction < $slew_to} {
            break
        }
        if {$fraction <= $slew_from} {
            lappend xs $t
            lappend ys $v
        }
    }
    if {[llength $xs] < 2} {
        error "settling: the slew holds [llength $xs] points between\
            [format %.4f $upper] V and [format %.4f $lower] V"
    }
    return [settling::slope $xs $ys]
}

# Hand time constant C m Vt / I, s
proc settling::tau_hand {capacitance m temp current} {
    eq9::positive C $capacitance
    eq9::positive I $current
    return [expr {$capacitance * $m * [eq9::thermal_voltage $temp] / $current}]
}

# Dark-to-floor time constant against the hand value
proc settling::time_constant {table current temp} {
    variable m
    set times [dict get $table time]
    set outs  [dict get $table outs]
    set instants [settling::instants dark_to_floor]
    set from  [dict get $instants sample]
    set start [common::value_at $times $outs $from settling]
    set final [common::value_at $times $outs [dict get $instants long] settling]
    set slew  [settling::slew_rate $times $outs $start $final $from]
    set capacitance [expr {$current / abs($slew)}]
    lassign [settling::fit_tau $times $outs $final $from] tau points
    set hand [settling::tau_hand $capacitance $m $temp $current]
    return [dict create tau_fit $tau tau_hand $hand ratio [expr {$tau / $hand}] \
        capacitance $capacitance slew $slew points $points]
}

# First time after FROM at which a trace lies within BAND of FINAL,
# interpolated between the points on either side
proc settling::arrival {times values final band from} {
    set last {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        set distance [expr {abs($v - $final)}]
        if {$distance <= $band} {
            if {$last eq ""} {
                return $t
            }
            lassign $last t0 d0
            return [expr {$t0 + ($d0 - $band) / ($d0 - $distance) * ($t - $t0)}]
        }
        set last [list $t $distance]
    }
    error "settling: the trace never comes within [format %g [expr {$band * 1e3}]] mV\
        of [format %.6f $final] V after [format %.6g $from] s"
}

# Slew of the dark-to-floor step against C dV / I: hand, sim (s), ratio
# and step (V)
proc settling::slew {table capacitance current} {
    variable slew_band
    eq9::positive "storage capacitance" $capacitance
    eq9::positive "column current" $current
    set instants [settling::instants dark_to_floor]
    set times [dict get $table time]
    set outs  [dict get $table outs]
    set from  [dict get $instants sample]
    set start [common::value_at $times $outs $from settling]
    set final [common::value_at $times $outs [dict get $instants long] settling]
    set step  [expr {$start - $final}]
    eq9::positive "the dark-to-floor step at OUTS" $step
    set hand [expr {$capacitance * $step / $current}]
    set sim  [expr {[settling::arrival $times $outs $final $slew_band $from] - $from}]
    return [dict create hand $hand sim $sim ratio [expr {$sim / $hand}] step $step]
}

# Error when the slew RATIO lies outside its bounds, WHERE naming the run
proc settling::judge_slew {ratio where} {
    variable slew_bounds
    eq9::finite "settling slew ratio" $ratio
    lassign $slew_bounds least most
    if {$ratio < $least || $ratio > $most} {
        error "settling: $where the dark-to-floor slew takes [format %.4f $ratio] times\
            C dV / I, outside $least to $most"
    }
}

# Error naming every residual past the limit and every slew ratio outside
# its bounds of the RUNS at CORNER, each {result allowance}, or nothing
proc settling::verdict {corner runs} {
    set complaints {}
    foreach run $runs {
        lassign $run result allowance
        if {[catch {settling::judge [dict get $result residuals] $corner $allowance} message]} {
            lappend complaints $message
        }
        if {[catch {settling::judge_slew [dict get $result slew ratio] \
            [settling::where $corner $allowance]} message]} {
            lappend complaints $message
        }
    }
    if {[llength $complaints] > 0} {
        error [join $complaints "; "]
    }
}

# ---- runs ------------------------------------------------------------------

# Dark level, floor, follower gain and the lower reset level
proc settling::levels {context ibn} {
    variable reset_step
    set deck [settling::levels_deck $context $ibn]
    if {[catch {ngspice::run settling_levels $deck} folder]} {
        error "settling: the levels run failed: $folder"
    }
    ngspice::operating_point $folder "settling: the levels run"
    set dark [dict get [ngspice::read_values [file join $folder results.txt] dark] dark]
    set deck [settling::follower_deck $context $ibn]
    if {[catch {ngspice::run settling_follower $deck} folder]} {
        error "settling: the follower run failed: $folder"
    }
    set table [ngspice::read_table [file join $folder transfer.txt] v-sweep col]
    set transfer [dict create pd [dict get $table v-sweep] col [dict get $table col]]
    lassign [schemes::floor $transfer $dark] floor gain
    set lower [expr {$dark - $reset_step}]
    set col [lmap level [list $dark $floor $lower] {
        eq9::interpolate [dict get $transfer pd] [dict get $transfer col] $level
    }]
    return [dict create dark $dark floor $floor lower $lower gain $gain \
        col_dark [lindex $col 0] col_floor [lindex $col 1] col_lower [lindex $col 2]]
}

# The four steps on the context's netlist with LEVELS; run NAME
proc settling::steps {context ibn levels {name settling_steps}} {
    variable steps
    variable mirror_ratio
    set netlist [dict get $context netlist]
    if {[catch {settling::slew_capacitance $netlist} capacitance]} {
        error "settling: the slew hand check needs the storage capacitance: $capacitance"
    }
    set deck [settling::steps_deck $context $ibn $levels]
    if {[catch {ngspice::run $name $deck} folder]} {
        error "settling: the steps run failed at corner [dict get $context corner]: $folder"
    }
    ngspice::operating_point $folder "settling: the steps run"
    set current [expr {$ibn / $mirror_ratio}]
    set table [settling::trace [file join $folder steps.txt]]
    set result [dict create levels $levels folder $folder netlist $netlist storage $capacitance \
        tau [settling::time_constant $table $current [dict get $context temp]] \
        slew [settling::slew $table $capacitance $current]]
    set residuals [dict create]
    foreach step [dict keys $steps] {
        dict set result $step [settling::step_levels $table $step]
        dict set result floating_$step [settling::step_levels $table $step floating]
        dict set residuals $step [dict get $result $step difference_uv]
    }
    dict set result residuals $residuals
    dict set result worse [settling::worse $residuals]
    return $result
}

# The four steps at the context's corner, with the storage capacitance
# raised by ALLOWANCE (a fraction) when it is above zero
proc settling::analyse {context ibn {allowance 0}} {
    eq9::finite "settling allowance" $allowance
    if {$allowance < 0.0} {
        error "settling: the allowance $allowance is negative"
    }
    set raised $context
    set name settling_steps
    if {$allowance > 0.0} {
        dict set raised netlist [settling::allowance_netlist [dict get $context netlist] \
            $allowance [file join $ngspice::root settling_allowance]]
        set name settling_steps_allowance
    }
    set levels [settling::levels $context $ibn]
    return [settling::steps $raised $ibn $levels $name]
}

# ---- command ---------------------------------------------------------------

# Figures of one steps run, names ending in SUFFIX
proc settling::print {result suffix} {
    variable steps
    set residuals [dict get $result residuals]
    foreach step [dict keys $steps] {
        setup::figure settling_${step}${suffix}_uv [dict get $residuals $step] %.3f 32
    }
    set slew [dict get $result slew]
    setup::figure c_storage${suffix}_pf [expr {[dict get $result storage] * 1e12}] %.4f 32
    setup::figure slew_step${suffix}_v  [dict get $slew step] %.6f 32
    setup::figure slew_hand${suffix}_us [expr {[dict get $slew hand] * 1e6}] %.4f 32
    setup::figure slew_sim${suffix}_us  [expr {[dict get $slew sim] * 1e6}] %.4f 32
    setup::figure slew_ratio${suffix}   [dict get $slew ratio] %.4f 32
    set tau [dict get $result tau]
    setup::figure tau_fit${suffix}_ns   [expr {[dict get $tau tau_fit] * 1e9}] %.3f 32
    setup::figure tau_hand${suffix}_ns  [expr {[dict get $tau tau_hand] * 1e9}] %.3f 32
    setup::figure tau_ratio${suffix}    [dict get $tau ratio] %.4f 32
    setup::figure c_slew${suffix}_pf    [expr {[dict get $tau capacitance] * 1e12}] %.4f 32
}

# aropixelsizer settling --corner C [--ibn A] [--netlist PATH] [--allowance F]
proc settling::command {args} {
    variable core
    variable steps
    variable mirror_ratio
    variable m
    variable limit
    variable fit_high
    variable fit_low
    variable slew_band
    variable slew_bounds
    variable allowance
    variable reset_step
    set start [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist ibn allowance}]
    if {![dict exists $options netlist]} {
        dict set options netlist $core
    }
    set current [common::ibn]
    if {[dict exists $options ibn]} {
        set current [setup::number --ibn [dict get $options ibn]]
        eq9::positive --ibn $current
    }
    set fraction $allowance
    if {[dict exists $options allowance]} {
        set fraction [setup::number --allowance [dict get $options allowance]]
        eq9::finite --allowance $fraction
        if {$fraction < 0.0} {
            error "setup: --allowance is negative: $fraction"
        }
    }
    set context [setup::context settling $options]
    setup::prepare $context

    # Runs. The allowance copy and the storage capacitance come first, so
    # that a netlist without MiM units fails before any run.
    if {$fraction > 0.0} {
        set raised $context
        dict set raised netlist [settling::allowance_netlist [dict get $context netlist] \
            $fraction [file join $ngspice::root settling_allowance]]
    }
    set column [settling::flat_column [dict get $context netlist]]
    settling::storage [dict get $context netlist]
    if {$column ne ""} {
        set added [settling::added $column]
    }
    set levels [settling::levels $context $current]
    set nominal [settling::steps $context $current $levels]
    if {$fraction > 0.0} {
        set allowed [settling::steps $raised $current $levels settling_steps_allowance]
    }

    # judged figures
    settling::print $nominal ""
    setup::figure settling_uv [lindex [dict get $nominal worse] 1] %.3f 32
    if {$fraction > 0.0} {
        settling::print $allowed _allow
        setup::figure settling_allowance_uv [lindex [dict get $allowed worse] 1] %.3f 32
    }

    # beside them
    foreach step [dict keys $steps] {
        setup::figure floating_${step}_uv [dict get $nominal floating_$step difference_uv] %.3f 32
    }
    if {$column ne ""} {
        dict for {node figures} $added {
            setup::figure c_added_${node}_pf  [expr {[dict get $figures added] * 1e12}] %.4f 32
            setup::figure c_added_${node}_pct [dict get $figures percent] %.3f 32
        }
        setup::figure c_allowance_pct [expr {$allowance * 100.0}] %g 32
    }
    setup::figure dark_v  [dict get $levels dark] %.6f 32
    setup::figure floor_v [dict get $levels floor] %.6f 32
    setup::figure lower_v [dict get $levels lower] %.6f 32
    foreach step [dict keys $steps] {
        set branch [settling::branch $step]
        set node [dict get $settling::nodes $branch]
        lassign [settling::windows_us $branch] short long
        setup::figure ${node}_${step}_${short}us_v [dict get $nominal $step short] %.9f 32
        setup::figure ${node}_${step}_${long}us_v  [dict get $nominal $step long] %.9f 32
    }

    # notes
    set netlist [file join {*}[lrange [file split [dict get $context netlist]] end-1 end]]
    set corner [dict get $context corner]
    set temp [format %g [dict get $context temp]]
    lassign [settling::windows_us signal] signal_short signal_long
    lassign [settling::windows_us reset] reset_short reset_long
    setup::note "$netlist, corner $corner at $temp C, [format %g [expr {$current * 1e6}]] uA into IBN,\
        [dict get $nominal folder]"
    if {$fraction > 0.0} {
        setup::note "_allow: the storage capacitance raised by [format %g [expr {$fraction * 100.0}]]%\
            with one more MiM unit in each branch, on the same levels, [dict get $allowed folder]"
    } else {
        setup::note "--allowance 0: the nominal storage capacitance only, no allowance run"
    }
    setup::note "dark is the reset level at the SHR sample of the lag bench's first frame; floor is\
        the follower floor below it (gain [format %.4f [dict get $levels gain]] at the dark\
        level, 90% of it at the floor), the follower loaded by a copy of the column's own bias\
        device; OUTS1 steps between about [format %.3f [dict get $levels col_dark]] V\
        and [format %.3f [dict get $levels col_floor]] V, OUTR1 between the dark level and\
        [format %g $reset_step] V below it, about [format %.3f [dict get $levels col_dark]] V\
        and [format %.3f [dict get $levels col_lower]] V"
    setup::note "OUTS1 is read with SHS closed, where the falling edge of a $signal_short us and of a\
        $signal_long us sample would start; OUTR1 likewise at the end of a $reset_short us and of a\
        $reset_long us SHR sample, COL having held the new row's level for\
        [format %g [expr {[dict get [settling::timing] t_settle] * 1e6}]] us before SHR closes;\
        limit [format %g [expr {$limit * 1e6}]] uV"
    if {$column ne ""} {
        setup::note "flat column [common::relative $column]: c_storage is its MiM units with the\
            top plate on OUTS, matched by those on OUTR; c_added_outs and c_added_outr sum its\
            capacitors from every piece of the branch to any other net, the MiM units left\
            out, in percent of the branch's MiM units at typical density; c_allowance is the\
            sizing's allowance for them"
    }
    lassign $slew_bounds least most
    setup::note "slew_hand = C dV / I in the dark-to-floor step, C the MiM units of a branch at\
        typical density, with the wiring that a flat column adds to OUTS, dV the step at OUTS1, I = [format %g [expr {$current / $mirror_ratio * 1e6}]] uA;\
        slew_sim from SHS closing until OUTS1 lies within [format %g [expr {$slew_band * 1e3}]] mV\
        of its final level; the ratio must lie within $least to $most"
    setup::note "tau_fit: slope of ln|OUTS1 - OUTS1($signal_long us)| from\
        [format %g [expr {$fit_high * 1e3}]] mV to [format %g [expr {$fit_low * 1e3}]] mV\
        in the dark-to-floor step ([dict get $nominal tau points] points); tau_hand = C m Vt / I with\
        C = c_slew, the capacitance that I discharges in the slew, and m = $m"
    common::speed $start

    # judgement of both runs
    set judged [list [list $nominal 0]]
    if {$fraction > 0.0} {
        lappend judged [list $allowed $fraction]
    }
    settling::verdict $corner $judged
}
