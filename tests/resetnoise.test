# ----------------------------------------------------------------------------
# resetnoise.test  table reader, checks, error figure and command
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 resetnoise settling} {
    source $root/tool/$part.tcl
}
set cases $root/tests/cases
source $root/tests/tool.tcl

# ---- table reader ----------------------------------------------------------

# Table files carry no banner, because the reader takes the first line as
# the header of vector names
test resetnoise-table-good {a clean table gives its columns} -body {
    ngspice::read_table $cases/resetnoise_table_good.txt time {pd id}
} -result {time {0.0 1e-9 2e-9} pd {0.5 2.38927 2.38928} id {1.2e-7 3.4e-9 1.7e-9}}

test resetnoise-table-missing {a missing table fails} -body {
    ngspice::read_table $cases/resetnoise_table_no_such.txt time {pd id}
} -returnCodes error -match glob -result {*resetnoise_table_no_such.txt is missing}

test resetnoise-table-header {a header without a wanted vector fails} -body {
    ngspice::read_table $cases/resetnoise_table_header.txt time {pd id}
} -returnCodes error -match glob -result {*has columns 'time pd', not 'time pd id'}

test resetnoise-table-garbled {a garbled value fails} -body {
    ngspice::read_table $cases/resetnoise_table_garbled.txt time {pd id}
} -returnCodes error -match glob -result {*line 3: pd is not a number: 2.3892x0000000e+00}

test resetnoise-table-nan {a nan fails} -body {
    ngspice::read_table $cases/resetnoise_table_nan.txt time {pd id}
} -returnCodes error -match glob -result {*line 3: id is not finite: nan}

test resetnoise-table-short {a row with too few values fails} -body {
    ngspice::read_table $cases/resetnoise_table_short.txt time {pd id}
} -returnCodes error -match glob -result {*line 3 has 2 values, not 3}

test resetnoise-table-scale {a scale that does not rise fails} -body {
    ngspice::read_table $cases/resetnoise_table_scale.txt time {pd id}
} -returnCodes error -match glob -result {*line 4: time does not rise*}

# ---- column load -----------------------------------------------------------

# Load lines on COL from the column netlist at PATH
proc load_lines {path} {
    set saved $resetnoise::column_netlist
    set resetnoise::column_netlist $path
    try {
        return [resetnoise::load col ""]
    } finally {
        set resetnoise::column_netlist $saved
    }
}

test resetnoise-load-own {COL is loaded by the column's M4, mirrored from a diode-connected copy of 2 uA} -body {
    set path $root/netlist/aps_column.spice
    set words [lmap {key value} [dict get [devices::column_bias_device $path aps_column] settings] {
        string cat $key = $value
    }]
    set fet $devices::fet_model
    expr {[load_lines $path] eq [list "XM4 col vbn vss vss $fet [join $words]" \
        "XMB vbn vbn vss vss $fet [join $words]" "Ibias  vdd  vbn  2e-06"]}
} -result 1

test resetnoise-load-swapped {a bias written source first keeps its sides and every setting} -body {
    load_lines $cases/resetnoise_column_swapped.spice
} -result {{XM4 vss vbn col vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.29 ps=96.58} {XMB vss vbn vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.29 ps=96.58} {Ibias  vdd  vbn  2e-06}}

test resetnoise-load-none {a column without a bias device fails} -body {
    load_lines $cases/resetnoise_column_none.spice
} -returnCodes error -match glob -result {devices: no column bias (gate on VBN, drain on COL, source on VSS) in aps_column of */resetnoise_column_none.spice}

test resetnoise-load-two {a column with two bias devices fails, naming both} -body {
    load_lines $cases/resetnoise_column_two.spice
} -returnCodes error -match glob -result {devices: more than one column bias in aps_column of */resetnoise_column_two.spice: xm4a, xm4b}

test resetnoise-load-missing {a missing column netlist fails} -body {
    load_lines $cases/resetnoise_column_no_such.spice
} -returnCodes error -match glob -result {devices: column netlist */resetnoise_column_no_such.spice is missing}

test resetnoise-load-bulk {a bias with its body on a net of its own fails} -body {
    load_lines $cases/resetnoise_column_bulk.spice
} -returnCodes error -result {devices: xm4 has its bulk on sub, not on one of col, vbn, vss}

# The column's current is the current into IBN over the mirror ratio
test resetnoise-load-ratio {the column's current follows the mirror ratio} -body {
    set saved $settling::mirror_ratio
    try {
        lmap ratio {8 10 12.5} {
            set settling::mirror_ratio $ratio
            format %.4g [resetnoise::column_current]
        }
    } finally {
        set settling::mirror_ratio $saved
    }
} -result {2.5e-06 2e-06 1.6e-06}

# ---- steady state of the overdriven reset ----------------------------------

# The overdriven reset may end up to 1 mV from the operating point of .noise
test resetnoise-steady-inside {an end 0.999 mV from the steady state passes} -body {
    list [resetnoise::check_steady 2.400999 2.4] [resetnoise::check_steady 2.399001 2.4]
} -result {{} {}}

test resetnoise-steady-above {an end 1.001 mV above the steady state fails} -body {
    resetnoise::check_steady 2.401001 2.4
} -returnCodes error -result {resetnoise: the overdriven reset ends at 2.401001 V, not at its steady state of 2.4 V}

test resetnoise-steady-below {an end 1.001 mV below the steady state fails} -body {
    resetnoise::check_steady 2.398999 2.4
} -returnCodes error -result {resetnoise: the overdriven reset ends at 2.398999 V, not at its steady state of 2.4 V}

test resetnoise-steady-garbled {a steady state that is not a number fails} -body {
    resetnoise::check_steady 2.4 2.4x
} -returnCodes error -match glob -result {*steady state of the overdriven reset is not a finite number: 2.4x}

# ---- W at the end of the flash ---------------------------------------------

# A trajectory of constant g on 30 fF, from the product's timing, with g set
# so that W from the end of the flash to the end of reset is WEIGHT:
# g = -ln(WEIGHT) C / 2 T. The kit source is 1e-24 A^2/Hz throughout.
proc flash_trajectory {weight} {
    dict with resetnoise::timing {}
    set from [expr {$start + $flash + $edge}]
    set end  [expr {$start + $reset}]
    set g [expr {-log($weight) * 30e-15 / (2.0 * ($end - $from))}]
    set count [expr {int(round($end / $step))}]
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    set n [llength $times]
    return [list [dict create time $times pd [lrepeat $n 2.4] gm [lrepeat $n $g] \
        gmbs [lrepeat $n 0.0] gds [lrepeat $n 0.0]] $g]
}

# By hand the noise is S (1 - W) / 4 g C
test resetnoise-flash-weight-inside {a W of 0.999e-6 at the end of the flash passes} -body {
    lassign [flash_trajectory 0.999e-6] trajectory g
    set kit [resetnoise::kit_analysis $trajectory {{0.0 3.0} {1e-24 1e-24}} 30e-15]
    set hand [expr {1e-24 * (1.0 - 0.999e-6) / (4.0 * $g * 30e-15)}]
    list [format %.4g [dict get $kit w_flash]] \
        [expr {abs([dict get $kit new] - $hand) / $hand < 1e-9}]
} -result {9.99e-07 1}

test resetnoise-flash-weight-past {a W of 1.001e-6 at the end of the flash fails} -body {
    lassign [flash_trajectory 1.001e-6] trajectory
    resetnoise::kit_analysis $trajectory {{0.0 3.0} {1e-24 1e-24}} 30e-15
} -returnCodes error -match glob -result {resetnoise: W at the end of the flash is 1.001*e-6, above 1e-6, *}

test resetnoise-flash-weight-check {the check passes 0.999e-6 and stops 1.001e-6} -body {
    list [catch {resetnoise::check_flash_weight 0.999e-6}] \
        [catch {resetnoise::check_flash_weight 1.001e-6}]
} -result {0 1}

test resetnoise-flash-weight-garbled {a W that is not a number fails} -body {
    resetnoise::check_flash_weight nan
} -returnCodes error -result {eq9: W at the end of the flash is not a finite number: nan}

# ---- command ---------------------------------------------------------------

# Figures of one run of the command at tt, shared by the tests below
proc tt_figures {} {
    global tt_values
    if {![info exists tt_values]} {
        lassign [run_tool resetnoise --corner tt] status output
        if {$status != 0} {
            error "resetnoise exited $status: $output"
        }
        set tt_values [figures $output]
    }
    return $tt_values
}

test resetnoise-command-tt {the command at tt prints figures in their expected ranges} -body {
    set values [tt_figures]
    set ranges {ratio {0.80 0.85} ratio_eq13 {0.45 0.55} m {1.55 1.75}}
    set result {}
    dict for {name range} $ranges {
        lassign $range low high
        foreach value [dict get $values $name] {
            lappend result $name [expr {$value >= $low && $value <= $high}]
        }
    }
    set result
} -result {ratio 1 ratio 1 ratio_eq13 1 ratio_eq13 1 m 1}

# The ratios beside it are printed to 1e-5 and the error to 1e-3, so the
# two may differ by 0.0019% near a ratio of 0.74. With eq. (9) as the
# reference the error at tt would read 0.005% higher.
test resetnoise-command-hard-reference {hard_error_pct is the change of eq. (9) from .noise, in % of .noise} -body {
    set values [tt_figures]
    set eq9   [dict get $values hard_ratio_eq9]
    set noise [dict get $values hard_ratio_noise]
    set hand  [expr {abs($eq9 - $noise) / $noise * 100.0}]
    expr {abs([dict get $values hard_error_pct] - $hand) < 0.002}
} -result 1

test resetnoise-command-no-netlist {a netlist that does not exist fails the command} -body {
    lassign [run_tool resetnoise --corner tt --netlist $cases/resetnoise_no_such.spice] \
        status output
    list [expr {$status != 0}] [string match {*resetnoise_no_such.spice is missing*} $output]
} -result {1 1}

test resetnoise-command-no-corner {a corner that is not known fails the command} -body {
    lassign [run_tool resetnoise --corner nokit] status output
    list [expr {$status != 0}] [string match {*corner nokit is not one of*} $output]
} -result {1 1}

# ---- kit noise table -------------------------------------------------------

# With drain and source at 0 V and the gate at 3.3 V, the end of the flash,
# the kit gives the reset device a negative channel noise at ss and -40 C
test resetnoise-kit-negative {a negative density of the kit stops the table, naming device and corner} -body {
    set netlist $root/netlist/aps_pixel.spice
    set context [setup::context resetnoise_test [dict create corner ss_cold netlist $netlist]]
    set ngspice::root [dict get $context folder]
    dict set context vdd 0.0
    resetnoise::kit_run $context [devices::reset_device $netlist] {{3.3 {0.0}}}
} -returnCodes error -match glob -result {*reset device xm1 a channel noise of -* at corner ss_cold*}

# ---- second simulations ----------------------------------------------------

# C from the charge of the transient against C from the .ac admittance of PD
# at the same bias: RST and RSTD high, PD held at the dark reset level
# through the closed precharge switch, whose 1 kohm adds only a real part
test resetnoise-capacitance-ac {the transient C agrees with the .ac C within 2%} -body {
    set extracted $root/build/extracted/aps_pixel.spice
    if {![file exists $extracted]} {
        error "$extracted is missing: run make first"
    }
    set context [setup::context resetnoise_test [dict create corner tt netlist $extracted]]
    set ngspice::root [dict get $context folder]
    set device [devices::reset_device $extracted]
    set flash [resetnoise::flash_run $context $device]
    set shot [resetnoise::shot_analysis $context [dict get $flash dark]]
    set level [dict get $shot level]

    set commands [join [list \
        "alter vctl dc = 1" \
        "op" \
        "let pd_op = v(xpix.pd)" \
        [ngspice::print_results pd_op] \
        "ac lin 1 1e6 1e6" \
        "let c_ac = imag(1 / v(xpix.pd)) / (2 * pi * 1e6)" \
        [ngspice::print_results c_ac]] \n]
    set deck [ngspice::deck "C of PD at the end of reset by .ac" \
        [resetnoise::circuit $context $device flash $level] $commands]
    set values [ngspice::simulate resetnoise_test_cap $deck {pd_op c_ac}]
    set difference [common::error_pct [dict get $shot capacitance] [dict get $values c_ac]]
    list [expr {abs([dict get $values pd_op] - $level) < 1e-3}] [expr {$difference <= 2.0}] \
        [format %.2f $difference]
} -match glob -result {1 1 *}

# The overdriven comparison on the schematic, where the lumped C of eq. (9)
# meets the follower's fading bootstrap near the reset pole
test resetnoise-overdriven-schematic {hard_error_pct of the schematic at tt is within 5%} -body {
    lassign [run_tool resetnoise --corner tt --netlist $root/netlist/aps_pixel.spice] status output
    if {$status != 0} {
        error "resetnoise exited $status: $output"
    }
    set error [lindex [dict get [figures $output] hard_error_pct] 0]
    list [expr {$error <= 5.0}] $error
} -match glob -result {1 *}

cleanupTests
