* ----------------------------------------------------------------------------
* devices_two.spice  pixel with two reset devices in parallel
* ----------------------------------------------------------------------------

.subckt aps_pixel VDD VSS RST RSTD SEL COL
XPD  VSS  PD   sky130_fd_pr__diode_pw2nd_05v5  area=25 perim=20
XM1A RSTD RST  PD   VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.5 L=0.5
XM1B PD   RST  RSTD VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.5 L=0.5
XM2  VDD  PD   FOL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=8   L=1
XM3  FOL  SEL  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2   L=1
.ends aps_pixel
