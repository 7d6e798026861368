# ----------------------------------------------------------------------------
# all.tcl  runs every tcltest suite under tests/
# ----------------------------------------------------------------------------
# Usage: tclsh tests/all.tcl [tcltest options, such as -file NAME.test]
# Ends with the line "N passed, N failed". A failure named in tests/misses is
# a listed miss: it is counted and printed, and does not fail the run. A
# skipped test counts as failed, because nothing here may be skipped.

package require tcltest 2

set here [file dirname [file normalize [info script]]]

# ---- counting -----------------------------------------------------------------

set passed  {}
set failed  {}

# Each test is counted by the change in tcltest's own counters
rename tcltest::test tcltest::CountedTest
proc tcltest::test {name args} {
    set failed_before  $::tcltest::numTests(Failed)
    set skipped_before $::tcltest::numTests(Skipped)
    set passed_before  $::tcltest::numTests(Passed)
    uplevel 1 [list tcltest::CountedTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failed_before
        || $::tcltest::numTests(Skipped) > $skipped_before} {
        lappend ::failed $name
    } elseif {$::tcltest::numTests(Passed) > $passed_before} {
        lappend ::passed $name
    }
}
namespace eval tcltest {
    namespace export test
}
namespace import tcltest::*

# ---- run ---------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    aropixelsizer_tests_[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -verbose e {*}$argv
set folder [testsDirectory]

# ---- listed misses ----------------------------------------------------------------

set misses {}
set file [open $folder/misses]
foreach line [split [read $file] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend misses [lindex $line 0]
    }
}
close $file


# Each file is sourced here, so that a file that stops with an error counts
# as a failure under its own name
foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $path]
    set wanted 0
    foreach pattern [matchFiles] {
        if {[string match $pattern $name]} {
            set wanted 1
        }
    }
    if {!$wanted} {
        continue
    }
    puts $name
    if {[catch {source $path} message]} {
        puts "test file $name stopped: $message"
        lappend failed file:$name
    }
}

puts ""
set unlisted 0
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        puts "FAILED: $name"
        incr unlisted
    }
}
file delete -force $scratch
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unlisted > 0 || [llength $passed] == 0}]
