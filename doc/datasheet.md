<!-- ----------------------------------------------------------------------------
     datasheet.md  measured figures of the pixel and its column
     ---------------------------------------------------------------------------- -->

# aropixelsizer datasheet

## 1. Scope

This datasheet gives the figures that have been measured so far, each with the
run that made it. The pixel (aps_pixel) and the 4 x 4 array (aps_array4) are
laid out, and the pixel note describes them. The reset noise (Section 2) and
the reset schemes with their frame waveforms (Section 4) are measured on the
extracted pixel.

The sample cell (aps_sample), the column (aps_column) and the central block
(aps_core4) are laid out and extracted (Section 6). Sections 3 and 5 give the
lag, the pixel gain and swing, the readout noise and the sample settling on
the schematic of aps_core4, where the design was sized, and the column
sizing (Section 5.1) on copies of the schematics. The rows of the
specification are judged on the extracted aps_core4, whose figures Section
6.5 sets beside the schematic's. The sample settling is also measured with
the extracted column in place of its schematic (Section 6.3).

The matching fit, the cds bench and the pedestal check are given in Section
7. The hand prediction of the offset, the Verilog-A pixel with its
behaviour bench and the LEF views are not built yet.
Every row of the specification that waits for one of them stands in
`signoff/pending`.

### 1.1 Row timing

A row is read with the timing below, which every bench and the tool take from
`bench/row_timing.sp`. Each clock edge takes 10 ns from the time given. The
selected row's SEL is high from the start of the row, and the idle rows are
released at 10 ns.

| step | signals | from | to |
|---|---|---|---|
| select and track the signal level | SEL high, SHS high and SHSB low | 20 ns | 2.99 us, the signal is sampled when SHS falls |
| pseudo-flash | RST high, RSTD low, CLP high | 3.0 us | 3.1 us (CLP falls at 3.09 us) |
| subthreshold reset | RST high, RSTD high | 3.1 us | 4.0 us |
| settle | RST low | 4.0 us | 6.0 us |
| sample the reset level | SHR high, SHRB low | 6.0 us | 6.99 us |

The signal branch tracks COL through the whole select period, because its
capacitor may still hold the previous row's dark level while the new row sits
at the follower's floor, and only the bias current pulls that step down. The
reset branch sees only the spread of reset levels between rows, so it keeps a
1 us window. Correlated double sampling is the difference OUTR minus OUTS.

## 2. Reset noise

The reset noise of the 1 us pseudo-flash reset is predicted by eqs. (9) and
(13) of *Analysis of Temporal Noise in CMOS Photodiode Active Pixel Sensor*, as
the reset noise note describes. The figures below were made by
`signoff sim signoff/aps.toml BENCH --corner C`, one run each bench and corner,
which runs on the extracted pixel the benches that `signoff run
signoff/aps.toml` runs. The bench column names BENCH (resetnoise, the command
`tclsh bin/aropixelsizer resetnoise`, or tranref, the command
`tclsh bin/aropixelsizer tranref`). Ratios are of kT/C of PD at the end of
reset.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ratio, eq. (9) with the shot source | resetnoise | 0.40 to 0.60 | 0.82264 | 0.83294 | 0.81194 | 0.83654 | 0.81176 |
| m, slope factor of the source conductance | resetnoise | | 1.6417 | 1.6630 | 1.6197 | 1.6702 | 1.6191 |
| ratio_kit, eq. (9) with the kit source | resetnoise | | 0.53792 | 0.52339 | 0.54610 | 0.52694 | 0.55142 |
| ratio_eq13, eq. (13) | resetnoise | 0.40 to 0.60 | 0.50000 | 0.50000 | 0.50000 | 0.50000 | 0.50000 |
| hard_error_pct (%) | resetnoise | at most 5 | 0.152 | 1.055 | 0.803 | 2.481 | 1.224 |
| overdriven reset, eq. (9) with the kit source | resetnoise | | 0.73804 | 0.72006 | 0.76225 | 0.67826 | 0.74349 |
| overdriven reset, integrated .noise | resetnoise | | 0.73917 | 0.72773 | 0.75618 | 0.69552 | 0.73450 |
| error_pct, eq. (9) against transients (%) | tranref | at most 20 | 5.614 | 5.569 | 6.616 | 5.671 | 6.934 |
| variance of 1000 transient endpoints | tranref | | 0.86883 | 0.87933 | 0.86565 | 0.88398 | 0.86805 |
| floor_pct, seed 1 rerun (% of the variance) | tranref | at most 1 (own check) | 0.0418 | 0.0613 | 0.0447 | 0.0352 | 0.0315 |
| C of PD at the end of reset (fF) | resetnoise | | 28.978 | 32.055 | 32.071 | 25.934 | 25.948 |
| C of PD, overdriven, by .ac at 10 MHz (fF) | resetnoise | | 26.558 | 28.655 | 29.077 | 23.719 | 24.035 |
| reset level (V) | resetnoise | | 2.38946 | 2.21235 | 2.39714 | 2.36289 | 2.55533 |
| t1 after RST rises (ns) | resetnoise | | 104.042 | 103.961 | 106.103 | 102.670 | 103.795 |
| tth (ns) | resetnoise | | 1.1114 | 0.9680 | 1.8758 | 0.5990 | 1.1355 |
| W at the end of the flash | resetnoise | at most 1e-6 (own check) | 5.3e-9 | 3.4e-9 | 3.4e-9 | 1.5e-8 | 1.2e-8 |
| lag_start_uv, bright and dark starts (uV) | resetnoise | | 1.085 | 0.115 | 2.224 | 0.303 | 4.607 |

The shot-source ratio misses its row at every corner, because the kit's
weak-inversion slope factor m puts it near m/2. The row stays in
`signoff/pending`, and the reset noise note records the analysis and three
attempts at the length of the reset device. The kit-source ratio is printed
beside it and never in its place. The lag of the last line is printed beside
the judged figures and never judged. It comes from the bias node of the
testbench's column load, as the reset noise note explains in Section 5.1.

The plot below shows V(PD) and the integrand of eq. (9) with the shot source
against time at tt, from the dark start. It was made by
`tclsh bin/aropixelsizer resetnoise --corner tt --plot doc/reset_noise_tt.png`,
which `make plots` runs, on the extracted pixel with the kit's tt library
section.

![V(PD) and the eq. (9) integrand during the pseudo-flash reset at tt](reset_noise_tt.png)

Each run prints its speed. In the runs of
`signoff sim signoff/aps.toml BENCH --corner C` that made the table above, at
tt, the resetnoise bench took 2.58 s of wall time, 1.62 s of it in 3 ngspice
runs, and the tranref bench took 75.84 s, 75.57 s of it in 2 ngspice runs. At
the five corners the resetnoise bench took 2.26 to 2.70 s and the tranref
bench 75.84 to 82.11 s.

## 3. Lag

The lag is the magnitude of the difference of the reset levels at PD after a
dark and after a bright previous frame, taken at the end of the SHR sample
(7 us). The lag bench (`bench/lag.sp`) reads row 0 of aps_core4 with the row
timing of the operation table, with 20 uA into IBN and the column clamp on
during the 0.1 us flash. A bright frame leaves PD at 0.5 V, and a dark frame
leaves it at the reset level. The measured pixel is in column 1. In the
pattern "same" every column switches the same way, and in the pattern
"opposite" columns 0, 2 and 3 switch against column 1. The figure `lag_uv` is
the worse of the two.

The table below was made by `tclsh bin/aropixelsizer lagaccuracy --corner C`
at each corner (`make lag-accuracy` runs the same, in the CI run of Section
6.5), which runs the lag bench on the schematic of aps_core4 with the 2.00 pF
storage capacitor of Section 5.1 and again at reltol 1e-7 and half the
largest time step, about 10 s of wall time a corner. The bench takes
transient steps of at most 20 ns (`t_max` of the row timing), because on the
extracted core that halves its time against 5 ns.

| figure (uV) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| lag, pattern same | | 0.031 | 0.478 | 0.051 | 0.268 | 0.280 |
| lag, pattern opposite | | 0.189 | 0.254 | 0.050 | 0.177 | 0.393 |
| lag_uv, the worse | at most 50 | 0.189 | 0.478 | 0.051 | 0.268 | 0.393 |
| rerun at reltol 1e-7 and half the step, largest change | at most 5 (own check) | 0.175 | 1.044 | 0.050 | 1.717 | 0.334 |

The tighter rerun moves each lag by as much as the lag itself (at ff_cold
the pattern same goes from 0.268 to 1.984 uV). The figures therefore show
that the row holds with a margin of about 25, and not how the lag is shared
between the patterns. The same check on the extracted aps_core4 at ff_hot
(`tclsh bin/aropixelsizer lagaccuracy --corner ff_hot --netlist
build/extracted/aps_core4.spice`, run by `make lag-accuracy-extracted`, 370 s)
gave 2.561 and 2.452 uV for the two patterns and 2.765 and 2.560 uV in the
tighter rerun, a change of 0.203 uV.

### 3.1 Bitline study

The table below gives the lag against a capacitance added on every column, at
ff and 85 C and at ss and -40 C, with the clamp and with CLP held low. It was
made by the runs of
`tclsh bin/aropixelsizer lag --corner C --bitline F [--clamp off]` that
`tclsh bench/study/lag_bitline.tcl` makes, on the schematic of aps_core4 with
the kit's library section and the corner's passives. The study runs on the
column as sized (Section 5.1), so its 0 pF column is the bench as signed off.
The script runs four tool runs at a time.

| lag_uv (uV) at added pF | 0 | 0.1 | 0.2 | 0.3 | 0.5 | 0.7 | 1.0 |
|---|---|---|---|---|---|---|---|
| ff_hot, clamp | 0.051 | 0.254 | 0.561 | 1.216 | 0.862 | 4.588 | 2.089 |
| ff_hot, no clamp | 0.190 | 74.037 | 483.972 | 1737.467 | 6219.831 | 12378.630 | 23228.637 |
| ss_cold, clamp | 0.504 | 0.087 | 0.053 | 0.487 | 1.089 | 1.007 | 1.054 |
| ss_cold, no clamp | 0.565 | 2.343 | 62.863 | 217.772 | 995.462 | 2268.331 | 4791.069 |

With the clamp, every bitline up to 1 pF holds the row (4.588 uV at most), so
the largest bitline that holds 50 uV is above the sweep. Without it, no added
bitline holds the row at ff and 85 C (74 uV at 0.1 pF), and 0.1 pF is the
largest at ss and -40 C. By hand, the bias current of 2 uA moves 0.2 pC in
the 0.1 us flash, which pulls a dark column of 1.40 V (the dark column level
at ff and 85 C in *Design review of the architecture*, "Readout and column
review") down only when the whole column capacitance is below 0.14 pF. The
study's crossing without the clamp, between 0 and 0.1 pF added at ff and
85 C, agrees with this hand figure if the column's own capacitance lies
between 0.04 and 0.14 pF, which no run has measured. The plot below was drawn
by the study before M4 was written as four fingers, so it shows the figures of
that earlier run and not those of the table above.

![Lag against added bitline capacitance, bench/study/lag_bitline.tcl](lag_bitline.png)

The widest tile was studied on a 16 x 16 tile (16 columns of 16 rows, one
VBN, the ten MB devices and 20 uA, at the sizes of Section 5.1), with 1, 4 or
all 16 columns switching and the others left dark in both frames. The table
below was made by `tclsh bench/study/lag_tile.tcl CORNER`, the three corners
at once, 80 to 93 s a deck of two transients.

| lag_uv (uV), columns switching | 1 | 4 | 16 |
|---|---|---|---|
| ff_hot | 0.527 | 2.737 | 7.077 |
| ss_cold | 0.571 | 0.264 | 0.039 |
| tt | 0.053 | 0.666 | 1.742 |

The widest tile studied, 16 columns, holds the row, so the budget that the
16 x 16 tile needs is met by the clamp and the ten-device MB. At ff and 85 C
the lag grows with the number of columns switching (0.5, 2.7 and 7.1 uV),
because every column's fall kicks VBN through the gate-drain capacitance of
its M4, which the sized M4 of 48/2 makes larger. A tile of 16 columns keeps a
margin of 7 on the limit, and a wider tile would need its own run.

### 3.2 Waveforms over the reset

The plot below shows V(PD) of the measured pixel, COL of its column and VBN
from 2.9 to 4.5 us at ff and 85 C, for the dark and the bright previous frame
of the pattern "same". It was made by `tclsh bench/study/lag_trace.tcl`, which
runs `tclsh bin/aropixelsizer lag --corner ff_hot --trace` on the schematic of
aps_core4. The clamp holds COL at VSS from 3.0 to 3.1 us after either frame, and it is
released in the flash's last 10 ns edge, before RSTD rises.
VBN, at 0.651 V, dips to about 0.605 V when the dark columns are clamped and
kicks to about 0.684 V when the columns rise again after the flash, and it has
settled to within 1 mV by 3.15 us, well before RST falls at 4 us. These
figures were read from the traces of the same tool command run again with M4
as four fingers. The plot was drawn before that change, and the run that drew
it gave the same figures to the digits quoted.

![V(PD), COL and VBN over the reset at ff and 85 C](lag_reset_ff_hot.png)

## 4. Reset schemes

Four reset schemes of the same pixel are compared by
`tclsh bin/aropixelsizer schemes`, which `signoff run` runs as the schemes
bench on the extracted pixel. The schemes differ only in the reset device and
its drive, as the table below gives.

| scheme | reset device | drive during the 1 us reset |
|---|---|---|
| standard | M1, nfet_g5v0d10v5 | RSTD on VDD, RST at 3.3 V, no clamp |
| overdriven | M1, nfet_g5v0d10v5 | RSTD on VDD, RST at 5.0 V, no clamp |
| pmos | M1 made a pfet_g5v0d10v5 with its body on VDD, simulated only | RSTD on VDD, RST low |
| flash | M1, nfet_g5v0d10v5 | RSTD low and CLP high for 0.1 us, then RSTD on VDD |

Each scheme resets the pixel in the testbench of the reset-noise engine from a
bright start (PD at 0.5 V) and again from the level that it leaves (the dark
start). The ratio is eq. (9) with the shot source at the frame-to-frame fixed
point from the dark start, over kT/C of PD. The lag is the lag bench's figure
for one pixel, the magnitude of the difference of the two levels 3 us after
RST falls (the end of the SHR sample). The swing is that level less the
follower floor, the lowest PD at which the follower's gain is 90% of its value
at the level. The flash row of the specification compares the flash ratio with
the standard ratio.

The tables below were made by `signoff sim signoff/aps.toml schemes --corner C`
(the schemes bench of sign-off, one run each corner) at tt and at ff_hot, the
corner of the largest change.

| tt | ratio | ratio, kit source | m | lag (uV) | reset level (V) | swing (V) |
|---|---|---|---|---|---|---|
| standard | 0.81922 | 0.53947 | 1.6368 | 29274.938 | 2.40197 | 1.36695 |
| overdriven | 1.00000 | 0.73804 | | 0.046 | 3.25901 | 2.45103 |
| pmos | 1.00000 | 0.71611 | | 7.266 | 3.33288 | 2.59067 |
| flash | 0.82264 | 0.53792 | 1.6417 | 0.097 | 2.36822 | 1.33476 |

| ff_hot | ratio | ratio, kit source | m | lag (uV) | reset level (V) | swing (V) |
|---|---|---|---|---|---|---|
| standard | 0.80762 | 0.55321 | 1.6131 | 32903.896 | 2.56664 | 1.62420 |
| overdriven | 1.00000 | 0.74349 | | 10.186 | 3.24966 | 2.54403 |
| pmos | 1.00000 | 0.71969 | | 0.908 | 3.33393 | 2.70611 |
| flash | 0.81176 | 0.55143 | 1.6191 | 0.571 | 2.52853 | 1.58402 |

The change of the flash ratio from the standard ratio, flash_change_pct, and
the lag of the flash reset are given below for every corner (limit of
flash_change_pct at most 10%, same runs).

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| flash_change_pct (%) | 0.418 | 0.325 | 0.477 | 0.322 | 0.512 |
| lag of the flash reset (uV) | 0.097 | 0.010 | 0.286 | 0.006 | 0.571 |

The overdriven and pMOS resets end in the linear region, where the shot
source reduces to 4kT gds, so eq. (9) gives exactly kT/C there, which is the
hand value, and m is no subthreshold slope for them. The standard reset from
a dark start goes on charging PD in weak inversion for a second 1 us, so its
lag is close to the hand value m Vt ln 2. At tt the hand value from the
standard reset's m (1.6368) is 29.34 mV against the 29.27 mV of the table
above (same run). The unit test `schemes-hand-values` checks on the schematic
pixel at tt that the two agree within 10%. The flash reset erases the previous
frame on PD, and its lag of 0.006 to 0.571 uV comes from the testbench's
column load. The fall of COL under the clamp in the dark start pulls down the
bias node of the load, which has not settled when the flash ends, as the
reset noise note explains in Section 5.1. With the gate of the load device
driven from that node by a unity voltage buffer, as in the probes of that
section, `tclsh bin/aropixelsizer schemes --corner ff_hot` on a scratch copy
of the tool gives a lag of 0.030 uV, where the same command on the tool gives
0.571 uV. The lag row is judged on the lag bench (Section 3) and not on this
testbench. The flash ratio stays within 0.6% of the standard ratio at every
corner (flash_change_pct above), because both resets end in the same
weak-inversion charging with the same m.

The noise against the RST high level of the flash scheme (2.6, 2.9 and 3.3 V at
tt) is recorded in the reset noise note, Section 3. A lower level raises m and
the ratio (0.840 at 2.6 V) and costs 0.55 V of swing, so RST stays at 3.3 V.

In the run of `signoff sim signoff/aps.toml schemes --corner tt` that made the
first table, the schemes bench took 13.46 s of wall time, 8.97 s of it in 6
ngspice runs (one a scheme, the kit noise table and the follower sweep). At
the five corners it took 12.41 to 13.70 s.

### 4.1 Frame waveforms

The plot below shows V(PD) over two frames for the four frame-to-frame
illuminations (dark or bright, then dark or bright), with the standard reset
above and the pseudo-flash reset below, in the manner of the simulated
photodiode waveforms of *Analysis of Temporal Noise in CMOS Photodiode Active
Pixel Sensor*, Section IV. It was made by
`tclsh bin/aropixelsizer frames --corner tt --plot doc/frames_tt.png` on the
extracted pixel (`make plots`), with the kit's tt library section. The bright
frames integrate a photocurrent of 2.755 nA for 20 us, the hand value that
takes 29 fF from 2.4 V to 0.5 V. Because the photodiode capacitance grows at
low reverse bias, PD only reaches 0.72 V. The second reset after a dark frame
lands 27.8 mV higher than after a bright frame with the standard reset
(lag_standard_uv of 27812.337), and 0.941 uV lower with the pseudo-flash reset
(lag_flash_uv), the lag that the column load of the testbench leaves (reset
noise note, Section 5.1).

![V(PD) over two frames, standard and pseudo-flash reset](frames_tt.png)

## 5. Pixel and readout

### 5.1 Column sizing

The column's bias current and storage capacitance were picked by
`tclsh bin/aropixelsizer size` (`make sizing`, whose report is committed as
the sizing report). Every candidate is a copy of the schematics with the
storage capacitor built from 2 to 6 MiM units of 9.5 x 25.61 um (0.5 pF each
at typical density), at 2.0, 2.2 and 2.5 uA a column. Each condition is run
where it binds. The readout noise is run at all five corners and held to
95 uV, the 100 uV stretch row less a margin of 5%. The settling of both
sample branches is run at ff_hot with the storage capacitance raised by 15%,
the allowance for the drawn column. The lag is run at ff_hot, and the swing
at ss_cold against the 1.08 V that the schematic must show before layout.
The pick is the smallest capacitance that meets every condition, and at it
the lowest current. The table below gives the candidates, with the worst
noise of the five corners, which lay at ss_hot for every candidate.

| I (uA) | units | Cs (pF) | noise, ss_hot (uV) | settling with allowance, ff_hot (uV) | lag, ff_hot (uV) | swing, ss_cold (V) | binding |
|---|---|---|---|---|---|---|---|
| 2.0 | 2 | 1.0 | 121.32 | 0.138 | 0.373 | 1.0842 | noise, missed |
| 2.2 | 2 | 1.0 | 122.47 | 0.128 | 0.120 | 1.0793 | noise, missed |
| 2.5 | 2 | 1.0 | 124.10 | 0.117 | 0.168 | 1.0725 | noise, missed |
| 2.0 | 3 | 1.5 | 102.71 | 0.328 | 0.025 | 1.0842 | noise, missed |
| 2.2 | 3 | 1.5 | 103.66 | 0.131 | 0.579 | 1.0793 | noise, missed |
| 2.5 | 3 | 1.5 | 105.02 | 0.080 | 0.038 | 1.0725 | noise, missed |
| **2.0** | **4** | **2.0** | **91.60** | **10.098** | **0.032** | **1.0842** | **swing (picked)** |
| 2.2 | 4 | 2.0 | 92.44 | 4.939 | 0.114 | 1.0793 | swing, missed |
| 2.5 | 4 | 2.0 | 93.64 | 1.850 | 0.577 | 1.0725 | swing, missed |
| 2.0 | 5 | 2.5 | 84.05 | 82.662 | 0.244 | 1.0842 | settling, missed |
| 2.2 | 5 | 2.5 | 84.81 | 45.881 | 0.438 | 1.0793 | swing, missed |
| 2.5 | 5 | 2.5 | 85.91 | 20.447 | 0.140 | 1.0725 | swing, missed |
| 2.0 | 6 | 3.0 | 78.50 | 378.766 | 0.172 | 1.0842 | settling, missed |
| 2.2 | 6 | 3.0 | 79.21 | 204.963 | 0.446 | 1.0793 | settling, missed |
| 2.5 | 6 | 3.0 | 80.22 | 102.915 | 0.027 | 1.0725 | settling, missed |

The pick is 2 uA a column (20 uA into IBN) and 2.00 pF a branch, four MiM
units of 9.5 x 25.61 um, and the schematics hold it. Its worst noise is
91.6 uV at ss_hot against the 95 uV of the condition. The settling binds in
the reset branch, whose 1 us window must take a 0.2 V step between reset
levels: with the allowance it leaves 10.1 uV at ff_hot against 50 uV, and
2.1 uV without it (Section 5.4). The capacitor is not on the edge of the
settling condition, but the condition rises steeply above it (82.7 uV at
2.5 pF), so the extracted column is checked against it at ff_hot. Above 2 uA
the swing at ss_cold falls below 1.08 V, and below 2.0 pF no current meets
the noise condition. Each MiM unit is 25.61 um long, so the two branches take
eight units, about 208 um of stack, which no limit holds to the height of the
array. Without the clamp the bitline budget I t_flash > 1.5 C_col V_col would
need 1.5 x 196 fF x 1.40 V / 0.1 us = 4.1 uA for the 16-row bitline and the
dark column level at ff_hot of the readout review, before the column's own
capacitance, so the clamp carries the lag at 2 uA.

### 5.2 Pixel bench

The pixel bench (`bench/pixel.sp`) reads row 0 of aps_core4 once with the
row timing and takes the reset level of the pixel in column 1 at the end of
the SHR sample. It then forces that pixel's PD again through its precharge
switch, with RST low and the other rows deselected, and ramps it from 0.2 V
to 3.0 V in 7 us and back in 7 us (`bench/pixel_sweep.sp`). The post step
(`aropixelsizer pixel`) averages the column level of the two ramps at each
PD, takes the gain 100 mV below the reset level, and takes the floor where
the gain falls to 90% of its value at the reset level. The table below was
made by `signoff sim signoff/aps.toml pixel --corner C --schematic`, the
pixel bench on the schematic of aps_core4, one run each corner.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain (V/V) | at least 0.75 | 0.79525 | 0.79046 | 0.78983 | 0.79961 | 0.79549 |
| swing (V) | at least 1.0 | 1.33936 | 1.08432 | 1.37054 | 1.28213 | 1.58926 |
| reset level (V) | | 2.371386 | 2.196151 | 2.380085 | 2.340649 | 2.531885 |
| floor (V) | | 1.03203 | 1.11183 | 1.00954 | 1.05851 | 0.94263 |

The ramps replaced a DC sweep in 5 mV steps. In the kit's HSPICE mode,
which signoff and the tool both set, ngspice solves every point of a DC
sweep as a new operating point, about 47 Newton iterations a point, and on
the extracted core that sweep ran for more than ten minutes a corner. The
two methods were compared at tt on the schematic. The DC sweep gave a gain
of 0.79525, a floor of 1.0318 V and a swing of 1.3395 V, and the two ramps
gave 0.79525, 1.0320 V and 1.3394 V. A single rising ramp leaves the floor
low, because the column lags PD, by 5.0 mV at 0.2 V/us, 2.6 mV at 0.1 V/us
and 1.3 mV at 0.05 V/us. The mean of the two directions cancels that lag to
first order (`signoff sim signoff/aps.toml pixel --corner tt --schematic`
with each form of the bench).

The storage capacitor and the tracking signal sample leave these figures as
they were with 1.00 pF and a 1 us window, because the reset level is taken at
PD and the floor from the follower with the samples open. The gain was compared at one point with the
hand value gm2 / (gs2 + gds4 + gs2 gds4 / g3) from the operating point of the
readout bench, which accounts for the drop across M3: 0.80250 against 0.79525
at tt, 0.9% apart (`signoff sim signoff/aps.toml readout --corner tt
--schematic`, `gain_hand`).

### 5.3 Readout noise

The readout bench (`aropixelsizer readout`) holds PD of the pixel in column
1 at 100 mV below its reset level, closes the signal switch and runs .noise at
OUTS from 1 kHz to 10 GHz. The row sums the channel thermal and flicker
contributions of M2 (both fingers), M3 and M4, input-referred by the gain.
MB's contribution (the ten devices) and the total with MB are printed beside
the row. The tables below were made by `signoff sim signoff/aps.toml readout
--corner C --schematic`, the readout bench on the schematic of aps_core4 with
the 2.00 pF storage capacitor, one run each corner.

| input-referred noise (uV) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| M2 | | 59.724 | 52.432 | 66.270 | 56.477 | 61.140 |
| M3 | | 18.216 | 10.704 | 23.364 | 13.442 | 21.557 |
| M4 | | 50.438 | 42.041 | 58.762 | 47.171 | 52.628 |
| noise_uv, M2 to M4 | at most 150, stretch 100 | 80.267 | 68.053 | 91.600 | 74.803 | 83.501 |
| MB, beside the row | | 15.226 | 12.769 | 17.616 | 14.174 | 15.962 |
| total with MB | | 81.699 | 69.240 | 93.278 | 76.134 | 85.013 |

The row and its 100 uV stretch row are met at every corner on the schematic.
The hand terms of eqs. (22) to (24) use gs2 = gm2 + gmbs2 + gds2, g3 = gds3
of the access device in triode, each device's channel noise from a
single-device .noise at its operating point, and the capacitance that the
sampled output sees at COL, which holds the closed switch's resistance. Each
term is compared with the thermal part of that device's contribution.

| term error (%) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| M2, eq. (22) | | 1.369 | 0.965 | 1.753 | 1.025 | 2.092 |
| M3, eq. (23) | | 3.011 | 5.340 | 1.704 | 5.447 | 0.949 |
| M4, eq. (24) | | 0.791 | 0.228 | 1.262 | 0.301 | 1.624 |
| term_error_pct, the largest | at most 25 | 3.011 | 5.340 | 1.753 | 5.447 | 2.092 |

The kit's channel noise differs from the textbook densities, as the table
below gives at tt (same run). The hand terms use the kit's.

| device | kit density (A^2/Hz) | textbook (A^2/Hz) | textbook form |
|---|---|---|---|
| M2, both fingers | 6.764e-25 | 4.257e-25 | 8/3 kT gm |
| M3 | 2.802e-24 | 3.981e-24 | 4kT g3 |
| M4 | 5.797e-25 | 4.168e-25 | 8/3 kT gm |

The kit gives the open dummies a slightly negative channel noise at every
corner and the closed signal switches a negative one at -40 C. The report
names them, and the row, which never holds them, is not affected.

The conversion gain and the readout noise in electrons are given below, with
the PD capacitance at the end of reset from the resetnoise bench (Section 2)
and the gain and noise of the tables above.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| conversion gain at PD, q / C (uV/e-) | 5.529 | 4.998 | 4.996 | 6.178 | 6.175 |
| conversion gain at COL (uV/e-) | 4.397 | 3.951 | 3.946 | 4.940 | 4.911 |
| readout noise (e- rms) | 14.52 | 13.62 | 18.34 | 12.11 | 13.52 |

The plot below shows each device's noise density, input-referred at PD,
against frequency at ss_hot, the corner of most readout noise. It was made by
`tclsh bin/aropixelsizer readout --corner ss_hot --plot
doc/readout_noise_ss_hot.png` (`make plots`) on the schematic of aps_core4.

![Readout noise density of M2, M3, M4 and MB at ss_hot](readout_noise_ss_hot.png)

### 5.4 Sample settling

An unsettled sample carries the previous row into this one, so both branches
are checked against a window ten times longer (an own check, 50 uV).
`aropixelsizer settling` runs one transient on the schematic of aps_core4 with
the photodiodes of each row held at their levels. The signal branch takes a
dark-to-floor step and the reverse between two rows and is judged where SHS
would fall, 2.97 us after it closes, against 29.8 us. The reset branch takes a
step of 0.2 V at PD between the reset levels of two rows, in both directions,
closes 2 us after the new row's level is set, as it does after RST falls, and
is judged at the end of its 1 us window against 10 us. The command runs again
on a copy of the netlists with one more MiM unit in each branch, which raises
the storage capacitance by 15%, and both runs must hold the limit.
The table below was made by `tclsh bin/aropixelsizer settling --corner C` at
each corner, the command that `make settling` runs in CI.

| figure (uV) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| signal, dark to floor | | 0.000 | 0.000 | 0.009 | 0.000 | 0.012 |
| signal, floor to dark | | 0.000 | 0.000 | 0.002 | 0.000 | 0.083 |
| reset, falling 0.2 V | | 0.033 | 0.005 | 0.089 | 0.000 | 2.121 |
| reset, rising 0.2 V | | 0.010 | 0.001 | 0.042 | 0.000 | 0.888 |
| settling_uv, the worst | at most 50 | 0.033 | 0.005 | 0.089 | 0.000 | 2.121 |
| the worst with 15% more capacitance | at most 50 | 0.269 | 0.051 | 0.617 | 0.001 | 10.098 |

The reset branch binds at every corner. The slew of the dark-to-floor step
is compared with the hand value C dV / I, with C the branch's storage
capacitance at typical density (1.9997 pF), dV the step at OUTS and I the
2 uA of the column, against the time from SHS closing until OUTS first comes
within 10 mV of its final value. The command fails where the two lie more
than a factor of 1.33 apart. The settling time constant of the tail is
compared with C m Vt / I (m = 1.64, C from the slew rate of OUTS), as
before.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| step at OUTS (V) | 1.0318 | 0.8311 | 1.0501 | 0.9921 | 1.2269 |
| slew, C dV / I (us) | 1.0317 | 0.8310 | 1.0499 | 0.9920 | 1.2267 |
| slew, simulated to 10 mV (us) | 1.1044 | 0.9993 | 1.0130 | 0.9104 | 1.4832 |
| ratio | 1.070 | 1.203 | 0.965 | 0.918 | 1.209 |
| fitted time constant (ns) | 62.52 | 56.56 | 63.66 | 49.53 | 79.61 |
| C m Vt / I_bias (ns) | 43.11 | 38.05 | 45.49 | 29.41 | 57.54 |

At tt the simulated slew is 7% longer than the hand value, because the bitline
and the junctions on COL add to the storage capacitance and the follower's
tail follows the slew. At the other corners the MiM's own corner moves the
ratio by about 12% either way, because the hand value takes the typical
density (high passives at ss_cold and ff_hot, low at ss_hot and ff_cold). The
fitted time constant is 1.4 to 1.7 times C m Vt / I_bias, because at 2 uA the
8/1 follower is in moderate inversion and its conductance is below
I / (m Vt). It is therefore also compared with C / G from the readout bench at
tt, with G the conductance that the column sees (40.25 uS) and C the
capacitance that the sampled output sees at COL (2.391 pF). C / G is 59.4 ns
and the fitted value 62.5 ns, 5% above it (`signoff sim signoff/aps.toml
readout --corner tt --schematic`, `g_col_us` and `c_col_ff`).

The settling deck states ngspice's gmin of 1e-12 S, which carries about
2.4 pA across each junction at 2.4 V, about fifty times the photodiode's own
leakage at tt. A column whose photodiodes float after the release is printed
beside the judged one. Between its two readings it moves by 0.6 to 4.3 mV at
tt, ss_cold and ff_cold, mostly through gmin, and by 5.3 to 21.6 mV at ss_hot
and ff_hot, where the kit's photodiode itself leaks 11 to 19 pA (*Design
review of the architecture*, "Readout timing and later-work review"). The
judged column therefore holds its photodiodes.

### 5.5 Crossings

The crossings of the specification were run once on the schematic of
aps_core4 outside CI by `make crossings`, which runs the readout, settling,
pixel and lag commands with each crossing's options (tt at -40 and 85 C, ss
and ff at 27 C, and the four corners with their passives crossed). Its report
is committed as the crossings report. No run failed its own limit.

| crossing | noise (uV) | settling (uV) | with 15% more (uV) | gain | swing (V) | lag (uV) |
|---|---|---|---|---|---|---|
| tt, -40 C | 71.22 | 0.000 | 0.006 | 0.79513 | 1.1824 | 0.049 |
| tt, 85 C | 87.27 | 0.494 | 2.798 | 0.79288 | 1.4777 | 0.154 |
| ss, 27 C | 80.19 | 0.037 | 0.299 | 0.79126 | 1.2370 | 0.141 |
| ff, 27 C | 80.37 | 0.032 | 0.250 | 0.79877 | 1.4437 | 0.342 |
| ss_cold, low passives | 74.71 | 0.000 | 0.001 | 0.79043 | 1.0842 | 0.510 |
| ss_hot, high passives | 83.12 | 2.508 | 11.728 | 0.78981 | 1.3704 | 0.120 |
| ff_cold, high passives | 68.15 | 0.004 | 0.043 | 0.79955 | 1.2818 | 0.301 |
| ff_hot, low passives | 92.02 | 0.105 | 0.518 | 0.79540 | 1.5889 | 0.089 |

The noisiest crossing, ff_hot with low passives, gives 92.02 uV, within the
95 uV of the sizing condition, and the slowest settling, ss_hot with high
passives, 11.7 uV with the allowance.

## 6. Layout

Every cell is drawn by a Magic Tcl generator in `layout/` with the kit's
device procedures and built from source by `make`. The cells laid out so far
are listed below with the size of their boundary and their devices, as
`make report` prints them. Every cell is entered for sign-off, and the rows
of aps_core4 are measured on its R-C extracted netlist (Section 6.5).

| cell | generator | width (um) | height (um) | devices |
|---|---|---|---|---|
| aps_pixel | `layout/aps_pixel.tcl` | 12.00 | 12.00 | 1 photodiode, 4 nfet_g5v0d10v5 (M2 as two fingers) |
| aps_array4 | `layout/aps_array4.tcl` | 48.00 | 48.00 | 16 aps_pixel by abutment |
| aps_sample | `layout/aps_sample.tcl` | 12.00 | 112.82 | switch, dummy, 4 cap_mim_m3_1 units |
| aps_column | `layout/aps_column.tcl` | 12.00 | 245.49 | MCL, M4 as four fingers, 2 aps_sample |
| aps_core4 | `layout/aps_core4.tcl` | 101.02 | 293.49 | aps_array4 above four aps_column, MB as ten devices of four fingers in two rings |

### 6.1 Column cells

aps_sample holds, from its top edge, the lines SHB and SH on metal1, the
switch (0.84/0.5) and its dummy (0.42/0.5) with a substrate tap, and below
them the four MiM units of 9.5 x 25.61 um one above the other, 1.20 um apart
(capm.2a asks for 0.84 um). The bottom plates are one metal3 plate on VSS
across the full 12 um width, so that abutted columns join it, and the top
plates are joined on metal4. A metal3 island 1.74 um above the top unit
(capm.11 asks for 1.34 um) takes the top plates down to the OUT lane. The
vertical wiring runs on metal2 under the plate, in the lanes below.

| lane (metal2) | x (um) | net in aps_sample | net in aps_column |
|---|---|---|---|
| VSS | 0.10 to 0.40 | VSS, joined to the plate by via2 | VSS, at the pixel's VSS |
| OUT | 8.40 to 8.70 | OUT, from the switch to the bottom edge | OUTR |
| free | 9.30 to 9.60 | none | OUTS, past the reset branch |
| COL | 10.95 to 11.25 | COL, through the whole cell | COL, at the pixel's COL |

aps_column holds, from its top edge, the line CLP, the clamp MCL, the line
VBN, M4 as four fingers of 12/2 inside a closed p-tap ring with a metal1 ring
over it, the tap contacted at 14 spots of two cuts, the VSS line on the ring's bottom side, the signal branch and the
reset branch, each an aps_sample. The gate of M4 crosses the ring to VBN on
metal2, and its drains join the COL lane on metal2. OUTS leaves the signal
branch on its OUT lane and steps over to the free lane above the reset
branch, so both outputs leave at the bottom edge. The clock lines, VBN and
VSS cross the whole cell on metal1, so four columns abut into a row. The
schematics write M4 with the four fingers of its layout (nf=4), so LVS
compares sizes directly.

### 6.2 Sign-off of the layouts

`signoff run signoff/aps.toml` (a whole run on the committed design) passed
drc, lvs and pex for all four cells, with zero errors in the kit's KLayout
deck and in Magic's full rules, and caught the MiM spacing fault (the gap cut
to 0.60 um) by capm.2a in drc of aps_sample. It gave the areas and the
wiring capacitance below.

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| aps_pixel | 144.0 | 11.7 |
| aps_array4 | 2304.0 | 188.0 |
| aps_sample | 1353.8 | 140.4 |
| aps_column | 2945.9 | 314.1 |

The project's own layout check (`aropixelsizer layoutcheck`, run by `make
test` on the built GDS of aps_column and of aps_core4) finds every diffusion
with gates of the bias length, 2 um, and confirms a closed p-tap ring around
it, with metal1 over the whole ring. On aps_column it finds one ring and
prints the tap ring's outer box as 0.665, 226.155 to 11.335, 240.255 um and
its inner box as 0.835, 226.325 to 11.165, 240.085 um, the boxes that the
generator drew. On aps_core4 it finds 14 diffusions in 6 closed rings (M4 of
each column and the two rows of MB) and confirms that the pixel pitch of
aps_array4 and the column pitch equal the 12.000 um of aps_pixel, that the
array sits on the columns and that each column's COL meets the array's
(offset 0.000 um), as `make layoutcheck` prints.

### 6.3 Extracted column

The storage capacitance of a branch is four MiM units of 9.5 x 25.61 um,
1.9997 pF at typical density, in the schematic and in the extracted column
alike. The extraction adds the wiring on OUTS and OUTR, given below as
`aropixelsizer settling` sums it from the extracted aps_column and as
`aropixelsizer columncap` measures it at tt with an .ac run of the extracted
and the schematic column (1 V at 1 MHz on OUTS). Both were run by `make
settling`.

| figure | OUTS | OUTR |
|---|---|---|
| storage, MiM units at typical density (pF) | 1.9997 | 1.9997 |
| added by the extraction, summed (pF) | 0.1421 | 0.1222 |
| added, in percent of the storage | 7.10 | 6.11 |
| allowance of the sizing (percent) | 15 | 15 |
| at OUTS by .ac at tt, extracted against schematic (pF) | 2.1322 against 1.9903 | |

The .ac difference, 0.1419 pF, lies 0.11% from the sum. Of the 0.1421 pF on
OUTS, 0.1297 pF is to VSS, 6.3 fF to OUTR and 5.6 fF to COL. Most of the part
to VSS is counted twice. Magic's extraction of one unit drawn by the kit's
procedure, alone, gives 22.99 fF between its plates beside the device
(`magic -dnull -noconsole -rcfile <sky130A.magicrc> bench/study/mim_unit.tcl`),
because the kit's technology file places the MiM on its own plane, so the
top plate's metal4 is coupled to the metal3 plate through the MiM. The
device's model already holds that capacitance, so about 92 fF of each
branch is extracted twice, and the extracted figures below are pessimistic.

The settling check ran at ff_hot, the corner where it binds, with the
extracted aps_column in place of its schematic and no allowance
(`tclsh bin/aropixelsizer settling --corner ff_hot --netlist
build/extcolumn/aps_core4.spice --allowance 0`, run by `make settling`),
beside the same command on the schematic.

| figure at ff_hot | limit | schematic | extracted column |
|---|---|---|---|
| signal, dark to floor (uV) | | 0.012 | 0.014 |
| signal, floor to dark (uV) | | 0.083 | 0.066 |
| reset, falling 0.2 V (uV) | | 2.121 | 4.747 |
| reset, rising 0.2 V (uV) | | 0.888 | 1.992 |
| settling_uv, the worst (uV) | at most 50 | 2.121 | 4.747 |
| slew, simulated against C dV / I | 0.75 to 1.33 | 1.209 | 1.211 |

The extracted column meets the 50 uV with the capacitance it adds, which is
half the sizing's allowance, and the schematic with that allowance gave
10.1 uV (Section 5.1). The slew hand value takes, on an extracted column,
the MiM units and the wiring that the extraction adds to OUTS.

The same command ran once outside CI on the extracted column at the eight
crossings of Section 5.5, each with the crossing's options and `--netlist
build/extcolumn/aps_core4.spice --allowance 0`, giving the figures below. The
first pass failed at ss_hot with high passives, where the slew took 1.346
times a hand value of the MiM units alone, past the bound of 1.33. The hand
value then took the added wiring as well, the table was made again, and that
crossing is run by `make settling` as a case of its own.

| crossing | settling_uv (uV) | slew ratio |
|---|---|---|
| tt, -40 C | 0.002 | 1.072 |
| tt, 85 C | 1.436 | 1.103 |
| ss, 27 C | 0.151 | 1.111 |
| ff, 27 C | 0.108 | 1.069 |
| ss_cold, low passives | 0.002 | 0.974 |
| ss_hot, high passives | 6.184 | 1.257 |
| ff_cold, high passives | 0.014 | 1.175 |
| ff_hot, low passives | 0.267 | 0.963 |

### 6.5 Extracted core

aps_core4 is entered for sign-off with its layout, so `signoff run` extracts
it flat with R and C and runs the pixel, readout and lag benches on that
netlist at the five corners. The table below sets the extracted figures of
the CI run on 2 cores of commit 679dc55 (`taskset -c 0,1 .ci/run` on a clean
clone, whose `signoff run signoff/aps.toml` wrote them to its specification
table) beside the schematic's (`signoff sim signoff/aps.toml BENCH --corner
C --schematic`, and the lag of `make lag-accuracy` in Section 3).

| figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain (V/V) | at least 0.75 | schematic | 0.79525 | 0.79046 | 0.78983 | 0.79961 | 0.79549 |
| | | extracted | 0.79513 | 0.79031 | 0.78974 | 0.79947 | 0.79547 |
| swing (V) | at least 1.0 | schematic | 1.33936 | 1.08432 | 1.37054 | 1.28213 | 1.58926 |
| | | extracted | 1.33343 | 1.07907 | 1.36436 | 1.27677 | 1.58234 |
| reset level (V) | | schematic | 2.371386 | 2.196151 | 2.380085 | 2.340649 | 2.531885 |
| | | extracted | 2.366938 | 2.192533 | 2.375503 | 2.336731 | 2.526863 |
| readout noise (uV) | at most 150 | schematic | 80.217 | 68.013 | 91.579 | 74.720 | 83.435 |
| | | extracted | 77.311 | 65.826 | 87.836 | 71.624 | 80.765 |
| hand terms, largest error (%) | at most 25 | schematic | 3.023 | 5.350 | 1.732 | 5.471 | 2.098 |
| | | extracted | 2.603 | 3.354 | 2.785 | 3.251 | 3.108 |
| lag_uv, the worse pattern (uV) | at most 50 | schematic | 0.189 | 0.478 | 0.051 | 0.268 | 0.393 |
| | | extracted | 2.464 | 1.327 | 1.899 | 2.789 | 2.561 |

Every row holds on the extracted block. The reset level is about 4.5 mV
lower than on the schematic and the swing about 5 mV lower with it, and no
run here separates the causes. The swing at ss_cold,
the row at risk, keeps 79 mV of margin. The readout noise falls by about 4%,
because the extraction adds about 10% to the capacitance that the readout
prints at COL (2643 fF against 2389 fF at tt), which narrows the noise band. The wiring
resistors themselves add noise at OUTS that the row does not count: at tt
they carry 77% of the integrated output noise there, mostly the two
resistors between the OUTS port and the storage capacitors, which nothing
filters below 10 GHz (`aropixelsizer readout` prints it as a note). The lag
rises from below 0.5 uV to 1.3 to 2.8 uV, still a twentieth of the limit,
and the accuracy check on the extracted block at ff_hot moved it 0.203 uV
(Section 3).

The extraction gives every contact cut its own resistor, and with the
kit's guard rings (a cut every 0.34 um) the VSS net of aps_core4 came out as
5668 resistors among 245 nodes. One transient of the lag bench on it took
74 s. The rings of M4 and MB and the photodiode's tap are therefore
contacted at spots of two cuts, about every 5 um on the rings and at five
spots on the photodiode's ring, which gives 2319 resistors and 48 s
(signoff's lag deck at tt cut to its first transient, run by hand on each
extraction). The rest of the time is set by the 137 device nodes on VSS that
the extraction keeps.

The faults of the pixel now judge the extracted rows. The table below gives
each fault's result in the same CI run (`signoff run signoff/aps.toml`,
which applies each patch to a copy, rebuilds the layouts and extracts them
again).

| fault | row | figures on the patched copy | result |
|---|---|---|---|
| reset device 2 um long | reset_lag | 1.383 to 1.980 uV | escapes, as the design review expects |
| reset device 2 um long | pixel_swing | 0.848 V at ss_cold, 2 of 5 corners below 1.0 V | caught |
| follower at its minimum width | readout_noise | 160.0 to 206.6 uV | caught |
| follower at its minimum width | follower_gain | 0.7906 to 0.7989 | escapes, because the body effect sets the gain |

The two escapes stand in `signoff/pending` with these figures. A later CI
run of the same design, with the cds bench added (1773 s), gave the same
gain, swing and noise to within 0.11 mV of swing, a lag of 1.827 to 2.740
uV and 0.551 to 2.110 uV under the reset-length fault. Two extractions of
the same layout named the pieces of a net differently, and the lag of the
two runs differed by up to 0.6 uV at a corner. No run here separates that
naming from other causes, and the difference stays well inside the 5 uV of
the accuracy check. The whole CI
run took 1708 s of wall time on cores 0 and 1, of which `signoff run` took
1524 s (868 s for the specification rows and 655 s for the faults), while
other runs of this project used four other cores of the machine.

On the flat netlist the readout finds its devices by connection instead of
by the hierarchy. At the readout point the OUTR nodes are held through 1
ohm and the point is solved at reltol 1e-5, because the storage nodes hang
behind milliohm wiring and an open switch and the operating point did not
converge without both. The pixel bench ran once outside CI on the extracted
block at the eight crossings of Section 5.5 (`tclsh bin/aropixelsizer pixel
OPTIONS --netlist build/extracted/aps_core4.spice`), with the figures below.

| crossing | gain (V/V) | swing (V) | reset level (V) |
|---|---|---|---|
| tt, -40 C | 0.79502 | 1.17729 | 2.263756 |
| tt, 85 C | 0.79287 | 1.47141 | 2.450265 |
| ss, 27 C | 0.79116 | 1.23136 | 2.293643 |
| ff, 27 C | 0.79875 | 1.43785 | 2.442075 |
| ss_cold, low passives | 0.79031 | 1.07907 | 2.192532 |
| ss_hot, high passives | 0.78974 | 1.36435 | 2.375503 |
| ff_cold, high passives | 0.79947 | 1.27674 | 2.336734 |
| ff_hot, low passives | 0.79547 | 1.58238 | 2.526863 |

The pixel holds no kit passive, so the crossed passives move its figures
only through the MiM units of the column, by less than 0.1 mV.

### 6.6 Pictures

The pictures below were drawn from the built GDS in the kit's KLayout
colours by `make pictures` (`$PYTHON_EXE layout/picture.py GDS CELL PNG`).
A cell more than twice as tall as it is wide is turned by 90 degrees, with
its top edge at the left.

![aps_pixel](layout_aps_pixel.png)

![aps_sample, turned with its top at the left](layout_aps_sample.png)

![aps_column, turned with its top at the left](layout_aps_column.png)

![aps_core4, turned with its top at the left](layout_aps_core4.png)

## 7. Matching

The threshold mismatch of the 5 V n-channel device (sky130_fd_pr__nfet_g5v0d10v5) is given here as its Pelgrom constant A_VT, fitted from mismatch runs of the kit's models. Each gate area is simulated once with 400 diode-connected copies of the device in the kit's tt_mm section at 27 C, where every copy draws its own threshold sample, and each copy is fed 100 nA a square. The spread of the gate voltages at that fixed current is the spread of the threshold, and its sample deviation is taken at each area. The deviations are fitted to sigma = A_VT / sqrt(W L) by least squares through the origin, with no offset term, because the kit's mismatch card has no area-independent part. A_VT is that of one device, so the difference of a pair spreads by sqrt(2) times as much.

The figures below were made by `tclsh bin/aropixelsizer match --plot doc/matching_tt.png` at corner tt, with the fixed seeds 101 to 105 given per area in the table. The run took 6 s of wall time.

| W / L (um) | W L (um^2) | seed | sigma of V_GS (mV) | sigma by the kit's card (mV) |
|---|---|---|---|---|
| 0.84 / 0.5 | 0.42 | 101 | 12.193 | 12.653 |
| 2 / 1 | 2 | 102 | 6.069 | 5.798 |
| 4 / 4 | 16 | 103 | 2.016 | 2.050 |
| 8 / 1 | 8 | 104 | 2.900 | 2.899 |
| 48 / 2 | 96 | 105 | 0.855 | 0.837 |

The fit and the hand value are compared in the following table.

| figure | value |
|---|---|
| A_VT, fitted | 8.030 mV um |
| standard error of A_VT | 0.127 mV um (1.58%) |
| A_VT by hand from the kit's card | 8.200 mV um |
| sigma at W / L = 2 / 1 um, fitted | 5.678 mV |
| sigma at W / L = 2 / 1 um, by hand | 5.798 mV |
| ratio of the two | 1.021 |

The hand value is the sigma on vth0 of the delvto mismatch term of the device's model card (8.2 mV, divided there by sqrt(l w mult) with l and w in um) times the section's mismatch factor of 1. The command fails when the fitted and hand sigmas at W / L = 2 / 1 um differ by more than a factor 1.5. With 400 copies an area, each sigma carries a statistical error of about 3.5%, which is the scale of the scatter of the table's runs about the card.

Note that A_beta is not modelled. The kit's mismatch card varies the threshold alone, so current-factor mismatch cannot be taken from these models and is left out of this section.

The figure below shows the five sigmas against 1/sqrt(W L) with the fitted line and the line of the kit's card, from the same run at tt.

![Sigma of V_GS against 1/sqrt(W L) of the 5 V n-channel device at tt](matching_tt.png)

### 7.1 Pedestal

`aropixelsizer pedestal` runs one aps_column, the extracted one unless
`--netlist` names another, with COL held at 1.5 V, VBN from a copy of the
column's bias device at 2 uA and CLP low. Both switches start closed, SHS
opens at 200 ns and SHR at 500 ns, each over the 10 ns edge of the row
timing. A branch's pedestal is the step of OUT minus COL across its edge,
from 1 ns before the edge to 100 ns after it, because on the extracted
column OUTS already sits 84.5 uV below COL with its switch closed, the bias
current's drop along the COL wiring. A negative pedestal has OUT falling
below COL. The estimate of a lone switch is W L Cox (V_SH - V_COL - Vth) / 2
over the storage capacitance, with the drawn 0.84/0.5 um, Cox of 2.977
fF/um2 from the kit's toxe and epsrox, Vth of the closed switch at the
operating point and the MiM units at typical density (1.9997 pF). The check
fails when either branch's pedestal is more than a quarter of its estimate.
The table below was made by `make pedestal` (`tclsh bin/aropixelsizer
pedestal --corner C`).

| corner | signal (mV) | reset (mV) | estimate (mV) | ratio, at most 0.25 | without dummies, ratio |
|---|---|---|---|---|---|
| tt | -0.0514 | -0.0528 | 0.2107 | 0.2505 | 3.24 |
| ss_cold | -0.0468 | -0.0482 | 0.1670 | 0.2889 | 3.42 |
| ss_hot | -0.0600 | -0.0622 | 0.2088 | 0.2976 | 3.60 |
| ff_cold | -0.0540 | -0.0551 | 0.2104 | 0.2617 | 3.75 |
| ff_hot | -0.0449 | -0.0459 | 0.2515 | 0.1825 | 2.57 |

The check misses at four corners on the extracted column and stands in
`signoff/pending`. The schematic column gives pedestals of +0.009 to
+0.017 mV and ratios of 0.043 to 0.082 (`--netlist
netlist/aps_column.spice`), so the extraction adds about -60 uV a branch.
The extracted netlist couples each OUT more to its clock line than to its
inverse (OUTS to SHS 92 aF against OUTS to SHSB 52 aF, and OUTR to SHR 92 aF
against 50 aF to SHRB), which points to the layout of the SH lines in
aps_sample and aps_column, and no mend has been tried yet. The last column
is a second simulation of the same run with the dummies removed from a copy
of the netlist. A lone switch gives 2.6 to 3.8 times the estimate, because
the estimate holds half the channel charge only and the switch's overlap
and fringe coupling to OUT (about 0.27 fF) adds as much again. The dummy
cancels that coupling.

### 7.2 CDS offset

The cds bench (`bench/cds.sp`) holds one extracted aps_column with COL
driven at 1.5 V, CLP low and VBN from a diode-connected 48/2 device of four
fingers fed 2 uA. It covers the SHS and SHR windows only, each 0.4 us with
the 10 ns edges of the row timing, because the switch's on-resistance of
4.4 to 9.5 kohm and the 2 pF give a time constant of at most 19 ns. Both
storage capacitors start at the column level, since the 6.3 fF between OUTS
and OUTR of the extracted column otherwise lifts OUTS by 4.3 mV while OUTR
charges. The bench prints `offset_mv`, OUTR minus OUTS after the second
switch opens, and the row cds_offset takes its sigma over 40 mismatch
samples at each corner. The table below was made by `signoff sim
signoff/aps.toml cds --corner C --samples 40`, and the mean from the 40
run logs.

| corner | sigma (mV), at most 1.0 | mean (mV) |
|---|---|---|
| tt | 0.00599 | 0.0830 |
| ss_cold | 0.00555 | 0.0817 |
| ss_hot | 0.00669 | 0.0821 |
| ff_cold | 0.00674 | 0.0841 |
| ff_hot | 0.00531 | 0.0842 |

These figures hold with COL driven by a source, where the row holds with a
margin of about 150. In a row read the pixel's follower drives COL, which
gives a larger sigma, and no run here measures that case. On the schematic
column at tt the sigma is 0.00605 mV and the mean -0.0005 mV, so the mean of
0.083 mV is an effect of the layout whose cause has not been found. Removing
the dummies (the fault `dummy_offset`, run on a patched copy with the same
command) gives a sigma of 0.00344 mV and a mean of 0.0783 mV at tt, and
0.0031 to 0.0040 mV and 0.0761 to 0.0803 mV at the other corners. The sigma
falls, which suggests that the dummies' own mismatch adds to the difference
of the two branches, though no run here separates it. The row sees only that
difference, so the fault escapes the row as the design review expects. What
the dummies remove is each branch's own pedestal, which the pedestal check
of Section 7.1 judges. A tighter run of one sample (reltol 1e-8, 0.5 ns
largest step) moved the offset by 0.15 uV. `tclsh bin/aropixelsizer cds
--seed 41` draws the 40 samples from another seed and gave a sigma of
0.00739 mV and a mean of 0.0847 mV, and with `--seed 1` it gives the
signed-off figures at tt exactly.

The hand prediction of the offset sigma from A_VT, the switch's channel
charge and the storage capacitance is not built yet.
