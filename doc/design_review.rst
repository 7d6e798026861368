.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and what covers them
.. ----------------------------------------------------------------------------

=========================
Design review of the plan
=========================

1 Scope
=======

The plan of aropixelsizer was reviewed five times. The first review, before
any design work, worked nine findings with short ngspice probes of the sky130
models. The second review read the plan and the specification and found three
cases, for which the shortest simulation that would show each was run here
where the part exists. The third review worked the readout and the column with
schematic probes before the column was designed, and its five findings are
numbered 10 to 14 after those of the first. The fourth review worked the
layouts of the column cells, the matching and the CI budget with Magic and
ngspice probes before the column cells were laid out, and its three findings
are numbered 15 to 17. The fifth review worked the readout timing and the
later work (the SNR model, the column CDS amplifier and the 16 x 16 tile), and
its seven findings are numbered 18 to 24. The findings, failing cases and
fixes of the first, third, fourth and fifth reviews are those of *Design
review of the architecture* (the first table, "Readout and column review",
"Layout, matching and CI review" and "Readout timing and later-work review"),
which records them as made by reviewers of the plan.

This table keeps each finding with its failing case, its severity, the fix
made or the reason for none, and the test or run that covers it. Where the
covering part is not built yet, the row names its step in the order of work of
the architecture (Section 8) and the row of ``signoff/pending`` that keeps it
open.

2 First review
==============

The nine findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - The eq. (9) ratio with the shot source cannot fall in 0.40 to 0.60 with
       this kit.
     - The weak-inversion source conductance of nfet_g5v0d10v5 is Id / (m Vt)
       with m near 1.64, so eq. (9) gives about m/2 = 0.82 of kT/C.
     - high
     - The limit stays. m and the kit-source ratio are printed beside the ratio,
       never in its place, and the row stays pending until three recorded
       attempts (reset L of 0.5, 1 and 4 um) show it out of reach.
     - The engine tests ``eq9-subthreshold-m1`` and ``eq9-subthreshold-m164``
       (tests/eq9.test) give 0.50 for m = 1 and 0.82 for m = 1.64 on
       synthetic trajectories, within 1%. The resetnoise bench of
       ``signoff run`` measures 0.812 to 0.837 with m of 1.62 to 1.67 on the
       extracted pixel at the five corners, with the kit-source ratio printed
       beside it. The three attempts (L of 0.5, 1 and 4 um at tt: 0.822,
       0.793 and 0.779, ``make attempts``) are recorded in the reset noise
       note, Section 3. The
       row stays open as ``aps:spec:reset_noise_ratio``.
   * - 2
     - Fully-on devices get negative or non-finite thermal noise at cold
       corners.
     - A fully-on access device or sample switch reads negative at ss and
       -40 C, so the total noise reads low and the access term of eq. (23) is
       far off. A plain deck cannot pick out M2 to M4 after extraction.
     - high
     - M3 is 2/1. The readout row sums the M2, M3 and M4 lines found by
       connection, never the total, and the tool stops on a negative or
       non-finite density. A probe here
       (``bench/probe/run_probes.sh m1_noise_probe.sp P tempc=-40`` with P
       of ss and ff) found the 2/1 device negative with its source at 0 V
       (ratio -1.36 and -1.75 to 4kT gds) and positive with its source at
       1.0 V (0.52 and 0.45), so the fix holds only because COL sits near 1 V
       in the pixel. The readout bench must take M3 at its real operating
       point.
     - The readout bench of ``signoff run`` (``aropixelsizer readout``, on
       the extracted aps_core4) sums the M2, M3 and
       M4 lines found by connection and stops on a negative or non-finite
       density of M2, M3, M4 or MB. With M3 at 2/1 on COL near 1 V every
       judged density was positive at the five corners and eight crossings,
       and the report names the open dummies and, at -40 C, the closed
       switches, whose kit noise is negative. The unit cases
       ``readout-spectrum-negative`` and ``readout-spectrum-nan``
       (tests/readout.test) stop with the device and corner named.
   * - 3
     - Swing falls below 1.0 V at ss and -40 C, and a fixed VBN starves the
       bias.
     - With 2 uA and the sizes that the review probed first, the swing is
       0.97 V at ss and -40 C, and a fixed VBN gives 0.67 to 0.87 uA there.
     - high
     - Mirrored 2 uA bias, M2 at 8/1, M4 at 16/4. The schematic must show
       1.08 V at ss and -40 C before layout. A probe of the drawn sizes at ss
       and -40 C with 0.3 pF on COL gave 1.082 V of swing with the reset
       level taken at the end of reset, and 1.066 V with the level taken 2 us
       after RST falls (17.5 mV of clock feedthrough). The levels were made
       by ``bench/probe/run_probes.sh swing_reset_probe.sp ss tempc=-40`` and
       each swing by ``bench/probe/run_probes.sh swing_floor_probe.sp ss
       tempc=-40 vreset=V`` with V the level. The second level is the one
       that is sampled, so the 1.08 V target is missed by 14 mV and the pixel
       must be resized with the pixel bench.
     - The pixel bench at ss and -40 C on the schematic of aps_core4 gives
       1.0842 V with the reset level taken at the end of the SHR sample
       (``signoff sim signoff/aps.toml pixel --corner ss_cold
       --schematic``). The pixel's devices were already at the largest sizes
       of the 12 um pitch, so M4 (and with it each MB device) was resized
       from 16/4 to 48/2, which raised the swing there from 1.057 V; the
       sample settling check (``make settling``) covers the mirrored bias.
       M4 is now written as four fingers of 12/2, as its layout draws it.
       On the extracted aps_core4 the swing at ss and -40 C is 1.0791 V
       (datasheet, Section 6.5).
   * - 4
     - CI cannot end within 60 minutes on 2 cores.
     - About 860 ngspice runs with 4 s of model parsing each.
     - high
     - The budget is kept in core-minutes and the transient reference runs its
       40 seeds in one session a corner.
     - ``.ci/run`` prints the time of each step. An earlier clean clone run
       with ``taskset -c 0,1 .ci/run`` and an empty HOME took 849 s, with only
       the pixel and the array laid out, the central block on its schematic
       with the 2.00 pF storage capacitor, and the settling check of both
       branches with its 15% allowance. Its steps took 1 s to install, 7 s to
       build, 42 s for the unit tests, 144 s for the lag accuracy, 79 s for the
       settling check and 577 s for ``signoff run`` (420 s of it in the spec
       check and 156 s in the faults). The run at the end of step 5 of the
       order of work, with aps_core4 extracted and its rows and faults
       judged on that netlist, took 1708 s. Three changes kept it there. The
       lag, pixel and readout transients take steps of at most 20 ns, the
       pixel bench takes the follower transfer from two ramps instead of a
       DC sweep, which the kit's HSPICE mode solves as a new operating point
       at every step, and ``make test`` runs two jobs at a time. The run at
       the end of step 6, with the 400 cds runs, is kept open by
       ``own:method:ci_budget``.
   * - 5
     - The reset-L fault cannot fail the lag row, and the lag accuracy check
       cannot fail.
     - The flash empties PD, so dark and bright starts give the same level,
       and two identical runs always agree.
     - medium
     - The lag fault entry stays and its escape is listed. A second entry on
       pixel_swing catches the drop of the reset level. Accuracy is checked by
       a rerun at reltol 1e-7 and half the step.
     - The fault ``reset_length_lag`` (tests/faults/reset_length.patch) is
       entered against spec:reset_lag. It cannot be judged while aps_core4 has
       no layout. On the patched schematic the lag bench by hand gives 0.041
       to 1.289 uV at the five corners (``tclsh bin/aropixelsizer lag
       --corner C --netlist N`` with N the aps_core4 of a copy of
       ``netlist/`` with the patch applied), so the fault escapes as expected
       and is listed as ``aps:faults:reset_length_lag``. The second entry,
       ``reset_length_swing`` against spec:pixel_swing, is caught by
       ``signoff run``, and the pixel bench gives 0.855 V at ss and -40 C on
       the patched schematic (``signoff sim signoff/aps.toml pixel --corner
       ss_cold --schematic`` on a patched copy). The accuracy rerun runs in
       ``make test`` (``make lag-accuracy``). On the sized column the bench
       and the rerun agree within 0.017 to 0.493 uV at the five corners, the
       largest at ss_cold (``tclsh bin/aropixelsizer lagaccuracy --corner
       C``, which ``make lag-accuracy`` runs). The rerun failed at first,
       because at reltol 1e-7 the operating point did not converge with the
       idle rows' follower sources floating, and ngspice's transient-ramp
       fallback started them elsewhere. The bench now selects the idle rows
       until 20 ns, and the tool stops on that fallback.
   * - 6
     - Removing the dummies cannot move the offset sigma, and the dummy was not
       half the switch.
     - Equal pedestals cancel in CDS, and a 0.42 um dummy is 84% of a 0.5 um
       switch.
     - medium
     - Switch at 0.84/0.5. The cds_offset fault stays as a listed escape, and
       an own pedestal check with its own fault entry is added.
     - Not built yet (order of work, step 6, with the matching). Kept open by
       ``own:method:pedestal_check``, ``own:fault:dummy_offset`` and
       ``own:fault:dummy_pedestal``.
   * - 7
     - The hand readout terms leave out body effect.
     - The follower term is 28.6% off its .noise contribution without gmbs2.
     - medium
     - gs2 = gm2 + gmbs2 + gds2 in the column conductance and both division
       factors.
     - The readout bench's term errors (1.8 to 5.4% at the five corners,
       ``signoff sim signoff/aps.toml readout --corner C --schematic``, the
       access term the largest at three of them) with gs2 = gm2 + gmbs2 +
       gds2, and the unit
       cases ``readout-terms-hand`` (gmbs = 0.24 gm against hand values) and
       ``readout-terms-body`` (leaving gmbs out moves the follower term by
       30%) in tests/readout.test.
   * - 8
     - The scheme comparison depends on the start.
     - A standard reset from a dark start leaves part of the earlier noise, so
       eq. (9) gives 0.641 against 0.821 from a bright start.
     - medium
     - Ratios are taken at the frame-to-frame fixed point v2_new / (1 - W(0)).
     - The engine test ``eq9-carried-fixed-point`` (tests/eq9.test) checks,
       on synthetic subthreshold trajectories of a standard reset with
       m = 1.64, that the dark start's fixed point equals the bright start
       within 2% while its new part alone differs by more than 2%, with
       W(0) = 0.250. The schemes bench of ``signoff run`` takes every scheme
       at its fixed point from the dark start (standard 0.819 at tt against
       0.823 for the flash reset, a change of 0.42%). The unit case
       ``schemes-fixed-point-hand`` (tests/schemes.test) checks the fixed
       point of 0.6148 of kT/C made new with W(0) = 0.25 against the hand
       value 0.81973.
   * - 9
     - Column motion during reset couples into PD as lag.
     - With 0.3 pF on COL and 2 uA, COL still moves at the end of reset and
       the lag is 884 uV.
     - high
     - Budget I_bias t_flash > C_col V_col at ss and -40 C, with the storage
       capacitors off during reset and the lag bench on the extracted column.
     - The clamp MCL replaced the budget (finding 12). The lag bench on the
       schematic of aps_core4 meets the row at the five corners (``signoff
       run``, lag bench held to the schematic) and the bitline study
       (bench/study/lag_bitline.tcl) covers added bitlines to 1 pF. On the
       extracted aps_core4 the row gives 1.327 to 2.789 uV at the five
       corners (the 2-core CI run of the datasheet, Section 6.5). The 16 x 16
       tile stays open as ``own:method:tile16``.

3 Second review
===============

The three cases of the second review are listed below with the probe that was
run for each and the outcome.

.. list-table::
   :header-rows: 1
   :widths: 3 22 22 8 45

   * - #
     - case
     - shortest simulation
     - outcome
     - what is kept
   * - 1
     - The storage capacitor budget covers slewing only, so an unsettled signal
       sample that depends on the previous frame passes every row.
     - ``aropixelsizer settling`` on the schematic of aps_core4: row 1 read
       onto OUTS1, then row 0 at the other level, OUTS1 compared at the end
       of the 1 us window and after 10 us, both steps, at every corner.
     - found
     - The check runs in ``make test`` (``make settling``) and fails past
       50 uV. The column
       sizing (``aropixelsizer size``) therefore weighs settling with the
       other three conditions. Its first pick, 0.85 pF at 2 uA, rested on a
       settling run whose follower was loaded by a 16/4 device on IBN and so
       carried about 0.33 uA. With the column's own bias device the sizing
       (``make sizing``) then picked 1.00 pF at 2 uA, which left 44.4 uV at
       ff and 85 C and at most 0.038 uV at the other corners (``make
       settling``). The present sizing also holds the stretch row of the
       readout noise and picks 2.00 pF a branch (finding 18).
   * - 2
     - M1 at L = 0.5 um has no valid kit noise at -40 C in the overdriven reset,
       and lengthening it breaks the swing.
     - One nfet_g5v0d10v5 of W = 0.5 um with its gate at 5.0 V and drain and
       source at 3.3 V, L from 0.5 to 1.0 um, run by
       ``bench/probe/run_probes.sh m1_noise_probe.sp P tempc=T`` with P of
       tt, ss and ff and T of -40, 27 and 85.
     - wrong
     - Every point of the overdriven reset is finite and positive, at 0.65 to
       0.77 of 4kT gds (0.720 at L = 0.5 um, ss and -40 C), so M1 stays at
       0.5 um and keeps the most swing. The same probe found the density
       negative at another bias that the engine meets, the end of the flash
       (gate at 3.3 V with drain and source at 0 V), at every length up to
       1.0 um at -40 C (-4.53 of 4kT gds at L = 0.5 um, ss and -40 C). The
       kit-source table of eq. (9) is therefore taken only with the drain
       high, from the end of the flash, where W is below 2e-8 at every
       corner (3.4e-9 to 1.5e-8, ``signoff sim signoff/aps.toml resetnoise
       --corner C`` at each corner), and the
       tool stops on any density of the table that is not positive (reset
       noise note, Section 1).
   * - 3
     - Signed lag and error figures pass rows that have only an upper limit.
     - None yet, because no bench prints these figures.
     - not built yet
     - In every bench, lag_uv and each error or change figure
       (reset_error_pct, gain_error_pct, error_pct, hard_error_pct,
       flash_change_pct, term_error_pct) is printed as a magnitude, and each is
       tested with the two compared values in both orders. Kept open by
       ``own:method:signed_figures``.

4 Readout and column review
===========================

The five findings of the readout and column review are listed below. The lag
figures are those of ``signoff sim signoff/aps.toml lag --corner C
--schematic`` (the lag bench on the schematic of aps_core4) and of the
studies in ``bench/study/``, which run the same bench by hand. Every lag
figure here is of the sized column (M4 and each of the ten MB devices at
48/2, M4 written as four fingers of 12/2, 2 uA a column), and each names its
run.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 10
     - The shared VBN carries every column's swing during reset into every
       column's lag.
     - With MB a single device of M4's size, the review's probe gave 87 uV at
       tt and 189 uV at ff and 85 C with four columns switching, and 4188 uV
       with sixteen columns of sixteen rows.
     - high
     - MB is ten devices of M4's size fed 20 uA through IBN, and the clamp
       holds every column at VSS during the flash.
     - The lag bench runs both patterns (every column the same way, and
       columns 0, 2 and 3 against column 1) at the five corners, 0.037 to
       0.504 uV for the worse pattern (``signoff sim signoff/aps.toml lag
       --corner C --schematic``). The tile study (``tclsh
       bench/study/lag_tile.tcl CORNER``, 16 columns of 16 rows) gives
       7.077 uV at ff and 85 C with all sixteen columns switching, 2.737 uV
       with four and 0.527 uV with one, and at most 1.742 uV at ss and -40 C
       and at tt.
   * - 11
     - The bitline budget was checked at the wrong corner.
     - The dark column level is 0.96 V at ss and -40 C but 1.40 V at ff and
       85 C, so a 196 fF bitline gave 25 uV of lag at the first and 260 uV at
       the second.
     - high
     - The clamp removes the dependence on the bias current. The study and
       the bench run at ff and 85 C as well as ss and -40 C.
     - The bitline study at ff and 85 C and at ss and -40 C
       (``tclsh bench/study/lag_bitline.tcl``). Without the clamp the lag
       passes 50 uV with 0.1 pF added at ff and 85 C (74 uV) and above
       0.1 pF at ss and -40 C (63 uV at 0.2 pF), so the hot fast corner
       binds, as found (``tclsh bin/aropixelsizer lag --corner C --clamp off
       --bitline F``, the runs that the study makes without the clamp).
   * - 12
     - With a 0.1 us flash no bias current meets both lag and swing on a
       0.3 pF bitline.
     - Lag at ff and 85 C needed more than about 5.5 uA, while swing at ss and
       -40 C allowed at most 4.45 uA.
     - high
     - The column clamp MCL (2/0.5) pulls COL to VSS while CLP is high during
       the flash, with 2 uA kept for the swing.
     - The bitline study (``tclsh bench/study/lag_bitline.tcl``) gives, with
       the clamp, at most 4.588 uV up to 1 pF added at ff and 85 C and
       1.089 uV at ss and -40 C, against 1737 uV and 218 uV without it at
       0.3 pF (``tclsh bin/aropixelsizer lag --corner C --clamp on --bitline
       F`` and the same with ``--clamp off``, the runs that the study makes).
       The clamp holds the row over the whole sweep.
   * - 13
     - The swing gate used the reset level from before RST's feedthrough.
     - At ss and -40 C PD is 2.2156 V when RST falls and 2.1981 V 2 us later,
       so the sampled swing is 1.066 V, below the 1.08 V gate.
     - medium
     - The reset level is taken at the SHR sample, and the pixel is resized
       to 1.08 V at ss and -40 C. The lag bench already takes PD at the end
       of the SHR sample (7 us).
     - The pixel bench takes the reset level at the end of the SHR sample
       (1.0843 V of swing at ss and -40 C, ``signoff sim signoff/aps.toml
       pixel --corner ss_cold --schematic``, and 1.0791 V on the extracted
       aps_core4 in the 2-core CI run of the datasheet, Section 6.5), and
       the reset length fault ``reset_length_swing`` is caught by it.
   * - 14
     - The noise of the bias reference is left out and is common to all
       columns.
     - MB added 46 to 60 uV at OUTS in the review's probe, against 95 to
       119 uV for the M2 to M4 row, and it appears in every column at once.
     - medium
     - MB's contribution is printed beside the readout row, and the ten-device
       MB cuts it. The stop on a negative or non-finite density applies to
       M2, M3, M4 and MB.
     - The readout bench prints MB's contribution (the ten MB devices
       summed) and the total with MB beside the row at the five corners,
       for example 17.6 uV and 93.3 uV against 91.6 uV for the row at ss and
       85 C (``signoff sim signoff/aps.toml readout --corner ss_hot
       --schematic``).

5 Layout, matching and CI review
================================

The three findings of the layout, matching and CI review are listed below. The
failing cases are the reviewer's probes as *Design review of the
architecture* ("Layout, matching and CI review") gives them. The layouts of
aps_sample and aps_column are built and pass drc, lvs and pex (datasheet,
Section 6.2). The other covering parts are not built yet, so each row names
its step in the order of work of the architecture (Section 8) and the rows of
``signoff/pending`` that keep it open. The CI budget is kept open by
``own:method:ci_budget``.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 15
     - The cds row and its dummy fault do not fit the CI budget on the
       central block.
     - A cds-length transient of 7.2 us on aps_core4 with the extracted array
       took 34.9 s at reltol 1e-4 in the review's probe, so 200 samples would
       cost 116 core-minutes and the dummy fault as much again, against 120
       core-minutes for the whole run on 2 cores. About 5 to 6 s of each run
       was model parsing through ``.lib`` of the combined library, which the
       project's runs avoid, so the simulation itself took about 29 s a
       sample on the central block and about 4 s on the column.
     - high
     - The cds bench holds the extracted aps_column with COL driven, over the
       two sample windows only. The CI budget of the architecture (Section 6)
       is rebuilt from measured run times (102 core-minutes), and
       ``taskset -c 0,1 .ci/run`` is measured at the end of step 5 and of
       step 6, where it must finish within 55 minutes.
     - The cds bench (``bench/cds.sp``) holds the extracted aps_column with
       COL driven and windows of 0.4 us, about 0.3 s of ngspice a sample,
       and the row holds at the five corners with a sigma of 0.0053 to
       0.0067 mV (datasheet, Section 7.2). The 2-core run with the 400 cds
       runs in place (the row and the dummy fault) took 1773 s on a clean
       clone, 887 s of it in the specification rows and 699 s in the
       faults, as ``own:method:ci_budget`` records it.
   * - 16
     - MiM units at the 12 um pitch fail Magic's full DRC.
     - The kit's generator draws a unit of 9.5 x 21.74 um (the unit of the
       earlier 0.85 pF pick, now 9.5 x 25.61 um) as 11.36 x 22.14 um, with its met3 plate 0.2 um past the cap on one side and
       1.66 um on the other. Side by side at 12 um in either orientation, or
       one above the other with separate plates, Magic reports capm.11 (MiM
       closer than 1.34 um to unrelated met3). The KLayout deck reports
       nothing.
     - medium
     - Every bottom plate is on VSS, and the plates are drawn as one met3
       plate across the full width of the column, joined by abutment (no
       error in the review's probe). The MiM spacing fault must then cut the
       cap-to-cap gap below 0.84 um (capm.2a) to fail.
     - ``signoff run signoff/aps.toml`` passed drc of aps_sample and
       aps_column with zero errors in the kit's KLayout deck and in Magic's
       full rules, with the bottom plates drawn as one VSS plate, and its
       fault ``mim_spacing`` (the gap cut to 0.60 um) was caught by capm.2a
       in drc of aps_sample (datasheet, Section 6.2). The same run passed
       drc of aps_core4, the four columns abutted beside the ten MB devices,
       with zero errors in both decks (the 2-core CI run of the datasheet,
       Section 6.5).
   * - 17
     - The kit has no beta mismatch for nfet_g5v0d10v5.
     - The kit's mismatch card varies delvto alone, and its mobility and
       oxide lines are commented out. In the review's probe, 200 copies of an
       8/1 device in one run gave a current mismatch over gm of 2.99 mV at a
       gate-source voltage of 1.5 V and 3.28 mV at 3.0 V, and the two
       threshold estimates correlated at 1.000.
     - low
     - A_VT alone is fitted, each gate area from many copies of the device in
       one run, because every instance draws its own sample. A_beta is
       printed as not modelled by the kit.
     - ``tclsh bin/aropixelsizer match`` fits A_VT from 400 copies at each
       of five gate areas at tt and gives 8.030 mV um (standard error
       1.58%) against 8.200 mV um by hand from the kit's card, and prints
       A_beta as not modelled (datasheet, Section 7). Its unit cases
       include a negative residual variance in the fit with an offset term,
       which fails.

6 Readout timing and later-work review
======================================

The seven findings of the readout timing and later-work review are listed
below. The failing cases are the reviewer's probes as *Design review of the
architecture* ("Readout timing and later-work review") gives them. Finding 18
is covered by the runs of this project named in its row. The others wait for
parts of step 8 of the order of work of the architecture (Section 8), and the
rows of ``signoff/pending`` that keep them open are named.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 18
     - The storage capacitor was picked on the edge of the settling
       condition.
     - With a 1 us signal window and 2 uA a column, the dark-to-floor step at
       ff and 85 C settled to 1.06 uV at 0.85 pF, 44.4 uV at the picked
       1.00 pF and 310 uV at 1.10 pF (the earlier sizing report), because the
       bias current alone slews the step and leaves a few time constants for
       the follower's tail. Tens of fF of the drawn column would break the
       50 uV condition.
     - high
     - SHS closes 20 ns after SEL and the signal branch tracks COL until
       2.99 us, while the reset branch keeps its 1 us window. The settling
       check judges both branches and runs again with the storage
       capacitance raised by 15%, and the sizing picks the smallest
       capacitance that meets the 100 uV stretch row with a margin of 5%.
     - The settling check at the five corners (``tclsh bin/aropixelsizer
       settling --corner C``, which ``make settling`` runs in CI) gives at
       most 2.1 uV and, with the storage capacitance raised by 15%, 10.1 uV
       at ff and 85 C, where the reset branch binds. ``make sizing`` picks
       2.00 pF a branch at 2 uA, with 91.6 uV of readout noise at ss and
       85 C (the sizing report), and ``make crossings`` gave at most 11.7 uV
       with the allowance at the eight crossings (the crossings report).
       aps_sample and aps_column are laid out and pass drc, lvs and pex, and
       the same check on the extracted column at ff and 85 C, without the
       allowance, gives 4.747 uV against 50 uV (``tclsh bin/aropixelsizer
       settling --corner ff_hot --netlist build/extcolumn/aps_core4.spice
       --allowance 0``, which ``make settling`` runs), as the datasheet gives
       in Section 6.3. No row of ``signoff/pending`` keeps the finding open,
       so these runs close it.
   * - 19
     - The snr bench cannot set its signal levels, because the dark current
       of a plain deck is mostly gmin and at 85 C the diode empties PD.
     - ngspice's default gmin of 1e-12 S carries about 2.4 pA across each
       junction at 2.4 V, against 57.5 fA of photodiode leakage at tt, so PD
       falls 1.19 V in a 10 ms dark frame at tt. At 85 C the kit's pw2nd
       leaks 18.6 pA and PD reaches 0.04 to 0.13 V in 10 ms in the dark.
     - high
     - Every deck states the gmin it uses and what current it carries. The
       snr decks set gmin to 1e-16 S or lower, the dark current is compared
       with the diode card's hand value, and the integration time is 10 ms
       at -40 C and 27 C and 0.1 ms at 85 C.
     - Every deck that the tool writes, and the lag and pixel benches, state
       gmin, as ``tests/decks.test`` checks for each deck writer. A probe with
       gmin at 1e-15 S stalled the pixel bench's DC sweep at tt and ss and
       -40 C, so those benches keep ngspice's default, written out. The snr
       bench with its dark transient against the hand leakage comes in
       step 8. Kept open by ``aps:spec:snr_signal``,
       ``aps:spec:snr_noise``, ``aps:spec:snr_closed_form`` and
       ``aps:spec:snr_constant_c``.
   * - 20
     - The autozero planned for the CDS amplifier leaves the amplifier's
       offset at OUT.
     - With the autozero switch shorting CF, OUT = VCM + Vos - G (V_rst -
       V_sig). An ideal-amplifier probe with 5 mV of offset gave 1.705016 V
       against 1.700 V at a gain of 4. The kit's A_VT gives 4.48 mV sigma for
       an 8/1 input pair, over the 1 mV of the cds rows.
     - high
     - CF's output plate is held on VREF during the autozero and switched to
       OUT after it, so OUT = VREF - G (V_rst - V_sig) with the offset
       cancelled to within Vos / A0.
     - Not built yet. The cds rows of aps_colamp at both gains, 40 samples
       at five corners, come with the amplifier in step 8. Kept open by
       ``aps:spec:amp_cds_offset_gain4`` and ``aps:spec:amp_cds_offset_gain1``.
   * - 21
     - The later work does not fit the CI budget, and the tile could drop
       below three corners.
     - A schematic 16 x 16 tile took 59 to 67 s a deck of two transients,
       and an extracted block runs about ten times slower, so a tile bench of
       three transients at three corners would cost about 50 core-minutes,
       with 15 more for the amplifier's mismatch runs.
     - high
     - The tile bench is one short transient a corner at reltol 1e-4 at tt,
       ss and -40 C and ff and 85 C in every CI run, the lag stays on
       aps_core4, and the amplifier's offset shares the cds rows' runs.
     - Not built yet. The 2-core CI measurement when aps_colamp lands and
       when the tile lands. Kept open by ``own:method:ci_budget`` and
       ``own:method:tile16``.
   * - 22
     - The amplifier's floating MiM units fail Magic's capm.11 at the 12 um
       pitch.
     - Two 9.5 x 25.61 um units with separate plates at a 12 um pitch gave
       one capm.11 error (0.84 um to the neighbour's met3 against 1.34 um),
       and 9.0 um units gave none.
     - medium
     - Units at most 9.0 um wide, about 27 um long for 0.5 pF, with at least
       1.14 um between plates of different nets.
     - Not built yet. Magic's and KLayout's DRC of aps_cdsamp, aps_colamp and
       the tile come with their layouts in step 8. Kept open by
       ``aps:spec:amp_gain`` and ``own:method:tile16``.
   * - 23
     - The planned SNR sum counts one reset sample and one readout sample
       where the CDS output holds two of each.
     - With the figures at tt at the time of the review (C = 28.984 fF, a
       ratio of 0.82265 and 105.17 uV of readout noise), the reset noise is
       343.0 uV. The plan's sum gives
       358.7 uV at zero signal and a dynamic range of 71.4 dB, and counting
       both samples gives 507.3 uV and 68.4 dB.
     - medium
     - Both reset samples (the earlier one carried by (C0 / C(t_int))^2) and
       both readout samples enter the sum, and the tile adds the amplifier's
       noise.
     - Not built yet. The snr command's noise at zero signal against a hand
       sum at one corner comes with the snr bench in step 8. Kept open by
       ``aps:spec:snr_noise``.
   * - 24
     - The planned input capacitor of the CDS amplifier is too small for its
       noise limit, and the planned noise method reads the wrong quantity.
     - A transistor-level probe at 7.3 uA measured about 5.1 kT / CIN in
       all, 130 uV at 85 C with CIN of 1.5 pF and 100.8 to 101.0 uV with
       2.5 pF. Integrating v(X) to the top of the band gave 213 to 235 uV,
       nearly all kT / C_p of the switch resistances above 1 GHz.
     - medium
     - The noise row is 120 uV, with CIN near 2 to 2.5 pF, the autozero term
       is the noise of the held charge over CIN, and CF1 is tied to the
       inverting input at a gain of 4.
     - Not built yet. The colamp bench at five corners and a hand check
       against the noise factor of the chosen amplifier come with the
       amplifier in step 8. Kept open by ``aps:spec:amp_noise``.
