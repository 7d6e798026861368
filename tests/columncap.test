# ----------------------------------------------------------------------------
# columncap.test  added capacitance on OUTS, summed and by .ac
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise lag schemes settling columncap} {
    source $root/tool/$part.tcl
}
source $root/tests/tool.tcl
set cases $root/tests/cases

# Context of the .ac runs at tt
proc tt_context {} {
    return [dict create header [list [ngspice::kit_library tt] ".temp 27"] corner tt temp 27]
}

# ---- agreement -------------------------------------------------------------

test columncap-judge-inside {sums 1.99% above and below the .ac figure pass} -body {
    list [format %.2f [columncap::judge 101.99e-15 100e-15]] \
        [format %.2f [columncap::judge 98.01e-15 100e-15]]
} -result {1.99 1.99}

test columncap-judge-above {a sum 2.01% above the .ac figure fails} -body {
    columncap::judge 102.01e-15 100e-15
} -returnCodes error -result {columncap: the summed capacitors give 0.1020 pF and the .ac runs 0.1000 pF, 2.01% apart, more than 2%}

test columncap-judge-below {a sum 2.01% below the .ac figure fails} -body {
    columncap::judge 97.99e-15 100e-15
} -returnCodes error -result {columncap: the summed capacitors give 0.0980 pF and the .ac runs 0.1000 pF, 2.01% apart, more than 2%}

test columncap-judge-factor {a factor of 2 either way fails} -body {
    list [catch {columncap::judge 200e-15 100e-15}] [catch {columncap::judge 50e-15 100e-15}]
} -result {1 1}

test columncap-judge-negative {an .ac figure that is not positive fails} -body {
    columncap::judge 35e-15 -1e-15
} -returnCodes error -result {eq9: columncap: .ac added capacitance is not positive: -1e-15}

test columncap-judge-nan {a sum that is not finite fails} -body {
    columncap::judge NaN 100e-15
} -returnCodes error -result {eq9: value is not a finite number: NaN}

# ---- deck ------------------------------------------------------------------

test columncap-deck {every port on its level, the AC source on OUTS alone} -body {
    set text [columncap::deck [dict create header {{* kit}}] \
        $cases/settling_flat_good/aps_column.spice]
    list [regexp -all -line {^Xcolumn col vbn clp shs shsb shr shrb outs outr vss aps_column$} $text] \
        [regexp -all -line {^V\S+\s+\S+\s+0  dc [0-9.]+$} $text] \
        [regexp -all -line {^Vouts  outs  0  dc 1\.5 ac 1$} $text] \
        [regexp -all -line { ac 1$} $text] \
        [regexp -all -line {^Vshsb  shsb  0  dc 3\.3$} $text] \
        [regexp -all -line {^ac lin 1 1e\+06 1e\+06$} $text] \
        [regexp -all -line {^let c_port = -imag\(i\(vouts\)\) / \(2 \* pi \* f_point\)$} $text]
} -result {1 9 1 1 1 1 1}

test columncap-deck-port {a port without a level fails} -body {
    columncap::deck [dict create header {{* kit}}] $cases/columncap_port/aps_column.spice
} -returnCodes error -match glob -result {columncap: port VDD of aps_column in */columncap_port/aps_column.spice has no level}

test columncap-deck-missing {a missing column netlist fails} -body {
    columncap::deck [dict create header {{* kit}}] $cases/columncap_none/aps_column.spice
} -returnCodes error -match glob -result {columncap: column netlist */columncap_none/aps_column.spice is missing}

test columncap-deck-cell {a netlist without the column cell fails} -body {
    columncap::deck [dict create header {{* kit}}] $cases/settling_sample_four/aps_sample.spice
} -returnCodes error -match glob -result {devices: */settling_sample_four/aps_sample.spice has no subcircuit aps_column}

# ---- .ac runs --------------------------------------------------------------

# By hand: the flat test column adds 35 fF to OUTS (settling-wiring-good);
# its wire resistors of a few ohms shift the 1 MHz figure by far less
# than 0.1%
test columncap-compare-case {the .ac runs give the 35 fF of the flat test column} -body {
    set result [columncap::compare [tt_context] $cases/settling_flat_good/aps_column.spice \
        $cases/columncap_schematic/aps_column.spice]
    list [format %.4f [expr {[dict get $result ac] * 1e15}]] \
        [format %.3f [expr {[dict get $result summed] * 1e15}]] \
        [expr {[dict get $result error_pct] < 0.1}] \
        [expr {[dict get $result schematic] > 0.8e-12}]
} -result {35.0000 35.000 1 1}

test columncap-compare-garbled {a garbled capacitor of the extracted column fails before any run} -body {
    columncap::compare [tt_context] $cases/settling_flat_value/aps_column.spice \
        $cases/columncap_schematic/aps_column.spice
} -returnCodes error -match glob -result {settling: capacitor cw2 of aps_column in */settling_flat_value/aps_column.spice is not a number: '2e-1S5'}

test columncap-compare-schematic {a schematic column that is missing fails} -body {
    columncap::compare [tt_context] $cases/settling_flat_good/aps_column.spice \
        $cases/columncap_none/aps_column.spice
} -returnCodes error -match glob -result {columncap: column netlist */columncap_none/aps_column.spice is missing}

test columncap-command-project {the extracted column of the build against its schematic} -body {
    lassign [run_tool columncap] status output
    set figures [figures $output]
    list $status [expr {[lindex [dict get $figures c_added_error_pct] 0] <= 2.0}] \
        [expr {[lindex [dict get $figures c_added_outs_pf] 0] > 0.0}] \
        [lindex [dict get $figures c_allowance_pct] 0]
} -result {0 1 1 15}

test columncap-command-missing {the command on a missing extracted column fails} -body {
    lassign [run_tool columncap --extracted $cases/columncap_none/aps_column.spice] status output
    list $status [string match {aropixelsizer columncap: setup: netlist */columncap_none/aps_column.spice is missing} \
        [lindex [split $output \n] 0]]
} -result {1 1}

test columncap-option-unknown {an unknown option fails} -body {
    columncap::command --frequency 1e6
} -returnCodes error -result {unknown option --frequency; the options are --corner --extracted --schematic}

cleanupTests
