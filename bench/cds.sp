cds bench: column offset after correlated double sampling of one level
* ----------------------------------------------------------------------------
* cds.sp  CDS offset of aps_column at equal reset and signal
* ----------------------------------------------------------------------------

* ---- options ---------------------------------------------------------------
* The offset spreads by microvolts on a level of 1.5 V, below the default
* accuracy of ngspice. Gear's rule, as in the lag bench. On one sample at
* tt, reltol=1e-8 with a largest step of 0.5 ns moved the offset by 0.15 uV.
.options reltol=1e-6 vntol=1e-9 method=gear gmin=1e-12

* ---- row timing ------------------------------------------------------------
.include row_timing.sp
.csparam t_step = {t_step}
.csparam t_max  = {t_max}

* ---- sample windows --------------------------------------------------------
* COL is driven, so each window needs only to charge the 2 pF capacitor
* through the switch, not to follow the column. The 0.84/0.5 switch with
* its gate at 3.3 V and COL at 1.5 V has R_on of 4.4 kohm (ff, -40 C) to
* 9.5 kohm (ss, 85 C), a time constant of at most 19 ns. From empty, the
* capacitor comes within 10 nV of 1.5 V after 19 time constants, 0.36 us,
* so a window of 0.4 us, which holds for any start of the capacitor.
.param t_window       = 400n
.param t_cds_shs_fall = {t_shs + t_window}
.param t_cds_shr      = {t_cds_shs_fall + 2 * t_edge}
.param t_cds_shr_fall = {t_cds_shr + t_window}
.param t_cds_stop     = {t_cds_shr_fall + 3 * t_edge}
.csparam t_cds_stop   = {t_cds_stop}

* ---- supplies and bias -----------------------------------------------------
* VBN from one diode-connected device of M4's size, so that M4 mirrors the
* 2 uA of the column
.param i_vbn = 2u
.param v_col = 1.5
Vvdd  vdd  0    {vdd}
Vvss  vss  0    0
Ivbn  vdd  vbn  {i_vbn}
XMB   vbn  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=48  L=2  nf=4
+     ad=6.96  as=10.44 pd=49.16 ps=73.74

* ---- column level ----------------------------------------------------------
* Testbench source at the reset level less the follower drop, which takes
* the 2 uA of M4 and every kick of the switches
Vcol  col  0    {v_col}

* ---- sample clocks ---------------------------------------------------------
Vclp   clp   0  0
Vshs   shs   0  pwl(0 0  {t_shs} 0  {t_shs + t_edge} {vdd}
+                   {t_cds_shs_fall} {vdd}  {t_cds_shs_fall + t_edge} 0)
Vshsb  shsb  0  pwl(0 {vdd}  {t_shs} {vdd}  {t_shs + t_edge} 0
+                   {t_cds_shs_fall} 0  {t_cds_shs_fall + t_edge} {vdd})
Vshr   shr   0  pwl(0 0  {t_cds_shr} 0  {t_cds_shr + t_edge} {vdd}
+                   {t_cds_shr_fall} {vdd}  {t_cds_shr_fall + t_edge} 0)
Vshrb  shrb  0  pwl(0 {vdd}  {t_cds_shr} {vdd}  {t_cds_shr + t_edge} 0
+                   {t_cds_shr_fall} 0  {t_cds_shr_fall + t_edge} {vdd})

* ---- column ----------------------------------------------------------------
Xcol  col  vbn  clp  shs  shsb  shr  shrb  outs  outr  vss  aps_column

* ---- capacitors at the column level ----------------------------------------
* Both storage capacitors are held at the column level through switches
* that open at 20 ns, before SHS rises, so that each sample starts from the
* same state however ngspice finds the operating point. The level and not
* empty, as in a readout of equal rows: the extracted column holds 6.3 fF
* between OUTS and OUTR, and OUTR charging from empty after SHS has opened
* would lift OUTS by 4.3 mV. Open, each switch is 1e16 ohm.
Vpre  pre  0  pwl(0 1  {t_release} 1  {t_release + t_edge} 0)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e16
Spreouts  outs  col  pre  0  precharge
Spreoutr  outr  col  pre  0  precharge

* ---- offset ----------------------------------------------------------------
.control
set num_threads = 1
set numdgt      = 12

* The offset is read at the last point, which ngspice puts exactly at the
* stop time, 20 ns after SHR has opened; meas rounds to seven digits.
tran $&t_step $&t_cds_stop 0 $&t_max
let offset_mv = 1000 * (v(outr)[length(time) - 1] - v(outs)[length(time) - 1])
print offset_mv
.endc

.end
