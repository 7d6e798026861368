# ----------------------------------------------------------------------------
# tool.tcl  running the tool from a test
# ----------------------------------------------------------------------------

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
    bin aropixelsizer]

# Run the tool; returns its exit status and its output, stderr included
proc run_tool {args} {
    global tool
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Figures of the tool's output: name -> list of values, since a judged
# figure may be printed once for each start
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "unparsed line of the tool: '$line'"
        }
        dict lappend result $name $value
    }
    return $result
}

# Deck text that SCRIPT hands to ngspice::run first, run in the caller's
# frame with ngspice::run held back; the script stops there
proc captured_deck {script} {
    global captured
    set captured ""
    rename ngspice::run ngspice::held_run
    proc ngspice::run {name text} {
        set ::captured $text
        error "deck captured"
    }
    try {
        catch {uplevel 1 $script} message
    } finally {
        rename ngspice::run {}
        rename ngspice::held_run ngspice::run
    }
    if {$captured eq ""} {
        error "the script handed no deck to ngspice::run: $message"
    }
    return $captured
}
