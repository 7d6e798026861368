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
# bright one plus tr, 1.001 us. By hand W(0) = (1.001 / 2.001)^2 = 0.25025,
# the new part is 0.82 (1 - 0.25025) = 0.61480 of kT/C and the fixed point
# 0.61480 / 0.74975 = 0.82 of kT/C, the bright start's m/2
test eq9-carried-fixed-point {the dark start's new part, W(0) and fixed point against hand values} -body {
    lassign [subthreshold 1.001e-6 1e-6 1.64 400] times g psd
    set dark [eq9::integrate $times $g $psd $capacitance]
    set fixed [eq9::fixed_point [dict get $dark new] [dict get $dark w0]]
    list [format %.4f [expr {[dict get $dark new] / $ktc}]] [format %.4f [dict get $dark w0]] \
        [format %.4f [expr {$fixed / $ktc}]]
} -result {0.6148 0.2502 0.8200}

test eq9-fixed-point-none {W(0) of one leaves no fixed point} -body {
    eq9::fixed_point 1e-9 1.0
} -returnCodes error -match glob -result {*W(0) = 1.0 leaves no fixed point}

# 1e-9 / (1 - 0.999) = 1e-6
test eq9-fixed-point-inside {W(0) just below one leaves a fixed point} -body {
    format %.6e [eq9::fixed_point 1e-9 0.999]
} -result 1.000000e-06

test eq9-fixed-point-negative {a W(0) below zero fails} -body {
    eq9::fixed_point 1e-9 -1e-3
} -returnCodes error -match glob -result {*W(0) = -1e-3 leaves no fixed point}

# ---- shot source -----------------------------------------------------------

# At 27 C kT = 4.144018e-21 J and 2kT/q = 51.730 mV, so the switch at
# x = q Vds / 2kT = 0.01 lies at Vds = 517.30 uV. Each point below has an Id
# at which the two forms differ: 4kT gds for 1 nS is 1.65761e-29 A^2/Hz.

# 2 q Id = 3.20435e-28 at 1 nA; 4kT gds would be 1.66e-32
test eq9-shot-subthreshold {2 q Id at a large Vds} -body {
    format %.5e [eq9::shot_psd 1e-9 1.0 1e-12 $temp]
} -result 3.20435e-28

# x = 1.93e-5; 2 q Id coth(x) would be 1.65761e-27
test eq9-shot-zero-vds {4kT gds as Vds goes to zero} -body {
    format %.5e [eq9::shot_psd 1e-13 1e-6 1e-9 $temp]
} -result 1.65761e-29

# At 516.79 uV, x = 0.009990, 2 q Id coth(x) would be 1.60381e-27
test eq9-shot-switch-below {just below the switch the PSD is 4kT gds} -body {
    format %.5e [eq9::shot_psd 5e-11 5.1679e-4 1e-9 $temp]
} -result 1.65761e-29

# At 517.83 uV, x = 0.010010 and coth(x) = 99.9006, so 2 q Id coth(x) =
# 1.602177e-29 * 99.9006 = 1.60059e-27; 4kT gds would be 1.65761e-29
test eq9-shot-switch-above {just above the switch the PSD is 2 q Id coth} -body {
    format %.5e [eq9::shot_psd 5e-11 5.1783e-4 1e-9 $temp]
} -result 1.60059e-27

# With Id = gds Vds, 2 q Id coth(x) is 4kT gds x coth(x), 1 + x^2/3 =
# 1.0000334 times 4kT gds just above the switch and exactly 4kT gds below
test eq9-shot-continuous {the two forms meet at the switch point} -body {
    set below [eq9::shot_psd [expr {1e-9 * 5.1679e-4}] 5.1679e-4 1e-9 $temp]
    set above [eq9::shot_psd [expr {1e-9 * 5.1783e-4}] 5.1783e-4 1e-9 $temp]
    list [format %.6e $below] [format %.6e $above] [expr {[relative $above $below] < 1e-4}]
} -result {1.657607e-29 1.657663e-29 1}

test eq9-shot-negative {negative Id, Vds and gds give the magnitudes} -body {
    list [format %.5e [eq9::shot_psd -1e-9 -1.0 -1e-12 $temp]] \
        [format %.5e [eq9::shot_psd -1e-13 -1e-6 -1e-9 $temp]]
} -result {3.20435e-28 1.65761e-29}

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

# 300 / 301 = 0.996678, squared 0.993367, so 6.906697e-8 * 0.006633 =
# 4.58154e-10 V^2
test eq9-closed-form-just-before {t1 1 ns before the end of reset against the hand value} -body {
    format %.5e [eq9::closed_form 30e-15 27 999e-9 300e-9 1000e-9]
} -result 4.58154e-10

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

# A 1/f density from 1 to 10 Hz integrates to ln 10
test eq9-spectrum-inverse {a density falling as 1/f integrates to its logarithm} -body {
    format %.6f [eq9::integrate_spectrum {1.0 10.0} {1.0 0.1}]
} -result 2.302585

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

# The integrator takes a g down to -1e-24 S as an off device
test eq9-bad-negative-g {a g just past -1e-24 S fails} -body {
    eq9::integrate $times {1e-8 -1.001e-24 1e-8} $psd $capacitance
} -returnCodes error -match glob -result {*g at point 1 is negative: -1.001e-24}

# With g = 0, W stays 1 and the noise is S tr / 2C^2 = 1e-36 * 1 / 2e-36 =
# 0.5 V^2. Kept negative, this g would make W(0) = exp(2 * 0.999e-24 / 1e-18)
# = 1.000001998 and the noise 0.500000250 V^2.
test eq9-off-device {a g just inside -1e-24 S is taken as zero} -body {
    set noise [eq9::integrate {0.0 0.5 1.0} [lrepeat 3 -0.999e-24] [lrepeat 3 1e-36] 1e-18]
    list [format %.9f [dict get $noise new]] [format %.9f [dict get $noise w0]]
} -result {0.500000000 1.000000000}

# ---- greatest entry --------------------------------------------------------

test eq9-greatest-orders {the greatest entry does not depend on the order} -body {
    list [eq9::greatest {low 1.0 high 2.0} none value] [eq9::greatest {high 2.0 low 1.0} none value]
} -result {{high 2.0} {high 2.0}}

test eq9-greatest-empty {no entry fails with the caller's error} -body {
    eq9::greatest {} "nothing to compare" value
} -returnCodes error -result {nothing to compare}

test eq9-greatest-nan {an entry that is not finite fails, naming it} -body {
    eq9::greatest {low 1.0 high nan} none value
} -returnCodes error -result {eq9: value high is not a finite number: nan}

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
