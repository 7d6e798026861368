* ----------------------------------------------------------------------------
* aps_sample.spice  sample cell with a multiplied MiM unit
* ----------------------------------------------------------------------------

.subckt aps_sample COL SH SHB OUT VSS

* storage
XCA  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=25.61 m=2

.ends aps_sample
