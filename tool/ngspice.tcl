# ----------------------------------------------------------------------------
# ngspice.tcl  batch ngspice runs and strict reading of results
# ----------------------------------------------------------------------------

namespace eval ngspice {
    variable root   [file join [file dirname [file dirname [file normalize [info script]]]] \
        build runs]
    variable binary ngspice

    # Runs made so far and their summed wall time, for the speed line
    variable count   0
    variable seconds 0.0

    # Iteration limits, so that a run ends on a count and never on a clock
    variable limits {
        itl1       100
        itl2        50
        itl4        10
        itl6        10
        gminsteps   10
    }

    # Conductance that ngspice puts across every junction, its default
    # written out. At 2.4 V on PD it carries about 2.4 pA a junction, about
    # fifty times the photodiode's own leakage at tt (50 fA), so a deck that
    # leaves PD floating for microseconds sees that current as leakage.
    variable gmin 1e-12

    # Settings read by ngspice from .spiceinit in the run folder; wrdata
    # writes one time column and a header, as ngspice::read_table needs
    variable init {
        ngbehavior     hsa
        ng_nomodcheck  {}
        num_threads    1
        rndseed        1
        numdgt         12
        wr_singlescale {}
        wr_vecnames    {}
    }
}

# ---- decks -----------------------------------------------------------------

# Folder of the kit's combined ngspice models
proc ngspice::kit_folder {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk libs.tech combined]
}

# Lines of the kit library's section for one corner, its includes made
# absolute. They stand in for ".lib sky130.lib.spice CORNER", which makes
# ngspice parse every section of the library (about 6 s against 0.2 s).
proc ngspice::kit_library {corner} {
    set folder [ngspice::kit_folder]
    set path [file join $folder sky130.lib.spice]
    set text [common::read_file $path "ngspice: kit library"]
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".lib" && [lindex $words 1] eq $corner} {
            set inside 1
        } elseif {$inside && $first eq ".endl"} {
            return [join $lines \n]
        } elseif {$inside && $first eq ".include"} {
            set include [string trim [lindex $words 1] {"'}]
            lappend lines ".include [file join $folder $include]"
        } elseif {$inside && $first eq ".param"} {
            lappend lines [string trim $line]
        }
    }
    error "ngspice: kit library $path has no complete section $corner"
}

# Full deck text from a title, circuit text and control text; its first
# .options line states the iteration limits and gmin
proc ngspice::deck {title circuit commands} {
    variable limits
    variable gmin
    set options {}
    dict for {name value} $limits {
        lappend options $name=$value
    }
    lappend options gmin=$gmin
    set lines [list "* $title" ".options [join $options]"]
    foreach line [split "$circuit\n.control\n$commands\n.endc\n.end" \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return [join $lines \n]\n
}

# The gmin that the .options lines of a deck's LINES state, or an error
# naming WHAT when they state it other than once
proc ngspice::stated_gmin {lines what} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".options"} {
            continue
        }
        foreach word [lrange $words 1 end] {
            if {[regexp -nocase {^gmin=(.*)$} $word -> value]} {
                lappend found [common::si "$what: gmin" $value]
            }
        }
    }
    if {[llength $found] != 1} {
        error "$what states gmin [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Control lines that append scalars to the results file, 20 names a line,
# because ngspice drops a long print line without an error
proc ngspice::print_results {names} {
    set lines {}
    for {set i 0} {$i < [llength $names]} {incr i 20} {
        lappend lines "print [join [lrange $names $i [expr {$i + 19}]]] >> results.txt"
    }
    return [join $lines \n]
}

# ---- runs ------------------------------------------------------------------

# Write the deck into a fresh run folder build/runs/NAME, run ngspice there
# and return the folder, which then holds deck.sp, .spiceinit, ngspice.log
# and what the deck wrote
proc ngspice::run {name text} {
    variable root
    variable binary
    variable init
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "ngspice: run name '$name' is not a plain word"
    }
    set folder [file normalize [file join $root $name]]
    file delete -force $folder
    file mkdir $folder

    set file [open [file join $folder deck.sp] w]
    puts -nonewline $file $text
    close $file
    set file [open [file join $folder .spiceinit] w]
    dict for {setting value} $init {
        puts $file [expr {$value eq "" ? "set $setting" : "set $setting=$value"}]
    }
    close $file

    # ngspice reads .spiceinit from its working folder only
    variable count
    variable seconds
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set failed [catch {exec $binary -b deck.sp > ngspice.log 2>@1} message]
    incr count
    set seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
    cd $here
    if {$failed} {
        error "ngspice: run $name failed ($message), see $folder/ngspice.log"
    }

    # Control-block errors and aborted analyses leave the exit code at zero
    set log [common::read_file [file join $folder ngspice.log] "ngspice: log"]
    foreach line [split $log \n] {
        if {[regexp {Error|aborted|Timestep too small|doAnalyses:} $line]} {
            error "ngspice: run $name reported '[string trim $line]', see $folder/ngspice.log"
        }
    }
    return $folder
}

# Log text of a run FOLDER, with an error naming WHAT when a transient ramp
# stood in for the operating point. ngspice falls back to the ramp when
# Newton's method fails, and the ramp leaves the floating follower sources
# of the idle rows elsewhere, which moves every level that follows.
proc ngspice::operating_point {folder what} {
    set text [common::read_file [file join $folder ngspice.log] "ngspice: log"]
    if {[string first "Transient op started" $text] >= 0} {
        error "$what: the operating point did not converge and ngspice fell back to a\
            transient ramp, which starts the idle rows elsewhere; see $folder/ngspice.log"
    }
    return $text
}

# ---- results ---------------------------------------------------------------

# A decimal number written by ngspice, as a real; WHAT names it in the error
proc ngspice::number {what value} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
        error "$what is not finite: $value"
    }
    if {![regexp $number $value] || ![string is double -strict $value]} {
        error "$what is not a number: $value"
    }
    if {abs($value) > 1.7976931348623157e308} {
        error "$what is not finite: $value"
    }
    return [expr {double($value)}]
}

# Values of NAMES from a file of "name = number" lines: name -> value
# Blank lines and "*" comment lines are allowed, every other line must parse.
proc ngspice::read_values {path names} {
    set text [common::read_file $path "ngspice: results file"]

    set values [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "ngspice: $path line $index does not parse: '$line'"
        }
        set value [ngspice::number "ngspice: $path value of $name" $value]
        if {[dict exists $values $name]} {
            error "ngspice: $path gives $name twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice: $path has no value for $name"
        }
    }
    return $values
}

# Values of NAMES printed in TEXT, the log at PATH: name -> list of values
# in the order printed. A line that names one of NAMES, in upper or lower
# case, must read "name = number" and is an error naming WHAT, PATH and
# the line otherwise. The log's other lines are passed over.
proc ngspice::printed {text path names what} {
    set values [dict create]
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$what: '$name' is not a plain name"
        }
        dict set values $name {}
    }
    set index 0
    foreach line [split $text \n] {
        incr index
        foreach name $names {
            if {![regexp -nocase "\\m$name\\M" $line]} {
                continue
            }
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=(.*)$} $line -> printed value]
                || $printed ne $name} {
                error "$what: $path line $index names $name but does not parse: '$line'"
            }
            dict lappend values $name \
                [ngspice::number "$what: $path line $index: $name" [string trim $value]]
        }
    }
    return $values
}

# Columns of a wrdata table written with wr_singlescale and wr_vecnames:
# name -> list of values. The header must name exactly NAMES after the
# scale, every row must hold one finite number a column, and the scale must
# rise.
proc ngspice::read_table {path scale names} {
    set lines [split [common::read_file $path "ngspice: table"] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [concat $scale $names]} {
        error "ngspice: table $path has columns '$header', not '[concat $scale $names]'"
    }
    set columns [concat $scale $names]
    set width [llength $columns]
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set last {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "ngspice: table $path line $index has [llength $values] values, not $width"
        }
        set values [lmap name $columns value $values {
            ngspice::number "ngspice: table $path line $index: $name" $value
        }]
        set x [lindex $values 0]
        if {$last ne "" && $x <= $last} {
            error "ngspice: table $path line $index: $scale does not rise ($x after $last)"
        }
        set last $x
        foreach name $columns value $values {
            dict lappend table $name $value
        }
    }
    if {$last eq ""} {
        error "ngspice: table $path has no rows"
    }
    return $table
}

# Run a deck and read its results
proc ngspice::simulate {name text names} {
    set folder [ngspice::run $name $text]
    return [ngspice::read_values [file join $folder results.txt] $names]
}
