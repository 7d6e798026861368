* ----------------------------------------------------------------------------
* resetnoise_column_two.spice  column bias split into two devices
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias, second half written source first
XM4A COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=24   L=2   nf=1
XM4B VSS  VBN  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=24   L=2   nf=1

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1

.ends aps_column
