<!-- ----------------------------------------------------------------------------
     datasheet.md  measured figures of the pixel and its column
     ---------------------------------------------------------------------------- -->

# aropixelsizer datasheet

## 1. Scope

This datasheet gives the figures that have been measured so far on the
extracted cells, each with the run that made it. The pixel and the 4 x 4 array
are described in the pixel note. The column, the readout and the other
sections of the specification come with their blocks, and until then their
rows stand in `signoff/pending`.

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
