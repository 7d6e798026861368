swing_floor_probe
*==============================================================================
* swing_floor_probe.sp
* Follower gain floor with PD forced by a source
*==============================================================================
* The corner on the .lib line and the .param values are edited per run
* by run_probes.sh. Set vreset to the reset_level printed by
* swing_reset_probe.sp at the same corner and reset length.

*------------------------------------------------------------------------------
* Models and temperature
*------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param   tempc = 27
.param   vreset = 2.2
.temp    {tempc}
.csparam vreset = {vreset}

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VDD   vdd   0   3.3
VSEL  sel   0   3.3
IBIAS vdd   vbn 2u
VPD   pd    0   1.0

*------------------------------------------------------------------------------
* Follower and access
*------------------------------------------------------------------------------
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

*------------------------------------------------------------------------------
* Gain sweep
*------------------------------------------------------------------------------
.control
set num_threads = 1
set rndseed     = 1
dc VPD 0 3.3 1m
let gain = deriv(v(col))
let volts = v(pd)

* gain at the reset level and 100 mV below
let step      = 1m
let top       = floor(vreset / step + 0.5)
let gain_top  = gain[top]
let gain_less = gain[top - 100]
let limit     = 0.9 * gain_top

* floor is the last point down from vreset with gain at the limit
let i = top
while i > 0
  if gain[i - 1] < limit
    break
  end
  let i = i - 1
end
let floor_level = volts[i]
let swing       = vreset - floor_level

echo "vreset = $&vreset"
echo "gain = $&gain_top"
echo "gain_100mv_below = $&gain_less"
echo "floor = $&floor_level"
echo "swing = $&swing"
.endc

.end
