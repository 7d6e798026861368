# ----------------------------------------------------------------------------
# common.tcl  helpers shared by the tool's modules
# ----------------------------------------------------------------------------

namespace eval common {
    variable project [file dirname [file dirname [file normalize [info script]]]]

    # Row timing of the operation table, read by the tool and included by
    # the lag and pixel decks, and the names it must define
    variable row_timing_file [file join $project bench row_timing.sp]
    variable row_names {
        t_release t_edge t_shs t_shs_fall t_flash t_clamp_fall t_flash_end
        t_rst_fall t_shr t_shr_fall t_stop t_step t_max
    }

    # Bias current into IBN, included by the lag and pixel decks
    variable bias_file [file join $project bench bias.sp]

    # SPICE scale suffixes, longest first
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# ---- files -----------------------------------------------------------------

# Whole text of the file at PATH; WHAT names it in the error
proc common::read_file {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# PATH relative to the project folder where it lies inside it
proc common::relative {path} {
    variable project
    set parts [file split [file normalize $path]]
    set root [file split $project]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

# ---- numbers ---------------------------------------------------------------

# Magnitude of the difference of VALUE from REFERENCE, in percent of
# REFERENCE, which must be positive
proc common::error_pct {value reference} {
    eq9::finite value $value
    eq9::positive reference $reference
    return [expr {abs($value - $reference) / double($reference) * 100.0}]
}

# A SPICE number with an optional scale suffix (10n, 2.99u, 1meg), as a
# real; WHAT names it in the error
proc common::si {what text} {
    variable suffixes
    set value [string tolower [string trim $text]]
    set scale 1.0
    foreach {suffix factor} $suffixes {
        if {[string match *$suffix $value]
            && [string is double -strict [string range $value 0 end-[string length $suffix]]]} {
            set scale $factor
            set value [string range $value 0 end-[string length $suffix]]
            break
        }
    }
    if {![string is double -strict $value]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($value) * $scale}]
}

# ---- waveforms -------------------------------------------------------------

# PWL text from a flat list of time and value pairs
proc common::pwl {points} {
    return "pwl([join [lmap value $points {format %.9g $value}]])"
}

# Clock points of a step from FROM to TO at AT, over one EDGE
proc common::step {from to at edge} {
    return [list 0 $from  $at $from  [expr {$at + $edge}] $to]
}

# Clock points of a pulse from FROM to TO at RISE and back at FALL
proc common::pulse {from to rise fall edge} {
    return [list {*}[common::step $from $to $rise $edge] \
        $fall $to  [expr {$fall + $edge}] $from]
}

# Value of a trace at time T by linear interpolation; T must lie inside the
# trace, the last time within a relative 1e-12. WHAT names the trace.
proc common::value_at {times values t what} {
    if {[llength $times] == 0 || [llength $values] != [llength $times]} {
        error "$what: a trace needs equal lists of times and values"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end] * (1 + 1e-12)} {
        error "$what: time [format %.6g $t] s lies outside the trace,\
            [format %.6g [lindex $times 0]] to [format %.6g [lindex $times end]] s"
    }
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    return [eq9::interpolate $times $values $t]
}

# ---- row timing ------------------------------------------------------------

# Parameters of a bench include at PATH: name -> value. Every line that
# is not blank or a comment must be ".param name = number", each name once,
# and every name of NAMES present. WHAT names the file in the error.
proc common::params {path names what} {
    set values [dict create]
    set index 0
    foreach line [split [common::read_file $path $what] \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.param\s+([a-z_]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$what: $path line $index does not parse: '$line'"
        }
        if {[dict exists $values $name]} {
            error "$what: $path gives $name twice"
        }
        dict set values $name [common::si "$what: $name" $value]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what: $path has no $name"
        }
    }
    return $values
}

# Row timing: name -> seconds
proc common::row_timing {{path ""}} {
    variable row_timing_file
    variable row_names
    if {$path eq ""} {
        set path $row_timing_file
    }
    return [common::params $path $row_names "row timing"]
}

# Bias current into IBN (A)
proc common::ibn {{path ""}} {
    variable bias_file
    if {$path eq ""} {
        set path $bias_file
    }
    set current [dict get [common::params $path i_ibn "bias"] i_ibn]
    eq9::positive "bias current into IBN" $current
    return $current
}

# ---- output ----------------------------------------------------------------

# The speed note of a command started at START (clock milliseconds)
proc common::speed {start} {
    puts [format "# speed: %.2f s of wall time, %.2f s in %d ngspice runs" \
        [expr {([clock milliseconds] - $start) / 1000.0}] $ngspice::seconds $ngspice::count]
}
