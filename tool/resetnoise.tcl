# ----------------------------------------------------------------------------
# resetnoise.tcl  reset noise of the pixel by eqs. (9) and (13)
# ----------------------------------------------------------------------------

namespace eval resetnoise {
    variable project [file dirname [file dirname [file normalize [info script]]]]

    # Timing in seconds; the reset starts at start and ends at start + reset
    variable timing {
        open      50e-9
        start    100e-9
        edge       1e-9
        flash    100e-9
        reset      1e-6
        step       1e-9
    }

    # Levels in volts; high is the supply of the context
    variable bright     0.5
    variable overdrive  5.0

    # Column load
    variable column_cell    aps_column
    variable column_netlist [file join $project netlist aps_column.spice]

    # Charge window for C at the end of reset
    variable charge_window 100e-9

    # Kit noise table: step in V(PD) and margin beyond the visited range
    variable table_step   0.01
    variable table_margin 0.02
    variable noise_frequency 1e6

    # Overdriven reset: .ac point for C, the .noise band, and how close its
    # end must come to the steady state that .noise takes
    variable ac_frequency     1e7
    variable noise_band       {1e3 1e13 20}
    variable steady_tolerance 1e-3

    # Transient tolerances. Where the follower turns on again at the end of
    # the flash, the trapezoidal rule stopped on a time step too small at
    # ff and -40 C with abstol 1e-15 A, and at ss and ff at 27 C and tt at
    # -40 C with 1e-12 A. Gear's rule runs at every corner and crossing.
    variable options "reltol=1e-6 vntol=1e-9 abstol=1e-12 method=gear"

    # Largest W at the end of the flash, where the kit table starts
    variable flash_weight 1e-6

    # Cell and its bench nets by port
    variable cell aps_pixel
    variable pd_node xpix.pd

    # Saved vectors of the reset device: short name -> BSIM4 parameter
    variable device_vectors {
        id    id
        gm    gm
        gmbs  gmbs
        gds   gds
        vds   vds
        vgs   vgs
        vth   vth
    }
}

# ---- testbench -------------------------------------------------------------

# Ports of the pixel cell, checked to be the six of the cell table
proc resetnoise::ports {context} {
    variable cell
    set ports [devices::ports [dict get $context netlist] $cell]
    foreach port {VDD VSS RST RSTD SEL COL} {
        if {$port ni $ports} {
            error "resetnoise: $cell has no port $port"
        }
    }
    if {[llength $ports] != 6} {
        error "resetnoise: $cell has ports '$ports', not six"
    }
    return $ports
}

# Supplies, reset drive and precharge control shared by every copy of the
# pixel. SCHEME is flash (RSTD pulsed low) or overdriven (RST to the
# overdrive level, RSTD high). PRECHARGE is the voltage of PD before the
# reset. The DC values are those of the end of reset, for .op and .ac.
proc resetnoise::drive {context scheme precharge} {
    variable timing
    variable overdrive
    dict with timing {}
    set vdd  [dict get $context vdd]
    set stop [expr {$start + $reset}]
    switch -- $scheme {
        flash {
            set high $vdd
            set rstd "Vrstd rstd 0 dc $vdd [common::pwl [list \
                0 $vdd $start $vdd [expr {$start + $edge}] 0 \
                [expr {$start + $flash}] 0 [expr {$start + $flash + $edge}] $vdd]]"
        }
        overdriven {
            set high $overdrive
            set rstd "Vrstd rstd 0 dc $vdd"
        }
        default {
            error "resetnoise: unknown scheme $scheme"
        }
    }
    return [list \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Vsel  sel  0  $vdd" \
        "Vrst  rst  0  dc $high [common::pwl [list 0 0 $start 0 [expr {$start + $edge}] \
            $high $stop $high [expr {$stop + $edge}] 0]]" \
        $rstd \
        "Vpre  pre  0  [format %.12g $precharge]" \
        "Vctl  ctl  0  dc 0 [common::pwl [list 0 1 $open 1 [expr {$open + $edge}] 0]]" \
        ".model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16"]
}

# Column current: the bias current into IBN over the mirror ratio, A
proc resetnoise::column_current {} {
    return [expr {[common::ibn] / double($settling::mirror_ratio)}]
}

# Column load on COLUMN: a copy of the column's bias device, mirrored from
# a diode-connected copy that carries the column's current
proc resetnoise::load {column suffix} {
    variable column_cell
    variable column_netlist
    set device [devices::column_bias_device $column_netlist $column_cell]
    return [list \
        [devices::copy_line XM4$suffix $device [list col $column vbn vbn$suffix vss vss]] \
        [devices::copy_line XMB$suffix $device [list col vbn$suffix vbn vbn$suffix vss vss]] \
        "Ibias$suffix  vdd  vbn$suffix  [format %.9g [resetnoise::column_current]]"]
}

# Column load and precharge switch of one copy of the pixel: instance TOP
# with its column on COLUMN
proc resetnoise::copy {top column suffix} {
    return [list {*}[resetnoise::load $column $suffix] \
        "Spre$suffix  $top.pd  pre  ctl  0  precharge"]
}

# Circuit lines of the testbench: the pixel with its column load and
# precharge, fed by resetnoise::drive
proc resetnoise::circuit {context device scheme precharge} {
    variable cell
    variable pd_node
    variable options
    set nets [lmap port [resetnoise::ports $context] {string tolower $port}]
    return [join [list \
        {*}[dict get $context header] \
        ".include [dict get $context netlist]" \
        "Xpix  [join $nets]  $cell" \
        {*}[resetnoise::drive $context $scheme $precharge] \
        {*}[resetnoise::copy xpix col ""] \
        "Iinj  0  $pd_node  dc 0 ac 1" \
        ".options $options"] \n]
}

# Columns of a trajectory table after its time
proc resetnoise::vector_names {} {
    variable device_vectors
    return [concat pd rst rstd [dict keys $device_vectors]]
}

# Control lines that save the trajectory, run the reset and write TABLE
proc resetnoise::transient_commands {device table} {
    variable timing
    variable device_vectors
    variable pd_node
    dict with timing {}
    set bsim [devices::bsim_path xpix $device]
    set saved [list "v($pd_node)" "v(rst)" "v(rstd)"]
    set lets  [list "let pd = v($pd_node)" "let rst = v(rst)" "let rstd = v(rstd)"]
    dict for {name parameter} $device_vectors {
        lappend saved "@$bsim\[$parameter\]"
        lappend lets  "let $name = @$bsim\[$parameter\]"
    }
    return [join [list \
        "save [join $saved]" \
        "tran $step [format %.6g [expr {$start + $reset}]] 0 $step" \
        "linearize [join $saved]" \
        {*}$lets \
        "wrdata $table [join [resetnoise::vector_names]]"] \n]
}

# ---- runs ------------------------------------------------------------------

# Pseudo-flash resets from a bright start and from the reset level it
# reaches (the dark start): dict of bright and dark trajectories
proc resetnoise::flash_run {context device} {
    variable bright
    set commands [join [list \
        [resetnoise::transient_commands $device bright.txt] \
        "let level = pd\[length(pd) - 1\]" \
        "alter vpre dc = \$&level" \
        [resetnoise::transient_commands $device dark.txt]] \n]
    set deck [ngspice::deck "pseudo-flash reset from bright and dark starts" \
        [resetnoise::circuit $context $device flash $bright] $commands]
    set folder [ngspice::run resetnoise_flash $deck]
    set result [dict create]
    foreach start {bright dark} {
        dict set result $start [ngspice::read_table [file join $folder $start.txt] time \
            [resetnoise::vector_names]]
    }
    return $result
}

# Overdriven reset from PRECHARGE: its trajectory, and at the steady state
# the .ac admittance of PD and the .noise density of the reset channel.
# The small-signal runs come first, because the transient's save list
# would keep .noise from saving each device's density.
proc resetnoise::overdriven_run {context device precharge} {
    variable ac_frequency
    variable noise_band
    variable pd_node
    set bsim [devices::bsim_path xpix $device]
    lassign $noise_band low high per_decade
    set scalars {pd_op g_ac c_ac}
    set commands [join [list \
        "set sqrnoise" \
        "op" \
        "let pd_op = v($pd_node)" \
        [ngspice::print_results pd_op] \
        "ac lin 1 $ac_frequency $ac_frequency" \
        "let admittance = 1 / v($pd_node)" \
        "let g_ac = real(admittance)" \
        "let c_ac = imag(admittance) / (2 * pi * $ac_frequency)" \
        [ngspice::print_results {g_ac c_ac}] \
        "noise v($pd_node) iinj dec $per_decade $low $high 1" \
        "setplot previous" \
        "let channel = onoise.$bsim.id" \
        "wrdata spectrum.txt channel" \
        [resetnoise::transient_commands $device overdriven.txt]] \n]
    set deck [ngspice::deck "overdriven reset and its steady-state noise" \
        [resetnoise::circuit $context $device overdriven $precharge] $commands]
    set folder [ngspice::run resetnoise_overdriven $deck]
    return [dict create \
        trajectory [ngspice::read_table [file join $folder overdriven.txt] time \
                       [resetnoise::vector_names]] \
        values     [ngspice::read_values [file join $folder results.txt] $scalars] \
        spectrum   [ngspice::read_table [file join $folder spectrum.txt] frequency channel]]
}

# Channel noise of the reset device, one copy a bias point, from the kit's
# model by .noise. GROUPS is a list of {gate sources} with the voltages of
# PD to tabulate, each optionally with its own device dict and model. An
# nfet has PD on its source and its drain on the supply; a pfet has PD on
# its drain and its source and body on the supply. Returns a list of
# densities in A^2/Hz for each group, in order.
proc resetnoise::kit_run {context device groups} {
    variable noise_frequency
    set vdd [dict get $context vdd]

    # Each copy's channel current flows through its own sense source, and
    # the sense currents add in a chain of 1-ohm transresistances
    set lines [list {*}[dict get $context header] "Vdrain kd 0 $vdd"]
    set index 0
    set previous 0
    set names {}
    set group_index 0
    foreach group $groups {
        lassign $group gate sources group_device fet
        if {$group_device eq ""} {
            set group_device $device
        }
        if {$fet eq ""} {
            set fet $devices::fet_model
        }
        set words [lmap {key value} [devices::settings_from_source $group_device] {
            string cat $key = $value
        }]
        lappend lines "Vgate$group_index kg$group_index 0 dc $gate ac 1"
        foreach source $sources {
            if {[string match *pfet* $fet]} {
                set copy "XK$index ks$index kg$group_index kd kd $fet [join $words]"
            } else {
                set copy "XK$index kd kg$group_index ks$index 0 $fet [join $words]"
            }
            lappend lines $copy \
                "Vsense$index ks$index kv$index 0" \
                "Vsource$index kv$index 0 [format %.6g $source]" \
                "Hsum$index kn$index $previous Vsense$index 1"
            set previous kn$index
            lappend names "onoise.m.xk$index.m$fet.id"
            incr index
        }
        incr group_index
    }
    if {$index == 0} {
        error "resetnoise: no bias point to tabulate"
    }
    set commands [join [list \
        "set sqrnoise" \
        "noise v($previous) vgate0 lin 1 $noise_frequency $noise_frequency 1" \
        [ngspice::print_results $names]] \n]
    set deck [ngspice::deck "channel noise of the reset device against V(PD)" \
        [join $lines \n] $commands]
    set values [ngspice::simulate resetnoise_kit $deck $names]

    # Every density must be finite and positive
    set corner [dict get $context corner]
    set result {}
    set index 0
    foreach group $groups {
        lassign $group gate sources group_device
        if {$group_device eq ""} {
            set group_device $device
        }
        set densities {}
        foreach source $sources {
            set value [dict get $values [lindex $names $index]]
            if {!($value > 0.0)} {
                error "resetnoise: the kit gives reset device [dict get $group_device instance]\
                    a channel noise of $value A^2/Hz at corner $corner\
                    (gate $gate V, supply $vdd V, PD $source V)"
            }
            lappend densities $value
            incr index
        }
        lappend result $densities
    }
    return $result
}

# ---- analysis --------------------------------------------------------------

# Points of a trajectory from time FROM to its end: dict of lists
proc resetnoise::window {trajectory from} {
    set times [dict get $trajectory time]
    set first [lsearch -bisect -real $times $from]
    if {$first < 0 || [lindex $times $first] < $from - 1e-15} {
        incr first
    }
    set result [dict create]
    dict for {name values} $trajectory {
        dict set result $name [lrange $values $first end]
    }
    if {[llength [dict get $result time]] < 2} {
        error "resetnoise: the trajectory has fewer than two points after $from s"
    }
    return $result
}

# Gate-source voltage of the reset device against PD, whichever diffusion
# the netlist names its source
proc resetnoise::gate_to_pd {device trajectory} {
    if {[dict get $device side] eq "s"} {
        return [dict get $trajectory vgs]
    }
    return [lmap vgs [dict get $trajectory vgs] vds [dict get $trajectory vds] {
        expr {$vgs - $vds}
    }]
}

# Bias points from index FIRST to LAST of the table step
proc resetnoise::range {first last} {
    variable table_step
    set points {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend points [expr {$i * $table_step}]
    }
    return $points
}

# Conductance g = gm + gmbs + gds of the reset device at each point
proc resetnoise::conductance {trajectory} {
    return [lmap gm [dict get $trajectory gm] gmbs [dict get $trajectory gmbs] \
        gds [dict get $trajectory gds] {expr {$gm + $gmbs + $gds}}]
}

# Shot PSD of the reset channel at each point
proc resetnoise::shot {context trajectory} {
    set temp [dict get $context temp]
    return [lmap id [dict get $trajectory id] vds [dict get $trajectory vds] \
        gds [dict get $trajectory gds] {eq9::shot_psd $id $vds $gds $temp}]
}

# Eq. (9) with the shot source over the whole reset window of one
# pseudo-flash trajectory, from RST's rise. Returns a dict: capacitance
# (from the charge of the last part of the subthreshold phase), new, w0,
# v2 (the frame-to-frame fixed point), ratio, m, level (V(PD) at the end)
# and trace (time, pd, integrand, weight).
proc resetnoise::shot_analysis {context trajectory} {
    variable timing
    variable charge_window
    dict with timing {}
    set temp [dict get $context temp]
    set end  [expr {$start + $reset}]

    set window [resetnoise::window $trajectory $start]
    set times [dict get $window time]
    set g [resetnoise::conductance $window]
    set capacitance [eq9::capacitance $times [lmap id [dict get $window id] {expr {abs($id)}}] \
        [dict get $window pd] [expr {$end - $charge_window}] $end]
    set noise [eq9::integrate $times $g [resetnoise::shot $context $window] $capacitance]
    set v2 [eq9::fixed_point [dict get $noise new] [dict get $noise w0]]
    return [dict create \
        capacitance $capacitance \
        new         [dict get $noise new] \
        w0          [dict get $noise w0] \
        v2          $v2 \
        ratio       [expr {$v2 / [eq9::ktc $capacitance $temp]}] \
        m           [eq9::slope_factor [lindex [dict get $window id] end] [lindex $g end] $temp] \
        level       [lindex [dict get $window pd] end] \
        trace       [dict create time $times pd [dict get $window pd] \
                        integrand [dict get $noise integrand] weight [dict get $noise weights]]]
}

# An error unless W at the end of the flash is small enough for the kit
# source to start there
proc resetnoise::check_flash_weight {weight} {
    variable flash_weight
    eq9::finite "W at the end of the flash" $weight
    if {$weight > $flash_weight} {
        error "resetnoise: W at the end of the flash is $weight,\
            above $flash_weight, so the kit source cannot start there"
    }
}

# Eq. (9) with the kit source KIT {points densities} from the end of the
# flash, where the drain is high again and the table applies: dict of new
# and w_flash (W at that point, which bounds the part left out)
proc resetnoise::kit_analysis {trajectory kit capacitance} {
    variable timing
    dict with timing {}
    lassign $kit points densities
    set window [resetnoise::window $trajectory [expr {$start + $flash + $edge}]]
    set source [lmap v [dict get $window pd] {eq9::log_interpolate $points $densities $v}]
    set noise [eq9::integrate [dict get $window time] [resetnoise::conductance $window] \
        $source $capacitance]
    resetnoise::check_flash_weight [dict get $noise w0]
    return [dict create new [dict get $noise new] w_flash [dict get $noise w0]]
}

# Eq. (13) with t1, where the gate overdrive against PD falls through zero
# after the flash, and tth = C Vt / Ith at t1: dict of v2, t1 (from RST's
# rise), tth and ith
proc resetnoise::closed_form_analysis {context device trajectory capacitance} {
    variable timing
    dict with timing {}
    set temp [dict get $context temp]
    set window [resetnoise::window $trajectory [expr {$start + $flash + $edge}]]
    set times [dict get $window time]
    set overdrive [lmap vgs [resetnoise::gate_to_pd $device $window] \
        vth [dict get $window vth] {expr {$vgs - $vth}}]
    lassign [eq9::falling_crossing $times $overdrive [lindex $times 0]] t1 index
    set pair [list $index [expr {$index + 1}]]
    set ith [eq9::log_interpolate [lmap i $pair {lindex $times $i}] \
        [lmap i $pair {expr {abs([lindex [dict get $window id] $i])}}] $t1]
    set tth [eq9::thermal_time $capacitance $temp $ith]
    return [dict create \
        v2  [eq9::closed_form $capacitance $temp $t1 $tth [expr {$start + $reset}]] \
        t1  [expr {$t1 - $start}] \
        tth $tth \
        ith $ith]
}

# Eqs. (9) and (13) on one pseudo-flash trajectory
proc resetnoise::analyse_flash {context device trajectory kit} {
    set shot [resetnoise::shot_analysis $context $trajectory]
    set capacitance [dict get $shot capacitance]
    set ktc [eq9::ktc $capacitance [dict get $context temp]]
    set kit [resetnoise::kit_analysis $trajectory $kit $capacitance]
    set closed [resetnoise::closed_form_analysis $context $device $trajectory $capacitance]
    return [dict merge $shot [dict create \
        ratio_kit  [expr {[dict get $kit new] / $ktc}] \
        w_flash    [dict get $kit w_flash] \
        ratio_eq13 [expr {[dict get $closed v2] / $ktc}] \
        t1         [dict get $closed t1] \
        tth        [dict get $closed tth] \
        ith        [dict get $closed ith]]]
}

# An error unless the overdriven reset ends at the steady state that
# .noise takes
proc resetnoise::check_steady {level steady} {
    variable steady_tolerance
    eq9::finite "end of the overdriven reset" $level
    eq9::finite "steady state of the overdriven reset" $steady
    if {abs($level - $steady) > $steady_tolerance} {
        error "resetnoise: the overdriven reset ends at $level V, not at its\
            steady state of $steady V"
    }
}

# Eq. (9) with the kit source on the overdriven reset against the
# integrated .noise of its reset channel at the steady state
proc resetnoise::analyse_overdriven {context device run kit} {
    variable timing
    dict with timing {}
    set temp [dict get $context temp]
    set capacitance [dict get $run values c_ac]

    set window [resetnoise::window [dict get $run trajectory] $start]
    set times [dict get $window time]
    set g [resetnoise::conductance $window]

    # The transient must end at the operating point that .noise takes
    set level [lindex [dict get $window pd] end]
    resetnoise::check_steady $level [dict get $run values pd_op]
    lassign $kit points densities
    set source [lmap v [dict get $window pd] {eq9::log_interpolate $points $densities $v}]
    set predicted [dict get [eq9::integrate $times $g $source $capacitance] new]

    set spectrum [dict get $run spectrum]
    set measured [eq9::integrate_spectrum [dict get $spectrum frequency] [dict get $spectrum channel]]
    set ktc [eq9::ktc $capacitance $temp]
    return [dict create \
        capacitance $capacitance \
        level       $level \
        g_transient [lindex $g end] \
        g_ac        [dict get $run values g_ac] \
        eq9         [expr {$predicted / $ktc}] \
        noise       [expr {$measured / $ktc}] \
        error_pct   [common::error_pct $predicted $measured]]
}

# ---- command ---------------------------------------------------------------

# Whole analysis at the context's corner: dict of flash results by start,
# the overdriven comparison, and the run count and times
proc resetnoise::analyse {context} {
    variable overdrive
    set device [devices::reset_device [dict get $context netlist]]
    set vdd [dict get $context vdd]

    set flash [resetnoise::flash_run $context $device]
    set dark_level [lindex [dict get $flash bright pd] end]
    set overdriven [resetnoise::overdriven_run $context $device $dark_level]

    # Kit tables over the PD range of the subthreshold phases and the
    # overdriven reset
    set visited {}
    foreach start {bright dark} {
        set part [resetnoise::window [dict get $flash $start] \
            [expr {[dict get $resetnoise::timing start] + [dict get $resetnoise::timing flash]
                   + [dict get $resetnoise::timing edge]}]]
        lappend visited {*}[dict get $part pd]
    }
    set flash_points [resetnoise::range_over $visited]
    set hard_points [resetnoise::range_over [dict get [resetnoise::window \
        [dict get $overdriven trajectory] [dict get $resetnoise::timing start]] pd]]
    lassign [resetnoise::kit_run $context $device [list \
        [list $vdd $flash_points] [list $overdrive $hard_points]]] flash_kit hard_kit

    set result [dict create device $device]
    foreach start {dark bright} {
        dict set result $start [resetnoise::analyse_flash $context $device \
            [dict get $flash $start] [list $flash_points $flash_kit]]
    }
    dict set result overdriven [resetnoise::analyse_overdriven $context $device $overdriven \
        [list $hard_points $hard_kit]]
    return $result
}

# Bias points covering VALUES, clipped at zero
proc resetnoise::range_over {values} {
    variable table_step
    variable table_margin
    set low  [expr {max(0.0, [tcl::mathfunc::min {*}$values] - $table_margin)}]
    set high [expr {[tcl::mathfunc::max {*}$values] + $table_margin}]
    return [resetnoise::range [expr {int(floor($low / $table_step))}] \
        [expr {int(ceil($high / $table_step))}]]
}

# Trace of one reset for the datasheet plot: time (ns), V(PD) (V), the eq. (9)
# integrand (V^2/s) and W, one point a line
proc resetnoise::write_trace {path trace} {
    set file [open $path w]
    puts $file "# time_ns pd_v integrand_v2_per_s weight"
    foreach t [dict get $trace time] v [dict get $trace pd] \
        s [dict get $trace integrand] w [dict get $trace weight] {
        puts $file [format "%.4f %.9f %.6e %.6e" [expr {$t * 1e9}] $v $s $w]
    }
    close $file
}

proc resetnoise::command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {corner process temp netlist trace plot reset-length}]
    set context [setup::context resetnoise $options]
    setup::prepare $context

    # A sizing attempt runs on a copy with the reset device's length changed
    set described [common::relative [dict get $context netlist]]
    if {[dict exists $options reset-length]} {
        set netlist [dict get $context netlist]
        set device [devices::reset_device $netlist]
        set length [dict get $options reset-length]
        dict set context netlist [devices::with_length $netlist aps_pixel $device \
            $length [file join $ngspice::root attempt.spice]]
        set described "a copy of $described with the reset device $length um long"
    }
    set result [resetnoise::analyse $context]

    # Judged figures: the shot ratio and eq. (13) from both starts
    foreach which {dark bright} {
        setup::figure ratio      [dict get $result $which ratio] %.5f
    }
    foreach which {dark bright} {
        setup::figure ratio_eq13 [dict get $result $which ratio_eq13] %.5f
    }
    setup::figure hard_error_pct [dict get $result overdriven error_pct] %.3f

    # Beside them, never in their place
    set dark [dict get $result dark]
    setup::figure m              [dict get $dark m] %.4f
    setup::figure ratio_kit      [dict get $dark ratio_kit] %.5f
    setup::figure c_ff           [expr {[dict get $dark capacitance] * 1e15}] %.3f
    setup::figure reset_level_v  [dict get $dark level] %.5f
    setup::figure lag_start_uv   [expr {abs([dict get $dark level] - [dict get $result bright level]) * 1e6}] %.3f
    setup::figure t1_ns          [expr {[dict get $dark t1] * 1e9}] %.3f
    setup::figure tth_ns         [expr {[dict get $dark tth] * 1e9}] %.4f
    setup::figure w0             [dict get $dark w0] %.3g
    setup::figure w_flash        [dict get $dark w_flash] %.3g
    set hard [dict get $result overdriven]
    setup::figure hard_ratio_eq9   [dict get $hard eq9] %.5f
    setup::figure hard_ratio_noise [dict get $hard noise] %.5f
    setup::figure hard_c_ff        [expr {[dict get $hard capacitance] * 1e15}] %.3f
    setup::note "reset device [dict get $result device instance] of $described,\
        corner [dict get $context corner] at [dict get $context temp] C"
    setup::note "m is the slope factor of the kit's weak-inversion source conductance Id / (m Vt);\
        eq. (9) with the shot source gives about m/2"

    if {[dict exists $options trace]} {
        resetnoise::write_trace [dict get $options trace] [dict get $dark trace]
    }
    if {[dict exists $options plot]} {
        # The gnuplot script stays in the run folder beside the trace
        set trace [file join $ngspice::root trace.txt]
        set png   [file join $ngspice::root trace.png]
        resetnoise::write_trace $trace [dict get $dark trace]
        plot::reset_trace $trace $png \
            "Pseudo-flash reset of [file join {*}[lrange [file split [dict get $context netlist]] end-1 end]],\
            [dict get $context corner] at [format %g [dict get $context temp]] C, dark start" \
            "aropixelsizer resetnoise --corner [dict get $context corner] --plot"
        file copy -force $png [dict get $options plot]
    }
    common::speed $start
}
