# ----------------------------------------------------------------------------
# frames.tcl  photodiode waveforms over two frames, both resets
# ----------------------------------------------------------------------------

namespace eval frames {

    # Timing beyond the reset of the resetnoise testbench, s; reset k
    # starts at start + k * (reset + integration)
    variable timing {
        integration   20e-6
        tail         100e-9
        step           5e-9
    }
    variable resets 3

    # Bright photocurrent by hand from the PD capacitance at the nominal
    # reset level
    variable capacitance  29e-15
    variable reset_level  2.4
    variable bright_level 0.5

    # Schemes and frame-to-frame conditions
    variable schemes    {standard flash}
    variable conditions {dark_dark dark_bright bright_dark bright_bright}
    variable names {
        standard  {standard reset}
        flash     {pseudo-flash reset}
    }

    # Figure size in pixels, font and a colour a condition
    variable width   1000
    variable height  850
    variable font    sans,11
    variable colours {
        dark_dark      #1f4e99
        dark_bright    #5fa2dd
        bright_dark    #b03a2e
        bright_bright  #e59866
    }
}

# ---- hand values -----------------------------------------------------------

# Timing of the frames: the reset timing of the resetnoise testbench and
# the frames' own, s
proc frames::times {} {
    variable timing
    return [dict merge $resetnoise::timing $timing]
}

# Photocurrent that takes PD from the reset level to the bright level over
# the integration at a constant capacitance, A
proc frames::photocurrent {capacitance reset_level bright_level integration} {
    foreach {name value} [list capacitance $capacitance integration $integration \
        swing [expr {$reset_level - $bright_level}]] {
        if {!($value > 0.0)} {
            error "frames: $name $value is not positive"
        }
    }
    return [expr {$capacitance * ($reset_level - $bright_level) / double($integration)}]
}

# Start of reset K, s
proc frames::reset_start {k} {
    set timing [frames::times]
    return [expr {[dict get $timing start]
        + $k * ([dict get $timing reset] + [dict get $timing integration])}]
}

# End of reset K, where its level is taken, s
proc frames::reset_end {k} {
    return [expr {[frames::reset_start $k] + [dict get [frames::times] reset]}]
}

# ---- testbench -------------------------------------------------------------

proc frames::case_name {scheme condition} {
    return ${scheme}_$condition
}

# Supplies, reset drive and precharge shared by the copies of one scheme
proc frames::drive {context scheme} {
    variable resets
    variable bright_level
    set timing [frames::times]
    dict with timing {}
    set vdd [dict get $context vdd]

    set rst  [list 0 0]
    set rstd [list 0 $vdd]
    for {set k 0} {$k < $resets} {incr k} {
        set begin [frames::reset_start $k]
        set end   [frames::reset_end $k]
        lappend rst  $begin 0 [expr {$begin + $edge}] $vdd $end $vdd [expr {$end + $edge}] 0
        lappend rstd $begin $vdd [expr {$begin + $edge}] 0 \
            [expr {$begin + $flash}] 0 [expr {$begin + $flash + $edge}] $vdd
    }
    switch -- $scheme {
        standard {
            set rstd_line "Vrstd  rstd  0  $vdd"
        }
        flash {
            set rstd_line "Vrstd  rstd  0  dc $vdd [common::pwl $rstd]"
        }
        default {
            error "frames: unknown scheme $scheme"
        }
    }
    return [list \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Vsel  sel  0  $vdd" \
        "Vrst  rst  0  dc 0 [common::pwl $rst]" \
        $rstd_line \
        "Vpre  pre  0  [format %.12g $bright_level]" \
        "Vctl  ctl  0  dc 0 [common::pwl [list 0 1 $open 1 [expr {$open + $edge}] 0]]" \
        ".model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16"]
}

# PWL points of the photocurrent of CONDITION (first_second), A. The light
# falls in the integrations only, so that the second frame's light never
# reaches the second reset.
proc frames::light {condition current} {
    set timing [frames::times]
    dict with timing {}
    set levels [split $condition _]
    if {[llength $levels] != 2 || [lindex $levels 0] ni {dark bright}
        || [lindex $levels 1] ni {dark bright}} {
        error "frames: condition $condition is not two of dark and bright"
    }
    set points [list 0 0]
    foreach level $levels k {0 1} {
        set value [expr {$level eq "bright" ? $current : 0.0}]
        set on  [expr {[frames::reset_end $k] + $edge}]
        set off [frames::reset_start [expr {$k + 1}]]
        lappend points $on 0 [expr {$on + $edge}] $value [expr {$off - $edge}] $value $off 0
    }
    return $points
}

# Circuit lines of one scheme: a pixel, its column load, precharge switch
# and photocurrent for each condition
proc frames::circuit {context scheme current} {
    variable conditions
    set lines [list {*}[dict get $context header] ".include [dict get $context netlist]"]
    set ports [resetnoise::ports $context]
    foreach condition $conditions {
        set name [frames::case_name $scheme $condition]
        set nets [lmap port $ports {
            expr {$port eq "COL" ? "col_$name" : [string tolower $port]}
        }]
        lappend lines \
            "X$name  [join $nets]  $resetnoise::cell" \
            {*}[resetnoise::copy x$name col_$name _$name] \
            "Iph_$name  x$name.pd  vss  dc 0 [common::pwl [frames::light $condition $current]]"
    }
    lappend lines {*}[frames::drive $context $scheme] ".options $resetnoise::options"
    return [join $lines \n]
}

# Control lines: the transient and the PD trace of every case on the step,
# which falls on every PWL corner
proc frames::commands {scheme} {
    variable conditions
    variable resets
    set timing [frames::times]
    dict with timing {}
    set stop [expr {[frames::reset_end [expr {$resets - 1}]] + $tail}]
    set saved {}
    set lets {}
    set names {}
    foreach condition $conditions {
        set name [frames::case_name $scheme $condition]
        lappend saved "v(x$name.pd)"
        lappend lets "let $name = v(x$name.pd)"
        lappend names $name
    }
    return [join [list \
        "save [join $saved]" \
        "tran $step [format %.9g $stop] 0 $step" \
        "linearize [join $saved]" \
        {*}$lets \
        "wrdata frames.txt [join $names]"] \n]
}

# ---- runs ------------------------------------------------------------------

# Run one scheme: its trace table, time and one column a case
proc frames::run {context scheme current} {
    variable conditions
    set cases [lmap condition $conditions {frames::case_name $scheme $condition}]
    set deck [ngspice::deck "pixel over two frames, $scheme reset, four illuminations" \
        [frames::circuit $context $scheme $current] [frames::commands $scheme]]
    if {[catch {ngspice::run frames_$scheme $deck} folder]} {
        error "frames: the run of cases [join $cases {, }] failed: $folder"
    }
    return [frames::traces [file join $folder frames.txt] $cases]
}

# Trace table of CASES: time and one column a case, each missing case named
proc frames::traces {path cases} {
    if {![file exists $path]} {
        error "frames: cases [join $cases {, }] have no trace, $path is missing"
    }
    set text [common::read_file $path "frames: trace table"]
    set header [regexp -all -inline {\S+} [lindex [split $text \n] 0]]
    foreach name $cases {
        if {$name ni $header} {
            error "frames: case $name has no trace in $path"
        }
    }
    return [ngspice::read_table $path time $cases]
}

# ---- analysis --------------------------------------------------------------

# Levels of every case of a trace table: r1_CASE and r2_CASE at the end of
# the first two resets, end_CASE at the end of the first integration
proc frames::levels {traces} {
    set times [dict get $traces time]
    set levels [dict create]
    dict for {name values} $traces {
        if {$name eq "time"} {
            continue
        }
        dict set levels r1_$name  [common::value_at $times $values [frames::reset_end 0] frames]
        dict set levels r2_$name  [common::value_at $times $values [frames::reset_end 1] frames]
        dict set levels end_$name [common::value_at $times $values [frames::reset_start 1] frames]
    }
    return $levels
}

# Lag of each scheme, uV: the greater over the second-frame conditions of
# the difference of the second reset levels after a dark and a bright
# first frame. LEVELS maps r2_CASE to volts.
proc frames::lags {levels} {
    variable schemes
    set result [dict create]
    foreach scheme $schemes {
        set lags [dict create]
        foreach second {dark bright} {
            set dark   [dict get $levels r2_[frames::case_name $scheme dark_$second]]
            set bright [dict get $levels r2_[frames::case_name $scheme bright_$second]]
            dict set lags $second [lag::magnitude_uv $dark $bright]
        }
        dict set result $scheme [lindex [lag::worse $lags] 1]
    }
    return $result
}

# ---- figure ----------------------------------------------------------------

# Text as a gnuplot single-quoted string
proc frames::quote {text} {
    return '[string map {' ''} $text]'
}

# Lines of text as one gnuplot double-quoted string
proc frames::title {lines} {
    set escaped [lmap line $lines {string map {\\ \\\\ \" \\\"} $line}]
    return "\"[join $escaped {\n}]\""
}

# Gnuplot script of the traces: one panel a scheme, a curve a condition,
# r1 and r2 marked
proc frames::script {runs png title source vdd} {
    variable schemes
    variable conditions
    variable names
    variable colours
    variable width
    variable height
    variable font

    set lines {}
    lappend lines "set encoding utf8"
    lappend lines "set terminal pngcairo size $width,$height enhanced font [frames::quote $font]"
    lappend lines "set output [frames::quote [file normalize $png]]"

    # Data, time in us
    foreach scheme $schemes {
        set traces [dict get $runs $scheme]
        set cases [lmap condition $conditions {frames::case_name $scheme $condition}]
        lappend lines "\$$scheme << EOD"
        set columns [lmap name $cases {dict get $traces $name}]
        set times [dict get $traces time]
        for {set i 0} {$i < [llength $times]} {incr i} {
            set row [format %.6f [expr {[lindex $times $i] * 1e6}]]
            foreach column $columns {
                append row [format " %.6f" [lindex $column $i]]
            }
            lappend lines $row
        }
        lappend lines "EOD"
    }

    # Page
    set stop [expr {[lindex [dict get $runs [lindex $schemes 0] time] end] * 1e6}]
    lappend lines "set multiplot title [frames::title $title] noenhanced"
    lappend lines "set grid"
    lappend lines "set label 9 [frames::quote "made by $source"] at screen 0.01, screen 0.02\
        left noenhanced font ',9' textcolor rgb '#555555'"

    # Zoom on the second reset, one voltage range for both schemes
    set second {}
    foreach scheme $schemes {
        dict for {name value} [frames::levels [dict get $runs $scheme]] {
            if {[string match r2_* $name]} {
                lappend second $value
            }
        }
    }
    set zoom_low  [expr {[tcl::mathfunc::min {*}$second] - 0.03}]
    set zoom_high [expr {[tcl::mathfunc::max {*}$second] + 0.02}]
    set zoom_from [expr {[frames::reset_start 1] * 1e6 - 0.1}]
    set zoom_to   [expr {[frames::reset_end 1] * 1e6 + 0.1}]

    # Panels: the two frames on the left, the zoom on the right
    set top 0.82
    foreach scheme $schemes {
        set last [expr {$scheme eq [lindex $schemes end]}]
        set curves {}
        set column 2
        foreach condition $conditions {
            set label [string map {_ " then "} $condition]
            lappend curves "\$$scheme using 1:$column with lines linewidth 2\
                linecolor rgb '[dict get $colours $condition]' title [frames::quote $label]"
            incr column
        }
        lappend lines "set tmargin at screen $top"
        lappend lines "set bmargin at screen [expr {$top - 0.31}]"
        if {$last} {
            lappend lines "set format x '%g'"
            lappend lines "set xlabel 'time (us)'"
        } else {
            lappend lines "set format x ''"
            lappend lines "unset xlabel"
        }

        lappend lines "set lmargin at screen 0.08"
        lappend lines "set rmargin at screen 0.66"
        lappend lines "set xrange \[0:[format %.6g $stop]\]"
        lappend lines "set yrange \[0:[format %.6g $vdd]\]"
        lappend lines "set ylabel 'V(PD) (V)'"
        lappend lines "set title [frames::quote [dict get $names $scheme]] offset 0,0.6"
        if {$scheme eq [lindex $schemes 0]} {
            lappend lines "set key at screen 0.5, screen 0.935 center top horizontal maxcols 2 noenhanced"
        } else {
            lappend lines "unset key"
        }
        foreach k {0 1} {
            set t [format %.6g [expr {[frames::reset_end $k] * 1e6}]]
            lappend lines "set arrow [expr {$k + 1}] from $t, graph 0 to $t, graph 1 nohead\
                dashtype 2 linecolor rgb '#555555'"
            lappend lines "set label [expr {$k + 1}] 'r[expr {$k + 1}]' at $t, graph 1.04 center"
        }
        lappend lines "plot [join $curves {, }]"
        lappend lines "unset label 9"
        lappend lines "unset label 1"
        lappend lines "unset arrow 1"

        lappend lines "unset key"
        lappend lines "set lmargin at screen 0.75"
        lappend lines "set rmargin at screen 0.97"
        lappend lines "set xrange \[[format %.6g $zoom_from]:[format %.6g $zoom_to]\]"
        lappend lines "set yrange \[[format %.6g $zoom_low]:[format %.6g $zoom_high]\]"
        lappend lines "unset ylabel"
        lappend lines "set title [frames::quote "second reset, [dict get $names $scheme]"] offset 0,0.6"
        lappend lines "plot [join $curves {, }]"
        lappend lines "unset label 2"
        lappend lines "unset arrow 2"
        set top [expr {$top - 0.39}]
    }
    lappend lines "unset multiplot"
    lappend lines "unset output"
    return [join $lines \n]\n
}

# Draw the figure; the script is left next to the PNG as NAME.gp
proc frames::plot {runs png title source vdd} {
    set script [file rootname $png].gp
    set file [open $script w]
    fconfigure $file -encoding utf-8
    puts -nonewline $file [frames::script $runs $png $title $source $vdd]
    close $file
    return [plot::draw $script $png]
}

# ---- command ---------------------------------------------------------------


# aropixelsizer frames --corner C [--plot PNG] [--netlist PATH]
proc frames::command {args} {
    variable schemes
    variable conditions
    variable timing
    variable capacitance
    variable reset_level
    variable bright_level
    set begin [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist plot}]
    set context [setup::context frames $options]
    setup::prepare $context

    set current [frames::photocurrent $capacitance $reset_level $bright_level \
        [dict get $timing integration]]
    set runs [dict create]
    set levels [dict create]
    foreach scheme $schemes {
        dict set runs $scheme [frames::run $context $scheme $current]
        set levels [dict merge $levels [frames::levels [dict get $runs $scheme]]]
    }

    # Second reset levels, then the lag and the first reset level of each scheme
    foreach scheme $schemes {
        foreach condition $conditions {
            set name [frames::case_name $scheme $condition]
            setup::figure r2_$name [dict get $levels r2_$name] %.9f
        }
    }
    set lags [frames::lags $levels]
    foreach scheme $schemes {
        setup::figure lag_${scheme}_uv [dict get $lags $scheme] %.3f
    }
    foreach scheme $schemes {
        setup::figure r1_$scheme [dict get $levels r1_[frames::case_name $scheme dark_dark]] %.9f
    }
    setup::figure photocurrent_na [expr {$current * 1e9}] %.4f
    setup::figure bright_end_v \
        [dict get $levels end_[frames::case_name standard bright_dark]] %.4f

    set netlist [common::relative [dict get $context netlist]]
    set corner [dict get $context corner]
    set temp [format %g [dict get $context temp]]
    puts "# $netlist, corner $corner at $temp C, levels where RST starts to fall,\
        photocurrent [format %.0f [expr {$capacitance * 1e15}]] fF times\
        [format %g [expr {$reset_level - $bright_level}]] V over\
        [format %g [expr {[dict get $timing integration] * 1e6}]] us"

    if {[dict exists $options plot]} {
        set png [file join $ngspice::root frames.png]
        set run "aropixelsizer frames --corner $corner"
        frames::plot $runs $png [list "$run on $netlist, $corner at $temp C" \
            "V(PD) over two frames, photocurrent [format %.3f [expr {$current * 1e9}]] nA\
            in bright frames"] "$run --plot" [dict get $context vdd]
        file copy -force $png [dict get $options plot]
    }
    common::speed $begin
}
