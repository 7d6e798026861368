pixel bench: reset level, follower gain, floor and swing
* ----------------------------------------------------------------------------
* pixel.sp  reset level and follower transfer of aps_core4
* ----------------------------------------------------------------------------

* ---- options ---------------------------------------------------------------
* gmin is ngspice's default written out. At 2.4 V on PD it carries about
* 2.4 pA a junction, about fifty times the photodiode's own leakage at tt
* (50 fA).
.options reltol=1e-6 vntol=1e-9 method=gear gmin=1e-12

* ---- row timing and sweep --------------------------------------------------
* The follower transfer is a ramp up and down after the reset and not a
* DC sweep. In the kit's HSPICE mode ngspice solves every point of a DC
* sweep as a new operating point, about 47 Newton iterations a point,
* which took over ten minutes on the extracted core. The column lags PD on
* a ramp, by 5 mV at the floor at 0.2 V/us, and the tool averages the two
* directions, which cancels the lag to first order.
.include row_timing.sp
.include bias.sp
.include pixel_sweep.sp
.param t_sweep = {t_stop + t_edge + sweep_settle}
.param t_turn  = {t_sweep + sweep_time}
.param t_end   = {t_turn + sweep_time}
.csparam t_step = {t_step}
.csparam t_max  = {t_max}
.csparam t_end  = {t_end}

* ---- supplies and bias -----------------------------------------------------
Vvdd  vdd   0  {vdd}
Vvss  vss   0  0
Ibn   vdd   ibn  {i_ibn}

* ---- row clocks ------------------------------------------------------------
* Row 0 is read with the lag bench's clocks.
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
* follower sources at the column level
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

* ---- photodiodes -----------------------------------------------------------
* Held through switches until 20 ns (0.5 V for the measured pixel, a dark
* level for the others), and again through the sweep after the stop time.
* Open, a switch leaks 0.24 fA.
Vpre    pre    0  pwl(0 1  {t_release} 1  {t_release + t_edge} 0
+                     {t_stop} 0  {t_stop + t_edge} 1)
Vforce  force  0  pwl(0 0.5  {t_stop} 0.5  {t_stop + t_edge} {sweep_from}
+                     {t_sweep} {sweep_from}  {t_turn} {sweep_to}  {t_end} {sweep_from})
Vdark   dark   0  2.3
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16
Spre00 xcore.xarr.xp00.pd dark pre 0 precharge
Spre01 xcore.xarr.xp01.pd force pre 0 precharge
Spre02 xcore.xarr.xp02.pd dark pre 0 precharge
Spre03 xcore.xarr.xp03.pd dark pre 0 precharge
Spre10 xcore.xarr.xp10.pd dark pre 0 precharge
Spre11 xcore.xarr.xp11.pd dark pre 0 precharge
Spre12 xcore.xarr.xp12.pd dark pre 0 precharge
Spre13 xcore.xarr.xp13.pd dark pre 0 precharge
Spre20 xcore.xarr.xp20.pd dark pre 0 precharge
Spre21 xcore.xarr.xp21.pd dark pre 0 precharge
Spre22 xcore.xarr.xp22.pd dark pre 0 precharge
Spre23 xcore.xarr.xp23.pd dark pre 0 precharge
Spre30 xcore.xarr.xp30.pd dark pre 0 precharge
Spre31 xcore.xarr.xp31.pd dark pre 0 precharge
Spre32 xcore.xarr.xp32.pd dark pre 0 precharge
Spre33 xcore.xarr.xp33.pd dark pre 0 precharge

* The storage capacitors start empty, and are emptied again in the sweep
Spreouts0 outs0 0 pre 0 precharge
Spreouts1 outs1 0 pre 0 precharge
Spreouts2 outs2 0 pre 0 precharge
Spreouts3 outs3 0 pre 0 precharge
Spreoutr0 outr0 0 pre 0 precharge
Spreoutr1 outr1 0 pre 0 precharge
Spreoutr2 outr2 0 pre 0 precharge
Spreoutr3 outr3 0 pre 0 precharge

* ---- reset and sweep -------------------------------------------------------
.control
set num_threads   = 1
set numdgt        = 12
set wr_singlescale
set wr_vecnames

* Pixel of row 0, column 1 measured. The tool reads the reset level at the
* stop time of the row timing, where every clock has an edge and ngspice
* puts a point, and the transfer from the ramps after t_sweep.
tran $&t_step $&t_end 0 $&t_max
let col   = v(xcore.col1)
let pd    = v(xcore.xarr.xp01.pd)
let force = v(force)
wrdata sweep.txt col pd force
.endc

.end
