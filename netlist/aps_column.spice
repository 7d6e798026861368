* ----------------------------------------------------------------------------
* aps_column.spice  column bias, clamp and two sample branches
* ----------------------------------------------------------------------------
* Hand-written schematic. Sizes in um. M4 mirrors the bias reference on
* VBN and sits in a p-tap guard ring tied to VSS. MCL pulls COL and the
* follower's source to VSS while CLP is high during the flash, so that the
* subthreshold reset starts from the same column level after any frame.

.include aps_sample.spice

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias
XM4  COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=16   L=4   nf=1
+    ad=4.64   as=4.64   pd=32.58  ps=32.58

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1
+    ad=0.58   as=0.58   pd=4.58   ps=4.58

* signal and reset samples
XSS  COL  SHS  SHSB OUTS VSS  aps_sample
XSR  COL  SHR  SHRB OUTR VSS  aps_sample

.ends aps_column
