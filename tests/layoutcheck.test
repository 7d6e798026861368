# ----------------------------------------------------------------------------
# layoutcheck.test  p-tap guard rings of the long-gate diffusions
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common spice ngspice setup devices eq9 layoutcheck} {
    source $root/tool/$part.tcl
}
source $root/tests/tool.tcl
set cases   $root/tests/cases
# The Python of PYTHON_EXE, or the machine kind's own where it is unset,
# as make takes it
set python  [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""
    ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set pdkroot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc $pdkroot/sky130A/libs.tech/magic/sky130A.magicrc
set scratch [file join [temporaryDirectory] layoutcheck_[pid]]
file mkdir $scratch

# ---- runs ------------------------------------------------------------------

# Command line of a run with PYTHON_EXE set to PYTHON, or unset when empty
proc command_line {python arguments} {
    global tool
    set environment [expr {$python eq "" ? {env -u PYTHON_EXE} : [list env PYTHON_EXE=$python]}]
    return [list {*}$environment [info nameofexecutable] $tool layoutcheck {*}$arguments]
}

# Outputs of the command lines of LINES (name -> command line), four at a
# time: name -> exit status and output, stderr included
proc run_all {lines} {
    set runs [dict create]
    set names [dict keys $lines]
    for {set first 0} {$first < [llength $names]} {incr first 4} {
        set batch [lrange $names $first [expr {$first + 3}]]
        set pipes [lmap name $batch {open |[list {*}[dict get $lines $name] 2>@1] r}]
        foreach name $batch pipe $pipes {
            set output [string trimright [read $pipe] \n]
            set status [catch {close $pipe}]
            dict set runs $name [list $status $output]
        }
    }
    return $runs
}

# The error line of a run's output
proc failure {output} {
    return [join [lsearch -all -inline -glob [split $output \n] "aropixelsizer layoutcheck:*"] \n]
}

# Figures of a run's output, its error line aside
proc run_figures {output} {
    return [figures [join [lsearch -all -inline -not -glob [split $output \n] \
        "aropixelsizer layoutcheck:*"] \n]]
}

# Tap and metal1 boxes and gaps of ring INDEX in the figures of OUTPUT
proc ring_figures {output index} {
    set figures [run_figures $output]
    set found {}
    foreach layer {tap met1} {
        foreach part {outer inner} {
            lappend found [lmap name {x1 y1 x2 y2} {
                format %.3f [dict get $figures ring${index}_${layer}_${part}_$name]
            }]
        }
        lappend found [dict get $figures ring${index}_${layer}_gaps]
    }
    return $found
}

# ---- generator builds ------------------------------------------------------

# Command line of a generator of the layout folder FOLDER into BUILD
proc generator {folder script build} {
    global magicrc
    return [list env -u APS_PARAMS APS_BUILD=$build PDK=sky130A \
        magic -dnull -noconsole -rcfile $magicrc $folder/$script < /dev/null]
}

# The sample cell once, then the column from the generator as it is and
# from a copy with the planted ring gap side by side
set build $scratch/column
set gap   $scratch/gap
exec {*}[generator $root/layout aps_sample.tcl $build] 2>@1
file mkdir $gap/build/mag
file copy $root/layout $gap
file copy $build/mag/aps_sample.mag $gap/build/mag
exec patch -s -p1 -d $gap < $root/tests/faults/ring_gap.patch
set builds [run_all [dict create \
    column [generator $root/layout aps_column.tcl $build] \
    gap    [generator $gap/layout aps_column.tcl $gap/build]]]
dict for {name result} $builds {
    lassign $result status output
    if {$status} {
        error "the $name build failed: $output"
    }
}
set column $build/gds/aps_column.gds

# ---- inputs ----------------------------------------------------------------

# The column cut short, the column without metal1, a Python started without
# its site packages, and the plain cells
set file [open $column rb]
set data [read $file 2000]
close $file
set file [open $scratch/cut.gds wb]
puts -nonewline $file $data
close $file
exec $python $cases/layoutcheck_strip.py $column $scratch/no_met1.gds 68 20
set bare $scratch/bare_python
set file [open $bare w]
puts $file "#!/bin/sh\nexec $python -S \"\$@\""
close $file
file attributes $bare -permissions 0755
set cells $scratch/cells.gds
exec $python $cases/layoutcheck_cells.py $cells

# ---- every run -------------------------------------------------------------

set lines [dict create \
    column         [command_line $python [list --gds $column --cell aps_column]] \
    gap            [command_line $python [list --gds $gap/build/gds/aps_column.gds --cell aps_column]] \
    absent         [command_line $python [list --gds $scratch/absent.gds --cell aps_column]] \
    text           [command_line $python [list --gds $cases/layoutcheck_text.txt --cell aps_column]] \
    cut            [command_line $python [list --gds $scratch/cut.gds --cell aps_column]] \
    no_met1        [command_line $python [list --gds $scratch/no_met1.gds --cell aps_column]] \
    no_cell        [command_line $python [list --gds $column --cell aps_columns]] \
    unset          [command_line "" [list --gds $column --cell aps_column]] \
    bare           [command_line $bare [list --gds $column --cell aps_column]] \
    no_python      [command_line $scratch/no_python [list --gds $column --cell aps_column]] \
    no_cell_option [command_line $python [list --gds $column]] \
    length_word    [command_line $python [list --gds $column --cell aps_column --length long]]]
foreach {name cell length} {
    closed       closed       2
    tap_gap      tap_gap      2
    met1_gap     met1_gap     2
    hairline     hairline     2
    no_ring      no_ring      2
    ntap         ntap         2
    open_inside  open_inside  2
    open_outside open_outside 2
    turned       turned       2
    longer       longer       2
    longer_given longer       2.005
    narrow       narrow       2
    narrow_given narrow       1
    pair         pair         2
} {
    dict set lines $name [command_line $python [list --gds $cells --cell $cell --length $length]]
}
set runs [run_all $lines]

# ---- the column ------------------------------------------------------------

test layoutcheck-column-closed {the column as generated has one closed ring round M4} -body {
    lassign [dict get $runs column] status output
    set figures [run_figures $output]
    list $status [dict get $figures diffusions] [dict get $figures rings] \
        [dict get $figures ring1_tap_gaps] [dict get $figures ring1_met1_gaps] \
        [regexp {gate of L = 2 um, the length of the column bias device} $output]
} -result {0 1 1 0 0 1}

test layoutcheck-column-printed-ring {the tap ring found matches the generator's aps ring line within 0.005 um} -body {
    set generated [lindex [dict get $builds column] 1]
    if {![regexp -line {^aps ring M4 outer (.*) inner (.*)$} $generated -> outer inner]} {
        error "the generator printed no aps ring line"
    }
    lassign [dict get $runs column] status output
    lassign [ring_figures $output 1] found_outer found_inner
    set apart {}
    foreach printed [concat $outer $inner] found [concat $found_outer $found_inner] {
        if {abs($printed - $found) > 0.005} {
            lappend apart "$printed against $found"
        }
    }
    list $status $apart
} -result {0 {}}

test layoutcheck-column-ring-gap {the column with the planted ring gap fails on the tap and metal1 rings} -body {
    lassign [dict get $runs gap] status output
    set figures [run_figures $output]
    list $status [dict get $figures ring1_tap_gaps] [dict get $figures ring1_met1_gaps] \
        [regexp {the tap ring is not closed} $output] [regexp {the met1 ring is not closed} $output]
} -result {1 1 1 1 1}

# ---- bad inputs ------------------------------------------------------------

# Exit status and error line of a run
proc outcome {name} {
    global runs
    lassign [dict get $runs $name] status output
    return [list $status [failure $output]]
}

test layoutcheck-gds-missing {a missing GDS fails} -body {
    outcome absent
} -match glob -result {1 {aropixelsizer layoutcheck: */absent.gds is missing}}

test layoutcheck-gds-text {a text file in place of a GDS fails} -body {
    outcome text
} -match glob -result {1 {aropixelsizer layoutcheck: *layoutcheck_text.txt is not a GDS file*}}

test layoutcheck-gds-cut {a GDS cut short fails} -body {
    outcome cut
} -match glob -result {1 {aropixelsizer layoutcheck: */cut.gds is garbled: *}}

test layoutcheck-layer-missing {a GDS without metal1 fails} -body {
    outcome no_met1
} -match glob -result {1 {aropixelsizer layoutcheck: */no_met1.gds has no layer met1 68/20}}

test layoutcheck-cell-missing {a cell that the GDS does not hold fails} -body {
    outcome no_cell
} -match glob -result {1 {aropixelsizer layoutcheck: * has no cell aps_columns (it holds aps_column aps_sample)}}

test layoutcheck-python-unset {the check fails when PYTHON_EXE is unset} -body {
    outcome unset
} -match glob -result {1 {aropixelsizer layoutcheck: PYTHON_EXE is not set*}}

test layoutcheck-python-without-klayout {the check fails on a Python without klayout.db} -body {
    outcome bare
} -match glob -result {1 {aropixelsizer layoutcheck: * has no klayout.db module}}

test layoutcheck-python-missing {the check fails when PYTHON_EXE names no program} -body {
    outcome no_python
} -match glob -result {1 {aropixelsizer layoutcheck: PYTHON_EXE '*/no_python' is not a program that can be run}}

test layoutcheck-options {--cell is required} -body {
    outcome no_cell_option
} -match glob -result {1 {aropixelsizer layoutcheck: --cell is missing*}}

test layoutcheck-length-word {a length that is not a number fails} -body {
    outcome length_word
} -result {1 {aropixelsizer layoutcheck: setup: --length is not a number: 'long'}}

# ---- plain cells -----------------------------------------------------------

test layoutcheck-cells-closed {closed rings pass with their boxes, a line leaving the metal1 ring aside} -body {
    lassign [dict get $runs closed] status output
    list $status [ring_figures $output 1]
} -result {0 {{0.915 0.915 13.585 15.085} {1.085 1.085 13.415 14.915} 0\
    {0.855 0.855 13.645 15.145} {1.145 1.145 13.355 14.855} 0}}

test layoutcheck-cells-tap-gap {a gap in the tap ring alone fails} -body {
    outcome tap_gap
} -result {1 {aropixelsizer layoutcheck: ring 1: the tap ring is not closed, 1 gap in its frame; ring 1: the tap ring holds no hole round the whole diffusion}}

test layoutcheck-cells-met1-gap {a gap in the metal1 ring alone fails} -body {
    outcome met1_gap
} -result {1 {aropixelsizer layoutcheck: ring 1: the met1 ring is not closed, 1 gap in its frame; ring 1: the met1 ring holds no hole round the whole diffusion}}

test layoutcheck-cells-hairline {a cut of one database unit through both rings fails} -body {
    lassign [dict get $runs hairline] status output
    set figures [run_figures $output]
    list $status [dict get $figures ring1_tap_gaps] [dict get $figures ring1_met1_gaps]
} -result {1 1 1}

test layoutcheck-cells-no-ring {a device without rings fails though rings stand elsewhere} -body {
    outcome no_ring
} -result {1 {aropixelsizer layoutcheck: ring 1: no tap ring round its diffusion; ring 1: no met1 ring round its diffusion}}

test layoutcheck-cells-ntap {a ring of n-tap is no p-tap ring} -body {
    outcome ntap
} -result {1 {aropixelsizer layoutcheck: ring 1: no tap ring round its diffusion}}

test layoutcheck-cells-open-inside {an open ring inside a closed one passes on the closed one} -body {
    lassign [dict get $runs open_inside] status output
    list $status [lrange [ring_figures $output 1] 0 2]
} -result {0 {{-1.085 -1.085 15.585 17.085} {-0.915 -0.915 15.415 16.915} 0}}

test layoutcheck-cells-open-outside {an open ring outside a closed one passes on the closed one} -body {
    lassign [dict get $runs open_outside] status output
    list $status [lrange [ring_figures $output 1] 0 2]
} -result {0 {{0.915 0.915 13.585 15.085} {1.085 1.085 13.415 14.915} 0}}

test layoutcheck-cells-turned {gates with their poly on its side are found by their length} -body {
    lassign [dict get $runs turned] status output
    list $status [dict get [run_figures $output] diffusions]
} -result {0 1}

test layoutcheck-cells-longer {gates 5 nm longer than L are not found} -body {
    outcome longer
} -match glob -result {1 {aropixelsizer layoutcheck: cell longer of * has no diffusion with a gate of L = 2 um}}

test layoutcheck-cells-longer-given {the same gates are found at their own length} -body {
    lassign [dict get $runs longer_given] status output
    list $status [dict get [run_figures $output] ring1_tap_gaps]
} -result {0 0}

test layoutcheck-cells-narrow {gates 2 um wide and 1 um long are of L = 1 um, not 2 um} -body {
    list [lindex [dict get $runs narrow] 0] [lindex [dict get $runs narrow_given] 0]
} -result {1 0}

test layoutcheck-cells-pair {of two rings side by side the open right one fails as ring 2} -body {
    lassign [dict get $runs pair] status output
    set figures [run_figures $output]
    list $status [dict get $figures rings] [dict get $figures ring1_tap_gaps] \
        [dict get $figures ring2_tap_gaps] [failure $output]
} -result {1 2 0 1 {aropixelsizer layoutcheck: ring 2: the tap ring is not closed, 1 gap in its frame; ring 2: the tap ring holds no hole round the whole diffusion}}

# ---- reading the script's output -------------------------------------------

proc case_text {name} {
    global cases
    return [string trimright [common::read_file $cases/layoutcheck_output_$name.txt "layoutcheck output case"] \n]
}

test layoutcheck-read-group {diffusions in one ring are grouped and a missing ring is kept} -body {
    set rings [layoutcheck::group [layoutcheck::read_rings [case_text good]]]
    list [llength $rings] [lmap ring $rings {dict get $ring gates}] \
        [lmap ring $rings {llength [dict get $ring boxes]}] [dict get [lindex $rings 1] met1]
} -result {2 {5 4} {2 1} {}}

test layoutcheck-read-faults {a ring without a hole, with gaps or missing is a fault} -body {
    layoutcheck::faults [layoutcheck::group [layoutcheck::read_rings [case_text good]]]
} -result {{ring 2: the tap ring is not closed, 2 gaps in its frame} {ring 2: the tap ring holds no hole round the whole diffusion} {ring 2: no met1 ring round its diffusion}}

test layoutcheck-read-garbled {a ring line with a box short fails} -body {
    layoutcheck::read_rings [case_text garbled]
} -returnCodes error -match glob -result {layoutcheck output line 2 does not parse: *}

test layoutcheck-read-nan {a ring line with a coordinate that is not a number fails} -body {
    layoutcheck::read_rings [case_text nan]
} -returnCodes error -match glob -result {layoutcheck output line 2 does not parse: *}

test layoutcheck-read-short {output that ends before the metal1 ring fails} -body {
    layoutcheck::read_rings [case_text short]
} -returnCodes error -result {layoutcheck output ends before the met1 rings of its last diffusion}

test layoutcheck-read-order {a metal1 ring before the tap ring fails} -body {
    layoutcheck::read_rings [case_text order]
} -returnCodes error -match glob -result {layoutcheck output line 2: a met1 ring where the tap ring belongs*}

test layoutcheck-read-empty {output without a diffusion fails} -body {
    layoutcheck::read_rings ""
} -returnCodes error -result {layoutcheck output names no diffusion}

# ---- default length --------------------------------------------------------

test layoutcheck-length-column {the default length is the L of M4 in the column netlist} -body {
    layoutcheck::bias_length $root/netlist/aps_column.spice
} -result 2.0

test layoutcheck-length-none {a column without a bias device to VSS fails} -body {
    layoutcheck::bias_length $cases/settling_column_none/aps_column.spice
} -returnCodes error -match glob -result {devices: no column bias*}

test layoutcheck-length-unstated {a bias device that states no L fails} -body {
    layoutcheck::bias_length $cases/layoutcheck_column_no_length/aps_column.spice
} -returnCodes error -match glob -result {layoutcheck: the column bias device xm4 of * has no L}

file delete -force $scratch
cleanupTests
