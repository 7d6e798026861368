# ----------------------------------------------------------------------------
# readout_results.tcl  reading of the readout noise run's results
# ----------------------------------------------------------------------------

# ---- results ---------------------------------------------------------------

# Scalars of a results file
proc readout::read_results {path names} {
    return [ngspice::read_values $path $names]
}

# Spectrum of one judged device
proc readout::read_spectrum {path name bsim corner} {
    set what "$name ([readout::short $bsim]) at corner $corner"
    if {[catch {ngspice::read_table $path frequency {thermal flicker}} table]} {
        error "readout: the noise density of $what cannot be read: $table"
    }
    foreach part {thermal flicker} {
        foreach f [dict get $table frequency] value [dict get $table $part] {
            if {!($value > 0.0)} {
                error "readout: the kit gives $what a $part noise density of\
                    $value V^2/Hz at [format %g $f] Hz"
            }
        }
    }
    return $table
}

# Printed values of a file of "name = value" lines: name -> value as
# written. Blank lines and "*" comment lines are allowed, every other line
# must parse, each name once, its value a number or nan or inf, which are
# kept for the caller to name.
proc readout::printed {path} {
    set values [dict create]
    set index 0
    foreach line [split [common::read_file $path "readout: printed values"] \n] {
        incr index
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "readout: $path line $index does not parse: '$line'"
        }
        if {![regexp -nocase {^[-+]?(nan|inf|infinity)$} $value]} {
            ngspice::number "readout: $path line $index: $name" $value
        }
        if {[dict exists $values $name]} {
            error "readout: $path gives $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# Finite and above zero
proc readout::positive {value} {
    if {[catch {ngspice::number value $value} number]} {
        return 0
    }
    return [expr {$number > 0.0}]
}

# Integrated output noise by device
proc readout::integrals {path} {
    set values [dict create]
    dict for {name value} [readout::printed $path] {
        if {[string match onoise_total.* $name]} {
            dict set values [string range $name [string length onoise_total.] end] $value
        }
    }
    return $values
}

# Devices with unavailable integrals
proc readout::unavailable {integrals} {
    set result [dict create]
    dict for {name value} $integrals {
        if {[string first .xcore. .$name] < 0} {
            continue
        }
        if {![catch {ngspice::number value $value} number] && $number >= 0.0} {
            continue
        }

        # A part's name is its device's name and one more word
        set device $name
        set part total
        set parent [join [lrange [split $name .] 0 end-1] .]
        if {[dict exists $integrals $parent]} {
            set device $parent
            set part [lindex [split $name .] end]
        }
        dict lappend result $device [list $part $value]
    }
    return $result
}

# Noise outside the channel parts
proc readout::other_parts {integrals judged} {
    set sum 0.0
    foreach entry $judged {
        if {[dict get $entry role] eq "mb"} {
            continue
        }
        set bsim [dict get $entry bsim]
        foreach name [list $bsim $bsim.id $bsim.1overf] {
            if {![dict exists $integrals $name]} {
                error "readout: the integrated noise has no line for $name"
            }
            eq9::finite $name [dict get $integrals $name]
        }
        set sum [expr {$sum + [dict get $integrals $bsim] - [dict get $integrals $bsim.id]
            - [dict get $integrals $bsim.1overf]}]
    }
    return $sum
}

# Output noise of the wiring resistors under the core, V^2 at OUTS
proc readout::wiring {path} {
    set sum 0.0
    dict for {name value} [readout::printed $path] {
        if {![regexp {^onoise_total_r\.xcore\.[^.]+$} $name]
            || [regexp {_(thermal|1overf)$} $name]} {
            continue
        }
        set number [ngspice::number "readout: $name" $value]
        if {$number < 0.0} {
            error "readout: $name is negative: $value V^2"
        }
        set sum [expr {$sum + $number}]
    }
    return $sum
}
