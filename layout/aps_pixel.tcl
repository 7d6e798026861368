# ----------------------------------------------------------------------------
# aps_pixel.tcl  Magic generator of the 3T photodiode pixel
# ----------------------------------------------------------------------------
# Run with: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/aps_pixel.tcl
# Overrides come from APS_PARAMS as key and value pairs; output goes to
# $APS_BUILD (default build).

source [file join [file dirname [info script]] common.tcl]

aps::run {

# ---- parameters -----------------------------------------------------------------

set defaults {
    kit         sky130A
    pd_device   sky130_fd_pr__diode_pw2nd_05v5
    pd_w        5.0
    pd_l        5.0
    fet_device  sky130_fd_pr__nfet_g5v0d10v5
    m1_w        0.5
    m1_l        0.5
    m2_w        4.0
    m2_l        1.0
    m3_w        2.0
    m3_l        1.0
}
set p [aps::parameters $defaults]

aps::check_kit $p
aps::check_device $p pd_device {sky130_fd_pr__diode_pw2nd_05v5}
aps::check_device $p fet_device {sky130_fd_pr__nfet_g5v0d10v5}

# Ranges over which the floorplan below was drawn and found clean in Magic's
# full rules and the kit's KLayout deck at each end, one size at a time
aps::check_size $p pd_w  4.0 5.0
aps::check_size $p pd_l  4.8 5.0
aps::check_size $p m1_w  0.42 0.6
aps::check_size $p m1_l  0.5 1.0
aps::check_size $p m2_w  2.0 4.0
aps::check_size $p m2_l  1.0 1.0
aps::check_size $p m3_w  0.42 2.0
aps::check_size $p m3_l  0.5 1.0
dict with p {}

set cell  aps_pixel
set draft aps_pixel_draft
snap internal
aps::clear_cell $cell

# ---- floorplan -------------------------------------------------------------------

# Lines crossing the cell, which also set its boundary
set pitch   12.0
set line_w   0.30
set half_w   [expr {$line_w / 2.0}]
set vss_y    0.45
set sel_y    8.70
set rst_y    9.40
set rstd_y  10.10
set vdd_y   10.80
set vss_x    0.10
set vdd_x    9.30
set col_x   10.95

# Photodiode centre, its tap ring clear of the thick-oxide devices
set pd_x     3.45
set pd_y     3.45
set ring_half 3.19

# Follower, access device above it, reset device above the photodiode
set m2_x     9.45
set m2_y     3.00
set g2 [aps::mos_geometry $m2_x $m2_y $m2_w $m2_l 2]
set m3_x    10.00
set m3_y [expr {[dict get $g2 top] + 1.20 + ($m3_w + 0.57) / 2.0 - 0.13}]
set g3 [aps::mos_geometry $m3_x $m3_y $m3_w $m3_l 1]
set m1_x     5.60
set m1_y [expr {$pd_y + $ring_half + 0.90 + ($m1_w + 0.57) / 2.0 - 0.13}]
set g1 [aps::mos_geometry $m1_x $m1_y $m1_w $m1_l 1]

# ---- devices ---------------------------------------------------------------------

# Ring contacts only on the left and bottom, so wiring leaves at top and right
set fet_options {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
aps::device $draft aps_pixel_pd $pd_device $pd_x $pd_y [list w $pd_w l $pd_l \
    elc 1 ebc 1 etc 0 erc 0 full_metal 0 vias 0]
aps::device $draft aps_pixel_m2 $fet_device $m2_x $m2_y \
    [dict merge $fet_options [list w $m2_w l $m2_l nf 2]]
aps::device $draft aps_pixel_m3 $fet_device $m3_x $m3_y \
    [dict merge $fet_options [list w $m3_w l $m3_l nf 1]]
aps::device $draft aps_pixel_m1 $fet_device $m1_x $m1_y \
    [dict merge $fet_options [list w $m1_w l $m1_l nf 1]]
aps::flatten_into $draft $cell

# ---- photodiode contact --------------------------------------------------------------

# One contact at the top right corner in place of the full contact array,
# so that the photodiode is not covered by contacts and local interconnect
set pd_x1 [expr {$pd_x - $pd_w / 2.0}]
set pd_y1 [expr {$pd_y - $pd_l / 2.0}]
set pd_x2 [expr {$pd_x + $pd_w / 2.0}]
set pd_y2 [expr {$pd_y + $pd_l / 2.0}]
aps::setbox $pd_x1 $pd_y1 $pd_x2 $pd_y2
erase ndiodec
paint ndiode
aps::setbox [expr {$pd_x1 - 0.1}] [expr {$pd_y1 - 0.1}] \
    [expr {$pd_x2 + 0.1}] [expr {$pd_y2 + 0.1}]
erase locali
set pdc_x [expr {$pd_x2 - 0.30}]
set pdc_y [expr {$pd_y2 - 0.30}]
aps::rect ndiodec [expr {$pdc_x - 0.085}] [expr {$pdc_y - 0.085}] \
    [expr {$pdc_x + 0.085}] [expr {$pdc_y + 0.085}]
aps::rect locali [expr {$pdc_x - 0.165}] [expr {$pdc_y - 0.165}] \
    [expr {$pdc_x + 0.165}] [expr {$pdc_y + 0.165}]

# ---- follower M2 ------------------------------------------------------------------

lassign [dict get $g2 contacts] m2_s1 m2_d m2_s2
set m2_bot [dict get $g2 bottom]
set m2_top [dict get $g2 top]
set g2_y   [dict get $g2 gate_y]

# Sources joined under the device
aps::rect locali [expr {$m2_s1 - 0.085}] [expr {$m2_bot - 0.40}] \
    [expr {$m2_s1 + 0.085}] $m2_bot
aps::rect locali [expr {$m2_s2 - 0.085}] [expr {$m2_bot - 0.40}] \
    [expr {$m2_s2 + 0.085}] $m2_bot
aps::rect locali [expr {$m2_s1 - 0.085}] [expr {$m2_bot - 0.40}] \
    [expr {$m2_s2 + 0.085}] [expr {$m2_bot - 0.23}]

# Gate contacts joined between the fingers
aps::rect locali [expr {$m2_d - 0.30}] [expr {$g2_y - 0.085}] \
    [expr {$m2_d + 0.30}] [expr {$g2_y + 0.085}]

# Drain to VDD
set m2_mid [expr {($m2_bot + $m2_top) / 2.0}]
aps::mcon $m2_d $m2_mid vert
aps::via1 [expr {$vdd_x + $half_w}] $m2_mid
aps::rect m1 [expr {$m2_d - 0.115}] [expr {$m2_mid - 0.145}] \
    [expr {$vdd_x + $line_w}] [expr {$m2_mid + 0.145}]

# ---- access M3 ----------------------------------------------------------------------

lassign [dict get $g3 contacts] m3_s m3_d
set m3_bot [dict get $g3 bottom]
set m3_top [dict get $g3 top]
set g3_y   [dict get $g3 gate_y]

# Drain to the right-hand source of M2 on metal1, over the gate contact of M2
set hop_low  [expr {$m2_top - 0.30}]
set hop_high [expr {$m3_bot + 0.25}]
aps::mcon $m2_s2 $hop_low vert
aps::mcon $m3_d $hop_high vert
aps::rect m1 [expr {$m2_s2 - 0.115}] [expr {$hop_low - 0.145}] \
    [expr {$m2_s2 + 0.115}] [expr {$hop_high - 0.145}]
aps::rect m1 [expr {$m3_d - 0.115}] [expr {$hop_high - 0.145}] \
    [expr {$m2_s2 + 0.115}] [expr {$hop_high + 0.145}]

# Source to COL on metal1 across the drain
set m3_mid [expr {($m3_bot + $m3_top) / 2.0}]
aps::mcon $m3_s $m3_mid vert
aps::via1 [expr {$col_x + $half_w}] $m3_mid
aps::rect m1 [expr {$m3_s - 0.115}] [expr {$m3_mid - 0.145}] \
    [expr {$col_x + $line_w}] [expr {$m3_mid + 0.145}]

# Gate up to SEL
aps::rect locali [expr {$m3_x - 0.085}] $g3_y [expr {$m3_x + 0.085}] \
    [expr {$sel_y + $half_w}]
aps::mcon $m3_x [expr {$sel_y + $half_w}]

# ---- reset M1 ----------------------------------------------------------------------

lassign [dict get $g1 contacts] m1_d m1_s
set m1_bot [dict get $g1 bottom]
set m1_top [dict get $g1 top]
set g1_y   [dict get $g1 gate_y]

# Source down to the photodiode contact, and across to the gate of M2
aps::rect locali [expr {$m1_s - 0.085}] [expr {$g2_y - 0.085}] \
    [expr {$m1_s + 0.085}] $m1_bot
aps::rect locali [expr {$pdc_x - 0.165}] [expr {$pdc_y - 0.165}] \
    [expr {$m1_s + 0.085}] [expr {$pdc_y + 0.165}]
aps::rect locali $m1_s [expr {$g2_y - 0.085}] \
    [expr {$m2_s1 + 0.60}] [expr {$g2_y + 0.085}]

# Drain up to RSTD, stepped left to clear the gate contact
set jog_x [expr {$m1_d - 0.45}]
aps::rect locali [expr {$jog_x - 0.085}] $m1_bot [expr {$m1_d + 0.085}] $m1_top
aps::rect locali [expr {$jog_x - 0.085}] $m1_bot [expr {$jog_x + 0.085}] \
    [expr {$rstd_y + $half_w}]
aps::mcon $jog_x [expr {$rstd_y + $half_w}]

# Gate up to RST
aps::rect locali [expr {$m1_x - 0.085}] $g1_y [expr {$m1_x + 0.085}] \
    [expr {$rst_y + $half_w}]
aps::mcon $m1_x [expr {$rst_y + $half_w}]

# ---- ground tap ------------------------------------------------------------------------

# The kit's contact rows on the left and bottom sides of the photodiode's
# ring give way to five spots of two cuts, ten cuts of 585 ohm or about
# 59 ohm to the substrate, because sign-off extraction gives every cut its
# own resistor and a row of cuts in every pixel made the array's VSS net a
# dense mesh.
set tap_x [expr {$pd_x - $pd_w / 2.0 - 0.425}]
set tap_y [expr {$pd_y - $pd_l / 2.0 - 0.425}]
aps::setbox [expr {$tap_x - 0.085}] [expr {$tap_y + 0.085}] \
    [expr {$tap_x + 0.085}] [expr {$pd_y + $pd_l / 2.0 + 0.34}]
erase psc
erase locali
paint psd
aps::setbox [expr {$tap_x + 0.085}] [expr {$tap_y - 0.085}] \
    [expr {$pd_x + $pd_w / 2.0 + 0.34}] [expr {$tap_y + 0.085}]
erase psc
erase locali
paint psd

# Bottom spots, each under a metal contact up to the VSS line
set ring_y [expr {$pd_y - 2.855}]
foreach dx {-1.95 0.0 1.95} {
    set x [expr {$pd_x + $dx}]
    aps::rect psc [expr {$x - 0.255}] [expr {$tap_y - 0.085}] \
        [expr {$x + 0.255}] [expr {$tap_y + 0.085}]
    aps::rect locali [expr {$x - 0.335}] [expr {$tap_y - 0.085}] \
        [expr {$x + 0.335}] [expr {$tap_y + 0.085}]
    aps::mcon $x $ring_y
}

# Left spots, down to the VSS line on a metal1 strap
set top_spot [expr {$pd_y + 1.25}]
foreach y [list [expr {$pd_y - 1.25}] $top_spot] {
    aps::rect psc [expr {$tap_x - 0.085}] [expr {$y - 0.255}] \
        [expr {$tap_x + 0.085}] [expr {$y + 0.255}]
    aps::rect locali [expr {$tap_x - 0.085}] [expr {$y - 0.335}] \
        [expr {$tap_x + 0.085}] [expr {$y + 0.335}]
    aps::mcon $tap_x $y
}
aps::rect m1 [expr {$tap_x - 0.145}] $vss_y [expr {$tap_x + 0.145}] [expr {$top_spot + 0.145}]

# ---- lines -------------------------------------------------------------------------

set w $pitch
foreach y [list $vss_y $sel_y $rst_y $rstd_y $vdd_y] {
    aps::rect m1 0 $y $w [expr {$y + $line_w}]
}
foreach x [list $vss_x $vdd_x $col_x] {
    aps::rect m2 $x 0 [expr {$x + $line_w}] $w
}
aps::via1 [expr {$vss_x + $half_w}] [expr {$vss_y + $half_w}]
aps::via1 [expr {$vdd_x + $half_w}] [expr {$vdd_y + $half_w}]

# ---- ports ----------------------------------------------------------------------------

aps::pin VDD  1 m2 $vdd_x 0 [expr {$vdd_x + $line_w}] $w
aps::pin VSS  2 m2 $vss_x 0 [expr {$vss_x + $line_w}] $w
aps::pin RST  3 m1 0 $rst_y  $w [expr {$rst_y + $line_w}]
aps::pin RSTD 4 m1 0 $rstd_y $w [expr {$rstd_y + $line_w}]
aps::pin SEL  5 m1 0 $sel_y  $w [expr {$sel_y + $line_w}]
aps::pin COL  6 m2 $col_x 0 [expr {$col_x + $line_w}] $w
aps::setbox [expr {$pdc_x - 0.085}] [expr {$pdc_y - 0.085}] \
    [expr {$pdc_x + 0.085}] [expr {$pdc_y + 0.085}]
label PD FreeSans 0.1um 0 0 0 c locali

aps::write_cell $cell
}
