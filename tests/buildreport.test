# ----------------------------------------------------------------------------
# buildreport.test  the build report refuses missing and garbled inputs
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

proc report {build cells} {
    global root
    set status [catch {
        exec env APS_BUILD=$build tclsh $root/tool/buildreport.tcl {*}$cells 2>@1
    } output]
    return [list $status [lsearch -inline -glob [split $output \n] buildreport:*]]
}

test buildreport-garbled-bbox {a bounding box that is not four numbers fails} -body {
    report $cases/buildreport_garbled aps_pixel
} -match glob -result {1 {buildreport: */aps_pixel.bbox does not hold four numbers}}

test buildreport-missing-netlist {a missing layout netlist fails} -body {
    report $cases/buildreport_missing aps_pixel
} -match glob -result {1 {buildreport: */aps_pixel.spice is missing}}

test buildreport-no-cell {a report of no cell fails} -body {
    report $cases/buildreport_missing {}
} -result {1 {buildreport: no cell named; usage: tclsh tool/buildreport.tcl CELL ...}}

test buildreport-no-subcircuit {a netlist without the cell's subcircuit fails} -body {
    report $cases/buildreport_garbled_subckt aps_pixel
} -match glob -result {1 {buildreport: *has no subcircuit aps_pixel}}

cleanupTests
