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
grid. The testbench holds SEL high, loads COL with a 16/4 mirror of 2 uA, and
precharges PD through a switch that opens 50 ns before RST rises. The
transients use Gear's rule at reltol 1e-6, because the trapezoidal rule
stopped on a vanishing time step where the follower turns on again at the
end of the flash. That was seen at some corners and crossings with an earlier
version of the tool, and no option of the present tool selects the
trapezoidal rule. Three ngspice runs are made at each corner, as listed
below.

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
28.98 fF on the extracted pixel (`tclsh bin/aropixelsizer resetnoise --corner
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
that is left at the end of reset is made where C/2g is 50 ns or longer.
Replacing white noise by holds of 20 ns in the eq. (9) integrand lowers the
result by 0.02 to 0.04%, depending on where the holds fall. Both figures were
computed from the integrand and W that
`tclsh bin/aropixelsizer resetnoise --corner C --trace FILE` writes, at tt,
ss_cold and ff_hot, by a calculation outside the tool.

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
(`signoff run signoff/aps.toml`, resetnoise bench on the extracted pixel, as
the datasheet gives in Section 2). A ratio of 0.60 would need m of 1.2, which
a thick-oxide device does not reach.

Three attempts were made at the length of the reset device, on the schematic at
tt and 27 C. Each figure below was made by `tclsh bin/aropixelsizer resetnoise
--corner tt --netlist netlist/aps_pixel.spice --reset-length L` with the kit's
tt library section and typical passives, and `make attempts` records each run
in full.

| L (um) | ratio | m | m/2 | ratio_kit | reset level (V) | hard_error_pct |
|---|---|---|---|---|---|---|
| 0.5 | 0.82236 | 1.6412 | 0.8206 | 0.53797 | 2.3927 | 6.210 |
| 1 | 0.79297 | 1.5898 | 0.7949 | 0.52755 | 2.1587 | 2.046 |
| 4 | 0.77911 | 1.5704 | 0.7852 | 0.61748 | 2.0444 | 0.284 |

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
| 2.6 | 0.84017 | 1.6766 | 0.8383 | 0.51879 | 1.7758 | 0.750 |
| 2.9 | 0.83337 | 1.6632 | 0.8316 | 0.52696 | 2.0294 | 0.984 |
| 3.3 | 0.82265 | 1.6417 | 0.8209 | 0.53791 | 2.3680 | 1.301 |

A lower RST level ends the reset at a lower PD, where the source-body voltage is
smaller and m larger, so the ratio rises and the swing falls by about 0.55 V
at 2.6 V. The pixel keeps RST at 3.3 V, which the swing row needs, and the
six attempts show the row out of reach by m/2 with this kit.

## 4. Known limits

The overdriven comparison uses one capacitance for PD, which the .ac point at
10 MHz gives (24.26 fF on the schematic pixel at L = 0.5 um, `hard_c_ff` of
the first attempt above). Near the pole of the overdriven reset the follower
stops bootstrapping its gate capacitance, so C of PD rises there. The lumped
eq. (9) therefore reads high on the schematic by 6.2% at L = 0.5 um
(hard_error_pct of the first row of the table above), which would miss the 5%
row. On the extracted pixel the wiring resistance of PD raises the noise that
the far part of PD sees above 1 GHz, and the two effects nearly cancel
(hard_error_pct of 0.168 to 2.936 at the five corners, datasheet, Section 2).
That resistance is 380 ohm from the reset device (366.8 and 13.4 ohm in series
in the netlist that `make extracted` writes). The signed-off figures are those
of the extracted pixel. The schematic case is kept as a listed miss of the unit
tests.

The testbench loads COL with the first-size column mirror (M4 and its
reference at 16/4, 2 uA), while the column was later sized with M4 at 48/2. No
option of the tool changes the testbench's mirror, so the effect of the sized
mirror on the figures of this note and of the datasheet, Section 2, has not
been measured.
