* ----------------------------------------------------------------------------
* aps_sample.spice  sample cell with an extracted capacitance, no MiM unit
* ----------------------------------------------------------------------------

.subckt aps_sample COL SH SHB OUT VSS

* switch
XMS  COL  SH   OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.84 L=0.5 nf=1
+    ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* storage
C0  OUT  VSS  1.0p

.ends aps_sample
