* ----------------------------------------------------------------------------
* aps_array4.spice  4 x 4 array of aps_pixel by abutment
* ----------------------------------------------------------------------------
* Row r shares RSTr, RSTDr and SELr; column c shares COLc. Row 0 is the
* bottom row and column 0 the left column of the layout.

.include aps_pixel.spice

.subckt aps_array4 VDD VSS
+ RST0 RST1 RST2 RST3 RSTD0 RSTD1 RSTD2 RSTD3
+ SEL0 SEL1 SEL2 SEL3 COL0 COL1 COL2 COL3

* row 0
XP00 VDD VSS RST0 RSTD0 SEL0 COL0 aps_pixel
XP01 VDD VSS RST0 RSTD0 SEL0 COL1 aps_pixel
XP02 VDD VSS RST0 RSTD0 SEL0 COL2 aps_pixel
XP03 VDD VSS RST0 RSTD0 SEL0 COL3 aps_pixel

* row 1
XP10 VDD VSS RST1 RSTD1 SEL1 COL0 aps_pixel
XP11 VDD VSS RST1 RSTD1 SEL1 COL1 aps_pixel
XP12 VDD VSS RST1 RSTD1 SEL1 COL2 aps_pixel
XP13 VDD VSS RST1 RSTD1 SEL1 COL3 aps_pixel

* row 2
XP20 VDD VSS RST2 RSTD2 SEL2 COL0 aps_pixel
XP21 VDD VSS RST2 RSTD2 SEL2 COL1 aps_pixel
XP22 VDD VSS RST2 RSTD2 SEL2 COL2 aps_pixel
XP23 VDD VSS RST2 RSTD2 SEL2 COL3 aps_pixel

* row 3
XP30 VDD VSS RST3 RSTD3 SEL3 COL0 aps_pixel
XP31 VDD VSS RST3 RSTD3 SEL3 COL1 aps_pixel
XP32 VDD VSS RST3 RSTD3 SEL3 COL2 aps_pixel
XP33 VDD VSS RST3 RSTD3 SEL3 COL3 aps_pixel

.ends aps_array4
