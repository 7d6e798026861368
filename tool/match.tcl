# ----------------------------------------------------------------------------
# match.tcl  Pelgrom fit of A_VT from mismatch runs
# ----------------------------------------------------------------------------

namespace eval match {
    variable device sky130_fd_pr__nfet_g5v0d10v5

    # Gate areas, W and L in um, each with its own fixed seed. Every area
    # draws from another seed, because one seed gives every area the same
    # normalized draws and so a fit that is exact by construction.
    variable areas {
        {0.84  0.5  101}
        {2     1    102}
        {4     4    103}
        {8     1    104}
        {48    2    105}
    }
    variable copies 400

    # Drain current a square, A, into each diode-connected copy
    variable current 100e-9

    # Kit library section with the mismatch switch on, and its temperature (C)
    variable section tt_mm
    variable temp    27

    # Fewest areas of a fit
    variable least 4

    # Point of the hand comparison (W and L in um) and the factor by which
    # the fit and the kit's own card may differ there
    variable point  {2 1}
    variable factor 1.5
}

# ---- deck ------------------------------------------------------------------

# Circuit of COPIES diode-connected devices of W by L um, each on its own
# current source, in the kit section with the mismatch switch on and SEED
proc match::circuit {width length copies seed} {
    variable device
    variable current
    variable section
    variable temp
    set lines [list [ngspice::kit_library $section] ".temp $temp" ".option seed=$seed"]
    set drain [format %.6g [expr {$current * $width / $length}]]
    for {set i 1} {$i <= $copies} {incr i} {
        lappend lines "Xcopy$i g$i g$i 0 0 $device w=$width l=$length"
        lappend lines "Icopy$i 0 g$i dc $drain"
    }
    return [join $lines \n]
}

# Deck of one operating point that prints every copy's gate voltage
proc match::deck {width length copies seed} {
    set names [lmap i [match::indices $copies] {string cat "v(g$i)"}]
    return [ngspice::deck "match: $copies copies of W=$width L=$length um, seed $seed" \
        [match::circuit $width $length $copies $seed] \
        "op\n[ngspice::print_results $names]"]
}

# Numbers 1 to COUNT
proc match::indices {count} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result $i
    }
    return $result
}

# ---- results ---------------------------------------------------------------

# Gate voltages of COPIES copies from the results file at PATH, which must
# hold exactly one value a copy
proc match::read_gates {path copies} {
    set names [lmap i [match::indices $copies] {string cat "v(g$i)"}]
    set values [ngspice::read_values $path $names]
    if {[dict size $values] != $copies} {
        error "match: $path holds [dict size $values] values, not $copies"
    }
    return [lmap name $names {dict get $values $name}]
}

# Sample standard deviation of VALUES; WHAT names them in the error
proc match::sigma {values what} {
    set count [llength $values]
    if {$count < 2} {
        error "match: $what has $count values, fewer than two"
    }
    if {[llength [lsort -real -unique $values]] == 1} {
        error "match: $what are all equal, so nothing shows that mismatch acts"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# ---- fit -------------------------------------------------------------------

# Least-squares fit of SIGMAS (V) at AREAS (W L pairs, um) to
# sigma = A_VT / sqrt(W L): a_vt (V um), error (its standard error),
# error_pct and offset (V^2). With OFFSET 1 the variances are fitted to
# A_VT^2 / (W L) + offset instead, and a negative offset, a residual
# variance that no area explains, fails.
proc match::fit {areas sigmas {offset 0}} {
    variable least
    if {[llength $areas] != [llength $sigmas]} {
        error "match: [llength $areas] areas but [llength $sigmas] sigmas"
    }
    if {[llength $areas] < $least} {
        error "match: a fit over [llength $areas] areas, fewer than $least"
    }
    set xs {}
    foreach area $areas sigma $sigmas {
        lassign $area width length
        eq9::positive "match: width" $width
        eq9::positive "match: length" $length
        eq9::positive "match: sigma at W=$width L=$length" $sigma
        lappend xs [expr {1.0 / sqrt($width * $length)}]
    }
    set count [llength $xs]

    # Through the origin
    if {!$offset} {
        set sxx 0.0
        set sxy 0.0
        foreach x $xs y $sigmas {
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set a_vt [expr {$sxy / $sxx}]
        set residual 0.0
        foreach x $xs y $sigmas {
            set residual [expr {$residual + ($y - $a_vt * $x) ** 2}]
        }
        set error [expr {sqrt($residual / ($count - 1) / $sxx)}]
        return [dict create a_vt $a_vt error $error \
            error_pct [expr {$error / $a_vt * 100.0}] offset 0.0]
    }

    # Variances with an offset
    set us [lmap x $xs {expr {$x * $x}}]
    set vs [lmap y $sigmas {expr {$y * $y}}]
    set su 0.0
    set sv 0.0
    foreach u $us v $vs {
        set su [expr {$su + $u}]
        set sv [expr {$sv + $v}]
    }
    set mean_u [expr {$su / $count}]
    set mean_v [expr {$sv / $count}]
    set suu 0.0
    set suv 0.0
    foreach u $us v $vs {
        set suu [expr {$suu + ($u - $mean_u) ** 2}]
        set suv [expr {$suv + ($u - $mean_u) * ($v - $mean_v)}]
    }
    set slope [expr {$suv / $suu}]
    set intercept [expr {$mean_v - $slope * $mean_u}]
    if {$slope <= 0.0} {
        error "match: the variances do not fall with area (slope $slope V^2 um^2)"
    }
    if {$intercept < 0.0} {
        error "match: the fit leaves a negative residual variance,\
            [format %.4g $intercept] V^2, which no mismatch gives"
    }
    set residual 0.0
    foreach u $us v $vs {
        set residual [expr {$residual + ($v - $intercept - $slope * $u) ** 2}]
    }
    set slope_error [expr {sqrt($residual / ($count - 2) / $suu)}]
    set a_vt [expr {sqrt($slope)}]
    set error [expr {$slope_error / (2.0 * $a_vt)}]
    return [dict create a_vt $a_vt error $error \
        error_pct [expr {$error / $a_vt * 100.0}] offset $intercept]
}

# ---- hand value ------------------------------------------------------------

# A_VT (V um) of the device by hand from the kit's own mismatch card: the
# sigma on vth0 of its delvto term, which the card divides by
# sqrt(l w mult) with l and w in um, times the section's mismatch factor
proc match::hand {} {
    variable device
    variable section
    set folder [file join [ngspice::kit_folder] continuous]

    # Mismatch term of the device's card
    set term {}
    set inside 0
    foreach line [spice::lines [file join $folder models_fet.spice]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $device}]
        } elseif {$inside && [regexp -nocase \
            {delvto\s*=\s*\{[^\}]*\+(sw_mm_vth0_\w+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)\}} \
            $line -> name]} {
            set term $name
        }
    }
    if {$term eq ""} {
        error "match: the card of $device has no delvto mismatch term\
            sigma*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    }

    # Its sigma among the matching constants
    set sigma {}
    foreach line [spice::lines [file join $folder models_global.spice]] {
        foreach part [split $line ";"] {
            if {[regexp "(?:^|\\s)$term\\s*=\\s*(\\S+)" $part -> value]} {
                lappend sigma [ngspice::number "match: kit parameter $term" $value]
            }
        }
    }
    if {[llength $sigma] != 1} {
        error "match: the kit gives $term [llength $sigma] times, not once"
    }

    # Switch and factor of the section
    set switch {}
    set scale {}
    foreach line [split [ngspice::kit_library $section] \n] {
        regexp -nocase {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)$} $line -> switch
        regexp -nocase {^\.param\s+mismatch_factor\s*=\s*(\S+)$} $line -> scale
    }
    if {$switch ne "1"} {
        error "match: kit section $section sets MC_MM_SWITCH to '$switch', not 1"
    }
    set scale [ngspice::number "match: mismatch_factor of $section" $scale]
    return [expr {[lindex $sigma 0] * $scale}]
}

# Ratio of the greater to the lesser sigma at W by L um of the FITTED and
# HAND A_VT, or an error when it passes the factor
proc match::judge {fitted hand width length} {
    variable factor
    eq9::positive "match: fitted A_VT" $fitted
    eq9::positive "match: hand A_VT" $hand
    set root [expr {sqrt($width * $length)}]
    set sigma_fit  [expr {$fitted / $root}]
    set sigma_hand [expr {$hand / $root}]
    set ratio [expr {max($sigma_fit, $sigma_hand) / min($sigma_fit, $sigma_hand)}]
    if {$ratio > $factor} {
        error "match: at W=$width L=$length um the fit gives\
            [format %.3f [expr {$sigma_fit * 1e3}]] mV and the kit's card\
            [format %.3f [expr {$sigma_hand * 1e3}]] mV, a factor\
            [format %.3f $ratio] apart, more than [format %g $factor]"
    }
    return $ratio
}

# ---- runs ------------------------------------------------------------------

# Sigma (V) of the gate voltages of COPIES copies at each area: list of
# {width length seed sigma}
proc match::measure {copies} {
    variable areas
    set result {}
    foreach area $areas {
        lassign $area width length seed
        set name match_[string map {. p} ${width}x${length}]
        set folder [ngspice::run $name [match::deck $width $length $copies $seed]]
        set gates [match::read_gates [file join $folder results.txt] $copies]
        lappend result [list $width $length $seed \
            [match::sigma $gates "gate voltages of run $name"]]
    }
    return $result
}

# Figure name of an area, as sigma_w0p84_l0p5_mv
proc match::area_name {prefix width length} {
    return ${prefix}_w[string map {. p} $width]_l[string map {. p} $length]_mv
}

# ---- plot ------------------------------------------------------------------

# PNG of the sigmas against 1/sqrt(W L) with the fitted and hand lines
proc match::plot {png measured fitted hand title} {
    set lines {}
    lappend lines "set encoding utf8"
    lappend lines "set terminal pngcairo size $plot::width,$plot::height enhanced\
        font [plot::quote $plot::font]"
    lappend lines "set output [plot::quote [file normalize $png]]"
    lappend lines "\$points << EOD"
    set top 0.0
    foreach row $measured {
        lassign $row width length seed sigma
        set x [expr {1.0 / sqrt($width * $length)}]
        set top [expr {max($top, $x)}]
        lappend lines [format "%.10g %.10g" $x [expr {$sigma * 1e3}]]
    }
    lappend lines "EOD"
    lappend lines "set title [plot::quote $title] noenhanced"
    lappend lines "set grid"
    lappend lines "set key top left"
    lappend lines "set xrange \[0:[format %.4g [expr {$top * 1.1}]]\]"
    lappend lines "set yrange \[0:*\]"
    lappend lines "set xlabel '1/sqrt(W L) (1/um)'"
    lappend lines "set ylabel 'sigma(V_{GS}) at fixed current (mV)'"
    lappend lines "set label 1 [plot::quote "made by aropixelsizer match --plot, corner tt"]\
        at screen 0.01, screen 0.02 left noenhanced font ',9' textcolor rgb '#555555'"
    lappend lines [format "plot \$points using 1:2 with points pointtype 7 pointsize 1.5\
        linecolor rgb '#1f4e99' title 'runs', %.6g * x with lines linewidth 2\
        linecolor rgb '#b03a2e' title 'fit, A_{VT} = %.2f mV um', %.6g * x with lines\
        dashtype 2 linewidth 2 linecolor rgb '#555555' title 'kit card, %.2f mV um'" \
        [expr {$fitted * 1e3}] [expr {$fitted * 1e3}] [expr {$hand * 1e3}] [expr {$hand * 1e3}]]
    lappend lines "unset output"

    set script [file rootname $png].gp
    set file [open $script w]
    fconfigure $file -encoding utf-8
    puts $file [join $lines \n]
    close $file
    return [plot::draw $script $png]
}

# ---- command ---------------------------------------------------------------

# aropixelsizer match [--copies N] [--offset 0|1] [--plot FILE]
proc match::command {args} {
    variable device
    variable copies
    variable current
    variable section
    variable temp
    variable point
    variable factor
    set start [clock milliseconds]
    set options [setup::options $args {copies offset plot}]
    set count $copies
    if {[dict exists $options copies]} {
        set count [dict get $options copies]
        if {![string is integer -strict $count] || $count < 100} {
            error "--copies must be an integer of at least 100, not '$count'"
        }
    }
    set offset 0
    if {[dict exists $options offset]} {
        set offset [dict get $options offset]
        if {$offset ni {0 1}} {
            error "--offset must be 0 or 1, not '$offset'"
        }
    }
    set ngspice::root [file join $setup::project build runs match_[pid]]
    file mkdir $ngspice::root

    set measured [match::measure $count]
    set fit [match::fit [lmap row $measured {lrange $row 0 1}] \
        [lmap row $measured {lindex $row 3}] $offset]
    set hand [match::hand]
    lassign $point width length
    set ratio [match::judge [dict get $fit a_vt] $hand $width $length]

    # figures
    setup::figure a_vt_mv_um         [expr {[dict get $fit a_vt] * 1e3}] %.3f 24
    setup::figure a_vt_error_mv_um   [expr {[dict get $fit error] * 1e3}] %.3f 24
    setup::figure a_vt_error_pct     [dict get $fit error_pct] %.2f 24
    if {$offset} {
        setup::figure sigma_offset_mv [expr {sqrt([dict get $fit offset]) * 1e3}] %.3f 24
    }
    foreach row $measured {
        lassign $row w l seed sigma
        setup::figure [match::area_name sigma $w $l] [expr {$sigma * 1e3}] %.3f 24
    }
    setup::figure a_vt_hand_mv_um    [expr {$hand * 1e3}] %.3f 24
    setup::figure [match::area_name sigma_fit $width $length] \
        [expr {[dict get $fit a_vt] / sqrt($width * $length) * 1e3}] %.3f 24
    setup::figure [match::area_name sigma_hand $width $length] \
        [expr {$hand / sqrt($width * $length) * 1e3}] %.3f 24
    setup::figure hand_ratio         $ratio %.3f 24
    setup::figure hand_factor_limit  $factor %g 24

    # notes
    setup::note "$device, $count diode-connected copies an area at\
        [format %g [expr {$current * 1e9}]] nA a square, kit section $section\
        at $temp C, one run an area with the seeds\
        [join [lmap row $measured {format %gx%g:%d {*}[lrange $row 0 2]}] {, }], $ngspice::root"
    setup::note "sigma is the spread of the gate voltages at that current, which is\
        the spread of the threshold; A_VT is that of one device, fitted as\
        sigma = A_VT / sqrt(W L)[expr {$offset
            ? " on the variances with an offset term" : " by least squares through the origin"}],\
        and a pair's difference spreads by sqrt(2) times as much"
    setup::note "a_vt_hand is the sigma on vth0 of the card's delvto term times\
        mismatch_factor; the fit and the card must agree within a factor\
        [format %g $factor] at W=$width L=$length um"
    setup::note "A_beta is not modelled: the kit's mismatch card varies the threshold alone"
    if {[dict exists $options plot]} {
        set png [match::plot [dict get $options plot] $measured [dict get $fit a_vt] $hand \
            "sigma of V_GS against 1/sqrt(W L), $device, tt at $temp C"]
        setup::note "plot: $png"
    }
    common::speed $start
}
