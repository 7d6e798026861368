m1_noise_probe
*==============================================================================
* m1_noise_probe.sp
* Drain current noise of fully-on nfet_g5v0d10v5 devices
*==============================================================================
* The corner on the .lib line and tempc are edited per run by
* run_probes.sh. Each drain is fed through a 1 MH inductor, so the
* bias is exact at DC and the node is open at the 1 MHz noise point.
* The input-referred noise of the test current source is then the
* drain current noise itself, and set sqrnoise keeps its sign.

*------------------------------------------------------------------------------
* Models and temperature
*------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param   tempc = 27
.temp    {tempc}
.csparam tempc = {tempc}

*------------------------------------------------------------------------------
* Bias rails
*------------------------------------------------------------------------------
VG5   g5    0   5.0
VG3   g3    0   3.3
VHI   hi    0   3.3
VACC  acc   0   2.5m
VCOL  colv  0   1.0
VCOLD cold  0   1.0025

*------------------------------------------------------------------------------
* Hard reset, gate 5.0 V, drain and source 3.3 V
*------------------------------------------------------------------------------
XH05  dh05  g5  hi  0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.5  nf=1
XH06  dh06  g5  hi  0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.6  nf=1
XH07  dh07  g5  hi  0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.7  nf=1
XH08  dh08  g5  hi  0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.8  nf=1
XH10  dh10  g5  hi  0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=1.0  nf=1
LH05  hi    dh05  1e6
LH06  hi    dh06  1e6
LH07  hi    dh07  1e6
LH08  hi    dh08  1e6
LH10  hi    dh10  1e6
IH05  0     dh05  dc 0  ac 1
IH06  0     dh06  dc 0  ac 1
IH07  0     dh07  dc 0  ac 1
IH08  0     dh08  dc 0  ac 1
IH10  0     dh10  dc 0  ac 1

*------------------------------------------------------------------------------
* End of flash, gate 3.3 V, drain and source 0 V
*------------------------------------------------------------------------------
XF05  df05  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.5  nf=1
XF06  df06  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.6  nf=1
XF07  df07  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.7  nf=1
XF08  df08  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.8  nf=1
XF10  df10  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=1.0  nf=1
LF05  0     df05  1e6
LF06  0     df06  1e6
LF07  0     df07  1e6
LF08  0     df08  1e6
LF10  0     df10  1e6
IF05  0     df05  dc 0  ac 1
IF06  0     df06  dc 0  ac 1
IF07  0     df07  dc 0  ac 1
IF08  0     df08  dc 0  ac 1
IF10  0     df10  dc 0  ac 1

*------------------------------------------------------------------------------
* Start of subthreshold phase, gate 3.3 V, drain 3.3 V, source 0 V
*------------------------------------------------------------------------------
XS05  ds05  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.5  nf=1
XS06  ds06  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.6  nf=1
XS07  ds07  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.7  nf=1
XS08  ds08  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=0.8  nf=1
XS10  ds10  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=0.5  L=1.0  nf=1
LS05  hi    ds05  1e6
LS06  hi    ds06  1e6
LS07  hi    ds07  1e6
LS08  hi    ds08  1e6
LS10  hi    ds10  1e6
IS05  0     ds05  dc 0  ac 1
IS06  0     ds06  dc 0  ac 1
IS07  0     ds07  dc 0  ac 1
IS08  0     ds08  dc 0  ac 1
IS10  0     ds10  dc 0  ac 1

*------------------------------------------------------------------------------
* Access device 2/1, gate 3.3 V, drain 2.5 mV, source 0 V
*------------------------------------------------------------------------------
XA10  da10  g3  0   0  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=1.0  nf=1
LA10  acc   da10  1e6
IA10  0     da10  dc 0  ac 1

*------------------------------------------------------------------------------
* Access device 2/1 in the pixel, source 1.0 V, drain 1.0025 V
*------------------------------------------------------------------------------
XP10  dp10  g3  colv  0  sky130_fd_pr__nfet_g5v0d10v5  W=2    L=1.0  nf=1
LP10  cold  dp10  1e6
IP10  0     dp10  dc 0  ac 1

*------------------------------------------------------------------------------
* Noise per device
*------------------------------------------------------------------------------
.control
set num_threads = 1
set rndseed     = 1
set sqrnoise
let fourkt = 4 * 1.380649e-23 * (tempc + 273.15)
echo "tempc = $&tempc"

foreach tag h05 h06 h07 h08 h10 f05 f06 f07 f08 f10 s05 s06 s07 s08 s10 a10 p10
  noise v(d$tag) I$tag lin 1 1e6 1e6 1
  set dev = "m.x{$tag}.msky130_fd_pr__nfet_g5v0d10v5"

  * conductances and current
  let gds     = @{$dev}[gds]
  let gm      = @{$dev}[gm]
  let current = @{$dev}[id]

  * input-referred density and channel share
  let total   = inoise_spectrum
  let channel = onoise.{$dev}.id * total / onoise_spectrum
  let flicker = onoise.{$dev}.1overf * total / onoise_spectrum
  let ratio   = channel / (const.fourkt * gds)

  * finite and positive flag
  let good = 0
  if channel > 0
    if channel < 1
      let good = 1
    end
  end

  echo "gds_$tag = $&gds"
  echo "gm_$tag = $&gm"
  echo "id_$tag = $&current"
  echo "sid_total_$tag = $&total"
  echo "sid_channel_$tag = $&channel"
  echo "sid_flicker_$tag = $&flicker"
  echo "ratio_$tag = $&ratio"
  echo "good_$tag = $&good"
  destroy
end
.endc

.end
