# ----------------------------------------------------------------------------
# pixel.test  gain, floor and swing from the pixel bench
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise lag schemes pixel} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases
source $root/tests/tool.tcl

# The cases hold a follower of gain 0.8 above PD = 1.0 V and 0.4 below, and
# a reset level of 2.4 V: by hand the gain is 0.8, the 90% point lies at
# 1.03 V between the sweep's midpoints 0.95 and 1.05 V, and the swing 1.37 V.

# ---- figures ---------------------------------------------------------------

test pixel-figures-hand {gain, floor and swing of the synthetic follower} -body {
    set result [pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_good.txt]
    lmap name {reset_level gain floor swing} {format %.4f [dict get $result $name]}
} -result {2.4000 0.8000 1.0300 1.3700}

# Gain 1.0 between 2.0 and 2.2 V and 0.5 above: 100 mV below a level of
# 2.2 V lies in the first, 100 mV below 2.4 V in the second
test pixel-gain-point {the gain is taken 100 mV below the reset level} -body {
    set transfer [dict create pd {0.0 1.0 2.0 2.2 2.4 2.6} col {0.0 0.4 1.2 1.4 1.5 1.6}]
    list [format %.4f [dict get [pixel::figures 2.2 $transfer] gain]] \
        [format %.4f [dict get [pixel::figures 2.4 $transfer] gain]]
} -result {1.0000 0.5000}

# The floor of the synthetic follower stays at 1.03 V, so a reset level of
# 2.0299 V leaves 0.9999 V of swing
test pixel-swing-level {the swing is the reset level less the floor} -body {
    set transfer [ngspice::read_table $cases/pixel_transfer_good.txt v-sweep {col pd}]
    set result [pixel::figures 2.0299 [dict create pd [dict get $transfer pd] \
        col [dict get $transfer col]]]
    list [format %.5f [dict get $result floor]] [format %.5f [dict get $result swing]]
} -result {1.03000 0.99990}

# ---- bench output ----------------------------------------------------------

test pixel-log-missing {a log without the reset level fails} -body {
    pixel::from_files $cases/pixel_log_missing.txt $cases/pixel_transfer_good.txt
} -returnCodes error -result {pixel: the bench printed level_at_shr 0 times, not once}

test pixel-log-twice {a reset level printed twice fails} -body {
    pixel::from_files $cases/pixel_log_twice.txt $cases/pixel_transfer_good.txt
} -returnCodes error -result {pixel: the bench printed level_at_shr 2 times, not once}

test pixel-log-garbled {a garbled reset level fails} -body {
    pixel::from_files $cases/pixel_log_garbled.txt $cases/pixel_transfer_good.txt
} -returnCodes error -match glob -result {pixel: */pixel_log_garbled.txt line 3: level_at_shr is not a number: 2.4.0e+00}

test pixel-log-unit {a reset level with a unit after its number fails, naming file and line} -body {
    pixel::from_files $cases/pixel_log_unit.txt $cases/pixel_transfer_good.txt
} -returnCodes error -match glob -result {pixel: */pixel_log_unit.txt line 3: level_at_shr is not a number: 2.400000000000e+00 V}

test pixel-log-form {a reset level in another form fails, though a clean line of it follows} -body {
    pixel::from_files $cases/pixel_log_form.txt $cases/pixel_transfer_good.txt
} -returnCodes error -match glob -result {pixel: */pixel_log_form.txt line 3 names level_at_shr but does not parse: 'LEVEL_AT_SHR 2.300000000000e+00'}

test pixel-log-no-file {a missing log fails} -body {
    pixel::from_files $cases/pixel_log_none.txt $cases/pixel_transfer_good.txt
} -returnCodes error -match glob -result {pixel: bench log */pixel_log_none.txt is missing}

test pixel-transfer-open {a sweep where PD does not follow its source fails} -body {
    pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_open.txt
} -returnCodes error -match glob -result {pixel: PD is 1.21* V with 1.2* V forced; the precharge switch is not closed}

# The sweep takes PD up to 1 mV from its forcing source
test pixel-transfer-inside {PD 0.999 mV above and below its source passes} -body {
    set result [pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_inside.txt]
    lmap name {reset_level gain floor swing} {format %.4f [dict get $result $name]}
} -result {2.4000 0.8000 1.0300 1.3700}

test pixel-transfer-above {PD 1.001 mV above its source fails} -body {
    pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_above.txt
} -returnCodes error -match glob -result {pixel: PD is 1.201001* V with 1.2* V forced;*}

test pixel-transfer-below {PD 1.001 mV below its source fails} -body {
    pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_below.txt
} -returnCodes error -match glob -result {pixel: PD is 1.198999* V with 1.2* V forced;*}

test pixel-transfer-short {a sweep row with a value missing fails} -body {
    pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_short.txt
} -returnCodes error -match glob -result {ngspice: table */pixel_transfer_short.txt line 11 has 2 values, not 3}

test pixel-transfer-no-file {a missing sweep fails} -body {
    pixel::from_files $cases/pixel_log_good.txt $cases/pixel_transfer_none.txt
} -returnCodes error -match glob -result {ngspice: table */pixel_transfer_none.txt is missing}

test pixel-gain-outside {a gain point outside the sweep fails} -body {
    pixel::gain_at [dict create pd {0.0 1.0 2.0} col {0.0 0.5 1.0}] 1.9
} -returnCodes error -result {pixel: 1.9 V lies outside the follower sweep}

# ---- post step of the tool -------------------------------------------------

test pixel-post-figures {the post step prints the four figures} -body {
    lassign [run_tool pixel --log $cases/pixel_log_good.txt --table $cases/pixel_transfer_good.txt] \
        status output
    list $status [dict keys [figures $output]]
} -result {0 {reset_level gain floor swing}}

test pixel-post-garbled {the post step exits non-zero on a garbled reset level, naming the line} -body {
    lassign [run_tool pixel --log $cases/pixel_log_form.txt --table $cases/pixel_transfer_good.txt] \
        status output
    list $status [string match {*pixel_log_form.txt line 3 names level_at_shr*} $output]
} -result {1 1}

test pixel-post-alone {the post step needs both files} -body {
    lassign [run_tool pixel --log $cases/pixel_log_good.txt] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer pixel: --log and --table go together and take no other option}}

cleanupTests
