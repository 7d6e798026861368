swing_reset_probe
*==============================================================================
* swing_reset_probe.sp
* Pseudo-flash reset level of the 3T pixel
*==============================================================================
* The corner on the .lib line and the .param values are edited per run
* by run_probes.sh. Diffusion areas follow the kit's single-finger rule
* of 0.29 um per side, because the default of zero would leave the
* junction capacitance of M1 off node PD.

*------------------------------------------------------------------------------
* Models and temperature
*------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param   tempc = 27
.param   lreset = 0.5
.temp    {tempc}
.csparam lreset = {lreset}

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VDD   vdd   0   3.3
VSEL  sel   0   3.3
IBIAS vdd   vbn 2u

*------------------------------------------------------------------------------
* Reset clocks
*------------------------------------------------------------------------------
* RSTD falls just before RST rises, rises 0.1 us after it, RST falls
* 1.0 us after it rises. Every edge is 10 ns.
VRST  rst   0   pwl(0 0  200n 0  210n 3.3  1200n 3.3  1210n 0)
VRSTD rstd  0   pwl(0 3.3  190n 3.3  200n 0  300n 0  310n 3.3)

*------------------------------------------------------------------------------
* Pixel
*------------------------------------------------------------------------------
XPD   0     pd    sky130_fd_pr__diode_pw2nd_05v5  area=25  perim=20
XM1   rstd  rst   pd    0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L={lreset}  nf=1
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XM2   vdd   pd    src   0  sky130_fd_pr__nfet_g5v0d10v5  W=8    L=1        nf=2
+     ad=1.16   as=2.32   pd=8.58  ps=17.16
XM3   src   sel   col   0  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=1        nf=1
+     ad=0.58   as=0.58   pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Column
*------------------------------------------------------------------------------
XM4   col   vbn   0     0  sky130_fd_pr__nfet_g5v0d10v5  W=16   L=4        nf=1
+     ad=4.64   as=4.64   pd=32.58  ps=32.58
XMB   vbn   vbn   0     0  sky130_fd_pr__nfet_g5v0d10v5  W=16   L=4        nf=1
+     ad=4.64   as=4.64   pd=32.58  ps=32.58
CCOL  col   0     0.3p

*------------------------------------------------------------------------------
* Bright start
*------------------------------------------------------------------------------
.ic v(pd)=1.0

*------------------------------------------------------------------------------
* Reset transient
*------------------------------------------------------------------------------
.control
set num_threads = 1
set rndseed     = 1
tran 1n 3.3u

* levels
meas tran flash_level  find v(pd) at=300n
meas tran reset_level  find v(pd) at=1200n
meas tran settled      find v(pd) at=3210n
meas tran col_settled  find v(col) at=3210n
let feedthrough = settled - reset_level

echo "lreset = $&lreset"
echo "flash_level = $&flash_level"
echo "reset_level = $&reset_level"
echo "settled_level = $&settled"
echo "feedthrough = $&feedthrough"
echo "col_settled = $&col_settled"
.endc

.end
