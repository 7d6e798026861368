# ----------------------------------------------------------------------------
# match.test  Pelgrom fit of A_VT from mismatch runs
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup eq9 plot match} {
    source $root/tool/$part.tcl
}
source $root/tests/tool.tcl
set cases $root/tests/cases

# Sigmas of A_VT at AREAS with an area-independent VARIANCE added (V^2)
proc pelgrom {a_vt areas {variance 0.0}} {
    return [lmap area $areas {
        lassign $area width length
        expr {sqrt($a_vt ** 2 / ($width * $length) + $variance)}
    }]
}

set four {{0.84 0.5} {2 1} {8 1} {48 2}}

# ---- fit -------------------------------------------------------------------

test match-fit-synthetic {exact Pelgrom sigmas give their A_VT with no error} -body {
    set fit [match::fit $four [pelgrom 8.2e-3 $four]]
    list [format %.6f [expr {[dict get $fit a_vt] * 1e3}]] \
        [expr {[dict get $fit error_pct] < 1e-9}]
} -result {8.200000 1}

# Sigmas 10% high at the two small areas and 10% low at the two large
# ones; sum(x y) / sum(x^2) with x = 1/sqrt(W L) and its standard error,
# worked apart from the tool, give 10.910 mV um and 2.19%
test match-fit-scatter {scattered sigmas give the least-squares A_VT and its error} -body {
    set sigmas {}
    foreach sigma [pelgrom 10e-3 $four] scale {1.1 1.1 0.9 0.9} {
        lappend sigmas [expr {$sigma * $scale}]
    }
    set fit [match::fit $four $sigmas]
    list [format %.3f [expr {[dict get $fit a_vt] * 1e3}]] \
        [format %.2f [dict get $fit error_pct]]
} -result {10.910 2.19}

test match-fit-offset {an offset fit returns both A_VT and the offset variance} -body {
    set fit [match::fit $four [pelgrom 8.2e-3 $four 1e-6] 1]
    list [format %.6f [expr {[dict get $fit a_vt] * 1e3}]] \
        [format %.6f [expr {sqrt([dict get $fit offset]) * 1e3}]]
} -result {8.200000 1.000000}

test match-fit-negative {an offset fit with a negative residual variance fails} -body {
    match::fit $four [pelgrom 8.2e-3 $four -0.5e-6] 1
} -returnCodes error -result {match: the fit leaves a negative residual variance, -5e-07 V^2, which no mismatch gives}

test match-fit-rising {variances that grow with area fail the offset fit} -body {
    match::fit $four [lreverse [pelgrom 8.2e-3 $four]] 1
} -returnCodes error -match glob -result {match: the variances do not fall with area*}

test match-fit-three {a fit over three areas fails} -body {
    set three [lrange $four 0 2]
    match::fit $three [pelgrom 8.2e-3 $three]
} -returnCodes error -result {match: a fit over 3 areas, fewer than 4}

test match-fit-unequal {more sigmas than areas fail} -body {
    match::fit $four [concat [pelgrom 8.2e-3 $four] 1e-3]
} -returnCodes error -result {match: 4 areas but 5 sigmas}

test match-fit-zero {a zero sigma fails} -body {
    match::fit $four [lreplace [pelgrom 8.2e-3 $four] 1 1 0.0]
} -returnCodes error -result {eq9: match: sigma at W=2 L=1 is not positive: 0.0}

test match-fit-nan {a sigma that is not finite fails} -body {
    match::fit $four [lreplace [pelgrom 8.2e-3 $four] 2 2 NaN]
} -returnCodes error -result {eq9: match: sigma at W=8 L=1 is not a finite number: NaN}

# ---- hand comparison -------------------------------------------------------

test match-judge-inside {a factor of 1.499 passes either way round} -body {
    list [format %.3f [match::judge 1.499e-3 1e-3 2 1]] \
        [format %.3f [match::judge 1e-3 1.499e-3 2 1]]
} -result {1.499 1.499}

test match-judge-above {a fit 1.501 times the card fails} -body {
    match::judge 1.501e-3 1e-3 2 1
} -returnCodes error -result {match: at W=2 L=1 um the fit gives 1.061 mV and the kit's card 0.707 mV, a factor 1.501 apart, more than 1.5}

test match-judge-below {a card 1.501 times the fit fails} -body {
    match::judge 1e-3 1.501e-3 2 1
} -returnCodes error -result {match: at W=2 L=1 um the fit gives 0.707 mV and the kit's card 1.061 mV, a factor 1.501 apart, more than 1.5}

test match-judge-negative {a fitted A_VT that is not positive fails} -body {
    match::judge -1e-3 1e-3 2 1
} -returnCodes error -result {eq9: match: fitted A_VT is not positive: -1e-3}

# By hand: sw_mm_vth0 of the device is 8.2e-3 in the kit's matching
# constants and mismatch_factor is 1 in section tt_mm
test match-hand {the kit's card gives 8.2 mV um} -body {
    format %.4f [expr {[match::hand] * 1e3}]
} -result {8.2000}

test match-hand-device {a device without the mismatch term fails} -body {
    set match::device sky130_fd_pr__none
    match::hand
} -cleanup {
    set match::device sky130_fd_pr__nfet_g5v0d10v5
} -returnCodes error -match glob -result {match: the card of sky130_fd_pr__none has no delvto mismatch term*}

test match-hand-switch {a section without the mismatch switch fails} -body {
    set match::section tt
    match::hand
} -cleanup {
    set match::section tt_mm
} -returnCodes error -result {match: kit section tt sets MC_MM_SWITCH to '0', not 1}

# ---- results ---------------------------------------------------------------

test match-read-good {three gate voltages are read in order} -body {
    match::read_gates $cases/match_results_good.txt 3
} -result {0.7640157921638 0.7792752019112 0.768509182837}

test match-read-garbled {a garbled value fails} -body {
    match::read_gates $cases/match_results_garbled.txt 3
} -returnCodes error -match glob -result {ngspice: *match_results_garbled.txt value of v(g2) is not a number: 7.79275x2019112e-01}

test match-read-short {a copy without a value fails} -body {
    match::read_gates $cases/match_results_short.txt 3
} -returnCodes error -match glob -result {ngspice: *match_results_short.txt has no value for v(g3)}

test match-read-extra {a value beyond the copies fails} -body {
    match::read_gates $cases/match_results_extra.txt 3
} -returnCodes error -match glob -result {match: *match_results_extra.txt holds 4 values, not 3}

test match-read-missing {a missing results file fails} -body {
    match::read_gates $cases/match_results_none.txt 3
} -returnCodes error -match glob -result {*match_results_none.txt*}

test match-sigma {the sample deviation of 1 to 4 is sqrt(5/3)} -body {
    format %.6f [match::sigma {1 2 3 4} test]
} -result {1.290994}

test match-sigma-equal {equal gate voltages fail} -body {
    match::sigma {0.8 0.8 0.8} {gate voltages}
} -returnCodes error -result {match: gate voltages are all equal, so nothing shows that mismatch acts}

test match-sigma-one {a single value fails} -body {
    match::sigma {0.8} {gate voltages}
} -returnCodes error -result {match: gate voltages has 1 values, fewer than two}

# ---- deck and run ----------------------------------------------------------

test match-deck {copies repeated without m=, mismatch section and seed stated} -body {
    set text [match::deck 2 1 3 102]
    list [regexp -all -line {^Xcopy[123] g[123] g[123] 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1$} $text] \
        [regexp -all -line {^Icopy[123] 0 g[123] dc 2e-07$} $text] \
        [regexp -all -nocase {\mm=} $text] \
        [regexp -all -line {^\.param MC_MM_SWITCH=1$} $text] \
        [regexp -all -line {^\.option seed=102$} $text] \
        [regexp -all -line {^print v\(g1\) v\(g2\) v\(g3\) >> results.txt$} $text]
} -result {3 3 0 1 1 1}

# One run of 100 copies; its sigma scatters by about 7% about the card's
test match-run {100 copies at 2/1 spread near the card's 5.8 mV} -body {
    set ngspice::root [file join [temporaryDirectory] match_runs]
    set folder [ngspice::run match_test [match::deck 2 1 100 102]]
    set sigma [match::sigma [match::read_gates [file join $folder results.txt] 100] test]
    expr {abs($sigma * 1e3 / (8.2 / sqrt(2)) - 1.0) < 0.25}
} -cleanup {
    file delete -force [file join [temporaryDirectory] match_runs]
} -result 1

test match-seeds {a second seed draws other samples, the same seed the same} -body {
    set ngspice::root [file join [temporaryDirectory] match_runs]
    set gates {}
    foreach seed {102 102 103} {
        set folder [ngspice::run match_seed [match::deck 2 1 3 $seed]]
        lappend gates [match::read_gates [file join $folder results.txt] 3]
    }
    list [expr {[lindex $gates 0] eq [lindex $gates 1]}] \
        [expr {[lindex $gates 0] ne [lindex $gates 2]}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] match_runs]
} -result {1 1}

# ---- command ---------------------------------------------------------------

test match-command-copies {fewer than 100 copies fail} -body {
    run_tool match --copies 99
} -match glob -result {1 {aropixelsizer match: --copies must be an integer of at least 100, not '99'*}}

test match-command-offset {an offset switch other than 0 or 1 fails} -body {
    run_tool match --offset 2
} -match glob -result {1 {aropixelsizer match: --offset must be 0 or 1, not '2'*}}

test match-command {the command prints A_VT, its error, five sigmas and the hand value} -body {
    lassign [run_tool match] code output
    set values [figures $output]
    list $code [llength [lsearch -all -glob [dict keys $values] sigma_w*]] \
        [expr {abs([dict get $values a_vt_mv_um] / 8.2 - 1.0) < 0.1}] \
        [dict get $values a_vt_hand_mv_um] [dict exists $values a_vt_error_pct] \
        [regexp -line {^# A_beta is not modelled} $output]
} -result {0 5 1 8.200 1 1}

cleanupTests
