* ----------------------------------------------------------------------------
* aps_column.spice  flat column with a garbled MiM side
* ----------------------------------------------------------------------------

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS
X0 OUTS__label1xt0 VSS__label3xt0 sky130_fd_pr__cap_mim_m3_1 l=20 w=10
X1 OUTR__label2xt0 VSS__label3xt1 sky130_fd_pr__cap_mim_m3_1 W=10 L=20
X2 outs__label1xt1 VSS__label3xt0 sky130_fd_pr__cap_mim_m3_1 w=1O l=20
X3 OUTR__label2xt1 VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=10
X4 VSS__label3xt2 VBN__label4xt0 COL__label0xt0 VSS__label3xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=2
X5 COL__label0xt1 VBN__label4xt1 VSS__label3xt4 VSS__label3xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=2
X6 COL__label0xt1 CLP VSS__label3xt4 VSS__label3xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Rw0 OUTS OUTS__label1xn0 12.5
Rw1 OUTS__label1xn0 OUTS__label1xt0 3.1
Rw2 OUTS__label1xn0 outs__label1xt1 3.1
Rw3 OUTR OUTR__label2xt0 8.2
Rw4 OUTR__label2xt0 OUTR__label2xt1 4.4
Rw5 VSS VSS__label3xt0 1.5
Rw6 VSS VSS__label3xt1 1.5
Rw7 VSS VSS__label3xt2 2.5
Rw8 VSS VSS__label3xt3 2.5
Rw9 VSS VSS__label3xt4 2.5
Rw10 VBN VBN__label4xt0 20.0
Rw11 VBN VBN__label4xt1 20.0
Rw12 COL COL__label0xt0 10.0
Rw13 COL COL__label0xt1 10.0
Cw0 OUTS__label1xn0 VSS 20f
Cw1 OUTS__label1xt0 VSS__label3xt0 1.0e-14
Cw2 outs__label1xt1 OUTR__label2xt0 2e-15
Cw3 OUTS__label1xn0 OUTS__label1xt0 5e-15
Cw4 COL__label0xt0 OUTS 3e-15
Cw5 OUTR__label2xt1 VSS 1.5e-14
Cw6 COL VSS 1e-14
.ends aps_column
