* ----------------------------------------------------------------------------
* models_fet.spice  two thick-oxide bins that disagree on toxe
* ----------------------------------------------------------------------------
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
.model first nmos level = 54
+ epsrox = 3.9 toxe = 1.16E-8
.model second nmos level = 54
+ epsrox = 3.9 toxe = 1.2E-8
.ends
.subckt other d g s b
.model third nmos toxe = 4.1e-9
.ends
