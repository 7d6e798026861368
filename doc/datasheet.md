<!-- ----------------------------------------------------------------------------
     datasheet.md  measured figures of the pixel and its column
     ---------------------------------------------------------------------------- -->

# aropixelsizer datasheet

## 1. Scope

This datasheet gives the figures that have been measured so far, each with the
run that made it. The pixel and the 4 x 4 array are measured on their
extracted netlists, and are described in the pixel note. The column cells
(aps_sample, aps_column and the central block aps_core4) exist as schematics
only, so the lag is measured on the schematic of aps_core4. The readout and the
other sections of the specification come with their blocks, and until then
their rows stand in `signoff/pending`.

## 2. Reset noise

The reset noise of the 1 us pseudo-flash reset is predicted by eqs. (9) and
(13) of *Analysis of Temporal Noise in CMOS Photodiode Active Pixel Sensor*, as
the reset noise note describes. The figures below were made by
`signoff run signoff/aps.toml` on the extracted pixel. The bench column names
the command bench of the run (`tclsh bin/aropixelsizer resetnoise` or
`tclsh bin/aropixelsizer tranref`, one run each corner). Ratios are of kT/C of
PD at the end of reset.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ratio, eq. (9) with the shot source | resetnoise | 0.40 to 0.60 | 0.82265 | 0.83295 | 0.81195 | 0.83654 | 0.81177 |
| m, slope factor of the source conductance | resetnoise | | 1.6417 | 1.6630 | 1.6197 | 1.6703 | 1.6192 |
| ratio_kit, eq. (9) with the kit source | resetnoise | | 0.53791 | 0.52339 | 0.54609 | 0.52693 | 0.55141 |
| ratio_eq13, eq. (13) | resetnoise | 0.40 to 0.60 | 0.50000 | 0.50000 | 0.50000 | 0.50000 | 0.50000 |
| hard_error_pct (%) | resetnoise | at most 5 | 0.727 | 1.694 | 0.168 | 2.936 | 0.755 |
| overdriven reset, eq. (9) with the kit source | resetnoise | | 0.73804 | 0.72006 | 0.76225 | 0.67826 | 0.74349 |
| overdriven reset, integrated .noise | resetnoise | | 0.74344 | 0.73246 | 0.76097 | 0.69878 | 0.73792 |
| error_pct, eq. (9) against transients (%) | tranref | at most 20 | 5.630 | 5.587 | 6.631 | 5.690 | 6.945 |
| variance of 1000 transient endpoints | tranref | | 0.86896 | 0.87949 | 0.86579 | 0.88414 | 0.86815 |
| floor_pct, seed 1 rerun (% of the variance) | tranref | at most 1 (own check) | 0.1603 | 0.1664 | 0.1892 | 0.1156 | 0.1383 |
| C of PD at the end of reset (fF) | resetnoise | | 28.984 | 32.059 | 32.078 | 25.938 | 25.954 |
| C of PD, overdriven, by .ac at 10 MHz (fF) | resetnoise | | 26.520 | 28.630 | 29.030 | 23.691 | 23.986 |
| reset level (V) | resetnoise | | 2.38927 | 2.21224 | 2.39695 | 2.36271 | 2.55503 |
| t1 after RST rises (ns) | resetnoise | | 104.210 | 104.073 | 106.273 | 102.765 | 103.940 |
| tth (ns) | resetnoise | | 1.1143 | 0.9674 | 1.8774 | 0.5955 | 1.1302 |
| W at the end of the flash | resetnoise | at most 1e-6 (own check) | 3.0e-9 | 2.0e-9 | 2.4e-9 | 5.9e-9 | 6.0e-9 |

The shot-source ratio misses its row at every corner, because the kit's
weak-inversion slope factor m puts it near m/2. The row stays in
`signoff/pending`, and the reset noise note records the analysis and three
attempts at the length of the reset device. The kit-source ratio is printed
beside it and never in its place.

The plot below shows V(PD) and the integrand of eq. (9) with the shot source
against time at tt, from the dark start. It was made by `make plots`, which
runs `tclsh bin/aropixelsizer resetnoise --corner tt --plot
doc/reset_noise_tt.png` on the extracted pixel with the kit's tt library
section.

![V(PD) and the eq. (9) integrand during the pseudo-flash reset at tt](reset_noise_tt.png)

Each run prints its speed. In the same sign-off run, at tt, the resetnoise
bench took 1.80 s of wall time, 1.24 s of it in 3 ngspice runs, and the
tranref bench took 43.31 s, 43.18 s of it in 2 ngspice runs.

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

The table below was made by `signoff run signoff/aps.toml`, lag bench held to
the schematic of aps_core4, one run each corner. Each run takes about 5 s.

| figure (uV) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| lag, pattern same | | 0.021 | 0.493 | 0.179 | 0.185 | 0.536 |
| lag, pattern opposite | | 0.205 | 0.089 | 0.262 | 0.003 | 0.074 |
| lag_uv, the worse | at most 50 | 0.205 | 0.493 | 0.262 | 0.185 | 0.536 |
| rerun at reltol 1e-7 and half the step, largest change | at most 5 (own check) | 0.124 | 0.491 | 0.227 | 0.143 | 0.461 |

The last line was made by `make lag-accuracy`, which runs
`tclsh bin/aropixelsizer lagaccuracy` at each corner. Every lag here is below
the accuracy of the bench, so the figures show that the row holds with a
margin of about 100, and not how the lag is shared between the patterns.

### 3.1 Bitline study

The table below gives the lag against a capacitance added on every column, at
ff and 85 C and at ss and -40 C, with the clamp and with CLP held low. It was
made by `tclsh bench/study/lag_bitline.tcl`, which runs
`tclsh bin/aropixelsizer lag --corner C --bitline F [--clamp off]` on the
schematic of aps_core4 with the kit's library section and the corner's
passives. The 0 pF column is the bench as signed off.

| lag_uv (uV) at added pF | 0 | 0.1 | 0.2 | 0.3 | 0.5 | 0.7 | 1.0 |
|---|---|---|---|---|---|---|---|
| ff_hot, clamp | 0.626 | 0.460 | 0.286 | 0.395 | 1.029 | 0.746 | 0.609 |
| ff_hot, no clamp | 0.800 | 30.835 | 363.982 | 1513.730 | 5881.478 | 11959.342 | 22736.021 |
| ss_cold, clamp | 0.112 | 0.585 | 1.165 | 0.560 | 0.371 | 0.845 | 0.676 |
| ss_cold, no clamp | 0.077 | 1.203 | 40.019 | 175.388 | 911.436 | 2152.932 | 4644.219 |

With the clamp, every bitline up to 1 pF holds the row, so the largest bitline
that holds 50 uV is above the sweep. Without it, the largest is 0.1 pF at ff
and 85 C and 0.2 pF at ss and -40 C. The bias current of 2 uA moves about
0.2 pC in the 0.1 us flash, which pulls a column of 1.2 to 1.4 V down only
when the bitline is below about 0.15 pF, and that hand figure lies between the
last passing and the first failing point at ff and 85 C. The plot below shows
the same table.

![Lag against added bitline capacitance, bench/study/lag_bitline.tcl](lag_bitline.png)

The widest tile was studied on a 16 x 16 tile (16 columns of 16 rows, one
VBN, the ten MB devices and 20 uA), with 1, 4 or all 16 columns switching and
the others left dark in both frames. The table below was made by
`tclsh bench/study/lag_tile.tcl`, two transients a deck of 44 to 62 s each.

| lag_uv (uV), columns switching | 1 | 4 | 16 |
|---|---|---|---|
| ff_hot | 0.317 | 0.057 | 0.522 |
| ss_cold | 0.440 | 0.090 | 0.153 |
| tt | 0.107 | 0.125 | 0.296 |

The widest tile studied, 16 columns, holds the row, so the budget that the
16 x 16 tile needs is met by the clamp and the ten-device MB. Every figure of
the tile study lies below 1 uV, the accuracy of the bench, so it does not show
a trend with the number of columns.

### 3.2 Waveforms over the reset

The plot below shows V(PD) of the measured pixel, COL of its column and VBN
from 2.9 to 4.5 us at ff and 85 C, for the dark and the bright previous frame
of the pattern "same". It was made by `tclsh bench/study/lag_trace.tcl`, which
runs `tclsh bin/aropixelsizer lag --corner ff_hot --trace` on the schematic of
aps_core4. The clamp holds COL at VSS from 3.0 to 3.1 us after either frame, and it is
released in the flash's last 10 ns edge, before RSTD rises.
VBN dips to about 0.73 V when the dark columns are clamped and kicks to about
0.81 V when the clamp releases, and it has settled by 3.15 us, well before RST
falls at 4 us.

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

The tables below were made by `signoff run signoff/aps.toml` (schemes bench,
one run each corner) at tt and at ff_hot, the corner of the largest change.

| tt | ratio | ratio, kit source | m | lag (uV) | reset level (V) | swing (V) |
|---|---|---|---|---|---|---|
| standard | 0.81923 | 0.53946 | 1.6368 | 29360.833 | 2.40188 | 1.33336 |
| overdriven | 1.00000 | 0.73804 | | 0.711 | 3.25901 | 2.46122 |
| pmos | 1.00000 | 0.71611 | | 3.274 | 3.33267 | 2.61098 |
| flash | 0.82265 | 0.53791 | 1.6417 | 0.012 | 2.36802 | 1.30094 |

| ff_hot | ratio | ratio, kit source | m | lag (uV) | reset level (V) | swing (V) |
|---|---|---|---|---|---|---|
| standard | 0.80764 | 0.55320 | 1.6131 | 33047.724 | 2.56650 | 1.58465 |
| overdriven | 1.00000 | 0.74349 | | 0.267 | 3.24966 | 2.55419 |
| pmos | 1.00000 | 0.71969 | | 25.109 | 3.33368 | 2.73028 |
| flash | 0.81177 | 0.55141 | 1.6192 | 0.019 | 2.52821 | 1.54452 |

The change of the flash ratio from the standard ratio, flash_change_pct, is
given below for every corner (limit at most 10%).

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| flash_change_pct (%) | 0.418 | 0.325 | 0.477 | 0.322 | 0.512 |

The overdriven and pMOS resets end in the linear region, where the shot
source reduces to 4kT gds, so eq. (9) gives exactly kT/C there, which is the
hand value, and m is no subthreshold slope for them. The standard reset from
a dark start goes on charging PD in weak inversion for a second 1 us, so its
lag is close to the hand value m Vt ln 2, 29.3 mV at tt against 29.4 mV
measured (checked by the test `schemes-hand-values` on the schematic). The
flash reset erases the previous frame, so its lag is at the simulator's floor,
and its ratio stays within 0.6% of the standard ratio at every corner, because
both resets end in the same weak-inversion charging with the same m.

The noise against the RST high level of the flash scheme (2.6, 2.9 and 3.3 V at
tt) is recorded in the reset noise note, Section 3. A lower level raises m and
the ratio (0.840 at 2.6 V) and costs 0.55 V of swing, so RST stays at 3.3 V.

In the same sign-off run, at tt, the schemes bench took 9.86 s of wall time,
7.23 s of it in 6 ngspice runs (one a scheme, the kit noise table and the
follower sweep).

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
lands 27.9 mV higher than after a bright frame with the standard reset, and
0.047 uV higher with the pseudo-flash reset.

![V(PD) over two frames, standard and pseudo-flash reset](frames_tt.png)
