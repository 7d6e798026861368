# ----------------------------------------------------------------------------
# devices.test  reset device found by its connections
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/common.tcl
source $root/tool/spice.tcl
source $root/tool/eq9.tcl
source $root/tool/devices.tcl
set cases     $root/tests/cases
set schematic $root/netlist/aps_pixel.spice
set extracted $root/build/extracted/aps_pixel.spice

# Instance and side of the reset device of a netlist
proc found {path} {
    set device [devices::reset_device $path]
    return [list [dict get $device instance] [dict get $device side]]
}

# ---- finding ---------------------------------------------------------------

test devices-schematic {the schematic's reset device is xm1 with PD on its source} -body {
    found $schematic
} -result {xm1 s}

test devices-extracted {the extracted reset device is renumbered, with PD on its drain} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: run make all first"
    }
    found $extracted
} -result {x0 d}

test devices-none {a netlist with no gate on RST beside PD fails} -body {
    found $cases/devices_none.spice
} -returnCodes error -match glob -result {*no reset device (gate on RST, one diffusion on PD)*}

test devices-two {a netlist with two reset devices fails} -body {
    found $cases/devices_two.spice
} -returnCodes error -match glob -result {*more than one reset device*: xm1a, xm1b}

test devices-missing {a missing netlist fails} -body {
    found $cases/devices_no_such_netlist.spice
} -returnCodes error -match glob -result {*devices_no_such_netlist.spice is missing}

# ---- settings seen from PD -------------------------------------------------

test devices-from-drain {settings of a reset drain on PD are swapped to its source} -body {
    set settings [devices::settings_from_source [devices::reset_device $cases/devices_drain.spice]]
    lmap key {w l ad as pd ps nrd nrs} {dict get $settings $key}
} -result {0.5 0.5 0.2 0.1 2.2 1.1 0.4 0.3}

test devices-from-source {settings of a reset source on PD are kept} -body {
    set device [devices::reset_device $schematic]
    expr {[devices::settings_from_source $device] eq [dict get $device settings]}
} -result 1

# ---- length ----------------------------------------------------------------

test devices-length {only the reset device's length changes} -setup {
    set out [file join [temporaryDirectory] devices_length.spice]
} -body {
    devices::with_length $schematic aps_pixel [devices::reset_device $schematic] 1.5 $out
    set expected {}
    foreach element [spice::elements $schematic] {
        if {[dict get $element element] eq "xm1"} {
            dict set element settings l 1.5
        }
        lappend expected $element
    }
    expr {[spice::elements $out] eq $expected}
} -cleanup {
    file delete $out
} -result 1

test devices-length-bad {a length that is not a positive number fails} -body {
    devices::with_length $schematic aps_pixel [devices::reset_device $schematic] -1 \
        [file join [temporaryDirectory] devices_length_bad.spice]
} -returnCodes error -match glob -result {*length '-1' is not a positive number}

test devices-column-bias {the column bias is M4 alone, not the clamp on CLP} -body {
    lmap device [devices::column_bias $root/netlist/aps_column.spice aps_column] {
        dict get $device instance
    }
} -result xm4

test devices-column-bias-two {two devices on VBN, COL and VSS are both found} -body {
    llength [devices::column_bias $cases/settling_column_two/aps_column.spice aps_column]
} -result 2

# ---- MiM capacitors --------------------------------------------------------

# By hand: 2.0 fF/um2 x 9.5 x 25.61 um + 0.19 fF/um x 2 x 35.11 um; the
# short and long cases are 42.18 fF at 1.99 um and 585.20 fF at 30.01 um
test devices-mim-capacitance {a 9.5 x 25.61 um unit holds 499.93 fF at typical density} -body {
    format %.4f [expr {[devices::mim_capacitance 9.5 25.61] * 1e15}]
} -result 499.9318

test devices-mim-length {the length of a unit is the inverse of its capacitance, to 0.01 um} -body {
    list [devices::mim_length [devices::mim_capacitance 9.5 25.61] 9.5] \
        [devices::mim_length [devices::mim_capacitance 9.5 7.553] 9.5] \
        [devices::mim_length 0.15e-12 9.5]
} -result {25.61 7.55 7.55}

test devices-mim-length-bounds {lengths of 2.00 and 30.00 um pass} -body {
    list [devices::mim_length [devices::mim_capacitance 9.5 2.0] 9.5] \
        [devices::mim_length [devices::mim_capacitance 9.5 30.0] 9.5]
} -result {2.0 30.0}

test devices-mim-length-short {a unit that needs 1.99 um fails} -body {
    devices::mim_length [devices::mim_capacitance 9.5 1.99] 9.5
} -returnCodes error -result {devices: a MiM unit of 0.04218 pF at W = 9.5 um needs L = 1.99 um, outside 2.0 to 30.0 um}

test devices-mim-length-long {a unit that needs 30.01 um fails} -body {
    devices::mim_length [devices::mim_capacitance 9.5 30.01] 9.5
} -returnCodes error -result {devices: a MiM unit of 0.5852 pF at W = 9.5 um needs L = 30.01 um, outside 2.0 to 30.0 um}

test devices-mim-zero {a capacitance or a side that is not positive fails} -body {
    list [catch {devices::mim_length 0 9.5} first] $first \
        [catch {devices::mim_capacitance 9.5 -1} second] $second
} -result {1 {eq9: MiM capacitance is not positive: 0} 1 {eq9: MiM length is not positive: -1}}

test devices-mim-units {the schematic's sample cell holds four units of 9.5 x 25.61 um} -body {
    devices::mim_units $root/netlist/aps_sample.spice aps_sample
} -result {{instance xca nets {OUT VSS} w 9.5 l 25.61} {instance xcb nets {OUT VSS} w 9.5 l 25.61} {instance xcc nets {OUT VSS} w 9.5 l 25.61} {instance xcd nets {OUT VSS} w 9.5 l 25.61}}

test devices-mim-units-none {a sample cell with a plain capacitor holds no unit} -body {
    devices::mim_units $cases/settling_sample_none/aps_sample.spice aps_sample
} -result {}

test devices-mim-units-multiplied {a unit with a multiplier fails} -body {
    devices::mim_units $cases/settling_sample_mult/aps_sample.spice aps_sample
} -returnCodes error -match glob -result {devices: MiM unit xca of aps_sample in */settling_sample_mult/aps_sample.spice has settings 'w l m', not w and l}

cleanupTests
