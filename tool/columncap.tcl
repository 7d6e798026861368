# ----------------------------------------------------------------------------
# columncap.tcl  added capacitance on OUTS, summed and by .ac
# ----------------------------------------------------------------------------

namespace eval columncap {
    variable project   [file dirname [file dirname [file normalize [info script]]]]
    variable extracted [file join $project build extracted aps_column.spice]
    variable schematic [file join $project netlist aps_column.spice]
    variable cell      aps_column

    # Frequency of the one .ac point, Hz
    variable frequency 1e6

    # Port levels, V: both samples open, the clamp off, COL and both
    # outputs at a mid level and the bias on at about its mirror level
    variable levels {
        col   1.5
        vbn   0.9
        clp   0.0
        shs   0.0
        shsb  3.3
        shr   0.0
        shrb  3.3
        outs  1.5
        outr  1.5
        vss   0.0
    }

    # Port under the 1 V AC source
    variable driven outs

    # Agreement of the summed capacitors with the .ac difference, percent
    variable limit_pct 2.0
}

# ---- deck ------------------------------------------------------------------

# Circuit of the column at PATH with every port on a source at its level,
# the driven port's with an AC amplitude of 1 V
proc columncap::circuit {context path} {
    variable cell
    variable levels
    variable driven
    if {![file exists $path]} {
        error "columncap: column netlist $path is missing"
    }
    set ports [lmap port [devices::ports $path $cell] {string tolower $port}]
    if {$driven ni $ports} {
        error "columncap: $cell in $path has no port [string toupper $driven]"
    }
    set lines [list {*}[dict get $context header] ".include [file normalize $path]" \
        "Xcolumn [join $ports] $cell"]
    foreach port $ports {
        if {![dict exists $levels $port]} {
            error "columncap: port [string toupper $port] of $cell in $path has no level"
        }
        set source [format "V%-5s %-5s 0  dc %g" $port $port [dict get $levels $port]]
        if {$port eq $driven} {
            append source " ac 1"
        }
        lappend lines $source
    }
    return [join $lines \n]
}

# Deck of one .ac point: C = -Im(I) / (2 pi f) of the driven port's source,
# whose current ngspice counts into its positive node
proc columncap::deck {context path} {
    variable frequency
    variable driven
    set point [format %g $frequency]
    set commands [join [list \
        "ac lin 1 $point $point" \
        "let f_point = real(frequency)" \
        "let c_port = -imag(i(v$driven)) / (2 * pi * f_point)" \
        [ngspice::print_results {f_point c_port}]] \n]
    return [ngspice::deck "columncap: capacitance on [string toupper $driven] at $point Hz" \
        [columncap::circuit $context $path] $commands]
}

# ---- measurement -----------------------------------------------------------

# Capacitance on the driven port of the column at PATH, F, from run NAME
proc columncap::measure {context path name} {
    variable frequency
    set values [ngspice::simulate $name [columncap::deck $context $path] {f_point c_port}]
    if {abs([dict get $values f_point] / $frequency - 1.0) > 1e-6} {
        error "columncap: the run $name answered at [dict get $values f_point] Hz,\
            not $frequency Hz"
    }
    eq9::positive "columncap: capacitance on the driven port of $path" \
        [dict get $values c_port]
    return [dict get $values c_port]
}

# Error when the SUMMED capacitors differ from the .ac figure SIMULATED by
# more than the limit
proc columncap::judge {summed simulated} {
    variable limit_pct
    eq9::positive "columncap: .ac added capacitance" $simulated
    set error [common::error_pct $summed $simulated]
    if {$error > $limit_pct} {
        error "columncap: the summed capacitors give [format %.4f [expr {$summed * 1e12}]] pF\
            and the .ac runs [format %.4f [expr {$simulated * 1e12}]] pF, [format %.2f $error]%\
            apart, more than [format %g $limit_pct]%"
    }
    return $error
}

# Added capacitance on the driven port of the extracted column EXTRACTED
# over the schematic column SCHEMATIC: extracted, schematic, ac (the
# difference), summed, storage (F) and error_pct
proc columncap::compare {context extracted schematic} {
    variable driven
    set wiring 0.0
    dict for {other value} [settling::wiring $extracted $driven] {
        set wiring [expr {$wiring + $value}]
    }
    set storage [settling::units_capacitance [settling::column_units $extracted $driven]]
    set with    [columncap::measure $context $extracted columncap_extracted]
    set without [columncap::measure $context $schematic columncap_schematic]
    set ac [expr {$with - $without}]
    return [dict create extracted $with schematic $without ac $ac summed $wiring \
        storage $storage error_pct [columncap::judge $wiring $ac]]
}

# ---- command ---------------------------------------------------------------

# aropixelsizer columncap [--corner C] [--extracted PATH] [--schematic PATH]
proc columncap::command {args} {
    variable extracted
    variable schematic
    variable frequency
    variable driven
    variable limit_pct
    set start [clock milliseconds]
    set options [setup::options $args {corner extracted schematic}]
    foreach name {extracted schematic} {
        if {![dict exists $options $name]} {
            dict set options $name [set $name]
        }
    }
    set context [setup::context columncap [list corner [expr {[dict exists $options corner]
        ? [dict get $options corner] : "tt"}] netlist [dict get $options extracted]]]
    setup::prepare $context
    set result [columncap::compare $context [dict get $options extracted] \
        [dict get $options schematic]]

    # figures
    set node $driven
    setup::figure c_${node}_extracted_pf [expr {[dict get $result extracted] * 1e12}] %.4f 32
    setup::figure c_${node}_schematic_pf [expr {[dict get $result schematic] * 1e12}] %.4f 32
    setup::figure c_added_${node}_ac_pf  [expr {[dict get $result ac] * 1e12}] %.4f 32
    setup::figure c_added_${node}_pf     [expr {[dict get $result summed] * 1e12}] %.4f 32
    setup::figure c_added_${node}_pct    [expr {[dict get $result summed]
        / [dict get $result storage] * 100.0}] %.3f 32
    setup::figure c_added_error_pct      [dict get $result error_pct] %.3f 32
    setup::figure c_allowance_pct        [expr {$settling::allowance * 100.0}] %g 32

    # notes
    set up [string toupper $node]
    setup::note "[common::relative [dict get $options extracted]] against\
        [common::relative [dict get $options schematic]], corner [dict get $context corner]\
        at [format %g [dict get $context temp]] C, $ngspice::root"
    setup::note "c_${node}: -Im(I)/(2 pi f) of a 1 V AC source on $up at [format %g $frequency] Hz,\
        the other ports on DC sources, so that a capacitor to any net counts;\
        c_added_${node}_ac is the extracted column's less the schematic's"
    setup::note "c_added_${node} sums the extracted column's capacitors from every piece of $up\
        to another net, in percent of its MiM units at typical density; it must lie within\
        [format %g $limit_pct]% of c_added_${node}_ac; c_allowance is the sizing's allowance"
    common::speed $start
}
