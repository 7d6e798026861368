# ----------------------------------------------------------------------------
# devices.test  reset device found by its connections
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/common.tcl
source $root/tool/spice.tcl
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

cleanupTests
