* ----------------------------------------------------------------------------
* aps_sample.spice  sample switch, dummy and storage capacitor
* ----------------------------------------------------------------------------
* Hand-written schematic. Sizes in um.

.subckt aps_sample COL SH SHB OUT VSS

* switch
XMS  COL  SH   OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.84 L=0.5 nf=1
+    ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The dummy is half the switch width with source and drain on OUT, driven
* by the inverse clock, so that it takes back half the switch's charge
XMD  OUT  SHB  OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.42 L=0.5 nf=1
+    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Four MiM units of 9.5 x 25.61 um in parallel (2.00 pF at typical), each
* inside the kit's 30 um side limit and stacked along the 12 um column;
* picked by aropixelsizer size
XCA  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCB  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCC  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCD  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61

.ends aps_sample
