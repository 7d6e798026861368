# ----------------------------------------------------------------------------
# aps_column.tcl  Magic generator of the column readout
# ----------------------------------------------------------------------------
# Run after layout/aps_sample.tcl, which leaves aps_sample.mag in $APS_BUILD/mag.
# The reset branch sits at the bottom and the signal branch above it.

source [file join [file dirname [info script]] common.tcl]

aps::run {

# ---- parameters -----------------------------------------------------------------

set defaults {
    kit         sky130A
    fet_device  sky130_fd_pr__nfet_g5v0d10v5
    sample      aps_sample
    bias_w      48.0
    bias_l      2.0
    bias_nf     4
    clamp_w     2.0
    clamp_l     0.5
}
set p [aps::parameters $defaults]

aps::check_kit $p
aps::check_device $p fet_device {sky130_fd_pr__nfet_g5v0d10v5}
aps::check_device $p sample {aps_sample}

# Ranges over which the floorplan below was drawn
aps::check_size $p bias_w  32.0 48.0
aps::check_size $p bias_l  1.0  2.0
aps::check_size $p bias_nf 4    4
aps::check_size $p clamp_w 1.0  2.0
aps::check_size $p clamp_l 0.5  0.5
dict with p {}

set cell  aps_column
set draft aps_column_draft
snap internal
aps::clear_cell $cell
set build [aps::build_dir]
addpath [file normalize $build/mag]
set lines [aps::cell_lines $sample {COL SH SHB OUT VSS}]
lassign [aps::cell_size $sample] sample_w sample_h
if {$sample_w != 12.0} {
    aps::fail "$sample is $sample_w um wide, not the pixel's 12 um"
}

# ---- floorplan -------------------------------------------------------------------

# Lanes on metal2 at the pixel's x positions of VSS and COL, and the two
# output lanes: OUTR on the sample's own, OUTS on the free lane beside it
set pitch    12.0
set line_w    0.30
set half_w   [expr {$line_w / 2.0}]
set vss_x    [lindex [dict get $lines VSS] 1]
set col_x    [lindex [dict get $lines COL] 1]
set outr_x   [lindex [dict get $lines OUT] 1]
set outs_x    9.30

# Reset branch at the bottom, signal branch above it
set reset_y   0.0
set signal_y $sample_h
set top_y    [expr {2.0 * $sample_h}]

# Bias device centred across the column in its ring, the ring's bottom side
# on the VSS line
set finger_w [expr {$bias_w / $bias_nf}]
set bias_x    6.00
set ring_bot [expr {$top_y + 0.60}]
set bias_bot [expr {$ring_bot + 0.965}]
lassign [list $bias_x [expr {$bias_bot + ($finger_w + 0.57) / 2.0 - 0.13}]] m4_x m4_y
set g4 [aps::mos_geometry $m4_x $m4_y $finger_w $bias_l $bias_nf]
set ring_top [expr {[dict get $g4 gate_y] + 0.69}]
set ring_half [expr {[dict get $g4 right] - $bias_x + 0.525}]
set vbn_y    [expr {$ring_top + 0.145 + 0.50}]

# Clamp above VBN, its gate up to CLP at the top
set clamp_x   9.00
set clamp_bot [expr {$vbn_y + $line_w + 0.90}]
lassign [list $clamp_x [expr {$clamp_bot + ($clamp_w + 0.57) / 2.0 - 0.13}]] mc_x mc_y
set gc [aps::mos_geometry $mc_x $mc_y $clamp_w $clamp_l 1]
set clp_y    [expr {[dict get $gc gate_y] + 0.60}]
set height   [expr {$clp_y + $line_w + 0.30}]

# ---- devices ---------------------------------------------------------------------

set fet_options {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
aps::device $draft aps_column_m4 $fet_device $m4_x $m4_y \
    [dict merge $fet_options [list w $finger_w l $bias_l nf $bias_nf]]
aps::device $draft aps_column_mcl $fet_device $mc_x $mc_y \
    [dict merge $fet_options [list w $clamp_w l $clamp_l nf 1]]
aps::flatten_into $draft $cell

foreach {name y} [list XSR $reset_y XSS $signal_y] {
    aps::setbox 0 $y 0 $y
    getcell $sample child 0 0
    identify $name
}

# ---- bias device M4 ---------------------------------------------------------------

set contacts [dict get $g4 contacts]
set g4_y [dict get $g4 gate_y]

# Sources down to the ring, drains across to the COL lane on metal2
lassign [aps::finger_wiring $g4 $ring_bot] drains m4_mid
aps::rect m2 [expr {[lindex $drains 0] - 0.18}] [expr {$m4_mid - 0.18}] \
    [expr {$col_x + $line_w}] [expr {$m4_mid + 0.18}]

# Gate up to VBN on metal2 across the ring
set vbn_x [expr {[lindex $contacts 1] + ($bias_l + 0.29) / 2.0}]
aps::mcon $vbn_x $g4_y
aps::via1 $vbn_x $g4_y
aps::rect m2 [expr {$vbn_x - 0.15}] $g4_y [expr {$vbn_x + 0.15}] [expr {$vbn_y + $half_w}]
aps::via1 $vbn_x [expr {$vbn_y + $half_w}]

# Closed p-tap ring around M4, contacted at the default size by 14 spots
# of two cuts, about 21 ohm to the substrate in 28 cuts, and not along its
# whole length, because sign-off extraction gives every cut its own resistor
set ring [aps::tap_ring [expr {$bias_x - $ring_half}] $ring_bot \
    [expr {$bias_x + $ring_half}] $ring_top]
lassign $ring outer inner
puts [format "aps ring M4 outer %.3f %.3f %.3f %.3f inner %.3f %.3f %.3f %.3f" \
    {*}$outer {*}$inner]

# ---- clamp MCL ----------------------------------------------------------------------

lassign [dict get $gc contacts] mc_s mc_d
set mc_mid [expr {([dict get $gc bottom] + [dict get $gc top]) / 2.0}]

# Drain to the COL lane, source to the VSS lane
aps::mcon $mc_d $mc_mid vert
aps::via1 [expr {$col_x + $half_w}] $mc_mid
aps::rect m1 [expr {$mc_d - 0.115}] [expr {$mc_mid - 0.145}] \
    [expr {$col_x + $line_w}] [expr {$mc_mid + 0.145}]
aps::mcon $mc_s $mc_mid vert
aps::via1 [expr {$vss_x + $half_w}] $mc_mid
aps::rect m1 [expr {$vss_x + $half_w}] [expr {$mc_mid - 0.145}] \
    [expr {$mc_s + 0.115}] [expr {$mc_mid + 0.145}]

# Gate up to CLP
aps::rect locali [expr {$mc_x - 0.085}] [dict get $gc gate_y] [expr {$mc_x + 0.085}] \
    [expr {$clp_y + $half_w}]
aps::mcon $mc_x [expr {$clp_y + $half_w}]

# ---- lines --------------------------------------------------------------------------

# VSS line on the ring's bottom side, VBN and CLP above the ring
aps::rect m1 0 [expr {$ring_bot - $half_w}] $pitch [expr {$ring_bot + $half_w}]
aps::via1 [expr {$vss_x + $half_w}] $ring_bot
foreach y [list $vbn_y $clp_y] {
    aps::rect m1 0 $y $pitch [expr {$y + $line_w}]
}
foreach x [list $vss_x $col_x] {
    aps::rect m2 $x 0 [expr {$x + $line_w}] $height
}

# OUTS from the signal branch past the reset branch, on the free lane
set jog_y [expr {$signal_y - 0.60}]
aps::rect m2 $outr_x $jog_y [expr {$outr_x + $line_w}] $signal_y
aps::rect m2 $outr_x $jog_y [expr {$outs_x + $line_w}] [expr {$jog_y + $line_w}]
aps::rect m2 $outs_x 0 [expr {$outs_x + $line_w}] [expr {$jog_y + $line_w}]

# ---- ports ----------------------------------------------------------------------------

# Each sample's lines labelled again on copies in this cell
set index 1
aps::pin COL $index m2 $col_x 0 [expr {$col_x + $line_w}] $height
incr index
aps::pin VBN $index m1 0 $vbn_y $pitch [expr {$vbn_y + $line_w}]
incr index
aps::pin CLP $index m1 0 $clp_y $pitch [expr {$clp_y + $line_w}]
incr index
foreach {name port y} [list SHS SH $signal_y SHSB SHB $signal_y SHR SH $reset_y SHRB SHB $reset_y] {
    lassign [dict get $lines $port] layer x1 y1 x2 y2
    aps::rect $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
    aps::pin $name $index $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
    incr index
}
aps::pin OUTS $index m2 $outs_x 0 [expr {$outs_x + $line_w}] $jog_y
incr index
lassign [dict get $lines OUT] layer x1 y1 x2 y2
aps::rect $layer $x1 $y1 $x2 $y2
aps::pin OUTR $index $layer $x1 $y1 $x2 $y2
incr index
aps::pin VSS $index m2 $vss_x 0 [expr {$vss_x + $line_w}] $height

# Boundary of the cell for abutment
aps::setbox 0 0 $pitch $height
property FIXED_BBOX [box values]
puts [format "aps cell aps_column %.3f %.3f" $pitch $height]

aps::write_cell $cell
}
