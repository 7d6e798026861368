# ----------------------------------------------------------------------------
# all.tcl  runs every tcltest suite under tests/
# ----------------------------------------------------------------------------

package require tcltest 2

set here [file dirname [file normalize [info script]]]

# ---- counting --------------------------------------------------------------

set passed   {}
set failed   {}
set stopped  {}

# Return code of the body of the test that runs now; empty until it has run
set body_code {}

proc watched {body} {
    set code [catch {uplevel 1 $body} result options]
    set ::body_code $code
    return -options [dict replace $options -level 0] $result
}

# Return codes that a test expects, as numbers
proc expected_codes {options} {
    set codes {ok return}
    if {[dict exists $options -returnCodes]} {
        set codes [dict get $options -returnCodes]
    }
    return [lmap code $codes {
        expr {[dict exists {ok 0 error 1 return 2 break 3 continue 4} $code]
            ? [dict get {ok 0 error 1 return 2 break 3 continue 4} $code] : $code}
    }]
}

# Each test is counted by the change in tcltest's own counters. A failed
# test whose body ended with a code it did not expect, or never ran, stopped
# with an error rather than failing its assertion.
rename tcltest::test tcltest::CountedTest
proc tcltest::test {name description args} {
    set failed_before  $::tcltest::numTests(Failed)
    set skipped_before $::tcltest::numTests(Skipped)
    set passed_before  $::tcltest::numTests(Passed)
    set options {}
    if {[llength $args] % 2 == 0 && [dict exists $args -body]} {
        set options $args
        dict set args -body [list watched [dict get $args -body]]
    }
    set ::body_code {}
    uplevel 1 [list tcltest::CountedTest $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $failed_before
        || $::tcltest::numTests(Skipped) > $skipped_before} {
        lappend ::failed $name
        if {$::body_code eq "" || $::body_code ni [expected_codes $options]} {
            lappend ::stopped $name
        }
    } elseif {$::tcltest::numTests(Passed) > $passed_before} {
        lappend ::passed $name
    }
}
namespace eval tcltest {
    namespace export test
}
namespace import tcltest::*

# ---- run -------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    aropixelsizer_tests_[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -verbose e {*}$argv
set folder [testsDirectory]

# ---- listed misses ---------------------------------------------------------

# A failure named in tests/misses is counted and printed, and fails the run
# only when it stopped with an error instead of failing its assertion. A
# skipped test counts as failed, because nothing here may be skipped.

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
    if {$name in $misses && $name ni $stopped} {
        puts "listed miss: $name"
    } elseif {$name in $misses} {
        puts "FAILED: $name (a listed miss that stopped with an error instead of failing its assertion)"
        incr unlisted
    } else {
        puts "FAILED: $name"
        incr unlisted
    }
}
file delete -force $scratch
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unlisted > 0 || [llength $passed] == 0}]
