# ----------------------------------------------------------------------------
# readout_deck.tcl  deck of the readout noise run
# ----------------------------------------------------------------------------

# ---- row timing ------------------------------------------------------------

# Row clocks of the lag bench. Each clock holds its value at the readout
# point and its PWL points, H standing for the supply.
proc readout::timing {} {
    set timing [common::row_timing]
    dict with timing {}
    return [dict create \
        clocks [dict create \
            sel   [list H {}] \
            rst   [list 0 [common::pulse 0 H $t_flash $t_rst_fall   $t_edge]] \
            rstd  [list H [common::pulse H 0 $t_flash $t_flash_end  $t_edge]] \
            clp   [list 0 [common::pulse 0 H $t_flash $t_clamp_fall $t_edge]] \
            shs   [list H [common::pulse 0 H $t_shs   $t_shs_fall   $t_edge]] \
            shsb  [list 0 [common::pulse H 0 $t_shs   $t_shs_fall   $t_edge]] \
            shr   [list 0 [common::pulse 0 H $t_shr   $t_shr_fall   $t_edge]] \
            shrb  [list H [common::pulse H 0 $t_shr   $t_shr_fall   $t_edge]]] \
        idle [dict create \
            sel   [list 0 [common::step H 0 $t_release $t_edge]] \
            rst   [list 0 {}] \
            rstd  [list H {}]] \
        precharge [common::step 1 0 $t_release $t_edge] \
        tran      [format "tran %.9g %.9g 0 %.9g" $t_step $t_stop $t_max]]
}

# ---- deck ------------------------------------------------------------------

# Judged devices by role and key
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

# Judged device of a key
proc readout::entry {judged key} {
    foreach entry $judged {
        if {[dict get $entry key] eq $key} {
            return $entry
        }
    }
    error "readout: no judged device $key"
}

# Reset samples held at the readout point, whose switches are open there
proc readout::held {netlist} {
    variable cells
    set ports [devices::ports $netlist [dict get $cells core]]
    return [lsearch -all -inline -regexp [lmap port $ports {string tolower $port}] {^outr[0-9]+$}]
}

# Circuit lines of the run
proc readout::circuit {context netlist found ibn} {
    variable row
    variable start
    variable options
    variable open_resistance
    variable cells
    set vdd [dict get $context vdd]
    set timing [readout::timing]
    set clocks [dict get $timing clocks]
    set ports [devices::ports $netlist [dict get $cells core]]
    set nets [lmap port $ports {string tolower $port}]

    # Ports of the core
    foreach port [list vdd vss ibn clp shs shsb shr shrb [string tolower $row]] {
        if {$port ni $nets} {
            error "readout: [dict get $cells core] has no port [string toupper $port]"
        }
    }

    # Supplies and bias
    set lines [list {*}[dict get $context header] ".include $netlist" $options \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Ibn   vdd  ibn  [format %.6g $ibn]"]

    # Row clocks. The other rows are selected until their release, so that
    # the operating point finds their follower sources at the column level.
    regexp {[0-9]+$} $row measured
    foreach net $nets {
        if {[regexp {^(sel|rst|rstd)([0-9]+)$} $net -> kind index]} {
            set clock [dict get $timing [expr {$index == $measured ? "clocks" : "idle"}] $kind]
        } elseif {[dict exists $clocks $net]} {
            set clock [dict get $clocks $net]
        } else {
            continue
        }
        lassign [lmap value $clock {
            lmap point $value {expr {$point eq "H" ? $vdd : $point}}
        }] dc points
        if {$points eq ""} {
            lappend lines "V$net  $net  0  $dc"
        } else {
            lappend lines "V$net  $net  0  dc $dc [common::pwl $points]"
        }
    }

    # Previous frame and empty storage
    lappend lines "Vpre  pre  0  dc 0 [common::pwl [dict get $timing precharge]]" \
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
    foreach net [readout::held $netlist] {
        lappend lines "Rhold$net  $net  0  $open_resistance  noisy=0"
    }
    lappend lines "Icol  0  [dict get $found col]  dc 0 ac 0"

    # Central block
    lappend lines "Xcore  [join $nets]  [dict get $cells core]"
    return $lines
}

# Kit copies of M2, M3 and M4. Each channel current feeds a chain of
# 1-ohm transresistances, so one .noise run prints every copy's density.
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

# Control lines of the run
proc readout::commands {found judged copies kit_out held} {
    variable below
    variable point_reltol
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

    # Reset level and readout point
    lappend lines [dict get [readout::timing] tran] \
        "let level = v($pd)\[length(time) - 1\]" \
        "let target = level - $below" \
        [ngspice::print_results {level target}] \
        "alter vpd dc = \$&target" \
        "alter vrow dc = \$&target" \
        "alter rpd = $closed_resistance"
    for {set i 0} {$i < [llength [dict get $found row_pds]]} {incr i} {
        lappend lines "alter rrow$i = $closed_resistance"
    }

    # Readout point. On the extracted core the reset samples and the
    # sources of the idle rows' followers float behind their wiring pieces,
    # so Newton cannot meet reltol 1e-6 and ngspice falls back to a
    # transient ramp; the samples are held at ground and the point is
    # solved at a looser reltol.
    foreach net $held {
        lappend lines "alter rhold$net = $closed_resistance"
    }
    lappend lines "option reltol=$point_reltol"

    # Judged operating points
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

    # Column admittance by test current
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

    # Kit copies. The channel noise goes to a file of its own, because the
    # kit may print a density that is not a number.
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
