* ----------------------------------------------------------------------------
* aps_column.spice  column whose bias device is cascoded off VSS
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* cascoded bias, no device from COL to VSS
XM4  COL  VBN  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48   L=2   nf=1
XM5  TAIL VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48   L=2   nf=1

* column clamp
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1

.ends aps_column
