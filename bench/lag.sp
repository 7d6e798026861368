lag bench: reset level after a dark and after a bright previous frame
* ----------------------------------------------------------------------------
* lag.sp  reset lag of the pseudo-flash reset on aps_core4
* ----------------------------------------------------------------------------

* ---- options ---------------------------------------------------------------
* The lag limit is below the default accuracy of ngspice. Gear's rule,
* because the trapezoidal rule stops on a time step too small where the
* flash ends. gmin is ngspice's default written out. At 2.4 V on PD it
* carries about 2.4 pA a junction, about fifty times the photodiode's own
* leakage at tt (50 fA).
.options reltol=1e-6 vntol=1e-9 method=gear gmin=1e-12

* ---- row timing ------------------------------------------------------------
.include row_timing.sp
.include bias.sp
.csparam t_step = {t_step}
.csparam t_max  = {t_max}
.csparam t_stop = {t_stop}

* ---- previous frame --------------------------------------------------------
* start of PD in each column: 0.5 V bright, the first run's level dark
.param start0 = 0.5
.param start1 = 0.5
.param start2 = 0.5
.param start3 = 0.5

* ---- supplies and bias -----------------------------------------------------
Vvdd  vdd   0  {vdd}
Vvss  vss   0  0
Ibn   vdd   ibn  {i_ibn}

* ---- row clocks ------------------------------------------------------------
* Row 0 is read. CLP falls in the flash's last edge, so that COL is free
* before RSTD rises and the subthreshold reset starts from the same state
* as in the reset-noise testbench.
Vsel0  sel0  0  {vdd}
Vrst0  rst0  0  pwl(0 0  {t_flash} 0  {t_flash + t_edge} {vdd}
+                   {t_rst_fall} {vdd}  {t_rst_fall + t_edge} 0)
Vrstd0 rstd0 0  pwl(0 {vdd}  {t_flash} {vdd}  {t_flash + t_edge} 0
+                   {t_flash_end} 0  {t_flash_end + t_edge} {vdd})
Vclp   clp   0  pwl(0 0  {t_flash} 0  {t_flash + t_edge} {vdd}
+                   {t_clamp_fall} {vdd}  {t_clamp_fall + t_edge} 0)
Vshs   shs   0  pwl(0 0  {t_shs} 0  {t_shs + t_edge} {vdd}
+                   {t_shs_fall} {vdd}  {t_shs_fall + t_edge} 0)
Vshsb  shsb  0  pwl(0 {vdd}  {t_shs} {vdd}  {t_shs + t_edge} 0
+                   {t_shs_fall} 0  {t_shs_fall + t_edge} {vdd})
Vshr   shr   0  pwl(0 0  {t_shr} 0  {t_shr + t_edge} {vdd}
+                   {t_shr_fall} {vdd}  {t_shr_fall + t_edge} 0)
Vshrb  shrb  0  pwl(0 {vdd}  {t_shr} {vdd}  {t_shr + t_edge} 0
+                   {t_shr_fall} 0  {t_shr_fall + t_edge} {vdd})

* idle rows, selected until 20 ns so that the operating point finds their
* follower sources at the column level instead of leaving them to leakage
Vsel1  sel1  0  pwl(0 {vdd}  {t_release} {vdd}  {t_release + t_edge} 0)
Vsel2  sel2  0  pwl(0 {vdd}  {t_release} {vdd}  {t_release + t_edge} 0)
Vsel3  sel3  0  pwl(0 {vdd}  {t_release} {vdd}  {t_release + t_edge} 0)
Vrst1  rst1  0  0
Vrst2  rst2  0  0
Vrst3  rst3  0  0
Vrstd1 rstd1 0  {vdd}
Vrstd2 rstd2 0  {vdd}
Vrstd3 rstd3 0  {vdd}

* ---- central block ---------------------------------------------------------
Xcore vdd vss ibn clp rst0 rst1 rst2 rst3 rstd0 rstd1 rstd2 rstd3
+     sel0 sel1 sel2 sel3 shs shsb shr shrb
+     outs0 outs1 outs2 outs3 outr0 outr1 outr2 outr3 aps_core4

* ---- previous frame on every photodiode ------------------------------------
* Each photodiode is held at its column's start level through a switch that
* opens at 20 ns, with the idle rows' select. A switch and not .ic, so that
* the start holds however ngspice finds the operating point and reaches
* every piece of an extracted net. Open, a switch leaks 0.24 fA.
Vpre   pre     0  pwl(0 1  {t_release} 1  {t_release + t_edge} 0)
Vstart0 start0 0  {start0}
Vstart1 start1 0  {start1}
Vstart2 start2 0  {start2}
Vstart3 start3 0  {start3}
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16
Spre00 xcore.xarr.xp00.pd start0 pre 0 precharge
Spre01 xcore.xarr.xp01.pd start1 pre 0 precharge
Spre02 xcore.xarr.xp02.pd start2 pre 0 precharge
Spre03 xcore.xarr.xp03.pd start3 pre 0 precharge
Spre10 xcore.xarr.xp10.pd start0 pre 0 precharge
Spre11 xcore.xarr.xp11.pd start1 pre 0 precharge
Spre12 xcore.xarr.xp12.pd start2 pre 0 precharge
Spre13 xcore.xarr.xp13.pd start3 pre 0 precharge
Spre20 xcore.xarr.xp20.pd start0 pre 0 precharge
Spre21 xcore.xarr.xp21.pd start1 pre 0 precharge
Spre22 xcore.xarr.xp22.pd start2 pre 0 precharge
Spre23 xcore.xarr.xp23.pd start3 pre 0 precharge
Spre30 xcore.xarr.xp30.pd start0 pre 0 precharge
Spre31 xcore.xarr.xp31.pd start1 pre 0 precharge
Spre32 xcore.xarr.xp32.pd start2 pre 0 precharge
Spre33 xcore.xarr.xp33.pd start3 pre 0 precharge

* The storage capacitors start empty, held the same way. Their start must
* be set, because the reset branch kicks COL, and through the follower's
* gate PD, when SHR closes; left to leakage, it changes with the operating
* point method by up to 0.6 mV at PD.
Spreouts0 outs0 0 pre 0 precharge
Spreouts1 outs1 0 pre 0 precharge
Spreouts2 outs2 0 pre 0 precharge
Spreouts3 outs3 0 pre 0 precharge
Spreoutr0 outr0 0 pre 0 precharge
Spreoutr1 outr1 0 pre 0 precharge
Spreoutr2 outr2 0 pre 0 precharge
Spreoutr3 outr3 0 pre 0 precharge

* ---- four frames -----------------------------------------------------------
.control
set num_threads = 1
set numdgt      = 12

* The level is the last point, which ngspice puts exactly at the stop
* time; meas rounds to seven digits, too coarse for the lag.

* Pixel of row 0, column 1 measured. Pattern "same" switches every
* column the same way, "opposite" columns 0, 2 and 3 against column 1.

* every column bright
tran $&t_step $&t_stop 0 $&t_max
let level = v(xcore.xarr.xp01.pd)[length(time) - 1]
let same_bright = level
print same_bright

* every column dark, at the level just found
set dark = $&same_bright
alterparam start0 = $dark
alterparam start1 = $dark
alterparam start2 = $dark
alterparam start3 = $dark
reset
tran $&t_step $&t_stop 0 $&t_max
let level = v(xcore.xarr.xp01.pd)[length(time) - 1]
let same_dark = level
print same_dark

* column 1 bright, the others dark
alterparam start1 = 0.5
reset
tran $&t_step $&t_stop 0 $&t_max
let level = v(xcore.xarr.xp01.pd)[length(time) - 1]
let opposite_bright = level
print opposite_bright

* column 1 dark, the others bright
alterparam start0 = 0.5
alterparam start1 = $dark
alterparam start2 = 0.5
alterparam start3 = 0.5
reset
tran $&t_step $&t_stop 0 $&t_max
let level = v(xcore.xarr.xp01.pd)[length(time) - 1]
let opposite_dark = level
print opposite_dark
.endc

.end
