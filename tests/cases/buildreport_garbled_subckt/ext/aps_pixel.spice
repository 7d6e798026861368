* ----------------------------------------------------------------------------
* spice_counts.spice  small hierarchy for the device count tests
* ----------------------------------------------------------------------------

.subckt leaf A B VSS
XD1 VSS A sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ W=0.5 L=0.5
XM2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
.ends leaf

.subckt mid A B VSS
X1 A B VSS leaf
.ends mid

.subckt top A B VSS
X1 A B VSS mid
X2 A B VSS mid
X3 A B VSS leaf
.ends top
