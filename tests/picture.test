# ----------------------------------------------------------------------------
# picture.test  layout pictures by KLayout
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   $root/tests/cases
set python  [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""
    ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set build   [expr {[info exists env(APS_BUILD)] ? $env(APS_BUILD) : "$root/build"}]
set pixel   [file normalize $build/gds/aps_pixel.gds]
set scratch [temporaryDirectory]

# Run the picture script; returns its exit status, its "picture:" lines and
# whether a PNG or a partial one was left behind
proc draw {gds cell {kit sky130A}} {
    global root python scratch
    set png [file join $scratch picture_test.png]
    file delete $png $png.part
    set status [catch {
        exec env PDK=$kit $python $root/layout/picture.py $gds $cell $png 2>@1
    } output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    set lines [lsearch -all -inline -glob [split $output \n] "picture: *"]
    set left [expr {[file exists $png] || [file exists $png.part]}]
    return [list $status [join $lines \n] $left]
}

# Width and height of a PNG from its header
proc png_size {path} {
    set file [open $path rb]
    set head [read $file 24]
    close $file
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# Copy of the built pixel with its bytes cut or overwritten
proc spoiled {name script} {
    global pixel scratch
    set file [open $pixel rb]
    set data [read $file]
    close $file
    set data [apply [list data $script] $data]
    set path [file join $scratch $name]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
    return $path
}

# Plain test cells, written once
set cells [file join $scratch picture_cells.gds]
exec $python $cases/picture_cells.py $cells

# ---- inputs ----------------------------------------------------------------

test picture-missing-gds {a missing GDS fails and leaves no picture} -body {
    draw [file join $scratch no_such_cell.gds] aps_pixel
} -match glob -result {1 {picture: *no_such_cell.gds is missing} 0}

test picture-text {a text file in place of a GDS fails} -body {
    draw $cases/picture_text.txt aps_pixel
} -match glob -result {1 {picture: *picture_text.txt is not a GDS file: it does not start with a stream header} 0}

test picture-truncated {a GDS cut in half fails and leaves no picture} -body {
    draw [spoiled picture_truncated.gds {
        string range $data 0 [expr {[string length $data] / 2}]
    }] aps_pixel
} -cleanup {
    file delete [file join $scratch picture_truncated.gds]
} -match glob -result {1 {picture: *picture_truncated.gds is garbled: *} 0}

test picture-overwritten {a GDS with records overwritten fails} -body {
    draw [spoiled picture_overwritten.gds {
        set middle [expr {[string length $data] / 2}]
        string replace $data $middle [expr {$middle + 39}] [string repeat \xff 40]
    }] aps_pixel
} -cleanup {
    file delete [file join $scratch picture_overwritten.gds]
} -match glob -result {1 {picture: *picture_overwritten.gds is garbled: *} 0}

test picture-missing-cell {a cell that the GDS does not hold fails} -body {
    draw $pixel aps_column
} -match glob -result {1 {picture: cell aps_column is not in *aps_pixel.gds, which holds aps_pixel} 0}

test picture-empty-cell {an empty cell fails} -body {
    draw $cells blank
} -match glob -result {1 {picture: cell blank in *picture_cells.gds is empty or has no area} 0}

test picture-unlit-cell {a cell on no layer of the kit's colours fails} -body {
    draw $cells unlit
} -result {1 {picture: no layer of cell unlit has a visible colour in the layer properties} 0}

test picture-no-kit {a kit without KLayout colours fails} -body {
    draw $pixel aps_pixel nokit
} -match glob -result {1 {picture: layer properties */nokit/libs.tech/klayout/tech/nokit.lyp are missing*} 0}

# ---- size ------------------------------------------------------------------

test picture-pixel {the built pixel of 12 um draws 480 pixels across and a 32 pixel margin} -body {
    set png [file join $scratch picture_pixel.png]
    exec $python $root/layout/picture.py $pixel aps_pixel $png
    list [expr {[file size $png] > 0}] [png_size $png]
} -cleanup {
    file delete $png
} -result {1 {544 544}}

# Width and height of the picture of one plain test cell
proc size_of {cell} {
    global root python cells scratch
    set png [file join $scratch picture_$cell.png]
    exec $python $root/layout/picture.py $cells $cell $png
    set size [png_size $png]
    file delete $png
    return $size
}

test picture-tall {a cell twice as tall as wide stays upright} -body {
    size_of tall
} -result {544 1024}

test picture-taller {a cell just past twice as tall as wide is turned} -body {
    size_of taller
} -result {1024 544}

test picture-wide {a cell wider than twice its height stays as drawn} -body {
    size_of wide
} -result {1024 544}

test picture-long {a cell whose long side makes 3000 pixels keeps 480 across} -body {
    size_of long
} -result {3064 544}

test picture-longer {a cell just past 3000 pixels long is scaled down to fit} -body {
    size_of longer
} -result {3064 541}

test picture-strip {a strip of 12 x 250 um is turned and drawn 3000 pixels long} -body {
    size_of strip
} -result {3064 208}

file delete $cells
cleanupTests
