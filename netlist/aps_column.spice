* ----------------------------------------------------------------------------
* aps_column.spice  column bias, clamp and two sample branches
* ----------------------------------------------------------------------------
* Hand-written schematic. Sizes in um. M4 mirrors the bias reference on
* VBN and sits in a p-tap guard ring tied to VSS. It is 48/2 rather than
* the first 16/4, so that it stays saturated down to a lower column level;
* the swing at ss and -40 C rose from 1.057 V to 1.085 V, where the
* pixel's own devices are already at the largest sizes of its 12 um pitch.
* MCL pulls COL and the follower's source to VSS while CLP is high during
* the flash, so that the subthreshold reset starts from the same column
* level after any frame.

.include aps_sample.spice

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias, four fingers of 12 um with VSS on the outer diffusions
XM4  COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48   L=2   nf=4
+    ad=6.96  as=10.44 pd=49.16 ps=73.74

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1
+    ad=0.58   as=0.58   pd=4.58   ps=4.58

* signal and reset samples
XSS  COL  SHS  SHSB OUTS VSS  aps_sample
XSR  COL  SHR  SHRB OUTR VSS  aps_sample

.ends aps_column
