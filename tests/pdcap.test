# ----------------------------------------------------------------------------
# pdcap.test  ngspice layer and pd capacitance calculation
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/pdcap.tcl
set cases $root/tests/cases
set extracted $root/build/extracted/aps_pixel.spice

# ---- results reader --------------------------------------------------------

test pdcap-read-good {a clean results file gives its values} -body {
    ngspice::read_values $cases/pdcap_results.txt {cap_mid v_pd}
} -result {cap_mid 2.866661e-14 gain_fol 0.8077035 v_pd 2.4}

test pdcap-read-missing-file {a missing results file fails} -body {
    ngspice::read_values $cases/pdcap_no_such_results.txt {cap_mid}
} -returnCodes error -match glob -result {*pdcap_no_such_results.txt is missing}

test pdcap-read-garbled {a line that does not parse fails, naming the line} -body {
    ngspice::read_values $cases/pdcap_garbled.txt {cap_mid}
} -returnCodes error -match glob -result {*line 5 does not parse: 'gain_fol 8.077035e-01'}

test pdcap-read-missing-name {a name the file does not give fails} -body {
    ngspice::read_values $cases/pdcap_results.txt {cap_mid gain_col}
} -returnCodes error -match glob -result {*has no value for gain_col}

test pdcap-read-nan {a nan value fails} -body {
    ngspice::read_values $cases/pdcap_nan.txt {cap_mid}
} -returnCodes error -match glob -result {*value of cap_mid is not finite: nan}

test pdcap-read-inf {an infinite value fails} -body {
    ngspice::read_values $cases/pdcap_inf.txt {cap_mid}
} -returnCodes error -match glob -result {*value of cap_mid is not finite: -inf}

test pdcap-read-complex {a complex value fails} -body {
    ngspice::read_values $cases/pdcap_complex.txt {cap_mid}
} -returnCodes error -match glob -result {*value of cap_mid is not a number:*}

# ---- runner ----------------------------------------------------------------

set divider {
    V1 a 0 1
    R1 a b 1k
    R2 b 0 1k
}

test pdcap-run-divider {a small deck runs and its result is read back} -body {
    set deck [ngspice::deck "divider" $divider "op\nlet half = v(b)\n[ngspice::print_results half]"]
    ngspice::simulate pdcap_test_divider $deck {half}
} -result {half 0.5}

test pdcap-run-control-error {an error in the control block fails the run} -body {
    set deck [ngspice::deck "divider" $divider "op\nlet half = 1/0\n[ngspice::print_results half]"]
    ngspice::simulate pdcap_test_error $deck {half}
} -returnCodes error -match glob -result {*run pdcap_test_error reported 'Error*}

test pdcap-run-exit-code {a non-zero exit of the simulator fails the run} -setup {
    set saved $ngspice::binary
    set ngspice::binary false
} -body {
    ngspice::simulate pdcap_test_exit [ngspice::deck "divider" $divider op] {half}
} -cleanup {
    set ngspice::binary $saved
} -returnCodes error -match glob -result {*run pdcap_test_exit failed*}

# ---- kit expressions -------------------------------------------------------

test pdcap-evaluate {names nest and spread functions give their mean} -body {
    pdcap::evaluate {a 2 b {{a*3}}} {{b + 1.5e-1*gauss(1,0.2,1)}}
} -result 6.15

test pdcap-evaluate-unknown {an undefined name fails} -body {
    pdcap::evaluate {a 2} {a*c}
} -returnCodes error -match glob -result {*kit parameter c is not defined}

test pdcap-diode-card {the tt card of the photodiode reads as printed} -body {
    set card [pdcap::diode_card [pdcap::parameters tt]]
    lmap name {cj mj pb cjsw mjsw php} {format %.5g [dict get $card $name]}
} -result {1.35e-15 0.44 0.729 3.6001e-17 0.0009 0.2}

# ---- diode formula ---------------------------------------------------------

# 25 um^2 at 1.35 fF/um^2 is 33.75 fF; 1 + 2.4/0.729 = 4.29218, and
# 4.29218^0.44 = exp(0.44 * 1.456795) = 1.898378, so 33.75 / 1.898378 = 17.7785 fF
test pdcap-diode-formula {bottom junction at 2.4 V reverse against the hand value} -body {
    format %.4f [expr {[pdcap::junction 33.75e-15 2.4 0.729 0.44] * 1e15}]
} -result 17.7785

test pdcap-diode-term {the hand term of the extracted photodiode} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: run make and signoff extract first"
    }
    set terms [pdcap::hand_terms [pdcap::pixel $extracted] 0.8]
    format %.4f [expr {[dict get $terms diode_area] * 1e15}]
} -result 17.7785

# ---- comparison ------------------------------------------------------------

# The simulated value is the reference: 22.001 against 20 is 10.005 % of
# the simulated 20, and 20 against 22.001 only 9.095 % of the simulated 22.001
test pdcap-agree-reference {the difference is taken against the simulated value} -body {
    list [pdcap::agree 20e-15 22.001e-15] [pdcap::agree 22.001e-15 20e-15]
} -result {0 1}

test pdcap-agree-inside {just inside the limit passes, the hand value above and below} -body {
    list [pdcap::agree 20e-15 21.999e-15] [pdcap::agree 20e-15 18.001e-15]
} -result {1 1}

test pdcap-agree-outside {just past the limit fails, the hand value above and below} -body {
    list [pdcap::agree 20e-15 22.001e-15] [pdcap::agree 20e-15 17.999e-15]
} -result {0 0}

# ---- full measurement ------------------------------------------------------

test pdcap-extracted {the extracted pixel is measured and agrees with the hand value} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: run make and signoff extract first"
    }
    set output [exec [info nameofexecutable] $root/tool/pdcap.tcl $extracted]
    set file [makeFile $output pdcap_output.txt]
    set values [ngspice::read_values $file {pd_cap_sim_ff pd_cap_hand_ff pd_cap_error_pct}]
    removeFile pdcap_output.txt
    dict with values {}
    list [expr {$pd_cap_sim_ff > 10.0 && $pd_cap_sim_ff < 60.0}] \
        [expr {$pd_cap_error_pct <= 10.0}] [expr {$pd_cap_flat_pct <= 1.0}]
} -result {1 1 1}

cleanupTests
