# ----------------------------------------------------------------------------
# common.test  helpers shared by the tool's modules
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common eq9 ngspice} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases

# ---- files -----------------------------------------------------------------

test common-read-missing {a missing file fails, named by what it is} -body {
    common::read_file $cases/no_such_file.txt "lag: bench log"
} -returnCodes error -match glob -result {lag: bench log */no_such_file.txt is missing}

test common-relative-inside {a path inside the project is given from its folder} -body {
    common::relative $root/netlist/aps_pixel.spice
} -result netlist/aps_pixel.spice

test common-relative-outside {a path outside the project is kept} -body {
    common::relative /tmp/aps_pixel.spice
} -result /tmp/aps_pixel.spice

# ---- numbers ---------------------------------------------------------------

test common-error-reference {the error is in percent of the reference, the second value} -body {
    list [format %.3f [common::error_pct 1.05 1.0]] [format %.3f [common::error_pct 1.0 1.05]]
} -result {5.000 4.762}

test common-error-magnitude {a value below the reference gives a positive error} -body {
    format %.3f [common::error_pct 0.95 1.0]
} -result 5.000

test common-error-whole-numbers {whole-number values are divided as reals} -body {
    common::error_pct 105 100
} -result 5.0

test common-error-zero-reference {a reference of zero fails} -body {
    common::error_pct 1.0 0.0
} -returnCodes error -result {eq9: reference is not positive: 0.0}

test common-error-nan {a value that is not finite fails} -body {
    common::error_pct nan 1.0
} -returnCodes error -result {eq9: value is not a finite number: nan}

test common-si-suffixes {scale suffixes, meg before m} -body {
    lmap text {10n 2.99u 1meg 3m 4k 5 2f 1e-6} {format %.6g [common::si t $text]}
} -result {1e-08 2.99e-06 1e+06 0.003 4000 5 2e-15 1e-06}

test common-si-garbled {a number with a stray character fails} -body {
    common::si "row timing: t_shr_fall" 6,99u
} -returnCodes error -result {row timing: t_shr_fall is not a number: '6,99u'}

# ---- waveforms -------------------------------------------------------------

test common-pwl {PWL text keeps nine digits} -body {
    common::pwl {0 0 3.01e-6 3.3 1.0000000001e-6 1}
} -result {pwl(0 0 3.01e-06 3.3 1e-06 1)}

test common-step {a step holds its start until AT and reaches its end one edge later} -body {
    lmap value [common::step 3.3 0 10e-9 10e-9] {format %g $value}
} -result {0 3.3 1e-08 3.3 2e-08 0}

test common-pulse {a pulse rises at RISE and falls back at FALL, each over one edge} -body {
    lmap value [common::pulse 0 3.3 3e-6 4e-6 1e-8] {format %g $value}
} -result {0 0 3e-06 0 3.01e-06 3.3 4e-06 3.3 4.01e-06 0}

test common-value-between {a level between two points is interpolated} -body {
    format %.6f [common::value_at {0.0 1e-6 2e-6} {2.0 2.4 2.2} 1.5e-6 frames]
} -result 2.300000

test common-value-on-point {a level on a point is that point} -body {
    format %.6f [common::value_at {0.0 1e-6 2e-6} {2.0 2.4 2.2} 1e-6 frames]
} -result 2.400000

test common-value-end {the last time, within rounding, gives the last value} -body {
    format %.6f [common::value_at {0.0 1e-6 2e-6} {2.0 2.4 2.2} [expr {2e-6 * (1 + 1e-13)}] frames]
} -result 2.200000

test common-value-after {a time past the trace fails} -body {
    common::value_at {0.0 1e-6 2e-6} {2.0 2.4 2.2} 3e-6 frames
} -returnCodes error -result {frames: time 3e-06 s lies outside the trace, 0 to 2e-06 s}

test common-value-before {a time before the trace fails} -body {
    common::value_at {1e-6 2e-6} {2.4 2.2} 0.5e-6 settling
} -returnCodes error -result {settling: time 5e-07 s lies outside the trace, 1e-06 to 2e-06 s}

test common-value-unequal {unequal lists fail} -body {
    common::value_at {0.0 1e-6} {2.0} 0.5e-6 frames
} -returnCodes error -result {frames: a trace needs equal lists of times and values}

# ---- row timing ------------------------------------------------------------

test common-timing-good {every time of a good file, in seconds} -body {
    set timing [common::row_timing $cases/row_timing_good.sp]
    lmap name {t_release t_shs_fall t_flash_end t_stop t_step t_max} {
        format %.4g [dict get $timing $name]
    }
} -result {1e-08 2.99e-06 3.1e-06 7e-06 5e-09 2e-08}

test common-timing-project {the project's file gives the operation table's windows} -body {
    set timing [common::row_timing]
    dict with timing {}
    format "%.3g %.3g %.3g %.3g %.3g" [expr {$t_shs_fall + $t_edge - $t_shs}] \
        [expr {$t_flash_end - $t_flash}] [expr {$t_rst_fall - $t_flash}] \
        [expr {$t_shr - $t_rst_fall}] [expr {$t_stop - $t_shr}]
} -result {2.98e-06 1e-07 1e-06 2e-06 1e-06}

test common-timing-track {the signal sample closes 20 ns after the select} -body {
    format %.3g [dict get [common::row_timing] t_shs]
} -result {2e-08}

test common-timing-missing-file {a missing file fails} -body {
    common::row_timing $cases/row_timing_none.sp
} -returnCodes error -match glob -result {row timing */row_timing_none.sp is missing}

test common-timing-missing-name {a file without one name fails, naming it} -body {
    common::row_timing $cases/row_timing_short.sp
} -returnCodes error -match glob -result {row timing: */row_timing_short.sp has no t_step}

test common-timing-twice {a name given twice fails} -body {
    common::row_timing $cases/row_timing_twice.sp
} -returnCodes error -match glob -result {row timing: */row_timing_twice.sp gives t_stop twice}

test common-timing-garbled {a garbled number fails, naming the time} -body {
    common::row_timing $cases/row_timing_garbled.sp
} -returnCodes error -result {row timing: t_shr_fall is not a number: '6,99u'}

test common-timing-expression {an expression fails, because the tool reads numbers only} -body {
    common::row_timing $cases/row_timing_expression.sp
} -returnCodes error -match glob -result {row timing: */row_timing_expression.sp line 6 does not parse: '.param t_flash = {t_shs + 1u}'}

# ---- bias ------------------------------------------------------------------

test common-bias-project {the project's bias current into IBN} -body {
    format %.3g [common::ibn]
} -result {2e-05}

test common-bias-good {a good file gives its current in A} -body {
    format %.3g [common::ibn $cases/bias_good.sp]
} -result {1.8e-05}

test common-bias-missing-file {a missing file fails} -body {
    common::ibn $cases/bias_none.sp
} -returnCodes error -match glob -result {bias */bias_none.sp is missing}

test common-bias-missing-name {a file without the current fails} -body {
    common::ibn $cases/bias_other.sp
} -returnCodes error -match glob -result {bias: */bias_other.sp has no i_ibn}

test common-bias-garbled {a garbled current fails} -body {
    common::ibn $cases/bias_garbled.sp
} -returnCodes error -result {bias: i_ibn is not a number: '20uA'}

test common-bias-negative {a current that is not positive fails} -body {
    common::ibn $cases/bias_negative.sp
} -returnCodes error -match glob -result {*bias current into IBN*}

cleanupTests
