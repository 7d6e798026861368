* ----------------------------------------------------------------------------
* aps_column.spice  schematic of the flat test column, no parasitics
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias, two fingers
XM4A VSS  VBN  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=12 L=2
+    ad=3.48 as=1.74 pd=24.58 ps=12.29
XM4B COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=12 L=2
+    ad=1.74 as=3.48 pd=12.29 ps=24.58

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2  L=0.5
+    ad=0.58 as=0.58 pd=4.58 ps=4.58

* storage
XCSA OUTS VSS  sky130_fd_pr__cap_mim_m3_1  W=10 L=20
XCSB OUTS VSS  sky130_fd_pr__cap_mim_m3_1  W=10 L=20
XCRA OUTR VSS  sky130_fd_pr__cap_mim_m3_1  W=10 L=20
XCRB OUTR VSS  sky130_fd_pr__cap_mim_m3_1  W=10 L=20

.ends aps_column
