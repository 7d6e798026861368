* ----------------------------------------------------------------------------
* readout_no_pixel.spice  central block whose array has no pixel cell
* ----------------------------------------------------------------------------

.subckt aps_array4 VDD VSS RST0 RSTD0 SEL0 SEL1 COL0 COL1
XP00 VDD VSS RST0 RSTD0 SEL0 COL0 aps_pixel
XP01 VDD VSS RST0 RSTD0 SEL0 COL1 aps_pixel
XP10 VDD VSS RST0 RSTD0 SEL1 COL0 aps_pixel
XP11 VDD VSS RST0 RSTD0 SEL1 COL1 aps_pixel
.ends aps_array4

.subckt aps_sample COL SH SHB OUT VSS
XMS  COL  SH   OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.84 L=0.5
XMD  OUT  SHB  OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=0.42 L=0.5
XCA  OUT  VSS  sky130_fd_pr__cap_mim_m3_1  W=9.5 L=26
.ends aps_sample

.subckt aps_column COL VBN CLP SHS SHSB SHR SHRB OUTS OUTR VSS
XM4  COL  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=16   L=4
XMCL COL  CLP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=0.5
XSS  COL  SHS  SHSB OUTS VSS  aps_sample
XSR  COL  SHR  SHRB OUTR VSS  aps_sample
.ends aps_column

.subckt aps_core4 VDD VSS IBN CLP RST0 RSTD0 SEL0 SEL1 SHS SHSB SHR SHRB
+ OUTS0 OUTS1 OUTR0 OUTR1
XARR VDD VSS RST0 RSTD0 SEL0 SEL1 BL0 BL1 aps_array4
XC0  BL0 IBN CLP SHS SHSB SHR SHRB OUTS0 OUTR0 VSS aps_column
XC1  BL1 IBN CLP SHS SHSB SHR SHRB OUTS1 OUTR1 VSS aps_column
XMB0 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=16 L=4
XMB1 VSS  IBN  IBN  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=16 L=4
.ends aps_core4
