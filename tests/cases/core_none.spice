* case without the core subcircuit
.subckt aps_column COL VBN VSS
X0 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2
.ends aps_column
