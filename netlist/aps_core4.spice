* ----------------------------------------------------------------------------
* aps_core4.spice  central block: array, columns and bias reference
* ----------------------------------------------------------------------------
* Hand-written schematic. Sizes in um. The bias line VBN is the port IBN
* itself: the testbench feeds 20 uA into it, and the ten diode-connected
* MB devices of M4's size set VBN for a mirrored 2 uA in every column.
* MB is written as ten instances of four fingers each, as laid out, so
* that VBN stays stiff when every column falls at once in the flash.

.include aps_array4.spice
.include aps_column.spice

.subckt aps_core4 VDD VSS IBN CLP
+ RST0 RST1 RST2 RST3 RSTD0 RSTD1 RSTD2 RSTD3
+ SEL0 SEL1 SEL2 SEL3 SHS SHSB SHR SHRB
+ OUTS0 OUTS1 OUTS2 OUTS3 OUTR0 OUTR1 OUTR2 OUTR3

* pixel array
XARR VDD VSS RST0 RST1 RST2 RST3 RSTD0 RSTD1 RSTD2 RSTD3
+    SEL0 SEL1 SEL2 SEL3 COL0 COL1 COL2 COL3 aps_array4

* columns
XC0  COL0 IBN CLP SHS SHSB SHR SHRB OUTS0 OUTR0 VSS aps_column
XC1  COL1 IBN CLP SHS SHSB SHR SHRB OUTS1 OUTR1 VSS aps_column
XC2  COL2 IBN CLP SHS SHSB SHR SHRB OUTS2 OUTR2 VSS aps_column
XC3  COL3 IBN CLP SHS SHSB SHR SHRB OUTS3 OUTR3 VSS aps_column

* bias reference, ten devices of M4's size
XMB0 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB1 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB2 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB3 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB4 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB5 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB6 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB7 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB8 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74
XMB9 IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  W=48 L=2 nf=4
+    ad=6.96 as=10.44 pd=49.16 ps=73.74

.ends aps_core4
