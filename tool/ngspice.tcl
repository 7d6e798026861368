# ----------------------------------------------------------------------------
# ngspice.tcl  batch ngspice runs and strict reading of results
# ----------------------------------------------------------------------------
# A run lives in its own folder, build/runs/NAME, holding deck.sp, .spiceinit,
# ngspice.log and results.txt. The deck prints every result as a scalar with
# "print NAME >> results.txt"; ngspice::read_values reads that file back.

namespace eval ngspice {
    variable root   [file join [file dirname [file dirname [file normalize [info script]]]] \
        build runs]
    variable binary ngspice

    # Iteration limits, so that a run ends on a count and never on a clock
    variable limits {
        itl1       100
        itl2        50
        itl4        10
        itl6        10
        gminsteps   10
    }

    # Settings read by ngspice from .spiceinit in the run folder
    variable init {
        ngbehavior    hsa
        ng_nomodcheck {}
        num_threads   1
        rndseed       1
    }
}

# ---- decks ---------------------------------------------------------------------

# Folder of the kit's combined ngspice models
proc ngspice::kit_folder {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk libs.tech combined]
}

# Library line of the kit for one corner
proc ngspice::kit_library {corner} {
    set path [file join [ngspice::kit_folder] sky130.lib.spice]
    if {![file exists $path]} {
        error "ngspice: kit library $path is missing"
    }
    return ".lib $path $corner"
}

# Full deck text from a title, circuit text and control text
proc ngspice::deck {title circuit commands} {
    variable limits
    set options {}
    dict for {name value} $limits {
        lappend options $name=$value
    }
    set lines [list "* $title" ".options [join $options]"]
    foreach line [split "$circuit\n.control\n$commands\n.endc\n.end" \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return [join $lines \n]\n
}

# Control line that appends scalars to the results file
proc ngspice::print_results {names} {
    return "print [join $names] >> results.txt"
}

# ---- runs ---------------------------------------------------------------------

# Write the deck into a fresh run folder, run ngspice there, return the folder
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
    set here [pwd]
    cd $folder
    set failed [catch {exec $binary -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice: run $name failed ($message), see $folder/ngspice.log"
    }

    # Control-block errors leave the exit code at zero
    set file [open [file join $folder ngspice.log]]
    set log [read $file]
    close $file
    foreach line [split $log \n] {
        if {[string match Error* $line]} {
            error "ngspice: run $name reported '$line', see $folder/ngspice.log"
        }
    }
    return $folder
}

# ---- results ---------------------------------------------------------------------

# Values of NAMES from a file of "name = number" lines: name -> value
# Blank lines and "*" comment lines are allowed, every other line must parse.
proc ngspice::read_values {path names} {
    if {![file exists $path]} {
        error "ngspice: results file $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set values [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "ngspice: $path line $index does not parse: '$line'"
        }
        if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            error "ngspice: $path value of $name is not finite: $value"
        }
        if {![regexp $number $value] || ![string is double -strict $value]} {
            error "ngspice: $path value of $name is not a number: $value"
        }
        if {abs($value) > 1.7976931348623157e308} {
            error "ngspice: $path value of $name is not finite: $value"
        }
        if {[dict exists $values $name]} {
            error "ngspice: $path gives $name twice"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice: $path has no value for $name"
        }
    }
    return $values
}

# Run a deck and read its results
proc ngspice::simulate {name text names} {
    set folder [ngspice::run $name $text]
    return [ngspice::read_values [file join $folder results.txt] $names]
}
