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

# The traces hold a follower of gain 0.8 above PD = 1.0 V and 0.4 below,
# and a reset level of 2.4 V at the stop time: by hand the gain is 0.8, the
# 90% point lies at 1.03 V between the sweep's midpoints 0.95 and 1.05 V,
# and the swing 1.37 V.

proc follower {pd} {
    expr {$pd <= 1.0 ? 0.4 * $pd : 0.4 + 0.8 * ($pd - 1.0)}
}

# Trace of the bench in the project's window, written to a file: the reset
# part, the rising ramp 0 to 3 V and the falling ramp in 0.1 V steps.
# SETTINGS may hold up and down (offsets added to the column on each ramp,
# V), error (PD minus its source at 1.2 V on the rising ramp, V), stop
# (times of the reset part, s), flat (the falling ramp holds PD at 1 V)
# and short (the falling ramp ends at 2.5 V).
proc trace_file {name {settings {}}} {
    set window [pixel::window]
    dict with window {}
    set settings [dict merge {up 0.0 down 0.0 error 0.0 flat 0 short 0} $settings]
    if {![dict exists $settings stop]} {
        dict set settings stop [list [expr {$stop / 2.0}] $stop [expr {($stop + $start) / 2.0}]]
    }
    set rows {}
    foreach time [dict get $settings stop] {
        set pd [expr {abs($time - $stop) < 1e-12 ? 2.4 : 0.5}]
        lappend rows [list $time 1.0 $pd $pd]
    }
    lappend rows [list $start 0.0 0.0 0.0]
    for {set k 1} {$k <= 30} {incr k} {
        set pd [expr {$k / 10.0}]
        set time [expr {$start + ($turn - $start) * $k / 30.0}]
        set forced $pd
        if {abs($pd - 1.2) < 1e-9} {
            set pd [expr {$pd + [dict get $settings error]}]
        }
        lappend rows [list $time [expr {[follower $pd] + [dict get $settings up]}] $pd $forced]
    }
    set last [expr {[dict get $settings short] ? 5 : 30}]
    for {set k 1} {$k <= $last} {incr k} {
        set pd [expr {[dict get $settings flat] ? 1.0 : 3.0 - $k / 10.0}]
        set time [expr {$turn + ($end - $turn) * $k / 30.0}]
        lappend rows [list $time [expr {[follower $pd] + [dict get $settings down]}] $pd $pd]
    }
    set lines [list "time col pd force"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.15e $value}] " "]
    }
    return [makeFile [join $lines \n] $name]
}

# ---- figures ---------------------------------------------------------------

test pixel-figures-hand {gain, floor and swing of the synthetic follower} -body {
    set result [pixel::from_table [trace_file good.txt]]
    lmap name {reset_level gain floor swing} {format %.4f [dict get $result $name]}
} -result {2.4000 0.8000 1.0300 1.3700}

# Opposite offsets of the two ramps stand for the column's lag
test pixel-figures-lag {the mean of the two ramps cancels opposite offsets} -body {
    set result [pixel::from_table [trace_file lag.txt {up -0.004 down 0.004}]]
    lmap name {reset_level gain floor swing} {format %.4f [dict get $result $name]}
} -result {2.4000 0.8000 1.0300 1.3700}

test pixel-figures-lag-order {the offsets the other way round give the same} -body {
    set result [pixel::from_table [trace_file lag.txt {up 0.004 down -0.004}]]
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
    set pd  [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30} {
        expr {$k / 10.0}
    }]
    set col [lmap value $pd {follower $value}]
    set result [pixel::figures 2.0299 [dict create pd $pd col $col]]
    list [format %.5f [dict get $result floor]] [format %.5f [dict get $result swing]]
} -result {1.03000 0.99990}

# ---- bench output ----------------------------------------------------------

test pixel-window {the window of the project's bench} -body {
    set window [pixel::window]
    lmap name {stop start turn end} {format %.4g [dict get $window $name]}
} -result {7e-06 7.51e-06 1.451e-05 2.151e-05}

test pixel-window-short {a sweep file without one name fails, naming it} -body {
    pixel::window "" $cases/pixel_sweep_short.sp
} -returnCodes error -match glob -result {pixel sweep: */pixel_sweep_short.sp has no sweep_time}

test pixel-level-missing {a trace without a point at the stop time fails} -body {
    pixel::from_table [trace_file none.txt {stop {1e-6 6.9e-6}}]
} -returnCodes error -result {pixel: the trace holds no point within 1 ps of the stop time 7e-06 s}

test pixel-level-outside {a point 1.001 ps from the stop time is not taken} -body {
    pixel::level [dict create time {1e-6 7.000001001e-6} pd {0.5 2.4}] 7e-6
} -returnCodes error -result {pixel: the trace holds no point within 1 ps of the stop time 7e-06 s}

test pixel-level-inside {a point 0.999 ps from the stop time is taken} -body {
    pixel::level [dict create time {1e-6 7.000000999e-6} pd {0.5 2.4}] 7e-6
} -result 2.4

test pixel-level-nearest {of two close points the nearer is taken, in either order} -body {
    list [pixel::level [dict create time {7e-6 7.0000007e-6} pd {2.4 2.5}] 7e-6] \
        [pixel::level [dict create time {6.9999993e-6 7.0000000000001e-6} pd {2.5 2.4}] 7e-6]
} -result {2.4 2.4}

# The sweep takes PD up to 1 mV from its forcing source
test pixel-ramp-inside {PD 0.999 mV above and below its source passes} -body {
    list [format %.4f [dict get [pixel::from_table [trace_file in.txt {error 0.000999}]] gain]] \
        [format %.4f [dict get [pixel::from_table [trace_file in.txt {error -0.000999}]] gain]]
} -result {0.8000 0.8000}

test pixel-ramp-above {PD 1.001 mV above its source fails} -body {
    pixel::from_table [trace_file above.txt {error 0.001001}]
} -returnCodes error -match glob -result {pixel: PD is 1.201001* V with 1.2* V forced;*}

test pixel-ramp-below {PD 1.001 mV below its source fails} -body {
    pixel::from_table [trace_file below.txt {error -0.001001}]
} -returnCodes error -match glob -result {pixel: PD is 1.198999* V with 1.2* V forced;*}

test pixel-ramp-flat {a falling ramp that does not fall fails} -body {
    pixel::from_table [trace_file flat.txt {flat 1}]
} -returnCodes error -result {pixel: PD does not fall at point 1 of the falling ramp}

# The falling ramp ends at 2.5 V, below the rising ramp's points near the
# reset level but above the floor
test pixel-ramp-short {ramps that share too little of PD fail on the floor} -body {
    pixel::from_table [trace_file short.txt {short 1}]
} -returnCodes error -match glob -result {schemes: * lies outside the follower sweep}

test pixel-trace-garbled {a trace row with a value missing fails} -body {
    set path [makeFile "time col pd force\n0 1 2 3\n1e-6 1 2" garbled.txt]
    pixel::from_table $path
} -returnCodes error -match glob -result {ngspice: table */garbled.txt line 3 has 3 values, not 4}

test pixel-trace-columns {a trace of other columns fails} -body {
    set path [makeFile "v-sweep col pd\n0 1 2" columns.txt]
    pixel::from_table $path
} -returnCodes error -match glob -result {ngspice: table */columns.txt has columns 'v-sweep col pd', not 'time col pd force'}

test pixel-trace-no-file {a missing trace fails} -body {
    pixel::from_table $cases/pixel_trace_none.txt
} -returnCodes error -match glob -result {ngspice: table */pixel_trace_none.txt is missing}

test pixel-gain-outside {a gain point outside the sweep fails} -body {
    pixel::gain_at [dict create pd {0.0 1.0 2.0} col {0.0 0.5 1.0}] 1.9
} -returnCodes error -result {pixel: 1.9 V lies outside the follower sweep}

# ---- post step of the tool -------------------------------------------------

test pixel-post-figures {the post step prints the four figures} -body {
    lassign [run_tool pixel --table [trace_file post.txt]] status output
    list $status [dict keys [figures $output]]
} -result {0 {reset_level gain floor swing}}

test pixel-post-garbled {the post step exits non-zero on a trace without the stop time} -body {
    lassign [run_tool pixel --table [trace_file post_none.txt {stop {1e-6}}]] status output
    list $status [string match {*holds no point within 1 ps of the stop time*} $output]
} -result {1 1}

test pixel-post-alone {the post step takes no other option} -body {
    lassign [run_tool pixel --table [trace_file post.txt] --corner tt] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer pixel: --table takes no other option}}

cleanupTests
