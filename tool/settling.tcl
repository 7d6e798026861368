# ----------------------------------------------------------------------------
# settling.tcl  sample settling of OUTS after a full-swing row step
# ----------------------------------------------------------------------------

namespace eval settling {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable core    [file join $project netlist aps_core4.spice]

    # Residual limit, V
    variable limit 50e-6

    # Steps: {row 1 level, row 0 level}
    variable steps {
        dark_to_floor  {dark floor}
        floor_to_dark  {floor dark}
    }

    # Mirror ratio of MB to one M4
    variable mirror_ratio 10

    # Long sample in signal-sample windows
    variable stretch 10

    # Previous frame of the levels run, V
    variable bright 0.5

    # Accuracy of the lag bench, because the limit is of the same size
    variable options "reltol=1e-6 vntol=1e-9 method=gear"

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

    # Column 1 is judged with its photodiodes held through the run, because
    # the kit's photodiode leaks about 5 pA at tt (half in the diode, half
    # in the reset device's source), which moves OUTS by 0.14 mV/us at the
    # dark level whatever the previous row. Column 2 floats from the
    # release as in the lag bench and is printed beside.
    variable measured 1
    variable floating 2

    # Trace columns
    variable columns {outs col floating}

    # Column cell
    variable column_cell aps_column
}

# ---- timing ----------------------------------------------------------------

# Row timing and the step's own times
proc settling::timing {} {
    variable stretch
    set timing [common::row_timing]
    dict with timing {}
    set window [expr {$t_shs_fall + $t_edge - $t_shs}]

    # Row 1 is deselected in the edge after its sample, row 0 selected in
    # the next, and row 0 is sampled as long after its select as row 1
    set select   [expr {$t_shs_fall + 2.0 * $t_edge}]
    set resample [expr {$select + $t_shs}]

    # Each level is read where the falling edge of SHS would start, the
    # last instant at which the switch is fully on, so the opening pedestal
    # is left out of both
    dict set timing t_window   [settling::instant $window]
    dict set timing t_select   [settling::instant $select]
    dict set timing t_resample [settling::instant $resample]
    dict set timing t_short    [settling::instant [expr {$resample + $t_shs_fall - $t_shs}]]
    dict set timing t_long     [settling::instant [expr {$resample + $stretch * $window - $t_edge}]]
    return $timing
}

# A sum of row times rounded to 1 fs, so that it meets the same time
# written to a deck or read back from a trace
proc settling::instant {seconds} {
    return [expr {round($seconds * 1e15) / 1e15}]
}

# Sample windows in us, as {short long}
proc settling::windows_us {} {
    variable stretch
    set window [expr {[dict get [settling::timing] t_window] * 1e6}]
    return [list [format %g $window] [format %g [expr {$stretch * $window}]]]
}

# ---- column bias -----------------------------------------------------------

# The core's own column netlist
proc settling::column_netlist {context} {
    return [file join [file dirname [dict get $context netlist]] aps_column.spice]
}

# Column bias device: gate on VBN, drain on COL, source on VSS
proc settling::column_bias {path} {
    variable column_cell
    if {![file exists $path]} {
        error "settling: column netlist $path is missing"
    }
    devices::ports $path $column_cell
    set found [devices::column_bias $path $column_cell]
    if {[llength $found] == 0} {
        error "settling: no column bias (gate on VBN, drain on COL, source on VSS)\
            in $column_cell of $path"
    }
    if {[llength $found] > 1} {
        set names [lmap device $found {dict get $device instance}]
        error "settling: more than one column bias in $column_cell of $path: [join $names {, }]"
    }
    return [lindex $found 0]
}

# Follower load: DEVICE on colf, ibn and vss, with its own settings
proc settling::load_line {device} {
    set nets {col colf vbn ibn vss vss}
    set terminals {}
    foreach terminal {drain gate source bulk} {
        set net [dict get $device $terminal]
        if {![dict exists $nets $net]} {
            error "settling: column bias [dict get $device instance] has its $terminal on $net"
        }
        lappend terminals [dict get $nets $net]
    }
    set settings [dict get $device settings]
    foreach key {w l} {
        if {![dict exists $settings $key]} {
            error "settling: column bias [dict get $device instance] has no $key"
        }
    }
    set words [lmap {key value} $settings {string cat $key = $value}]
    return "XM4F [join $terminals] $devices::fet_model [join $words]"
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
# it high to STOP, and each time of MARKS becomes a corner of the last
# level, so that a time point falls on it.
proc settling::sample_clock {name pulses stop vdd edge {marks {}}} {
    set high {0 0}
    set low  [list 0 $vdd]
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend high $rise 0 [expr {$rise + $edge}] $vdd
        lappend low  $rise $vdd [expr {$rise + $edge}] 0
        if {$fall ne ""} {
            lappend high $fall $vdd [expr {$fall + $edge}] 0
            lappend low  $fall 0 [expr {$fall + $edge}] $vdd
        }
    }
    foreach time [concat $marks $stop] {
        lappend high $time [lindex $high end]
        lappend low  $time [lindex $low end]
    }
    return [list \
        "V$name  $name  0  [common::pwl $high]" \
        "V${name}b  ${name}b  0  [common::pwl $low]"]
}

# Levels run: reset frame and follower transfer
proc settling::levels_deck {context ibn} {
    variable bright
    set vdd [dict get $context vdd]
    set timing [settling::timing]
    dict with timing {}
    set load [settling::load_line [settling::column_bias [settling::column_netlist $context]]]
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

    # follower on the column's own bias device; PD held low in the
    # transient, swept in the DC run
    lappend lines \
        "Xfollower vdd vss vss vdd vdd colf aps_pixel" \
        "Vforce xfollower.pd 0 dc 0" \
        $load

    set commands [join [list \
        "tran [format %.9g $t_step] [format %.9g $t_stop] 0 [format %.9g $t_step]" \
        "let dark = v(xcore.xarr.xp01.pd)\[length(time) - 1\]" \
        [ngspice::print_results dark] \
        "dc vforce 0 $vdd $schemes::floor_step" \
        "let col = v(colf)" \
        "wrdata transfer.txt col"] \n]
    return [ngspice::deck "settling levels: reset level and follower transfer" \
        [join $lines \n] $commands]
}

# Steps run: both steps, each row's photodiodes held at its level
proc settling::steps_deck {context ibn dark floor} {
    variable steps
    variable measured
    variable floating
    variable columns
    set vdd [dict get $context vdd]
    set timing [settling::timing]
    dict with timing {}
    set free [expr {$t_release + $t_edge}]
    set level [dict create dark $dark floor $floor]
    lassign [dict get $steps dark_to_floor] start1 start0

    # row levels
    set lines [settling::supplies $context $ibn $timing]
    lappend lines \
        ".param level1 = [format %.12g [dict get $level $start1]]" \
        ".param level0 = [format %.12g [dict get $level $start0]]" \
        "Vlevel1 level1 0 {level1}" \
        "Vlevel0 level0 0 {level0}" \
        "Vidle   idle   0 [format %.12g $dark]" \
        "Vhold   hold   0 1" \
        {*}[settling::hold_row 1 level1 $measured] \
        {*}[settling::hold_row 0 level0 $measured] \
        {*}[settling::hold_row 2 idle] \
        {*}[settling::hold_row 3 idle]

    # Every row is selected until the release, so that the operating point
    # finds the follower sources at the column level
    set unselect [expr {$t_select - $t_edge}]
    lappend lines \
        "Vsel1  sel1  0  [common::pwl [list 0 $vdd $unselect $vdd $t_select 0]]" \
        "Vsel0  sel0  0  [common::pwl [list 0 $vdd $t_release $vdd $free 0 \
            $t_select 0 [expr {$t_select + $t_edge}] $vdd]]" \
        "Vsel2  sel2  0  [common::pwl [list 0 $vdd $t_release $vdd $free 0]]" \
        "Vsel3  sel3  0  [common::pwl [list 0 $vdd $t_release $vdd $free 0]]" \
        "Vclp   clp   0  0"
    foreach row {0 1 2 3} {
        lappend lines "Vrst$row  rst$row  0  0" "Vrstd$row rstd$row 0  $vdd"
    }

    # SHS left closed in the second sample
    lappend lines \
        {*}[settling::sample_clock shs [list [list $t_shs $t_shs_fall] [list $t_resample ""]] \
            $t_long $vdd $t_edge [list $t_short]] \
        {*}[settling::sample_clock shr {} $t_long $vdd $t_edge]

    # both steps
    set commands [list "save v(outs$measured) v(xcore.col$measured) v(outs$floating)"]
    foreach name [dict keys $steps] {
        lassign [dict get $steps $name] start1 start0
        if {$name ne "dark_to_floor"} {
            lappend commands \
                "alterparam level1 = [format %.12g [dict get $level $start1]]" \
                "alterparam level0 = [format %.12g [dict get $level $start0]]" \
                "reset"
        }
        lappend commands \
            "tran [format %.9g $t_step] [format %.9g $t_long] 0 [format %.9g $t_step]" \
            "let outs = v(outs$measured)" \
            "let col = v(xcore.col$measured)" \
            "let floating = v(outs$floating)" \
            "wrdata $name.txt [join $columns]"
    }
    return [ngspice::deck "settling steps: row 1 then row 0 onto OUTS1" \
        [join $lines \n] [join $commands \n]]
}

# ---- traces ----------------------------------------------------------------

# Trace of one step, read strictly
proc settling::trace {path step} {
    variable columns
    if {[catch {ngspice::read_table $path time $columns} table]} {
        error "settling: the $step step has no usable trace: $table"
    }
    return $table
}

# Levels of one step's trace of COLUMN: short, long (V) and difference_uv
proc settling::step_levels {table {column outs}} {
    set timing [settling::timing]
    set times  [dict get $table time]
    set values [dict get $table $column]
    set short [common::value_at $times $values [dict get $timing t_short] settling]
    set long  [common::value_at $times $values [dict get $timing t_long] settling]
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

# Error naming every step past the limit at CORNER, or nothing
proc settling::judge {residuals corner} {
    variable limit
    set failed [settling::failures $residuals]
    if {[llength $failed] == 0} {
        return
    }
    set parts [lmap item $failed {
        lassign $item step value
        format "the %s step leaves %.3f uV" [string map {_ -} $step] $value
    }]
    lassign [settling::windows_us] short long
    error "settling: at corner $corner [join $parts { and }] between the $short us and the\
        $long us sample, more than [format %g [expr {$limit * 1e6}]] uV"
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
    set from  [dict get [settling::timing] t_resample]
    set start [common::value_at $times $outs $from settling]
    set final [lindex $outs end]
    set slew  [settling::slew_rate $times $outs $start $final $from]
    set capacitance [expr {$current / abs($slew)}]
    lassign [settling::fit_tau $times $outs $final $from] tau points
    set hand [settling::tau_hand $capacitance $m $temp $current]
    return [dict create tau_fit $tau tau_hand $hand ratio [expr {$tau / $hand}] \
        capacitance $capacitance slew $slew points $points]
}

# ---- runs ------------------------------------------------------------------

# Dark level, floor and follower gain
proc settling::levels {context ibn} {
    set deck [settling::levels_deck $context $ibn]
    if {[catch {ngspice::run settling_levels $deck} folder]} {
        error "settling: the levels run failed: $folder"
    }
    set dark [dict get [ngspice::read_values [file join $folder results.txt] dark] dark]
    set table [ngspice::read_table [file join $folder transfer.txt] v-sweep col]
    set transfer [dict create pd [dict get $table v-sweep] col [dict get $table col]]
    lassign [schemes::floor $transfer $dark] floor gain
    return [dict create dark $dark floor $floor gain $gain \
        col_dark  [eq9::interpolate [dict get $transfer pd] [dict get $transfer col] $dark] \
        col_floor [eq9::interpolate [dict get $transfer pd] [dict get $transfer col] $floor]]
}

# Both steps at the context's corner
proc settling::analyse {context ibn} {
    variable steps
    variable mirror_ratio
    set levels [settling::levels $context $ibn]
    set deck [settling::steps_deck $context $ibn [dict get $levels dark] [dict get $levels floor]]
    if {[catch {ngspice::run settling_steps $deck} folder]} {
        error "settling: the steps run failed at corner [dict get $context corner]: $folder"
    }
    set result [dict create levels $levels folder $folder]
    set residuals [dict create]
    foreach step [dict keys $steps] {
        set table [settling::trace [file join $folder $step.txt] $step]
        dict set result $step [settling::step_levels $table]
        dict set result floating_$step [settling::step_levels $table floating]
        dict set residuals $step [dict get $result $step difference_uv]
        if {$step eq "dark_to_floor"} {
            dict set result tau [settling::time_constant $table \
                [expr {$ibn / $mirror_ratio}] [dict get $context temp]]
        }
    }
    dict set result residuals $residuals
    dict set result worse [settling::worse $residuals]
    return $result
}

# ---- command ---------------------------------------------------------------

# aropixelsizer settling --corner C [--ibn A] [--netlist PATH]
proc settling::command {args} {
    variable core
    variable mirror_ratio
    variable m
    variable limit
    variable fit_high
    variable fit_low
    set start [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist ibn}]
    if {![dict exists $options netlist]} {
        dict set options netlist $core
    }
    set current [common::ibn]
    if {[dict exists $options ibn]} {
        set current [setup::number --ibn [dict get $options ibn]]
        eq9::positive --ibn $current
    }
    set context [setup::context settling $options]
    setup::prepare $context
    set result [settling::analyse $context $current]

    # judged figure and its steps
    set residuals [dict get $result residuals]
    setup::figure settling_dark_to_floor_uv [dict get $residuals dark_to_floor] %.3f 26
    setup::figure settling_floor_to_dark_uv [dict get $residuals floor_to_dark] %.3f 26
    setup::figure settling_uv [lindex [dict get $result worse] 1] %.3f 26

    # beside it
    set tau [dict get $result tau]
    setup::figure tau_fit_ns  [expr {[dict get $tau tau_fit] * 1e9}] %.3f 26
    setup::figure tau_hand_ns [expr {[dict get $tau tau_hand] * 1e9}] %.3f 26
    setup::figure tau_ratio   [dict get $tau ratio] %.4f 26
    setup::figure c_slew_pf   [expr {[dict get $tau capacitance] * 1e12}] %.4f 26
    foreach step {dark_to_floor floor_to_dark} {
        setup::figure floating_${step}_uv [dict get $result floating_$step difference_uv] %.3f 26
    }
    set levels [dict get $result levels]
    setup::figure dark_v      [dict get $levels dark] %.6f 26
    setup::figure floor_v     [dict get $levels floor] %.6f 26
    lassign [settling::windows_us] short long
    foreach step {dark_to_floor floor_to_dark} {
        setup::figure outs_${step}_${short}us_v [dict get $result $step short] %.9f 26
        setup::figure outs_${step}_${long}us_v  [dict get $result $step long] %.9f 26
    }

    # notes
    set netlist [file join {*}[lrange [file split [dict get $context netlist]] end-1 end]]
    set corner [dict get $context corner]
    set temp [format %g [dict get $context temp]]
    setup::note "$netlist, corner $corner at $temp C, [format %g [expr {$current * 1e6}]] uA into IBN,\
        [dict get $result folder]"
    setup::note "dark is the reset level at the SHR sample of the lag bench's first frame; floor is\
        the follower floor below it (gain [format %.4f [dict get $levels gain]] at the dark\
        level, 90% of it at the floor), the follower loaded by the column's own bias device;\
        OUTS1 steps from about [format %.3f [dict get $levels col_dark]] V\
        to [format %.3f [dict get $levels col_floor]] V"
    setup::note "OUTS1 is read with SHS closed, where the falling edge of a $short us and of a\
        $long us sample would start, so the opening pedestal is in neither; limit\
        [format %g [expr {$limit * 1e6}]] uV"
    setup::note "tau_fit: slope of ln|OUTS1 - OUTS1($long us)| from\
        [format %g [expr {$fit_high * 1e3}]] mV to [format %g [expr {$fit_low * 1e3}]] mV\
        in the dark-to-floor step ([dict get $tau points] points); tau_hand = C m Vt / I with\
        C = c_slew, the capacitance that [format %g [expr {$current / $mirror_ratio * 1e6}]] uA\
        discharges in the slew, and m = $m"
    common::speed $start
    settling::judge $residuals $corner
}
