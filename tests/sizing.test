# ----------------------------------------------------------------------------
# sizing.test  pick of the column bias current and storage capacitance
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise lag schemes pixel settling readout readout_find readout_deck readout_results readout_plot sizing} {
    source $root/tool/$part.tcl
}

# Noise table of five corners, the worst at ss_hot
proc corners {worst} {
    return [dict create tt 60e-6 ss_cold 50e-6 ss_hot $worst ff_cold 40e-6 ff_hot 55e-6]
}

# A candidate row from its current (uA), units and figures
proc row {current units noise settling lag swing} {
    set figures [dict create noise [corners $noise] settling $settling lag $lag swing $swing]
    set margins [sizing::margins $figures]
    return [dict create current [expr {$current * 1e-6}] units $units \
        capacitance [expr {$units * 0.5e-12}] \
        figures $figures margins $margins binding [sizing::binding $margins]]
}

# Current (uA) and units of the pick among ROWS, or none
proc picked {rows} {
    set pick [sizing::pick $rows]
    if {$pick eq ""} {
        return none
    }
    return [format "%.1f %d" [expr {[dict get $pick current] * 1e6}] [dict get $pick units]]
}

# Pick between a candidate of 3 units with FIGURES and a passing one of 4,
# and the condition that binds the first
proc limit_pick {noise settling lag swing} {
    set candidate [row 2.0 3 $noise $settling $lag $swing]
    set passing   [row 2.0 4 90e-6 10e-6 1e-6 1.09]
    return [list [picked [list $candidate $passing]] [lindex [dict get $candidate binding] 0]]
}

# ---- margins ---------------------------------------------------------------

test sizing-margins-hand {margins against the limits by hand} -body {
    set margins [sizing::margins [dict create noise [corners 76e-6] settling 25e-6 lag 5e-6 \
        swing 1.134]]
    lmap name {noise settling lag swing} {format %.3f [dict get $margins $name]}
} -result {0.200 0.500 0.900 0.050}

test sizing-margins-missing {a candidate without a lag figure fails} -body {
    sizing::margins [dict create noise [corners 76e-6] settling 25e-6 swing 1.134]
} -returnCodes error -result {sizing: the candidate has no lag figure}

test sizing-margins-nan {a figure that is not finite fails} -body {
    sizing::margins [dict create noise [corners 76e-6] settling NaN lag 5e-6 swing 1.134]
} -returnCodes error -result {eq9: sizing settling is not a finite number: NaN}

test sizing-margins-noise-nan {a noise corner that is not finite fails} -body {
    sizing::margins [dict create noise [dict replace [corners 76e-6] tt NaN] settling 25e-6 \
        lag 5e-6 swing 1.134]
} -returnCodes error -match glob -result {*sizing noise at tt*}

test sizing-margins-noise-none {a candidate with no noise corner fails} -body {
    sizing::margins [dict create noise {} settling 25e-6 lag 5e-6 swing 1.134]
} -returnCodes error -result {sizing: no noise corner to compare}

test sizing-worst-noise-order {the worst noise corner is found in either order} -body {
    list [sizing::worst_noise {tt 80e-6 ss_hot 90e-6}] [sizing::worst_noise {ss_hot 90e-6 tt 80e-6}]
} -result {{ss_hot 90e-6} {ss_hot 90e-6}}

test sizing-binding-order {the least margin binds, in either order} -body {
    list [sizing::binding {noise 0.2 settling 0.1}] [sizing::binding {settling 0.1 noise 0.2}] \
        [sizing::binding {noise 0.1 settling 0.2}] [sizing::binding {settling 0.2 noise 0.1}]
} -result {{settling 0.1} {settling 0.1} {noise 0.1} {noise 0.1}}

test sizing-binding-none {no condition to compare fails} -body {
    sizing::binding {}
} -returnCodes error -result {sizing: no condition to compare}

test sizing-binding-nan {a margin that is not finite fails rather than passing} -body {
    sizing::pick [list [dict create current 2e-6 capacitance 1e-12 margins {noise NaN settling 0.1}]]
} -returnCodes error -result {eq9: sizing margin of noise is not a finite number: NaN}

# ---- limits ----------------------------------------------------------------

test sizing-limit-noise {a worst noise of 95.01 uV is passed over, 94.99 uV is picked} -body {
    list [limit_pick 95.01e-6 10e-6 1e-6 1.09] [limit_pick 94.99e-6 10e-6 1e-6 1.09]
} -result {{{2.0 4} noise} {{2.0 3} noise}}

test sizing-limit-noise-corner {a noise past the limit at one corner other than the worst of the rest fails} -body {
    set figures [dict create noise [dict replace [corners 70e-6] ff_cold 95.01e-6] \
        settling 10e-6 lag 1e-6 swing 1.09]
    lindex [sizing::binding [sizing::margins $figures]] 0
} -result noise

test sizing-limit-settling {a settling of 50.01 uV is passed over, 49.99 uV is picked} -body {
    list [limit_pick 90e-6 50.01e-6 1e-6 1.09] [limit_pick 90e-6 49.99e-6 1e-6 1.09]
} -result {{{2.0 4} settling} {{2.0 3} settling}}

test sizing-limit-lag {a lag of 50.01 uV is passed over, 49.99 uV is picked} -body {
    list [limit_pick 90e-6 10e-6 50.01e-6 1.09] [limit_pick 90e-6 10e-6 49.99e-6 1.09]
} -result {{{2.0 4} lag} {{2.0 3} lag}}

test sizing-limit-swing {a swing of 1.0799 V is passed over, 1.0801 V is picked} -body {
    list [limit_pick 90e-6 10e-6 1e-6 1.0799] [limit_pick 90e-6 10e-6 1e-6 1.0801]
} -result {{{2.0 4} swing} {{2.0 3} swing}}

# ---- pick ------------------------------------------------------------------

test sizing-pick-smallest-capacitor {the smallest passing capacitor is picked, in either order} -body {
    set small [row 2.0 4 90e-6 10e-6 1e-6 1.09]
    set large [row 2.0 5 85e-6 10e-6 1e-6 1.09]
    list [picked [list $small $large]] [picked [list $large $small]]
} -result {{2.0 4} {2.0 4}}

test sizing-pick-lowest-current {at that capacitor the lowest passing current is picked, in either order} -body {
    set low  [row 2.0 4 90e-6 30e-6 1e-6 1.09]
    set high [row 2.2 4 91e-6 10e-6 1e-6 1.09]
    list [picked [list $low $high]] [picked [list $high $low]]
} -result {{2.0 4} {2.0 4}}

test sizing-pick-none {no passing candidate picks nothing} -body {
    picked [list [row 2.0 4 90e-6 60e-6 1e-6 1.09]]
} -result none

# ---- units -----------------------------------------------------------------

# 0.5 pF from 2 fF/um2 and 0.19 fF/um of a 9.5 um wide unit: by hand
# (0.5e-12 - 2 * 0.19e-15 * 9.5) / (2e-15 * 9.5 + 2 * 0.19e-15) = 25.61 um
test sizing-unit-hand {the length of a 0.5 pF unit by hand} -body {
    sizing::unit_length
} -result 25.61

test sizing-variant-units {a variant holds the given count of units} -body {
    set core [sizing::variant [makeDirectory sizing_variant] 3 20.0]
    set file [open [file join [file dirname $core] aps_sample.spice]]
    set text [read $file]
    close $file
    regexp -all -line {^XC[0-9]  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=20.0$} $text
} -result 3

cleanupTests
