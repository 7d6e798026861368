* ----------------------------------------------------------------------------
* aps_pixel.spice  3T photodiode pixel with pseudo-flash reset
* ----------------------------------------------------------------------------
* Hand-written schematic; the layout is drawn by layout/aps_pixel.tcl.
* Sizes in um. The follower is two fingers, written as two devices so that
* each matches one finger of the layout. Diffusion areas follow the drawn
* 0.29 um contact strips (0.145 um for a strip shared by two fingers).

.subckt aps_pixel VDD VSS RST RSTD SEL COL

* photodiode, cathode on PD
XPD  VSS  PD   sky130_fd_pr__diode_pw2nd_05v5  area=25 perim=20

* reset
XM1  RSTD RST  PD   VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.5 L=0.5 nf=1
+    ad=0.145 as=0.145 pd=1.58 ps=1.58

* source follower, two fingers sharing the drain
XM2A VDD  PD   FOL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=4   L=1   nf=1
+    ad=0.58  as=1.16  pd=4.29 ps=8.58
XM2B VDD  PD   FOL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=4   L=1   nf=1
+    ad=0.58  as=1.16  pd=4.29 ps=8.58

* row access
XM3  FOL  SEL  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2   L=1   nf=1
+    ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends aps_pixel
