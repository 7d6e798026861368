# ----------------------------------------------------------------------------
# lag.test  reset lag from the lag bench's reset levels
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup eq9 lag} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases
source $root/tests/tool.tcl

# Levels of the four frames: the same pattern and the opposite pattern
proc levels {same_dark same_bright opposite_dark opposite_bright} {
    return [dict create same_dark $same_dark same_bright $same_bright \
        opposite_dark $opposite_dark opposite_bright $opposite_bright]
}

# ---- magnitude -------------------------------------------------------------

test lag-magnitude-dark-higher {the lag is a magnitude with the dark level above} -body {
    format %.3f [lag::magnitude_uv 2.400012 2.400000]
} -result 12.000

test lag-magnitude-bright-higher {the lag is a magnitude with the bright level above} -body {
    format %.3f [lag::magnitude_uv 2.400000 2.400012]
} -result 12.000

# ---- resolution ------------------------------------------------------------

# Levels 50.01 uV apart at 2.4 V, the dark level above in the same pattern
# and the bright level above in the opposite one, keep their last 0.01 uV
test lag-figures-resolution {the lag of levels near 2.4 V keeps 0.01 uV, from either side} -body {
    set first  [lag::figures [levels 2.40005001 2.4 2.4 2.4]]
    set second [lag::figures [levels 2.4 2.4 2.4 2.40004999]]
    list [format "%.3f %.3f %.3f" [dict get $first same] [dict get $first opposite] \
            [dict get $first worse]] \
        [format "%.3f %.3f %.3f" [dict get $second same] [dict get $second opposite] \
            [dict get $second worse]]
} -result {{50.010 0.000 50.010} {0.000 49.990 49.990}}

# ---- worse pattern ---------------------------------------------------------

test lag-worse-same {the same pattern is picked when its lag is greater} -body {
    set result [lag::figures [levels 2.400030 2.400000 2.400000 2.400010]]
    format "%.3f %.3f %.3f" [dict get $result same] [dict get $result opposite] \
        [dict get $result worse]
} -result {30.000 10.000 30.000}

test lag-worse-opposite {the opposite pattern is picked when its lag is greater} -body {
    set result [lag::figures [levels 2.400000 2.400010 2.400030 2.400000]]
    format "%.3f %.3f %.3f" [dict get $result same] [dict get $result opposite] \
        [dict get $result worse]
} -result {10.000 30.000 30.000}

test lag-worse-order {the worse of two lags does not depend on their order} -body {
    list [lag::worse {same 3.0 opposite 7.0}] [lag::worse {opposite 7.0 same 3.0}] \
        [lag::worse {same 7.0 opposite 3.0}] [lag::worse {opposite 3.0 same 7.0}]
} -result {{opposite 7.0} {opposite 7.0} {same 7.0} {same 7.0}}

test lag-worse-none {no pattern to compare fails} -body {
    lag::worse {}
} -returnCodes error -result {lag: no pattern to compare}

# ---- bench log -------------------------------------------------------------

test lag-log-good {the figures of a bench log} -body {
    set result [lag::from_log $cases/lag_log_good.txt]
    format "%.3f %.3f %.3f" [dict get $result same] [dict get $result opposite] \
        [dict get $result worse]
} -result {0.296 0.216 0.296}

test lag-log-missing-level {a log without one level fails} -body {
    lag::from_log $cases/lag_log_missing.txt
} -returnCodes error -result {lag: the bench printed no value for opposite_dark}

test lag-log-garbled {a garbled level fails} -body {
    lag::from_log $cases/lag_log_garbled.txt
} -returnCodes error -match glob -result {lag: */lag_log_garbled.txt line 5: same_dark is not a number: 2.3713127.87e+00}

test lag-log-nan {a level that is not finite fails} -body {
    lag::from_log $cases/lag_log_nan.txt
} -returnCodes error -match glob -result {lag: */lag_log_nan.txt line 5: same_dark is not finite: nan}

test lag-log-empty {a level without a value fails} -body {
    lag::from_log $cases/lag_log_empty.txt
} -returnCodes error -match glob -result {lag: */lag_log_empty.txt line 5: same_dark is not a number: }

test lag-log-twice {a level printed twice fails} -body {
    lag::from_log $cases/lag_log_twice.txt
} -returnCodes error -result {lag: the bench printed same_bright twice}

test lag-log-no-file {a missing log fails} -body {
    lag::from_log $cases/lag_log_none.txt
} -returnCodes error -match glob -result {lag: bench log */lag_log_none.txt is missing}

# A line that names a level in another form stops the reader at that line,
# even where a clean line of the same level follows
test lag-log-unit {a level with a unit after its number fails, naming file and line} -body {
    lag::from_log $cases/lag_log_unit.txt
} -returnCodes error -match glob -result {lag: */lag_log_unit.txt line 5: same_dark is not a number: 2.371312787000e+00 V}

test lag-log-form {a level in another form fails, though a clean line of it follows} -body {
    lag::from_log $cases/lag_log_form.txt
} -returnCodes error -match glob -result {lag: */lag_log_form.txt line 5 names same_dark but does not parse: 'Same_Dark: 2.371312000000e+00'}

# ---- post step of the tool -------------------------------------------------

test lag-post-figures {the post step prints the three lag figures} -body {
    lassign [run_tool lag --log $cases/lag_log_good.txt] status output
    list $status [figures $output]
} -result {0 {lag_same_uv 0.296 lag_opposite_uv 0.216 lag_uv 0.296}}

test lag-post-missing {the post step exits non-zero on a log without a level} -body {
    lassign [run_tool lag --log $cases/lag_log_missing.txt] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer lag: lag: the bench printed no value for opposite_dark}}

test lag-post-garbled {the post step exits non-zero on a garbled level, naming the line} -body {
    lassign [run_tool lag --log $cases/lag_log_form.txt] status output
    list $status [string match {*lag_log_form.txt line 5 names same_dark*} $output]
} -result {1 1}

test lag-post-other-option {the post step takes no other option} -body {
    lassign [run_tool lag --log $cases/lag_log_good.txt --corner tt] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer lag: --log takes no other option}}

# ---- accuracy rerun --------------------------------------------------------

# The rerun agrees when the larger move of the two patterns is at most 5 uV.
# Both patterns move in each case, by unequal amounts, so that the pattern
# that decides is seen in either place.

# Agreement of a rerun that moves SAME and OPPOSITE from lags of 10 and
# 2 uV: the difference in uV and the verdict
proc moved {same opposite} {
    lassign [lag::agreement {same 10.0 opposite 2.0} \
        [list same [expr {10.0 + $same}] opposite [expr {2.0 + $opposite}]]] difference agrees
    return [list [format %.2f [expr {$difference * 1e6}]] $agrees]
}

test lag-accuracy-past-same {a rerun whose same pattern moves 5.01 uV and the other 3 uV disagrees} -body {
    moved 5.01 3.0
} -result {5.01 0}

test lag-accuracy-past-opposite {a rerun whose opposite pattern moves 5.01 uV and the other 3 uV disagrees} -body {
    moved 3.0 5.01
} -result {5.01 0}

test lag-accuracy-inside-same {a rerun whose same pattern moves 4.99 uV and the other 3 uV agrees} -body {
    moved 4.99 3.0
} -result {4.99 1}

test lag-accuracy-inside-opposite {a rerun whose opposite pattern moves 4.99 uV and the other 3 uV agrees} -body {
    moved 3.0 4.99
} -result {4.99 1}

# 3 and 4 uV would sum past the limit
test lag-accuracy-larger-decides {two moves each inside the limit agree, the larger printed} -body {
    list [moved 3.0 4.0] [moved 4.0 3.0]
} -result {{4.00 1} {4.00 1}}

test lag-accuracy-sense {moves below the bench count as their magnitude} -body {
    list [moved -5.01 -3.0] [moved 3.0 -4.99]
} -result {{5.01 0} {4.99 1}}

test lag-accuracy-missing {a rerun without a pattern fails, naming it} -body {
    lag::agreement {same 10.0 opposite 2.0} {same 10.0}
} -returnCodes error -result {lag: the rerun gives no lag for the pattern opposite}

test lag-accuracy-garbled {a rerun lag that is not a number fails} -body {
    lag::agreement {same 10.0 opposite 2.0} {same 10.0 opposite 2.0x}
} -returnCodes error -match glob -result {*lag of the rerun, pattern opposite*2.0x}

test lag-accuracy-infinite {an infinite bench lag fails instead of disagreeing} -body {
    lag::agreement {same Inf opposite 2.0} {same 10.0 opposite 2.0}
} -returnCodes error -match glob -result {*lag of the bench, pattern same*}

# ---- deck by hand ----------------------------------------------------------

test lag-deck-settings {the tight deck changes the options and every transient} -body {
    set context [dict create header {{* kit}} vdd 3.3 netlist $lag::core]
    set text [lag::deck $context {reltol 1e-7 step 2.5e-9 bitline 1e-13 clamp 0}]
    list [regexp -all -line {^\.options reltol=1e-7 vntol=1e-9 method=gear gmin=1e-12$} $text] \
        [regexp -all -line {^tran 5e-09 7e-06 0 2\.5e-09$} $text] \
        [regexp -all -line {^tran \$&t_step} $text] \
        [regexp -all -line {^Cbitline[0-3] xcore\.col[0-3] 0 1e-13$} $text] \
        [regexp -all -line {^Vclp   clp   0  0$} $text] \
        [regexp -all -line {^\+} $text]
} -result {1 4 0 4 1 0}

# ---- flat netlist ----------------------------------------------------------

test lag-flat-schematic {the schematic of the core is not flat} -body {
    lag::flat $lag::core
} -result 0

test lag-flat-extracted {a core without the array instance is flat} -body {
    lag::flat $cases/core_flat.spice
} -result 1

test lag-flat-missing {a netlist without the core fails} -body {
    lag::flat $cases/core_none.spice
} -returnCodes error -match glob -result {lag: */core_none.spice has no subcircuit aps_core4}

test lag-flat-names {array nets are renamed, other nets are kept} -body {
    lag::flat_names {
        {Spre01 xcore.xarr.xp01.pd start1 pre 0 precharge}
        {let level = v(xcore.xarr.xp33.pd)[length(time) - 1]}
        {Cbitline1 xcore.col1 0 1e-13}
    }
} -result {{Spre01 xcore.xarr_xp01_pd start1 pre 0 precharge} {let level = v(xcore.xarr_xp33_pd)[length(time) - 1]} {Cbitline1 xcore.col1 0 1e-13}}

test lag-flat-deck {the bench by hand on a flat netlist probes the flat names} -body {
    set context [dict create header {{* kit}} vdd 3.3 netlist $cases/core_flat.spice]
    set text [lag::deck $context {}]
    list [regexp -all {xcore\.xarr\.} $text] [regexp -all -line {^Spre[0-9]+ xcore\.xarr_xp[0-9]+_pd } $text] \
        [regexp -all {v\(xcore\.xarr_xp01_pd\)} $text]
} -result {0 16 4}

test lag-deck-line-missing {a bench without the options line fails} -body {
    lag::replace_line {{tran 5n 7u 0 5n}} $lag::options_line {.options reltol=1e-7}
} -returnCodes error -result {lag: the bench does not hold exactly one line '.options reltol=1e-6 vntol=1e-9 method=gear gmin=1e-12'}

test lag-deck-line-twice {a bench with the options line twice fails} -body {
    lag::replace_line [list $lag::options_line $lag::options_line] $lag::options_line {.options reltol=1e-7}
} -returnCodes error -result {lag: the bench does not hold exactly one line '.options reltol=1e-6 vntol=1e-9 method=gear gmin=1e-12'}

cleanupTests
