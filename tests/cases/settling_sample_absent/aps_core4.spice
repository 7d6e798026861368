* ----------------------------------------------------------------------------
* aps_core4.spice  core without a sample cell beside it
* ----------------------------------------------------------------------------

.subckt aps_core4 COL OUT VSS
R1  COL  OUT  1k
.ends aps_core4
