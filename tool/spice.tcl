# ----------------------------------------------------------------------------
# spice.tcl  reading of SPICE netlists
# ----------------------------------------------------------------------------

namespace eval spice {}

# Lines of a netlist with continuations joined and comments dropped
proc spice::lines {path} {
    set file [open $path]
    set text [read $file]
    close $file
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

# Subcircuits of a netlist: name -> list of instances, each {model nets}
proc spice::subcircuits {path} {
    set circuits [dict create]
    set current ""
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set circuits $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $first]} {
            # The model is the last word that is not a parameter
            set names {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend names $word
            }
            dict lappend circuits $current [list [lindex $names end] [lrange $names 0 end-1]]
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
