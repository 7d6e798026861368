* ----------------------------------------------------------------------------
* aps_column.spice  column whose bias device states no length
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias without L
XM4  COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48   nf=4

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1

.ends aps_column
