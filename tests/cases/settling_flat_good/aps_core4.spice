* ----------------------------------------------------------------------------
* aps_core4.spice  core that only includes its column
* ----------------------------------------------------------------------------

.include aps_column.spice

.subckt aps_core4 COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS
XC  COL  VBN  CLP  SHS  SHSB  SHR  SHRB  OUTS  OUTR  VSS  aps_column
.ends aps_core4
