# ----------------------------------------------------------------------------
# layout.test  generator inputs and a smoke build of the cells
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set pdkroot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc $pdkroot/sky130A/libs.tech/magic/sky130A.magicrc

# Run one generator into its own build folder; returns exit status and stderr
proc generate {script build params {kit sky130A}} {
    global root magicrc
    set status [catch {
        exec env APS_BUILD=$build APS_PARAMS=$params PDK=$kit \
            magic -dnull -noconsole -rcfile $magicrc $root/layout/$script \
            < /dev/null 2>@1
    } output]
    set errors [lsearch -all -inline -glob [split $output \n] "aps layout:*"]
    return [list $status [join $errors \n]]
}

proc fresh_build {} {
    set build [makeDirectory build_[pid]_[clock clicks]]
    return $build
}

# ---- bad inputs of the pixel -----------------------------------------------

test layout-pixel-negative {a negative size stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {m1_w -0.5}
} -result {1 {aps layout: parameter m1_w = -0.5 um is outside 0.42 to 0.6 um}}

test layout-pixel-not-number {a size that is not a number stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {m2_l wide}
} -result {1 {aps layout: parameter m2_l = 'wide' is not a number}}

test layout-pixel-unknown-device {an unknown device stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {fet_device sky130_fd_pr__nfet_nodevice}
} -match glob -result {1 {aps layout: parameter fet_device names device 'sky130_fd_pr__nfet_nodevice'*}}

test layout-pixel-wrong-kit {a kit other than sky130A stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {} nokit
} -result {1 {aps layout: kit 'nokit' is not supported: the generators draw for sky130A only}}

test layout-pixel-unknown-key {a misspelt parameter stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {m1_width 0.5}
} -result {1 {aps layout: unknown parameter 'm1_width'}}

test layout-pixel-garbled {overrides that are not key and value pairs stop the build} -body {
    generate aps_pixel.tcl [fresh_build] {m1_w}
} -result {1 {aps layout: APS_PARAMS is not a list of key and value pairs}}

test layout-pixel-too-wide {a follower just past its widest size stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {m2_w 4.005}
} -result {1 {aps layout: parameter m2_w = 4.005 um is outside 2.0 to 4.0 um}}

test layout-pixel-too-short {a photodiode just short of its range stops the build} -body {
    generate aps_pixel.tcl [fresh_build] {pd_l 4.795}
} -result {1 {aps layout: parameter pd_l = 4.795 um is outside 4.8 to 5.0 um}}

# ---- bad inputs of the array -----------------------------------------------

test layout-array-no-pixel {the array without a built pixel stops the build} -body {
    generate aps_array4.tcl [fresh_build] {}
} -match glob -result {1 {aps layout: */mag/aps_pixel.mag is missing: build aps_pixel first}}

test layout-array-rows {an array that is not 4 x 4 stops the build} -body {
    generate aps_array4.tcl [fresh_build] {rows 5}
} -result {1 {aps layout: parameter rows = 5: aps_array4 is 4 x 4}}

test layout-array-wrong-kit {the array refuses a kit other than sky130A} -body {
    generate aps_array4.tcl [fresh_build] {} nokit
} -result {1 {aps layout: kit 'nokit' is not supported: the generators draw for sky130A only}}

# ---- bad inputs of the column cells ------------------------------------------

test layout-sample-units-fraction {a MiM unit count that is not whole stops the build} -body {
    generate aps_sample.tcl [fresh_build] {cap_units 3.5}
} -result {1 {aps layout: parameter cap_units = 3.5 is not a whole number}}

test layout-sample-switch-wide {a switch just past its widest size stops the build} -body {
    generate aps_sample.tcl [fresh_build] {switch_w 1.205}
} -result {1 {aps layout: parameter switch_w = 1.205 um is outside 0.42 to 1.2 um}}

test layout-sample-unit-long {a MiM unit just past the kit's 30 um side stops the build} -body {
    generate aps_sample.tcl [fresh_build] {cap_l 30.005}
} -result {1 {aps layout: parameter cap_l = 30.005 um is outside 10.0 to 30.0 um}}

test layout-sample-wrong-kit {a kit other than sky130A stops the sample} -body {
    generate aps_sample.tcl [fresh_build] {} nokit
} -result {1 {aps layout: kit 'nokit' is not supported: the generators draw for sky130A only}}

test layout-column-no-sample {the column stops when aps_sample has not been built} -body {
    set build [fresh_build]
    generate aps_column.tcl $build {}
} -match glob -result {1 {aps layout: */mag/aps_sample.mag is missing: build aps_sample first}}

test layout-column-bias-long {a bias device just past its longest size stops the build} -body {
    generate aps_column.tcl [fresh_build] {bias_l 2.005}
} -result {1 {aps layout: parameter bias_l = 2.005 um is outside 1.0 to 2.0 um}}

# ---- smoke build -----------------------------------------------------------

# Boundary of a built cell as written by layout/extract.tcl
proc built_box {build cell} {
    set file [open $build/ext/$cell.bbox]
    set box [string trim [read $file]]
    close $file
    return $box
}

test layout-smoke {every cell builds from a clean tree with the expected sizes and device counts} -body {
    set build [fresh_build]
    set output [exec env -u APS_PARAMS -u APS_BUILD PDK=sky130A \
        make -C $root BUILD=$build report 2>@1]
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^(aps_\w+)\s+\S+\s+\S+\s+(\d+)\s} $line -> cell devices]} {
            lappend counts $cell $devices
        }
    }
    set cells {aps_pixel aps_array4 aps_sample aps_column aps_core4}
    set boxes [lmap cell $cells {built_box $build $cell}]
    list {*}$boxes $counts {*}[lmap cell $cells {file exists $build/gds/$cell.gds}]
} -result {{0.000 0.000 12.000 12.000} {0.000 0.000 48.000 48.000} {0.000 0.000 12.000 112.820}\
    {0.000 0.000 12.000 245.490} {0.000 0.000 101.020 293.490}\
    {aps_pixel 5 aps_array4 80 aps_sample 6 aps_column 17 aps_core4 188} 1 1 1 1 1}

cleanupTests
