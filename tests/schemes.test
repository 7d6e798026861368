# ----------------------------------------------------------------------------
# schemes.test  reset schemes compared on noise, lag and swing
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise lag schemes settling} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases
source $root/tests/tool.tcl
set schematic $root/netlist/aps_pixel.spice

# ---- fixed point -----------------------------------------------------------

# A standard reset from a dark start: 0.6148 of kT/C made new, 0.25 of the
# earlier noise left; by hand 0.6148 / 0.75 = 0.81973
test schemes-fixed-point-hand {the frame-to-frame fixed point against a hand value} -body {
    format %.5f [eq9::fixed_point 0.6148 0.25]
} -result 0.81973

# ---- flash_change_pct ------------------------------------------------------

test schemes-change-flash-higher {the change is a magnitude with the flash ratio above} -body {
    format %.3f [schemes::change_pct 0.861 0.82]
} -result 5.000

test schemes-change-flash-lower {the change is a magnitude with the flash ratio below} -body {
    format %.3f [schemes::change_pct 0.779 0.82]
} -result 5.000

test schemes-change-reference {the change is in percent of the standard ratio} -body {
    list [format %.3f [schemes::change_pct 0.9 0.8]] [format %.3f [schemes::change_pct 0.8 0.9]]
} -result {12.500 11.111}

test schemes-change-no-standard {a standard ratio of zero fails} -body {
    schemes::change_pct 0.8 0.0
} -returnCodes error -match glob -result {*reference*}

# ---- follower floor --------------------------------------------------------

# Transfer of a follower of gain 0.8 above 1.0 V that falls to 0.4 below;
# the gain at the midpoints crosses 0.72 between the points 0.95 and 1.05
proc transfer {} {
    set pd {}
    set col {}
    for {set i 0} {$i <= 30} {incr i} {
        set v [expr {$i * 0.1}]
        lappend pd $v
        lappend col [expr {$v >= 1.0 ? 0.8 * ($v - 1.0) + 0.4 : 0.4 * $v}]
    }
    return [dict create pd $pd col $col]
}

test schemes-floor-synthetic {the floor lies where the gain falls below 90%} -body {
    lassign [schemes::floor [transfer] 2.4] floor gain
    list [format %.4f $floor] [format %.4f $gain]
} -result {1.0300 0.8000}

# Two dips below the reset level: the one nearer the reset level is the floor
test schemes-floor-nearest-dip {the floor is the highest dip under the reset level} -body {
    set table [transfer]
    set col [dict get $table col]
    lset col 20 [expr {[lindex $col 20] - 0.05}]
    dict set table col $col
    lassign [schemes::floor $table 2.6] floor
    format %.3f $floor
} -result 1.992

# The same follower with the gain of the step from 1.9 to 2.0 V set to GAIN
proc dipped {gain} {
    set pd {0.0}
    set col {0.0}
    for {set i 1} {$i <= 30} {incr i} {
        set slope [expr {$i == 20 ? $gain : ($i <= 10 ? 0.4 : 0.8)}]
        lappend pd [expr {$i * 0.1}]
        lappend col [expr {[lindex $col end] + $slope * 0.1}]
    }
    return [dict create pd $pd col $col]
}

# A dip to 90.01% of the gain of 0.8 at the reset level is no floor, so the
# floor stays at 1.03 V. One to 89.99% is: by hand 1.95 + (0.72 - 0.71992) /
# (0.8 - 0.71992) * 0.1 = 1.9501 V.
test schemes-floor-dip-inside {a dip just above 90% of the gain is not the floor} -body {
    format %.4f [lindex [schemes::floor [dipped 0.72008] 2.4] 0]
} -result 1.0300

test schemes-floor-dip-past {a dip just below 90% of the gain is the floor} -body {
    format %.4f [lindex [schemes::floor [dipped 0.71992] 2.4] 0]
} -result 1.9501

test schemes-floor-outside {a reset level outside the sweep fails} -body {
    schemes::floor [transfer] 3.5
} -returnCodes error -result {schemes: reset level 3.5 V lies outside the follower sweep}

test schemes-floor-never {a gain that never falls fails} -body {
    set pd {0.0 1.0 2.0 3.0}
    schemes::floor [dict create pd $pd col {0.0 0.8 1.6 2.4}] 2.0
} -returnCodes error -result {schemes: the follower gain stays above 0.720 down to the sweep's start}

test schemes-floor-sweep-falls {a sweep that does not rise fails} -body {
    schemes::floor [dict create pd {0.0 2.0 1.0 3.0} col {0.0 1.0 0.5 2.0}] 1.5
} -returnCodes error -result {schemes: the follower sweep does not rise at point 2}

# ---- variants --------------------------------------------------------------

test schemes-variant-missing {an unknown scheme stops with its name} -body {
    schemes::variant [dict create netlist $schematic] nosuch [makeDirectory variants]
} -returnCodes error -result {schemes: no variant of scheme 'nosuch'; the schemes are standard, overdriven, pmos, flash}

test schemes-variant-pmos {the pMOS variant has PD on the drain and its body on VDD} -body {
    lassign [schemes::variant [dict create netlist $schematic] pmos [makeDirectory variants]] \
        netlist device model
    list $model [dict get $device drain] [dict get $device source] [dict get $device bulk] \
        [dict get $device side]
} -result {sky130_fd_pr__pfet_g5v0d10v5 pd rstd vdd d}

test schemes-variant-nmos {the other schemes keep the pixel as it is} -body {
    lassign [schemes::variant [dict create netlist $schematic] standard [makeDirectory variants]] \
        netlist device model
    list [expr {$netlist eq $schematic}] $model [dict get $device instance]
} -result {1 sky130_fd_pr__nfet_g5v0d10v5 xm1}

# ---- failed run ------------------------------------------------------------

test schemes-run-fails {a run that fails stops the tool with the scheme named} -body {
    set context [setup::context schemes [dict create corner tt netlist $schematic]]
    set ngspice::root [makeDirectory schemes_runs]
    set saved $ngspice::binary
    set ngspice::binary false
    catch {schemes::analyse $context 3.3} message
    set ngspice::binary $saved
    string range $message 0 46
} -result {schemes: the standard scheme's run failed: ngsp}

# ---- against hand values, on the schematic at tt ---------------------------

# A reset that ends in the linear region leaves kT/C with the 4kT gds source,
# so eq. (9) must give 1; a standard reset after a dark frame goes on
# charging in subthreshold for a second 1 us, so its lag is near m Vt ln 2
test schemes-hand-values {hard resets give kT/C and the standard lag is near m Vt ln 2} -body {
    lassign [run_tool schemes --corner tt --netlist $schematic] status output
    set values [figures $output]
    set vt [expr {$eq9::k * [eq9::kelvin 27] / $eq9::q}]
    set hand [expr {[dict get $values m_standard] * $vt * log(2.0) * 1e6}]
    list $status \
        [expr {abs([dict get $values ratio_overdriven] - 1.0) < 1e-3}] \
        [expr {abs([dict get $values ratio_pmos] - 1.0) < 1e-3}] \
        [expr {abs([dict get $values lag_standard_uv] / $hand - 1.0) < 0.1}]
} -result {0 1 1 1}

cleanupTests
