# ----------------------------------------------------------------------------
# readout_find.tcl  devices and nodes of the readout found by connection
# ----------------------------------------------------------------------------

# ---- netlist ---------------------------------------------------------------

# Netlist with includes in place
proc readout::expand {path out} {
    set text [readout::inline $path 0]
    set file [open $out w]
    puts $file "* [file tail $path] with its includes in place"
    puts -nonewline $file $text
    close $file
    return $out
}

# Netlist text, includes nested
proc readout::inline {path depth} {
    if {$depth > 8} {
        error "readout: includes nest deeper than 8 at $path"
    }
    set result ""
    foreach line [split [common::read_file $path "readout: netlist"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] in {.include .inc}} {
            set included [string trim [lindex $words 1] {"'}]
            set included [file join [file dirname $path] $included]
            append result [readout::inline $included [expr {$depth + 1}]]
        } else {
            append result $line \n
        }
    }
    return $result
}

# ---- connection ------------------------------------------------------------

# Instances of a subcircuit
proc readout::instances {path cell model} {
    set ports [lmap port [devices::ports $path $model] {string tolower $port}]
    set found {}
    foreach element [spice::elements $path] {
        set nets [dict get $element nets]
        if {[dict get $element cell] ne $cell || [dict get $element element] eq ".subckt"
            || [lindex $nets end] ne $model} {
            continue
        }
        set nets [lrange $nets 0 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "readout: [dict get $element element] in $cell has [llength $nets]\
                nets, $model has [llength $ports] ports"
        }
        set connections [dict create]
        foreach port $ports net $nets {
            dict set connections $port [string tolower $net]
        }
        lappend found [dict create instance [dict get $element element] \
            connections $connections]
    }
    return $found
}

# Instances with PORT on NET
proc readout::on_net {found port net} {
    set net [devices::net_of $net]
    set result {}
    foreach instance $found {
        if {[devices::net_of [dict get $instance connections $port]] eq $net} {
            lappend result $instance
        }
    }
    return $result
}

# Only element of a list
proc readout::only {list what} {
    if {[llength $list] == 0} {
        error "readout: no $what"
    }
    if {[llength $list] > 1} {
        error "readout: more than one $what:\
            [join [lmap item $list {dict get $item instance}] {, }]"
    }
    return [lindex $list 0]
}

# Net on the other diffusion of a device found from one side
proc readout::far {device} {
    return [dict get $device [expr {[dict get $device side] eq "d" ? "source" : "drain"}]]
}

# The one net of a list, or an error that begins with WHAT and names them
proc readout::one_net {nets what} {
    set nets [lsort -unique $nets]
    if {[llength $nets] != 1} {
        error "readout: $what [join $nets {, }], not on one net"
    }
    return [lindex $nets 0]
}

# Node of NET in the innermost scope. A port is followed out to the net
# of the enclosing scope, so SCOPES run innermost first.
proc readout::node {scopes net} {
    set net [string tolower $net]
    foreach scope $scopes {
        if {$net ni [dict get $scope ports]} {
            return [dict get $scope prefix].$net
        }
        set net [dict get $scope connections $net]
    }
    return $net
}

# Scope of an instance
proc readout::scope {path prefix model connections} {
    return [dict create prefix $prefix \
        ports [lmap port [devices::ports $path $model] {string tolower $port}] \
        connections $connections]
}

# Devices with paths and nodes
proc readout::placed {path cell found prefix scopes} {
    set elements [dict create]
    foreach element [spice::elements $path] {
        if {[dict get $element cell] eq $cell} {
            dict set elements [dict get $element element] [dict get $element nets]
        }
    }
    return [lmap device $found {
        set nets [lrange [dict get $elements [dict get $device instance]] 0 3]
        dict set device bsim [devices::bsim_path $prefix $device]
        dict set device nodes [lmap net $nets {readout::node $scopes $net}]
        set device
    }]
}

# ---- devices ---------------------------------------------------------------

# Devices of the measured column. An extracted core is flat: it holds the
# kit devices themselves and no instance of the array or the columns.
proc readout::find {path} {
    variable cells
    dict with cells {}
    devices::ports $path $core
    set elements {}
    set models {}
    foreach element [spice::elements $path] {
        if {[dict get $element cell] eq $core && [dict get $element element] ne ".subckt"} {
            lappend elements $element
            lappend models [lindex [dict get $element nets] end]
        }
    }
    if {$array ni $models && $column ni $models} {
        return [readout::find_flat $path $elements]
    }
    return [readout::find_hierarchy $path]
}

# Devices of the measured column in the hierarchy of the schematic
proc readout::find_hierarchy {path} {
    variable cells
    variable row
    variable output
    dict with cells {}
    set fet $devices::fet_model
    foreach cell [list $pixel $array $column $core] {
        devices::ports $path $cell
    }
    set out [string tolower $output]

    # Column and array
    set place "in $core of $path"
    set columns [readout::instances $path $core $column]
    set measured [readout::only [readout::on_net $columns outs $out] \
        "$column with OUTS on $output $place"]
    set col_net [dict get $measured connections col]
    set arrays [readout::instances $path $core $array]
    set grid [readout::only $arrays "$array $place"]

    # Array ports of row and column
    set sel_port ""
    set col_port ""
    dict for {port net} [dict get $grid connections] {
        if {[devices::net_of $net] eq [string tolower $row]} {
            set sel_port $port
        }
        if {[devices::net_of $net] eq [devices::net_of $col_net]} {
            set col_port $port
        }
    }
    if {$sel_port eq "" || $col_port eq ""} {
        error "readout: $array [dict get $grid instance] $place is not on both\
            $row and the column net $col_net"
    }

    # Pixels of the row
    set pixels [readout::instances $path $array $pixel]
    set row_pixels [readout::on_net $pixels sel $sel_port]
    set chosen [readout::only [readout::on_net $row_pixels col $col_port] \
        "$pixel on $sel_port and $col_port in $array of $path"]

    # Scopes from the top. Xcore puts each port on a net of its own name.
    set core_ports [lmap port [devices::ports $path $core] {string tolower $port}]
    set identity [dict create]
    foreach port $core_ports {
        dict set identity $port $port
    }
    set core_scope [readout::scope $path xcore $core $identity]
    set array_prefix xcore.[dict get $grid instance]
    set array_scope [readout::scope $path $array_prefix $array [dict get $grid connections]]
    set column_scope [readout::scope $path xcore.[dict get $measured instance] $column \
        [dict get $measured connections]]
    set pixel_scopes {}
    foreach item $pixels {
        dict set pixel_scopes [dict get $item instance] [list [readout::scope $path \
            $array_prefix.[dict get $item instance] $pixel [dict get $item connections]] \
            $array_scope $core_scope]
    }

    # Nodes of the measured pixel
    set scopes [dict get $pixel_scopes [dict get $chosen instance]]
    set result [dict create \
        pd      [readout::node $scopes PD] \
        row_pds [lmap item $row_pixels {
                    if {[dict get $item instance] eq [dict get $chosen instance]} continue
                    readout::node [dict get $pixel_scopes [dict get $item instance]] PD
                }] \
        pds     [lmap item $pixels {
                    readout::node [dict get $pixel_scopes [dict get $item instance]] PD
                }] \
        col     [readout::node [list $core_scope] $col_net] \
        out     $out]

    # Follower M2 fingers
    set m2 [devices::fets_between $path $pixel $fet PD VDD]
    if {[llength $m2] == 0} {
        error "readout: no follower M2 (gate on PD, one diffusion on VDD) in $pixel of $path"
    }
    set follower [readout::one_net [lmap device $m2 {readout::far $device}] \
        "the fingers of M2 in $pixel of $path have their sources on"]

    # Access device M3
    set m3 [devices::fets_between $path $pixel $fet SEL $follower]
    if {[llength $m3] == 0} {
        error "readout: no access device M3 (gate on SEL, one diffusion on the\
            follower source $follower) in $pixel of $path"
    }
    readout::one_net [lmap device $m3 {readout::far $device}] \
        "the access devices M3 in $pixel of $path have their other diffusions on"

    # Column bias M4
    set m4 [devices::column_bias $path $column]
    if {[llength $m4] == 0} {
        error "readout: no column bias M4 (gate on VBN, drain on COL, source on VSS)\
            in $column of $path"
    }

    # Bias reference MB
    set mb [devices::fets_between $path $core $fet IBN IBN]
    if {[llength $mb] == 0} {
        error "readout: no bias reference MB (gate and drain on IBN) in $core of $path"
    }

    # Paths and nodes
    set top [dict get [lindex $scopes 0] prefix]
    dict set result m2 [readout::placed $path $pixel $m2 $top $scopes]
    dict set result m3 [readout::placed $path $pixel $m3 $top $scopes]
    dict set result m4 [readout::placed $path $column $m4 \
        [dict get $column_scope prefix] [list $column_scope $core_scope]]
    dict set result mb [readout::placed $path $core $mb xcore [list $core_scope]]
    return $result
}

# ---- flat netlist ----------------------------------------------------------

# Node of a piece in the deck: a port of the core is the net of the same
# name outside Xcore, any other piece a node inside it
proc readout::flat_node {ports piece} {
    set piece [string tolower $piece]
    if {$piece in $ports} {
        return $piece
    }
    return xcore.$piece
}

# FETs of the flat core as dicts of devices::fets_between, the side left
# empty, with their nodes in the deck and their BSIM4 paths
proc readout::flat_fets {elements ports} {
    set fet $devices::fet_model
    set found {}
    foreach element $elements {
        set name [dict get $element element]
        set nets [dict get $element nets]
        if {[string index $name 0] ne "x" || [llength $nets] != 5 || [lindex $nets end] ne $fet} {
            continue
        }
        set pieces [lrange $nets 0 3]
        lassign [lmap piece $pieces {devices::net_of $piece}] drain gate source bulk
        set device [dict create instance $name side "" drain $drain gate $gate \
            source $source bulk $bulk settings [dict get $element settings] \
            nodes [lmap piece $pieces {readout::flat_node $ports $piece}]]
        dict set device bsim [devices::bsim_path xcore $device]
        lappend found $device
    }
    return $found
}

# FETs with one diffusion on NET, side set to it, the gate on GATE and the
# other diffusion on OTHER; an empty GATE or OTHER takes any net
proc readout::flat_between {fets gate net other} {
    set found {}
    foreach device $fets {
        if {$gate ne "" && [dict get $device gate] ne $gate} {
            continue
        }
        foreach side {d s} diffusion {drain source} opposite {source drain} {
            set far [dict get $device $opposite]
            if {[dict get $device $diffusion] eq $net && $far ne $net
                && ($other eq "" || $far eq $other)} {
                dict set device side $side
                lappend found $device
            }
        }
    }
    return $found
}

# Devices of the measured column in a flat core. Nets are found by the
# devices on them, so the extracted pieces of a net count as one.
proc readout::find_flat {path elements} {
    variable cells
    variable row
    variable output
    set core [dict get $cells core]
    set place "in $core of $path"
    set ports [lmap port [devices::ports $path $core] {string tolower $port}]
    set select [string tolower $row]
    set out [string tolower $output]

    # Nets and nodes of the core
    set nets [dict create]
    set nodes [dict create]
    foreach element $elements {
        foreach node [lrange [dict get $element nets] 0 end-1] {
            set node [string tolower $node]
            dict set nets [devices::net_of $node] 1
            dict set nodes $node 1
        }
    }
    foreach net [list $select $out vdd vss ibn shs] {
        if {![dict exists $nets $net]} {
            error "readout: no net [string toupper $net] $place"
        }
    }
    set fets [readout::flat_fets $elements $ports]

    # Column net from the signal sample switch
    set switches [readout::flat_between $fets shs $out ""]
    if {[llength $switches] == 0} {
        error "readout: no sample switch (gate on SHS, one diffusion on $output) $place"
    }
    set col [readout::one_net [lmap device $switches {readout::far $device}] \
        "the sample switches on $output $place have their other diffusions on"]

    # Access device M3
    set m3 [readout::flat_between $fets $select $col ""]
    if {[llength $m3] == 0} {
        error "readout: no access device M3 (gate on $row, one diffusion on the column net\
            $col) $place"
    }
    set follower [readout::one_net [lmap device $m3 {readout::far $device}] \
        "the access devices M3 on $row and $col $place have their other diffusions on"]

    # Follower M2 fingers, all the devices on PD and VDD
    set fingers [readout::flat_between $fets "" $follower vdd]
    if {[llength $fingers] == 0} {
        error "readout: no follower M2 (one diffusion on the follower source $follower,\
            the other on VDD) $place"
    }
    set pd [readout::one_net [lmap device $fingers {dict get $device gate}] \
        "the followers on $follower $place have their gates on"]
    set m2 [readout::flat_between $fets $pd vdd ""]
    readout::one_net [lmap device $m2 {readout::far $device}] \
        "the fingers of M2 $place have their sources on"

    # Column bias M4
    set m4 [readout::flat_between $fets ibn $col vss]
    if {[llength $m4] == 0} {
        error "readout: no column bias M4 (gate on IBN, drain on the column net $col,\
            source on VSS) $place"
    }

    # Bias reference MB
    set mb [readout::flat_between $fets ibn ibn ""]
    if {[llength $mb] == 0} {
        error "readout: no bias reference MB (gate and drain on IBN) $place"
    }

    # Photodiodes: the gates of every follower, that is a device on VDD
    # whose source carries an access device of some row
    set rows [lsearch -all -inline -regexp $ports {^sel[0-9]+$}]
    set access [dict create]
    foreach device $fets {
        if {[dict get $device gate] in $rows} {
            foreach diffusion {drain source} {
                dict lappend access [dict get $device $diffusion] [dict get $device gate]
            }
        }
    }
    set pds {}
    set row_pds {}
    foreach device [readout::flat_between $fets "" vdd ""] {
        set source [readout::far $device]
        if {![dict exists $access $source]} {
            continue
        }
        set gate [dict get $device gate]
        lappend pds $gate
        if {$select in [dict get $access $source] && $gate ne $pd} {
            lappend row_pds $gate
        }
    }

    # Nodes named as their nets
    set node [list readout::flat_named $nodes $ports $place]
    return [dict create \
        pd      [{*}$node $pd] \
        row_pds [lmap net [lsort -unique -dictionary $row_pds] {{*}$node $net}] \
        pds     [lmap net [lsort -unique -dictionary $pds] {{*}$node $net}] \
        col     [{*}$node $col] \
        out     $out \
        m2      $m2 \
        m3      $m3 \
        m4      $m4 \
        mb      $mb]
}

# Node of the piece named as its net NET
proc readout::flat_named {nodes ports place net} {
    if {![dict exists $nodes $net]} {
        error "readout: the net $net has no node of its own name $place"
    }
    return [readout::flat_node $ports $net]
}

# Device name in notes (xcore.xc1.xm4)
proc readout::short {bsim} {
    regsub {^[a-z]\.} $bsim {} name
    regsub {\.[a-z]sky130_[a-z0-9_]+$} $name {} name
    return $name
}
