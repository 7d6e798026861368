#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lag_tile.tcl  reset lag of a 16 x 16 tile against columns switching
# ----------------------------------------------------------------------------

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {common spice ngspice setup} {
    source [file join $project tool $part.tcl]
}

set corners  [expr {[llength $argv] > 0 ? $argv : {ff_hot ss_cold tt}}]
set core     [file join $project netlist aps_core4.spice]
set array    [file join $project netlist aps_array4.spice]
set column   [file join $project netlist aps_column.spice]
set table    [file join $project build study lag_tile.txt]
# measured pixel, row 0 and column 1
set measured xa00.xp01.pd
set bright   0.5

# Columns switching for N: the measured column first, then its neighbours
set order    {1 0 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set counts   {16 4 1}

# ---- deck ------------------------------------------------------------------

# Line of BENCH that starts with the word NAME, which must be exactly one
proc bench_line {bench name} {
    set found [lsearch -all -inline -regexp $bench "^[string map {. \\.} $name]\\s"]
    if {[llength $found] != 1} {
        error "lag_tile: bench/lag.sp holds [llength $found] lines $name, not one"
    }
    return [lindex $found 0]
}

# Deck of one N: a bright previous frame on the columns switching, then a
# dark one. DARK is the level of the previous frame's dark columns, or ""
# for the level of the bright frame itself (N = 16, as in bench/lag.sp).
# Row clocks and precharge are the bench's own lines.
proc deck {context count dark} {
    global project core array column measured bright order
    set bench [spice::lines [file join $project bench lag.sp]]
    set switching [lrange $order 0 [expr {$count - 1}]]
    set lines [list "lag tile: reset lag of a 16 x 16 tile, $count columns switching"]
    lappend lines {*}[dict get $context header]
    lappend lines ".param vdd = [dict get $context vdd]"
    lappend lines ".include $array" ".include $column"
    lappend lines ".options reltol=1e-6 vntol=1e-9 method=gear gmin=$ngspice::gmin"
    lappend lines ".include $common::row_timing_file"

    # previous frame
    for {set c 0} {$c < 16} {incr c} {
        set start [expr {$c in $switching ? $bright : $dark}]
        lappend lines ".param start$c = $start"
    }

    # supplies and bias
    lappend lines "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" "Ibn vdd ibn 20u"

    # row clocks
    foreach name {Vsel0 Vrst0 Vrstd0 Vclp Vshs Vshsb Vshr Vshrb} {
        lappend lines [bench_line $bench $name]
    }

    # idle rows on shared nets, as their sources are ideal
    foreach {name net} {Vsel1 selidle Vrst1 rstidle Vrstd1 rstdidle} {
        set words [regexp -all -inline {\S+} [bench_line $bench $name]]
        lappend lines [join [lreplace $words 0 1 V$net $net]]
    }

    # array blocks
    for {set rb 0} {$rb < 4} {incr rb} {
        set rst {}
        set rstd {}
        set sel {}
        for {set i 0} {$i < 4} {incr i} {
            set row [expr {4 * $rb + $i}]
            lappend rst  [expr {$row == 0 ? "rst0"  : "rstidle"}]
            lappend rstd [expr {$row == 0 ? "rstd0" : "rstdidle"}]
            lappend sel  [expr {$row == 0 ? "sel0"  : "selidle"}]
        }
        for {set cb 0} {$cb < 4} {incr cb} {
            set cols [lmap j {0 1 2 3} {format col%d [expr {4 * $cb + $j}]}]
            lappend lines "Xa$rb$cb vdd vss [join $rst] [join $rstd] [join $sel] [join $cols] aps_array4"
        }
    }

    # columns on one VBN
    for {set c 0} {$c < 16} {incr c} {
        lappend lines "Xc$c col$c ibn clp shs shsb shr shrb outs$c outr$c vss aps_column"
    }

    # bias reference, the ten MB lines of aps_core4
    set references [lsearch -all -inline -glob [spice::lines $core] {XMB*}]
    if {[llength $references] != 10} {
        error "lag_tile: $core holds [llength $references] MB lines, not ten"
    }
    lappend lines {*}$references

    # previous frame on every photodiode, storage capacitors empty
    lappend lines [bench_line $bench Vpre] [bench_line $bench .model]
    for {set c 0} {$c < 16} {incr c} {
        lappend lines "Vstart$c start$c 0 {start$c}"
        lappend lines "Spreouts$c outs$c 0 pre 0 precharge" "Spreoutr$c outr$c 0 pre 0 precharge"
    }
    for {set rb 0} {$rb < 4} {incr rb} {
        for {set cb 0} {$cb < 4} {incr cb} {
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 4} {incr j} {
                    lappend lines "Spre$rb$cb$i$j xa$rb$cb.xp$i$j.pd\
                        start[expr {4 * $cb + $j}] pre 0 precharge"
                }
            }
        }
    }

    # Two frames, each level printed before the reset drops its plot. The
    # level is the last point, which ngspice puts exactly at the stop time.
    set timing [common::row_timing]
    set tran [format "tran %g %g 0 %g" [dict get $timing t_step] [dict get $timing t_stop] \
        [dict get $timing t_step]]
    lappend lines ".control" "set num_threads = 1" "set numdgt = 12"
    lappend lines $tran \
        "let level_bright = v($measured)\[length(time) - 1\]" \
        "print level_bright >> results.txt"
    if {$dark eq ""} {
        lappend lines "set dark = \$&level_bright"
    } else {
        lappend lines "set dark = $dark"
    }
    foreach c $switching {
        lappend lines "alterparam start$c = \$dark"
    }
    lappend lines "reset" $tran \
        "let level_dark = v($measured)\[length(time) - 1\]" \
        "print level_dark >> results.txt" ".endc" ".end"
    return [join $lines \n]\n
}

# ---- runs ------------------------------------------------------------------

# Sourced by the tests for its deck alone
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

set rows [list [format "%-8s %8s %16s %16s %10s %8s" \
    corner switching bright_v dark_v lag_uv run_s]]
foreach corner $corners {
    set context [setup::context lagtile [dict create corner $corner netlist $core]]
    set ngspice::root [dict get $context folder]
    file mkdir $ngspice::root

    # N = 16 first, as its bright level is the dark level of the others
    set dark ""
    foreach count $counts {
        set start [clock milliseconds]
        set folder [ngspice::run tile_$count [deck $context $count $dark]]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set levels [ngspice::read_values [file join $folder results.txt] {level_bright level_dark}]
        if {$count == 16} {
            set dark [format %.12g [dict get $levels level_bright]]
        }
        set row [format "%-8s %8d %16.12f %16.12f %10.3f %8.1f" $corner $count \
            [dict get $levels level_bright] [dict get $levels level_dark] \
            [expr {abs([dict get $levels level_dark] - [dict get $levels level_bright]) * 1e6}] \
            $seconds]
        lappend rows $row
        puts $row
    }
}

# ---- table -----------------------------------------------------------------

file mkdir [file dirname $table]
set file [open $table w]
puts $file [join $rows \n]
close $file
puts \n[join $rows \n]
