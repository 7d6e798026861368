# ----------------------------------------------------------------------------
# common.tcl  shared procedures of the Magic layout generators
# ----------------------------------------------------------------------------
# Sourced by each generator under Magic 8.3 with the sky130A technology.
# Coordinates are in microns; Magic's internal unit is 5 nm (magscale 1 2).

namespace eval aps {}

# ---- failure ------------------------------------------------------------------

proc aps::fail {message} {
    puts stderr "aps layout: $message"
    exit 1
}

# ---- parameters -----------------------------------------------------------------

# Merge overrides from the environment variable APS_PARAMS into the defaults;
# the kit defaults to $PDK.
# An unknown key is refused, so a misspelt override never passes silently.
proc aps::parameters {defaults} {
    if {[dict exists $defaults kit] && [info exists ::env(PDK)] && $::env(PDK) ne ""} {
        dict set defaults kit $::env(PDK)
    }
    set params $defaults
    if {[info exists ::env(APS_PARAMS)] && $::env(APS_PARAMS) ne ""} {
        if {[catch {dict size $::env(APS_PARAMS)}]} {
            aps::fail "APS_PARAMS is not a list of key and value pairs"
        }
        dict for {key value} $::env(APS_PARAMS) {
            if {![dict exists $defaults $key]} {
                aps::fail "unknown parameter '$key'"
            }
            dict set params $key $value
        }
    }
    return $params
}

proc aps::check_kit {params} {
    set kit [dict get $params kit]
    if {$kit ne "sky130A"} {
        aps::fail "kit '$kit' is not supported: the generators draw for sky130A only"
    }
    if {[tech name] ne "sky130A"} {
        aps::fail "Magic has loaded technology '[tech name]', not sky130A"
    }
}

proc aps::check_size {params key low high} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        aps::fail "parameter $key = '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        aps::fail "parameter $key = $value um is outside $low to $high um"
    }
}

proc aps::check_device {params key allowed} {
    set device [dict get $params $key]
    if {$device ni $allowed} {
        aps::fail "parameter $key names device '$device', not one of: $allowed"
    }
}

# ---- painting -------------------------------------------------------------------

proc aps::internal {value} {
    return [expr {round($value * 200.0)}]
}

proc aps::setbox {x1 y1 x2 y2} {
    box values [aps::internal $x1] [aps::internal $y1] \
        [aps::internal $x2] [aps::internal $y2]
}

proc aps::rect {layer x1 y1 x2 y2} {
    aps::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Contact from li to metal1, centred on (x, y)
proc aps::mcon {x y {dir default}} {
    aps::setbox [expr {$x - 0.085}] [expr {$y - 0.085}] \
        [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw $dir
}

# Via from metal1 to metal2, centred on (x, y)
proc aps::via1 {x y} {
    aps::setbox [expr {$x - 0.13}] [expr {$y - 0.13}] \
        [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# Port label on metal, numbered in port order
proc aps::pin {name index layer x1 y1 x2 y2} {
    aps::setbox $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# ---- devices --------------------------------------------------------------------

# Draw a device with the kit's generator into its own cell, which the
# generators always draw about the origin, and place it centred on (x, y)
proc aps::device {top name device x y params} {
    load $name -silent
    box values 0 0 0 0
    set drawn [dict merge [sky130::${device}_defaults] $params]
    sky130::${device}_draw $drawn
    load $top -silent
    aps::setbox $x $y $x $y
    getcell $name child 0 0
}

# Geometry of an nfet drawn by the kit's mos generator with one gate contact
# on top: returns the diffusion box and the centre x of each diffusion contact.
proc aps::mos_geometry {x y w l nf} {
    set height [expr {$w + 0.57}]
    set bottom [expr {$y - $height / 2.0 + 0.13}]
    set half   [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x - $half + 0.145 + $k * ($l + 0.29)}]
    }
    return [dict create \
        left   [expr {$x - $half}] \
        right  [expr {$x + $half}] \
        bottom $bottom \
        top    [expr {$bottom + $w}] \
        gate_y [expr {$bottom + $w + 0.275}] \
        contacts $contacts]
}

# ---- running ------------------------------------------------------------------

# Run a generator body; any Tcl error stops Magic with a non-zero status
proc aps::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        aps::fail $message
    }
    exit 0
}

# ---- output ---------------------------------------------------------------------

# Flatten the drawn cell into its final name, dropping the device cells
proc aps::flatten_into {draft cell} {
    load $draft -silent
    flatten $cell
    load $cell -silent
    cellname delete $draft
}

proc aps::build_dir {} {
    if {[info exists ::env(APS_BUILD)] && $::env(APS_BUILD) ne ""} {
        return $::env(APS_BUILD)
    }
    return build
}

# Port lines of a saved cell, read from its .mag file: name -> layer x1 y1 x2 y2
proc aps::cell_lines {cell names} {
    set path [aps::build_dir]/mag/$cell.mag
    if {![file exists $path]} {
        aps::fail "$path is missing: build $cell first"
    }
    set file [open $path]
    set text [read $file]
    close $file
    # Internal units per um: lambda is 10 nm, divided by the magscale
    set per_um 100.0
    set lines [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "magscale"} {
            set per_um [expr {100.0 * [lindex $line 2] / [lindex $line 1]}]
        }
        if {[lindex $line 0] ne "flabel"} {
            continue
        }
        # An optional sticky flag may stand before the coordinates
        if {[string is integer -strict [lindex $line 2]]} {
            lassign $line kind layer x1 y1 x2 y2
        } else {
            lassign $line kind layer sticky x1 y1 x2 y2
        }
        set name [lindex $line end]
        dict set lines $name [list $layer [expr {$x1 / $per_um}] [expr {$y1 / $per_um}] \
            [expr {$x2 / $per_um}] [expr {$y2 / $per_um}]]
    }
    foreach name $names {
        if {![dict exists $lines $name]} {
            aps::fail "$path has no port label $name"
        }
    }
    return $lines
}

proc aps::pixel_lines {cell} {
    return [aps::cell_lines $cell {VDD VSS RST RSTD SEL COL}]
}

# Boundary of a saved cell in um, which must start at the origin
proc aps::cell_size {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        aps::fail "$cell does not start at the origin"
    }
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# ---- long devices ---------------------------------------------------------------

# Wiring of a multi-finger device drawn with its gate contacts on top: metal
# contacts along every diffusion, the sources (the even contacts) down to a
# ring side at RING_Y on metal1, a via1 on each drain at mid height, and the
# gate contacts joined on local interconnect. Returns the drains' x and the
# mid height.
proc aps::finger_wiring {geometry ring_y} {
    set contacts [dict get $geometry contacts]
    set bottom [dict get $geometry bottom]
    set top    [dict get $geometry top]
    set gate_y [dict get $geometry gate_y]
    set mid    [expr {($bottom + $top) / 2.0}]

    # Contacts along every source and drain
    foreach x $contacts {
        aps::setbox [expr {$x - 0.085}] [expr {$bottom + 0.20}] \
            [expr {$x + 0.085}] [expr {$top - 0.20}]
        sky130::mcon_draw vert
    }

    # Sources to the ring, drains up to metal2
    set drains {}
    set k 0
    foreach x $contacts {
        if {$k % 2 == 0} {
            aps::rect m1 [expr {$x - 0.115}] $ring_y [expr {$x + 0.115}] [expr {$top - 0.14}]
        } else {
            aps::via1 $x $mid
            lappend drains $x
        }
        incr k
    }

    # Gate contacts joined
    aps::rect locali [expr {[dict get $geometry left] + 0.29}] [expr {$gate_y - 0.085}] \
        [expr {[dict get $geometry right] - 0.29}] [expr {$gate_y + 0.085}]
    return [list $drains $mid]
}

# ---- guard ring -----------------------------------------------------------------

# Closed p-tap ring in thick-oxide tap with a closed metal1 ring, on the
# centreline box (x1, y1) to (x2, y2), its tap contacted at spots of two
# cuts about every SPACING um along each side and at least two a side.
# Returns the tap's outer and inner boxes.
proc aps::tap_ring {x1 y1 x2 y2 {spacing 5.0}} {
    set t 0.085

    # Tap
    aps::rect mvpsd [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x1 + $t}] [expr {$y2 + $t}]
    aps::rect mvpsd [expr {$x2 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]
    aps::rect mvpsd [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y1 + $t}]
    aps::rect mvpsd [expr {$x1 - $t}] [expr {$y2 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]

    # Contact spots
    foreach x [list $x1 $x2] {
        foreach y [aps::spot_places $y1 $y2 $spacing] {
            aps::tap_spot $x $y vertical
        }
    }
    foreach y [list $y1 $y2] {
        foreach x [aps::spot_places $x1 $x2 $spacing] {
            aps::tap_spot $x $y horizontal
        }
    }

    # Metal1 ring
    set h 0.145
    aps::rect m1 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    aps::rect m1 [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    aps::rect m1 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    aps::rect m1 [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]

    return [list \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]] \
        [list [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}]]]
}

# Centres of the contact spots along a ring side from LOW to HIGH, evenly
# spread and each spot's middle at least 1 um from a corner
proc aps::spot_places {low high spacing} {
    set inner [expr {$high - $low - 2.0}]
    set count [expr {max(2, int(ceil($inner / $spacing)) + 1)}]
    set step  [expr {$inner / ($count - 1)}]
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        lappend places [expr {$low + 1.0 + $k * $step}]
    }
    return $places
}

# Two tap contact cuts centred on (x, y) along a ring side, with local
# interconnect past their ends (li.5) and one metal contact between them
proc aps::tap_spot {x y direction} {
    set along 0.255
    set across 0.085
    set li [expr {$along + 0.08}]
    if {$direction eq "vertical"} {
        aps::rect mvpsc [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
        aps::rect locali [expr {$x - $across}] [expr {$y - $li}] [expr {$x + $across}] [expr {$y + $li}]
    } else {
        aps::rect mvpsc [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
        aps::rect locali [expr {$x - $li}] [expr {$y - $across}] [expr {$x + $li}] [expr {$y + $across}]
    }
    aps::mcon $x $y
}

# Remove an earlier build of a cell, so that a generator never loads its own
# old output from the search path
proc aps::clear_cell {cell} {
    file delete -force [aps::build_dir]/mag/$cell.mag [aps::build_dir]/gds/$cell.gds
}

# Write the GDS first: saving to another folder renames the cell in memory
proc aps::write_cell {cell} {
    set build [aps::build_dir]
    file mkdir $build/mag $build/gds
    gds write $build/gds/$cell.gds
    save $build/mag/$cell
}
