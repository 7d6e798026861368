* ----------------------------------------------------------------------------
* readout_flat_no_m4.spice  flat core whose column 1 has no bias device
* ----------------------------------------------------------------------------
* Written for the tests in the form of sign-off's extraction: one flat
* subcircuit, X-numbered devices, nets split into pieces NET__piece joined
* by R, and C between pieces.

.subckt aps_core4 VDD VSS IBN CLP RST0 RST1 RSTD0 RSTD1 SEL0 SEL1 SHS SHSB SHR SHRB OUTS0 OUTS1 OUTR0 OUTR1
X0 VSS__label9xt2 xarr_xp00_pd sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X1 xarr_xp00_pd__a_190_49288t0 RST0__label12xt0 RSTD0__label16xt0 VSS__label9xt17 sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X2 VDD__label0xt30 xarr_xp00_pd__a_190_49288t2 xarr_xp00_fol__a_1603_49267t1 VSS__label9xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X3 xarr_xp00_fol__a_1603_49267t0 xarr_xp00_pd__a_190_49288t1 VDD__label0xt20 VSS__label9xt9 sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X4 xarr_xp00_fol SEL0__label20xt0 col0 VSS__label9xt13 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 VSS__label9xt3 xarr_xp01_pd sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X6 xarr_xp01_pd__a_2590_49288t0 RST0__label12xt1 RSTD0__label16xt1 VSS__label9xt18 sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X7 VDD__label0xt32 xarr_xp01_pd__a_2590_49288t2 xarr_xp01_fol__a_4003_49267t1 VSS__label9xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X8 xarr_xp01_fol__a_4003_49267t0 xarr_xp01_pd__a_2590_49288t1 VDD__label0xt22 VSS__label9xt9 sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X9 xarr_xp01_fol SEL0__label20xt1 col1 VSS__label9xt13 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X10 VSS__label9xt2 xarr_xp10_pd sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X11 xarr_xp10_pd__a_190_51688t0 RST1__label13xt0 RSTD1__label17xt0 VSS__label9xt17 sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X12 VDD__label0xt31 xarr_xp10_pd__a_190_51688t2 xarr_xp10_fol__a_1603_51667t1 VSS__label9xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X13 xarr_xp10_fol__a_1603_51667t0 xarr_xp10_pd__a_190_51688t1 VDD__label0xt21 VSS__label9xt9 sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X14 xarr_xp10_fol SEL1__label21xt0 col0 VSS__label9xt13 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X15 VSS__label9xt3 xarr_xp11_pd sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X16 xarr_xp11_pd__a_2590_51688t0 RST1__label13xt1 RSTD1__label17xt1 VSS__label9xt18 sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X17 VDD__label0xt33 xarr_xp11_pd__a_2590_51688t2 xarr_xp11_fol__a_4003_51667t1 VSS__label9xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X18 xarr_xp11_fol__a_4003_51667t0 xarr_xp11_pd__a_2590_51688t1 VDD__label0xt23 VSS__label9xt9 sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X19 xarr_xp11_fol SEL1__label21xt1 col1 VSS__label9xt13 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X20 VSS__label9xt48 IBN__label10xt90 col0__a_713_45441t4 VSS__label9xt47 sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=2
X21 col0__a_713_45441t6 IBN__label10xt88 VSS__label9xt42 VSS__label9xt41 sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=2
X22 col0__a_713_45441t8 CLP__label11xt0 VSS__label9xt50 VSS__label9xt51 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X23 col0__a_713_45441t7 SHS__label24xt0 OUTS0__label1xt0 VSS__label9xt124 sky130_fd_pr__nfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X24 OUTS0__label1xt2 SHSB__label25xt0 OUTS0__label1xt1 VSS__label9xt128 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.5
X25 OUTS0__label1xt3 VSS__label9xt28 sky130_fd_pr__cap_mim_m3_1 l=25.61 w=9.5
X26 col0__a_713_45441t10 SHR__label26xt0 OUTR0__label5xt2 VSS__label9xt124 sky130_fd_pr__nfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X27 OUTR0__label5xt1 SHRB__label27xt0 OUTR0__label5xt0 VSS__label9xt128 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.5
X28 OUTR0__label5xt3 VSS__label9xt30 sky130_fd_pr__cap_mim_m3_1 l=25.61 w=9.5
X31 col1__a_3113_45441t8 CLP__label11xt1 VSS__label9xt50 VSS__label9xt51 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X32 col1__a_3113_45441t7 SHS__label24xt1 OUTS1__label2xt0 VSS__label9xt124 sky130_fd_pr__nfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X33 OUTS1__label2xt2 SHSB__label25xt1 OUTS1__label2xt1 VSS__label9xt128 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.5
X34 OUTS1__label2xt3 VSS__label9xt28 sky130_fd_pr__cap_mim_m3_1 l=25.61 w=9.5
X35 col1__a_3113_45441t10 SHR__label26xt1 OUTR1__label6xt2 VSS__label9xt124 sky130_fd_pr__nfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X36 OUTR1__label6xt1 SHRB__label27xt1 OUTR1__label6xt0 VSS__label9xt128 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.5
X37 OUTR1__label6xt3 VSS__label9xt30 sky130_fd_pr__cap_mim_m3_1 l=25.61 w=9.5
X38 VSS__label9xt114 IBN__label10xt48 IBN__label10xt49 VSS__label9xt85 sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=2
X39 IBN__label10xt27 IBN__label10xt26 VSS__label9xt121 VSS__label9xt99 sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=2
Rw0 xarr_xp00_pd xarr_xp00_pd__a_190_49288t0 879.085
Rw1 xarr_xp00_pd xarr_xp00_pd__a_190_49288n0 555.51
Rw2 xarr_xp00_pd__a_190_49288n0 xarr_xp00_pd__a_190_49288t1 271.103
Rw3 xarr_xp00_pd__a_190_49288n0 xarr_xp00_pd__a_190_49288t2 175.758
Rw4 xarr_xp00_fol xarr_xp00_fol__a_1603_49267t0 96.21
Rw5 xarr_xp00_fol xarr_xp00_fol__a_1603_49267t1 112.4
Rw6 xarr_xp01_pd xarr_xp01_pd__a_2590_49288t0 879.085
Rw7 xarr_xp01_pd xarr_xp01_pd__a_2590_49288n0 555.51
Rw8 xarr_xp01_pd__a_2590_49288n0 xarr_xp01_pd__a_2590_49288t1 271.103
Rw9 xarr_xp01_pd__a_2590_49288n0 xarr_xp01_pd__a_2590_49288t2 175.758
Rw10 xarr_xp01_fol xarr_xp01_fol__a_4003_49267t0 96.21
Rw11 xarr_xp01_fol xarr_xp01_fol__a_4003_49267t1 112.4
Rw12 xarr_xp10_pd xarr_xp10_pd__a_190_51688t0 879.085
Rw13 xarr_xp10_pd xarr_xp10_pd__a_190_51688n0 555.51
Rw14 xarr_xp10_pd__a_190_51688n0 xarr_xp10_pd__a_190_51688t1 271.103
Rw15 xarr_xp10_pd__a_190_51688n0 xarr_xp10_pd__a_190_51688t2 175.758
Rw16 xarr_xp10_fol xarr_xp10_fol__a_1603_51667t0 96.21
Rw17 xarr_xp10_fol xarr_xp10_fol__a_1603_51667t1 112.4
Rw18 xarr_xp11_pd xarr_xp11_pd__a_2590_51688t0 879.085
Rw19 xarr_xp11_pd xarr_xp11_pd__a_2590_51688n0 555.51
Rw20 xarr_xp11_pd__a_2590_51688n0 xarr_xp11_pd__a_2590_51688t1 271.103
Rw21 xarr_xp11_pd__a_2590_51688n0 xarr_xp11_pd__a_2590_51688t2 175.758
Rw22 xarr_xp11_fol xarr_xp11_fol__a_4003_51667t0 96.21
Rw23 xarr_xp11_fol xarr_xp11_fol__a_4003_51667t1 112.4
Rw24 col0 col0__a_713_45441n2 110.034
Rw25 col0__a_713_45441n2 col0__a_713_45441t4 7.25
Rw26 col0__a_713_45441n2 col0__a_713_45441t6 9.25
Rw27 col0__a_713_45441n2 col0__a_713_45441t7 10.25
Rw28 col0__a_713_45441n2 col0__a_713_45441t8 11.25
Rw29 col0__a_713_45441n2 col0__a_713_45441t10 13.25
Rw30 OUTS0 OUTS0__label1xn1 42.6261
Rw31 OUTS0__label1xn1 OUTS0__label1xt0 209.439
Rw32 OUTS0__label1xn1 OUTS0__label1xt1 210.439
Rw33 OUTS0__label1xn1 OUTS0__label1xt2 211.439
Rw34 OUTS0__label1xn1 OUTS0__label1xt3 0.00374675
Rw35 OUTR0 OUTR0__label5xn1 42.6261
Rw36 OUTR0__label5xn1 OUTR0__label5xt0 209.439
Rw37 OUTR0__label5xn1 OUTR0__label5xt1 210.439
Rw38 OUTR0__label5xn1 OUTR0__label5xt2 211.439
Rw39 OUTR0__label5xn1 OUTR0__label5xt3 0.00374675
Rw40 col1 col1__a_3113_45441n2 110.034
Rw41 col1__a_3113_45441n2 col1__a_3113_45441t4 7.25
Rw42 col1__a_3113_45441n2 col1__a_3113_45441t6 9.25
Rw43 col1__a_3113_45441n2 col1__a_3113_45441t7 10.25
Rw44 col1__a_3113_45441n2 col1__a_3113_45441t8 11.25
Rw45 col1__a_3113_45441n2 col1__a_3113_45441t10 13.25
Rw46 OUTS1 OUTS1__label2xn1 42.6261
Rw47 OUTS1__label2xn1 OUTS1__label2xt0 209.439
Rw48 OUTS1__label2xn1 OUTS1__label2xt1 210.439
Rw49 OUTS1__label2xn1 OUTS1__label2xt2 211.439
Rw50 OUTS1__label2xn1 OUTS1__label2xt3 0.00374675
Rw51 OUTR1 OUTR1__label6xn1 42.6261
Rw52 OUTR1__label6xn1 OUTR1__label6xt0 209.439
Rw53 OUTR1__label6xn1 OUTR1__label6xt1 210.439
Rw54 OUTR1__label6xn1 OUTR1__label6xt2 211.439
Rw55 OUTR1__label6xn1 OUTR1__label6xt3 0.00374675
Rw56 VDD VDD__label0xt20 0.8
Rw57 VDD VDD__label0xt21 1.17
Rw58 VDD VDD__label0xt22 1.54
Rw59 VDD VDD__label0xt23 1.91
Rw60 VDD VDD__label0xt30 2.28
Rw61 VDD VDD__label0xt31 2.65
Rw62 VDD VDD__label0xt32 3.02
Rw63 VDD VDD__label0xt33 3.39
Rw64 VSS VSS__label9xt1 0.8
Rw65 VSS VSS__label9xt114 1.17
Rw66 VSS VSS__label9xt121 1.54
Rw67 VSS VSS__label9xt124 1.91
Rw68 VSS VSS__label9xt128 2.28
Rw69 VSS VSS__label9xt13 2.65
Rw70 VSS VSS__label9xt17 3.02
Rw71 VSS VSS__label9xt18 3.39
Rw72 VSS VSS__label9xt2 3.76
Rw73 VSS VSS__label9xt28 4.13
Rw74 VSS VSS__label9xt3 4.5
Rw75 VSS VSS__label9xt30 4.87
Rw76 VSS VSS__label9xt41 5.24
Rw77 VSS VSS__label9xt42 5.61
Rw78 VSS VSS__label9xt47 5.98
Rw79 VSS VSS__label9xt48 6.35
Rw80 VSS VSS__label9xt49 6.72
Rw81 VSS VSS__label9xt50 7.09
Rw82 VSS VSS__label9xt51 7.46
Rw83 VSS VSS__label9xt85 7.83
Rw84 VSS VSS__label9xt9 8.2
Rw85 VSS VSS__label9xt99 8.57
Rw86 IBN IBN__label10xt26 0.8
Rw87 IBN IBN__label10xt27 1.17
Rw88 IBN IBN__label10xt48 1.54
Rw89 IBN IBN__label10xt49 1.91
Rw90 IBN IBN__label10xt88 2.28
Rw91 IBN IBN__label10xt89 2.65
Rw92 IBN IBN__label10xt90 3.02
Rw93 IBN IBN__label10xt91 3.39
Rw94 CLP CLP__label11xt0 0.8
Rw95 CLP CLP__label11xt1 1.17
Rw96 RST0 RST0__label12xt0 0.8
Rw97 RST0 RST0__label12xt1 1.17
Rw98 RST1 RST1__label13xt0 0.8
Rw99 RST1 RST1__label13xt1 1.17
Rw100 RSTD0 RSTD0__label16xt0 0.8
Rw101 RSTD0 RSTD0__label16xt1 1.17
Rw102 RSTD1 RSTD1__label17xt0 0.8
Rw103 RSTD1 RSTD1__label17xt1 1.17
Rw104 SEL0 SEL0__label20xt0 0.8
Rw105 SEL0 SEL0__label20xt1 1.17
Rw106 SEL1 SEL1__label21xt0 0.8
Rw107 SEL1 SEL1__label21xt1 1.17
Rw108 SHS SHS__label24xt0 0.8
Rw109 SHS SHS__label24xt1 1.17
Rw110 SHSB SHSB__label25xt0 0.8
Rw111 SHSB SHSB__label25xt1 1.17
Rw112 SHR SHR__label26xt0 0.8
Rw113 SHR SHR__label26xt1 1.17
Rw114 SHRB SHRB__label27xt0 0.8
Rw115 SHRB SHRB__label27xt1 1.17
Cw0 xarr_xp00_pd__a_190_49288n0 VSS 1.2e-15
Cw1 xarr_xp01_pd__a_2590_49288n0 VSS 1.2e-15
Cw2 xarr_xp10_pd__a_190_51688n0 VSS 1.2e-15
Cw3 xarr_xp11_pd__a_2590_51688n0 VSS 1.2e-15
Cw4 col0__a_713_45441n2 VSS 2.31e-15
Cw5 col0__a_713_45441n2 SHS__label24xt0 4.1e-17
Cw6 col1__a_3113_45441n2 VSS 2.31e-15
Cw7 col1__a_3113_45441n2 SHS__label24xt1 4.1e-17
.ends aps_core4
