# ----------------------------------------------------------------------------
# settling.test  sample settling of OUTS and OUTR after row steps
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise lag schemes settling} {
    source $root/tool/$part.tcl
}
source $root/tests/tool.tcl
set cases $root/tests/cases

# Synthetic dark-to-floor trace: a slew at RATE (V/s) from START, then an
# exponential of TAU into FINAL from 40 mV above it. Row 0's sample starts
# at 3.03 us (row 1 sampled from 20 ns, deselected from 3.00 to 3.01 us,
# row 0 selected there and sampled 20 ns later); a point every nanosecond
# for 3 us, and the final level at the 29.8 us reading, 32.82 us.
proc synthetic {start final rate tau} {
    set knee [expr {$final + 0.04}]
    set from 3.03e-6
    set slew_end [expr {$from + ($start - $knee) / $rate}]
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$from + $i * 1e-9}]
        if {$t < $slew_end} {
            set v [expr {$start - $rate * ($t - $from)}]
        } else {
            set v [expr {$final + 0.04 * exp(-($t - $slew_end) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    lappend times 32.82e-6
    lappend values $final
    return [dict create time $times outs $values]
}

# Context of a deck on the core netlist at PATH
proc deck_context {path} {
    return [dict create header {{* kit}} vdd 3.3 netlist $path corner tt temp 27]
}

# Settings of load line NAME with drain DRAIN in a follower deck, as words
proc load_settings {deck name drain} {
    if {![regexp -line "^$name $drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 (.*)\$" $deck -> words]} {
        error "the follower deck has no $name line"
    }
    return $words
}

# Settings of instance NAME as written in a netlist, in lower case
proc written_settings {path name} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [string tolower [lrange $line 6 end]]
        }
    }
    error "$path has no $name"
}

# Corners of source NAME's PWL in DECK, continuation lines joined, as a
# flat list of time and value
proc pwl_points {deck name} {
    regsub -all {\n\+} $deck { } text
    if {![regexp -line "^$name\\s+\\S+\\s+0\\s+pwl\\((\[^)\]*)\\)" $text -> points]} {
        error "the deck has no PWL source $name"
    }
    return [regexp -all -inline {\S+} $points]
}

# Level of PWL POINTS at time T, held after the last corner
proc pwl_level {points t} {
    set times  [lmap {time value} $points {set time}]
    set values [lmap {time value} $points {set value}]
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    return [eq9::interpolate $times $values $t]
}

# Results of one steps run for the verdict: residuals and slew ratio
proc run_result {residuals ratio} {
    return [dict create residuals $residuals slew [dict create ratio $ratio]]
}

# Four residuals inside the limit
set inside {dark_to_floor 1.0 floor_to_dark 2.0 reset_fall 3.0 reset_rise 4.0}

# ---- worse step ------------------------------------------------------------

test settling-worse-reverse {the floor-to-dark step is picked when its residual is larger} -body {
    settling::worse {dark_to_floor 12.5 floor_to_dark 31.0}
} -result {floor_to_dark 31.0}

test settling-worse-forward {the dark-to-floor step is picked when its residual is larger} -body {
    settling::worse {dark_to_floor 31.0 floor_to_dark 12.5}
} -result {dark_to_floor 31.0}

test settling-worse-order {the worse step does not depend on the order of the steps} -body {
    list [settling::worse {floor_to_dark 31.0 dark_to_floor 12.5}] \
        [settling::worse {floor_to_dark 12.5 dark_to_floor 31.0}]
} -result {{floor_to_dark 31.0} {dark_to_floor 31.0}}

test settling-worse-reset {the reset steps are compared in both orders} -body {
    list [settling::worse {reset_fall 7.5 reset_rise 7.25}] \
        [settling::worse {reset_fall 7.25 reset_rise 7.5}] \
        [settling::worse {reset_rise 7.25 reset_fall 7.5}] \
        [settling::worse {reset_rise 7.5 reset_fall 7.25}]
} -result {{reset_fall 7.5} {reset_rise 7.5} {reset_fall 7.5} {reset_rise 7.5}}

test settling-worse-four {each of the four steps is picked when it is the largest} -body {
    set steps {dark_to_floor floor_to_dark reset_fall reset_rise}
    lmap largest $steps {
        set residuals [dict create]
        foreach step $steps value {4.0 3.0 2.0 1.0} {
            dict set residuals $step [expr {$step eq $largest ? 40.0 : $value}]
        }
        lindex [settling::worse $residuals] 0
    }
} -result {dark_to_floor floor_to_dark reset_fall reset_rise}

test settling-worse-none {no step to compare fails} -body {
    settling::worse {}
} -returnCodes error -result {settling: no step to compare}

test settling-worse-nan {a residual that is not finite fails} -body {
    settling::worse {dark_to_floor NaN floor_to_dark 12.5}
} -returnCodes error -result {eq9: settling residual of dark_to_floor is not a finite number: NaN}

# ---- limit -----------------------------------------------------------------

test settling-past-limit {levels 50.01 uV apart fail, naming the step and the corner} -body {
    set table [dict create time {3.03e-6 6e-6 32.82e-6} outs {1.19 0.18005001 0.18}]
    set residual [dict get [settling::step_levels $table dark_to_floor] difference_uv]
    settling::judge [dict replace $inside dark_to_floor $residual] ff_hot
} -returnCodes error -result {settling: at corner ff_hot the dark-to-floor step leaves 50.010 uV between the 2.98 us and the 29.8 us sample, more than 50 uV}

test settling-inside-limit {levels 49.99 uV apart pass the judge and list no failure} -body {
    set table [dict create time {32.86e-6 35.83e-6 62.65e-6} outs {0.18 1.18995001 1.19}]
    set residual [dict get [settling::step_levels $table floor_to_dark] difference_uv]
    set residuals [dict replace $inside floor_to_dark $residual]
    list [settling::failures $residuals] [settling::judge $residuals tt]
} -result {{} {}}

test settling-reset-past {OUTR levels 50.01 uV apart fail with the reset windows} -body {
    set table [dict create time {67.68e-6 68.67e-6 77.67e-6} outr {1.19 1.03005001 1.03}]
    set residual [dict get [settling::step_levels $table reset_fall] difference_uv]
    settling::judge [dict replace $inside reset_fall $residual] ss_hot
} -returnCodes error -result {settling: at corner ss_hot the reset-fall step leaves 50.010 uV between the 1 us and the 10 us sample, more than 50 uV}

test settling-reset-inside {OUTR levels 49.99 uV apart pass} -body {
    set table [dict create time {79.69e-6 80.68e-6 89.68e-6} outr {1.03 1.18995001 1.19}]
    set residual [dict get [settling::step_levels $table reset_rise] difference_uv]
    settling::failures [dict replace $inside reset_rise $residual]
} -result {}

test settling-past-failures {only the step past the limit is listed, in either order} -body {
    list [lmap item [settling::failures {dark_to_floor 50.01 floor_to_dark 49.99}] {lindex $item 0}] \
        [lmap item [settling::failures {floor_to_dark 50.01 dark_to_floor 49.99}] {lindex $item 0}] \
        [lmap item [settling::failures {reset_rise 50.01 reset_fall 49.99}] {lindex $item 0}] \
        [lmap item [settling::failures {reset_fall 50.01 reset_rise 49.99}] {lindex $item 0}]
} -result {dark_to_floor floor_to_dark reset_rise reset_fall}

test settling-both-past {a signal and a reset step past the limit are both named} -body {
    settling::judge {dark_to_floor 61.0 floor_to_dark 2.0 reset_fall 3.0 reset_rise 52.5} ss_cold
} -returnCodes error -result {settling: at corner ss_cold the dark-to-floor step leaves 61.000 uV between the 2.98 us and the 29.8 us sample and the reset-rise step leaves 52.500 uV between the 1 us and the 10 us sample, more than 50 uV}

test settling-judge-nan {a residual that is not finite fails the judge} -body {
    settling::judge {dark_to_floor 2.0 floor_to_dark NaN} tt
} -returnCodes error -result {eq9: settling residual of floor_to_dark is not a finite number: NaN}

test settling-judge-allowance {the allowance run's residual past the limit names the allowance} -body {
    settling::judge [dict replace $inside reset_fall 50.01] ff_hot 0.15
} -returnCodes error -result {settling: at corner ff_hot with the storage capacitance raised by 15% the reset-fall step leaves 50.010 uV between the 1 us and the 10 us sample, more than 50 uV}

# ---- verdict of both runs --------------------------------------------------

test settling-verdict-pass {both runs inside every limit pass} -body {
    settling::verdict tt [list [list [run_result $inside 1.1] 0] [list [run_result $inside 1.2] 0.15]]
} -result {}

test settling-verdict-allowance {the allowance run alone past the limit fails} -body {
    settling::verdict ff_hot [list [list [run_result $inside 1.1] 0] \
        [list [run_result [dict replace $inside reset_rise 50.01] 1.1] 0.15]]
} -returnCodes error -result {settling: at corner ff_hot with the storage capacitance raised by 15% the reset-rise step leaves 50.010 uV between the 1 us and the 10 us sample, more than 50 uV}

test settling-verdict-nominal {the nominal run alone past the limit fails} -body {
    settling::verdict ff_hot [list [list [run_result [dict replace $inside dark_to_floor 50.01] 1.1] 0] \
        [list [run_result $inside 1.1] 0.15]]
} -returnCodes error -result {settling: at corner ff_hot the dark-to-floor step leaves 50.010 uV between the 2.98 us and the 29.8 us sample, more than 50 uV}

test settling-verdict-slew {a slew ratio outside its bounds in either run fails, naming the run} -body {
    list [catch {settling::verdict tt [list [list [run_result $inside 1.3301] 0] \
            [list [run_result $inside 1.1] 0.15]]} first] $first \
        [catch {settling::verdict tt [list [list [run_result $inside 1.1] 0] \
            [list [run_result $inside 0.7499] 0.15]]} second] $second
} -result {1 {settling: at corner tt the dark-to-floor slew takes 1.3301 times C dV / I, outside 0.75 to 1.33} 1 {settling: at corner tt with the storage capacitance raised by 15% the dark-to-floor slew takes 0.7499 times C dV / I, outside 0.75 to 1.33}}

test settling-verdict-all {every complaint of both runs is named} -body {
    settling::verdict tt [list [list [run_result [dict replace $inside reset_fall 60.0] 1.1] 0] \
        [list [run_result $inside 2.0] 0.15]]
} -returnCodes error -result {settling: at corner tt the reset-fall step leaves 60.000 uV between the 1 us and the 10 us sample, more than 50 uV; settling: at corner tt with the storage capacitance raised by 15% the dark-to-floor slew takes 2.0000 times C dV / I, outside 0.75 to 1.33}

# ---- slew hand check -------------------------------------------------------

test settling-slew-bounds {ratios just inside both bounds pass} -body {
    list [settling::judge_slew 0.7501 "at corner tt"] [settling::judge_slew 1.3299 "at corner tt"]
} -result {{} {}}

test settling-slew-low {a ratio just below 0.75 fails} -body {
    settling::judge_slew 0.7499 "at corner ss_hot"
} -returnCodes error -result {settling: at corner ss_hot the dark-to-floor slew takes 0.7499 times C dV / I, outside 0.75 to 1.33}

test settling-slew-high {a ratio just above 1.33 fails} -body {
    settling::judge_slew 1.3301 "at corner ff_hot"
} -returnCodes error -result {settling: at corner ff_hot the dark-to-floor slew takes 1.3301 times C dV / I, outside 0.75 to 1.33}

test settling-slew-factor {the slew hand check catches a factor of 2 either way} -body {
    list [catch {settling::judge_slew 2.0 "at corner tt"}] [catch {settling::judge_slew 0.5 "at corner tt"}]
} -result {1 1}

test settling-slew-nan {a slew ratio that is not finite fails} -body {
    settling::judge_slew NaN "at corner tt"
} -returnCodes error -result {eq9: settling slew ratio is not a finite number: NaN}

# By hand: 1.01 V at 2 uA on 1 pF is 505 ns; the trace slews 970 mV in
# 485 ns and comes within 10 mV after 23 ns x ln 4 = 31.885 ns of its tail
test settling-slew-synthetic {hand and simulated slew of a synthetic step} -body {
    set slew [settling::slew [synthetic 1.19 0.18 2e6 23e-9] 1e-12 2e-6]
    format "%.4f %.4f %.4f %.4f" [dict get $slew step] [expr {[dict get $slew hand] * 1e6}] \
        [expr {[dict get $slew sim] * 1e6}] [dict get $slew ratio]
} -result {1.0100 0.5050 0.5169 1.0235}

test settling-slew-never {a trace that never comes within 10 mV of its final level fails} -body {
    settling::arrival {0 1e-9 2e-9} {1.19 1.1 1.0} 0.18 0.01 0.0
} -returnCodes error -result {settling: the trace never comes within 10 mV of 0.180000 V after 0 s}

test settling-slew-interpolated {the arrival is interpolated between the points either side} -body {
    format %.4g [settling::arrival {0 1e-9 2e-9} {0.21 0.2 0.18} 0.18 0.01 0.0]
} -result 1.5e-09

test settling-slew-rising {a dark-to-floor trace that rises fails} -body {
    settling::slew [dict create time {3.03e-6 6e-6 32.82e-6} outs {0.18 1.19 1.19}] 1e-12 2e-6
} -returnCodes error -result {eq9: the dark-to-floor step at OUTS is not positive: -1.01}

test settling-slew-capacitance {a storage capacitance that is not positive fails} -body {
    settling::slew [synthetic 1.19 0.18 2e6 23e-9] 0 2e-6
} -returnCodes error -result {eq9: storage capacitance is not positive: 0}

# ---- timing ----------------------------------------------------------------

# By hand from the row timing: row 1's sample ends at 3.00 us, row 0 is
# selected from 3.01 us and sampled 20 ns later, read at 6.00 us and 10 ns
# before a 29.8 us window ends; row 1 follows in the same way. Row 3 is
# selected two edges after SHS opens and sampled 2 us later for 1 us; rows
# 2 and 3 follow, each sampled 2 us after its select and read at the end of
# a 1 us and of a 10 us window.
test settling-timing {the steps' instants from the row timing} -body {
    set timing [settling::timing]
    set result {}
    foreach step {dark_to_floor floor_to_dark reset_fall reset_rise} {
        lappend result [lmap value [dict values [settling::instants $step]] {
            format %.6g [expr {$value * 1e6}]
        }]
    }
    lappend result [lmap name {t_previous t_previous_sample t_settle t_end} {
        format %.6g [expr {[dict get $timing $name] * 1e6}]
    }]
} -result {{3.01 3.03 6 32.82} {32.84 32.86 35.83 62.65} {65.68 67.68 68.67 77.67} {77.69 79.69 80.68 89.68} {62.67 64.67 2 89.68}}

# With the signal sample 2 us after the select, the window is 1 us
test settling-timing-other {the instants follow another row timing} -setup {
    set saved $common::row_timing_file
    set common::row_timing_file $cases/row_timing_good.sp
} -body {
    list [lmap value [dict values [settling::instants dark_to_floor]] {
        format %.6g [expr {$value * 1e6}]
    }] [settling::windows_us signal]
} -cleanup {
    set common::row_timing_file $saved
} -result {{3.01 5.01 6 15} {1 10}}

test settling-windows {the signal and reset windows in us} -body {
    list [settling::windows_us] [settling::windows_us signal] [settling::windows_us reset]
} -result {{2.98 29.8} {2.98 29.8} {1 10}}

test settling-windows-branch {an unknown branch fails} -body {
    settling::windows_us bright
} -returnCodes error -result {settling: no branch 'bright'; the branches are signal and reset}

test settling-instants-step {an unknown step fails} -body {
    settling::instants dark_to_bright
} -returnCodes error -result {settling: no step 'dark_to_bright'; the steps are dark_to_floor, floor_to_dark, reset_fall, reset_rise}

test settling-rows {each row holds the level of its steps} -body {
    settling::row_levels {dark 2.37 floor 1.07 lower 2.17}
} -result {1 2.37 0 1.07 3 2.37 2 2.17}

test settling-select-windows {each row's select windows from the timing} -body {
    dict map {row windows} [settling::select_windows [settling::timing]] {
        lmap window $windows {lmap value $window {
            expr {$value eq "" ? "end" : [format %.6g [expr {$value * 1e6}]]}
        }}
    }
} -result {1 {{0 3} {32.84 62.66}} 3 {{62.67 65.67} {77.69 end}} 0 {{3.01 32.83}} 2 {{65.68 77.68}}}

# ---- sample clock ----------------------------------------------------------

test settling-clock-marks {a mark takes the level of its time, after a closed pulse too} -body {
    settling::sample_clock shs {{1e-6 2e-6} {3e-6 4e-6}} 6e-6 3.3 1e-8 {2.5e-6 3.5e-6}
} -result {{Vshs  shs  0  pwl(0 0 1e-06 0 1.01e-06 3.3 2e-06 3.3 2.01e-06 0 2.5e-06 0 3e-06 0 3.01e-06 3.3 3.5e-06 3.3 4e-06 3.3 4.01e-06 0 6e-06 0)} {Vshsb  shsb  0  pwl(0 3.3 1e-06 3.3 1.01e-06 0 2e-06 0 2.01e-06 3.3 2.5e-06 3.3 3e-06 3.3 3.01e-06 0 3.5e-06 0 4e-06 0 4.01e-06 3.3 6e-06 3.3)}}

test settling-clock-open {a pulse without a fall stays high to the stop, written once} -body {
    lindex [settling::sample_clock shr {{1e-6 ""}} 2e-6 3.3 1e-8 {2e-6}] 0
} -result {Vshr  shr  0  pwl(0 0 1e-06 0 1.01e-06 3.3 2e-06 3.3)}

# ---- traces ----------------------------------------------------------------

test settling-trace-good {the levels of each step in a trace} -body {
    set table [settling::trace $cases/settling_trace_good.txt]
    lmap step {dark_to_floor floor_to_dark reset_fall reset_rise} {
        format "%.3f %.3f" [dict get [settling::step_levels $table $step] difference_uv] \
            [dict get [settling::step_levels $table $step floating] difference_uv]
    }
} -result {{12.000 600.000} {10.000 3000.000} {30.000 1000.000} {20.000 2000.000}}

test settling-trace-garbled {a garbled level fails} -body {
    settling::trace $cases/settling_trace_garbled.txt
} -returnCodes error -match glob -result {settling: the steps run has no usable trace: ngspice: table */settling_trace_garbled.txt line 9: outr is not a number: 1.03003.0000e+00}

test settling-trace-missing {a missing trace fails} -body {
    settling::trace $cases/settling_trace_none.txt
} -returnCodes error -match glob -result {settling: the steps run has no usable trace: ngspice: table */settling_trace_none.txt is missing}

test settling-trace-columns {a trace without the floating OUTR column fails} -body {
    settling::trace $cases/settling_trace_columns.txt
} -returnCodes error -match glob -result {settling: the steps run has no usable trace: ngspice: table */settling_trace_columns.txt has columns 'time outs outs_floating outr', not 'time outs outs_floating outr outr_floating'}

test settling-trace-short {a trace that ends before the last reading fails} -body {
    settling::step_levels [settling::trace $cases/settling_trace_short.txt] reset_rise
} -returnCodes error -result {settling: time 8.068e-05 s lies outside the trace, 0 to 8e-05 s}

# ---- time constant ---------------------------------------------------------

test settling-fit-exponential {the tail fit returns the tau of a synthetic exponential} -body {
    set table [synthetic 1.19 0.18 2e6 23e-9]
    lassign [settling::fit_tau [dict get $table time] [dict get $table outs] 0.18 3.03e-6] tau points
    list [format %.3f [expr {$tau * 1e9}]] [expr {$points >= 60}]
} -result {23.000 1}

test settling-fit-rising {the fit takes a rising tail as well} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {1.19 - 0.01 * exp(-$i * 1e-9 / 40e-9)}]
    }
    format %.3f [expr {[lindex [settling::fit_tau $times $values 1.19 0.0] 0] * 1e9}]
} -result 40.000

test settling-fit-few {a tail of three points in the fit window fails} -body {
    settling::fit_tau {0 1e-9 2e-9 3e-9} {0.181 0.1805 0.1802 0.18} 0.18 0.0
} -returnCodes error -result {settling: the tail holds 3 points between 2 mV and 0.1 mV, fewer than 4}

# Residuals 1, 0.5, 0.25 and 0.125 mV: tau = 1 ns / ln 2 = 1.443 ns
test settling-fit-four {a tail of four points in the fit window is fitted} -body {
    lassign [settling::fit_tau {0 1e-9 2e-9 3e-9 4e-9} {0.181 0.1805 0.18025 0.180125 0.18} \
        0.18 0.0] tau points
    list [format %.3f [expr {$tau * 1e9}]] $points
} -result {1.443 4}

test settling-fit-growing {a tail that moves away from its final level fails} -body {
    settling::fit_tau {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.1802 0.1804 0.1808 0.1812 0.1816 0.18} 0.18 0.0
} -returnCodes error -match glob -result {settling: the tail does not decay (slope * per s)}

test settling-hand {the hand value C m Vt / I for 1.1 pF and 2 uA at 27 C} -body {
    format %.3f [expr {[settling::tau_hand 1.1e-12 1.64 27 2e-6] * 1e9}]
} -result 23.330

test settling-time-constant {slew, capacitance and both taus of a synthetic step} -body {
    set result [settling::time_constant [synthetic 1.19 0.18 2e6 23e-9] 2e-6 27]
    format "%.4f %.3f %.3f %.4f" [expr {[dict get $result capacitance] * 1e12}] \
        [expr {[dict get $result tau_fit] * 1e9}] [expr {[dict get $result tau_hand] * 1e9}] \
        [dict get $result ratio]
} -result {1.0000 23.000 21.209 1.0844}

# ---- column bias -----------------------------------------------------------

test settling-load-case {a core whose column has the first 16/4 device loads the follower with it} -body {
    set deck [settling::follower_deck [deck_context $cases/settling_column_small/aps_core4.spice] 20e-6]
    list [load_settings $deck XM4F colf] [load_settings $deck XMBF vbn]
} -result {{w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58} {w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58}}

test settling-load-project {the project's follower deck loads the follower with the column's own M4} -body {
    set deck [settling::follower_deck [deck_context $root/netlist/aps_core4.spice] 20e-6]
    set load [load_settings $deck XM4F colf]
    list [expr {$load eq [written_settings $root/netlist/aps_column.spice XM4]}] [lrange $load 0 1] \
        [regexp -all -line {^Ibias vdd  vbn  2e-06$} $deck] \
        [regexp -all -line {^dc vforce 0 3\.3 0\.005$} $deck]
} -result {1 {w=48 l=2} 1 1}

test settling-load-none {a column without a device from COL to VSS on VBN fails} -body {
    settling::follower_deck [deck_context $cases/settling_column_none/aps_core4.spice] 20e-6
} -returnCodes error -match glob -result {devices: no column bias (gate on VBN, drain on COL, source on VSS) in aps_column of */settling_column_none/aps_column.spice}

test settling-load-two {a column with two bias devices fails, naming both} -body {
    settling::follower_deck [deck_context $cases/settling_column_two/aps_core4.spice] 20e-6
} -returnCodes error -match glob -result {devices: more than one column bias in aps_column of */settling_column_two/aps_column.spice: xm4a, xm4b}

test settling-load-missing {a core without a column netlist beside it fails} -body {
    settling::follower_deck [deck_context $cases/settling_column_absent/aps_core4.spice] 20e-6
} -returnCodes error -match glob -result {devices: column netlist */settling_column_absent/aps_column.spice is missing}

# ---- testbench -------------------------------------------------------------

# The lag bench's clocks as literal times
test settling-deck-levels {the levels deck runs the lag bench's row clocks to 7 us} -body {
    set text [settling::levels_deck [deck_context $root/netlist/aps_core4.spice] 20e-6]
    list [regexp -all -line {^Vrst0  rst0  0  pwl\(0 0 3e-06 0 3\.01e-06 3\.3 4e-06 3\.3 4\.01e-06 0\)$} $text] \
        [regexp -all -line {^Vrstd0 rstd0 0  pwl\(0 3\.3 3e-06 3\.3 3\.01e-06 0 3\.1e-06 0 3\.11e-06 3\.3\)$} $text] \
        [regexp -all -line {^Vclp   clp   0  pwl\(0 0 3e-06 0 3\.01e-06 3\.3 3\.09e-06 3\.3 3\.1e-06 0\)$} $text] \
        [regexp -all -line {^Vshs  shs  0  pwl\(0 0 2e-08 0 3e-08 3\.3 2\.99e-06 3\.3 3e-06 0 7e-06 0\)$} $text] \
        [regexp -all -line {^Vshr  shr  0  pwl\(0 0 6e-06 0 6\.01e-06 3\.3 6\.99e-06 3\.3 7e-06 0\)$} $text] \
        [regexp -all -line {^Vsel\d  sel\d  0  pwl\(0 3\.3 1e-08 3\.3 2e-08 0\)$} $text] \
        [regexp -all -line {^tran 5e-09 7e-06 0 5e-09$} $text]
} -result {1 1 1 1 1 3 1}

test settling-deck-gmin {every deck states the tool's gmin once} -body {
    set context [deck_context $root/netlist/aps_core4.spice]
    lmap text [list [settling::levels_deck $context 20e-6] [settling::follower_deck $context 20e-6] \
        [settling::steps_deck $context 20e-6 {dark 2.37 floor 1.07 lower 2.17}]] {
        ngspice::stated_gmin [split $text \n] settling
    }
} -result {1e-12 1e-12 1e-12}

test settling-deck-steps {the steps deck holds column 1 through one transient} -body {
    set text [settling::steps_deck [deck_context /core.spice] 20e-6 {dark 2.37 floor 1.07 lower 2.17}]
    list [regexp -all -line {^Vlevel1 level1 0 2\.37$} $text] \
        [regexp -all -line {^Vlevel0 level0 0 1\.07$} $text] \
        [regexp -all -line {^Vlevel3 level3 0 2\.37$} $text] \
        [regexp -all -line {^Vlevel2 level2 0 2\.17$} $text] \
        [regexp -all -line {^Spre[0-3]1 \S+ level[0-3] hold 0 precharge$} $text] \
        [regexp -all -line {^Spre\d\d \S+ \S+ pre 0 precharge$} $text] \
        [regexp -all -line {^tran 5e-09 8\.968e-05 0 1e-06$} $text] \
        [regexp -all -line {^Ibn   vdd  ibn  2e-05$} $text] \
        [regexp -all -line {^save v\(outs1\) v\(outs2\) v\(outr1\) v\(outr2\)$} $text] \
        [regexp -all -line {^wrdata steps\.txt outs outs_floating outr outr_floating$} $text] \
        [regexp -all -line {^alterparam } $text]
} -result {1 1 1 1 4 12 1 1 1 1 0}

test settling-deck-selects {each row is selected in its windows} -body {
    set text [settling::steps_deck [deck_context /core.spice] 20e-6 {dark 2.37 floor 1.07 lower 2.17}]
    list [regexp -line {^Vsel1  sel1  0  pwl\(0 3\.3 3e-06 3\.3 3\.01e-06 0 3\.284e-05 0 3\.285e-05 3\.3 6\.266e-05 3\.3 6\.267e-05 0\)$} $text] \
        [regexp -line {^Vsel0  sel0  0  pwl\(0 3\.3 1e-08 3\.3 2e-08 0 3\.01e-06 0 3\.02e-06 3\.3 3\.283e-05 3\.3 3\.284e-05 0\)$} $text] \
        [regexp -line {^Vsel3  sel3  0  pwl\(0 3\.3 1e-08 3\.3 2e-08 0 6\.267e-05 0 6\.268e-05 3\.3 6\.567e-05 3\.3 6\.568e-05 0 7\.769e-05 0 7\.77e-05 3\.3\)$} $text] \
        [regexp -line {^Vsel2  sel2  0  pwl\(0 3\.3 1e-08 3\.3 2e-08 0 6\.568e-05 0 6\.569e-05 3\.3 7\.768e-05 3\.3 7\.769e-05 0\)$} $text]
} -result {1 1 1 1}

test settling-deck-apart {SHS and SHR are never closed together} -body {
    set text [settling::steps_deck [deck_context /core.spice] 20e-6 {dark 2.37 floor 1.07 lower 2.17}]
    set shs [pwl_points $text Vshs]
    set shr [pwl_points $text Vshr]
    set times [lsort -real -unique [concat [lmap {t v} $shs {set t}] [lmap {t v} $shr {set t}]]]
    set both 0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        foreach t [list $t0 [expr {($t0 + $t1) / 2.0}]] {
            if {[pwl_level $shs $t] > 0 && [pwl_level $shr $t] > 0} {
                incr both
            }
        }
    }
    list $both [llength $times]
} -result {0 28}

# SHR closes 2 us (t_shr - t_rst_fall) after the select of each reset
# row; it has opened on the previous row's sample before that select
test settling-deck-reset {each reset row's COL settles for 2 us before SHR closes on it} -body {
    set text [settling::steps_deck [deck_context /core.spice] 20e-6 {dark 2.37 floor 1.07 lower 2.17}]
    set shr [pwl_points $text Vshr]
    set result {}
    foreach step {reset_fall reset_rise} row {2 3} {
        set instants [settling::instants $step]
        set select [dict get $instants select]
        set sample [dict get $instants sample]
        set sel [pwl_points $text Vsel$row]
        lappend result [format %.3g [expr {($sample - $select) * 1e6}]]
        foreach {wave t} [list $sel $select $sel [expr {$select + 1e-8}] $shr $select \
            $shr $sample $shr [expr {$sample + 1e-8}] $shr [dict get $instants short]] {
            lappend result [format %.3g [pwl_level $wave $t]]
        }
    }
    lappend result [format %.3g \
        [pwl_level $shr [expr {[dict get [settling::timing] t_previous_sample] + 0.5e-6}]]]
} -result {2 0 3.3 0 0 3.3 3.3 2 0 3.3 0 0 3.3 3.3 3.3}

test settling-deck-pace {time points at most 20 ns apart from each step's sample to its short read} -body {
    set text [settling::steps_deck [deck_context /core.spice] 20e-6 {dark 2.37 floor 1.07 lower 2.17}]
    set pace [lmap {t v} [pwl_points $text Vpace] {set t}]
    lmap step {dark_to_floor floor_to_dark reset_fall reset_rise} {
        set instants [settling::instants $step]
        set from [dict get $instants sample]
        set to   [dict get $instants short]
        set inside [lmap t $pace {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
        set gap 0.0
        foreach t0 [lrange $inside 0 end-1] t1 [lrange $inside 1 end] {
            set gap [expr {max($gap, $t1 - $t0)}]
        }
        list [expr {[lindex $inside 0] == $from}] [expr {[lindex $inside end] == $to}] \
            [expr {$gap <= 20e-9 * (1 + 1e-9)}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

# ---- allowance -------------------------------------------------------------

# By hand: four units of 499.93 fF hold 1999.73 fF; 15% of it, 299.96 fF,
# needs (299.96 - 3.61) / 19.38 = 15.29 um at W = 9.5 um
test settling-allowance-project {the copy of the netlist folder holds one more unit of 15%} -body {
    set folder [file join [temporaryDirectory] settling_allowance_project]
    set copy [settling::allowance_netlist $root/netlist/aps_core4.spice 0.15 $folder]
    set text [common::read_file [file join $folder aps_sample.spice] copy]
    set same [lmap name {aps_array4 aps_column aps_core4 aps_pixel} {
        expr {[common::read_file [file join $folder $name.spice] copy]
            eq [common::read_file $root/netlist/$name.spice original]}
    }]
    list [file tail $copy] $same \
        [regexp -all -line {^XCALLOWANCE  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9\.5 L=15\.29\n\n\.ends aps_sample$} $text] \
        [format %.4f [expr {[settling::storage $copy] / [settling::storage $root/netlist/aps_core4.spice]}]] \
        [llength [devices::mim_units $root/netlist/aps_sample.spice aps_sample]]
} -cleanup {
    file delete -force $folder
} -result {aps_core4.spice {1 1 1 1} 1 1.1500 4}

# By hand: 15% of 1999.73 fF, 299.96 fF, needs 15.29 um at W = 9.5 um
test settling-allowance-four {a branch of four units gets a unit of 15.29 um} -body {
    set folder [file join [temporaryDirectory] settling_allowance_four]
    settling::allowance_netlist $cases/settling_sample_four/aps_core4.spice 0.15 $folder
    set units [devices::mim_units [file join $folder aps_sample.spice] aps_sample]
    list [llength $units] [lindex $units end]
} -cleanup {
    file delete -force $folder
} -result {5 {instance xcallowance nets {OUT VSS} w 9.5 l 15.29}}

test settling-allowance-none {a sample cell without MiM units fails, naming --allowance 0} -body {
    settling::allowance_netlist $cases/settling_sample_none/aps_core4.spice 0.15 \
        [file join [temporaryDirectory] settling_allowance_none]
} -returnCodes error -match glob -result {settling: aps_sample in */settling_sample_none/aps_sample.spice holds no sky130_fd_pr__cap_mim_m3_1 unit; an extracted netlist must pass --allowance 0}

test settling-allowance-absent {a core without a sample cell beside it fails} -body {
    settling::allowance_netlist $cases/settling_sample_absent/aps_core4.spice 0.15 \
        [file join [temporaryDirectory] settling_allowance_absent]
} -returnCodes error -result {settling: 0 netlists beside aps_core4.spice define aps_sample, not one; an extracted netlist must pass --allowance 0}

test settling-allowance-zero {an allowance that is not positive makes no copy} -body {
    settling::allowance_netlist $root/netlist/aps_core4.spice 0 \
        [file join [temporaryDirectory] settling_allowance_zero]
} -returnCodes error -result {eq9: settling allowance is not positive: 0}

test settling-analyse-negative {a negative allowance fails before any run} -body {
    settling::analyse [deck_context $root/netlist/aps_core4.spice] 20e-6 -0.15
} -returnCodes error -result {settling: the allowance -0.15 is negative}

test settling-analyse-none {an allowance on a netlist without MiM units fails before any run} -body {
    settling::analyse [deck_context $cases/settling_sample_none/aps_core4.spice] 20e-6 0.15
} -returnCodes error -match glob -result {settling: aps_sample in */settling_sample_none/aps_sample.spice holds no * unit; an extracted netlist must pass --allowance 0}

test settling-storage {the storage capacitance of the project's branch at typical density} -body {
    format %.4f [expr {[settling::storage $root/netlist/aps_core4.spice] * 1e12}]
} -result 1.9997

# ---- flat column -----------------------------------------------------------

# By hand: a unit of 10 x 20 um holds 2.0 fF/um2 x 200 um2 + 0.19 fF/um x
# 60 um = 411.4 fF, and two units 822.8 fF; the sample cell beside the
# column holds four units of 499.93 fF
test settling-flat-storage {a flat column's storage is its OUTS units, not the sample cell beside it} -body {
    set core $cases/settling_flat_good/aps_core4.spice
    list [file tail [settling::flat_column $core]] \
        [lmap unit [settling::storage_units $core] {dict get $unit instance}] \
        [format %.4f [expr {[settling::storage $core] * 1e12}]]
} -result {aps_column.spice {x0 x2} 0.8228}

test settling-flat-schematic {a column of sample cells, or none beside the core, is not flat} -body {
    list [settling::flat_column $root/netlist/aps_core4.spice] \
        [settling::flat_column $cases/settling_sample_four/aps_core4.spice] \
        [format %.4f [expr {[settling::storage $root/netlist/aps_core4.spice] * 1e12}]]
} -result {{} {} 1.9997}

test settling-flat-outs-none {a flat column without a unit on OUTS fails} -body {
    settling::storage $cases/settling_flat_outr_only/aps_core4.spice
} -returnCodes error -match glob -result {settling: aps_column in */settling_flat_outr_only/aps_column.spice holds no sky130_fd_pr__cap_mim_m3_1 unit with its top plate on OUTS}

test settling-flat-outr-none {a flat column without a unit on OUTR fails} -body {
    settling::storage $cases/settling_flat_outs_only/aps_core4.spice
} -returnCodes error -match glob -result {settling: aps_column in */settling_flat_outs_only/aps_column.spice holds no sky130_fd_pr__cap_mim_m3_1 unit with its top plate on OUTR}

test settling-flat-unequal {OUTR units longer than the OUTS units fail} -body {
    settling::storage $cases/settling_flat_unequal/aps_core4.spice
} -returnCodes error -match glob -result {settling: aps_column in */settling_flat_unequal/aps_column.spice holds OUTS units of 10 x 20, 10 x 20 um and OUTR units of 10 x 21, 10 x 21 um, not the same units}

test settling-flat-count {a third unit on OUTR fails} -body {
    settling::storage $cases/settling_flat_count/aps_core4.spice
} -returnCodes error -match glob -result {settling: aps_column in */settling_flat_count/aps_column.spice holds OUTS units of 10 x 20, 10 x 20 um and OUTR units of 10 x 20, 10 x 20, 10 x 20 um, not the same units}

test settling-flat-bottom {a unit with its bottom plate on OUTR fails} -body {
    settling::storage $cases/settling_flat_bottom/aps_core4.spice
} -returnCodes error -match glob -result {settling: MiM unit x3 of aps_column in */settling_flat_bottom/aps_column.spice has its bottom plate on OUTR}

test settling-flat-side {a unit with a garbled width fails} -body {
    settling::storage $cases/settling_flat_side/aps_core4.spice
} -returnCodes error -match glob -result {devices: MiM unit x2 of aps_column in */settling_flat_side/aps_column.spice has w = 1O, not a positive number of um}

test settling-flat-neither {a column with neither MiM units nor sample cells fails} -body {
    settling::storage $cases/settling_column_small/aps_core4.spice
} -returnCodes error -match glob -result {settling: aps_column in */settling_column_small/aps_column.spice holds neither a sky130_fd_pr__cap_mim_m3_1 unit nor an instance of aps_sample}

test settling-flat-allowance {an allowance on a flat column fails, naming --allowance 0} -body {
    settling::allowance_netlist $cases/settling_flat_good/aps_core4.spice 0.15 \
        [file join [temporaryDirectory] settling_allowance_flat]
} -returnCodes error -match glob -result {settling: aps_column in */settling_flat_good/aps_column.spice holds its MiM units itself, with no aps_sample to add a unit to; an extracted netlist must pass --allowance 0}

test settling-flat-allowance-neither {an allowance on a column of neither kind fails, naming --allowance 0} -body {
    settling::analyse [deck_context $cases/settling_column_small/aps_core4.spice] 20e-6 0.15
} -returnCodes error -match glob -result {settling: aps_column in */settling_column_small/aps_column.spice holds neither * nor an instance of aps_sample; an extracted netlist must pass --allowance 0}

test settling-load-fingers {the follower of a flat column copies each bias finger, not the clamp} -body {
    set deck [settling::follower_deck [deck_context $cases/settling_flat_good/aps_core4.spice] 20e-6]
    set words {sky130_fd_pr__nfet_g5v0d10v5 ad=[0-9.]+ pd=[0-9.]+ as=[0-9.]+ ps=[0-9.]+ w=12 l=2$}
    list [regexp -all -line "^XMBF0 vss vbn vbn vss $words" $deck] \
        [regexp -all -line "^XM4F0 vss vbn colf vss $words" $deck] \
        [regexp -all -line "^XMBF1 vbn vbn vss vss $words" $deck] \
        [regexp -all -line "^XM4F1 colf vbn vss vss $words" $deck] \
        [regexp -all -line {^XM(BF|4F)} $deck]
} -result {1 1 1 1 4}

# ---- added capacitance -----------------------------------------------------

# By hand: OUTS has 20 + 10 fF to VSS, 2 fF to OUTR and 3 fF to COL; the
# 5 fF between two of its pieces, the 10 fF from COL to VSS and the MiM
# units are left out. OUTR has the 2 fF to OUTS and 15 fF to VSS.
test settling-wiring-good {the capacitors on every piece of a branch, summed by the other net} -body {
    set path $cases/settling_flat_good/aps_column.spice
    lmap node {outs outr} {
        dict map {net value} [settling::wiring $path $node] {format %.3f [expr {$value * 1e15}]}
    }
} -result {{vss 30.000 outr 2.000 col 3.000} {outs 2.000 vss 15.000}}

# By hand: 35 fF and 17 fF of 822.8 fF are 4.254% and 2.066%
test settling-added-good {the added capacitance of each branch in pF and in percent} -body {
    set added [settling::added $cases/settling_flat_good/aps_column.spice]
    lmap node {outs outr} {
        list $node [format %.4f [expr {[dict get $added $node added] * 1e12}]] \
            [format %.4f [expr {[dict get $added $node storage] * 1e12}]] \
            [format %.3f [dict get $added $node percent]]
    }
} -result {{outs 0.0350 0.8228 4.254} {outr 0.0170 0.8228 2.066}}

# By hand: 822.8 fF of MiM units and the 35 fF that the flat column adds
# to OUTS give 857.8 fF; the schematic's units alone give 2 pF
test settling-slew-capacitance {the slew hand check takes the wiring a flat column adds to OUTS} -body {
    list [format %.4f [expr {[settling::slew_capacitance $cases/settling_flat_good/aps_core4.spice] * 1e12}]] \
        [format %.4f [expr {[settling::slew_capacitance $settling::core] * 1e12}]]
} -result {0.8578 1.9997}

test settling-wiring-bare {a flat column without capacitors fails} -body {
    settling::added $cases/settling_flat_bare/aps_column.spice
} -returnCodes error -match glob -result {settling: aps_column in */settling_flat_bare/aps_column.spice holds no capacitor on OUTS, so it was not extracted with parasitics}

test settling-wiring-value {a garbled capacitor value fails} -body {
    settling::wiring $cases/settling_flat_value/aps_column.spice outr
} -returnCodes error -match glob -result {settling: capacitor cw2 of aps_column in */settling_flat_value/aps_column.spice is not a number: '2e-1S5'}

test settling-wiring-nets {a capacitor that lost a net fails} -body {
    settling::wiring $cases/settling_flat_nets/aps_column.spice outs
} -returnCodes error -match glob -result {settling: capacitor cw4 of aps_column in */settling_flat_nets/aps_column.spice is not written as two nets and a value}

test settling-wiring-negative {a negative capacitor fails} -setup {
    set path [makeFile [join {
        {.subckt aps_column COL OUTS OUTR VSS}
        {Cw0 OUTS__label1xt0 VSS -1e-15}
        {.ends aps_column}
    } \n] settling_wiring_negative.spice]
} -body {
    settling::wiring $path outs
} -cleanup {
    removeFile settling_wiring_negative.spice
} -returnCodes error -match glob -result {settling: capacitor cw0 of aps_column in */settling_wiring_negative.spice is negative: -1e-15}

test settling-wiring-missing {a missing column netlist fails} -body {
    settling::wiring $cases/settling_flat_none/aps_column.spice outs
} -returnCodes error -match glob -result {netlist */settling_flat_none/aps_column.spice is missing}

# ---- command ---------------------------------------------------------------

test settling-option-ibn {a current into IBN that is not a number fails} -body {
    settling::command --ibn twenty
} -returnCodes error -result {setup: --ibn is not a number: 'twenty'}

test settling-command-ibn-zero {the command with no current into IBN fails} -body {
    lassign [run_tool settling --ibn 0] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer settling: eq9: --ibn is not positive: 0.0}}

test settling-option-allowance {an allowance that is not a number or is negative fails} -body {
    list [catch {settling::command --allowance most} first] $first \
        [catch {settling::command --allowance -0.01} second] $second
} -result {1 {setup: --allowance is not a number: 'most'} 1 {setup: --allowance is negative: -0.01}}

test settling-command-no-mim {the command on a netlist without MiM units fails at once} -body {
    lassign [run_tool settling --netlist $cases/settling_sample_none/aps_core4.spice] status output
    list $status [string match {aropixelsizer settling: settling: aps_sample in */settling_sample_none/aps_sample.spice holds no sky130_fd_pr__cap_mim_m3_1 unit; an extracted netlist must pass --allowance 0} [lindex [split $output \n] 0]]
} -result {1 1}

test settling-command-flat-allowance {the command on a flat column with the default allowance stops at once} -body {
    lassign [run_tool settling --netlist $cases/settling_flat_good/aps_core4.spice] status output
    list $status [string match {aropixelsizer settling: settling: aps_column in */settling_flat_good/aps_column.spice holds its MiM units itself, with no aps_sample to add a unit to; an extracted netlist must pass --allowance 0} [lindex [split $output \n] 0]]
} -result {1 1}

test settling-command-flat-outs {the command on a flat column without OUTS units stops at once at --allowance 0} -body {
    lassign [run_tool settling --netlist $cases/settling_flat_outr_only/aps_core4.spice \
        --allowance 0] status output
    list $status [string match {aropixelsizer settling: settling: aps_column in */settling_flat_outr_only/aps_column.spice holds no sky130_fd_pr__cap_mim_m3_1 unit with its top plate on OUTS} [lindex [split $output \n] 0]]
} -result {1 1}

test settling-command-flat-garbled {the command on a flat column with a garbled capacitor stops at once} -body {
    lassign [run_tool settling --netlist $cases/settling_flat_value/aps_core4.spice \
        --allowance 0] status output
    list $status [string match {aropixelsizer settling: settling: capacitor cw2 of aps_column in */settling_flat_value/aps_column.spice is not a number: '2e-1S5'} [lindex [split $output \n] 0]]
} -result {1 1}

test settling-option-unknown {an unknown option fails} -body {
    settling::command --clamp off
} -returnCodes error -result {unknown option --clamp; the options are --corner --process --temp --passives --netlist --ibn --allowance}

cleanupTests
