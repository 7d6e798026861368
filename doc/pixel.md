<!-- ----------------------------------------------------------------------------
     pixel.md  the 3T pixel cell and its 4 x 4 array
     ---------------------------------------------------------------------------- -->

# aps_pixel and aps_array4

## 1. Design

aps_pixel is a 3T photodiode pixel with pseudo-flash reset, drawn on a pitch of
12 um in x and y. The photodiode is reset through M1, whose drain line RSTD is
pulled low for the first 0.1 us of the reset, so that M1 always starts above
threshold and ends in subthreshold. M2 is the source follower and M3 the row
access device. Every transistor is a thick-oxide nfet_g5v0d10v5, because the
pixel runs at 3.3 V.

The devices and their sizes are listed in the table below.

| ref | device | W / L (um) | connections |
|---|---|---|---|
| PD | sky130_fd_pr__diode_pw2nd_05v5 | 5 x 5 | cathode PD, anode VSS |
| M1 | sky130_fd_pr__nfet_g5v0d10v5 | 0.5 / 0.5 | drain RSTD, gate RST, source PD |
| M2 | sky130_fd_pr__nfet_g5v0d10v5 | 2 x 4 / 1 | drain VDD, gate PD, source to M3 |
| M3 | sky130_fd_pr__nfet_g5v0d10v5 | 2 / 1 | gate SEL, source COL |

The ports of the pixel are listed in the table below. VDD, VSS and COL run
vertically and RST, RSTD and SEL horizontally, each across the whole cell, so
that the pixels of an array connect by abutment.

| port | layer | direction | function |
|---|---|---|---|
| VDD | metal2, with a metal1 strap | vertical | follower supply |
| VSS | metal2, with a metal1 strap | vertical | ground and substrate tap |
| RST | metal1 | horizontal | reset gate, one line a row |
| RSTD | metal1 | horizontal | reset drain, one line a row |
| SEL | metal1 | horizontal | row select |
| COL | metal2 | vertical | column output |

The node PD is labelled on local interconnect inside the cell for benches.

## 2. Layout

The photodiode sits in the lower left corner inside a p-tap ring, which is the
ground tap of the cell. The ring is contacted on its left and bottom sides, so
the wiring of PD leaves on the other two. It is contacted at five spots of two
cuts, about 59 ohm to the substrate, in place of the kit generator's rows of
cuts, because the sign-off extraction gives every cut its own resistor. The
three bottom spots sit under the contacts to the VSS line and the two left
spots reach it on a metal1 strap. The photodiode carries one contact at
its upper right corner in place of the kit generator's full contact array, so
that contacts and local interconnect do not cover the sensitive area. M2 and M3
are stacked on the right, clear of the ring by 0.6 um so that the thick-oxide
marker of the devices stays off the thin-oxide photodiode and tap. M1 sits above
the photodiode. No metal crosses the photodiode and only its contact pad of
local interconnect (0.11 um2 in the cell that `make` draws) covers it, so the
drawn fill factor is 25 um2 in 144 um2, or 17.4%.

Every device is drawn by the kit's Magic generators (sky130::*_draw) into a cell
of its own, placed, and flattened into aps_pixel. aps_array4 places 16 pixels on
the pitch of the pixel boundary with nothing between them. Row r of the array
(bottom row 0) carries RSTr, RSTDr and SELr, and column c (left column 0)
carries COLc. The array labels each port on a copy of the pixel's line in the
top cell.

The generator accepts the sizes listed in the table below. The floorplan was
drawn for them, and each end of each range was built one size at a time and
found clean in Magic's full rules and in the kit's KLayout deck.

| parameter | range (um) |
|---|---|
| pd_w | 4.0 to 5.0 |
| pd_l | 4.8 to 5.0 |
| m1_w | 0.42 to 0.6 |
| m1_l | 0.5 to 1.0 |
| m2_w (each finger) | 2.0 to 4.0 |
| m2_l | 1.0 |
| m3_w | 0.42 to 2.0 |
| m3_l | 0.5 to 1.0 |

## 3. Results

The figures below were made by `signoff run signoff/aps.toml` on the cells built
by `make`. The capacitance of PD was made by `tclsh tool/pdcap.tcl
build/extracted/aps_pixel.spice` at tt and 27 C, and is described in the note
on the photodiode node capacitance.

| figure | aps_pixel | aps_array4 |
|---|---|---|
| width x height | 12.000 x 12.000 um | 48.000 x 48.000 um |
| area | 144 um2 | 2304 um2 |
| devices matched by lvs | 5 | 80 |
| ports matched by lvs | 6 | 18 |
| drc (Magic full rules and the KLayout deck) | no violation | no violation |
| wiring capacitance (pex, rc) | 11.65 fF | 188.0 fF |
| capacitance of PD at 2.4 V | 28.59 fF simulated, 27.79 fF by hand | |

## 4. The 8 um stretch pitch

The stretch rows ask for a pitch of 8 um, 64 um2. It was not drawn, because the
devices of the plan do not fit in x. In the cell that `make` draws, the
photodiode with its tap ring is 6.38 um wide and the follower of two 4 um
fingers is 2.87 um wide. The thick-oxide devices must stay 0.6 um from the
thin-oxide ring, which gives 9.85 um by hand before any wiring. Without the
ring, and at the 0.27 um that the rules allow between thin- and thick-oxide
diffusion, the photodiode and follower alone still need 8.14 um. The pitch stays at 12 um, and both stretch rows are listed
in `signoff/pending` with that figure.
