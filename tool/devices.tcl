# ----------------------------------------------------------------------------
# devices.tcl  kit devices found by their connections
# ----------------------------------------------------------------------------
# Extracted devices are renumbered, so a device is found by the nets on its
# terminals. Extracted nets carry pieces such as pd__label0xt3; the net is
# the part before "__", compared without case.

namespace eval devices {
    variable fet_model sky130_fd_pr__nfet_g5v0d10v5

    # MiM capacitor: model, typical densities (F/um2, F/um) and side limits (um)
    variable mim_model     sky130_fd_pr__cap_mim_m3_1
    variable mim_area      2.0e-15
    variable mim_perimeter 0.19e-15
    variable mim_sides     {2.0 30.0}
}

# Net of a node: pd__label0xt3 -> pd
proc devices::net_of {node} {
    regsub {__.*$} $node {} net
    return [string tolower $net]
}

# Ports of subcircuit CELL in a netlist, as written
proc devices::ports {path cell} {
    foreach element [spice::elements $path] {
        if {[dict get $element element] eq ".subckt" && [dict get $element cell] eq $cell} {
            return [dict get $element ports]
        }
    }
    error "devices: $path has no subcircuit $cell"
}

# FETs of MODEL inside CELL whose gate is on GATE and one diffusion on NET.
# Each is a dict: instance (lower case), side (d or s, the diffusion on NET),
# drain, gate, source, bulk (nets) and settings (lower-case key -> value).
proc devices::fets_between {path cell model gate net} {
    set gate [string tolower $gate]
    set net  [string tolower $net]
    set found {}
    foreach element [spice::elements $path] {
        if {[dict get $element cell] ne $cell || [dict get $element element] eq ".subckt"} {
            continue
        }
        set name [dict get $element element]
        set nets [dict get $element nets]
        if {[string index $name 0] ne "x" || [llength $nets] != 5
            || [lindex $nets end] ne $model} {
            continue
        }
        lassign [lmap node [lrange $nets 0 3] {devices::net_of $node}] drain g source bulk
        if {$g ne $gate} {
            continue
        }
        foreach side {d s} diffusion [list $drain $source] other [list $source $drain] {
            if {$diffusion eq $net && $other ne $net} {
                lappend found [dict create instance $name side $side drain $drain \
                    gate $g source $source bulk $bulk settings [dict get $element settings]]
            }
        }
    }
    return $found
}

# Column bias devices of CELL: gate on VBN, one diffusion on COL and the
# other on VSS, as dicts of devices::fets_between
proc devices::column_bias {path cell} {
    variable fet_model
    set found {}
    foreach device [devices::fets_between $path $cell $fet_model VBN COL] {
        set other [dict get $device [expr {[dict get $device side] eq "d" ? "source" : "drain"}]]
        if {$other eq "vss"} {
            lappend found $device
        }
    }
    return $found
}

# The one column bias device of CELL in the netlist at PATH, or an error
# when there is none or more than one
proc devices::column_bias_device {path cell} {
    if {![file exists $path]} {
        error "devices: column netlist $path is missing"
    }
    devices::ports $path $cell
    set found [devices::column_bias $path $cell]
    if {[llength $found] == 0} {
        error "devices: no column bias (gate on VBN, drain on COL, source on VSS)\
            in $cell of $path"
    }
    if {[llength $found] > 1} {
        set names [lmap device $found {dict get $device instance}]
        error "devices: more than one column bias in $cell of $path: [join $names {, }]"
    }
    return [lindex $found 0]
}

# Instance line NAME of a copy of DEVICE with its own settings, each of its
# terminals moved to the net that NETS (net -> net) gives its net
proc devices::copy_line {name device nets} {
    variable fet_model
    set terminals {}
    foreach terminal {drain gate source bulk} {
        set net [dict get $device $terminal]
        if {![dict exists $nets $net]} {
            error "devices: [dict get $device instance] has its $terminal on $net,\
                not on one of [join [dict keys $nets] {, }]"
        }
        lappend terminals [dict get $nets $net]
    }
    set settings [dict get $device settings]
    foreach key {w l} {
        if {![dict exists $settings $key]} {
            error "devices: [dict get $device instance] has no $key"
        }
    }
    set words [lmap {key value} $settings {string cat $key = $value}]
    return "$name [join $terminals] $fet_model [join $words]"
}

# The reset device of the pixel: gate on RST, one diffusion on PD
proc devices::reset_device {path {cell aps_pixel}} {
    variable fet_model
    if {![file exists $path]} {
        error "devices: netlist $path is missing"
    }
    devices::ports $path $cell
    set found [devices::fets_between $path $cell $fet_model RST PD]
    if {[llength $found] == 0} {
        error "devices: no reset device (gate on RST, one diffusion on PD) in $cell of $path"
    }
    if {[llength $found] > 1} {
        set names [lmap device $found {dict get $device instance}]
        error "devices: more than one reset device in $cell of $path: [join $names {, }]"
    }
    set device [lindex $found 0]
    foreach key {w l} {
        if {![dict exists $device settings $key]} {
            error "devices: reset device [dict get $device instance] has no $key"
        }
    }
    return $device
}

# Settings of a device as seen from NET: the diffusion on NET becomes the
# source (as, ps), the other the drain (ad, pd)
proc devices::settings_from_source {device} {
    set settings [dict get $device settings]
    if {[dict get $device side] eq "s"} {
        return $settings
    }
    set pairs {ad as as ad pd ps ps pd nrd nrs nrs nrd}
    set swapped [dict create]
    dict for {key value} $settings {
        if {[dict exists $pairs $key]} {
            set key [dict get $pairs $key]
        }
        dict set swapped $key $value
    }
    return $swapped
}

# Path of the kit's inner BSIM4 device of an instance under a top instance
proc devices::bsim_path {top device {model ""}} {
    variable fet_model
    if {$model eq ""} {
        set model $fet_model
    }
    return "m.$top.[dict get $device instance].m$model"
}

# Copy of a netlist at OUT, headed by the comment NOTE, with the line of one
# device of CELL replaced by what TRANSFORM (a command prefix) returns for
# its words; continuation lines are joined
proc devices::rewrite {path cell device transform note out} {
    set inside ""
    set changed 0
    set lines {}
    foreach line [spice::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside eq $cell && $first eq [dict get $device instance]} {
            set line [join [{*}$transform $words]]
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "devices: [dict get $device instance] of $cell found $changed times in $path"
    }
    set file [open $out w]
    puts $file "* [file tail $path] with [dict get $device instance] $note"
    puts $file [join $lines \n]
    close $file
    return $out
}

# Copy of a netlist with the length of one device of CELL set to LENGTH (um);
# for sizing attempts on a schematic
proc devices::with_length {path cell device length out} {
    if {![string is double -strict $length] || $length <= 0.0} {
        error "devices: length '$length' is not a positive number"
    }
    return [devices::rewrite $path $cell $device [list devices::set_length $length] \
        "at L = $length um" $out]
}

proc devices::set_length {length words} {
    return [lmap word $words {regsub -nocase {^l=.*$} $word "l=$length"}]
}

# Copy of a netlist with one device of CELL made a pfet of MODEL with its
# body on BULK; for the pMOS reset variant. The diffusion on PD becomes the
# drain, the other the source.
proc devices::as_pfet {path cell device model bulk out} {
    return [devices::rewrite $path $cell $device \
        [list devices::pfet_words [dict get $device side] $model $bulk] \
        "made a $model, body on $bulk" $out]
}

proc devices::pfet_words {side model bulk words} {
    lassign [lrange $words 1 4] drain gate source
    set settings [lrange $words 6 end]
    if {$side eq "s"} {
        lassign [list $source $drain] drain source
        set pairs {ad as as ad pd ps ps pd nrd nrs nrs nrd}
        set settings [lmap word $settings {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]
                && [dict exists $pairs [string tolower $key]]} {
                set word [dict get $pairs [string tolower $key]]=$value
            }
            set word
        }]
    }
    return [list [lindex $words 0] $drain $gate $source $bulk $model {*}$settings]
}

# ---- MiM capacitors --------------------------------------------------------

# Capacitance of a MiM unit of W x L (um) at typical density, F
proc devices::mim_capacitance {width length} {
    variable mim_area
    variable mim_perimeter
    eq9::positive "MiM width" $width
    eq9::positive "MiM length" $length
    return [expr {$mim_area * $width * $length + 2.0 * $mim_perimeter * ($width + $length)}]
}

# Length (um, to 0.01 um) of a MiM unit of WIDTH (um) for CAPACITANCE (F)
proc devices::mim_length {capacitance width} {
    variable mim_area
    variable mim_perimeter
    variable mim_sides
    eq9::positive "MiM capacitance" $capacitance
    eq9::positive "MiM width" $width
    set length [expr {($capacitance - 2.0 * $mim_perimeter * $width)
        / ($mim_area * $width + 2.0 * $mim_perimeter)}]
    set length [expr {round($length * 100.0) / 100.0}]
    lassign $mim_sides least most
    if {$length < $least || $length > $most} {
        error "devices: a MiM unit of [format %.4g [expr {$capacitance * 1e12}]] pF at\
            W = $width um needs L = $length um, outside $least to $most um"
    }
    return $length
}

# MiM units of CELL in a netlist, each a dict of instance, nets, w and l
# (um); a unit with any other setting, or a side that is not a plain
# number, is an error
proc devices::mim_units {path cell} {
    variable mim_model
    set units {}
    foreach element [spice::elements $path] {
        set nets [dict get $element nets]
        if {[dict get $element cell] ne $cell || [lindex $nets end] ne $mim_model} {
            continue
        }
        set name [dict get $element element]
        set settings [dict get $element settings]
        if {[lsort [dict keys $settings]] ne {l w}} {
            error "devices: MiM unit $name of $cell in $path has settings\
                '[dict keys $settings]', not w and l"
        }
        foreach key {w l} {
            set value [dict get $settings $key]
            if {![string is double -strict $value] || !($value > 0.0)} {
                error "devices: MiM unit $name of $cell in $path has $key = $value,\
                    not a positive number of um"
            }
        }
        lappend units [dict create instance $name nets [lrange $nets 0 end-1] \
            w [expr {double([dict get $settings w])}] l [expr {double([dict get $settings l])}]]
    }
    return $units
}
