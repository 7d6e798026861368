# ----------------------------------------------------------------------------
# tranref.tcl  transient noise reference of eq. (9)
# ----------------------------------------------------------------------------
# The unit noise is ngspice's trrandom (type 2, Gaussian), not trnoise. In
# ngspice 45 the trnoise samples change from one session to the next with
# rndseed set in .spiceinit, and setseed does not repeat them within a
# session, so no trnoise run can be repeated. trrandom draws from the
# generator that setseed reseeds.

namespace eval tranref {

    # Copies of the reset circuit a seed, and the fixed seeds 1 to seeds
    variable copies 25
    variable seeds  40

    # Hold time NT of each unit sample. The noise left at the end of reset
    # is made where C/2g runs from 50 ns to 0.5 us; near the start of the
    # subthreshold phase, where C/2g is near 1 ns, W is below 1e-6. Samples
    # held for 20 ns lower eq. (9) by 0.02 to 0.04% against white noise on
    # the tt, ss_cold and ff_hot trajectories (reset noise note, Section 2,
    # worked from the traces of resetnoise --trace). Every sample edge is a
    # breakpoint that costs about five time points, so NT also sets the
    # run time.
    variable sample 20e-9

    # The last sample starts this long before the end of reset
    variable margin 0.1e-9

    # Largest time step of the reference runs
    variable step 10e-9

    # Numerical floor: the seed that is rerun, its tolerance and rule (with
    # half the step) and the limit on the mean square change, in % of the
    # variance. Gear's rule at reltol 1e-7 stops on a time step too small
    # where RSTD rises at ss and -40 C, in the single reset of
    # resetnoise::circuit as well, for most choices of the step. The
    # trapezoidal rule runs at all five corners and adds no numerical
    # damping, so the rerun also checks the damping of Gear's rule.
    variable floor_seed      1
    variable floor_options   "reltol=1e-7 method=trap"
    variable floor_limit_pct 1.0

    # The copies start from a noiseless PD and hold only the noise made in
    # this reset, while the fixed point of eq. (9) adds W(0) of itself
    variable carried_limit 1e-3
}

# ---- testbench -------------------------------------------------------------

# Noise current into NODE of one-sided PSD v(SCALE)^2. The unit source
# holds a normal sample of variance 1 / (2 SAMPLE) for SAMPLE seconds from
# DELAY on, which is a one-sided PSD of 1 per Hz well below 1 / SAMPLE.
proc tranref::noise_source {name node scale sample delay} {
    eq9::positive "noise sample time" $sample
    set amplitude [expr {1.0 / sqrt(2.0 * $sample)}]
    return [list \
        "Vunit$name unit$name 0 dc 0 trrandom(2 [format %.9g $sample] [format %.9g $delay]\
            [format %.9g $amplitude] 0)" \
        "Bnoise$name 0 $node i = v($scale) * v(unit$name)"]
}

# Start of the first unit sample of COPIES sources, so that the last sample
# starts MARGIN before STOP and the samples cover SPAN before it.
# A sample cut short at the end would lose part of the largest term of
# eq. (9). The sample edges fall between the drive's corners, because two
# breakpoints a rounding error apart stop the transient. ngspice's Gaussian
# generator keeps the second value of each pair across setseed, so a run
# must draw an even count of values to leave the next seed's run untouched;
# an odd count drops the first sample.
proc tranref::sample_start {stop span sample copies} {
    variable margin
    set count [expr {int(floor(($span - $margin) / $sample + 1e-9)) + 1}]
    if {$count * $copies % 2 != 0} {
        incr count -1
    }
    if {$count < 1} {
        error "tranref: a span of $span s holds no noise sample of $sample s"
    }
    return [expr {$stop - $margin - ($count - 1) * $sample}]
}

# Voltage on NODE replaying the square root of the shot PSD against time.
# A B-source holds the table, because each corner of an independent
# source's PWL is a breakpoint, and a thousand of them cost five time
# points each.
proc tranref::scale_source {node times psd} {
    set points {}
    foreach t $times value $psd {
        eq9::finite "shot PSD at $t s" $value
        if {$value < 0.0} {
            error "tranref: the shot PSD at $t s is negative: $value"
        }
        lappend points [format %.6g $t] [format %.6g [expr {sqrt($value)}]]
    }
    return "Bscale $node 0 v = pwl(time, [join $points {, }])"
}

# Circuit of the copies of the resetnoise testbench, each with its own
# column load and noise source, sharing the drive and the precharge to
# LEVEL. The shot PSD of TRAJECTORY scales every noise source.
proc tranref::circuit {context trajectory level} {
    variable copies
    variable sample
    set cell $resetnoise::cell
    set timing $resetnoise::timing
    dict with timing {}
    set stop  [expr {$start + $reset}]
    set delay [tranref::sample_start $stop $reset $sample $copies]

    set ports [resetnoise::ports $context]
    set lines [list \
        {*}[dict get $context header] \
        ".include [dict get $context netlist]" \
        {*}[resetnoise::drive $context flash $level] \
        [tranref::scale_source scale [dict get $trajectory time] \
            [resetnoise::shot $context $trajectory]]]

    # Copies
    for {set k 1} {$k <= $copies} {incr k} {
        set nets [lmap port $ports {
            expr {$port eq "COL" ? "col$k" : [string tolower $port]}
        }]
        lappend lines \
            "Xpixel$k  [join $nets]  $cell" \
            {*}[resetnoise::copy xpixel$k col$k $k] \
            {*}[tranref::noise_source $k xpixel$k.pd scale $sample $delay]
    }
    lappend lines ".options $resetnoise::options"
    return [join $lines \n]
}

# Names of the endpoint vectors of COUNT copies
proc tranref::names {count} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names end$k
    }
    return $names
}

# Control lines that run a transient to STOP at STEP and print the last
# voltage of each of NODES into FILE, 20 names a line, because ngspice
# drops a long print line without an error
proc tranref::endpoint_commands {step stop nodes file} {
    set names [tranref::names [llength $nodes]]
    set lines [list "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]"]
    foreach name $names node $nodes {
        lappend lines "let $name = v($node)\[length(time) - 1\]"
    }
    set redirect >
    for {set i 0} {$i < [llength $names]} {incr i 20} {
        lappend lines "print [join [lrange $names $i [expr {$i + 19}]]] $redirect $file"
        set redirect >>
    }
    return $lines
}

# Endpoints of COUNT copies from FILE, in copy order
proc tranref::read_endpoints {path count} {
    set names [tranref::names $count]
    set values [ngspice::read_values $path $names]
    return [lmap name $names {dict get $values $name}]
}

# Control lines of one session: every seed from 1 to SEEDS at STEP, each
# into endpoints_SEED.txt, then FLOOR_SEED again with the options FLOOR and
# half the step into floor.txt, with v(SCALE) at its end in scale.txt
proc tranref::session_commands {nodes scale stop step seeds floor_seed floor} {
    set numbers {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend numbers $seed
    }
    return [list \
        "save [join [lmap node [concat $nodes $scale] {string cat v( $node )}]]" \
        "foreach seed [join $numbers]" \
        "setseed \$seed" \
        {*}[tranref::endpoint_commands $step $stop $nodes "endpoints_{\$seed}.txt"] \
        "destroy all" \
        "end" \
        "option $floor" \
        "setseed $floor_seed" \
        {*}[tranref::endpoint_commands [expr {$step / 2.0}] $stop $nodes floor.txt] \
        "let scale_end = v($scale)\[length(time) - 1\]" \
        "print scale_end > scale.txt"]
}

# Endpoints of a session: dict of endpoints (a list a seed, in seed
# order), floor (the rerun's list) and scale_end
proc tranref::read_session {folder count seeds} {
    set endpoints {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend endpoints [tranref::read_endpoints [file join $folder endpoints_$seed.txt] $count]
    }
    return [dict create \
        endpoints $endpoints \
        floor     [tranref::read_endpoints [file join $folder floor.txt] $count] \
        scale_end [dict get [ngspice::read_values [file join $folder scale.txt] scale_end] scale_end]]
}

# ---- runs ------------------------------------------------------------------

# The copies at every seed, then the floor rerun, in one session. The
# replayed PSD at the end of reset must match the trajectory's, so that a
# table that ngspice read short cannot pass. Returns the dict of
# tranref::read_session.
proc tranref::reference_run {context trajectory level} {
    variable copies
    variable seeds
    variable step
    variable floor_seed
    variable floor_options
    set stop [expr {[dict get $resetnoise::timing start] + [dict get $resetnoise::timing reset]}]
    set nodes {}
    for {set k 1} {$k <= $copies} {incr k} {
        lappend nodes xpixel$k.pd
    }
    set deck [ngspice::deck "pseudo-flash resets with replayed shot noise" \
        [tranref::circuit $context $trajectory $level] \
        [join [tranref::session_commands $nodes scale $stop $step $seeds \
            $floor_seed $floor_options] \n]]
    set folder [ngspice::run tranref_noise $deck]
    set result [tranref::read_session $folder $copies $seeds]
    tranref::check_scale [dict get $result scale_end] \
        [expr {sqrt([lindex [resetnoise::shot $context $trajectory] end])}]
    return $result
}

# ---- statistics ------------------------------------------------------------

proc tranref::mean {values} {
    if {[llength $values] == 0} {
        error "tranref: no values to average"
    }
    set sum 0.0
    foreach value $values {
        eq9::finite endpoint $value
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / double([llength $values])}]
}

# Sample variance about the mean of VALUES
proc tranref::variance {values} {
    set count [llength $values]
    if {$count < 2} {
        error "tranref: a variance needs two values or more, not $count"
    }
    set mean [tranref::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / double($count - 1)}]
}

# Mean square change from FIRST to SECOND, copy by copy, in % of VARIANCE
proc tranref::floor_pct {first second variance} {
    eq9::positive variance $variance
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "tranref: the floor compares [llength $first] endpoints with [llength $second]"
    }
    set sum 0.0
    foreach a $first b $second {
        eq9::finite endpoint $a
        eq9::finite endpoint $b
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    return [expr {100.0 * $sum / double([llength $first]) / double($variance)}]
}

# Magnitude of the difference of the transient VARIANCE from the eq. (9)
# prediction V2, in percent of V2
proc tranref::error_pct {variance v2} {
    return [common::error_pct $variance $v2]
}

# ---- checks ----------------------------------------------------------------

# An error unless the replayed square root of the PSD at the end of reset,
# REPLAYED, matches the trajectory's, EXPECTED
proc tranref::check_scale {replayed expected} {
    eq9::finite "replayed shot noise" $replayed
    eq9::positive "shot noise at the end of reset" $expected
    if {abs($replayed - $expected) > 1e-4 * $expected} {
        error "tranref: the replayed shot noise ends at $replayed A/rtHz, not $expected A/rtHz"
    }
}

# An error unless W(0) of eq. (9) lets a noiseless start stand for its
# fixed point
proc tranref::check_carried {w0} {
    variable carried_limit
    eq9::finite W(0) $w0
    if {$w0 > $carried_limit} {
        error "tranref: W(0) is $w0, above $carried_limit,\
            so a noiseless start does not stand for the fixed point of eq. (9)"
    }
}

# An error unless the floor rerun, PERCENT of the variance, is within the limit
proc tranref::check_floor {percent} {
    variable floor_limit_pct
    variable floor_seed
    eq9::finite floor_pct $percent
    if {$percent > $floor_limit_pct} {
        error "tranref: the rerun of seed $floor_seed moves the endpoints by\
            [format %.3f $percent]% of the variance, above $floor_limit_pct%; either its\
            noise samples did not repeat or the time step is too coarse"
    }
}

# An error unless every seed gives endpoints of its own
proc tranref::check_distinct {endpoints} {
    set seen [dict create]
    set seed 0
    foreach values $endpoints {
        incr seed
        if {[dict exists $seen $values]} {
            error "tranref: seeds [dict get $seen $values] and $seed give the same endpoints"
        }
        dict set seen $values $seed
    }
}

# ---- command ---------------------------------------------------------------

# Transient reference at the context's corner against eq. (9) on the dark
# start: dict of variance, v2, ktc, ratio_tran, ratio_eq9, m, error_pct,
# samples, floor_pct, w0, level (noiseless end of reset) and mean (of the
# endpoints)
proc tranref::analyse {context} {
    variable floor_seed
    set device [devices::reset_device [dict get $context netlist]]
    set flash [resetnoise::flash_run $context $device]
    set dark [dict get $flash dark]
    set shot [resetnoise::shot_analysis $context $dark]
    tranref::check_carried [dict get $shot w0]

    set run [tranref::reference_run $context $dark [lindex [dict get $flash bright pd] end]]
    set endpoints [dict get $run endpoints]
    tranref::check_distinct $endpoints

    # Every copy is the same circuit, so all endpoints share one mean, and
    # the variance is taken about it. Against the noiseless level it would
    # also count the offset of the noisy runs, which step on a time grid of
    # their own and whose exponential channel turns part of the noise into
    # a shift of the mean. The mean costs one degree of freedom in 1000,
    # against a standard error of 4.5% for the variance.
    set values [concat {*}$endpoints]
    set variance [tranref::variance $values]
    set ktc [eq9::ktc [dict get $shot capacitance] [dict get $context temp]]
    set floor [tranref::floor_pct [lindex $endpoints [expr {$floor_seed - 1}]] \
        [dict get $run floor] $variance]
    tranref::check_floor $floor
    return [dict create \
        variance   $variance \
        v2         [dict get $shot v2] \
        ktc        $ktc \
        ratio_tran [expr {$variance / $ktc}] \
        ratio_eq9  [dict get $shot ratio] \
        m          [dict get $shot m] \
        error_pct  [tranref::error_pct $variance [dict get $shot v2]] \
        samples    [llength $values] \
        floor_pct  $floor \
        w0         [dict get $shot w0] \
        level      [dict get $shot level] \
        mean       [tranref::mean $values]]
}

proc tranref::command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {corner process temp netlist}]
    set context [setup::context tranref $options]
    setup::prepare $context
    set result [tranref::analyse $context]

    # Judged figure
    setup::figure error_pct  [dict get $result error_pct] %.3f

    # Beside it
    setup::figure ratio_tran [dict get $result ratio_tran] %.5f
    setup::figure ratio_eq9  [dict get $result ratio_eq9] %.5f
    setup::figure m          [dict get $result m] %.4f
    setup::figure samples    [dict get $result samples] %.0f
    setup::figure floor_pct  [dict get $result floor_pct] %.4f
    setup::note "transient noise of $tranref::copies resets a seed, seeds 1 to $tranref::seeds,\
        unit samples held for [format %g [expr {$tranref::sample * 1e9}]] ns,\
        corner [dict get $context corner] at [dict get $context temp] C"
    setup::note "floor_pct: seed $tranref::floor_seed again at $tranref::floor_options with half the step"
    setup::note [format "mean of the endpoints %+.2f uV from the noiseless level, W(0) of eq. (9) %.3g" \
        [expr {([dict get $result mean] - [dict get $result level]) * 1e6}] [dict get $result w0]]
    common::speed $start
}
