# ----------------------------------------------------------------------------
# layoutcheck.test  guard rings and pitch of the laid-out cells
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

# Copy of the layout folder in FOLDER with PATCH of tests/faults applied,
# and the saved cells CELLS of the build copied into its own build
proc variant {folder patch cells} {
    global root build
    file mkdir $folder/build/mag
    file copy $root/layout $folder
    foreach cell $cells {
        file copy $build/mag/$cell.mag $folder/build/mag
    }
    exec patch -s -p1 -d $folder < $root/tests/faults/$patch
    return $folder
}

# Generator builds of LINES, which must all succeed, added to builds
proc build_all {lines} {
    global builds
    dict for {name result} [run_all $lines] {
        lassign $result status output
        if {$status} {
            error "the $name build failed: $output"
        }
        dict set builds $name $result
    }
}

# Each cell once from the generators as they are, in the order that each
# needs the cells before it, and beside them the copies with planted faults:
# the column with the ring gap, the array off the pixel pitch, and the
# core with a gap in an MB ring, with a column moved, and on the array off
# the pitch
set build $scratch/build
set builds [dict create]
build_all [dict create \
    sample [generator $root/layout aps_sample.tcl $build] \
    pixel  [generator $root/layout aps_pixel.tcl $build]]
set gap         [variant $scratch/gap ring_gap.patch {aps_sample}]
set array_pitch [variant $scratch/array_pitch array_pitch.patch {aps_pixel}]
build_all [dict create \
    column      [generator $root/layout aps_column.tcl $build] \
    gap         [generator $gap/layout aps_column.tcl $gap/build] \
    array       [generator $root/layout aps_array4.tcl $build] \
    array_pitch [generator $array_pitch/layout aps_array4.tcl $array_pitch/build]]
set core_cells {aps_pixel aps_array4 aps_sample aps_column}
set mb_gap [variant $scratch/mb_gap mb_ring_gap.patch $core_cells]
set moved  [variant $scratch/moved column_moved.patch $core_cells]

# Columns for the core on the array off the pitch
foreach cell {aps_sample aps_column} {
    file copy $build/mag/$cell.mag $array_pitch/build/mag
}
build_all [dict create \
    core             [generator $root/layout aps_core4.tcl $build] \
    mb_gap           [generator $mb_gap/layout aps_core4.tcl $mb_gap/build] \
    moved            [generator $moved/layout aps_core4.tcl $moved/build] \
    core_array_pitch [generator $array_pitch/layout aps_core4.tcl $array_pitch/build]]
set column $build/gds/aps_column.gds
set core   $build/gds/aps_core4.gds

# ---- inputs ----------------------------------------------------------------

# The column cut short, the column without metal1, a Python started without
# its site packages, the plain cells, and the core flattened without its
# subcells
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
exec $python $cases/layoutcheck_flatten.py $core aps_core4 $scratch/flat.gds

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
    length_word    [command_line $python [list --gds $column --cell aps_column --length long]] \
    core           [command_line $python [list --gds $core --cell aps_core4]] \
    mb_gap         [command_line $python [list --gds $mb_gap/build/gds/aps_core4.gds --cell aps_core4]] \
    moved          [command_line $python [list --gds $moved/build/gds/aps_core4.gds --cell aps_core4]] \
    array_pitch    [command_line $python [list --gds $array_pitch/build/gds/aps_core4.gds --cell aps_core4]] \
    flat           [command_line $python [list --gds $scratch/flat.gds --cell aps_core4]]]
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
    shared       shared       2
    shared_gap   shared_gap   2
    bent         bent         2
} {
    dict set lines $name [command_line $python [list --gds $cells --cell $cell --length $length]]
}
set runs [run_all $lines]

# Exit status and error line of a run
proc outcome {name} {
    global runs
    lassign [dict get $runs $name] status output
    return [list $status [failure $output]]
}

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

# ---- the core --------------------------------------------------------------

# Pitch figures of a run's output in their printed order
proc pitch_figures {output} {
    set figures [run_figures $output]
    return [lmap name $layoutcheck::pitches {
        format %.3f [dict get $figures ${name}_um]
    }]
}

# Tap and metal1 gaps of every ring of a run's output
proc ring_gaps {output} {
    set figures [run_figures $output]
    set gaps {}
    for {set index 1} {$index <= [dict get $figures rings]} {incr index} {
        lappend gaps [dict get $figures ring${index}_tap_gaps] [dict get $figures ring${index}_met1_gaps]
    }
    return $gaps
}

test layoutcheck-core-closed {the core as generated has 14 diffusions in 4 column rings and 2 MB rings, all closed} -body {
    lassign [dict get $runs core] status output
    set figures [run_figures $output]
    set rows [regexp -all -line {^# ring \d+ round the diffusions (?:[^,]+, ){4}[^,]+ um with 20 long gates$} $output]
    set columns [regexp -all -line {^# ring \d+ round the diffusion [^,]+ um with 4 long gates$} $output]
    list $status [dict get $figures diffusions] [dict get $figures rings] $columns $rows \
        [lsort -unique [ring_gaps $output]]
} -result {0 14 6 4 2 0}

test layoutcheck-core-printed-rings {the MB tap rings found match the generator's aps ring lines within 0.005 um} -body {
    set generated [lindex [dict get $builds core] 1]
    lassign [dict get $runs core] status output
    set apart {}
    foreach {name index} {MB_lower 1 MB_upper 6} {
        if {![regexp -line "^aps ring $name outer (.*) inner (.*)\$" $generated -> outer inner]} {
            error "the generator printed no aps ring line of $name"
        }
        lassign [ring_figures $output $index] found_outer found_inner
        foreach printed [concat $outer $inner] found [concat $found_outer $found_inner] {
            if {abs($printed - $found) > 0.005} {
                lappend apart "$name $printed against $found"
            }
        }
    }
    list $status $apart
} -result {0 {}}

test layoutcheck-core-pitch {the core as generated has its array and columns on the pixel pitch} -body {
    lassign [dict get $runs core] status output
    list $status [pitch_figures $output]
} -result {0 {12.000 12.000 12.000 12.000 12.000 0.000 0.000}}

test layoutcheck-core-mb-gap {the core with the planted gap in the upper MB ring fails on that ring alone} -body {
    lassign [dict get $runs mb_gap] status output
    list $status [ring_gaps $output] [failure $output]
} -result {1 {0 0 0 0 0 0 0 0 0 0 1 1} {aropixelsizer layoutcheck: ring 6: the tap ring is not closed, 1 gap in its frame; ring 6: the tap ring holds no hole round the whole diffusion; ring 6: the met1 ring is not closed, 1 gap in its frame; ring 6: the met1 ring holds no hole round the whole diffusion}}

test layoutcheck-core-column-moved {the core with column 2 moved 0.1 um fails on the column pitch and COL} -body {
    lassign [dict get $runs moved] status output
    list $status [lsort -unique [ring_gaps $output]] [pitch_figures $output] [failure $output]
} -result {1 0 {12.000 12.000 12.000 12.000 12.100 0.100 0.000} {aropixelsizer layoutcheck: the aps_column instances of aps_core4 stand 12.100 um apart, not the width of aps_pixel, 12.000 um; a column's COL is 0.100 um from its line in aps_array4 in x}}

test layoutcheck-core-array-pitch {the core on the array with rows 0.1 um apart fails on the array pitch} -body {
    lassign [dict get $runs array_pitch] status output
    list $status [pitch_figures $output] [failure $output]
} -result {1 {12.000 12.000 12.000 12.100 12.000 0.000 0.000} {aropixelsizer layoutcheck: the pixels of aps_array4 stand 12.100 um apart in y, not the height of aps_pixel, 12.000 um}}

test layoutcheck-core-flat {the core flattened without its subcells fails} -body {
    outcome flat
} -match glob -result {1 {aropixelsizer layoutcheck: */flat.gds has no cell aps_array4 (it holds aps_core4)}}

test layoutcheck-column-no-pitch {the column, which is no block, prints no pitch figures} -body {
    lassign [dict get $runs column] status output
    list $status [regexp {_um } $output]
} -result {0 0}

# ---- bad inputs ------------------------------------------------------------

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

test layoutcheck-cells-shared {rings sharing a side pass, the metal1 line along the shared side widening that side of both metal1 rings} -body {
    lassign [dict get $runs shared] status output
    list $status [ring_figures $output 1] [ring_figures $output 2]
} -result {0 {{0.915 0.915 13.585 16.085} {1.085 1.085 13.415 15.915} 0\
    {0.855 0.855 13.645 16.150} {1.145 1.145 13.355 15.850} 0}\
    {{0.915 15.915 13.585 31.085} {1.085 16.085 13.415 30.915} 0\
    {0.855 15.850 13.645 31.145} {1.145 16.150 13.355 30.855} 0}}

test layoutcheck-cells-shared-gap {of rings sharing a side the cut upper one fails alone with its own boxes} -body {
    lassign [dict get $runs shared_gap] status output
    list $status [ring_figures $output 1] [lrange [ring_figures $output 2] 0 2] \
        [lindex [ring_figures $output 2] 5] [failure $output]
} -result {1 {{0.915 0.915 13.585 16.085} {1.085 1.085 13.415 15.915} 0\
    {0.855 0.855 13.645 16.150} {1.145 1.145 13.355 15.850} 0}\
    {{0.915 15.915 13.585 31.085} {1.085 16.085 13.415 30.915} 1} 1\
    {aropixelsizer layoutcheck: ring 2: the tap ring is not closed, 1 gap in its frame; ring 2: the tap ring holds no hole round the whole diffusion; ring 2: the met1 ring is not closed, 1 gap in its frame; ring 2: the met1 ring holds no hole round the whole diffusion}}

test layoutcheck-cells-bent {a ring bent round a corner, whose width cannot be measured, fails} -body {
    outcome bent
} -result {1 {aropixelsizer layoutcheck: the ring round the diffusion at 2.000 2.000 12.500 14.000 um does not run along every side of the box of its hole, 0.170 0.170 29.830 17.830 um, so its width cannot be measured}}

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

# ---- pitch figures -------------------------------------------------------

# The core's pitch lines with each pair of MAP replaced
proc pitch_case {map} {
    global cases
    set text [string trimright [common::read_file $cases/layoutcheck_pitch_good.txt \
        "layoutcheck pitch case"] \n]
    return [string map $map $text]
}

set core_names [dict get $layoutcheck::blocks aps_core4]

# Figures and faults of pitch lines
proc pitch_of {text} {
    global core_names
    set pitch [layoutcheck::pitch [layoutcheck::read_pitch $text] aps_core4 $core_names]
    return [list [lmap name $layoutcheck::pitches {format %.3f [dict get $pitch $name]}] \
        [layoutcheck::pitch_faults $pitch aps_core4 $core_names]]
}

test layoutcheck-pitch-good {the core's pitch lines give the pixel pitch and no fault} -body {
    pitch_of [pitch_case {}]
} -result {{12.000 12.000 12.000 12.000 12.000 0.000 0.000} {}}

test layoutcheck-pitch-column-limit {a column 0.001 um off passes and 0.002 um off fails} -body {
    list [pitch_of [pitch_case {"aps_column 24.000000" "aps_column 24.001000"}]] \
        [pitch_of [pitch_case {"aps_column 24.000000" "aps_column 24.002000"}]]
} -result {{{12.000 12.000 12.000 12.000 12.001 0.001 0.000} {}} {{12.000 12.000 12.000 12.000 12.002 0.002 0.000} {{the aps_column instances of aps_core4 stand 12.002 um apart, not the width of aps_pixel, 12.000 um} {a column's COL is 0.002 um from its line in aps_array4 in x}}}}

test layoutcheck-pitch-array-limit {a pixel column 0.001 um off passes and 0.002 um off fails} -body {
    list [lindex [pitch_of [pitch_case {"aps_pixel 12.000000" "aps_pixel 12.001000"}]] 1] \
        [lindex [pitch_of [pitch_case {"aps_pixel 12.000000" "aps_pixel 12.002000"}]] 1]
} -result {{} {{the pixels of aps_array4 stand 12.002 um apart in x, not the width of aps_pixel, 12.000 um}}}

# The row moved leaves steps of 12.002 and 11.998 um, of which the first is
# taken on the tie
test layoutcheck-pitch-row-limit {a pixel row 0.001 um off passes and 0.002 um off fails} -body {
    list [lindex [pitch_of [pitch_case {" 24.000000\n" " 24.001000\n"}]] 1] \
        [lindex [pitch_of [pitch_case {" 24.000000\n" " 24.002000\n"}]] 1]
} -result {{} {{the pixels of aps_array4 stand 12.002 um apart in y, not the height of aps_pixel, 12.000 um}}}

test layoutcheck-pitch-gap-limit {the array 0.001 um above the columns passes and 0.002 um fails} -body {
    list [lindex [pitch_of [pitch_case {"aps_array4 0.000000 245.490000" "aps_array4 0.000000 245.491000"}]] 1] \
        [lindex [pitch_of [pitch_case {"aps_array4 0.000000 245.490000" "aps_array4 0.000000 245.492000"}]] 1]
} -result {{} {{aps_array4 stands 0.002 um off the top of a column}}}

test layoutcheck-pitch-label-limit {a COL label of the array 0.001 um off passes and 0.002 um off fails} -body {
    list [lindex [pitch_of [pitch_case {"COL3 47.100000" "COL3 47.101000"}]] 1] \
        [lindex [pitch_of [pitch_case {"COL3 47.100000" "COL3 47.102000"}]] 1]
} -result {{} {{a column's COL is 0.002 um from its line in aps_array4 in x}}}

test layoutcheck-pitch-worst-later {of two columns off, the later and further one is taken} -body {
    lindex [pitch_of [pitch_case {"aps_column 12.000000" "aps_column 12.002000"
        "aps_column 36.000000" "aps_column 36.005000"}]] 0
} -result {12.000 12.000 12.000 12.000 12.005 0.005 0.000}

test layoutcheck-pitch-worst-earlier {of two columns off, the earlier and further one is taken} -body {
    lindex [pitch_of [pitch_case {"aps_column 12.000000" "aps_column 12.005000"
        "aps_column 24.000000" "aps_column 24.002000"}]] 0
} -result {12.000 12.000 12.000 12.000 12.005 0.005 0.000}

test layoutcheck-pitch-gap-later {of two columns off in height, the later and further one is taken} -body {
    lindex [pitch_of [pitch_case {"aps_column 12.000000 0.000000" "aps_column 12.000000 0.002000"
        "aps_column 36.000000 0.000000" "aps_column 36.000000 -0.004000"}]] 0
} -result {12.000 12.000 12.000 12.000 12.000 0.000 0.004}

test layoutcheck-pitch-gap-earlier {of two columns off in height, the earlier and further one is taken} -body {
    lindex [pitch_of [pitch_case {"aps_column 12.000000 0.000000" "aps_column 12.000000 -0.004000"
        "aps_column 36.000000 0.000000" "aps_column 36.000000 0.002000"}]] 0
} -result {12.000 12.000 12.000 12.000 12.000 0.000 0.004}

test layoutcheck-pitch-furthest {the step furthest from the target is taken in either order} -body {
    list [layoutcheck::furthest {12.002 11.995} 12.0] [layoutcheck::furthest {11.995 12.002} 12.0]
} -result {11.995 11.995}

test layoutcheck-pitch-garbled {a place line with a coordinate short fails} -body {
    pitch_of [pitch_case {"place aps_core4 aps_array4 0.000000 245.490000" "place aps_core4 aps_array4 0.000000"}]
} -returnCodes error -match glob -result {layoutcheck pitch line * does not parse: *}

test layoutcheck-pitch-twice {a label given twice fails} -body {
    pitch_of "[pitch_case {}]\nlabel aps_column COL 11.100000"
} -returnCodes error -result {layoutcheck pitch line 30 gives the label COL of aps_column again: 'label aps_column COL 11.100000'}

test layoutcheck-pitch-empty {output without pitch lines fails} -body {
    pitch_of ""
} -returnCodes error -result {layoutcheck output gives no bounds of a cell for the pitch}

test layoutcheck-pitch-no-array {a core without the array placed fails} -body {
    pitch_of [pitch_case {"place aps_core4 aps_array4 0.000000 245.490000\n" ""}]
} -returnCodes error -result {the aps_array4 instances of aps_core4 number 0, not one}

test layoutcheck-pitch-no-bounds {pitch lines without the column's bounds fail} -body {
    pitch_of [pitch_case {"bounds aps_column 0.000000 0.000000 12.000000 245.490000\n" ""}]
} -returnCodes error -result {layoutcheck output gives no bounds of aps_column}

test layoutcheck-pitch-pixel-missing {an array with one pixel missing fails} -body {
    pitch_of [pitch_case {"place aps_array4 aps_pixel 36.000000 36.000000\n" ""}]
} -returnCodes error -result {the 15 aps_pixel instances of aps_array4 do not fill one grid of 4 rows and 4 columns}

test layoutcheck-pitch-label-missing {an array without COL3 fails} -body {
    pitch_of [pitch_case {"label aps_array4 COL3 47.100000\n" ""}]
} -returnCodes error -result {aps_array4 has the metal2 labels {COL0 COL1 COL2}, not {COL0 COL1 COL2 COL3} for the 4 aps_column instances of aps_core4}

test layoutcheck-pitch-column-label-missing {a column without COL fails} -body {
    pitch_of [string trimright [pitch_case {"label aps_column COL 11.100000" ""}] \n]
} -returnCodes error -result {aps_column has no metal2 label COL}

test layoutcheck-pitch-one-column {a core of one column fails} -body {
    pitch_of [pitch_case {"place aps_core4 aps_column 36.000000 0.000000\n" ""
        "place aps_core4 aps_column 24.000000 0.000000\n" ""
        "place aps_core4 aps_column 12.000000 0.000000\n" ""}]
} -returnCodes error -result {the aps_column instances of aps_core4 number 1, too few for a pitch}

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
