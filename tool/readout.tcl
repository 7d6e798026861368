# ----------------------------------------------------------------------------
# readout.tcl  readout noise of the column and its hand terms
# ----------------------------------------------------------------------------
# Eqs. (22) to (24) of *Analysis of Temporal Noise in CMOS Photodiode Active
# Pixel Sensor*. Every PSD is one-sided.

namespace eval readout {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable core    [file join $project netlist aps_core4.spice]

    # Cells and nets of the measured pixel (row 0, column 1)
    variable cells {
        pixel   aps_pixel
        array   aps_array4
        column  aps_column
        core    aps_core4
    }
    variable row     SEL0
    variable output  OUTS1

    # Simulator options, and the relative tolerance at the readout point
    variable options {.options reltol=1e-6 vntol=1e-9 method=gear}
    variable point_reltol 1e-5

    # Previous frame and readout point, V
    variable start 0.5
    variable below 0.1

    # Forcing resistors of PD, ohm
    variable open_resistance   1e16
    variable closed_resistance 1.0

    # Frequencies, Hz, and points a decade
    variable gain_frequency  1e3
    variable c_frequency     1e4
    variable noise_band      {1e3 1e10 20}
    variable kit_frequency   1e6

    # Drain current match of kit copies
    variable copy_tolerance 0.01

    # Operating point of judged devices
    variable parameters {gm gmbs gds id}

    # Role names in messages
    variable roles {
        m2  M2
        m3  M3
        m4  M4
        mb  MB
    }
}

# ---- analysis --------------------------------------------------------------

# Hand terms of eqs. (22) to (24), V^2 at COL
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

# Gain from PD to COL by hand, gm2 / (gs2 + gds4 + gs2 gds4 / g3)
proc readout::hand_gain {hand} {
    dict with hand {}
    set gs2 [expr {$gm2 + $gmbs2 + $gds2}]
    eq9::positive g3 $g3
    return [expr {$gm2 / ($gs2 + $gds4 + $gs2 * $gds4 / $g3)}]
}

# Hand terms against the .noise thermal parts
proc readout::term_errors {terms contributions} {
    set errors [dict create]
    foreach role {m2 m3 m4} term {t2 t3 t4} {
        dict set errors $role [common::error_pct [dict get $terms $term] \
            [dict get $contributions $role thermal]]
    }
    return $errors
}

# Greatest term error
proc readout::worst {errors} {
    return [eq9::greatest $errors "readout: no term to compare" "error of"]
}

# Output V^2 as input uV
proc readout::input_uv {v2 gain} {
    eq9::finite "output noise" $v2
    if {$v2 < 0.0} {
        error "readout: output noise $v2 V^2 is negative"
    }
    eq9::positive gain $gain
    return [expr {sqrt($v2) / $gain * 1e6}]
}

# Noise figures of the roles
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

# Sum over the devices of a role
proc readout::summed {values judged role name} {
    set sum 0.0
    foreach entry $judged {
        if {[dict get $entry role] eq $role} {
            set sum [expr {$sum + [dict get $values [dict get $entry key]_$name]}]
        }
    }
    return $sum
}

# Kit channel noise of a copy
proc readout::kit_density {kit values key name corner} {
    if {![dict exists $kit s_$key]} {
        error "readout: the kit printed no channel noise for $name at corner $corner"
    }
    set s [dict get $kit s_$key]
    if {![readout::positive $s]} {
        error "readout: the kit gives $name a channel noise of $s A^2/Hz at corner\
            $corner (Vgs [dict get $values ${key}_vg] V, Vds [dict get $values ${key}_vd] V,\
            Vbs [dict get $values ${key}_vb] V)"
    }
    return $s
}

# Copy current against its device
proc readout::check_copy {name copy_id id corner} {
    variable copy_tolerance
    eq9::finite "current of the kit copy of $name" $copy_id
    eq9::finite "current of $name" $id
    if {$id == 0.0} {
        error "readout: $name carries no current at corner $corner, so its kit copy\
            cannot be compared"
    }
    if {abs($copy_id - $id) > $copy_tolerance * abs($id)} {
        error "readout: the kit copy of $name carries $copy_id A, its device $id A,\
            at corner $corner"
    }
}

# Analysis at one corner
proc readout::analyse {context ibn} {
    variable roles
    variable parameters
    set corner [dict get $context corner]
    set netlist [readout::expand [dict get $context netlist] \
        [file join $ngspice::root netlist.spice]]
    set found [readout::find $netlist]
    set judged [readout::judged $found]
    lassign [readout::copies $judged] copy_lines copies kit_out

    # Deck and run
    set circuit [join [concat [readout::circuit $context $netlist $found $ibn] $copy_lines] \n]
    set deck [ngspice::deck "readout noise of row 0, column 1, at 100 mV below the reset level" \
        $circuit [readout::commands $found $judged $copies $kit_out [readout::held $netlist]]]
    set folder [ngspice::run readout $deck]
    ngspice::operating_point $folder "readout: the reset transient at corner $corner"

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

    # Spectra integrated over the band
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

    # Kit densities of the copies
    set densities [dict create m2 0.0 m3 0.0 m4 0.0]
    foreach pair $copies {
        set key [lindex $pair 0]
        set entry [readout::entry $judged $key]
        set role [dict get $entry role]
        set name "[dict get $roles $role] ([readout::short [dict get $entry bsim]])"
        set s [readout::kit_density $kit $values $key $name $corner]
        readout::check_copy $name [dict get $values copy_id_$key] [dict get $values ${key}_id] \
            $corner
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
    set errors [readout::term_errors $terms $contributions]

    # Textbook densities
    set kt [expr {$eq9::k * [eq9::kelvin [dict get $context temp]]}]
    set textbook [dict create \
        m2 [expr {8.0 / 3.0 * $kt * [dict get $hand gm2]}] \
        m3 [expr {4.0 * $kt * [dict get $hand g3]}] \
        m4 [expr {8.0 / 3.0 * $kt * [readout::summed $values $judged m4 gm]}]]

    # Densities not available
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
        wiring        [readout::wiring [file join $folder integrated.txt]] \
        folder        $folder]
}

# ---- command ---------------------------------------------------------------

# Missing densities as text
proc readout::listing {missing} {
    set items {}
    dict for {device parts} $missing {
        lappend items "[readout::short $device] ([join [lmap pair $parts {join $pair { }}] {, }])"
    }
    return [join $items {; }]
}

# aropixelsizer readout
proc readout::command {args} {
    variable core
    set begin [clock milliseconds]

    # Options
    set options [setup::options $args {corner process temp passives netlist ibn plot}]
    if {![dict exists $options netlist]} {
        dict set options netlist $core
    }
    set current [common::ibn]
    if {[dict exists $options ibn]} {
        set current [setup::number --ibn [dict get $options ibn]]
        if {!($current > 0.0)} {
            error "readout: --ibn is a current into IBN in A and must be positive,\
                not [dict get $options ibn]"
        }
    }

    # Run
    set context [setup::context readout $options]
    setup::prepare $context
    set result [readout::analyse $context $current]
    set values [dict get $result values]
    set figures [dict get $result figures]
    set errors [dict get $result errors]
    set gain [dict get $values gain]

    # Plot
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
    setup::figure gain_hand_error_pct [common::error_pct $gain_hand $gain] %.3f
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
    setup::note "aropixelsizer readout --corner [dict get $context corner]: readout of\
        [dict get $found pd] at [dict get $context temp] C on [dict get $context netlist],\
        [format %g [expr {$current * 1e6}]] uA into IBN; devices: [join $counts {, }]"
    setup::note "noise integrated from [format %g [lindex $readout::noise_band 0]] Hz to\
        [format %g [lindex $readout::noise_band 1]] Hz at OUTS, channel thermal and flicker\
        parts, input-referred by the gain at [format %g $readout::gain_frequency] Hz;\
        noise_uv sums M2, M3 and M4"
    setup::note "g3 is gds of M3 in triode; C is Im(I/V(OUTS))/w for a test current into COL at\
        [format %g $readout::c_frequency] Hz, which holds the sample switch's series\
        resistance; c_col_node_ff is Im(Y)/w at COL itself"
    set row [expr {pow([dict get $figures noise_uv] * $gain * 1e-6, 2)}]
    setup::note [format "the diffusion and body resistances of M2, M3 and M4 add %.3g V^2 at OUTS\
        (%.2f%% of the row's), left out of noise_uv" [dict get $result other_parts] \
        [expr {[dict get $result other_parts] / $row * 100.0}]]

    # Wiring resistors of the extraction. Those between OUTS and its storage
    # capacitors have no capacitance on the OUTS side, so their white noise
    # reaches OUTS up to the top of the band: 77% of the total output noise
    # at tt (signoff sim signoff/aps.toml readout --corner tt), which lifts
    # onoise_total_uv to 167 uV against 83 uV on the schematic.
    set wiring [dict get $result wiring]
    if {$wiring > 0.0} {
        setup::note [format "the wiring resistors of the extraction add %.3g V^2 at OUTS\
            (%.1f%% of the total output noise), left out of noise_uv" $wiring \
            [expr {$wiring / [dict get $values total] * 100.0}]]
    }
    if {[dict size [dict get $result others]] > 0} {
        setup::note "density not available (nan or negative), not judged:\
            [readout::listing [dict get $result others]]"
    }
    if {[dict size [dict get $result judged_parts]] > 0} {
        setup::note "parts of judged devices not available, not in the figures:\
            [readout::listing [dict get $result judged_parts]]"
    }
    common::speed $begin
}
