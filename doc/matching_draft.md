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
