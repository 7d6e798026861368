# ----------------------------------------------------------------------------
# pdcap.tcl  photodiode node capacitance, simulated and by hand
# ----------------------------------------------------------------------------

set tool_folder [file dirname [file normalize [info script]]]
foreach part {common eq9 spice ngspice devices} {
    source [file join $tool_folder $part.tcl]
}

namespace eval pdcap {
    variable corner      tt
    variable temperature 27
    variable frequency   1e6
    variable limit_pct   10.0
    variable flat_pct    1.0

    # Reset condition by net, in volts (pd is held by the testbench); nets
    # are compared in lower case
    variable bias {
        pd    2.4
        vdd   3.3
        vss   0.0
        rst   0.0
        rstd  3.3
        sel   3.3
    }
    variable column_current 2e-6

    # Nets that move with the follower output
    variable follower_nets {fol col}

    # Device models of the pixel
    variable diode_model sky130_fd_pr__diode_pw2nd_05v5
    variable fet_model   sky130_fd_pr__nfet_g5v0d10v5

    variable eps0 8.8541878128e-12

    # Model cards already read: path,subckt -> cards
    variable card_cache
}

# ---- kit cards -------------------------------------------------------------

# Statements of a kit file, with ";" comments dropped
proc pdcap::statements {path} {
    set result {}
    foreach line [spice::lines $path] {
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string range $line 0 [expr {$cut - 1}]]
        }
        lappend result [string trim $line]
    }
    return $result
}

# Assignments "name = value ..." of a statement tail: lower-case name -> text
proc pdcap::assignments {text} {
    set result [dict create]
    set marks [regexp -all -indices -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $text]
    set count [expr {[llength $marks] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $marks [expr {2 * $i}]] start stop
        lassign [lindex $marks [expr {2 * $i + 1}]] name_start name_stop
        set next [expr {$i + 1 < $count
            ? [lindex $marks [expr {2 * $i + 2}] 0] - 1 : [string length $text] - 1}]
        set name  [string tolower [string range $text $name_start $name_stop]]
        set value [string trim [string range $text [expr {$stop + 1}] $next]]
        if {$value eq ""} {
            error "pdcap: parameter $name has no value"
        }
        dict set result $name $value
    }
    return $result
}

# Global parameters of a corner: lower-case name -> expression text
proc pdcap::parameters {corner} {
    set folder [ngspice::kit_folder]
    set inside 0
    set found  0
    set params [dict create]
    set files  {}
    foreach line [pdcap::statements [file join $folder sky130.lib.spice]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".lib" && [lindex $words 1] eq $corner} {
            set inside 1
            set found  1
        } elseif {$first eq ".endl"} {
            set inside 0
        } elseif {$inside && $first eq ".param"} {
            set params [dict merge $params [pdcap::assignments [string range $line 6 end]]]
        } elseif {$inside && $first eq ".include"
                  && [regexp {^continuous/(parameters_.*|models_global)\.spice$} [lindex $words 1]]} {
            lappend files [file join $folder [lindex $words 1]]
        }
    }
    if {!$found} {
        error "pdcap: the kit library has no corner $corner"
    }
    foreach path $files {
        foreach line [pdcap::statements $path] {
            if {[string match -nocase .param* $line]} {
                set params [dict merge $params [pdcap::assignments [string range $line 6 end]]]
            }
        }
    }
    return $params
}

# Spread functions of the kit give their mean
proc tcl::mathfunc::gauss {mean args} {
    return $mean
}

proc tcl::mathfunc::agauss {mean args} {
    return $mean
}

# Value of a kit expression, names looked up in PARAMS
proc pdcap::evaluate {params text {depth 0}} {
    if {$depth > 20} {
        error "pdcap: parameters nest too deep at '$text'"
    }
    set text [string map {\{ "" \} "" ' ""} $text]
    set result ""
    set token {^\s*(?:([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)|([A-Za-z_][A-Za-z0-9_]*)(\s*\()?|(\S))}
    while {[regexp $token $text whole number name call other]} {
        set text [string range $text [string length $whole] end]
        if {$number ne ""} {
            append result " $number"
        } elseif {$name ne "" && $call ne ""} {
            append result " [string tolower $name]("
        } elseif {$name ne ""} {
            set key [string tolower $name]
            if {![dict exists $params $key]} {
                error "pdcap: kit parameter $name is not defined"
            }
            append result " ([pdcap::evaluate $params [dict get $params $key] [expr {$depth + 1}]])"
        } else {
            append result " $other"
        }
    }
    if {[string trim $text] ne ""} {
        error "pdcap: cannot read kit expression at '$text'"
    }
    if {[catch {expr $result} value]} {
        error "pdcap: cannot evaluate kit expression '$result': $value"
    }
    return [expr {double($value)}]
}

# Model cards inside one subcircuit of a kit file: list of {name parameters}
proc pdcap::model_cards {path subckt} {
    variable card_cache
    if {[info exists card_cache($path,$subckt)]} {
        return $card_cache($path,$subckt)
    }
    set cards {}
    set inside 0
    foreach line [pdcap::statements $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq ".model"} {
            set tail [join [lrange $words 3 end]]
            lappend cards [list [lindex $words 1] [pdcap::assignments $tail]]
        }
    }
    if {[llength $cards] == 0} {
        error "pdcap: $path has no model card in subcircuit $subckt"
    }
    set card_cache($path,$subckt) $cards
    return $cards
}

# Named values of one card; a missing name takes its default or fails
proc pdcap::card_values {params card names {defaults {}}} {
    set values [dict create]
    foreach name $names {
        if {[dict exists $card $name]} {
            dict set values $name [pdcap::evaluate $params [dict get $card $name]]
        } elseif {[dict exists $defaults $name]} {
            set default [dict get $defaults $name]
            if {[dict exists $values $default]} {
                dict set values $name [dict get $values $default]
            } else {
                dict set values $name $default
            }
        } else {
            error "pdcap: model card has no $name"
        }
    }
    return $values
}

# Junction values of the photodiode card
proc pdcap::diode_card {params} {
    variable diode_model
    set path [file join [ngspice::kit_folder] continuous models_diodes.spice]
    set cards [pdcap::model_cards $path $diode_model]
    if {[llength $cards] != 1} {
        error "pdcap: subcircuit $diode_model has [llength $cards] model cards, not one"
    }
    return [pdcap::card_values $params [lindex $cards 0 1] {cj mj pb cjsw mjsw php}]
}

# Capacitance values of the FET bins that hold W and L (um)
proc pdcap::fet_card {params w l} {
    variable fet_model
    set path [file join [ngspice::kit_folder] continuous models_fet.spice]
    set names {
        toxe epsrox cgso cgdo cgsl cgdl ckappas ckappad cf dlc dwc
        llc lwc lwlc wlc wwc wwlc
        cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs permod
    }
    set defaults {ckappad ckappas permod 1}

    # Bin limits are in metres; a size on a limit belongs to both bins
    set w_m [expr {$w * 1e-6}]
    set l_m [expr {$l * 1e-6}]
    set slack 1e-12
    set chosen {}
    set values {}
    foreach item [pdcap::model_cards $path $fet_model] {
        lassign $item name card
        set limits [pdcap::card_values $params $card {lmin lmax wmin wmax}]
        dict with limits {}
        if {$l_m < $lmin - $slack || $l_m > $lmax + $slack
            || $w_m < $wmin - $slack || $w_m > $wmax + $slack} {
            continue
        }
        set these [pdcap::card_values $params $card $names $defaults]
        if {[llength $chosen] > 0 && $these ne $values} {
            error "pdcap: bins [lindex $chosen 0] and $name differ for W=$w L=$l"
        }
        set values $these
        lappend chosen $name
    }
    if {[llength $chosen] == 0} {
        error "pdcap: no bin of $fet_model holds W=$w L=$l"
    }
    foreach name {llc lwc lwlc wlc wwc wwlc} {
        if {[dict get $values $name] != 0} {
            error "pdcap: bin [lindex $chosen 0] has $name, not handled"
        }
    }
    return $values
}

# ---- extracted pixel -------------------------------------------------------

# Devices and wiring of the photodiode net in the extracted pixel
proc pdcap::pixel {path} {
    variable diode_model
    variable fet_model
    set pixel [dict create diode {} reset {} follower {} wiring {}]
    set cell ""
    foreach element [spice::elements $path] {
        set first    [dict get $element element]
        set nets     [dict get $element nets]
        set settings [dict get $element settings]
        if {$first eq ".subckt"} {
            set cell  [dict get $element cell]
            set ports [dict get $element ports]
            continue
        }

        # Coupling from pd to one other net
        if {[string match c* $first]} {
            lassign $nets one two value
            set net_one [devices::net_of $one]
            set net_two [devices::net_of $two]
            if {($net_one eq "pd") == ($net_two eq "pd")} {
                continue
            }
            if {![string is double -strict $value]} {
                error "pdcap: $path capacitor $first value '$value' is not a number"
            }
            set other [expr {$net_one eq "pd" ? $net_two : $net_one}]
            set sum [expr {[dict exists $pixel wiring $other]
                ? [dict get $pixel wiring $other] : 0.0}]
            dict set pixel wiring $other [expr {$sum + $value}]
            continue
        }
        if {![string match x* $first]} {
            continue
        }
        set model [lindex $nets end]
        set nets  [lmap node [lrange $nets 0 end-1] {devices::net_of $node}]

        # Photodiode, cathode on pd
        if {$model eq $diode_model && [lindex $nets 1] eq "pd"} {
            dict set pixel diode [list instance $first \
                area [dict get $settings area] perim [dict get $settings perim] \
                anode [lindex $nets 0]]
            continue
        }
        if {$model ne $fet_model} {
            continue
        }
        lassign $nets drain gate source bulk
        set w [dict get $settings w]
        set l [dict get $settings l]

        # Follower finger: gate on pd
        if {$gate eq "pd"} {
            dict set pixel follower fingers $first \
                [list drain $drain source $source w $w l $l]
            continue
        }

        # Reset device: pd on drain or source
        foreach side {d s} net [list $drain $source] {
            if {$net eq "pd"} {
                dict set pixel reset [list w $w l $l gate $gate bulk $bulk \
                    area [dict get $settings a$side] perim [dict get $settings p$side]]
            }
        }
    }
    foreach part {diode reset follower} {
        if {[dict get $pixel $part] eq ""} {
            error "pdcap: $path has no $part device on net pd"
        }
    }
    dict set pixel cell  $cell
    dict set pixel ports $ports
    return $pixel
}

# ---- hand calculation ------------------------------------------------------

# Reverse-biased junction capacitance
proc pdcap::junction {c0 reverse pb m} {
    return [expr {$c0 / pow(1.0 + $reverse / $pb, $m)}]
}

# Overlap capacitance per width of BSIM4 capMod 1 and 2 at gate-to-diffusion V
proc pdcap::overlap {co cl kappa v} {
    set delta 0.02
    set root  [expr {sqrt(($v + $delta) ** 2 + 4.0 * $delta)}]
    set vov   [expr {0.5 * ($v + $delta - $root)}]
    set slope [expr {0.5 * (1.0 - ($v + $delta) / $root)}]
    return [expr {$co + $cl * (1.0 - $slope * (1.0 - 1.0 / sqrt(1.0 - 4.0 * $vov / $kappa)))}]
}

# Hand terms of the pd capacitance in farads, ordered; GAIN is the follower
# gain, the only simulated number that the hand calculation uses
proc pdcap::hand_terms {pixel gain} {
    variable corner
    variable bias
    variable follower_nets
    variable eps0
    set params [pdcap::parameters $corner]
    set v_pd   [dict get $bias pd]
    set terms  [dict create]

    # Photodiode: card cj per um^2 and cjsw per um, area and perim in um
    set diode [pdcap::diode_card $params]
    dict with diode {}
    set reverse [expr {$v_pd - [dict get $bias [dict get $pixel diode anode]]}]
    dict set terms diode_area [pdcap::junction \
        [expr {$cj * [dict get $pixel diode area]}] $reverse $pb $mj]
    dict set terms diode_perimeter [pdcap::junction \
        [expr {$cjsw * [dict get $pixel diode perim]}] $reverse $php $mjsw]

    # Reset device, pd side: junction with the gate edge, and overlap
    set reset   [dict get $pixel reset]
    set fet     [pdcap::fet_card $params [dict get $reset w] [dict get $reset l]]
    set w_m     [expr {[dict get $reset w] * 1e-6}]
    set area_m  [expr {[dict get $reset area] * 1e-12}]
    set perim_m [expr {[dict get $reset perim] * 1e-6}]
    set side_m  [expr {[dict get $fet permod] == 1 ? max(0.0, $perim_m - $w_m) : $perim_m}]
    set reverse [expr {$v_pd - [dict get $bias [dict get $reset bulk]]}]
    dict with fet {}
    dict set terms m1_junction [expr {
        [pdcap::junction [expr {$cjs * $area_m}] $reverse $pbs $mjs]
        + [pdcap::junction [expr {$cjsws * $side_m}] $reverse $pbsws $mjsws]
        + [pdcap::junction [expr {$cjswgs * $w_m}] $reverse $pbswgs $mjswgs]}]
    set v_gate [expr {[dict get $bias [dict get $reset gate]] - $v_pd}]
    dict set terms m1_overlap [expr {$w_m * ([pdcap::overlap $cgdo $cgdl $ckappad $v_gate] + $cf)}]

    # Follower fingers: overlap on the drain, intrinsic charge and overlap on the source
    set drain_cap  0.0
    set source_cap 0.0
    set bulk_cap   0.0
    dict for {instance device} [dict get $pixel follower fingers] {
        set fet [pdcap::fet_card $params [dict get $device w] [dict get $device l]]
        dict with fet {}
        set cox   [expr {$epsrox * $eps0 / $toxe}]
        set w_cv  [expr {[dict get $device w] * 1e-6 - 2.0 * $dwc}]
        set l_cv  [expr {[dict get $device l] * 1e-6 - 2.0 * $dlc}]
        set gate  [expr {$cox * $w_cv * $l_cv}]
        foreach side {drain source} {
            set net [dict get $device $side]
            if {$net in $follower_nets} {
                # The follower conducts, so the source overlap is fully accumulated
                set source_cap [expr {$source_cap + 2.0 / 3.0 * $gate
                    + $w_cv * ($cgso + $cgsl + $cf)}]
            } else {
                set v_gate [expr {$v_pd - [dict get $bias $net]}]
                set drain_cap [expr {$drain_cap
                    + $w_cv * ([pdcap::overlap $cgdo $cgdl $ckappad $v_gate] + $cf)}]
            }
        }

        # Saturation charge sheet: Cgb = (n-1)/(3n) Cox W L with n = 1/gain
        set bulk_cap [expr {$bulk_cap + (1.0 - $gain) / 3.0 * $gate}]
    }
    dict set terms m2_gate_drain  $drain_cap
    dict set terms m2_gate_source [expr {$source_cap * (1.0 - $gain)}]
    dict set terms m2_gate_bulk   $bulk_cap

    # Wiring, the follower nets reduced by the same Miller factor
    set fixed  0.0
    set moving 0.0
    dict for {net value} [dict get $pixel wiring] {
        if {$net in $follower_nets} {
            set moving [expr {$moving + $value}]
        } else {
            set fixed [expr {$fixed + $value}]
        }
    }
    dict set terms wiring_fixed    $fixed
    dict set terms wiring_follower [expr {$moving * (1.0 - $gain)}]
    return $terms
}

# ---- measurement -----------------------------------------------------------

# Testbench circuit of the reset condition around the extracted pixel
proc pdcap::circuit {extracted pixel} {
    variable corner
    variable temperature
    variable bias
    variable column_current
    set extracted [file normalize $extracted]
    set cell  [dict get $pixel cell]

    # Ports by name, so the order of the extracted subcircuit is kept
    set supplies {}
    set ports {}
    foreach port [dict get $pixel ports] {
        set node [string tolower $port]
        lappend ports $node
        if {$node eq "col"} {
            continue
        }
        if {![dict exists $bias $node]} {
            error "pdcap: port $port of $cell has no bias"
        }
        lappend supplies [format "V%-5s %-5s 0  %s" $node $node [dict get $bias $node]]
    }
    if {"col" ni $ports} {
        error "pdcap: $cell has no port COL"
    }

    # pd is an internal net, reached by its flattened name
    return [join [list \
        [ngspice::kit_library $corner] \
        ".include $extracted" \
        ".temp $temperature" \
        "Xpix   [join $ports]  $cell" \
        {*}$supplies \
        "Icol   col   0  $column_current" \
        "Lhold  xpix.pd hold  1e9" \
        "Vhold  hold  0  [dict get $bias pd]" \
        "Iinj   0     xpix.pd  dc 0 ac 1"] \n]
}

# AC measurement of pd: capacitance at 1 MHz and at the band ends, gains, op
proc pdcap::measure {extracted pixel} {
    variable frequency
    variable bias
    set circuit [pdcap::circuit $extracted $pixel]

    # 21 points, 10 per decade: index 10 is 1 MHz
    set operating {v_pd v_fol v_col}
    set names {f_low f_mid f_high cap_low cap_mid cap_high gain_col gain_fol}
    set commands "
        op
        let v_pd     = v(xpix.pd)
        let v_fol    = v(xpix.fol)
        let v_col    = v(col)
        [ngspice::print_results $operating]
        ac dec 10 100k 10meg
        let c_pd     = -1 / (2 * pi * frequency * imag(v(xpix.pd)))
        let f_low    = real(frequency\[0\])
        let f_mid    = real(frequency\[10\])
        let f_high   = real(frequency\[20\])
        let cap_low  = real(c_pd\[0\])
        let cap_mid  = real(c_pd\[10\])
        let cap_high = real(c_pd\[20\])
        let gain_col = mag(v(col)\[10\] / v(xpix.pd)\[10\])
        let gain_fol = mag(v(xpix.fol)\[10\] / v(xpix.pd)\[10\])
        [ngspice::print_results $names]
    "

    set deck [ngspice::deck "pd capacitance at the reset condition" $circuit $commands]
    set values [ngspice::simulate pd_cap $deck [concat $operating $names]]

    # The hold and the frequency grid must be what the deck asked for
    dict with values {}
    if {abs($v_pd - [dict get $bias pd]) > 1e-3} {
        error "pdcap: pd sits at $v_pd V, not [dict get $bias pd] V"
    }
    if {abs($f_mid / $frequency - 1.0) > 1e-6} {
        error "pdcap: the middle point is $f_mid Hz, not $frequency Hz"
    }
    set flat 0.0
    foreach cap [list $cap_low $cap_high] {
        set flat [expr {max($flat, abs($cap / $cap_mid - 1.0) * 100.0)}]
    }
    dict set values flat_pct $flat
    return $values
}

# ---- comparison ------------------------------------------------------------

# True when the hand value is within LIMIT percent of the simulated one
proc pdcap::agree {simulated hand {limit {}}} {
    variable limit_pct
    if {$limit eq ""} {
        set limit $limit_pct
    }
    return [expr {[common::error_pct $hand $simulated] <= $limit}]
}

# ---- main ------------------------------------------------------------------

proc pdcap::main {argv} {
    variable limit_pct
    variable flat_pct
    if {[llength $argv] != 1} {
        error "usage: tclsh tool/pdcap.tcl EXTRACTED_NETLIST"
    }
    set extracted [lindex $argv 0]
    if {![file exists $extracted]} {
        error "pdcap: $extracted is missing"
    }

    set pixel [pdcap::pixel $extracted]
    set sim   [pdcap::measure $extracted $pixel]
    set gain  [dict get $sim gain_fol]
    set terms [pdcap::hand_terms $pixel $gain]
    set hand 0.0
    dict for {name value} $terms {
        set hand [expr {$hand + $value}]
    }
    set simulated [dict get $sim cap_mid]
    set error [common::error_pct $hand $simulated]

    set low  [expr {[dict get $sim cap_low] * 1e15}]
    set high [expr {[dict get $sim cap_high] * 1e15}]
    set lines [list \
        pd_v_dc         [dict get $sim v_pd]     %.4f \
        pd_gain_col     [dict get $sim gain_col] %.5f \
        pd_gain_fol     $gain                    %.5f \
        pd_cap_100k_ff  $low                     %.4f \
        pd_cap_10meg_ff $high                    %.4f \
        pd_cap_flat_pct [dict get $sim flat_pct] %.4f]
    dict for {name value} $terms {
        lappend lines hand_${name}_ff [expr {$value * 1e15}] %.4f
    }
    lappend lines \
        pd_cap_sim_ff    [expr {$simulated * 1e15}] %.4f \
        pd_cap_hand_ff   [expr {$hand * 1e15}]      %.4f \
        pd_cap_error_pct $error                     %.3f
    foreach {name value form} $lines {
        puts [format "%-24s = $form" $name $value]
    }

    if {[dict get $sim flat_pct] > $flat_pct} {
        error "pdcap: C varies by [dict get $sim flat_pct] % over 100 kHz to 10 MHz"
    }
    if {![pdcap::agree $simulated $hand]} {
        error "pdcap: hand and simulated values differ by $error %, over $limit_pct %"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pdcap::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
