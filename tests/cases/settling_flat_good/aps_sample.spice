* ----------------------------------------------------------------------------
* aps_sample.spice  sample cell beside a flat column, not used
* ----------------------------------------------------------------------------

.subckt aps_sample COL SH SHB OUT VSS
XCA  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCB  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCC  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
XCD  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61
.ends aps_sample
