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
