# ----------------------------------------------------------------------------
# tranref.test  transient noise reference and its unit noise source
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise tranref settling} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases
source $root/tests/tool.tcl

# ---- unit source against kT/C ----------------------------------------------

# Resistor and capacitor copies, each with a noise current sqrt(4kT/R) from
# tranref::noise_source. Tau is 100 ns and kT/C is (64 uV)^2; a sample of
# 5 ns filters the noise by 0.02%, and 6 tau settle the start to 1e-5.
set rc {
    resistance  100e3
    capacitance 1e-12
    temp        27
    copies      200
    seeds       20
    sample      5e-9
    taus        6
}

# One session of the copies over every seed and the rerun of seed 1,
# shared by the tests below: the dict of tranref::read_session
proc rc_session {} {
    global rc root rc_result
    if {[info exists rc_result]} {
        return $rc_result
    }
    dict with rc {}
    set stop  [expr {$taus * $resistance * $capacitance}]
    set delay [tranref::sample_start $stop $stop $sample $copies]
    set kt    [expr {$eq9::k * [eq9::kelvin $temp]}]
    set lines [list ".temp $temp" \
        "Vscale scale 0 [format %.9g [expr {sqrt(4.0 * $kt / $resistance)}]]"]
    set nodes {}
    for {set k 1} {$k <= $copies} {incr k} {
        lappend lines "R$k node$k 0 $resistance" "C$k node$k 0 $capacitance" \
            {*}[tranref::noise_source $k node$k scale $sample $delay]
        lappend nodes node$k
    }
    lappend lines ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
    set deck [ngspice::deck "resistor and capacitor copies with the unit noise source" \
        [join $lines \n] \
        [join [tranref::session_commands $nodes scale $stop $sample $seeds 1 \
            $tranref::floor_options] \n]]
    set ngspice::root [file join $root build runs tranref_test]
    file mkdir $ngspice::root
    set folder [ngspice::run tranref_test_rc $deck]
    set rc_result [tranref::read_session $folder $copies $seeds]
    return $rc_result
}

# 4000 endpoints give the variance a standard error of sqrt(2/3999) = 2.2%,
# and four of them (8.9%) are allowed; a unit source of amplitude
# 1/sqrt(NT) or 1/sqrt(4 NT), a factor of 2 in PSD, would read 2 or 0.5
test tranref-scaling-ktc {the unit source gives kT/C across R and C} -body {
    set session [rc_session]
    set values [concat {*}[dict get $session endpoints]]
    set ratio [expr {[tranref::variance $values] / [eq9::ktc [dict get $rc capacitance] \
        [dict get $rc temp]]}]
    set limit [expr {4.0 * sqrt(2.0 / ([llength $values] - 1))}]
    list [llength $values] [expr {abs($ratio - 1.0) <= $limit}] [format %.3f $ratio]
} -match glob -result {4000 1 *}

test tranref-seed-repeats {the rerun of seed 1 at the floor options and half the step repeats it} -body {
    set session [rc_session]
    set values [concat {*}[dict get $session endpoints]]
    set percent [tranref::floor_pct [lindex [dict get $session endpoints] 0] \
        [dict get $session floor] [tranref::variance $values]]
    list [expr {$percent < 0.1}] [format %.4f $percent]
} -match glob -result {1 *}

test tranref-seeds-differ {every seed draws samples of its own} -body {
    set endpoints [dict get [rc_session] endpoints]
    tranref::check_distinct $endpoints
    set same 0
    foreach a [lindex $endpoints 0] b [lindex $endpoints 1] {
        if {$a == $b} {
            incr same
        }
    }
    set same
} -result 0

# ---- noise source ----------------------------------------------------------

# 1 / sqrt(2 * 5 ns) = 10000
test tranref-noise-lines {the unit source has a variance of 1 / 2NT and the B-source scales it} -body {
    tranref::noise_source 7 node7 scale 5e-9 1e-9
} -result {{Vunit7 unit7 0 dc 0 trrandom(2 5e-09 1e-09 10000 0)} {Bnoise7 0 node7 i = v(scale) * v(unit7)}}

# 25 copies of 50 samples draw an even count: 1099.9 - 49 * 20 ns
test tranref-start-even {the last sample starts 0.1 ns before the end} -body {
    format %.6g [tranref::sample_start 1100e-9 1000e-9 20e-9 25]
} -result 1.199e-07

# 25 copies of 25 samples would draw an odd count, so one sample is dropped:
# 1099.9 - 23 * 40 ns
test tranref-start-odd {an odd count of draws drops the first sample} -body {
    format %.6g [tranref::sample_start 1100e-9 1000e-9 40e-9 25]
} -result 1.799e-07

test tranref-start-short {a span without a whole sample fails} -body {
    tranref::sample_start 1e-9 0.05e-9 20e-9 25
} -returnCodes error -match glob -result {*holds no noise sample*}

test tranref-scale-table {the scale is the square root of the PSD against time} -body {
    tranref::scale_source scale {0 1e-9} {1e-24 4e-24}
} -result {Bscale scale 0 v = pwl(time, 0, 1e-12, 1e-09, 2e-12)}

test tranref-scale-negative {a negative PSD fails} -body {
    tranref::scale_source scale {0 1e-9} {1e-24 -4e-24}
} -returnCodes error -match glob -result {*shot PSD at 1e-9 s is negative*}

# The replayed end may be 1e-4 of the trajectory's off, 2e-18 A/rtHz here
test tranref-scale-inside {a replayed end 0.99e-4 off either way passes} -body {
    list [tranref::check_scale 2.000198e-14 2e-14] [tranref::check_scale 1.999802e-14 2e-14]
} -result {{} {}}

test tranref-scale-above {a replayed end 1.01e-4 above the trajectory's fails} -body {
    tranref::check_scale 2.000202e-14 2e-14
} -returnCodes error -result {tranref: the replayed shot noise ends at 2.000202e-14 A/rtHz, not 2e-14 A/rtHz}

test tranref-scale-below {a replayed end 1.01e-4 below the trajectory's fails} -body {
    tranref::check_scale 1.999798e-14 2e-14
} -returnCodes error -result {tranref: the replayed shot noise ends at 1.999798e-14 A/rtHz, not 2e-14 A/rtHz}

test tranref-scale-garbled {a replayed end that is not a number fails} -body {
    tranref::check_scale 2.0e-14x 2e-14
} -returnCodes error -result {eq9: replayed shot noise is not a finite number: 2.0e-14x}

# ---- endpoint files --------------------------------------------------------

test tranref-read-good {a clean endpoint file gives its values in copy order} -body {
    tranref::read_endpoints $cases/tranref_endpoints_good.txt 3
} -result {2.38974064248 2.389330981823 2.389220330221}

test tranref-read-missing {a missing endpoint file fails} -body {
    tranref::read_endpoints $cases/tranref_endpoints_no_such.txt 3
} -returnCodes error -match glob -result {*tranref_endpoints_no_such.txt is missing}

test tranref-read-garbled {an endpoint that is not a number fails} -body {
    tranref::read_endpoints $cases/tranref_endpoints_garbled.txt 3
} -returnCodes error -match glob -result {*value of end2 is not a number: 2.38933x981823e+00}

test tranref-read-cut {a file cut off inside a line fails} -body {
    tranref::read_endpoints $cases/tranref_endpoints_cut.txt 3
} -returnCodes error -match glob -result {*line 6 does not parse: 'end3 ='}

test tranref-read-short {a file without one copy fails} -body {
    tranref::read_endpoints $cases/tranref_endpoints_short.txt 3
} -returnCodes error -match glob -result {*has no value for end3}

test tranref-read-nan {a nan endpoint fails} -body {
    tranref::read_endpoints $cases/tranref_endpoints_nan.txt 3
} -returnCodes error -match glob -result {*value of end2 is not finite: nan}

# ---- statistics and figures ------------------------------------------------

test tranref-variance {the sample variance divides by n - 1} -body {
    format %.6f [tranref::variance {1 2 3 4}]
} -result 1.666667

test tranref-variance-one {one endpoint gives no variance} -body {
    tranref::variance {2.389}
} -returnCodes error -match glob -result {*needs two values or more, not 1}

# (0.1^2 + 0) / 2 = 0.005 is 1% of 0.5
test tranref-floor-value {the floor is the mean square change in % of the variance} -body {
    format %.4f [tranref::floor_pct {1 2} {1.1 2} 0.5]
} -result 1.0000

test tranref-floor-inside {a floor of 0.999% passes} -body {
    tranref::check_floor 0.999
} -result {}

test tranref-floor-past {a floor of 1.001% fails} -body {
    tranref::check_floor 1.001
} -returnCodes error -match glob -result {tranref: the rerun of seed 1 moves the endpoints by 1.001% of the variance, above 1.0%;*}

test tranref-floor-garbled {a floor that is not a number fails} -body {
    tranref::check_floor nan
} -returnCodes error -result {eq9: floor_pct is not a finite number: nan}

test tranref-floor-mismatch {a rerun with another count of copies fails} -body {
    tranref::floor_pct {1 2 3} {1 2} 0.5
} -returnCodes error -match glob -result {*compares 3 endpoints with 2}

test tranref-distinct {two seeds with the same endpoints fail} -body {
    tranref::check_distinct {{1.0 2.0} {3.0 4.0} {1.0 2.0}}
} -returnCodes error -match glob -result {*seeds 1 and 3 give the same endpoints}

test tranref-carried-inside {a W(0) of 0.999e-3 lets the noiseless start stand} -body {
    tranref::check_carried 0.999e-3
} -result {}

test tranref-carried-past {a W(0) of 1.001e-3 fails} -body {
    tranref::check_carried 1.001e-3
} -returnCodes error -match glob -result {tranref: W(0) is 1.001e-3, above 1e-3,*}

test tranref-carried-garbled {a W(0) that is not a number fails} -body {
    tranref::check_carried {}
} -returnCodes error -result {eq9: W(0) is not a finite number: }

# The reference is eq. (9): 1.15 against 1 and 0.85 against 1 are both 15%,
# while 1 against 1.15 is 13.04%
test tranref-error-orders {the error is a magnitude against the eq. (9) value} -body {
    list [format %.2f [tranref::error_pct 1.15e-7 1e-7]] \
        [format %.2f [tranref::error_pct 0.85e-7 1e-7]] \
        [format %.2f [tranref::error_pct 1e-7 1.15e-7]]
} -result {15.00 15.00 13.04}

# ---- command ---------------------------------------------------------------

test tranref-command-no-netlist {a netlist that does not exist fails the command} -body {
    lassign [run_tool tranref --corner tt --netlist $cases/tranref_no_such.spice] status output
    list [expr {$status != 0}] [string match {*tranref_no_such.spice is missing*} $output]
} -result {1 1}

test tranref-command-option {an option the command does not take fails it} -body {
    lassign [run_tool tranref --corner tt --trace out.txt] status output
    list [expr {$status != 0}] [string match {*unknown option --trace*} $output]
} -result {1 1}

cleanupTests
