* ----------------------------------------------------------------------------
* resetnoise_column_none.spice  column without a bias device
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column clamp only
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5 nf=1

.ends aps_column
