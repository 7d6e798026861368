* ----------------------------------------------------------------------------
* aps_sample.spice  sample switch, dummy and storage capacitor
* ----------------------------------------------------------------------------
* Hand-written schematic. Sizes in um. The dummy is half the switch width,
* source and drain on OUT, driven by the inverse clock so that it takes back
* half the switch's channel charge. The storage capacitor is two MiM units
* of 9.5 x 21.74 um in parallel (0.85 pF at typical), inside the kit's
* 30 um side limit and stacked along the 12 um column; the size was picked
* by `aropixelsizer size`.

.subckt aps_sample COL SH SHB OUT VSS

* switch
XMS  COL  SH   OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.84 L=0.5 nf=1
+    ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dummy, source and drain shorted
XMD  OUT  SHB  OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.42 L=0.5 nf=1
+    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage capacitor
XCA  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=21.74
XCB  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=21.74

.ends aps_sample
