# ----------------------------------------------------------------------------
# settling.test  sample settling of OUTS after a full-swing row step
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
# at 5.01 us (row 1 sampled from 2 us, deselected from 3.00 to 3.01 us,
# row 0 selected there and sampled 2 us later); a point every nanosecond.
proc synthetic {start final rate tau} {
    set knee [expr {$final + 0.04}]
    set from 5.01e-6
    set slew_end [expr {$from + ($start - $knee) / $rate}]
    set times {}
    set values {}
    for {set i 0} {$i <= 9990} {incr i} {
        set t [expr {$from + $i * 1e-9}]
        if {$t < $slew_end} {
            set v [expr {$start - $rate * ($t - $from)}]
        } else {
            set v [expr {$final + 0.04 * exp(-($t - $slew_end) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [dict create time $times outs $values]
}

# Context of a deck on the core netlist at PATH
proc deck_context {path} {
    return [dict create header {{* kit}} vdd 3.3 netlist $path]
}

# Settings of the load line in a levels deck, as words
proc load_settings {deck} {
    if {![regexp -line {^XM4F colf ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 (.*)$} $deck -> words]} {
        error "the levels deck has no load line"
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

test settling-worse-none {no step to compare fails} -body {
    settling::worse {}
} -returnCodes error -result {settling: no step to compare}

test settling-worse-nan {a residual that is not finite fails} -body {
    settling::worse {dark_to_floor NaN floor_to_dark 12.5}
} -returnCodes error -result {eq9: settling residual of dark_to_floor is not a finite number: NaN}

# ---- limit -----------------------------------------------------------------

test settling-past-limit {levels 50.01 uV apart fail, naming the step and the corner} -body {
    set table [dict create time {5.01e-6 6e-6 15e-6} outs {1.19 0.18005001 0.18}]
    set residual [dict get [settling::step_levels $table] difference_uv]
    settling::judge [dict create dark_to_floor $residual floor_to_dark 2.0] ff_hot
} -returnCodes error -result {settling: at corner ff_hot the dark-to-floor step leaves 50.010 uV between the 1 us and the 10 us sample, more than 50 uV}

test settling-inside-limit {levels 49.99 uV apart pass the judge and list no failure} -body {
    set table [dict create time {5.01e-6 6e-6 15e-6} outs {0.18 1.18995001 1.19}]
    set residual [dict get [settling::step_levels $table] difference_uv]
    set residuals [dict create dark_to_floor 2.0 floor_to_dark $residual]
    list [settling::failures $residuals] [settling::judge $residuals tt]
} -result {{} {}}

test settling-past-failures {only the step past the limit is listed, in either order} -body {
    list [lmap item [settling::failures {dark_to_floor 50.01 floor_to_dark 49.99}] {lindex $item 0}] \
        [lmap item [settling::failures {floor_to_dark 50.01 dark_to_floor 49.99}] {lindex $item 0}]
} -result {dark_to_floor floor_to_dark}

test settling-both-past {both steps past the limit are named} -body {
    settling::judge {dark_to_floor 61.0 floor_to_dark 52.5} ss_cold
} -returnCodes error -result {settling: at corner ss_cold the dark-to-floor step leaves 61.000 uV and the floor-to-dark step leaves 52.500 uV between the 1 us and the 10 us sample, more than 50 uV}

test settling-judge-nan {a residual that is not finite fails the judge} -body {
    settling::judge {dark_to_floor 2.0 floor_to_dark NaN} tt
} -returnCodes error -result {eq9: settling residual of floor_to_dark is not a finite number: NaN}

# ---- timing ----------------------------------------------------------------

# By hand from the row timing: row 1's sample ends at 3.00 us, row 0 is
# selected from 3.01 us and sampled 2 us later, and read 10 ns before a
# 1 us and a 10 us window end
test settling-timing {the step's times from the row timing} -body {
    set timing [settling::timing]
    lmap name {t_select t_resample t_short t_long} {format %.9g [dict get $timing $name]}
} -result {3.01e-06 5.01e-06 6e-06 1.5e-05}

# ---- traces ----------------------------------------------------------------

test settling-trace-good {the levels of a trace at 6 and 15 us} -body {
    set table [settling::trace $cases/settling_trace_good.txt dark_to_floor]
    set levels [settling::step_levels $table]
    set floating [settling::step_levels $table floating]
    format "%.6f %.6f %.3f %.3f" [dict get $levels short] [dict get $levels long] \
        [dict get $levels difference_uv] [dict get $floating difference_uv]
} -result {0.180012 0.180000 12.000 600.000}

test settling-trace-garbled {a garbled level fails, naming the step} -body {
    settling::trace $cases/settling_trace_garbled.txt floor_to_dark
} -returnCodes error -match glob -result {settling: the floor_to_dark step has no usable trace: ngspice: table */settling_trace_garbled.txt line 6: outs is not a number: 1.80012.0000e-01}

test settling-trace-missing {a missing trace fails, naming the step} -body {
    settling::trace $cases/settling_trace_none.txt dark_to_floor
} -returnCodes error -match glob -result {settling: the dark_to_floor step has no usable trace: ngspice: table */settling_trace_none.txt is missing}

test settling-trace-columns {a trace without the floating column fails} -body {
    settling::trace $cases/settling_trace_columns.txt dark_to_floor
} -returnCodes error -match glob -result {settling: the dark_to_floor step has no usable trace: ngspice: table */settling_trace_columns.txt has columns 'time outs col', not 'time outs col floating'}

test settling-trace-short {a trace that ends before the 10 us reading fails} -body {
    settling::step_levels [settling::trace $cases/settling_trace_short.txt dark_to_floor]
} -returnCodes error -result {settling: time 1.5e-05 s lies outside the trace, 0 to 8e-06 s}

# ---- time constant ---------------------------------------------------------

test settling-fit-exponential {the tail fit returns the tau of a synthetic exponential} -body {
    set table [synthetic 1.19 0.18 2e6 23e-9]
    lassign [settling::fit_tau [dict get $table time] [dict get $table outs] 0.18 5.01e-6] tau points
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
    set deck [settling::levels_deck [deck_context $cases/settling_column_small/aps_core4.spice] 20e-6]
    load_settings $deck
} -result {w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58}

test settling-load-project {the project's levels deck loads the follower with the column's own M4} -body {
    set deck [settling::levels_deck [deck_context $root/netlist/aps_core4.spice] 20e-6]
    set load [load_settings $deck]
    list [expr {$load eq [written_settings $root/netlist/aps_column.spice XM4]}] [lrange $load 0 1]
} -result {1 {w=48 l=2}}

test settling-load-none {a column without a device from COL to VSS on VBN fails} -body {
    settling::levels_deck [deck_context $cases/settling_column_none/aps_core4.spice] 20e-6
} -returnCodes error -match glob -result {settling: no column bias (gate on VBN, drain on COL, source on VSS) in aps_column of */settling_column_none/aps_column.spice}

test settling-load-two {a column with two bias devices fails, naming both} -body {
    settling::levels_deck [deck_context $cases/settling_column_two/aps_core4.spice] 20e-6
} -returnCodes error -match glob -result {settling: more than one column bias in aps_column of */settling_column_two/aps_column.spice: xm4a, xm4b}

test settling-load-missing {a core without a column netlist beside it fails} -body {
    settling::levels_deck [deck_context $cases/settling_column_absent/aps_core4.spice] 20e-6
} -returnCodes error -match glob -result {settling: column netlist */settling_column_absent/aps_column.spice is missing}

# ---- testbench -------------------------------------------------------------

# The lag bench's clocks as literal times
test settling-deck-levels {the levels deck runs the lag bench's row clocks to 7 us} -body {
    set text [settling::levels_deck [deck_context $root/netlist/aps_core4.spice] 20e-6]
    list [regexp -all -line {^Vrst0  rst0  0  pwl\(0 0 3e-06 0 3\.01e-06 3\.3 4e-06 3\.3 4\.01e-06 0\)$} $text] \
        [regexp -all -line {^Vrstd0 rstd0 0  pwl\(0 3\.3 3e-06 3\.3 3\.01e-06 0 3\.1e-06 0 3\.11e-06 3\.3\)$} $text] \
        [regexp -all -line {^Vclp   clp   0  pwl\(0 0 3e-06 0 3\.01e-06 3\.3 3\.09e-06 3\.3 3\.1e-06 0\)$} $text] \
        [regexp -all -line {^Vshs  shs  0  pwl\(0 0 2e-06 0 2\.01e-06 3\.3 2\.99e-06 3\.3 3e-06 0 7e-06 0\)$} $text] \
        [regexp -all -line {^Vshr  shr  0  pwl\(0 0 6e-06 0 6\.01e-06 3\.3 6\.99e-06 3\.3 7e-06 0 7e-06 0\)$} $text] \
        [regexp -all -line {^Vsel\d  sel\d  0  pwl\(0 3\.3 1e-08 3\.3 2e-08 0\)$} $text] \
        [regexp -all -line {^tran 5e-09 7e-06 0 5e-09$} $text]
} -result {1 1 1 1 1 3 1}

test settling-deck-steps {the steps deck holds column 1 through the run and reads at 6 and 15 us} -body {
    set text [settling::steps_deck [deck_context /core.spice] 20e-6 2.37 1.07]
    list [regexp -all -line {^Spre[01]1 \S+ level[01] hold 0 precharge$} $text] \
        [regexp -all -line {^Spre\d\d \S+ \S+ pre 0 precharge$} $text] \
        [regexp -all -line {^tran 5e-09 1\.5e-05 0 5e-09$} $text] \
        [regexp -line {^Vshs  shs  0  pwl\(.* 5\.01e-06 0 5\.02e-06 3\.3 6e-06 3\.3 1\.5e-05 3\.3\)$} $text] \
        [regexp -line {^Vsel1  sel1  0  pwl\(0 3\.3 3e-06 3\.3 3\.01e-06 0\)$} $text] \
        [regexp -line {^Vsel0  sel0  0  pwl\(0 3\.3 1e-08 3\.3 2e-08 0 3\.01e-06 0 3\.02e-06 3\.3\)$} $text] \
        [regexp -all -line {^Ibn   vdd  ibn  2e-05$} $text] \
        [regexp -all -line {^alterparam level[01] = } $text]
} -result {2 14 2 1 1 1 1 2}

# ---- command ---------------------------------------------------------------

test settling-option-ibn {a current into IBN that is not a number fails} -body {
    settling::command --ibn twenty
} -returnCodes error -result {setup: --ibn is not a number: 'twenty'}

test settling-command-ibn-zero {the command with no current into IBN fails} -body {
    lassign [run_tool settling --ibn 0] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer settling: eq9: --ibn is not positive: 0.0}}

test settling-option-unknown {an unknown option fails} -body {
    settling::command --clamp off
} -returnCodes error -result {unknown option --clamp; the options are --corner --process --temp --passives --netlist --ibn}

cleanupTests
