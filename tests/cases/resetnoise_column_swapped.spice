* ----------------------------------------------------------------------------
* resetnoise_column_swapped.spice  column bias written source first
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias
XM4  VSS  VBN  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48   L=2   nf=2
+    ad=6.96 as=13.92 pd=48.29 ps=96.58

.ends aps_column
