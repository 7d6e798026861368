# ----------------------------------------------------------------------------
# plot.test  reset trace figure by gnuplot
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/ngspice.tcl
source $root/tool/plot.tcl
set cases $root/tests/cases
set figure [file join [temporaryDirectory] plot_test.png]

# ---- figure ----------------------------------------------------------------

test plot-good {a small trace makes a non-empty PNG} -body {
    set png [plot::reset_trace $cases/plot_trace.txt $figure "plot test, corner tt"]
    list [expr {$png eq $figure}] [expr {[file size $png] > 0}]
} -cleanup {
    file delete $figure [file rootname $figure].gp
} -result {1 1}

# ---- trace reader ----------------------------------------------------------

test plot-missing {a missing trace fails} -body {
    plot::reset_trace $cases/plot_no_such_trace.txt $figure "missing"
} -returnCodes error -match glob -result {*plot_no_such_trace.txt is missing}

test plot-garbled {a line without four numbers fails, naming the line} -setup {
    set trace [makeFile "# time pd integrand weight\n100 2.38 0 0\n101 2.1 1e-3\n" plot_garbled.txt]
} -body {
    plot::reset_trace $trace $figure "garbled"
} -cleanup {
    removeFile plot_garbled.txt
} -returnCodes error -match glob \
    -result {*plot_garbled.txt line 3 does not hold four numbers: '101 2.1 1e-3'}

test plot-nan {a nan value fails, naming the line} -setup {
    set trace [makeFile "# time pd integrand weight\n100 2.38 0 0\n101 2.1 nan 0.5\n" plot_nan.txt]
} -body {
    plot::reset_trace $trace $figure "nan"
} -cleanup {
    removeFile plot_nan.txt
} -returnCodes error -match glob -result {*plot_nan.txt line 3 value is not finite: nan}

test plot-one-point {a trace of one point fails} -setup {
    set trace [makeFile "# time pd integrand weight\n100 2.38 0.1 0.5\n" plot_one.txt]
} -body {
    plot::reset_trace $trace $figure "one point"
} -cleanup {
    removeFile plot_one.txt
} -returnCodes error -match glob -result {*plot_one.txt holds 1 points, fewer than two}

# ---- gnuplot ---------------------------------------------------------------

test plot-no-gnuplot {a gnuplot that is not found fails} -setup {
    set saved $plot::gnuplot
    set plot::gnuplot [file join [temporaryDirectory] no_such_gnuplot]
} -body {
    plot::reset_trace $cases/plot_trace.txt $figure "no gnuplot"
} -cleanup {
    set plot::gnuplot $saved
    file delete $figure [file rootname $figure].gp
} -returnCodes error -match glob -result {*gnuplot executable '*no_such_gnuplot' is not found}

test plot-gnuplot-exit {a non-zero exit of gnuplot fails and leaves no PNG} -setup {
    set saved $plot::gnuplot
    set plot::gnuplot false
} -body {
    list [catch {plot::reset_trace $cases/plot_trace.txt $figure "exit"} message] \
        [string match {*gnuplot failed on*} $message] [file exists $figure]
} -cleanup {
    set plot::gnuplot $saved
    file delete $figure [file rootname $figure].gp
} -result {1 1 0}

cleanupTests
