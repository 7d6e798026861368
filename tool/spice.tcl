# ----------------------------------------------------------------------------
# spice.tcl  reading of SPICE netlists
# ----------------------------------------------------------------------------

namespace eval spice {}

# Lines of a netlist with continuations joined and comments dropped
proc spice::lines {path} {
    set text [common::read_file $path netlist]
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Element lines inside subcircuits, each a dict of cell, ports (of the cell),
# element (its name, lower case), nets (the words without "=") and settings
# (lower-case key -> value)
proc spice::elements {path} {
    set elements {}
    set cell ""
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell  [lindex $words 1]
            set ports [lrange $words 2 end]
            lappend elements [dict create cell $cell ports $ports element .subckt \
                nets {} settings {}]
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell eq "" || [string index $first 0] eq "."} {
            continue
        }
        set nets {}
        set settings [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set settings [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        lappend elements [dict create cell $cell ports $ports element $first \
            nets $nets settings $settings]
    }
    return $elements
}

# Subcircuits of a netlist: name -> list of instances, each {model nets}
proc spice::subcircuits {path} {
    set circuits [dict create]
    foreach element [spice::elements $path] {
        set cell [dict get $element cell]
        set name [dict get $element element]
        if {$name eq ".subckt"} {
            dict set circuits $cell {}
        } elseif {[string index $name 0] eq "x"} {
            # The model is the last word that is not a parameter
            set nets [dict get $element nets]
            dict lappend circuits $cell [list [lindex $nets end] [lrange $nets 0 end-1]]
        }
    }
    return $circuits
}

# Kit devices under a subcircuit, flattened: model -> count
proc spice::device_counts {path top} {
    set circuits [spice::subcircuits $path]
    if {![dict exists $circuits $top]} {
        error "$path has no subcircuit $top"
    }
    return [spice::count_under $circuits $top]
}

proc spice::count_under {circuits name} {
    set counts [dict create]
    foreach instance [dict get $circuits $name] {
        set model [lindex $instance 0]
        if {[dict exists $circuits $model]} {
            dict for {inner n} [spice::count_under $circuits $model] {
                dict incr counts $inner $n
            }
        } else {
            dict incr counts $model
        }
    }
    return $counts
}
