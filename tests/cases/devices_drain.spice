* ----------------------------------------------------------------------------
* devices_drain.spice  reset drain on PD with unequal diffusions
* ----------------------------------------------------------------------------

.subckt aps_pixel VDD VSS RST RSTD SEL COL
XPD  VSS  PD   sky130_fd_pr__diode_pw2nd_05v5  area=25 perim=20
XM1  PD   RST  RSTD VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.5 L=0.5
+    ad=0.1 as=0.2 pd=1.1 ps=2.2 nrd=0.3 nrs=0.4
XM2  VDD  PD   FOL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=8   L=1
+    ad=0.5 as=0.6 pd=5.1 ps=6.2
XM3  FOL  SEL  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2   L=1
.ends aps_pixel
