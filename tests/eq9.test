# ----------------------------------------------------------------------------
# eq9.test  eq. (9) integrator, eq. (13) and transient helpers
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/eq9.tcl

set temp        27
set capacitance 30e-15
set ktc         [eq9::ktc $capacitance $temp]

# Relative difference of VALUE from REFERENCE
proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# Grid of N + 1 points from 0 to STOP
proc linear_grid {stop n} {
    set times {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend times [expr {$stop * $i / double($n)}]
    }
    return $times
}

# Subthreshold charging of C from time constant TAU to STOP: I = C m Vt /
# (t + tau), g = I / (m Vt) and S = 2 q I, on a grid geometric in t + tau
proc subthreshold {tau stop slope n} {
    global capacitance temp
    set vt [eq9::thermal_voltage $temp]
    set times {}
    set g {}
    set psd {}
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$tau * (pow(1.0 + $stop / $tau, $i / double($n)) - 1.0)}]
        set current [expr {$capacitance * $slope * $vt / ($t + $tau)}]
        lappend times $t
        lappend g   [expr {$current / ($slope * $vt)}]
        lappend psd [expr {2.0 * $eq9::q * $current}]
    }
    return [list $times $g $psd]
}

# Eq. (9) of a subthreshold reset over kT/C: (m/2) (1 - (tau / (tau + tr))^2)
proc subthreshold_ratio {tau stop slope} {
    return [expr {$slope / 2.0 * (1.0 - pow($tau / ($tau + $stop), 2))}]
}

# ---- constant coefficients -------------------------------------------------

# g = 22.5 nS on 30 fF over 1 us gives 2 g tr / C = 1.5, so the answer is
# kT/C (1 - exp(-1.5)) = 0.7769 kT/C
set stop        1e-6
set conductance 2.25e-8
set white       [expr {4.0 * $eq9::k * [eq9::kelvin $temp] * $conductance}]
set expected    [expr {$ktc * (1.0 - exp(-1.5))}]

test eq9-constant-coarse {constant g and 4kTg on two points give kT/C (1 - exp(-2 g tr / C))} -body {
    set noise [eq9::integrate [list 0.0 $stop] [list $conductance $conductance] \
        [list $white $white] $capacitance]
    list [expr {[relative [dict get $noise new] $expected] < 1e-9}] \
        [expr {[relative [dict get $noise w0] [expr {exp(-1.5)}]] < 1e-9}]
} -result {1 1}

test eq9-constant-fine {the same on 1000 steps} -body {
    set times [linear_grid $stop 1000]
    set noise [eq9::integrate $times [lrepeat 1001 $conductance] [lrepeat 1001 $white] \
        $capacitance]
    list [expr {[relative [dict get $noise new] $expected] < 1e-9}] \
        [expr {[relative [dict get $noise w0] [expr {exp(-1.5)}]] < 1e-9}]
} -result {1 1}

# ---- subthreshold trajectories ---------------------------------------------

test eq9-subthreshold-m1 {shot noise of a subthreshold reset with m = 1 gives 0.50 kT/C} -body {
    lassign [subthreshold 1e-9 1e-6 1.0 400] times g psd
    set ratio [expr {[dict get [eq9::integrate $times $g $psd $capacitance] new] / $ktc}]
    list [format %.2f $ratio] [expr {[relative $ratio [subthreshold_ratio 1e-9 1e-6 1.0]] < 0.01}]
} -result {0.50 1}

test eq9-subthreshold-m164 {the same with m = 1.64 gives 0.82 kT/C} -body {
    lassign [subthreshold 1e-9 1e-6 1.64 400] times g psd
    set ratio [expr {[dict get [eq9::integrate $times $g $psd $capacitance] new] / $ktc}]
    list [format %.2f $ratio] [expr {[relative $ratio [subthreshold_ratio 1e-9 1e-6 1.64]] < 0.01}]
} -result {0.82 1}

# ---- carried term ----------------------------------------------------------

# A dark start continues the previous reset, so its time constant is the
# bright one plus tr: 1 ns bright, 1.001 us dark, and W(0) = (1.001 / 2.001)^2
test eq9-carried-fixed-point {the dark start's fixed point matches the bright start, its new part does not} -body {
    lassign [subthreshold 1e-9 1e-6 1.64 400] times g psd
    set bright [dict get [eq9::integrate $times $g $psd $capacitance] new]
    lassign [subthreshold 1.001e-6 1e-6 1.64 400] times g psd
    set dark [eq9::integrate $times $g $psd $capacitance]
    set fixed [eq9::fixed_point [dict get $dark new] [dict get $dark w0]]
    list [expr {[relative $fixed $bright] < 0.02}] \
        [expr {[relative [dict get $dark new] $bright] < 0.02}] \
        [format %.3f [dict get $dark w0]]
} -result {1 0 0.250}

test eq9-fixed-point-none {W(0) of one leaves no fixed point} -body {
    eq9::fixed_point 1e-9 1.0
} -returnCodes error -match glob -result {*W(0) = 1.0 leaves no fixed point}

# ---- shot source -----------------------------------------------------------

set kt [expr {$eq9::k * [eq9::kelvin $temp]}]

test eq9-shot-subthreshold {2 q Id at a large Vds} -body {
    expr {[relative [eq9::shot_psd 1e-9 1.0 1e-12 $temp] [expr {2.0 * $eq9::q * 1e-9}]] < 1e-12}
} -result 1

test eq9-shot-zero-vds {4kT gds as Vds goes to zero} -body {
    expr {[relative [eq9::shot_psd 1e-15 1e-6 1e-9 $temp] [expr {4.0 * $kt * 1e-9}]] < 1e-12}
} -result 1

# Just above the switch point, with Id = gds Vds, 2 q Id coth(x) is
# 4kT gds x coth(x), within x^2 / 3 of 4kT gds
test eq9-shot-continuous {2 q Id coth meets 4kT gds at the switch point} -body {
    set vds [expr {1.1 * $eq9::small_x * 2.0 * $kt / $eq9::q}]
    expr {[relative [eq9::shot_psd [expr {1e-9 * $vds}] $vds 1e-9 $temp] \
        [expr {4.0 * $kt * 1e-9}]] < 1e-4}
} -result 1

test eq9-shot-negative {negative Id, Vds and gds give the magnitudes} -body {
    list [expr {[eq9::shot_psd -1e-9 -1.0 -1e-12 $temp] == [eq9::shot_psd 1e-9 1.0 1e-12 $temp]}] \
        [expr {[eq9::shot_psd -1e-15 -1e-6 -1e-9 $temp] == [eq9::shot_psd 1e-15 1e-6 1e-9 $temp]}]
} -result {1 1}

# ---- eq. (13) --------------------------------------------------------------

# kT = 1.380649e-23 * 300.15 = 4.144018e-21 J, over 30 fF 1.381339e-7 V^2,
# halved 6.906697e-8; tth / (tr - t1 + tth) = 300 / 1100 = 0.272727, squared
# 0.074380, so 6.906697e-8 * 0.925620 = 6.39298e-8 V^2. Without the 1/2 it
# is 1.27860e-7, with t1 and tth swapped 6.56563e-8.
test eq9-closed-form {eq. (13) at t1 200 ns, tth 300 ns, tr 1 us against the hand value} -body {
    format %.5e [eq9::closed_form 30e-15 27 200e-9 300e-9 1000e-9]
} -result 6.39298e-08

test eq9-closed-form-late {t1 at or after the end of reset fails} -body {
    eq9::closed_form 30e-15 27 1000e-9 300e-9 1000e-9
} -returnCodes error -match glob -result {*is not before the end of reset*}

# ---- capacitance -----------------------------------------------------------

# 3 nA into 30 fF over 0 to 100 ns in 10 ns steps
set ramp_times   [linear_grid 100e-9 10]
set ramp_current [lrepeat 11 3e-9]
set ramp_voltage [lmap t $ramp_times {expr {0.5 + 3e-9 / 30e-15 * $t}}]

test eq9-capacitance-ramp {a linear ramp gives its C} -body {
    expr {[relative [eq9::capacitance $ramp_times $ramp_current $ramp_voltage 15e-9 85e-9] \
        30e-15] < 1e-9}
} -result 1

test eq9-capacitance-one-point {a window holding one point fails} -body {
    eq9::capacitance $ramp_times $ramp_current $ramp_voltage 15e-9 25e-9
} -returnCodes error -match glob -result {*fewer than two points between*}

test eq9-capacitance-flat {a voltage that does not change fails} -body {
    eq9::capacitance $ramp_times $ramp_current [lrepeat 11 0.5] 15e-9 85e-9
} -returnCodes error -match glob -result {*voltage does not change*}

# ---- crossings and tables --------------------------------------------------

test eq9-crossing {the falling crossing is interpolated} -body {
    lassign [eq9::falling_crossing {0.0 1e-9 2e-9 3e-9} {0.3 0.1 -0.3 -0.5} 0.0] time index
    list [format %.4e $time] $index
} -result {1.2500e-09 1}

test eq9-crossing-none {values that never fall through zero fail} -body {
    eq9::falling_crossing {0.0 1e-9 2e-9 3e-9} {0.3 0.1 0.2 0.5} 0.0
} -returnCodes error -match glob -result {*no falling crossing after*}

test eq9-log-interpolate {log interpolation of an exponential is exact} -body {
    set xs {0.0 1.0 2.0}
    set ys [lmap x $xs {expr {1e-12 * exp(-3.0 * $x)}}]
    expr {[relative [eq9::log_interpolate $xs $ys 1.3] [expr {1e-12 * exp(-3.9)}]] < 1e-12}
} -result 1

test eq9-log-interpolate-outside {a point outside the table fails} -body {
    eq9::log_interpolate {0.0 1.0 2.0} {1.0 2.0 4.0} 2.5
} -returnCodes error -match glob -result {*2.5 lies outside the table*}

# ---- spectra ---------------------------------------------------------------

test eq9-spectrum-lorentzian {a one-pole density integrates to S0 fc pi/2} -body {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {1e6 * pow(10.0, $i / 20.0 - 6.0)}]
        lappend frequencies $f
        lappend densities [expr {1e-20 / (1.0 + pow($f / 1e6, 2))}]
    }
    expr {[relative [eq9::integrate_spectrum $frequencies $densities] \
        [expr {1e-20 * 1e6 * acos(-1.0) / 2.0}]] < 1e-3}
} -result 1

test eq9-spectrum-zero {a density of zero fails} -body {
    eq9::integrate_spectrum {1e3 1e4 1e5} {1e-20 0.0 1e-22}
} -returnCodes error -match glob -result {*density at 1e4 Hz is not positive*}

# ---- bad trajectories ------------------------------------------------------

set times {0.0 1e-9 2e-9}
set g     {1e-8 1e-8 1e-8}
set psd   {1e-24 1e-24 1e-24}

test eq9-bad-negative-psd {a negative S fails} -body {
    eq9::integrate $times $g {1e-24 -1e-24 1e-24} $capacitance
} -returnCodes error -match glob -result {*S at point 1 is negative*}

test eq9-bad-lengths {lists of unequal length fail} -body {
    eq9::integrate $times {1e-8 1e-8} $psd $capacitance
} -returnCodes error -match glob -result {*g has 2 points, the time grid 3}

test eq9-bad-grid {a time grid that does not rise fails} -body {
    eq9::integrate {0.0 1e-9 1e-9} $g $psd $capacitance
} -returnCodes error -match glob -result {*time does not rise at point 2}

test eq9-bad-nan {a nan fails} -body {
    eq9::integrate $times $g {1e-24 nan 1e-24} $capacitance
} -returnCodes error -match glob -result {*S at point 1 is not a finite number: nan}

test eq9-bad-negative-g {a g below -g_floor fails} -body {
    eq9::integrate $times {1e-8 -1e-23 1e-8} $psd $capacitance
} -returnCodes error -match glob -result {*g at point 1 is negative: -1e-23}

test eq9-off-device {a g of -1e-30 is taken as zero} -body {
    expr {[eq9::integrate $times {-1e-30 -1e-30 -1e-30} $psd $capacitance]
        eq [eq9::integrate $times {0.0 0.0 0.0} $psd $capacitance]}
} -result 1

# ---- whole-number inputs ---------------------------------------------------

# Tcl divides whole numbers as integers, so each proc must take them as reals
test eq9-whole-numbers {whole-number inputs give the same results as reals} -body {
    list [lindex [eq9::falling_crossing {0 1} {1 -1} 0] 0] \
        [eq9::interpolate {0 2} {0 1} 1] \
        [eq9::integrate_spectrum {2 5} {1 1}]
} -result {0.5 0.5 3.0}

test eq9-bad-infinite-time {an infinite time fails, naming the point} -body {
    eq9::integrate {0 1e-6 inf} {1e-9 1e-9 1e-9} {1e-24 1e-24 1e-24} 1e-14
} -returnCodes error -match glob -result {*time at point 2 is not a finite number*}

test eq9-closed-form-zero-tth {a thermal time of zero fails} -body {
    eq9::closed_form 30e-15 27 200e-9 0 1e-6
} -returnCodes error -match glob -result {*tth is not positive*}

cleanupTests
