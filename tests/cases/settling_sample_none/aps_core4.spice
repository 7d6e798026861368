* ----------------------------------------------------------------------------
* aps_core4.spice  core that only includes its sample cell
* ----------------------------------------------------------------------------

.include aps_sample.spice

.subckt aps_core4 COL SH SHB OUT VSS
XS  COL  SH  SHB  OUT  VSS  aps_sample
.ends aps_core4
