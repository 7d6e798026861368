* ----------------------------------------------------------------------------
* aps_column.spice  column with the first 16/4 bias device
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias
XM4  COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=16   L=4   nf=1
+    ad=4.64 as=4.64 pd=32.58 ps=32.58

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1
+    ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends aps_column
