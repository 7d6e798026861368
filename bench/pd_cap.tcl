# ----------------------------------------------------------------------------
# pd_cap.tcl  intrinsic follower capacitances at the pd reset point
# ----------------------------------------------------------------------------
# Usage: tclsh bench/pd_cap.tcl EXTRACTED_NETLIST
# Prints the BSIM4 intrinsic gate capacitances of each follower finger and
# the photodiode junction capacitance at the operating point of tool/pdcap.tcl,
# so that the hand terms can be checked one by one.

source [file join [file dirname [file dirname [file normalize [info script]]]] tool pdcap.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/pd_cap.tcl EXTRACTED_NETLIST"
    exit 1
}
set extracted [lindex $argv 0]
set pixel [pdcap::pixel $extracted]

# ---- deck -------------------------------------------------------------------------

# Device names as flattened by ngspice. BSIM4 gives cgs, cgd and cgb as
# negative off-diagonal entries, so they are negated. A finger written with
# its drain on fol reports vgs against VDD, but cgs with the source on fol.
set fet   $pdcap::fet_model
set names {}
set commands "op\n"
foreach instance [dict keys [dict get $pixel follower fingers]] {
    set device m.xpix.$instance.m$fet
    foreach quantity {cgs cgd cgb vgs vth id} {
        set name ${instance}_$quantity
        lappend names $name
        set sign [expr {$quantity in {cgs cgd cgb} ? "-" : ""}]
        append commands "let $name = $sign@$device\[$quantity\]\n"
    }
}
set diode $pdcap::diode_model
lappend names diode_cd
append commands "let diode_cd = @d.xpix.[dict get $pixel diode instance].d$diode\[cd\]\n"
append commands [ngspice::print_results $names]\n

set deck [ngspice::deck "intrinsic follower capacitances at the pd reset point" \
    [pdcap::circuit $extracted $pixel] $commands]
set values [ngspice::simulate pd_cap_bench $deck $names]

# ---- report -----------------------------------------------------------------------

set units {
    cgs {fF 1e15}
    cgd {fF 1e15}
    cgb {fF 1e15}
    cd  {fF 1e15}
    vgs {V  1}
    vth {V  1}
    id  {uA 1e6}
}
foreach name $names {
    lassign [dict get $units [lindex [split $name _] end]] unit factor
    puts [format "%-12s = %.4f %s" $name [expr {[dict get $values $name] * $factor}] $unit]
}
