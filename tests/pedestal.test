# ----------------------------------------------------------------------------
# pedestal.test  sample pedestal against the lone-switch estimate
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise lag schemes settling pedestal} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases

# ---- judgement -------------------------------------------------------------

test pedestal-greatest-reset {the reset branch's greater ratio is picked} -body {
    dict get [pedestal::ratios {signal -30e-6 reset -50e-6} {signal 200e-6 reset 200e-6}] greatest
} -result {reset 0.25}

test pedestal-greatest-signal {the signal branch's greater ratio is picked} -body {
    dict get [pedestal::ratios {signal -50e-6 reset -30e-6} {signal 200e-6 reset 200e-6}] greatest
} -result {signal 0.25}

test pedestal-greatest-magnitude {a positive pedestal counts by its magnitude} -body {
    dict get [pedestal::ratios {signal 40e-6 reset -30e-6} {signal 200e-6 reset 200e-6}] greatest
} -result {signal 0.2}

test pedestal-judge-inside {a pedestal just inside a quarter of its estimate passes} -body {
    format %.4f [lindex [dict get [pedestal::judge {signal -49.98e-6 reset 49.98e-6} \
        {signal 200e-6 reset 200e-6}] greatest] 1]
} -result 0.2499

test pedestal-judge-past {a pedestal just past a quarter of its estimate fails} -body {
    pedestal::judge {signal -10e-6 reset -50.02e-6} {signal 200e-6 reset 200e-6}
} -returnCodes error -result {pedestal: the reset branch's pedestal of -0.0500 mV is 0.2501 of its lone-switch estimate of 0.2000 mV, more than 0.25}

test pedestal-judge-nan {a pedestal that is not finite fails} -body {
    pedestal::judge {signal NaN reset -10e-6} {signal 200e-6 reset 200e-6}
} -returnCodes error -match glob -result {eq9: pedestal of the signal branch is not a finite number*}

test pedestal-judge-no-estimate {a branch without an estimate fails} -body {
    pedestal::judge {signal -10e-6 reset -10e-6} {signal 200e-6}
} -returnCodes error -result {pedestal: no estimate for the reset branch}

# ---- estimate --------------------------------------------------------------

test pedestal-estimate {W L Cox (VSH - VCOL - Vth) / 2C} -body {
    format %.6e [pedestal::estimate 0.84 0.5 2.97684e-3 3.3 1.5 1.12614 1.9997e-12]
} -result 2.106588e-04

test pedestal-estimate-off {a switch with no overdrive fails} -body {
    pedestal::estimate 0.84 0.5 3e-3 3.3 1.5 1.9 2e-12
} -returnCodes error -match glob -result {*switch overdrive is not positive*}

test pedestal-oxide-kit {toxe and epsrox of the kit's thick-oxide nfet} -body {
    set oxide [pedestal::oxide]
    list [format %g [dict get $oxide toxe]] [dict get $oxide epsrox] [format %.5e [dict get $oxide cox]]
} -result {1.16e-08 3.9 2.97684e-03}

test pedestal-oxide-disagree {bins that disagree on toxe fail} -body {
    pedestal::oxide $cases/pedestal_oxide/models_fet.spice
} -returnCodes error -match glob -result {pedestal: sky130_fd_pr__nfet_g5v0d10v5 in * gives 2 values of toxe, not one}

# ---- devices ---------------------------------------------------------------

test pedestal-switch-flat {the switch of a flat column found by its connections} -body {
    set path $cases/pedestal_flat/aps_column.spice
    list [dict get [pedestal::switch $path signal] instance] \
        [dict get [pedestal::switch $path reset] instance] \
        [dict get [pedestal::dummies $path signal] instances] \
        [format %.4f [expr {[pedestal::storage $path signal] * 1e12}]]
} -result {x13 x7 x6 0.4999}

test pedestal-switch-schematic {the switch of the schematic under its sample instance} -body {
    set path $root/netlist/aps_column.spice
    list [dict get [pedestal::switch $path signal] instance] \
        [dict get [pedestal::switch $path reset] instance] \
        [dict get [pedestal::dummies $path reset] instances]
} -result {xss.xms xsr.xms xmd}

test pedestal-without-dummies {the copy loses the dummies and their continuation lines} -body {
    set folder [file join [temporaryDirectory] pedestal_copy]
    set copy [pedestal::without_dummies $cases/pedestal_flat/aps_column.spice $folder]
    set text [common::read_file $copy copy]
    list [regexp -all -line {^X(2|6) } $text] [regexp -all -line {^\+ w=0.42} $text] \
        [regexp -all -line {^X(7|13) } $text] [dict get [pedestal::dummies $copy signal] instances]
} -cleanup {
    file delete -force $folder
} -result {0 0 2 {}}

test pedestal-without-dummies-none {a column without dummies fails} -body {
    set folder [file join [temporaryDirectory] pedestal_copy]
    set copy [pedestal::without_dummies $cases/pedestal_flat/aps_column.spice $folder]
    pedestal::without_dummies $copy [file join [temporaryDirectory] pedestal_copy_again]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {pedestal: no dummy (gate on the inverse clock, both diffusions on the output) in either branch of *}

# ---- run output ------------------------------------------------------------

test pedestal-results-good {the run's figures are read} -body {
    format %.4e [dict get [pedestal::results $cases/pedestal_good] read_reset]
} -result -5.2790e-05

test pedestal-results-garbled {a garbled run output fails} -body {
    pedestal::results $cases/pedestal_garbled
} -returnCodes error -match glob -result {ngspice: *results.txt line 9 does not parse*}

test pedestal-results-short {a run output missing a figure fails} -body {
    pedestal::results $cases/pedestal_short
} -returnCodes error -match glob -result {ngspice: *results.txt has no value for later_signal}

test pedestal-results-missing {a missing run output fails} -body {
    pedestal::results $cases/pedestal_missing
} -returnCodes error -match glob -result {*pedestal_missing/results.txt*}

cleanupTests
