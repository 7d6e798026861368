<!-- ----------------------------------------------------------------------------
     pd_capacitance.md  photodiode node capacitance at reset
     ---------------------------------------------------------------------------- -->

# Photodiode node capacitance

## 1. Scope

This note gives the capacitance of the photodiode node (pd) of the 3T pixel at 2.4 V. The value is measured on the extracted layout with RC parasitics and checked against a hand calculation from the kit's model cards. Every kT/C figure of the pixel uses this capacitance.

## 2. Measurement condition

The node is measured in the reset condition with the column selected. The bias is given in the following table.

| Node or setting | Value |
| --- | --- |
| pd | 2.4 V DC, held through 1 GH from a 2.4 V source |
| VDD, RSTD, SEL | 3.3 V |
| RST | 0 V (M1 off) |
| VSS | 0 V |
| COL | 2 uA ideal current sink to ground |
| Corner and temperature | tt, 27 C |
| Netlist | extracted aps_pixel, RC parasitics |

## 3. Method

### 3.1 Simulation

A 1 A AC current is injected into pd, and the capacitance is C = 1/(2πf·|Im Z|) at f = 1 MHz. The sweep runs from 100 kHz to 10 MHz at ten points per decade. The values at both ends of the band must agree with the 1 MHz value within 1 %. The follower gain at 1 MHz is reported at the follower source (fol) and at the column (COL).

### 3.2 Hand calculation

The hand calculation reads the junction and gate coefficients from the kit's tt model cards, and the device sizes and wiring capacitances from the extracted netlist. The follower gain A at fol is the only simulated number it uses. Its terms are listed in the following table, with V the reverse bias of 2.4 V.

| Term | Formula |
| --- | --- |
| Photodiode bottom | cj·A / (1 + V/pb)^mj |
| Photodiode sidewall | cjsw·P / (1 + V/php)^mjsw |
| M1 junction on pd | bottom, sidewall (PD − W) and gate edge, each c0 / (1 + V/pb)^m |
| M1 overlap on pd | W·(cgdo + k·cgdl), k from the BSIM4 overlap model at Vgd = −2.4 V |
| M2 gate to drain | W·(cgdo + k·cgdl) at Vgd = −0.9 V |
| M2 gate to source | (2/3·Cox·W·Lcv + W·(cgso + cgsl))·(1 − A) |
| M2 gate to bulk | (1 − A)/3·Cox·W·Lcv |
| Wiring to fixed nets | extracted coupling from pd to VSS, VDD, SEL, RST and RSTD |
| Wiring to the follower | extracted coupling from pd to fol and COL, times (1 − A) |

The follower has two fingers, so W = 8 um. The gate length for capacitance is Lcv = L − 2·dlc = 0.868 um, and Cox = epsrox·ε0/toxe = 2.977 fF/um². The card's fringe capacitance cf is zero. The source overlap is taken fully accumulated, because the follower conducts with Vgs near 1.2 V, where the bias-dependent cgsl part is fully on. The gate-to-bulk term is the saturation charge-sheet result (n − 1)/(3n)·Cox·W·L, with the slope factor n taken as 1/A, which holds for a follower loaded by a current source.

The FET card is binned, and W = 4 um with L = 1 um lies on the limit between two bins. Both bins carry the same capacitance parameters, and the calculation fails if they ever differ. No temperature terms are used. ngspice evaluates the photodiode card at its nominal 27 C, and the temperature terms of the M1 card would move its 0.17 fF by less than 0.1 %.

## 4. Results

The following table was made by `tclsh tool/pdcap.tcl build/extracted/aps_pixel.spice` at tt, 27 C.

| Term | C (fF) |
| --- | ---: |
| Photodiode bottom | 17.779 |
| Photodiode sidewall | 0.718 |
| M1 junction on pd | 0.172 |
| M1 overlap on pd | 0.143 |
| M2 gate to drain | 2.345 |
| M2 gate to source, times (1 − A) | 3.143 |
| M2 gate to bulk | 1.325 |
| Wiring to fixed nets | 2.061 |
| Wiring to the follower, times (1 − A) | 0.107 |
| **Hand total** | **27.792** |
| **Simulated at 1 MHz** | **28.594** |
| **Difference** | **2.80 %** (hand low) |

The same run gives the operating point, the gains and the flatness listed in the following table.

| Quantity | Value |
| --- | ---: |
| pd DC voltage | 2.400 V |
| Gain v(fol)/v(pd) at 1 MHz (A) | 0.8077 |
| Gain v(col)/v(pd) at 1 MHz | 0.7982 |
| C at 100 kHz | 28.593 fF |
| C at 10 MHz | 28.602 fF |
| Largest change from the 1 MHz value | 0.031 % |

The capacitance of pd at 2.4 V is 28.59 fF. The hand and simulated values must agree within 10 %.

## 5. Remaining difference

The hand value is 0.80 fF low, and the intrinsic charge of the follower accounts for all of it. The following table was made by `tclsh bench/pd_cap.tcl build/extracted/aps_pixel.spice` at tt, 27 C, and compares each follower finger and the photodiode with the hand values.

| Quantity | Hand | Simulated |
| --- | ---: | ---: |
| Intrinsic Cgs of one finger | 6.891 fF | 6.178 fF |
| Intrinsic Cgb of one finger | 0.663 fF | 1.200 fF |
| Vgs − Vth of the finger with its source on fol | | 0.008 V |
| Photodiode junction | 18.497 fF | 18.497 fF |

In the same run each finger carries 1 uA at 8 mV above threshold, so the follower is in moderate inversion. There the inversion charge is below its strong-inversion value and more of the gate charge is balanced by depletion charge. Cgs is therefore 10 % below 2/3·Cox·W·Lcv and Cgb is 1.8 times the saturation value. From the two tables above, the intrinsic part of the follower adds 4.776 fF to pd in simulation and 3.975 fF by hand. Without the gate-to-bulk term the hand total would be 26.47 fF, 7.4 % low.

## 6. Reproduction

The figures above are made from the project folder by the following commands:

```
make
signoff extract signoff/aps.toml aps_pixel
tclsh tool/pdcap.tcl build/extracted/aps_pixel.spice
tclsh bench/pd_cap.tcl build/extracted/aps_pixel.spice
tclsh tests/all.tcl -file pdcap.test
```

The first script exits non-zero when a run fails, when C changes by more than 1 % over the band, or when the difference exceeds 10 %. Each run keeps its deck, its log and its results in build/runs.
