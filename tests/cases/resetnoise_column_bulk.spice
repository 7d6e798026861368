* ----------------------------------------------------------------------------
* resetnoise_column_bulk.spice  column bias with its body on a net of its own
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS

* column bias
XM4  COL  VBN  VSS  SUB  sky130_fd_pr__nfet_g5v0d10v5  W=48   L=2   nf=1

.ends aps_column
