# ----------------------------------------------------------------------------
# readout.test  readout noise, hand terms and device finding
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {
    common spice ngspice setup devices eq9 plot
    readout readout_find readout_deck readout_results readout_plot
} {
    source $root/tool/$part.tcl
}
source $root/tests/tool.tcl
set cases $root/tests/cases
set fet sky130_fd_pr__nfet_g5v0d10v5

# Hand case of the follower with gmbs = 0.24 gm and g3 = 3 gs2
set hand {gm2 50e-6 gmbs2 12e-6 gds2 0.0 g3 186e-6 s2 1.86e-24 s3 1.86e-24 s4 1.86e-24 c 1e-12}

# Operating point of the copy of M3
set m3_values {m3_0_vg 1.21 m3_0_vd 0.05 m3_0_vb -1.13}

# ---- worst term ------------------------------------------------------------

test readout-worst-access {the access term is picked when its error is greatest, in either order} -body {
    list [readout::worst {m2 3.0 m3 7.0 m4 1.0}] [readout::worst {m4 1.0 m3 7.0 m2 3.0}]
} -result {{m3 7.0} {m3 7.0}}

test readout-worst-follower {the follower term is picked when its error is greatest, in either order} -body {
    list [readout::worst {m2 7.0 m3 3.0 m4 1.0}] [readout::worst {m4 1.0 m3 3.0 m2 7.0}]
} -result {{m2 7.0} {m2 7.0}}

test readout-worst-none {no term to compare fails} -body {
    readout::worst {}
} -returnCodes error -result {readout: no term to compare}

# ---- term errors and figures -----------------------------------------------

test readout-term-reference {each term's error is in percent of its .noise part} -body {
    set errors [readout::term_errors {t2 1.05e-9 t3 1e-9 t4 2e-9} \
        {m2 {thermal 1e-9} m3 {thermal 1.05e-9} m4 {thermal 2e-9}}]
    lmap role {m2 m3 m4} {format %.2f [dict get $errors $role]}
} -result {5.00 4.76 0.00}

test readout-term-no-noise {a .noise part of zero fails} -body {
    readout::term_errors {t2 1e-9 t3 1e-9 t4 1e-9} \
        {m2 {thermal 1e-9} m3 {thermal 0.0} m4 {thermal 1e-9}}
} -returnCodes error -result {eq9: reference is not positive: 0.0}

# 100 uV over M2, M3 and M4 and 12.5 uV of MB, at the output through 0.8
test readout-noise-figures {the row sums M2, M3 and M4, with MB beside it} -body {
    set row [expr {pow(100e-6 * 0.8, 2)}]
    set contributions [dict create \
        m2 [dict create thermal [expr {$row * 0.4}]  flicker [expr {$row * 0.1}]] \
        m3 [dict create thermal [expr {$row * 0.1}]  flicker 0.0] \
        m4 [dict create thermal [expr {$row * 0.35}] flicker [expr {$row * 0.05}]] \
        mb [dict create thermal [expr {pow(12.5e-6 * 0.8, 2)}] flicker 0.0]]
    set figures [readout::noise_figures $contributions 0.8]
    lmap name {noise_uv noise_m3_uv noise_mb_uv noise_total_mb_uv} {
        format %.3f [dict get $figures $name]
    }
} -result {100.000 31.623 12.500 100.778}

test readout-noise-negative {a negative output noise fails} -body {
    readout::input_uv -1e-12 0.8
} -returnCodes error -result {readout: output noise -1e-12 V^2 is negative}

# ---- hand terms ------------------------------------------------------------

# gs2 = 62 uS, G = 62 * 186 / 248 = 46.5 uS, 4GC = 1.86e-16; the division
# factors are 0.75 and 0.25
test readout-terms-hand {eqs. (22) to (24) with gmbs = 0.24 gm against hand values} -body {
    set terms [readout::terms $hand]
    lmap name {gs2 g t2 t3 t4} {format %.4e [dict get $terms $name]}
} -result {6.2000e-05 4.6500e-05 5.6250e-09 6.2500e-10 1.0000e-08}

test readout-terms-body {leaving gmbs out moves the follower term by 30%} -body {
    set with [readout::terms $hand]
    set without [readout::terms [dict set hand gmbs2 0.0]]
    format %.3f [common::error_pct [dict get $without t2] [dict get $with t2]]
} -result 30.305

test readout-terms-no-density {a density of zero fails} -body {
    readout::terms [dict set hand s3 0.0]
} -returnCodes error -result {eq9: s3 is not positive: 0.0}

# ---- gain by hand ----------------------------------------------------------

# gm2 = 38.2, gmbs2 = 9.29, gds2 = 0.079, gds4 = 0.05 and g3 = 240 uS: by hand
# 38.2 / (47.569 + 0.05 + 47.569 * 0.05 / 240) = 38.2 / 47.62891 = 0.80203
test readout-hand-gain {the follower gain by hand, with the drop across M3} -body {
    format %.5f [readout::hand_gain {gm2 38.2e-6 gmbs2 9.29e-6 gds2 0.079e-6 gds4 0.05e-6 g3 240e-6}]
} -result 0.80203

test readout-hand-gain-no-access {an access conductance of zero fails} -body {
    readout::hand_gain {gm2 38.2e-6 gmbs2 9.29e-6 gds2 0.079e-6 gds4 0.05e-6 g3 0.0}
} -returnCodes error -match glob -result {*g3*}

# ---- kit copies ------------------------------------------------------------

test readout-copy-past-above {a copy carrying 1.001% above its device's current fails} -body {
    readout::check_copy M4 10.1001e-6 10e-6 tt
} -returnCodes error -result {readout: the kit copy of M4 carries 10.1001e-6 A, its device 10e-6 A, at corner tt}

test readout-copy-past-below {a copy carrying 1.001% below its device's current fails} -body {
    readout::check_copy M4 9.8999e-6 10e-6 tt
} -returnCodes error -result {readout: the kit copy of M4 carries 9.8999e-6 A, its device 10e-6 A, at corner tt}

test readout-copy-inside {copies 0.999% above and below their device's current pass} -body {
    list [readout::check_copy M4 10.0999e-6 10e-6 tt] [readout::check_copy M4 9.9001e-6 10e-6 tt]
} -result {{} {}}

test readout-copy-negative-past {a negative current 1.001% past its device's fails} -body {
    readout::check_copy M3 -10.1001e-6 -10e-6 ss_hot
} -returnCodes error -result {readout: the kit copy of M3 carries -10.1001e-6 A, its device -10e-6 A, at corner ss_hot}

test readout-copy-negative-inside {negative currents 0.999% either side of their device's pass} -body {
    list [readout::check_copy M3 -10.0999e-6 -10e-6 tt] [readout::check_copy M3 -9.9001e-6 -10e-6 tt]
} -result {{} {}}

test readout-copy-no-current {a device that carries no current fails, its copy too} -body {
    readout::check_copy M3 0.0 0.0 tt
} -returnCodes error -result {readout: M3 carries no current at corner tt, so its kit copy cannot be compared}

test readout-copy-garbled {a copy current that is not a number fails} -body {
    readout::check_copy M3 nan 1e-6 tt
} -returnCodes error -match glob -result {*current of the kit copy of M3*}

test readout-kit-density {a printed channel noise above zero is the copy's density} -body {
    readout::kit_density {s_m3_0 2.8017e-24} $m3_values m3_0 M3 tt
} -result 2.8017e-24

test readout-kit-density-zero {a channel noise of zero fails, naming the operating point} -body {
    readout::kit_density {s_m3_0 0.00000000000e+00} $m3_values m3_0 M3 tt
} -returnCodes error -result {readout: the kit gives M3 a channel noise of 0.00000000000e+00 A^2/Hz at corner tt (Vgs 1.21 V, Vds 0.05 V, Vbs -1.13 V)}

test readout-kit-density-missing {a copy without a printed channel noise fails} -body {
    readout::kit_density {s_m2_0 6.7e-25} $m3_values m3_0 M3 tt
} -returnCodes error -result {readout: the kit printed no channel noise for M3 at corner tt}

# ---- devices by connection -------------------------------------------------

# Copy NAME of the case SOURCE with EXPRESSION (a regsub pattern) replaced
# by REPLACEMENT on every line
proc variant {source name expression replacement} {
    global cases
    set text [common::read_file $cases/$source netlist]
    regsub -all -line $expression $text $replacement text
    return [makeFile $text $name]
}

test readout-find-schematic {the schematic's devices and nodes of row 0, column 1} -body {
    set path [readout::expand $root/netlist/aps_core4.spice [makeFile {} readout_core.spice]]
    set found [readout::find $path]
    list [dict get $found pd] [dict get $found col] [dict get $found out] \
        [llength [dict get $found row_pds]] [llength [dict get $found pds]] \
        [lmap device [dict get $found m2] {dict get $device instance}] \
        [dict get [lindex [dict get $found m3] 0] nodes] \
        [dict get [lindex [dict get $found m4] 0] bsim] \
        [llength [dict get $found mb]]
} -result [list xcore.xarr.xp01.pd xcore.col1 outs1 3 16 {xm2a xm2b} \
    {xcore.xarr.xp01.fol sel0 xcore.col1 vss} m.xcore.xc1.xm4.m$fet 10]

test readout-find-renamed {a column net of another name, a finger and an MB written source first} -body {
    set found [readout::find $cases/readout_good.spice]
    list [dict get $found col] [dict get $found row_pds] \
        [lmap device [dict get $found m2] {dict get $device side}] \
        [dict get [lindex [dict get $found m2] 1] nodes] \
        [lmap device [dict get $found mb] {dict get $device bsim}]
} -result [list xcore.bl1 xcore.xarr.xp00.pd {d s} {xcore.xarr.xp01.fol xcore.xarr.xp01.pd vdd vss} \
    [list m.xcore.xmb0.m$fet m.xcore.xmb1.m$fet]]

test readout-expand-missing {a netlist whose include is absent fails} -body {
    readout::expand $cases/readout_absent_include.spice [makeFile {} readout_absent.spice]
} -returnCodes error -match glob -result {readout: netlist */tests/cases/readout_absent_cells.spice is missing}

test readout-find-two-columns {two columns with OUTS on OUTS1 fail} -body {
    readout::find $cases/readout_two_columns.spice
} -returnCodes error -match glob -result {readout: more than one aps_column with OUTS on OUTS1 in aps_core4 of */readout_two_columns.spice: xc0, xc1}

test readout-find-no-m2 {a pixel without a follower on VDD fails} -body {
    readout::find $cases/readout_no_m2.spice
} -returnCodes error -match glob -result {readout: no follower M2 (gate on PD, one diffusion on VDD) in aps_pixel of */readout_no_m2.spice}

test readout-find-no-m3 {a pixel without an access device on the follower fails} -body {
    readout::find $cases/readout_no_m3.spice
} -returnCodes error -match glob -result {readout: no access device M3 (gate on SEL, one diffusion on the follower source fol) in aps_pixel of */readout_no_m3.spice}

test readout-find-two-m3 {two access devices on the follower source with other diffusions on two nets fail} -body {
    readout::find [variant readout_good.spice readout_two_m3.spice {^(XM3 .*)$} \
        "\\1\nXM3B FOL SEL SPARE VSS $fet W=2 L=1"]
} -returnCodes error -match glob -result {readout: the access devices M3 in aps_pixel of */readout_two_m3.spice have their other diffusions on col, spare, not on one net}

test readout-find-no-m4 {a column whose bias device misses VSS fails} -body {
    readout::find $cases/readout_no_m4.spice
} -returnCodes error -match glob -result {readout: no column bias M4 (gate on VBN, drain on COL, source on VSS) in aps_column of */readout_no_m4.spice}

test readout-find-no-mb {a core without a diode-connected bias device fails} -body {
    readout::find $cases/readout_no_mb.spice
} -returnCodes error -match glob -result {readout: no bias reference MB (gate and drain on IBN) in aps_core4 of */readout_no_mb.spice}

test readout-find-no-core {a netlist without the core fails} -body {
    readout::find $cases/devices_none.spice
} -returnCodes error -match glob -result {devices: */devices_none.spice has no subcircuit aps_core4}

test readout-find-no-pixel {a core whose array has no pixel cell fails} -body {
    readout::find $cases/readout_no_pixel.spice
} -returnCodes error -match glob -result {devices: */readout_no_pixel.spice has no subcircuit aps_pixel}

# ---- devices by connection on a flat core ----------------------------------


test readout-find-flat {the flat core's devices and nodes of row 0, column 1, by their pieces} -body {
    set found [readout::find $cases/readout_flat.spice]
    list [dict get $found pd] [dict get $found col] [dict get $found out] \
        [dict get $found row_pds] [dict get $found pds] \
        [lmap device [dict get $found m2] {list [dict get $device instance] [dict get $device side]}] \
        [dict get [lindex [dict get $found m3] 0] nodes] \
        [lmap device [dict get $found m4] {dict get $device bsim}] \
        [lmap device [dict get $found mb] {dict get $device instance}]
} -result [list xcore.xarr_xp01_pd xcore.col1 outs1 xcore.xarr_xp00_pd \
    {xcore.xarr_xp00_pd xcore.xarr_xp01_pd xcore.xarr_xp10_pd xcore.xarr_xp11_pd} {{x7 d} {x8 s}} \
    {xcore.xarr_xp01_fol xcore.sel0__label20xt1 xcore.col1 xcore.vss__label9xt13} \
    [list m.xcore.x29.m$fet m.xcore.x30.m$fet] {x38 x39}]

test readout-find-flat-no-m4 {a flat core whose column has no bias device fails} -body {
    readout::find $cases/readout_flat_no_m4.spice
} -returnCodes error -match glob -result {readout: no column bias M4 (gate on IBN, drain on the column net col1, source on VSS) in aps_core4 of */readout_flat_no_m4.spice}

test readout-find-flat-two-followers {two followers on PD with their sources on two nets fail} -body {
    readout::find $cases/readout_flat_two_followers.spice
} -returnCodes error -match glob -result {readout: the fingers of M2 in aps_core4 of */readout_flat_two_followers.spice have their sources on xarr_xp01_fol, xarr_xp01_spare, not on one net}

test readout-find-flat-no-sel {a flat core without the row's select net fails} -body {
    readout::find $cases/readout_flat_no_sel.spice
} -returnCodes error -match glob -result {readout: no net SEL0 in aps_core4 of */readout_flat_no_sel.spice}

test readout-find-flat-two-access {two access devices on the row and column with other sources on two nets fail} -body {
    readout::find [variant readout_flat.spice readout_flat_two_access.spice {^(X39 .*)$} \
        "\\1\nX40 xarr_xp01_spare SEL0__label20xt1 col1 VSS__label9xt13 $fet w=2 l=1"]
} -returnCodes error -match glob -result {readout: the access devices M3 on SEL0 and col1 in aps_core4 of */readout_flat_two_access.spice have their other diffusions on xarr_xp01_fol, xarr_xp01_spare, not on one net}

test readout-find-flat-two-gates {follower fingers with their gates on two nets fail} -body {
    readout::find [variant readout_flat.spice readout_flat_two_gates.spice {^X8 (\S+) xarr_xp01_pd__} \
        {X8 \1 xarr_xp00_pd__}]
} -returnCodes error -match glob -result {readout: the followers on xarr_xp01_fol in aps_core4 of */readout_flat_two_gates.spice have their gates on xarr_xp00_pd, xarr_xp01_pd, not on one net}

test readout-find-flat-two-switches {sample switches on OUTS1 from two column nets fail} -body {
    readout::find [variant readout_flat.spice readout_flat_two_switches.spice {^(X39 .*)$} \
        "\\1\nX40 col0 SHS__label24xt0 OUTS1__label2xt0 VSS__label9xt124 $fet w=0.84 l=0.5"]
} -returnCodes error -match glob -result {readout: the sample switches on OUTS1 in aps_core4 of */readout_flat_two_switches.spice have their other diffusions on col0, col1, not on one net}

test readout-find-flat-no-mb {a flat core without a diode-connected bias device fails} -body {
    readout::find [variant readout_flat.spice readout_flat_no_mb.spice {^X3[89] .*$} {}]
} -returnCodes error -match glob -result {readout: no bias reference MB (gate and drain on IBN) in aps_core4 of */readout_flat_no_mb.spice}

test readout-find-flat-no-node {a photodiode net with pieces only fails} -body {
    readout::find [variant readout_flat.spice readout_flat_pieces.spice {(\s)xarr_xp01_pd(\s)} {\1xarr_xp01_pd__n9\2}]
} -returnCodes error -match glob -result {readout: the net xarr_xp01_pd has no node of its own name in aps_core4 of */readout_flat_pieces.spice}

# ---- results ---------------------------------------------------------------

test readout-results-missing {a results file without the gain fails} -body {
    readout::read_results $cases/readout_results_missing.txt {level target gain total}
} -returnCodes error -match glob -result {ngspice: */readout_results_missing.txt has no value for gain}

test readout-spectrum-negative {a negative density stops, naming device and corner} -body {
    readout::read_spectrum $cases/readout_spectrum_negative.txt M3 \
        m.xcore.xarr.xp01.xm3.m$fet ss_cold
} -returnCodes error -result {readout: the kit gives M3 (xcore.xarr.xp01.xm3) at corner ss_cold a thermal noise density of -4.92589593098e-17 V^2/Hz at 1122.02 Hz}

test readout-spectrum-zero {a density of zero stops, naming device and corner} -body {
    readout::read_spectrum $cases/readout_spectrum_zero.txt M2 \
        m.xcore.xarr.xp01.xm2a.m$fet tt
} -returnCodes error -result {readout: the kit gives M2 (xcore.xarr.xp01.xm2a) at corner tt a thermal noise density of 0.0 V^2/Hz at 1122.02 Hz}

test readout-spectrum-nan {a density that is not a number stops, naming device and corner} -body {
    readout::read_spectrum $cases/readout_spectrum_nan.txt M2 \
        m.xcore.xarr.xp01.xm2a.m$fet ff_cold
} -returnCodes error -match glob -result {readout: the noise density of M2 (xcore.xarr.xp01.xm2a) at corner ff_cold cannot be read: *flicker is not finite: nan}

test readout-spectrum-missing-vector {a spectrum without its flicker part stops} -body {
    readout::read_spectrum $cases/readout_spectrum_no_flicker.txt M4 m.xcore.xc1.xm4.m$fet tt
} -returnCodes error -match glob -result {readout: the noise density of M4 (xcore.xc1.xm4) at corner tt cannot be read: *has columns 'frequency thermal', not 'frequency thermal flicker'}

# ---- printed values --------------------------------------------------------

test readout-printed-good {printed values are kept as written, nan and negative ones too} -body {
    readout::printed $cases/readout_printed_good.txt
} -result {s_m2_0 3.357628547439e-25 s_m3_0 nan s_m4_0 -5.752208233060e-25}

test readout-printed-garbled {a line without its equals sign fails, naming file and line} -body {
    readout::printed $cases/readout_printed_garbled.txt
} -returnCodes error -match glob -result {readout: */readout_printed_garbled.txt line 5 does not parse: 's_m3_0 2.801728439672e-24'}

test readout-printed-value {a value that is not a number fails, naming file and line} -body {
    readout::printed $cases/readout_printed_value.txt
} -returnCodes error -match glob -result {readout: */readout_printed_value.txt line 5: s_m3_0 is not a number: 2.8017284x9672e-24}

test readout-printed-twice {a value printed twice fails} -body {
    readout::printed $cases/readout_printed_twice.txt
} -returnCodes error -match glob -result {readout: */readout_printed_twice.txt gives s_m2_0 twice}

test readout-printed-missing {a missing file fails} -body {
    readout::printed $cases/readout_printed_none.txt
} -returnCodes error -match glob -result {readout: printed values */readout_printed_none.txt is missing}

test readout-positive {a printed density is usable only when finite and above zero} -body {
    lmap value {nan -nan inf -1e-25 0.0 6.7e-25} {readout::positive $value}
} -result {0 0 0 0 0 1}

test readout-unavailable {negative and nan integrals under xcore are named, the kit copies are not} -body {
    set missing [readout::unavailable [readout::integrals $cases/readout_integrated.txt]]
    readout::listing $missing
} -result {xcore.xc1.xss.xms (total -6.30531097537e-11, id -7.61114555482e-11); xcore.xc1.xsr.xmd (id nan)}

test readout-other-parts {the parts of M4 outside its channel noise} -body {
    set judged [list [dict create role m4 key m4_0 bsim m.xcore.xc1.xm4.m$fet]]
    format %.4e [readout::other_parts [readout::integrals $cases/readout_integrated.txt] $judged]
} -result 6.8538e-13

test readout-wiring {the wiring resistors under the core are summed, their parts and other resistors left out} -body {
    format %.4e [readout::wiring $cases/readout_wiring.txt]
} -result 1.1948e-08

test readout-wiring-negative {a negative wiring noise fails} -body {
    readout::wiring $cases/readout_wiring_negative.txt
} -returnCodes error -result {readout: onoise_total_r.xcore.rw91 is negative: -5.426537480759e-09 V^2}

test readout-wiring-nan {a wiring noise that is not a number fails} -body {
    readout::wiring $cases/readout_wiring_nan.txt
} -returnCodes error -result {readout: onoise_total_r.xcore.rw91 is not finite: nan}

test readout-wiring-missing {a missing integrated noise file fails} -body {
    readout::wiring $cases/readout_wiring_none.txt
} -returnCodes error -match glob -result {readout: printed values */readout_wiring_none.txt is missing}

# ---- deck ------------------------------------------------------------------

test readout-deck-noise {densities in V^2, no save list, summary points of one, integrals then spectra} -body {
    set found [readout::find $cases/readout_good.spice]
    set judged [readout::judged $found]
    lassign [readout::copies $judged] lines copies out
    set text [readout::commands $found $judged $copies $out {outr0 outr1}]
    set noise [lsearch -all -regexp [split $text \n] {^noise }]
    list [lsearch -regexp [split $text \n] {^set sqrnoise$}] [llength $noise] \
        [regexp -line {^save } $text] \
        [regexp -line {^noise v\(outs1\) vpd dec 20 1e3 1e10 1$} $text] \
        [regexp {print all >> integrated.txt\nsetplot previous\n} $text] \
        [llength $copies] $out
} -result {0 2 0 1 1 4 kn3}

test readout-deck-circuit {the readout point is forced through closed resistors, the other rows idle} -body {
    set path $cases/readout_good.spice
    set found [readout::find $path]
    set lines [readout::circuit {header {{* kit}} vdd 3.3} $path $found 20e-6]
    list [lsearch -inline -glob $lines {Rpd *}] [lsearch -inline -glob $lines {Vsel1 *}] \
        [lsearch -inline -glob $lines {Vsel0 *}] [lsearch -inline -glob $lines {Icol *}] \
        [lsearch -inline -glob $lines {Ibn *}]
} -result {{Rpd  vpd  xcore.xarr.xp01.pd  1e16  noisy=0} {Vsel1  sel1  0  dc 0 pwl(0 3.3 1e-08 3.3 2e-08 0)} {Vsel0  sel0  0  3.3} {Icol  0  xcore.bl1  dc 0 ac 0} {Ibn   vdd  ibn  2e-05}}

test readout-deck-flat {on the flat core the deck forces the pieces' nets, holds the reset samples and reads the flat devices} -body {
    set path $cases/readout_flat.spice
    set found [readout::find $path]
    set judged [readout::judged $found]
    lassign [readout::copies $judged] copy_lines copies out
    set lines [readout::circuit {header {{* kit}} vdd 3.3} $path $found 20e-6]
    set text [split [readout::commands $found $judged $copies $out [readout::held $path]] \n]
    list [lsearch -inline -glob $lines {Rpd *}] [lsearch -inline -glob $lines {Rrow0 *}] \
        [lsearch -all -inline -glob $lines {Rhold*}] [lsearch -inline -glob $lines {Icol *}] \
        [lsearch -all -inline -glob $text {alter rhold*}] [lsearch -inline -glob $text {option *}] \
        [lsearch -inline -glob $text {let m2_1_gm = *}]
} -result [list {Rpd  vpd  xcore.xarr_xp01_pd  1e16  noisy=0} {Rrow0  vrow  xcore.xarr_xp00_pd  1e16  noisy=0} \
    {{Rholdoutr0  outr0  0  1e16  noisy=0} {Rholdoutr1  outr1  0  1e16  noisy=0}} \
    {Icol  0  xcore.col1  dc 0 ac 0} {{alter rholdoutr0 = 1.0} {alter rholdoutr1 = 1.0}} \
    {option reltol=1e-5} "let m2_1_gm = @m.xcore.x8.m$fet\[gm\]"]

# The level is read at the last point of the transient, in the SHR sample
test readout-timing-shr {the reset sample ends at the transient's stop} -body {
    set timing [readout::timing]
    list [format %.9g [lindex [dict get $timing clocks shr] 1 end-1]] [dict get $timing tran]
} -result {7e-06 {tran 5e-09 7e-06 0 2e-08}}

# ---- command ---------------------------------------------------------------

test readout-command-option {an unknown option fails before any run} -body {
    readout::command --bias 2e-6
} -returnCodes error -result {unknown option --bias; the options are --corner --process --temp --passives --netlist --ibn --plot}

test readout-command-current {a current into IBN that is not positive fails} -body {
    readout::command --ibn -2e-5
} -returnCodes error -result {readout: --ibn is a current into IBN in A and must be positive, not -2e-5}

test readout-tool-no-current {aropixelsizer readout --ibn 0 fails} -body {
    lassign [run_tool readout --ibn 0] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {aropixelsizer readout: readout: --ibn is a current into IBN in A and must be positive, not 0}}

cleanupTests
