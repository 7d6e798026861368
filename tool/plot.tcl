# ----------------------------------------------------------------------------
# plot.tcl  PNG figure of one reset trace by gnuplot
# ----------------------------------------------------------------------------

namespace eval plot {
    variable gnuplot gnuplot

    # Figure size in pixels and the font of the cairo terminal
    variable width   900
    variable height  650
    variable font    sans,11

    # The integrand starts near 1e-300 while the weight is still tiny, so
    # the log axis shows only this many decades below its peak
    variable decades 10
}

# ---- trace -----------------------------------------------------------------

# Points of a trace file as lists: time (ns), pd (V), integrand (V^2/s)
# Blank lines and "#" comment lines are allowed, every other line must hold
# four finite numbers, with time increasing.
proc plot::read_trace {path} {
    set text [common::read_file $path "plot: trace"]

    set time {}
    set pd {}
    set integrand {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "plot: trace $path line $index does not hold four numbers: '$line'"
        }
        set fields [lmap value $fields {
            ngspice::number "plot: trace $path line $index value" $value
        }]
        lassign $fields t v s
        if {[llength $time] > 0 && $t <= [lindex $time end]} {
            error "plot: trace $path line $index time does not increase: $t ns"
        }
        lappend time      [expr {double($t)}]
        lappend pd        [expr {double($v)}]
        lappend integrand [expr {double($s)}]
    }
    if {[llength $time] < 2} {
        error "plot: trace $path holds [llength $time] points, fewer than two"
    }
    return [dict create time $time pd $pd integrand $integrand]
}

# ---- script ----------------------------------------------------------------

# Text as a gnuplot single-quoted string
proc plot::quote {text} {
    return '[string map {' ''} $text]'
}

# Decade bounds of the log axis: from the smallest positive value, or from
# the set number of decades below the peak, whichever is higher
proc plot::log_range {path values} {
    variable decades
    set positive [lmap value $values {expr {$value > 0.0 ? $value : [continue]}}]
    if {[llength $positive] == 0} {
        error "plot: trace $path has no positive integrand for the log axis"
    }
    set top [expr {10.0 ** ceil(log10([tcl::mathfunc::max {*}$positive]))}]
    set bottom [expr {10.0 ** floor(log10([tcl::mathfunc::min {*}$positive]))}]
    set bottom [expr {max($bottom, $top / 10.0 ** $decades)}]
    if {$bottom >= $top} {
        set bottom [expr {$top / 10.0}]
    }
    return [list $bottom $top]
}

proc plot::script {path points png title source} {
    variable width
    variable height
    variable font

    # Time from the first point, which is the start of the reset
    set start [lindex [dict get $points time] 0]
    set span [expr {[lindex [dict get $points time] end] - $start}]
    lassign [plot::log_range $path [dict get $points integrand]] bottom top

    set lines {}
    lappend lines "set encoding utf8"
    lappend lines "set terminal pngcairo size $width,$height enhanced font [plot::quote $font]"
    lappend lines "set output [plot::quote [file normalize $png]]"

    # Data
    lappend lines "\$trace << EOD"
    foreach t [dict get $points time] v [dict get $points pd] \
        s [dict get $points integrand] {
        lappend lines [format "%.10g %.10g %.10g" [expr {$t - $start}] $v $s]
    }
    lappend lines "EOD"

    # Page
    lappend lines "set multiplot title [plot::quote $title] noenhanced"
    lappend lines "set lmargin at screen 0.12"
    lappend lines "set rmargin at screen 0.96"
    lappend lines "set grid"
    lappend lines "unset key"
    lappend lines "set xrange \[0:$span\]"
    lappend lines "set label 1 [plot::quote "made by $source"] at screen 0.01, screen 0.02\
        left noenhanced font ',9' textcolor rgb '#555555'"

    # Upper panel
    lappend lines "set tmargin at screen 0.90"
    lappend lines "set bmargin at screen 0.54"
    lappend lines "set format x ''"
    lappend lines "set ylabel 'V(PD) (V)'"
    lappend lines "plot \$trace using 1:2 with lines linewidth 2 linecolor rgb '#1f4e99'"

    # Lower panel, nonpositive integrand left out of the log axis
    lappend lines "unset label 1"
    lappend lines "set tmargin at screen 0.50"
    lappend lines "set bmargin at screen 0.12"
    lappend lines "set format x '%g'"
    lappend lines "set xlabel 'time from start of reset (ns)'"
    lappend lines "set ylabel 'integrand S W / 2C^2 (V^2/s)'"
    lappend lines "set logscale y"
    lappend lines "set format y '10^{%L}'"
    lappend lines "set yrange \[$bottom:$top\]"
    lappend lines "plot \$trace using 1:(\$3 > 0 ? \$3 : NaN) with lines linewidth 2\
        linecolor rgb '#b03a2e'"
    lappend lines "unset multiplot"
    lappend lines "unset output"
    return [join $lines \n]\n
}

# ---- figure ----------------------------------------------------------------

# Run gnuplot on SCRIPT, which writes PNG; a failed run can leave a
# part-drawn PNG, which is removed
proc plot::draw {script png} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} {
        error "plot: gnuplot executable '$gnuplot' is not found"
    }
    file delete $png
    if {[catch {exec $gnuplot $script 2>@1} message]} {
        file delete $png
        error "plot: gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plot: gnuplot left no PNG at $png"
    }
    return $png
}

# The script is left next to the PNG, as NAME.gp, to redraw the figure by hand
proc plot::reset_trace {trace png title {source "aropixelsizer resetnoise --plot"}} {
    set points [plot::read_trace $trace]
    set text [plot::script $trace $points $png $title $source]

    set script [file rootname $png].gp
    set file [open $script w]
    fconfigure $file -encoding utf-8
    puts -nonewline $file $text
    close $file

    return [plot::draw $script $png]
}
