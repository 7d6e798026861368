* flat core case in the form of signoff's extraction, net pieces joined by
* resistors
.subckt aps_core4 VDD VSS IBN CLP RST0 SEL0 OUTS1
X0 VDD xarr_xp01_pd__a_1_2t0 xarr_xp01_fol VSS__label9xt1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X1 xarr_xp01_fol SEL0 col1__a_3_4t0 VSS__label9xt2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X2 col1 IBN VSS VSS__label9xt3 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2
R0 xarr_xp01_pd xarr_xp01_pd__a_1_2t0 12.5
R1 col1 col1__a_3_4t0 3.1
R2 VSS VSS__label9xt1 585
C0 xarr_xp01_pd VSS 1.2f
.ends aps_core4
