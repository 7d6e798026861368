<!-- ----------------------------------------------------------------------------
     reset_noise.md  reset noise of the pixel by eqs. (9) and (13)
     ---------------------------------------------------------------------------- -->

# Reset noise of aps_pixel

## 1. Method

The tool predicts the mean-square noise left on PD at the end of the 1 us
pseudo-flash reset with eq. (9) and eq. (13) of *Analysis of Temporal Noise in
CMOS Photodiode Active Pixel Sensor* (Section III), in the notation of the
architecture (Section 5.1). `aropixelsizer resetnoise` finds the reset device by
its connections (gate on RST, one diffusion on PD), resets the pixel in a
testbench of its own and reads the trajectory of the reset device on a 1 ns
grid. The testbench holds SEL high and loads COL with a copy of the column's
bias device (M4 at 48/2 in the schematic of aps_column, written as four
fingers of 12/2 as its layout draws it), whose gate is held by a
diode-connected copy fed the column's current of 2 uA (the 20 uA into IBN
over 10). It has no column clamp. It precharges PD through a switch that
opens 50 ns before RST rises. The transients use Gear's rule at reltol
1e-6, because the trapezoidal rule stopped on a vanishing time step where the
follower turns on again at the end of the flash. That was seen at some
corners and crossings with an earlier version of the tool, and no option of
the present tool selects the trapezoidal rule. Three ngspice runs are made at
each corner, as listed below.

| run | contents |
|---|---|
| resetnoise_flash | pseudo-flash reset from a bright start (PD at 0.5 V), then from the reset level that it reached (the dark start) |
| resetnoise_overdriven | reset with RST at 5.0 V and RSTD at 3.3 V from the dark start, and at its steady state an .ac point and a .noise sweep of PD |
| resetnoise_kit | one copy of the reset device a bias point, each with its own sense source, for the kit's channel noise against V(PD) |

Eq. (9) is integrated backwards from the end of reset. Over each 1 ns step the
conductance g = gm + gmbs + gds and the PSD are held at the mean of the step's
ends and the step is solved exactly, so the integrator is stable at any step.
C is the charge that the reset device delivers over the last 100 ns of the
reset divided by the rise of V(PD) over the same time. At tt this C is
28.978 fF on the extracted pixel (`tclsh bin/aropixelsizer resetnoise --corner
tt`). The unit test `resetnoise-capacitance-ac` checks that it agrees with the
.ac capacitance of PD at the same bias within 2%. The ratio is the
frame-to-frame fixed point v2_new / (1 - W(0)) over kT/C. For the pseudo-flash
reset W(0) underflows to zero, so the fixed point equals v2_new.

The shot source 2 q Id coth(q Vds / 2kT) is integrated over the whole reset
window. The kit source is integrated from the end of the flash, because the
table is taken with the drain high and does not hold while RSTD is low. W at
that point is printed as `w_flash` and must be below 1e-6, which bounds the
part left out. The tool stops when the kit returns a density that is not
positive at a bias point of the table.

Eq. (13) takes t1 where the gate-source voltage of the reset device against PD
falls through its threshold voltage after the flash, and tth = C Vt / Ith with
Ith the drain current at t1.

For the overdriven reset, C is the quasi-static capacitance of PD taken from
the .ac admittance at 10 MHz, because the transient settles early in the
reset and has no charging current left at its end. The .noise density of the reset
channel (the kit's `id` entry of the device) is integrated from 1 kHz to
10 THz, each step a power law, as ngspice integrates its own totals.

## 2. Transient reference

`aropixelsizer tranref` checks eq. (9) with the shot source against transient
noise simulation. The dark-start trajectory of the first run gives the shot
PSD S(t) on the 1 ns grid, and its square root is replayed as a table in a
B-source that scales a unit white-noise source into a current into PD. 25
copies of the testbench, each with its own pixel, column load and noise source,
run in one transient, and 40 seeds (1 to 40) run in one ngspice session, so the
variance is taken over 1000 endpoints with a standard error near 4.5%.

The unit source is ngspice's `trrandom` (Gaussian), each sample held for
20 ns with a variance of 1 / (2 x 20 ns), which is a one-sided PSD of 1 per Hz
well below 25 MHz. `trnoise` was the plan, but in ngspice 45 its samples change
from one session to the next and do not repeat after `setseed`, so no run could
be repeated for the floor check.

The hold time of 20 ns changes eq. (9) little, because about 99% of the noise
that is left at the end of reset is made where C/2g is 50 ns or longer. That
share is 98.8% at tt, ss_cold and ff_hot, computed outside the tool from the
integrand and W that `tclsh bin/aropixelsizer resetnoise --corner C --trace
FILE` writes with the present column load. Replacing white noise by holds of
20 ns in the eq. (9) integrand lowered the result by 0.02 to 0.04%, depending
on where the holds fall. That figure was computed outside the tool from the
traces of the same command at the same corners while the testbench still
loaded COL with its own 16/4 device (Section 5), and it was not made again.

The unit test `tranref-scaling-ktc` checks the scaling of the unit source
against kT/C of a 100 kohm resistor and a 1 pF capacitor, with 200 copies and
20 seeds, within four standard errors of the variance (8.9%).

The numerical floor is checked in the same session by seed 1 again at
reltol 1e-7, half the time step and the trapezoidal rule, whose endpoints must
move by less than 1% of the variance in mean square (`floor_pct`). The rerun
uses the trapezoidal rule, because Gear's rule at reltol 1e-7 stopped on a
vanishing time step where RSTD rises at ss and -40 C with an earlier version
of the tool. The trapezoidal rule adds no numerical damping, so the rerun also
bounds the damping of Gear's rule in the reference runs.

## 3. The ratio row

Eq. (9) with the shot source cannot meet the reset noise ratio row with this
kit. In weak inversion the kit's nfet_g5v0d10v5 has a source conductance
g = Id / (m Vt). While the reset device charges PD, C dV/dt = Id, so the
exponent of W is 2 (V(tr) - V(t)) / (m Vt), and eq. (9) with S = 2 q Id gives

    v2(tr) = (m / 2) (kT / C) (1 - exp(-2 (V(tr) - V(t1)) / (m Vt)))

which is m/2 of kT/C once PD has risen a few m Vt in weak inversion. The paper's
device physics gives m = 1 and so the ratio of 0.5. The kit gives m between
1.62 and 1.67 at the five corners, so the ratio lies between 0.81 and 0.84
(`signoff sim signoff/aps.toml resetnoise --corner C` at each corner, the
resetnoise bench of sign-off on the extracted pixel, as the datasheet gives in
Section 2). A ratio of 0.60 would need m of 1.2, which
a thick-oxide device does not reach.

Three attempts were made at the length of the reset device, on the schematic at
tt and 27 C. Each figure below was made by `tclsh bin/aropixelsizer resetnoise
--corner tt --netlist netlist/aps_pixel.spice --reset-length L` with the kit's
tt library section and typical passives, and `make attempts` records each run
in full.

| L (um) | ratio | m | m/2 | ratio_kit | reset level (V) | hard_error_pct |
|---|---|---|---|---|---|---|
| 0.5 | 0.82235 | 1.6412 | 0.82060 | 0.53798 | 2.39295 | 6.959 |
| 1 | 0.79299 | 1.5898 | 0.79490 | 0.52752 | 2.15881 | 2.733 |
| 4 | 0.77915 | 1.5705 | 0.78525 | 0.61734 | 2.04450 | 0.339 |

A longer device lowers m a little and the ratio with it, but the ratio stays
above 0.77, and the reset level falls by 234 mV at 1 um and 348 mV at 4 um,
which the swing cannot spare. The reset device therefore stays at 0.5 um and
the row stays in `signoff/pending` with its figure. The kit-source ratio is
printed beside it and never in its place.

Three further attempts were made at the high level of RST, because m depends on
the body bias of the reset device at the end of reset. Each figure below was
made by `tclsh bin/aropixelsizer schemes --corner tt --rst-high V` on the
extracted pixel with the kit's tt library section and typical passives. The
ratio is the pseudo-flash scheme's, at the frame-to-frame fixed point, and the
reset level and swing are taken at the end of the SHR sample, 3 us after RST
falls.

| RST high (V) | ratio | m | m/2 | ratio_kit | reset level (V) | swing (V) |
|---|---|---|---|---|---|---|
| 2.6 | 0.84017 | 1.6766 | 0.83830 | 0.51880 | 1.77598 | 0.786 |
| 2.9 | 0.83336 | 1.6631 | 0.83155 | 0.52697 | 2.02952 | 1.020 |
| 3.3 | 0.82264 | 1.6417 | 0.82085 | 0.53792 | 2.36822 | 1.335 |

A lower RST level ends the reset at a lower PD, where the source-body voltage is
smaller and m larger, so the ratio rises and the swing falls by about 0.55 V
at 2.6 V. The pixel keeps RST at 3.3 V, which the swing row needs, and the
six attempts show the row out of reach by m/2 with this kit.

## 4. Known limits

The overdriven comparison uses one capacitance for PD, which the .ac point at
10 MHz gives (24.300 fF on the schematic pixel at L = 0.5 um, `hard_c_ff` of
the first attempt above). Near the pole of the overdriven reset the follower
stops bootstrapping its gate capacitance, so C of PD rises there. The lumped
eq. (9) therefore reads high on the schematic by 6.959% at L = 0.5 um
(hard_error_pct of the first row of the table above), which would miss the 5%
row. On the extracted pixel the wiring resistance of PD raises the noise that
the far part of PD sees above 1 GHz, and the two effects nearly cancel
(hard_error_pct of 0.152 to 2.481 at the five corners, datasheet, Section 2).
That resistance is 380 ohm from the reset device (366.8 and 13.4 ohm in series
in the netlist that `make extracted` writes). The signed-off figures are those
of the extracted pixel. The schematic case is kept as a listed miss of the unit
tests.

## 5. Column load

Until the change that Section 1 describes, the testbench loaded COL with a
16/4 device of its own, mirrored from a diode-connected 16/4 copy fed 2 uA,
while the column had been sized with M4 at 48/2. The table below gives the
figures at tt with each load, on the extracted pixel. The 16/4 figures were
made with the tool before the change, by `signoff run signoff/aps.toml` and by
hand with `tclsh bin/aropixelsizer BENCH --corner tt`. The 48/2 figures were
made with M4 written as four fingers of 12/2, as the schematic of aps_column
now holds it. Those of the resetnoise, tranref and schemes benches were made
by `signoff sim signoff/aps.toml BENCH --corner tt`, and those of the frames
command by `tclsh bin/aropixelsizer frames --corner tt`.

| figure | bench | 16/4 load | 48/2 load |
|---|---|---|---|
| ratio, eq. (9) with the shot source | resetnoise | 0.82265 | 0.82264 |
| ratio_kit | resetnoise | 0.53791 | 0.53792 |
| C of PD at the end of reset (fF) | resetnoise | 28.984 | 28.978 |
| reset level (V) | resetnoise | 2.38927 | 2.38946 |
| t1 after RST rises (ns) | resetnoise | 104.210 | 104.042 |
| W at the end of the flash | resetnoise | 3.0e-9 | 5.3e-9 |
| overdriven reset, eq. (9) with the kit source | resetnoise | 0.73804 | 0.73804 |
| overdriven reset, integrated .noise | resetnoise | 0.74344 | 0.73917 |
| C of PD, overdriven, by .ac at 10 MHz (fF) | resetnoise | 26.520 | 26.558 |
| hard_error_pct (%) | resetnoise | 0.727 | 0.152 |
| lag_start_uv (uV) | resetnoise | 0.069 | 1.085 |
| error_pct, eq. (9) against transients (%) | tranref | 5.630 | 5.614 |
| floor_pct (% of the variance) | tranref | 0.1603 | 0.0418 |
| swing, standard reset (V) | schemes | 1.33336 | 1.36695 |
| swing, flash reset (V) | schemes | 1.30094 | 1.33476 |
| lag, flash reset (uV) | schemes | 0.012 | 0.097 |
| lag, standard reset (uV) | frames | 27892.909 | 27812.337 |
| lag, flash reset (uV) | frames | 0.047 | 0.941 |

The noise of the pseudo-flash reset did not move. At the five corners (the
same commands with `--corner C`) the shot-source ratio and the kit-source
ratio changed by at most 1e-5, m by at most 1e-4, C of PD fell by 0.01 to
0.02% and the reset level rose by 0.11 to 0.30 mV, so the analysis of
Section 3 stands. The transient reference moved by at most 0.019 points of
error_pct, and its floor fell from 0.116 to 0.189% of the variance to 0.032
to 0.061%, for a reason that no run here has shown.

The overdriven comparison moved more. Eq. (9) of the overdriven reset is
the same at every corner, while the integrated .noise fell by 0.46 to 0.65%
and the .ac capacitance rose by 0.09 to 0.20%. The column load therefore
enters the comparison through the .noise and .ac of PD, by way of the
follower, whose bootstrapping of its gate capacitance Section 4 describes.
At the five corners hard_error_pct now lies between 0.152 and 2.481 on the
extracted pixel, where it lay between 0.168 and 2.936. On the schematic pixel
at L = 0.5 um it rose from 6.210 to 6.959 (`make attempts`). The probes of
Section 5.1 changed it as well (0.129 to 2.381 at ff and 85 C).

The schemes bench sweeps the follower floor with the same load. The floor
under the flash reset level (the level less the swing) fell from 1.06708 to
1.03345 V at tt, and the swings of the standard and flash resets rose by about
34 mV with it. The swings of the overdriven and pMOS resets, taken under their
own levels, fell by 10.2 and 20.3 mV.

### 5.1 Lag from the bright and dark starts

`lag_start_uv` is the magnitude of the difference of the reset levels of the
dark and the bright start of the resetnoise_flash run. It is printed beside
the judged figures and never judged. The lag row is judged on the lag bench
(datasheet, Section 3) and not on this testbench. With the 48/2 load it rose
11 to 16 times at tt, ss_hot and ff_hot, and from 0.001 uV to 0.115 and
0.303 uV at the two cold corners, as the table below gives (resetnoise bench,
16/4 figures by the tool before the change, 48/2 figures with M4 as four
fingers by `signoff sim signoff/aps.toml resetnoise --corner C`).

| lag_start_uv (uV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 16/4 load | 0.069 | 0.001 | 0.197 | 0.001 | 0.374 |
| 48/2 load | 1.085 | 0.115 | 2.224 | 0.303 | 4.607 |

The lag comes from the bias node VBN of the load. Before the reset, COL stands
at the follower's output in the dark start (1.415 V at ff and 85 C) and at 1.9
mV in the bright start, because a PD of 0.5 V turns the follower off. During
the 0.1 us flash the follower is off and the bias device alone pulls COL down,
and in the dark start the fall of COL pulls VBN down through the gate
capacitance of M4. VBN is restored only by the diode-connected copy at 2 uA,
and it is still low when RSTD rises. After the flash the follower recharges
COL against a load current that differs between the starts until VBN settles,
and the difference reaches PD through the follower, the one path from the load
to PD. The weak-inversion charging that follows then shrinks the difference of
PD as it shrinks a charge left on PD, by the square root of W of eq. (9).

The table below shows this at ff and 85 C, with times after RST rises (the
flash ends at 100 ns). It was made by ngspice on a copy of the
resetnoise_flash deck of `tclsh bin/aropixelsizer resetnoise --corner ff_hot`,
run in the same way with COL and VBN saved, which gives the same
lag_start_uv of 4.607 uV. The differences are dark start less bright start,
and W is that of the dark start (`--trace`).

| time (ns) | COL, dark start (V) | VBN difference (mV) | PD difference (uV) | PD difference times the square root of W (uV) |
|---|---|---|---|---|
| 20 | 0.31617 | -21.064 | | |
| 50 | 0.01118 | -20.589 | | |
| 100 | 0.00023 | -0.856 | -0.38 | |
| 110 | 1.18389 | -0.199 | -96.63 | -1.446 |
| 120 | 1.24634 | -0.065 | -106.78 | -3.071 |
| 150 | 1.30074 | -0.004 | -70.38 | -4.473 |
| 200 | 1.32865 | 0.000 | -39.41 | -4.677 |
| 1000 | 1.41474 | 0.000 | -4.61 | -4.607 |

VBN of the dark start falls to 27.6 mV below that of the bright start (0.650
V) 37 ns into the flash, and it is 0.856 mV low when RSTD rises. PD of the
dark start ends 4.61 uV below that of the bright start. From 200 ns on, the
difference times the square root of W stays between 4.61 and 4.68 uV, so the
difference is set in the first 100 ns after the flash, while VBN settles. The
same copy of the deck with the two load lines put back to 16/4 (no diffusion
areas given) gives 0.374 uV, the figure of the tool before the change. There
VBN sits at 0.772 V, COL of the dark start is at 2.7 mV 50 ns into the flash
against 11.2 mV with the 48/2 device, and VBN is 0.105 mV low when RSTD rises,
8 times less.

The table below gives four runs of
`tclsh bin/aropixelsizer resetnoise --corner ff_hot`, the first on the tool as
committed and the others on a scratch copy of the tool whose load was changed
as the first column gives, and one run each of frames and schemes on the
copy with the buffer. The buffer is an ideal voltage-controlled voltage
source of gain 1. None of these changes is in the tool. Every run was made
with M4 written as four fingers.

| load | command | lag_start_uv or lag_flash_uv (uV) | hard_error_pct (%) |
|---|---|---|---|
| as committed, 2 uA | resetnoise, ff_hot | 4.607 | 1.224 |
| 4 uA into the diode-connected copy | resetnoise, ff_hot | 0.002 | 0.129 |
| 1 uA into the diode-connected copy | resetnoise, ff_hot | 202.060 | 2.381 |
| M4's gate driven from the copy's gate by a unity voltage buffer | resetnoise, ff_hot | 0.005 | 1.539 |
| M4's gate driven by the buffer | frames, tt | 0.004 (0.941 as committed) | |
| M4's gate driven by the buffer | schemes, ff_hot | 0.030 (0.571 as committed) | |

With VBN held by the buffer, the lag of the flash reset falls to 0.004 to
0.030 uV in all three benches, so the kick of VBN is nearly its whole cause.
Doubling the current removes the lag, and halving it leaves COL and VBN
unsettled when the flash ends (COL of the dark start 8.3 mV above that of the
bright start and VBN 19.3 mV low, same copy of the deck at 1 uA), and the lag
grows to 202 uV. The lags of the flash reset in the frames and schemes benches
(datasheet, Section 4) rose for the same reason, as the buffer shows. The
schemes bench clamps COL to VSS during the flash, and there the fall of COL
pulls VBN down in the same way.