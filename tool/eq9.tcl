# ----------------------------------------------------------------------------
# eq9.tcl  time-domain reset noise by eqs. (9) and (13)
# ----------------------------------------------------------------------------
# Equations of *Analysis of Temporal Noise in CMOS Photodiode Active Pixel
# Sensor*, Section III, in the notation of the architecture, Section 5.1.
# Units are SI. Every PSD is one-sided.

namespace eval eq9 {
    variable q 1.602176634e-19
    variable k 1.380649e-23

    # Below this q Vds / 2kT the shot PSD is taken as 4kT gds
    variable small_x 1e-2

    # A negative conductance down to -g_floor (S) is a device that is off,
    # and is taken as zero; kit models of an off device return values
    # such as -2.7e-40 S
    variable g_floor 1e-24
}

# ---- constants -------------------------------------------------------------

proc eq9::kelvin {temp} {
    return [expr {$temp + 273.15}]
}

proc eq9::thermal_voltage {temp} {
    variable q
    variable k
    return [expr {$k * [eq9::kelvin $temp] / $q}]
}

# kT/C in V^2
proc eq9::ktc {capacitance temp} {
    variable k
    eq9::positive C $capacitance
    return [expr {$k * [eq9::kelvin $temp] / $capacitance}]
}

# ---- checks ----------------------------------------------------------------

proc eq9::finite {name value} {
    if {![string is double -strict $value] || $value != $value
        || abs($value) > 1.7976931348623157e308} {
        error "eq9: $name is not a finite number: $value"
    }
}

proc eq9::positive {name value} {
    eq9::finite $name $value
    if {$value <= 0.0} {
        error "eq9: $name is not positive: $value"
    }
}

# Lists of equal length, at least two points, on a rising time grid
proc eq9::grid {times args} {
    set n [llength $times]
    if {$n < 2} {
        error "eq9: a trajectory needs two points or more, not $n"
    }
    foreach {name values} $args {
        if {[llength $values] != $n} {
            error "eq9: $name has [llength $values] points, the time grid $n"
        }
    }
    set i 0
    foreach time $times {
        eq9::finite "time at point $i" $time
        incr i
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "eq9: time does not rise at point $i"
        }
    }
}

# ---- noise sources ---------------------------------------------------------

# Shot PSD 2 q Id coth(q Vds / 2kT) of the reset channel, 4kT gds as Vds
# falls to zero; magnitudes, so the sense of Id and Vds does not matter
proc eq9::shot_psd {id vds gds temp} {
    variable q
    variable k
    variable small_x
    set kt [expr {$k * [eq9::kelvin $temp]}]
    set x  [expr {$q * abs($vds) / (2.0 * $kt)}]
    if {$x < $small_x} {
        return [expr {4.0 * $kt * abs($gds)}]
    }
    return [expr {2.0 * $q * abs($id) / tanh($x)}]
}

# The entry of greatest value in VALUES (name -> number) as {name value};
# NONE is the error for an empty dict, WHAT names a value in the error for
# one that is not finite
proc eq9::greatest {values none what} {
    if {[dict size $values] == 0} {
        error $none
    }
    set greatest {}
    dict for {name value} $values {
        eq9::finite "$what $name" $value
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $name $value]
        }
    }
    return $greatest
}

# ---- eq. (9) ---------------------------------------------------------------

# Eq. (9) over a trajectory: C dv/dt = -g v + i_n with i_n of one-sided PSD S.
# Over each step g and S are held at the mean of its ends and the step is
# solved exactly, so any step size is stable. W is accumulated backwards
# from the last point, so no term overflows. Returns a dict:
#   new        mean-square noise made in the window, V^2
#   w0         W at the first point, the part of earlier noise that is left
#   weights    W at each point
#   integrand  S W / 2C^2 at each point, V^2/s
proc eq9::integrate {times conductance psd capacitance} {
    eq9::grid $times g $conductance S $psd
    eq9::positive C $capacitance
    set n [llength $times]
    variable g_floor
    set i 0
    set cleaned {}
    foreach value $conductance {
        eq9::finite "g at point $i" $value
        if {$value < -$g_floor} {
            error "eq9: g at point $i is negative: $value"
        }
        lappend cleaned [expr {max($value, 0.0)}]
        incr i
    }
    set conductance $cleaned
    set i 0
    foreach value $psd {
        eq9::finite "S at point $i" $value
        if {$value < 0.0} {
            error "eq9: S at point $i is negative: $value"
        }
        incr i
    }

    set c2 [expr {2.0 * $capacitance * $capacitance}]
    set weight 1.0
    set weights   [list $weight]
    set integrand [list [expr {[lindex $psd end] / $c2}]]
    set new 0.0
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        set j [expr {$i + 1}]
        set step [expr {[lindex $times $j] - [lindex $times $i]}]
        set rate [expr {([lindex $conductance $i] + [lindex $conductance $j]) / double($capacitance)}]
        set mean [expr {0.5 * ([lindex $psd $i] + [lindex $psd $j])}]
        set decay [expr {exp(-$rate * $step)}]

        # Integral of exp(-rate (t_j - t)) over the step
        set span [expr {$rate * $step < 1e-8 ? $step : (1.0 - $decay) / $rate}]
        set new [expr {$new + $mean / $c2 * $weight * $span}]
        set weight [expr {$weight * $decay}]
        lappend weights $weight
        lappend integrand [expr {[lindex $psd $i] * $weight / $c2}]
    }
    return [dict create new $new w0 $weight \
        weights [lreverse $weights] integrand [lreverse $integrand]]
}

# Frame-to-frame fixed point v2 = v2_new + v2 W(0) of a reset that leaves
# W(0) of the previous frame's noise
proc eq9::fixed_point {new w0} {
    eq9::finite W(0) $w0
    if {$w0 < 0.0 || $w0 >= 1.0} {
        error "eq9: W(0) = $w0 leaves no fixed point"
    }
    return [expr {$new / (1.0 - $w0)}]
}

# Noise at the end of reset with V2_BEFORE at its start
proc eq9::carried {before new w0} {
    return [expr {$before * $w0 + $new}]
}

# ---- quantities from the transient -----------------------------------------

# Capacitance as charge over voltage change between times FROM and TO,
# the charge integrated by the trapezoid rule
proc eq9::capacitance {times current voltage from to} {
    eq9::grid $times I $current V $voltage
    set charge 0.0
    set first ""
    set last  ""
    set n [llength $times]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t < $from || $t > $to} {
            continue
        }
        if {$first eq ""} {
            set first $i
        } else {
            set charge [expr {$charge + 0.5 * ([lindex $current $last] + [lindex $current $i])
                * ($t - [lindex $times $last])}]
        }
        set last $i
    }
    if {$first eq "" || $last == $first} {
        error "eq9: fewer than two points between $from and $to s"
    }
    set change [expr {[lindex $voltage $last] - [lindex $voltage $first]}]
    if {$change == 0.0} {
        error "eq9: the voltage does not change between $from and $to s"
    }
    set value [expr {$charge / double($change)}]
    eq9::positive "C between $from and $to s" $value
    return $value
}

# Slope factor m of a source conductance Id / (m Vt)
proc eq9::slope_factor {id conductance temp} {
    eq9::positive g $conductance
    return [expr {abs($id) / ($conductance * [eq9::thermal_voltage $temp])}]
}

# First time after AFTER at which VALUES fall from above zero to zero or
# below, interpolated linearly; the index of the point before it is returned too
proc eq9::falling_crossing {times values after} {
    eq9::grid $times values $values
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 < $after} {
            continue
        }
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {$a > 0.0 && $b <= 0.0} {
            set t1 [lindex $times $i]
            return [list [expr {$t0 + ($t1 - $t0) * double($a) / ($a - $b)}] [expr {$i - 1}]]
        }
    }
    error "eq9: no falling crossing after $after s"
}

# Linear interpolation of Y at X over a rising grid XS
proc eq9::interpolate {xs ys x} {
    eq9::grid $xs y $ys
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "eq9: $x lies outside the table, [lindex $xs 0] to [lindex $xs end]"
    }
    set n [llength $xs]
    for {set i 1} {$i < $n} {incr i} {
        if {$x <= [lindex $xs $i]} {
            break
        }
    }
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Interpolation of a positive table in log Y, exact for exponentials
proc eq9::log_interpolate {xs ys x} {
    set logs [lmap y $ys {
        eq9::positive "table value" $y
        expr {log($y)}
    }]
    return [expr {exp([eq9::interpolate $xs $logs $x])}]
}

# ---- eq. (13) --------------------------------------------------------------

# Thermal time: the time to charge C by Vt at the current Ith
proc eq9::thermal_time {capacitance temp current} {
    eq9::positive Ith $current
    return [expr {$capacitance * [eq9::thermal_voltage $temp] / $current}]
}

# Eq. (13): (kT / 2C) (1 - (tth / (tr - t1 + tth))^2), which assumes m = 1
proc eq9::closed_form {capacitance temp t1 tth tr} {
    if {$t1 >= $tr} {
        error "eq9: t1 = $t1 s is not before the end of reset, $tr s"
    }
    eq9::positive tth $tth
    set fraction [expr {$tth / double($tr - $t1 + $tth)}]
    return [expr {[eq9::ktc $capacitance $temp] / 2.0 * (1.0 - $fraction * $fraction)}]
}

# ---- spectra ---------------------------------------------------------------

# Integral of a positive density over a rising frequency grid, each step a
# power law through its ends, as ngspice integrates its own noise totals
proc eq9::integrate_spectrum {frequencies densities} {
    eq9::grid $frequencies density $densities
    set total 0.0
    set n [llength $frequencies]
    for {set i 1} {$i < $n} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        set s0 [lindex $densities [expr {$i - 1}]]
        set s1 [lindex $densities $i]
        eq9::positive "density at $f0 Hz" $s0
        eq9::positive "density at $f1 Hz" $s1
        eq9::positive "frequency" $f0
        set ratio [expr {$f1 / double($f0)}]
        set power [expr {log($s1 / double($s0)) / log($ratio)}]
        if {abs($power + 1.0) < 1e-9} {
            set total [expr {$total + $s0 * $f0 * log($ratio)}]
        } else {
            set total [expr {$total + $s0 * $f0 / ($power + 1.0)
                * (pow($ratio, $power + 1.0) - 1.0)}]
        }
    }
    return $total
}
