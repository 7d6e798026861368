# ----------------------------------------------------------------------------
# figures.test  readers of printed figures and of the tool's output
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common ngspice setup} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases

# ---- figures in a bench log ------------------------------------------------

test figures-log-good {wanted figures are read in the order printed, other lines passed over} -body {
    ngspice::printed "Circuit: bench\nlevel = 2.5\nother = x y\n  level=2.6  \n" log {level} bench
} -result {level {2.5 2.6}}

test figures-log-none {a wanted figure that is not printed gives no value} -body {
    ngspice::printed "Circuit: bench\n" log {level} bench
} -result {level {}}

test figures-log-unit {a wanted figure with a unit fails, naming file and line} -body {
    ngspice::printed "Circuit: bench\nlevel = 2.5 V\n" log.txt {level} bench
} -returnCodes error -result {bench: log.txt line 2: level is not a number: 2.5 V}

test figures-log-form {a line naming a wanted figure in another form fails} -body {
    ngspice::printed "Circuit: bench\nLevel: 2.5\nlevel = 2.5\n" log.txt {level} bench
} -returnCodes error -result {bench: log.txt line 2 names level but does not parse: 'Level: 2.5'}

test figures-log-other-name {a line naming a wanted figure beside another name fails} -body {
    ngspice::printed "old_level = 2.4 level\n" log.txt {level} bench
} -returnCodes error -result {bench: log.txt line 1 names level but does not parse: 'old_level = 2.4 level'}

test figures-log-longer-name {a longer name holding a wanted one is passed over} -body {
    ngspice::printed "level_dark = 2.4\nlevel = 2.5\n" log.txt {level} bench
} -result {level 2.5}

test figures-log-bad-name {a wanted name that is not a plain word fails} -body {
    ngspice::printed "level = 2.5\n" log.txt {lev.el} bench
} -returnCodes error -result {bench: 'lev.el' is not a plain name}

# ---- the tool's output -----------------------------------------------------

test figures-output-good {figures are read, notes and blank lines passed over} -body {
    setup::read_figures [common::read_file $cases/figures_good.txt case] output
} -result {lag_same_uv 0.296 lag_opposite_uv 0.216 lag_uv 0.296}

test figures-output-twice {a figure printed twice keeps both values} -body {
    dict get [setup::read_figures [common::read_file $cases/figures_twice.txt case] output] lag_uv
} -result {0.296 0.296}

test figures-output-garbled {a figure with a unit fails, naming the line} -body {
    setup::read_figures [common::read_file $cases/figures_garbled.txt case] output
} -returnCodes error -result {output line 5 does not parse: 'lag_opposite_uv    = 0.216 uV'}

test figures-output-stray {a line that is neither a figure nor a note fails} -body {
    setup::read_figures [common::read_file $cases/figures_stray.txt case] output
} -returnCodes error -result {output line 6 does not parse: 'warning: the bench ran at a corner of its own'}

test figures-output-nan {a figure that is not finite fails} -body {
    setup::read_figures "lag_uv = nan\n" output
} -returnCodes error -result {output line 1: lag_uv is not finite: nan}

# ---- lag bitline study -----------------------------------------------------

# The study's reader, its script sourced without its runs
proc bitline_figures {path} {
    global root
    set study [interp create]
    try {
        $study eval [list source [file join $root bench study lag_bitline.tcl]]
        return [$study eval [list figures {ff_hot on 0} [common::read_file $path case]]]
    } finally {
        interp delete $study
    }
}

test figures-bitline-good {the study reads the three lag figures of a run} -body {
    bitline_figures $cases/figures_good.txt
} -result {lag_same_uv 0.296 lag_opposite_uv 0.216 lag_uv 0.296}

test figures-bitline-garbled {the study fails on a figure with a unit} -body {
    bitline_figures $cases/figures_garbled.txt
} -returnCodes error -result {lag_bitline: case ff_hot on 0, output line 5 does not parse: 'lag_opposite_uv    = 0.216 uV'}

test figures-bitline-stray {the study fails on a stray line} -body {
    bitline_figures $cases/figures_stray.txt
} -returnCodes error -match glob -result {lag_bitline: case ff_hot on 0, output line 6 does not parse: *}

test figures-bitline-twice {the study fails on a lag figure printed twice} -body {
    bitline_figures $cases/figures_twice.txt
} -returnCodes error -match glob -result {lag_bitline: case ff_hot on 0 gave no single lag_uv:*}

# ---- crossings study -------------------------------------------------------

# The study's reader for one command, its script sourced without its runs
proc crossing_figures {command path} {
    global root
    set study [interp create]
    try {
        $study eval [list source [file join $root bench study crossings.tcl]]
        return [$study eval [list figures [list tt_m40 $command] [common::read_file $path case]]]
    } finally {
        interp delete $study
    }
}

test figures-crossings-lag {the study reads the lag figure of a run} -body {
    crossing_figures lag $cases/figures_good.txt
} -result {lag_uv 0.296}

test figures-crossings-missing {the study fails on a run without the settling figures} -body {
    crossing_figures settling $cases/figures_good.txt
} -returnCodes error -match glob -result {crossings: case tt_m40 settling gave no single settling_uv:*}

test figures-crossings-garbled {the study fails on a figure with a unit} -body {
    crossing_figures lag $cases/figures_garbled.txt
} -returnCodes error -result {crossings: case tt_m40 lag, output line 5 does not parse: 'lag_opposite_uv    = 0.216 uV'}

# ---- tool runs -------------------------------------------------------------

test figures-tool-runs {every case runs, a failing run is marked and keeps its output} -body {
    set outputs [setup::tool_runs $cases/tool_echo.tcl {a fail b} 2 list]
    lmap case {a fail b} {dict get $outputs $case}
} -result {{0 {case = a
}} {1 {case = fail
}} {0 {case = b
}}}

test figures-tool-runs-missing {a missing tool fails every run} -body {
    lmap run [dict values [setup::tool_runs $cases/no_such_tool.tcl {a b} 2 list]] {lindex $run 0}
} -result {1 1}

cleanupTests
