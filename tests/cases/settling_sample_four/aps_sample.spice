* ----------------------------------------------------------------------------
* aps_sample.spice  sample cell with four MiM units
* ----------------------------------------------------------------------------

.subckt aps_sample COL SH SHB OUT VSS

* switch
XMS  COL  SH   OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.84 L=0.5 nf=1
+    ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* storage
XCA  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCB  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCC  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCD  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61

.ends aps_sample
