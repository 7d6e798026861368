# ----------------------------------------------------------------------------
# readout.tcl  readout noise of the column and its hand terms
# ----------------------------------------------------------------------------
# Eqs. (22) to (24) of *Analysis of Temporal Noise in CMOS Photodiode Active
# Pixel Sensor*, in the notation of the architecture, Section 5.3. Needs
# spice, ngspice, setup, devices and eq9. Every PSD is one-sided.

namespace eval readout {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable core    [file join $project netlist aps_core4.spice]

    # Cells and the nets of the measured pixel (row 0, column 1)
    variable cells {
        pixel   aps_pixel
        array   aps_array4
        column  aps_column
        core    aps_core4
    }
    variable row     SEL0
    variable output  OUTS1

    # Row timing of the lag bench: port -> value at the readout point (H is
    # the supply) and the PWL points of the transient, if any. Row ports
    # are named without their row.
    variable clocks {
        sel   {H  {}}
        rst   {0  {0 0  3u 0  3.01u H  4u H  4.01u 0}}
        rstd  {H  {0 H  3u H  3.01u 0  3.1u 0  3.11u H}}
        clp   {0  {0 0  3u 0  3.01u H  3.09u H  3.1u 0}}
        shs   {H  {0 0  2u 0  2.01u H  2.99u H  3u 0}}
        shsb  {0  {0 H  2u H  2.01u 0  2.99u 0  3u H}}
        shr   {0  {0 0  6u 0  6.01u H  6.99u H  7u 0}}
        shrb  {H  {0 H  6u H  6.01u 0  6.99u 0  7u H}}
    }
    variable idle {
        sel   {0  {0 H  10n H  20n 0}}
        rst   {0  {}}
        rstd  {H  {}}
    }
    variable precharge   {0 1  10n 1  20n 0}
    variable tran_line   {tran 5n 7u 0 5n}
    variable options     {.options reltol=1e-6 vntol=1e-9 method=gear}

    # Previous frame on every photodiode, and the readout point below the
    # reset level, V
    variable start 0.5
    variable below 0.1

    # Bias current into IBN, A
    variable ibn 20e-6

    # Forcing resistor of the readout point, open in the transient, ohm
    variable open_resistance   1e16
    variable closed_resistance 1.0

    # Frequencies: the gain, the column capacitance, the .noise band
    # (points a decade) and the kit's channel noise
    variable gain_frequency  1e3
    variable c_frequency     1e4
    variable noise_band      {1e3 1e10 20}
    variable kit_frequency   1e6

    # Kit copies must reproduce the drain current of their device
    variable copy_tolerance 0.01

    # Operating-point parameters read of every judged device
    variable parameters {gm gmbs gds id}

    # Judged devices: role -> name in messages
    variable roles {
        m2  M2
        m3  M3
        m4  M4
        mb  MB
    }
}

# ---- netlist -----------------------------------------------------------------

# Copy of a netlist at OUT with every .include written in place, so that
# every cell below the core can be found by connection
proc readout::expand {path out} {
    set file [open $out w]
    puts $file "* [file tail $path] with its includes in place"
    puts -nonewline $file [readout::inline $path 0]
    close $file
    return $out
}

proc readout::inline {path depth} {
    if {$depth > 8} {
        error "readout: includes nest deeper than 8 at $path"
    }
    if {![file exists $path]} {
        error "readout: netlist $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set result ""
    foreach line [split $text \n] {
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

# Instances of subcircuit MODEL inside CELL, each a dict of instance and
# connections (port of MODEL -> net as written, both lower case)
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

# Instances of FOUND whose connection PORT is on NET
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

# The one element of LIST, or an error naming WHAT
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

# Node of NET seen from the innermost of SCOPES: a port is followed out to
# the net of the enclosing scope. Each scope is a dict of prefix, ports
# and connections (port -> net of the enclosing scope), innermost first.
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

# Scope of an instance of MODEL under PREFIX
proc readout::scope {path prefix model connections} {
    return [dict create prefix $prefix \
        ports [lmap port [devices::ports $path $model] {string tolower $port}] \
        connections $connections]
}

# Devices of FOUND (from devices::fets_between in CELL) with the paths of
# their BSIM4 devices under PREFIX and the nodes of drain, gate, source and
# body, as written in the netlist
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

# Devices and nodes of the measured column, found by connection in PATH:
# a dict of pd (node of the measured photodiode), row_pds (the other
# photodiodes of its row), pds (every photodiode), col (node of the
# column), out (node of the sampled output), and m2, m3, m4, mb (lists of
# devices of devices::fets_between, each with bsim, the path of its BSIM4
# device, and nodes, those of its drain, gate, source and body)
proc readout::find {path} {
    variable cells
    variable row
    variable output
    dict with cells {}
    set fet $devices::fet_model
    foreach cell [list $pixel $array $column $core] {
        devices::ports $path $cell
    }
    set out [string tolower $output]

    # Column and array of the core
    set place "in $core of $path"
    set columns [readout::instances $path $core $column]
    set measured [readout::only [readout::on_net $columns outs $out] \
        "$column with OUTS on $output $place"]
    set col_net [dict get $measured connections col]
    set arrays [readout::instances $path $core $array]
    set grid [readout::only $arrays "$array $place"]

    # Array ports on the measured row and column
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

    # Pixels of the row, and the measured one
    set pixels [readout::instances $path $array $pixel]
    set row_pixels [readout::on_net $pixels sel $sel_port]
    set chosen [readout::only [readout::on_net $row_pixels col $col_port] \
        "$pixel on $sel_port and $col_port in $array of $path"]

    # Scopes from the top, where Xcore puts each port on its own name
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

    # M2: every finger with its gate on PD and a diffusion on VDD
    set m2 [devices::fets_between $path $pixel $fet PD VDD]
    if {[llength $m2] == 0} {
        error "readout: no follower M2 (gate on PD, one diffusion on VDD) in $pixel of $path"
    }
    set sources [lsort -unique [lmap device $m2 {
        dict get $device [expr {[dict get $device side] eq "d" ? "source" : "drain"}]
    }]]
    if {[llength $sources] != 1} {
        error "readout: the fingers of M2 in $pixel of $path have their sources on\
            [join $sources {, }], not on one net"
    }
    set follower [lindex $sources 0]

    # M3: gate on SEL, a diffusion on the follower's source
    set m3 [devices::fets_between $path $pixel $fet SEL $follower]
    if {[llength $m3] == 0} {
        error "readout: no access device M3 (gate on SEL, one diffusion on the\
            follower source $follower) in $pixel of $path"
    }

    # M4: gate on VBN, drain on COL, source on VSS
    set m4 {}
    foreach device [devices::fets_between $path $column $fet VBN COL] {
        set other [dict get $device [expr {[dict get $device side] eq "d" ? "source" : "drain"}]]
        if {$other eq "vss"} {
            lappend m4 $device
        }
    }
    if {[llength $m4] == 0} {
        error "readout: no column bias M4 (gate on VBN, drain on COL, source on VSS)\
            in $column of $path"
    }

    # MB: diode-connected on IBN
    set mb [devices::fets_between $path $core $fet IBN IBN]
    if {[llength $mb] == 0} {
        error "readout: no bias reference MB (gate and drain on IBN) in $core of $path"
    }

    set top [dict get [lindex $scopes 0] prefix]
    dict set result m2 [readout::placed $path $pixel $m2 $top $scopes]
    dict set result m3 [readout::placed $path $pixel $m3 $top $scopes]
    dict set result m4 [readout::placed $path $column $m4 \
        [dict get $column_scope prefix] [list $column_scope $core_scope]]
    dict set result mb [readout::placed $path $core $mb xcore [list $core_scope]]
    return $result
}

# Name of a device in notes: m.xcore.xc1.xm4.msky130_fd_pr__nfet_g5v0d10v5 -> xcore.xc1.xm4
proc readout::short {bsim} {
    regsub {^[a-z]\.} $bsim {} name
    regsub {\.[a-z]sky130_[a-z0-9_]+$} $name {} name
    return $name
}

# ---- deck -------------------------------------------------------------------------

# Judged devices as a flat list of dicts: role, key (role_index), device
# and bsim; the kit copies are made of the first three roles
proc readout::judged {found} {
    set result {}
    foreach role {m2 m3 m4 mb} {
        set index 0
        foreach device [dict get $found $role] {
            lappend result [dict create role $role key ${role}_$index \
                device $device bsim [dict get $device bsim]]
            incr index
        }
    }
    return $result
}

# The entry of JUDGED under KEY
proc readout::entry {judged key} {
    foreach entry $judged {
        if {[dict get $entry key] eq $key} {
            return $entry
        }
    }
    error "readout: no judged device $key"
}

# Supplies, row clocks, precharge and the forced readout point
proc readout::circuit {context netlist found ibn} {
    variable clocks
    variable idle
    variable row
    variable precharge
    variable start
    variable options
    variable open_resistance
    variable cells
    set vdd [dict get $context vdd]
    set high [list H $vdd]
    set ports [devices::ports $netlist [dict get $cells core]]
    set nets [lmap port $ports {string tolower $port}]

    foreach port [list vdd vss ibn clp shs shsb shr shrb [string tolower $row]] {
        if {$port ni $nets} {
            error "readout: [dict get $cells core] has no port [string toupper $port]"
        }
    }
    set lines [list {*}[dict get $context header] ".include $netlist" $options \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Ibn   vdd  ibn  [format %.6g $ibn]"]

    # Row clocks. The other rows are selected until 20 ns, so that the
    # operating point finds their follower sources at the column level.
    regexp {[0-9]+$} $row measured
    foreach net $nets {
        if {[regexp {^(sel|rst|rstd)([0-9]+)$} $net -> kind index]} {
            set clock [dict get [expr {$index == $measured ? $clocks : $idle}] $kind]
        } elseif {[dict exists $clocks $net]} {
            set clock [dict get $clocks $net]
        } else {
            continue
        }
        lassign [string map $high $clock] dc points
        if {$points eq ""} {
            lappend lines "V$net  $net  0  $dc"
        } else {
            lappend lines "V$net  $net  0  dc $dc pwl($points)"
        }
    }

    # Previous frame on every photodiode and empty storage capacitors,
    # through switches that open at 20 ns and stay open at the readout point
    lappend lines "Vpre  pre  0  dc 0 pwl($precharge)" \
        "Vstart  start  0  $start" \
        ".model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16"
    set index 0
    foreach pd [dict get $found pds] {
        lappend lines "Spre$index  $pd  start  pre  0  precharge"
        incr index
    }
    foreach net $nets {
        if {[regexp {^out[sr][0-9]+$} $net]} {
            lappend lines "Spre$net  $net  0  pre  0  precharge"
        }
    }

    # Readout point: the forcing resistors are open in the transient and
    # closed at the readout point; noisy=0 keeps them out of the .noise
    lappend lines "Vpd  vpd  0  dc 0 ac 1" \
        "Rpd  vpd  [dict get $found pd]  $open_resistance  noisy=0" \
        "Vrow  vrow  0  dc 0"
    set index 0
    foreach pd [dict get $found row_pds] {
        lappend lines "Rrow$index  vrow  $pd  $open_resistance  noisy=0"
        incr index
    }
    lappend lines "Icol  0  [dict get $found col]  dc 0 ac 0"

    # Central block
    lappend lines "Xcore  [join $nets]  [dict get $cells core]"
    return $lines
}

# One copy of each device of M2, M3 and M4 with its own terminal sources,
# its channel current through a sense source into a chain of 1-ohm
# transresistances, as in resetnoise::kit_run: lines, and the copies as a
# list of {key copy} with copy the path of its BSIM4 device
proc readout::copies {judged} {
    set fet $devices::fet_model
    set lines {}
    set copies {}
    set previous 0
    set index 0
    foreach entry $judged {
        if {[dict get $entry role] eq "mb"} {
            continue
        }
        set words [lmap {key value} [dict get $entry device settings] {string cat $key = $value}]
        set ac [expr {$index == 0 ? " ac 1" : ""}]
        lappend lines \
            "Vkd$index  kd$index  0  dc 0" \
            "Vkg$index  kg$index  0  dc 0$ac" \
            "Vkb$index  kb$index  0  dc 0" \
            "XK$index  kd$index  kg$index  ks$index  kb$index  $fet  [join $words]" \
            "Vks$index  ks$index  0  0" \
            "Hk$index  kn$index  $previous  Vks$index  1"
        set previous kn$index
        lappend copies [list [dict get $entry key] m.xk$index.m$fet]
        incr index
    }
    return [list $lines $copies $previous]
}

# Control lines of the whole run: the reset transient, the readout
# point's .op, .ac and .noise, the column admittance, and the kit's
# channel noise of each copy at its device's operating point
proc readout::commands {found judged copies kit_out} {
    variable tran_line
    variable below
    variable closed_resistance
    variable gain_frequency
    variable c_frequency
    variable noise_band
    variable kit_frequency
    variable parameters
    set pd  [dict get $found pd]
    set out [dict get $found out]
    set col [dict get $found col]

    # Densities in V^2/Hz, which keeps the sign of a negative one
    set lines [list "set sqrnoise"]

    # Reset level at the SHR sample, and the readout point below it
    lappend lines $tran_line \
        "let level = v($pd)\[length(time) - 1\]" \
        "let target = level - $below" \
        [ngspice::print_results {level target}] \
        "alter vpd dc = \$&target" \
        "alter vrow dc = \$&target" \
        "alter rpd = $closed_resistance"
    for {set i 0} {$i < [llength [dict get $found row_pds]]} {incr i} {
        lappend lines "alter rrow$i = $closed_resistance"
    }

    # Operating point of every judged device
    lappend lines op
    set names {}
    foreach entry $judged {
        foreach parameter $parameters {
            set name [dict get $entry key]_$parameter
            lappend lines "let $name = @[dict get $entry bsim]\[$parameter\]"
            lappend names $name
        }
    }
    lappend lines "let v_col = v($col)" "let v_pd = v($pd)"
    lappend names v_col v_pd

    # Terminal voltages of each copied device against its source, from its
    # nodes, because the BSIM4 values hold the drop across the kit's
    # diffusion resistances (1.6% of the current of M3 at tt)
    set index 0
    set alters {}
    foreach pair $copies {
        set key [lindex $pair 0]
        set entry [readout::entry $judged $key]
        lassign [dict get $entry device nodes] drain gate source bulk
        foreach name {vd vg vb} node [list $drain $gate $bulk] terminal {kd kg kb} {
            lappend lines "let ${key}_$name = v($node) - v($source)"
            lappend names ${key}_$name
            lappend alters "alter v$terminal$index dc = \$&${key}_$name"
        }
        incr index
    }
    lappend lines [ngspice::print_results $names] {*}$alters

    # Gain at low frequency
    lappend lines "ac lin 1 $gain_frequency $gain_frequency" \
        "let gain = mag(v($out))" \
        [ngspice::print_results gain]

    # Full chain. The current plot afterwards holds the integrals, the
    # one before it the spectral densities.
    lassign $noise_band low high per_decade
    lappend lines "noise v($out) vpd dec $per_decade $low $high 1" \
        "let total = onoise_total" \
        [ngspice::print_results total] \
        "print all >> integrated.txt" \
        "setplot previous"
    foreach entry $judged {
        set bsim [dict get $entry bsim]
        lappend lines "let thermal = onoise.$bsim.id" \
            "let flicker = onoise.$bsim.1overf" \
            "wrdata spectrum_[dict get $entry key].txt thermal flicker"
    }

    # Column admittance, and the transimpedance to the sampled output, with
    # a test current into COL
    lappend lines "alter vpd acmag = 0" \
        "alter icol acmag = 1" \
        "ac lin 1 $c_frequency $c_frequency" \
        "let y_col = 1 / v($col)" \
        "let y_out = 1 / v($out)" \
        "let g_col = real(y_col)" \
        "let c_col = imag(y_col) / (2 * pi * $c_frequency)" \
        "let g_out = real(y_out)" \
        "let c_out = imag(y_out) / (2 * pi * $c_frequency)" \
        [ngspice::print_results {g_col c_col g_out c_out}]

    # Kit copies: channel noise, into a file of its own because the kit
    # may print a density that is not a number, and drain current
    set names {}
    lappend lines "noise v($kit_out) vkg0 lin 1 $kit_frequency $kit_frequency 1"
    foreach pair $copies {
        lassign $pair key copy
        lappend lines "let s_$key = onoise.$copy.id" "print s_$key >> kit.txt" \
            "let copy_id_$key = @$copy\[id\]"
        lappend names copy_id_$key
    }
    lappend lines [ngspice::print_results $names]
    return [join $lines \n]
}

# ---- results -----------------------------------------------------------------------

# Scalars of a results file
proc readout::read_results {path names} {
    return [ngspice::read_values $path $names]
}

# Spectrum of one judged device: frequency, thermal and flicker lists.
# Every density must be finite and positive, or the analysis stops naming
# the device and the corner.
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

# Lines "name = value" of a file printed by ngspice: name -> value as
# printed, which may be nan; other lines are passed over
proc readout::printed {path} {
    if {![file exists $path]} {
        error "readout: printed values $path are missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Whether a printed VALUE is a finite number above zero
proc readout::positive {value} {
    if {[catch {ngspice::number value $value} number]} {
        return 0
    }
    return [expr {$number > 0.0}]
}

# Integrated output noise printed by ngspice at PATH: name -> value as
# printed, for every onoise_total line, the prefix taken off
proc readout::integrals {path} {
    set values [dict create]
    dict for {name value} [readout::printed $path] {
        if {[string match onoise_total.* $name]} {
            dict set values [string range $name [string length onoise_total.] end] $value
        }
    }
    return $values
}

# Devices under xcore whose integrated noise, or a part of it, is not a
# number or is negative, from INTEGRALS: a dict of device -> list of
# {part value}, part "total" for the device's own line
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

# Integrated output noise of M2, M3 and M4 outside their channel thermal
# and flicker parts (the kit's diffusion and body resistances), V^2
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

# ---- analysis -----------------------------------------------------------------------

# Hand terms of eqs. (22) to (24), bitline-referred V^2, from a dict of
# gm2 gmbs2 gds2 (the fingers summed), g3, the densities s2 s3 s4 (A^2/Hz)
# and the column capacitance c: dict of gs2, g, t2, t3, t4
proc readout::terms {values} {
    dict with values {}
    foreach name {gm2 g3 s2 s3 s4 c} {
        eq9::positive $name [set $name]
    }
    eq9::finite gmbs2 $gmbs2
    eq9::finite gds2 $gds2
    set gs2 [expr {$gm2 + $gmbs2 + $gds2}]
    eq9::positive gs2 $gs2
    set sum [expr {$gs2 + $g3}]
    set g [expr {$gs2 * $g3 / $sum}]
    set denominator [expr {4.0 * $g * $c}]
    return [dict create \
        gs2 $gs2 \
        g   $g \
        t2  [expr {$s2 * pow($g3 / $sum, 2) / $denominator}] \
        t3  [expr {$s3 * pow($gs2 / $sum, 2) / $denominator}] \
        t4  [expr {$s4 / $denominator}]]
}

# Magnitude of the difference of a term from the .noise value, in percent
# of the .noise value
# Gain from PD to COL by hand: the follower's gm2 against its source
# conductance gs2 loaded by gds4 through the access conductance g3,
# gm2 / (gs2 + gds4 + gs2 gds4 / g3)
proc readout::hand_gain {hand} {
    dict with hand {}
    set gs2 [expr {$gm2 + $gmbs2 + $gds2}]
    eq9::positive g3 $g3
    return [expr {$gm2 / ($gs2 + $gds4 + $gs2 * $gds4 / $g3)}]
}

proc readout::error_pct {term noise} {
    eq9::positive noise $noise
    eq9::finite term $term
    return [expr {abs($term - $noise) / double($noise) * 100.0}]
}

# The greatest of ERRORS (name -> value), as {name value}
proc readout::worst {errors} {
    return [eq9::greatest $errors "readout: no term to compare" "error of"]
}

# Output-referred V^2 as input-referred uV through GAIN
proc readout::input_uv {v2 gain} {
    eq9::finite "output noise" $v2
    if {$v2 < 0.0} {
        error "readout: output noise $v2 V^2 is negative"
    }
    eq9::positive gain $gain
    return [expr {sqrt($v2) / $gain * 1e6}]
}

# Noise figures from the integrated contributions (role -> dict of thermal
# and flicker, V^2 at the output) and the gain
proc readout::noise_figures {contributions gain} {
    set totals [dict create]
    foreach role {m2 m3 m4 mb} {
        dict set totals $role [expr {[dict get $contributions $role thermal]
            + [dict get $contributions $role flicker]}]
    }
    dict with totals {}
    set row [expr {$m2 + $m3 + $m4}]
    return [dict create \
        noise_uv          [readout::input_uv $row $gain] \
        noise_m2_uv       [readout::input_uv $m2 $gain] \
        noise_m3_uv       [readout::input_uv $m3 $gain] \
        noise_m4_uv       [readout::input_uv $m4 $gain] \
        noise_mb_uv       [readout::input_uv $mb $gain] \
        noise_total_mb_uv [readout::input_uv [expr {$row + $mb}] $gain]]
}

# Sum over the devices of ROLE of the values NAME in VALUES (key_name)
proc readout::summed {values judged role name} {
    set sum 0.0
    foreach entry $judged {
        if {[dict get $entry role] eq $role} {
            set sum [expr {$sum + [dict get $values [dict get $entry key]_$name]}]
        }
    }
    return $sum
}

# Whole analysis at the context's corner: one ngspice run
proc readout::analyse {context ibn} {
    variable roles
    variable parameters
    variable copy_tolerance
    set corner [dict get $context corner]
    set netlist [readout::expand [dict get $context netlist] \
        [file join $ngspice::root netlist.spice]]
    set found [readout::find $netlist]
    set judged [readout::judged $found]
    lassign [readout::copies $judged] copy_lines copies kit_out

    set circuit [join [concat [readout::circuit $context $netlist $found $ibn] $copy_lines] \n]
    set deck [ngspice::deck "readout noise of row 0, column 1, at 100 mV below the reset level" \
        $circuit [readout::commands $found $judged $copies $kit_out]]
    set folder [ngspice::run readout $deck]

    # A transient ramp stands in for the operating point when Newton's
    # method fails, and starts the idle rows elsewhere, as in lag::run
    set file [open [file join $folder ngspice.log]]
    set log [read $file]
    close $file
    if {[string first "Transient op started" $log] >= 0} {
        error "readout: the operating point of the reset transient did not converge at\
            corner $corner; see $folder/ngspice.log"
    }

    # Scalars
    set names {level target v_col v_pd gain total g_col c_col g_out c_out}
    foreach entry $judged {
        foreach parameter $parameters {
            lappend names [dict get $entry key]_$parameter
        }
    }
    foreach pair $copies {
        set key [lindex $pair 0]
        lappend names copy_id_$key ${key}_vd ${key}_vg ${key}_vb
    }
    if {[catch {readout::read_results [file join $folder results.txt] $names} values]} {
        error "readout: at corner $corner, $values"
    }
    set kit [readout::printed [file join $folder kit.txt]]

    # Spectra of the judged devices, integrated over the band
    set contributions [dict create]
    foreach role {m2 m3 m4 mb} {
        dict set contributions $role [dict create thermal 0.0 flicker 0.0]
    }
    foreach entry $judged {
        set role [dict get $entry role]
        set table [readout::read_spectrum \
            [file join $folder spectrum_[dict get $entry key].txt] \
            [dict get $roles $role] [dict get $entry bsim] $corner]
        foreach part {thermal flicker} {
            dict set contributions $role $part [expr {[dict get $contributions $role $part]
                + [eq9::integrate_spectrum [dict get $table frequency] [dict get $table $part]]}]
        }
    }

    # Kit densities at each copy's operating point
    set densities [dict create m2 0.0 m3 0.0 m4 0.0]
    foreach pair $copies {
        set key [lindex $pair 0]
        set entry [readout::entry $judged $key]
        set role [dict get $entry role]
        set name "[dict get $roles $role] ([readout::short [dict get $entry bsim]])"
        if {![dict exists $kit s_$key]} {
            error "readout: the kit printed no channel noise for $name at corner $corner"
        }
        set s [dict get $kit s_$key]
        if {![readout::positive $s]} {
            error "readout: the kit gives $name a channel noise of $s A^2/Hz at corner\
                $corner (Vgs [dict get $values ${key}_vg] V, Vds [dict get $values ${key}_vd] V,\
                Vbs [dict get $values ${key}_vb] V)"
        }
        set id [dict get $values ${key}_id]
        set copy_id [dict get $values copy_id_$key]
        if {abs($copy_id - $id) > $copy_tolerance * abs($id)} {
            error "readout: the kit copy of $name carries $copy_id A, its device $id A,\
                at corner $corner"
        }
        dict set densities $role [expr {[dict get $densities $role] + $s}]
    }

    # Hand terms: g3 is the channel conductance of M3 seen from its drain,
    # gds3, and C the capacitance that the sampled output sees at COL
    set hand [dict create \
        gm2   [readout::summed $values $judged m2 gm] \
        gmbs2 [readout::summed $values $judged m2 gmbs] \
        gds2  [readout::summed $values $judged m2 gds] \
        g3    [readout::summed $values $judged m3 gds] \
        gds4  [readout::summed $values $judged m4 gds] \
        s2    [dict get $densities m2] \
        s3    [dict get $densities m3] \
        s4    [dict get $densities m4] \
        c     [dict get $values c_out]]
    set terms [readout::terms $hand]
    set errors [dict create]
    foreach role {m2 m3 m4} term {t2 t3 t4} {
        dict set errors $role [readout::error_pct [dict get $terms $term] \
            [dict get $contributions $role thermal]]
    }

    # Textbook densities
    set kt [expr {$eq9::k * [eq9::kelvin [dict get $context temp]]}]
    set textbook [dict create \
        m2 [expr {8.0 / 3.0 * $kt * [dict get $hand gm2]}] \
        m3 [expr {4.0 * $kt * [dict get $hand g3]}] \
        m4 [expr {8.0 / 3.0 * $kt * [readout::summed $values $judged m4 gm]}]]

    # Devices under xcore whose density is not available
    set integrals [readout::integrals [file join $folder integrated.txt]]
    set missing [readout::unavailable $integrals]
    set judged_paths [lmap entry $judged {dict get $entry bsim}]
    set others [dict create]
    set parts_of_judged [dict create]
    dict for {device parts} $missing {
        if {$device in $judged_paths} {
            foreach pair $parts {
                if {[lindex $pair 0] in {id 1overf total}} {
                    error "readout: the kit gives [readout::short $device] a [lindex $pair 0]\
                        noise of [lindex $pair 1] V^2 at corner $corner"
                }
            }
            dict set parts_of_judged $device $parts
        } else {
            dict set others $device $parts
        }
    }

    return [dict create \
        found         $found \
        judged        $judged \
        values        $values \
        contributions $contributions \
        figures       [readout::noise_figures $contributions [dict get $values gain]] \
        hand          $hand \
        terms         $terms \
        errors        $errors \
        worst         [readout::worst $errors] \
        densities     $densities \
        textbook      $textbook \
        others        $others \
        judged_parts  $parts_of_judged \
        other_parts   [readout::other_parts $integrals $judged] \
        folder        $folder]
}

# ---- plot ----------------------------------------------------------------------------

# Input-referred density of each judged role against frequency, from the
# spectra of a run FOLDER: dict of frequency and m2, m3, m4, mb (V/sqrt(Hz))
proc readout::role_spectra {folder judged gain corner} {
    set result [dict create]
    foreach entry $judged {
        set role [dict get $entry role]
        set table [readout::read_spectrum [file join $folder spectrum_[dict get $entry key].txt] \
            [dict get $entry key] [dict get $entry bsim] $corner]
        set sum [lmap thermal [dict get $table thermal] flicker [dict get $table flicker] {
            expr {$thermal + $flicker}
        }]
        if {[dict exists $result $role]} {
            set sum [lmap a [dict get $result $role] b $sum {expr {$a + $b}}]
        }
        dict set result $role $sum
        dict set result frequency [dict get $table frequency]
    }
    foreach role {m2 m3 m4 mb} {
        dict set result $role [lmap v2 [dict get $result $role] {expr {sqrt($v2) / $gain}}]
    }
    return $result
}

# PNG of the densities, its gnuplot script and data beside it
proc readout::plot {spectra png title} {
    set stem [file rootname $png]
    set file [open $stem.txt w]
    puts $file "# frequency_hz m2 m3 m4 mb (nV/sqrt(Hz) at PD)"
    foreach f [dict get $spectra frequency] m2 [dict get $spectra m2] m3 [dict get $spectra m3] \
        m4 [dict get $spectra m4] mb [dict get $spectra mb] {
        puts $file [format "%.6e %.6e %.6e %.6e %.6e" $f \
            [expr {$m2 * 1e9}] [expr {$m3 * 1e9}] [expr {$m4 * 1e9}] [expr {$mb * 1e9}]]
    }
    close $file
    set data [plot::quote $stem.txt]
    set file [open $stem.gp w]
    puts $file [join [list \
        "set terminal pngcairo size 900,600 font 'sans,11'" \
        "set output [plot::quote $png]" \
        "set title [plot::quote $title] noenhanced" \
        "set logscale xy" \
        "set xrange \[1e3:1e10\]" \
        "set format x '10^{%L}'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'noise density at PD (nV/sqrt(Hz))'" \
        "set grid" \
        "set key top right" \
        "plot $data using 1:2 with lines lw 2 title 'M2, both fingers', \\" \
        "     $data using 1:3 with lines lw 2 title 'M3', \\" \
        "     $data using 1:4 with lines lw 2 title 'M4', \\" \
        "     $data using 1:5 with lines lw 2 title 'MB, ten devices'"] \n]
    close $file
    if {[auto_execok $plot::gnuplot] eq ""} {
        error "readout: gnuplot executable '$plot::gnuplot' is not found"
    }
    file delete $png
    if {[catch {exec $plot::gnuplot $stem.gp 2>@1} message]} {
        file delete $png
        error "readout: gnuplot failed on $stem.gp: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "readout: gnuplot left no PNG at $png"
    }
}

# ---- command ------------------------------------------------------------------------


# Missing densities as text: device (part value, ...); ...
proc readout::listing {missing} {
    set items {}
    dict for {device parts} $missing {
        lappend items "[readout::short $device] ([join [lmap pair $parts {join $pair { }}] {, }])"
    }
    return [join $items {; }]
}

# aropixelsizer readout [--corner C] [--netlist PATH] [--ibn A]
proc readout::command {args} {
    variable core
    variable ibn
    set begin [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist ibn plot}]
    if {![dict exists $options netlist]} {
        dict set options netlist $core
    }
    set current $ibn
    if {[dict exists $options ibn]} {
        set current [setup::number --ibn [dict get $options ibn]]
        if {!($current > 0.0)} {
            error "readout: --ibn is a current into IBN in A and must be positive,\
                not [dict get $options ibn]"
        }
    }
    set context [setup::context readout $options]
    set ngspice::root [dict get $context folder]
    file mkdir $ngspice::root
    set result [readout::analyse $context $current]
    set values [dict get $result values]
    set figures [dict get $result figures]
    set errors [dict get $result errors]
    set gain [dict get $values gain]
    if {[dict exists $options plot]} {
        set png [file normalize [dict get $options plot]]
        set spectra [readout::role_spectra [dict get $result folder] [dict get $result judged] \
            $gain [dict get $context corner]]
        set drawn [file join $ngspice::root spectra.png]
        readout::plot $spectra $drawn "Readout noise density at PD, aps_core4 schematic,\
            [dict get $context corner] at [format %g [dict get $context temp]] C\
            (aropixelsizer readout --corner [dict get $context corner] --plot)"
        file copy -force $drawn $png
    }

    # Judged figures
    setup::figure noise_uv       [dict get $figures noise_uv] %.3f
    setup::figure term_error_pct [lindex [dict get $result worst] 1] %.3f

    # Beside them
    foreach name {noise_m2_uv noise_m3_uv noise_m4_uv noise_mb_uv noise_total_mb_uv} {
        setup::figure $name [dict get $figures $name] %.3f
    }
    setup::figure onoise_total_uv [readout::input_uv [dict get $values total] $gain] %.3f
    setup::figure gain [dict get $values gain] %.5f
    foreach role {m2 m3 m4} {
        setup::figure term_error_${role}_pct [dict get $errors $role] %.3f
    }
    foreach role {m2 m3 m4} {
        setup::figure s_$role [dict get $result densities $role] %.4e
        setup::figure s_${role}_textbook [dict get $result textbook $role] %.4e
    }
    foreach role {m2 m3 m4} term {t2 t3 t4} {
        setup::figure term_${role}_v2 [dict get $result terms $term] %.4e
        setup::figure noise_${role}_thermal_v2 \
            [dict get $result contributions $role thermal] %.4e
    }
    set hand [dict get $result hand]
    set gain_hand [readout::hand_gain $hand]
    setup::figure gain_hand [expr {$gain_hand}] %.5f
    setup::figure gain_hand_error_pct [readout::error_pct $gain_hand $gain] %.3f
    setup::figure gm2_us   [expr {[dict get $hand gm2] * 1e6}] %.4f
    setup::figure gmbs2_us [expr {[dict get $hand gmbs2] * 1e6}] %.4f
    setup::figure gds2_us  [expr {[dict get $hand gds2] * 1e6}] %.4f
    setup::figure g3_us    [expr {[dict get $hand g3] * 1e6}] %.4f
    setup::figure g_us     [expr {[dict get $result terms g] * 1e6}] %.4f
    setup::figure g_col_us [expr {[dict get $values g_col] * 1e6}] %.4f
    setup::figure c_col_ff [expr {[dict get $values c_out] * 1e15}] %.2f
    setup::figure c_col_node_ff [expr {[dict get $values c_col] * 1e15}] %.2f
    setup::figure reset_level_v [dict get $values level] %.5f
    setup::figure readout_pd_v  [dict get $values v_pd] %.5f
    setup::figure col_v         [dict get $values v_col] %.5f

    # Notes
    set found [dict get $result found]
    set counts [lmap role {m2 m3 m4 mb} {
        string cat [string toupper $role] " " [llength [dict get $found $role]]
    }]
    puts "# aropixelsizer readout --corner [dict get $context corner]: readout of\
        [dict get $found pd] at [dict get $context temp] C on [dict get $context netlist],\
        [format %g [expr {$current * 1e6}]] uA into IBN; devices: [join $counts {, }]"
    puts "# noise integrated from [format %g [lindex $readout::noise_band 0]] Hz to\
        [format %g [lindex $readout::noise_band 1]] Hz at OUTS, channel thermal and flicker\
        parts, input-referred by the gain at [format %g $readout::gain_frequency] Hz;\
        noise_uv sums M2, M3 and M4"
    puts "# g3 is gds of M3 in triode; C is Im(I/V(OUTS))/w for a test current into COL at\
        [format %g $readout::c_frequency] Hz, which holds the sample switch's series\
        resistance; c_col_node_ff is Im(Y)/w at COL itself"
    set row [expr {pow([dict get $figures noise_uv] * $gain * 1e-6, 2)}]
    puts [format "# the diffusion and body resistances of M2, M3 and M4 add %.3g V^2 at OUTS\
        (%.2f%% of the row's), left out of noise_uv" [dict get $result other_parts] \
        [expr {[dict get $result other_parts] / $row * 100.0}]]
    if {[dict size [dict get $result others]] > 0} {
        puts "# density not available (nan or negative), not judged:\
            [readout::listing [dict get $result others]]"
    }
    if {[dict size [dict get $result judged_parts]] > 0} {
        puts "# parts of judged devices not available, not in the figures:\
            [readout::listing [dict get $result judged_parts]]"
    }
    puts [format "# speed: %.2f s of wall time, %.2f s in %d ngspice runs" \
        [expr {([clock milliseconds] - $begin) / 1000.0}] $ngspice::seconds $ngspice::count]
}
