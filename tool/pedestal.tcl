# ----------------------------------------------------------------------------
# pedestal.tcl  sample pedestal of both branches against the hand estimate
# ----------------------------------------------------------------------------

namespace eval pedestal {
    variable project   [file dirname [file dirname [file normalize [info script]]]]
    variable extracted [file join $project build extracted aps_column.spice]

    # Cells
    variable column_cell aps_column
    variable sample_cell aps_sample

    # Branches: sample clock, its inverse and the sampled output
    variable branches {
        signal {shs shsb outs}
        reset  {shr shrb outr}
    }

    # Column level, V
    variable col_level 1.5

    # Largest pedestal magnitude as a fraction of the hand estimate
    variable limit 0.25

    # Times (s): each switch opens at its own time, in the row order, after
    # the operating point has settled OUT on COL with both closed; OUT is
    # read 1 ns before its edge and settle after it. The largest time step.
    variable opens    {signal 200e-9 reset 500e-9}
    variable settle   100e-9
    variable step_max 1e-9

    # Accuracy, because the pedestal is some 1e-4 of the column level
    variable options "reltol=1e-6 vntol=1e-9 method=gear"

    # Vacuum permittivity, F/m
    variable epsilon0 8.8541878128e-12
}

# ---- devices ---------------------------------------------------------------

# True when the column cell at PATH holds its devices itself, as the
# extracted column does, rather than instances of the sample cell
proc pedestal::flat {path} {
    variable column_cell
    return [expr {[llength [devices::mim_units $path $column_cell]] > 0}]
}

# Switch of a branch: the cell and netlist that hold it, the device
# (devices::fets_between) and the instance path below the column instance
proc pedestal::switch {path branch} {
    variable branches
    variable column_cell
    variable sample_cell
    lassign [dict get $branches $branch] clock inverse out
    if {[pedestal::flat $path]} {
        set where $path
        set cell $column_cell
        set found [devices::fets_between $path $cell $devices::fet_model $clock $out]
        set prefix ""
    } else {
        set where [settling::sample_netlist $path]
        set cell $sample_cell
        set found [devices::fets_between $where $cell $devices::fet_model SH OUT]
        set prefix "[pedestal::sample_instance $path $clock]."
        set clock SH
        set out OUT
    }
    if {[llength $found] != 1} {
        error "pedestal: [llength $found] switches (gate on [string toupper $clock], one\
            diffusion on [string toupper $out]) in $cell of $where, not one"
    }
    set device [lindex $found 0]
    foreach key {w l} {
        if {![dict exists $device settings $key]} {
            error "pedestal: switch [dict get $device instance] in $cell of $where has no $key"
        }
    }
    return [dict create netlist $where cell $cell device $device \
        instance $prefix[dict get $device instance]]
}

# Instance of the sample cell in the column whose clock port is on CLOCK
proc pedestal::sample_instance {path clock} {
    variable column_cell
    variable sample_cell
    set found {}
    foreach element [spice::elements $path] {
        set nets [dict get $element nets]
        if {[dict get $element cell] eq $column_cell
            && [string tolower [lindex $nets end]] eq $sample_cell
            && [string tolower [lindex $nets 1]] eq $clock} {
            lappend found [dict get $element element]
        }
    }
    if {[llength $found] != 1} {
        error "pedestal: [llength $found] instances of $sample_cell clocked by\
            [string toupper $clock] in $column_cell of $path, not one"
    }
    return [lindex $found 0]
}

# Dummies of the cell that holds a branch's switch: gate on the inverse
# clock, both diffusions on the output
proc pedestal::dummies {path branch} {
    variable branches
    variable column_cell
    variable sample_cell
    lassign [dict get $branches $branch] clock inverse out
    if {[pedestal::flat $path]} {
        set where $path
        set cell $column_cell
    } else {
        set where [settling::sample_netlist $path]
        set cell $sample_cell
        set inverse SHB
        set out OUT
    }
    set found {}
    foreach element [spice::elements $where] {
        set nets [dict get $element nets]
        if {[dict get $element cell] ne $cell || [llength $nets] != 5
            || [lindex $nets end] ne $devices::fet_model} {
            continue
        }
        lassign [lmap node [lrange $nets 0 2] {devices::net_of $node}] drain gate source
        if {$gate eq [string tolower $inverse] && $drain eq [string tolower $out]
            && $source eq [string tolower $out]} {
            lappend found [dict get $element element]
        }
    }
    return [dict create netlist $where cell $cell instances $found]
}

# Storage capacitance of a branch at typical density, F
proc pedestal::storage {path branch} {
    variable branches
    if {[pedestal::flat $path]} {
        set units [settling::column_units $path [lindex [dict get $branches $branch] 2]]
    } else {
        set units [settling::sample_units $path]
    }
    return [settling::units_capacitance $units]
}

# Oxide capacitance of the kit's nfet_g5v0d10v5, F/m2, from toxe and
# epsrox of every model bin inside its subcircuit in the kit's FET models,
# which must agree
proc pedestal::oxide {{path ""}} {
    variable epsilon0
    if {$path eq ""} {
        set path [file join [ngspice::kit_folder] continuous models_fet.spice]
    }
    set text [common::read_file $path "pedestal: kit FET models"]
    set inside 0
    set found [dict create toxe {} epsrox {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $devices::fet_model}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            foreach name {toxe epsrox} {
                foreach {match value} [regexp -all -inline "\\m$name\\s*=\\s*(\\S+)" $line] {
                    dict lappend found $name [ngspice::number "pedestal: $name in $path" $value]
                }
            }
        }
    }
    foreach name {toxe epsrox} {
        set values [lsort -unique -real [dict get $found $name]]
        if {[llength $values] != 1} {
            error "pedestal: $devices::fet_model in $path gives [llength $values] values of\
                $name, not one"
        }
        set $name [lindex $values 0]
    }
    eq9::positive "pedestal: toxe" $toxe
    eq9::positive "pedestal: epsrox" $epsrox
    return [dict create toxe $toxe epsrox $epsrox cox [expr {$epsrox * $epsilon0 / $toxe}]]
}

# Lone-switch estimate W L Cox (VSH - VCOL - Vth) / 2C, V; W and L in um
proc pedestal::estimate {width length cox vsh vcol vth capacitance} {
    eq9::positive "pedestal: switch width" $width
    eq9::positive "pedestal: switch length" $length
    eq9::positive "pedestal: oxide capacitance" $cox
    eq9::positive "pedestal: storage capacitance" $capacitance
    set overdrive [expr {$vsh - $vcol - $vth}]
    eq9::positive "pedestal: switch overdrive" $overdrive
    return [expr {$width * $length * 1e-12 * $cox * $overdrive / (2.0 * $capacitance)}]
}

# ---- netlist without dummies -----------------------------------------------

# Dummies of both branches of the column at PATH: netlist file name ->
# cell -> instance -> 1, empty when there is none
proc pedestal::all_dummies {path} {
    variable branches
    set found [dict create]
    foreach branch [dict keys $branches] {
        set dummies [pedestal::dummies $path $branch]
        foreach instance [dict get $dummies instances] {
            dict set found [file tail [dict get $dummies netlist]] \
                [dict get $dummies cell] $instance 1
        }
    }
    return $found
}

# Copy of the column at PATH in FOLDER with every dummy of both branches
# removed; the copy's column. The whole folder is copied, so that an
# include of the sample cell finds its own copy.
proc pedestal::without_dummies {path folder} {
    set removed [pedestal::all_dummies $path]
    if {[dict size $removed] == 0} {
        error "pedestal: no dummy (gate on the inverse clock, both diffusions on the output)\
            in either branch of $path"
    }
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory [file dirname $path] *.spice] {
        file copy $file $folder
    }
    dict for {name cells} $removed {
        set copy [file join $folder $name]
        set lines {}
        set cell ""
        set skipping 0
        foreach line [split [common::read_file $copy netlist] \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$skipping && [string index $first 0] eq "+"} {
                continue
            }
            set skipping 0
            if {$first eq ".subckt"} {
                set cell [lindex [regexp -all -inline {\S+} $line] 1]
            } elseif {$first eq ".ends"} {
                set cell ""
            } elseif {[dict exists $cells $cell $first]} {
                set skipping 1
                continue
            }
            lappend lines $line
        }
        set file [open $copy w]
        puts -nonewline $file "* Copy without the dummies [join [dict keys [dict get $cells \
            [lindex [dict keys $cells] 0]]] {, }], written by aropixelsizer pedestal\n"
        puts -nonewline $file [join $lines \n]
        close $file
    }
    return [file join $folder [file tail $path]]
}

# ---- testbench -------------------------------------------------------------

# Instants of a branch (s): before (1 ns before its edge), open (its edge
# starts) and read
proc pedestal::instants {branch} {
    variable opens
    variable settle
    set open [dict get $opens $branch]
    set edge [dict get [common::row_timing] t_edge]
    return [dict create before [expr {$open - 1e-9}] open $open \
        read [expr {$open + $edge + $settle}]]
}

# Deck of one run on the column at PATH: COL at its level, VBN from a copy
# of the column's bias fed its share of IBN, CLP low, both switches closed
# from the start and each opened by one edge at its own time
proc pedestal::deck {context path} {
    variable column_cell
    variable branches
    variable col_level
    variable step_max
    variable options
    set vdd  [dict get $context vdd]
    set edge [dict get [common::row_timing] t_edge]
    set ports [lmap port [devices::ports $path $column_cell] {string tolower $port}]
    set lines [list {*}[dict get $context header] \
        ".include [file normalize $path]" \
        ".options $options" \
        "Vvdd  vdd  0  $vdd" \
        "Vvss  vss  0  0" \
        "Vcol  col  0  $col_level" \
        "Vclp  clp  0  0" \
        "Ibias vdd  vbn  [format %.9g [expr {[common::ibn] / $settling::mirror_ratio}]]"]

    # Bias copy
    set devices [settling::bias_devices [dict create netlist $path]]
    set index 0
    foreach device $devices {
        lappend lines [devices::copy_line XMB$index $device {col vbn vbn vbn vss vss}]
        incr index
    }

    # Sample clocks
    set stop 0.0
    foreach branch [dict keys $branches] {
        lassign [dict get $branches $branch] clock inverse
        set instants [pedestal::instants $branch]
        set open [dict get $instants open]
        set stop [expr {max($stop, [dict get $instants read])}]
        lappend lines \
            "V$clock  $clock  0  [common::pwl [common::step $vdd 0 $open $edge]]" \
            "V$inverse  $inverse  0  [common::pwl [common::step 0 $vdd $open $edge]]"
    }
    lappend lines "Xcolumn [join $ports] $column_cell"

    # Threshold of each closed switch
    set names {}
    set commands [list "op"]
    foreach branch [dict keys $branches] {
        set switch [pedestal::switch $path $branch]
        set device [dict create instance [dict get $switch instance]]
        lappend commands "let vth_$branch = @[devices::bsim_path xcolumn $device]\[vth\]"
        lappend names vth_$branch
    }
    lappend commands [ngspice::print_results $names] \
        "tran 0.1n [format %.9g [expr {$stop + 10e-9}]] 0 [format %.9g $step_max]"

    # OUT - COL before and after each branch's edge, and the signal
    # branch again after the reset branch's edge
    set names {}
    foreach branch [dict keys $branches] {
        set out [lindex [dict get $branches $branch] 2]
        lappend commands "let difference_$branch = v($out) - v(col)"
        foreach instant {before read} {
            lappend commands "meas tran ${instant}_$branch find difference_$branch\
                at=[format %.9g [dict get [pedestal::instants $branch] $instant]]"
            lappend names ${instant}_$branch
        }
    }
    lappend commands "meas tran later_signal find difference_signal\
        at=[format %.9g [dict get [pedestal::instants reset] read]]"
    lappend names later_signal
    lappend commands [ngspice::print_results $names]
    return [ngspice::deck "pedestal: OUT - COL after the sample switches open" \
        [join $lines \n] [join $commands \n]]
}

# Thresholds and levels of run FOLDER, V: name -> value
proc pedestal::results {folder} {
    variable branches
    set names {later_signal}
    foreach branch [dict keys $branches] {
        lappend names vth_$branch before_$branch read_$branch
    }
    return [ngspice::read_values [file join $folder results.txt] $names]
}

# ---- judgement -------------------------------------------------------------

# Ratio of each branch's pedestal magnitude to its estimate, and the
# greatest as {branch ratio}: ratios, greatest
proc pedestal::ratios {pedestals estimates} {
    set ratios [dict create]
    dict for {branch value} $pedestals {
        eq9::finite "pedestal of the $branch branch" $value
        if {![dict exists $estimates $branch]} {
            error "pedestal: no estimate for the $branch branch"
        }
        set estimate [dict get $estimates $branch]
        eq9::positive "pedestal: estimate of the $branch branch" $estimate
        dict set ratios $branch [expr {abs($value) / $estimate}]
    }
    return [dict create ratios $ratios \
        greatest [eq9::greatest $ratios "pedestal: no branch" "pedestal ratio"]]
}

# Error naming every branch whose pedestal magnitude exceeds the limit's
# fraction of its estimate
proc pedestal::judge {pedestals estimates} {
    variable limit
    set result [pedestal::ratios $pedestals $estimates]
    set complaints {}
    dict for {branch ratio} [dict get $result ratios] {
        if {$ratio > $limit} {
            lappend complaints "the $branch branch's pedestal of\
                [format %.4f [expr {[dict get $pedestals $branch] * 1e3}]] mV is\
                [format %.4f $ratio] of its lone-switch estimate of\
                [format %.4f [expr {[dict get $estimates $branch] * 1e3}]] mV, more than $limit"
        }
    }
    if {[llength $complaints] > 0} {
        error "pedestal: [join $complaints {; }]"
    }
    return $result
}

# ---- runs ------------------------------------------------------------------

# Pedestals, thresholds and estimates of the column at PATH from run NAME:
# branch -> dict of pedestal, vth, width, length, storage and estimate
proc pedestal::measure {context path name oxide} {
    variable branches
    variable col_level
    if {[catch {ngspice::run $name [pedestal::deck $context $path]} folder]} {
        error "pedestal: the run $name failed at corner [dict get $context corner]: $folder"
    }
    ngspice::operating_point $folder "pedestal: the run $name"
    set values [pedestal::results $folder]
    set result [dict create folder $folder]
    foreach branch [dict keys $branches] {
        set settings [dict get [pedestal::switch $path $branch] device settings]
        set width  [common::si "pedestal: switch width" [dict get $settings w]]
        set length [common::si "pedestal: switch length" [dict get $settings l]]
        set storage [pedestal::storage $path $branch]
        set vth [dict get $values vth_$branch]
        set before [dict get $values before_$branch]
        dict set result $branch [dict create \
            pedestal [expr {[dict get $values read_$branch] - $before}] offset $before vth $vth \
            width $width length $length storage $storage \
            estimate [pedestal::estimate $width $length [dict get $oxide cox] \
                [dict get $context vdd] $col_level $vth $storage]]
    }
    dict set result crosstalk [expr {[dict get $values later_signal]
        - [dict get $values read_signal]}]
    return $result
}

# Branch -> FIELD of each branch of a measure result
proc pedestal::field {result field} {
    variable branches
    set values [dict create]
    foreach branch [dict keys $branches] {
        dict set values $branch [dict get $result $branch $field]
    }
    return $values
}

# ---- command ---------------------------------------------------------------

# aropixelsizer pedestal [--corner C] [--netlist PATH]
proc pedestal::command {args} {
    variable extracted
    variable branches
    variable col_level
    variable limit
    variable opens
    variable settle
    set start [clock milliseconds]
    set options [setup::options $args {corner netlist}]
    if {![dict exists $options netlist]} {
        dict set options netlist $extracted
    }
    set context [setup::context pedestal $options]
    setup::prepare $context
    set path [dict get $context netlist]
    set oxide [pedestal::oxide]

    # Runs. A column without dummies is its own lone-switch run.
    set nominal [pedestal::measure $context $path pedestal $oxide]
    if {[dict size [pedestal::all_dummies $path]] == 0} {
        set bare $nominal
    } else {
        set copy [pedestal::without_dummies $path \
            [file join $ngspice::root pedestal_no_dummy_netlist]]
        set bare [pedestal::measure $context $copy pedestal_no_dummy $oxide]
    }

    # judged figures
    set pedestals [pedestal::field $nominal pedestal]
    set estimates [pedestal::field $nominal estimate]
    set verdict [catch {pedestal::judge $pedestals $estimates} judged]
    set ratios [pedestal::ratios $pedestals $estimates]
    foreach branch [dict keys $branches] {
        setup::figure pedestal_${branch}_mv [expr {[dict get $pedestals $branch] * 1e3}] %.5f 32
    }
    foreach branch [dict keys $branches] {
        setup::figure pedestal_estimate_${branch}_mv \
            [expr {[dict get $estimates $branch] * 1e3}] %.5f 32
    }
    setup::figure pedestal_estimate_mv \
        [expr {min([dict get $estimates signal], [dict get $estimates reset]) * 1e3}] %.5f 32
    setup::figure pedestal_ratio [lindex [dict get $ratios greatest] 1] %.4f 32

    # beside them
    set bare_ratios [dict get [pedestal::ratios [pedestal::field $bare pedestal] \
        [pedestal::field $bare estimate]] ratios]
    foreach branch [dict keys $branches] {
        setup::figure pedestal_no_dummy_${branch}_mv \
            [expr {[dict get $bare $branch pedestal] * 1e3}] %.5f 32
        setup::figure pedestal_no_dummy_${branch}_ratio [dict get $bare_ratios $branch] %.4f 32
    }
    foreach branch [dict keys $branches] {
        setup::figure offset_${branch}_uv [expr {[dict get $nominal $branch offset] * 1e6}] %.3f 32
    }
    setup::figure crosstalk_signal_uv [expr {[dict get $nominal crosstalk] * 1e6}] %.3f 32
    foreach branch [dict keys $branches] {
        setup::figure vth_${branch}_v [dict get $nominal $branch vth] %.5f 32
        setup::figure c_storage_${branch}_pf \
            [expr {[dict get $nominal $branch storage] * 1e12}] %.4f 32
    }
    setup::figure cox_ff_per_um2 [expr {[dict get $oxide cox] * 1e3}] %.5f 32

    # notes
    set switch [pedestal::switch $path signal]
    setup::note "[common::relative $path], corner [dict get $context corner] at\
        [format %g [dict get $context temp]] C, [dict get $nominal folder]"
    setup::note "COL at $col_level V, VBN from a copy of the column's bias fed\
        [format %g [expr {[common::ibn] / $settling::mirror_ratio * 1e6}]] uA, CLP low;\
        SHS and SHR high from the operating point, so that OUT starts on COL; SHS falls at\
        [format %g [expr {[dict get $opens signal] * 1e9}]] ns and SHR at\
        [format %g [expr {[dict get $opens reset] * 1e9}]] ns, each over\
        [format %g [expr {[dict get [common::row_timing] t_edge] * 1e9}]] ns as its inverse rises"
    setup::note "pedestal: OUT - COL read [format %g [expr {$settle * 1e9}]] ns after the edge\
        less OUT - COL 1 ns before it, negative when OUT falls; offset is OUT - COL before the\
        edge, the drop of the bias current along the COL wiring to the switch on an extracted\
        column; crosstalk_signal is the step of OUTS at the SHR edge"
    setup::note "estimate W L Cox (VDD - VCOL - Vth) / 2C of each branch with the drawn\
        W = [dict get $switch device settings w] um and L = [dict get $switch device settings l] um\
        of its switch, Cox = epsrox eps0 / toxe with toxe =\
        [format %g [dict get $oxide toxe]] m and epsrox = [dict get $oxide epsrox] from the\
        kit's model of $devices::fet_model (the same at every corner), Vth the operating\
        point's of the closed switch, C its MiM units at typical density; a pedestal\
        magnitude above $limit of its estimate fails"
    setup::note "no_dummy: the same run on a copy without the dummies, [dict get $bare folder];\
        its ratio is the lone switch's pedestal magnitude over the estimate; a column without\
        dummies is its own copy"
    common::speed $start
    if {$verdict} {
        error $judged
    }
}
