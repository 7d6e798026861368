# ----------------------------------------------------------------------------
# frames.test  photocurrent, levels and lag of the two-frame runs
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise plot lag frames settling} {
    source $root/tool/$part.tcl
}

# Second reset levels of both schemes: the dark-first and bright-first
# levels for each second-frame condition
proc second_levels {dark bright {bright_second_dark ""} {bright_second_bright ""}} {
    set levels [dict create]
    foreach scheme {standard flash} {
        dict set levels r2_${scheme}_dark_dark     $dark
        dict set levels r2_${scheme}_dark_bright   [expr {$bright_second_dark eq "" ? $dark : $bright_second_dark}]
        dict set levels r2_${scheme}_bright_dark   $bright
        dict set levels r2_${scheme}_bright_bright [expr {$bright_second_bright eq "" ? $bright : $bright_second_bright}]
    }
    return $levels
}

# ---- photocurrent ----------------------------------------------------------

# 29 fF * 1.9 V / 20 us = 2.755 nA
test frames-photocurrent-hand {the bright photocurrent is C (Vreset - Vbright) / Tint} -body {
    format %.4e [frames::photocurrent 29e-15 2.4 0.5 20e-6]
} -result 2.7550e-09

test frames-photocurrent-tool {the tool's own values give 2.755 nA} -body {
    format %.4f [expr {[frames::photocurrent $frames::capacitance $frames::reset_level \
        $frames::bright_level [dict get $frames::timing integration]] * 1e9}]
} -result 2.7550

test frames-photocurrent-swing {a bright level above the reset level fails} -body {
    frames::photocurrent 29e-15 0.5 2.4 20e-6
} -returnCodes error -result {frames: swing -1.9 is not positive}

# ---- lag -------------------------------------------------------------------

test frames-lag-dark-higher {the lag is a magnitude with the dark-first level above} -body {
    set lags [frames::lags [second_levels 2.421671 2.393778]]
    format "%.3f %.3f" [dict get $lags standard] [dict get $lags flash]
} -result {27893.000 27893.000}

test frames-lag-bright-higher {the lag is a magnitude with the bright-first level above} -body {
    set lags [frames::lags [second_levels 2.393778 2.421671]]
    format "%.3f %.3f" [dict get $lags standard] [dict get $lags flash]
} -result {27893.000 27893.000}

test frames-lag-worse {the lag is the greater over the second-frame conditions, in either} -body {
    set bright_second [frames::lags [second_levels 2.400000 2.400010 2.400000 2.400030]]
    set dark_second   [frames::lags [second_levels 2.400000 2.400030 2.400000 2.400010]]
    list [format %.3f [dict get $bright_second standard]] [format %.3f [dict get $dark_second flash]]
} -result {30.000 30.000}

test frames-lag-missing {a missing second reset level fails} -body {
    frames::lags [dict remove [second_levels 2.4 2.4] r2_flash_bright_dark]
} -returnCodes error -match glob -result {*r2_flash_bright_dark*}

# ---- timing and drive ------------------------------------------------------

test frames-reset-times {the second reset ends one reset and one integration after the first} -body {
    list [format %.4g [frames::reset_end 0]] [format %.4g [frames::reset_end 1]] \
        [format %.4g [frames::reset_start 2]]
} -result {1.1e-06 2.21e-05 4.21e-05}

test frames-light-bright-dark {a bright first frame lights the first integration only} -body {
    set points [frames::light bright_dark 1e-9]
    lmap {t value} $points {format "%.0fns:%.3g" [expr {$t * 1e9}] $value}
} -result {0ns:0 1101ns:0 1102ns:1e-09 21099ns:1e-09 21100ns:0 22101ns:0 22102ns:0 42099ns:0 42100ns:0}

test frames-light-garbled {a condition that is not two of dark and bright fails} -body {
    frames::light dark_grey 1e-9
} -returnCodes error -result {frames: condition dark_grey is not two of dark and bright}

test frames-deck-copies {a scheme's deck holds four pixels, each lit, and the flash drive} -body {
    set context [dict create header {{* kit}} vdd 3.3 netlist $root/netlist/aps_pixel.spice]
    set flash [frames::circuit $context flash 1e-9]
    set standard [frames::circuit $context standard 1e-9]
    list [regexp -all -line {^Xflash_(dark|bright)_(dark|bright)  vdd vss rst rstd sel col_flash_\w+  aps_pixel$} $flash] \
        [regexp -all -line {^Iph_flash_\w+  xflash_\w+\.pd  vss  dc 0 pwl\(} $flash] \
        [regexp -all -line {^Spre_flash_\w+  xflash_\w+\.pd  pre  ctl  0  precharge$} $flash] \
        [regexp -all -line {^Vrstd  rstd  0  dc 3\.3 pwl\(} $flash] \
        [regexp -all -line {^Vrstd  rstd  0  3\.3$} $standard]
} -result {4 4 4 1 1}

# ---- traces and levels -----------------------------------------------------

test frames-levels-ramp {the levels of a ramp fall at the reset ends} -body {
    set levels [frames::levels {time {0.0 50e-6} flash_dark_dark {0.0 50.0}}]
    format "%.4f %.4f %.4f" [dict get $levels r1_flash_dark_dark] \
        [dict get $levels r2_flash_dark_dark] [dict get $levels end_flash_dark_dark]
} -result {1.1000 22.1000 21.1000}

test frames-trace-missing {a missing trace file fails, naming the cases} -body {
    frames::traces [file join [temporaryDirectory] frames_no_such.txt] {flash_dark_dark flash_dark_bright}
} -returnCodes error -match glob \
    -result {frames: cases flash_dark_dark, flash_dark_bright have no trace, */frames_no_such.txt is missing}

test frames-trace-column {a table without a case's column fails, naming the case} -setup {
    set table [makeFile " time flash_dark_dark\n 0.0 0.5\n 1e-9 0.6\n" frames_column.txt]
} -body {
    frames::traces $table {flash_dark_dark flash_dark_bright}
} -cleanup {
    removeFile frames_column.txt
} -returnCodes error -match glob -result {frames: case flash_dark_bright has no trace in */frames_column.txt}

test frames-trace-good {a clean table gives its columns} -setup {
    set table [makeFile " time flash_dark_dark flash_dark_bright\n 0.0 0.5 0.5\n 1e-9 0.6 0.7\n" frames_good.txt]
} -body {
    frames::traces $table {flash_dark_dark flash_dark_bright}
} -cleanup {
    removeFile frames_good.txt
} -result {time {0.0 1e-9} flash_dark_dark {0.5 0.6} flash_dark_bright {0.5 0.7}}

cleanupTests
