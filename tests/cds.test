# ----------------------------------------------------------------------------
# cds.test  CDS offset of the cds bench over mismatch seeds
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup eq9 cds} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases
source $root/tests/tool.tcl

# Offset of a case log
proc case_offset {name} {
    global cases
    set path $cases/$name
    return [cds::offset [common::read_file $path "case log"] $path]
}

# ---- run log ---------------------------------------------------------------

test cds-log-good {the offset of a run log} -body {
    format %.9f [case_offset cds_log_good.txt]
} -result 0.086747407

test cds-log-missing {a log without the offset fails} -body {
    case_offset cds_log_missing.txt
} -returnCodes error -match glob -result {cds: */cds_log_missing.txt gives no value for offset_mv}

test cds-log-garbled {a garbled offset fails} -body {
    case_offset cds_log_garbled.txt
} -returnCodes error -match glob -result {cds: */cds_log_garbled.txt line 3: offset_mv is not a number: 8.6747.40703496e-02}

test cds-log-nan {an offset that is not finite fails} -body {
    case_offset cds_log_nan.txt
} -returnCodes error -match glob -result {cds: */cds_log_nan.txt line 3: offset_mv is not finite: nan}

test cds-log-twice {an offset printed twice fails} -body {
    case_offset cds_log_twice.txt
} -returnCodes error -match glob -result {cds: */cds_log_twice.txt gives offset_mv 2 times}

test cds-log-form {an offset in another form fails} -body {
    case_offset cds_log_form.txt
} -returnCodes error -match glob -result {cds: */cds_log_form.txt line 3 names offset_mv but does not parse: *}

# ---- statistics ------------------------------------------------------------

# The sigma divides by the count less one: 1, 2, 3, 4 give sqrt(5/3)
test cds-statistics-known {mean and sigma of known offsets} -body {
    lassign [cds::statistics {1.0 2.0 3.0 4.0}] mean sigma
    format "%.6f %.6f" $mean $sigma
} -result {2.500000 1.290994}

test cds-statistics-order {mean and sigma do not depend on the order} -body {
    lmap values {{0.080 0.090 0.095} {0.095 0.090 0.080}} {
        format "%.9f %.9f" {*}[cds::statistics $values]
    }
} -result {{0.088333333 0.007637626} {0.088333333 0.007637626}}

test cds-statistics-negative {negative offsets keep their sign in the mean} -body {
    format "%.6f %.6f" {*}[cds::statistics {-0.010 -0.030}]
} -result {-0.020000 0.014142}

test cds-statistics-one {one offset gives no sigma} -body {
    cds::statistics {0.08}
} -returnCodes error -result {cds: a sigma needs at least two offsets, not 1}

test cds-statistics-none {no offset gives no sigma} -body {
    cds::statistics {}
} -returnCodes error -result {cds: a sigma needs at least two offsets, not 0}

test cds-statistics-garbled {an offset that is not a number fails} -body {
    cds::statistics {0.08 0.0.9}
} -returnCodes error -result {eq9: cds: offset is not a finite number: 0.0.9}

# ---- deck by hand ----------------------------------------------------------

set context [setup::context cds_test [dict create corner tt netlist $root/netlist/aps_column.spice]]

test cds-deck-mismatch {the deck by hand turns mismatch on and sets the seed} -body {
    set lines [split [cds::deck $context 7] \n]
    list [llength [lsearch -all -exact $lines {.param MC_MM_SWITCH=1}]] \
        [llength [lsearch -all -exact $lines {.param MC_MM_SWITCH=0}]] \
        [llength [lsearch -all -exact $lines {.option seed=7}]] \
        [llength [lsearch -all -exact $lines ".include $root/bench/row_timing.sp"]] \
        [string match {cds bench:*} [lindex $lines 0]]
} -result {1 0 1 1 1}

test cds-deck-seed-zero {seed 0 fails} -body {
    cds::deck $context 0
} -returnCodes error -result {cds: seed 0 is not a whole number from 1}

test cds-deck-seed-garbled {a seed that is not a whole number fails} -body {
    cds::deck $context 1.5
} -returnCodes error -result {cds: seed 1.5 is not a whole number from 1}

test cds-deck-no-switch {a kit section without the mismatch switch fails} -body {
    cds::deck [dict replace $context header {{* kit}}] 1
} -returnCodes error -result {cds: the kit's section does not set MC_MM_SWITCH=0 exactly once}

test cds-deck-signoff {the bench by hand refuses a run under signoff} -body {
    cds::deck [dict replace $context signoff 1] 1
} -returnCodes error -result {cds: the bench by hand runs outside signoff only}

# ---- command ---------------------------------------------------------------

test cds-command-no-seed {the command without --seed fails} -body {
    run_tool cds
} -match glob -result {1 {aropixelsizer cds: --seed is required*}}

test cds-command-bad-seed {the command with seed 0 fails} -body {
    run_tool cds --seed 0
} -match glob -result {1 {aropixelsizer cds: --seed 0 is not a whole number from 1*}}

cleanupTests
