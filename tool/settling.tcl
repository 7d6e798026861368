# ----------------------------------------------------------------------------
# settling.tcl  sample settling of OUTS after a full-swing row step
# ----------------------------------------------------------------------------
# Needs spice, ngspice, setup, devices, eq9, resetnoise and schemes. Two
# ngspice runs a corner on aps_core4 with IBN as the only testbench
# current. The first takes the dark level (the reset level at the SHR
# sample, from the lag bench's first frame) and the follower transfer of a
# pixel loaded by a column mirror on the same IBN. The second reads row 1
# onto OUTS1 and then row 0, once dark to floor and once floor to dark,
# with SHS held closed for 10 us in the second sample.

namespace eval settling {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable core    [file join $project netlist aps_core4.spice]

    # Limit on |OUTS1(1 us) - OUTS1(10 us)|, V
    variable limit 50e-6

    # Steps: name -> the rows' levels {row 1, read first; row 0, read second}
    variable steps {
        dark_to_floor  {dark floor}
        floor_to_dark  {floor dark}
    }

    # Current into IBN by default, A, and the columns' share of it
    variable ibn          20e-6
    variable mirror_ratio 10

    # Step timing, s. Row 1 is selected from 0 and sampled by SHS from 2 to
    # 3 us with the row timing. Row 0 is selected at 3.01 us, after row 1
    # is released, and SHS closes again at 5.01 us and stays closed.
    variable edge      10e-9
    variable release   20e-9
    variable first     {sample 2e-6     open 2.99e-6}
    variable second    {select 3.01e-6  sample 5.01e-6}
    variable window    1e-6
    variable long      10e-6
    variable step      5e-9

    # Each level is read where the falling edge of SHS would start, the last
    # instant at which the switch is fully on, so the opening pedestal is
    # left out of both
    variable lead_in   10e-9

    # Reset frame of the lag bench for the dark level: SEL from 0, SHS 2 to
    # 3 us, flash with the clamp at 3 us, RST low at 4 us, SHR 6 to 7 us
    variable frame_stop 7e-6
    variable bright     0.5

    # Accuracy of the lag bench, because the limit is of the same size
    variable options "reltol=1e-6 vntol=1e-9 method=gear"

    # Tail fit of the dark-to-floor step: the residual to the 10 us level
    # between these bounds, V, where the follower is back on and the
    # residual is far above the accuracy
    variable fit_high    2e-3
    variable fit_low     1e-4
    variable fit_points  4

    # Slew: the part of the step between these fractions, where the bias
    # current alone discharges OUTS and COL
    variable slew_from 0.8
    variable slew_to   0.2

    # Slope factor of the kit's nfet_g5v0d10v5 in weak inversion
    variable m 1.64

    # Column 1 is judged with its photodiodes held through the run, because
    # the kit's photodiode leaks about 5 pA at tt (half in the diode, half
    # in the reset device's source), which moves OUTS by 0.14 mV/us at the
    # dark level whatever the previous row. Column 2 floats from the
    # release as in the lag bench and is printed beside.
    variable measured 1
    variable floating 2

    # Trace columns of each step
    variable columns {outs col floating}
}

# ---- testbench -------------------------------------------------------------

# PWL text from a flat list of time and value pairs
proc settling::pwl {points} {
    return "pwl([join [lmap value $points {format %.9g $value}]])"
}

# Supplies, bias, the storage capacitors held empty until the release, and
# the core
proc settling::common {context ibn} {
    variable edge
    variable release
    variable options
    set vdd [dict get $context vdd]
    set hold [expr {$release - $edge}]
    set lines [list {*}[dict get $context header] \
        ".include [dict get $context netlist]" \
        ".options $options" \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Ibn   vdd  ibn  [format %.9g $ibn]" \
        "Vpre  pre  0  [settling::pwl [list 0 1 $hold 1 $release 0]]" \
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

# Photodiodes of row ROW held at the net START: until the release, or
# through the whole run in the columns of HELD
proc settling::hold_row {row start {held {}}} {
    set lines {}
    foreach column {0 1 2 3} {
        set control [expr {$column in $held ? "hold" : "pre"}]
        lappend lines "Spre$row$column xcore.xarr.xp$row$column.pd $start $control 0 precharge"
    }
    return $lines
}

# Clock of a sample switch and its inverse from a list of {rise fall}
# pairs; a fall of "" leaves it high to STOP. Each time of MARKS, after the
# last edge, is a corner of the level, so that a time point falls on it.
proc settling::sample_clock {name pulses stop vdd {marks {}}} {
    variable edge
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
        "V$name  $name  0  [settling::pwl $high]" \
        "V${name}b  ${name}b  0  [settling::pwl $low]"]
}

# Run 1: the reset frame of the lag bench and the follower transfer
proc settling::levels_deck {context ibn} {
    variable edge
    variable release
    variable frame_stop
    variable bright
    variable step
    set vdd  [dict get $context vdd]
    set hold [expr {$release - $edge}]
    set fet  $devices::fet_model

    # the lag bench's clocks, row 0 read
    set lines [settling::common $context $ibn]
    lappend lines \
        "Vsel0  sel0  0  $vdd" \
        "Vrst0  rst0  0  [settling::pwl [list 0 0 3e-6 0 3.01e-6 $vdd 4e-6 $vdd 4.01e-6 0]]" \
        "Vrstd0 rstd0 0  [settling::pwl [list 0 $vdd 3e-6 $vdd 3.01e-6 0 3.1e-6 0 3.11e-6 $vdd]]" \
        "Vclp   clp   0  [settling::pwl [list 0 0 3e-6 0 3.01e-6 $vdd 3.09e-6 $vdd 3.1e-6 0]]" \
        {*}[settling::sample_clock shs {{2e-6 2.99e-6}} $frame_stop $vdd] \
        {*}[settling::sample_clock shr {{6e-6 6.99e-6}} $frame_stop $vdd]
    foreach row {1 2 3} {
        lappend lines \
            "Vsel$row  sel$row  0  [settling::pwl [list 0 $vdd $hold $vdd $release 0]]" \
            "Vrst$row  rst$row  0  0" \
            "Vrstd$row rstd$row 0  $vdd"
    }
    lappend lines "Vbright bright 0 $bright"
    foreach row {0 1 2 3} {
        lappend lines {*}[settling::hold_row $row bright]
    }

    # follower of its own on a column mirror of the same IBN; PD held low
    # in the transient, swept in the DC run
    lappend lines \
        "Xfollower vdd vss vss vdd vdd colf aps_pixel" \
        "Vforce xfollower.pd 0 dc 0" \
        "XM4F colf ibn vss vss $fet W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58"

    set commands [join [list \
        "tran [format %.9g $step] [format %.9g $frame_stop] 0 [format %.9g $step]" \
        "let dark = v(xcore.xarr.xp01.pd)\[length(time) - 1\]" \
        [ngspice::print_results dark] \
        "dc vforce 0 $vdd $schemes::floor_step" \
        "let col = v(colf)" \
        "wrdata transfer.txt col"] \n]
    return [ngspice::deck "settling levels: reset level and follower transfer" \
        [join $lines \n] $commands]
}

# Run 2: both steps, each row's photodiodes held at its level
proc settling::steps_deck {context ibn dark floor} {
    variable steps
    variable measured
    variable floating
    variable columns
    variable edge
    variable release
    variable first
    variable second
    variable step
    set vdd  [dict get $context vdd]
    set hold [expr {$release - $edge}]
    set stop [settling::read_long]
    set level [dict create dark $dark floor $floor]
    lassign [dict get $steps dark_to_floor] start1 start0

    set lines [settling::common $context $ibn]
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

    # rows: every row selected until the release, so that the operating
    # point finds the follower sources at the column level
    set open1 [expr {[dict get $second select] - $edge}]
    set select0 [dict get $second select]
    lappend lines \
        "Vsel1  sel1  0  [settling::pwl [list 0 $vdd $open1 $vdd $select0 0]]" \
        "Vsel0  sel0  0  [settling::pwl [list 0 $vdd $hold $vdd $release 0 \
            $select0 0 [expr {$select0 + $edge}] $vdd]]" \
        "Vsel2  sel2  0  [settling::pwl [list 0 $vdd $hold $vdd $release 0]]" \
        "Vsel3  sel3  0  [settling::pwl [list 0 $vdd $hold $vdd $release 0]]" \
        "Vclp   clp   0  0"
    foreach row {0 1 2 3} {
        lappend lines "Vrst$row  rst$row  0  0" "Vrstd$row rstd$row 0  $vdd"
    }

    # SHS: the first sample with the row timing, the second left closed
    lappend lines \
        {*}[settling::sample_clock shs [list \
            [list [dict get $first sample] [dict get $first open]] \
            [list [dict get $second sample] ""]] $stop $vdd [list [settling::read_short]]] \
        {*}[settling::sample_clock shr {} $stop $vdd]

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
            "tran [format %.9g $step] [format %.9g $stop] 0 [format %.9g $step]" \
            "let outs = v(outs$measured)" \
            "let col = v(xcore.col$measured)" \
            "let floating = v(outs$floating)" \
            "wrdata $name.txt [join $columns]"
    }
    return [ngspice::deck "settling steps: row 1 then row 0 onto OUTS1" \
        [join $lines \n] [join $commands \n]]
}

# Times of the two readings: 1 us and 10 us after SHS starts to rise, less
# the falling edge's lead-in
proc settling::read_short {} {
    variable second
    variable window
    variable lead_in
    return [expr {[dict get $second sample] + $window - $lead_in}]
}

proc settling::read_long {} {
    variable second
    variable long
    variable lead_in
    return [expr {[dict get $second sample] + $long - $lead_in}]
}

# ---- traces ----------------------------------------------------------------

# Trace of one step: time, outs and col, read strictly
proc settling::trace {path step} {
    variable columns
    if {[catch {ngspice::read_table $path time $columns} table]} {
        error "settling: the $step step has no usable trace: $table"
    }
    return $table
}

# Value of a trace at time T by linear interpolation; T must lie inside
proc settling::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end] * (1 + 1e-12)} {
        error "settling: time [format %.6g $t] s lies outside the trace,\
            [format %.6g [lindex $times 0]] to [format %.6g [lindex $times end]] s"
    }
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    return [eq9::interpolate $times $values $t]
}

# Levels of one step's trace of OUTS (or of COLUMN): dict of short and
# long (V), and difference_uv, the magnitude of their difference
proc settling::step_levels {table {column outs}} {
    set times [dict get $table time]
    set outs  [dict get $table $column]
    set short [settling::value_at $times $outs [settling::read_short]]
    set long  [settling::value_at $times $outs [settling::read_long]]
    return [dict create short $short long $long \
        difference_uv [expr {abs($short - $long) * 1e6}]]
}

# ---- figures ---------------------------------------------------------------

# The step of greatest residual in RESIDUALS (step -> uV), as {step uV}
proc settling::worse {residuals} {
    return [eq9::greatest $residuals "settling: no step to compare" "settling residual of"]
}

# Steps of RESIDUALS (step -> uV) past the limit, each as {step uV}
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
    error "settling: at corner $corner [join $parts { and }] between the 1 us and the 10 us\
        sample, more than [format %g [expr {$limit * 1e6}]] uV"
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

# Settling time constant of the tail of VALUES towards FINAL after time
# FROM: the slope of ln|V - FINAL| over the points between the fit bounds,
# from the first point under the upper bound. Returns {tau points}.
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

# Slew rate of VALUES after FROM, V/s: the least-squares slope over the
# part of the step from START to FINAL between the slew fractions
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

# Time constant of the dark-to-floor trace against the hand value, with C
# the capacitance that the column current discharges in the slew: dict of
# tau_fit, tau_hand, ratio, capacitance, slew, points
proc settling::time_constant {table current temp} {
    variable second
    variable m
    set times [dict get $table time]
    set outs  [dict get $table outs]
    set from  [dict get $second sample]
    set start [settling::value_at $times $outs $from]
    set final [lindex $outs end]
    set slew  [settling::slew_rate $times $outs $start $final $from]
    set capacitance [expr {$current / abs($slew)}]
    lassign [settling::fit_tau $times $outs $final $from] tau points
    set hand [settling::tau_hand $capacitance $m $temp $current]
    return [dict create tau_fit $tau tau_hand $hand ratio [expr {$tau / $hand}] \
        capacitance $capacitance slew $slew points $points]
}

# ---- runs ------------------------------------------------------------------

# Dark level, floor and the follower gain at the dark level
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

# Both steps at the context's corner: dict of levels, a dict by step of
# short, long and difference_uv, the worse step, and the time constant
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
    variable ibn
    variable mirror_ratio
    variable m
    variable limit
    set begin [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist ibn}]
    if {![dict exists $options netlist]} {
        dict set options netlist $core
    }
    set current $ibn
    if {[dict exists $options ibn]} {
        set current [setup::number --ibn [dict get $options ibn]]
        eq9::positive --ibn $current
    }
    set context [setup::context settling $options]
    set ngspice::root [dict get $context folder]
    file mkdir $ngspice::root
    set result [settling::analyse $context $current]

    # Judged figure and its steps
    set residuals [dict get $result residuals]
    setup::figure settling_dark_to_floor_uv [dict get $residuals dark_to_floor] %.3f 26
    setup::figure settling_floor_to_dark_uv [dict get $residuals floor_to_dark] %.3f 26
    setup::figure settling_uv [lindex [dict get $result worse] 1] %.3f 26

    # Beside it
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
    foreach step {dark_to_floor floor_to_dark} {
        setup::figure outs_${step}_1us_v  [dict get $result $step short] %.9f 26
        setup::figure outs_${step}_10us_v [dict get $result $step long] %.9f 26
    }

    set netlist [file join {*}[lrange [file split [dict get $context netlist]] end-1 end]]
    set corner [dict get $context corner]
    set temp [format %g [dict get $context temp]]
    puts "# $netlist, corner $corner at $temp C, [format %g [expr {$current * 1e6}]] uA into IBN,\
        [dict get $result folder]"
    puts "# dark is the reset level at the SHR sample of the lag bench's first frame; floor is\
        the follower floor below it (gain [format %.4f [dict get $levels gain]] at the dark\
        level, 90% of it at the floor); OUTS1 steps from about [format %.3f [dict get $levels col_dark]] V\
        to [format %.3f [dict get $levels col_floor]] V"
    puts "# OUTS1 is read with SHS closed, where the falling edge of a 1 us and of a 10 us\
        sample would start, so the opening pedestal is in neither; limit\
        [format %g [expr {$limit * 1e6}]] uV"
    puts "# tau_fit: slope of ln|OUTS1 - OUTS1(10 us)| from\
        [format %g [expr {$settling::fit_high * 1e3}]] mV to\
        [format %g [expr {$settling::fit_low * 1e3}]] mV in the dark-to-floor step\
        ([dict get $tau points] points); tau_hand = C m Vt / I with C = c_slew, the\
        capacitance that [format %g [expr {$current / $mirror_ratio * 1e6}]] uA discharges\
        in the slew, and m = $m"
    puts [format "# speed: %.2f s of wall time, %.2f s in %d ngspice runs" \
        [expr {([clock milliseconds] - $begin) / 1000.0}] $ngspice::seconds $ngspice::count]
    settling::judge $residuals $corner
}
