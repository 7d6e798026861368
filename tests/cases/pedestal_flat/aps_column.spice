* ----------------------------------------------------------------------------
* aps_column.spice  flat column, two dummies, for the pedestal tests
* ----------------------------------------------------------------------------
.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS
X0 OUTS__label1xt3 VSS sky130_fd_pr__cap_mim_m3_1 l=25.61 w=9.5
X1 OUTR__label2xt5 VSS sky130_fd_pr__cap_mim_m3_1 l=25.61 w=9.5
X2 OUTR__label2xt1 SHRB OUTR__label2xt0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0 ps=0
+ w=0.42 l=0.5
X6 OUTS__label1xt1 SHSB OUTS__label1xt0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.5
X7 COL SHR OUTR__label2xt2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X9 VSS VBN COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=2
X13 COL SHS OUTS__label1xt2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
C0 OUTS__label1xt1 SHSB 5e-17
.ends aps_column
