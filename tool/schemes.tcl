# ----------------------------------------------------------------------------
# schemes.tcl  four reset schemes compared on noise, lag and swing
# ----------------------------------------------------------------------------

namespace eval schemes {
    # Schemes: standard (RSTD on VDD, RST at VDD), overdriven (RST at
    # 5.0 V), pmos (a pfet reset with its body on VDD, simulated only and
    # never laid out) and flash (the pseudo-flash reset with the clamp)
    variable names {standard overdriven pmos flash}

    # Schemes whose reset device ends in the linear region; their C is the
    # .ac admittance of PD at the end of reset, since PD no longer moves
    variable hard {overdriven pmos}

    # Variant devices
    variable pfet_model  sky130_fd_pr__pfet_g5v0d10v5
    variable clamp_size  {w 2 l 0.5}


    # RST's fall to the end of the SHR sample: settle 2 us, sample 1 us
    variable settle 3e-6

    # Follower floor: lowest PD with the gain at this fraction of the gain
    # at the reset level, on a DC sweep of this step
    variable floor_fraction 0.9
    variable floor_step     0.005

    # The sweep reaches above VDD, where RST's rise leaves the pMOS reset
    variable sweep_above    0.5
}

# ---- variants --------------------------------------------------------------

# The reset device of each scheme as {netlist device model}. The pMOS
# variant is written into FOLDER from the pixel's own netlist.
proc schemes::variant {context scheme folder} {
    variable names
    variable pfet_model
    set netlist [dict get $context netlist]
    set device [devices::reset_device $netlist]
    switch -- $scheme {
        standard - overdriven - flash {
            return [list $netlist $device $devices::fet_model]
        }
        pmos {
            set variant [devices::as_pfet $netlist $resetnoise::cell $device $pfet_model \
                [schemes::supply_port $netlist] [file join $folder pixel_pmos.spice]]
            set found [devices::fets_between $variant $resetnoise::cell $pfet_model RST PD]
            if {[llength $found] != 1} {
                error "schemes: the pMOS variant holds [llength $found] reset devices, not one"
            }
            return [list $variant [lindex $found 0] $pfet_model]
        }
        default {
            error "schemes: no variant of scheme '$scheme'; the schemes are [join $names {, }]"
        }
    }
}

# The pixel's supply port as written in its netlist
proc schemes::supply_port {netlist} {
    foreach port [devices::ports $netlist $resetnoise::cell] {
        if {[string tolower $port] eq "vdd"} {
            return $port
        }
    }
    error "schemes: $resetnoise::cell of $netlist has no VDD port"
}

# ---- testbench -------------------------------------------------------------

# Levels of RST during and outside the reset, and whether RSTD flashes low
proc schemes::levels {context scheme rst_high} {
    set vdd [dict get $context vdd]
    switch -- $scheme {
        standard   {return [list $vdd 0 0]}
        overdriven {return [list $resetnoise::overdrive 0 0]}
        pmos       {return [list 0 $vdd 0]}
        flash      {return [list $rst_high 0 1]}
    }
    error "schemes: no drive for scheme '$scheme'"
}

# Supplies, reset drive, clamp and precharge of one scheme. The DC values
# are those of the end of reset, for .op and .ac.
proc schemes::drive {context scheme rst_high precharge} {
    variable clamp_size
    dict with resetnoise::timing {}
    set vdd  [dict get $context vdd]
    set stop [expr {$start + $reset}]
    lassign [schemes::levels $context $scheme $rst_high] active idle flashes
    set rst [common::pwl [list 0 $idle $start $idle [expr {$start + $edge}] $active \
        $stop $active [expr {$stop + $edge}] $idle]]
    set lines [list \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Vsel  sel  0  $vdd" \
        "Vrst  rst  0  dc $active $rst" \
        "Vpre  pre  0  [format %.12g $precharge]" \
        "Vctl  ctl  0  dc 0 [common::pwl [list 0 1 $open 1 [expr {$open + $edge}] 0]]" \
        ".model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16"]
    if {$flashes} {
        # CLP falls in the flash's last edge, so COL is free before RSTD
        # rises. Released with RSTD, COL stopped on a time step too small at
        # ff and -40 C, and with a 10 ns release the ratio rose to 0.948
        # there, because the subthreshold reset began with COL still held.
        set clamp [common::pwl [list 0 0 $start 0 [expr {$start + $edge}] $vdd \
            [expr {$start + $flash - $edge}] $vdd [expr {$start + $flash}] 0]]
        lappend lines \
            "Vrstd rstd 0  dc $vdd [common::pwl [list 0 $vdd $start $vdd \
                [expr {$start + $edge}] 0 [expr {$start + $flash}] 0 \
                [expr {$start + $flash + $edge}] $vdd]]" \
            "Vclp  clp  0  dc 0 $clamp" \
            "XMCL  col  clp  vss  vss  $devices::fet_model\
                w=[dict get $clamp_size w] l=[dict get $clamp_size l]"
    } else {
        lappend lines "Vrstd rstd 0  dc $vdd"
    }
    return $lines
}

# Circuit lines of one scheme's testbench on NETLIST
proc schemes::circuit {context netlist scheme rst_high precharge} {
    set nets [lmap port [devices::ports $netlist $resetnoise::cell] {string tolower $port}]
    return [join [list \
        {*}[dict get $context header] \
        ".include $netlist" \
        "Xpix  [join $nets]  $resetnoise::cell" \
        {*}[schemes::drive $context $scheme $rst_high $precharge] \
        {*}[resetnoise::copy xpix col ""] \
        "Iinj  0  $resetnoise::pd_node  dc 0 ac 1" \
        ".options $resetnoise::options"] \n]
}

# Control lines of one reset to the end of the SHR sample, saving the reset
# device's vectors into TABLE
proc schemes::transient_commands {device model table} {
    variable settle
    dict with resetnoise::timing {}
    set bsim [devices::bsim_path xpix $device $model]
    set saved [list "v($resetnoise::pd_node)" "v(rst)" "v(rstd)"]
    set lets  [list "let pd = v($resetnoise::pd_node)" "let rst = v(rst)" "let rstd = v(rstd)"]
    dict for {name parameter} $resetnoise::device_vectors {
        lappend saved "@$bsim\[$parameter\]"
        lappend lets  "let $name = @$bsim\[$parameter\]"
    }
    set end [expr {$start + $reset + $edge + $settle}]
    return [join [list \
        "save [join $saved]" \
        "tran $step [format %.6g $end] 0 $step" \
        "linearize [join $saved]" \
        {*}$lets \
        "wrdata $table [join [resetnoise::vector_names]]"] \n]
}

# One scheme's run: the .ac capacitance of PD at the end of reset, then the
# reset from the bright start and from the level it leaves (the dark
# start). Returns a dict of bright and dark trajectories and c_ac.
proc schemes::run {context scheme variant rst_high} {
    lassign $variant netlist device model
    set commands [join [list \
        "op" \
        "ac lin 1 $resetnoise::ac_frequency $resetnoise::ac_frequency" \
        "let admittance = 1 / v($resetnoise::pd_node)" \
        "let c_ac = imag(admittance) / (2 * pi * $resetnoise::ac_frequency)" \
        [ngspice::print_results c_ac] \
        [schemes::transient_commands $device $model bright.txt] \
        "let level = pd\[length(pd) - 1\]" \
        "alter vpre dc = \$&level" \
        [schemes::transient_commands $device $model dark.txt]] \n]
    set deck [ngspice::deck "$scheme reset from bright and dark starts" \
        [schemes::circuit $context $netlist $scheme $rst_high $resetnoise::bright] $commands]
    set folder [ngspice::run schemes_$scheme $deck]
    set result [dict create c_ac [dict get [ngspice::read_values \
        [file join $folder results.txt] c_ac] c_ac]]
    foreach start {bright dark} {
        dict set result $start [ngspice::read_table [file join $folder $start.txt] time \
            [resetnoise::vector_names]]
    }
    return $result
}

# Follower transfer: V(COL) against V(PD) forced by a source, the reset
# device off. Returns a dict of pd and col lists.
proc schemes::floor_run {context} {
    variable floor_step
    variable sweep_above
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set nets [lmap port [devices::ports $netlist $resetnoise::cell] {string tolower $port}]
    set circuit [join [list \
        {*}[dict get $context header] \
        ".include $netlist" \
        "Xpix  [join $nets]  $resetnoise::cell" \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Vsel  sel  0  $vdd" \
        "Vrst  rst  0  0" \
        "Vrstd rstd 0  $vdd" \
        "Vforce $resetnoise::pd_node 0 dc 0" \
        {*}[resetnoise::load col ""] \
        ".options $resetnoise::options"] \n]
    set commands [join [list \
        "dc vforce 0 [expr {$vdd + $sweep_above}] $floor_step" \
        "let pd = v($resetnoise::pd_node)" \
        "let col = v(col)" \
        "wrdata transfer.txt col"] \n]
    set folder [ngspice::run schemes_floor [ngspice::deck "follower transfer" $circuit $commands]]
    set table [ngspice::read_table [file join $folder transfer.txt] v-sweep col]
    return [dict create pd [dict get $table v-sweep] col [dict get $table col]]
}

# ---- analysis --------------------------------------------------------------

# Incremental gain at each midpoint of a transfer: lists of pd and gain
proc schemes::gains {transfer} {
    set pd  [dict get $transfer pd]
    set col [dict get $transfer col]
    set points {}
    set gains {}
    for {set i 1} {$i < [llength $pd]} {incr i} {
        set dx [expr {[lindex $pd $i] - [lindex $pd $i-1]}]
        if {$dx <= 0.0} {
            error "schemes: the follower sweep does not rise at point $i"
        }
        lappend points [expr {([lindex $pd $i] + [lindex $pd $i-1]) / 2.0}]
        lappend gains  [expr {([lindex $col $i] - [lindex $col $i-1]) / $dx}]
    }
    return [list $points $gains]
}

# Follower floor below LEVEL: the highest PD under LEVEL at which the gain
# falls below the fraction of its value at LEVEL, interpolated between the
# sweep points. Returns {floor gain_at_level}.
proc schemes::floor {transfer level} {
    variable floor_fraction
    lassign [schemes::gains $transfer] points gains
    if {$level <= [lindex $points 0] || $level >= [lindex $points end]} {
        error "schemes: reset level $level V lies outside the follower sweep"
    }
    set reference [eq9::interpolate $points $gains $level]
    if {!($reference > 0.0)} {
        error "schemes: the follower gain at the reset level is $reference"
    }
    set target [expr {$floor_fraction * $reference}]
    set index [lsearch -bisect -real $points $level]
    for {set i $index} {$i > 0} {incr i -1} {
        set upper [lindex $gains $i]
        set lower [lindex $gains $i-1]
        if {$upper >= $target && $lower < $target} {
            set x0 [lindex $points $i-1]
            set x1 [lindex $points $i]
            set floor [expr {$x0 + ($target - $lower) / ($upper - $lower) * ($x1 - $x0)}]
            return [list $floor $reference]
        }
    }
    error "schemes: the follower gain stays above [format %.3f $target] down to the sweep's start"
}

# Magnitude of the change of the flash ratio from the standard ratio, in
# percent of the standard ratio
proc schemes::change_pct {flash standard} {
    return [common::error_pct $flash $standard]
}

# Part of a trajectory up to time UNTIL
proc schemes::until {trajectory until} {
    set times [dict get $trajectory time]
    set last [lsearch -bisect -real $times $until]
    if {$last < 1} {
        error "schemes: the trajectory ends before $until s"
    }
    set result [dict create]
    dict for {name values} $trajectory {
        dict set result $name [lrange $values 0 $last]
    }
    return $result
}

# Conductance seen at PD: the source conductance of an nfet with PD on its
# source, the output conductance of a pfet with PD on its drain
proc schemes::conductance {scheme window} {
    if {$scheme eq "pmos"} {
        return [lmap gds [dict get $window gds] {expr {abs($gds)}}]
    }
    return [resetnoise::conductance $window]
}

# Eq. (9) on the dark start of one scheme, shot and kit sources, at the
# frame-to-frame fixed point: dict of capacitance, ratio, ratio_kit, m, w0
proc schemes::noise {context scheme run kit} {
    variable hard
    dict with resetnoise::timing {}
    set temp [dict get $context temp]
    set stop [expr {$start + $reset}]
    set window [resetnoise::window [schemes::until [dict get $run dark] $stop] $start]
    set times [dict get $window time]
    set g [schemes::conductance $scheme $window]
    set ids [lmap id [dict get $window id] {expr {abs($id)}}]

    if {$scheme in $hard} {
        set capacitance [dict get $run c_ac]
    } else {
        set capacitance [eq9::capacitance $times $ids [dict get $window pd] \
            [expr {$stop - $resetnoise::charge_window}] $stop]
    }
    eq9::positive C $capacitance
    set ktc [eq9::ktc $capacitance $temp]

    # shot source over the whole reset
    set shot [lmap id $ids vds [dict get $window vds] gds [dict get $window gds] {
        eq9::shot_psd $id $vds $gds $temp
    }]
    set noise [eq9::integrate $times $g $shot $capacitance]
    set v2 [eq9::fixed_point [dict get $noise new] [dict get $noise w0]]

    # kit source, from the end of the flash where the drain is high again
    lassign $kit points densities
    set from [expr {$scheme eq "flash" ? $start + $flash + $edge : $start}]
    set part [resetnoise::window [schemes::until [dict get $run dark] $stop] $from]
    set source [lmap v [dict get $part pd] {eq9::log_interpolate $points $densities $v}]
    set kit_noise [eq9::integrate [dict get $part time] [schemes::conductance $scheme $part] \
        $source $capacitance]
    set v2_kit [eq9::fixed_point [dict get $kit_noise new] [dict get $kit_noise w0]]

    return [dict create \
        capacitance $capacitance \
        ratio       [expr {$v2 / $ktc}] \
        ratio_kit   [expr {$v2_kit / $ktc}] \
        m           [eq9::slope_factor [lindex $ids end] [lindex $g end] $temp] \
        w0          [dict get $noise w0]]
}

# Every scheme at the context's corner. RST_HIGH is the flash scheme's RST
# level. Returns a dict by scheme of ratio, ratio_kit, m, w0, capacitance,
# level, lag_uv, floor and swing, and flash_change_pct.
proc schemes::analyse {context rst_high} {
    variable names
    variable hard
    set vdd [dict get $context vdd]

    # runs
    set runs [dict create]
    set variants [dict create]
    foreach scheme $names {
        dict set variants $scheme [schemes::variant $context $scheme $ngspice::root]
        if {[catch {schemes::run $context $scheme [dict get $variants $scheme] $rst_high} run]} {
            error "schemes: the $scheme scheme's run failed: $run"
        }
        dict set runs $scheme $run
    }
    if {[catch {schemes::floor_run $context} transfer]} {
        error "schemes: the follower sweep failed: $transfer"
    }

    # kit tables over the PD range of each reset, one run for all schemes
    set groups {}
    dict with resetnoise::timing {}
    foreach scheme $names {
        set from [expr {$scheme eq "flash" ? $start + $flash + $edge : $start}]
        set visited {}
        foreach which {bright dark} {
            set part [resetnoise::window [schemes::until \
                [dict get $runs $scheme $which] [expr {$start + $reset}]] $from]
            lappend visited {*}[dict get $part pd]
        }
        set points [resetnoise::range_over $visited]
        dict set tables $scheme $points
        lassign [dict get $variants $scheme] netlist device model
        lassign [schemes::levels $context $scheme $rst_high] active
        lappend groups [list $active $points $device $model]
    }
    set device [lindex [dict get $variants flash] 1]
    if {[catch {resetnoise::kit_run $context $device $groups} densities]} {
        error "schemes: the kit noise run failed: $densities"
    }

    # figures
    set result [dict create]
    foreach scheme $names density $densities {
        set run [dict get $runs $scheme]
        set noise [schemes::noise $context $scheme $run [list [dict get $tables $scheme] $density]]
        set bright [lindex [dict get $run bright pd] end]
        set dark   [lindex [dict get $run dark pd] end]
        lassign [schemes::floor $transfer $dark] floor gain
        dict set result $scheme [dict merge $noise [dict create \
            level  $dark \
            lag_uv [lag::magnitude_uv $dark $bright] \
            floor  $floor \
            gain   $gain \
            swing  [expr {$dark - $floor}]]]
    }
    dict set result flash_change_pct [schemes::change_pct \
        [dict get $result flash ratio] [dict get $result standard ratio]]
    return $result
}

# ---- command ---------------------------------------------------------------

# Standard, overdriven, pMOS and pseudo-flash resets of the pixel compared
proc schemes::command {args} {
    set start [clock milliseconds]
    set options [setup::options $args {corner process temp passives netlist rst-high}]
    set context [setup::context schemes $options]
    setup::prepare $context
    set rst_high [dict get $context vdd]
    if {[dict exists $options rst-high]} {
        set rst_high [setup::number --rst-high [dict get $options rst-high]]
    }
    set result [schemes::analyse $context $rst_high]

    # Judged figure
    setup::figure flash_change_pct [dict get $result flash_change_pct] %.3f

    # Beside it, scheme by scheme
    foreach scheme $schemes::names {
        set row [dict get $result $scheme]
        setup::figure ratio_$scheme     [dict get $row ratio] %.5f
        setup::figure ratio_kit_$scheme [dict get $row ratio_kit] %.5f
        setup::figure m_$scheme         [dict get $row m] %.4f
        setup::figure w0_$scheme        [dict get $row w0] %.4g
        setup::figure lag_${scheme}_uv  [dict get $row lag_uv] %.3f
        setup::figure level_${scheme}_v [dict get $row level] %.5f
        setup::figure swing_${scheme}_v [dict get $row swing] %.5f
        setup::figure c_${scheme}_ff    [expr {[dict get $row capacitance] * 1e15}] %.3f
    }
    setup::note "scheme       ratio    kit      m        lag_uv      level_v  swing_v"
    foreach scheme $schemes::names {
        set row [dict get $result $scheme]
        setup::note [format "%-11s %8.5f %8.5f %8.4f %11.3f %8.5f %8.5f" $scheme \
            [dict get $row ratio] [dict get $row ratio_kit] [dict get $row m] \
            [dict get $row lag_uv] [dict get $row level] [dict get $row swing]]
    }
    setup::note "ratios are eq. (9) at the frame-to-frame fixed point over kT/C, from the dark start;\
        the flash scheme's RST is high at [format %g $rst_high] V; m of a reset that ends in\
        the linear region (overdriven, pmos) is not a subthreshold slope"
    setup::note "swing is the reset level less the follower floor, the lowest PD with 90% of the\
        gain at the reset level; under the flash reset level the floor is\
        [format %.5f [dict get $result flash floor]] V and that gain [format %.4f [dict get $result flash gain]]"
    setup::note "pixel [dict get $context netlist], corner [dict get $context corner]\
        at [dict get $context temp] C"
    common::speed $start
}
