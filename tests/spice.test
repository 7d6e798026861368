# ----------------------------------------------------------------------------
# spice.test  netlist reading and device counts
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/common.tcl
source $root/tool/spice.tcl
set cases $root/tests/cases

# ---- device counts ---------------------------------------------------------

test spice-counts-flat {devices of one subcircuit, with a continuation line} -body {
    spice::device_counts $cases/spice_counts.spice leaf
} -result {sky130_fd_pr__diode_pw2nd_05v5 1 sky130_fd_pr__nfet_g5v0d10v5 2}

test spice-counts-nested {devices under two levels of instances are multiplied} -body {
    spice::device_counts $cases/spice_counts.spice top
} -result {sky130_fd_pr__diode_pw2nd_05v5 3 sky130_fd_pr__nfet_g5v0d10v5 6}

# ---- bad inputs ------------------------------------------------------------

test spice-missing-file {a missing netlist fails} -body {
    spice::device_counts $cases/no_such_netlist.spice top
} -returnCodes error -match glob -result {netlist */no_such_netlist.spice is missing}

test spice-missing-subcircuit {a subcircuit that is not there fails} -body {
    spice::device_counts $cases/spice_counts.spice nocell
} -returnCodes error -match glob -result {*has no subcircuit nocell}

test spice-garbled {a continuation before any statement fails} -body {
    spice::device_counts $cases/spice_garbled.spice top
} -returnCodes error -match glob -result {*continuation line before any statement}

cleanupTests
