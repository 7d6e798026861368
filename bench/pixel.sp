pixel bench: reset level, follower gain, floor and swing
* ----------------------------------------------------------------------------
* pixel.sp  reset level and follower transfer of aps_core4
* ----------------------------------------------------------------------------
* Row 0 is read once with the row timing and the pseudo-flash reset, and the
* reset level of the pixel in column 1 is taken at the end of the SHR
* sample. Its follower transfer, V(COL1) against its PD forced through the
* precharge switch, is then swept with RST low and the idle rows
* deselected. The deck prints the level and writes the sweep to
* transfer.txt; tool/pixel.tcl turns them into gain, floor and swing.

* ---- options -----------------------------------------------------------------
.options reltol=1e-6 vntol=1e-9 method=gear

* ---- supplies and bias -----------------------------------------------------------
Vvdd  vdd   0  {vdd}
Vvss  vss   0  0
Ibn   vdd   ibn  20u

* ---- row clocks ----------------------------------------------------------------------
* The lag bench's row timing: SEL is high from 0, SHS samples from 2 to
* 3 us, RST rises at 3 us with RSTD low and CLP high for the 0.1 us flash
* (CLP falls in its last edge), RST falls at 4 us, SHR samples from 6 to
* 7 us. Edges are 10 ns.
Vsel0  sel0  0  {vdd}
Vrst0  rst0  0  pwl(0 0  3u 0  3.01u {vdd}  4u {vdd}  4.01u 0)
Vrstd0 rstd0 0  pwl(0 {vdd}  3u {vdd}  3.01u 0  3.1u 0  3.11u {vdd})
Vclp   clp   0  pwl(0 0  3u 0  3.01u {vdd}  3.09u {vdd}  3.1u 0)
Vshs   shs   0  pwl(0 0  2u 0  2.01u {vdd}  2.99u {vdd}  3u 0)
Vshsb  shsb  0  pwl(0 {vdd}  2u {vdd}  2.01u 0  2.99u 0  3u {vdd})
Vshr   shr   0  pwl(0 0  6u 0  6.01u {vdd}  6.99u {vdd}  7u 0)
Vshrb  shrb  0  pwl(0 {vdd}  6u {vdd}  6.01u 0  6.99u 0  7u {vdd})

* idle rows, selected until 20 ns so that the transient's operating point
* finds their follower sources at the column level; deselected in the sweep
Vsel1  sel1  0  dc 0 pwl(0 {vdd}  10n {vdd}  20n 0)
Vsel2  sel2  0  dc 0 pwl(0 {vdd}  10n {vdd}  20n 0)
Vsel3  sel3  0  dc 0 pwl(0 {vdd}  10n {vdd}  20n 0)
Vrst1  rst1  0  0
Vrst2  rst2  0  0
Vrst3  rst3  0  0
Vrstd1 rstd1 0  {vdd}
Vrstd2 rstd2 0  {vdd}
Vrstd3 rstd3 0  {vdd}

* ---- central block ---------------------------------------------------------------------
Xcore vdd vss ibn clp rst0 rst1 rst2 rst3 rstd0 rstd1 rstd2 rstd3
+     sel0 sel1 sel2 sel3 shs shsb shr shrb
+     outs0 outs1 outs2 outs3 outr0 outr1 outr2 outr3 aps_core4

* ---- photodiodes -------------------------------------------------------------------------
* Held through switches until 20 ns (0.5 V for the measured pixel, a dark
* level for the others), and through the whole sweep, where the switch
* control sits at its DC value. Open, a switch leaks 0.24 fA.
Vpre    pre    0  dc 1 pwl(0 1  10n 1  20n 0)
Vforce  force  0  dc 0.5
Vdark   dark   0  dc 2.3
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

* The storage capacitors start empty
Spreouts0 outs0 0 pre 0 precharge
Spreouts1 outs1 0 pre 0 precharge
Spreouts2 outs2 0 pre 0 precharge
Spreouts3 outs3 0 pre 0 precharge
Spreoutr0 outr0 0 pre 0 precharge
Spreoutr1 outr1 0 pre 0 precharge
Spreoutr2 outr2 0 pre 0 precharge
Spreoutr3 outr3 0 pre 0 precharge

* ---- reset and sweep ---------------------------------------------------------------------
.control
set num_threads   = 1
set numdgt        = 12
set wr_singlescale
set wr_vecnames

* follower transfer in 5 mV steps, above VDD for the feedthrough of RST;
* first, because a sweep after the transient found the switches open
dc vforce 0 3.8 0.005
let col = v(xcore.col1)
let pd = v(xcore.xarr.xp01.pd)
wrdata transfer.txt col pd

* reset level, the last point, which ngspice puts exactly at the stop time
tran 5n 7u 0 5n
let level_at_shr = v(xcore.xarr.xp01.pd)[length(time) - 1]
print level_at_shr
.endc

.end
