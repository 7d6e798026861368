# aropixelsizer

aropixelsizer sizes, draws and signs off a 3T photodiode pixel with pseudo-flash
reset and its column readout on sky130 at 3.3 V. The pixel holds an n+ to p-well
photodiode, a reset transistor whose drain line is pulsed low at the start of
reset, a source follower and a row access transistor, all thick-oxide
nfet_g5v0d10v5 devices. The sizing follows the subthreshold reset-noise analysis
of *Analysis of Temporal Noise in CMOS Photodiode Active Pixel Sensor*. A Tcl 8.6
tool writes SPICE decks and runs ngspice in batch mode, Magic Tcl scripts draw
every layout, and the `signoff` command judges the result on extracted netlists
over the corners of the specification.

## Set-up

Two commands build and check the project on a fresh machine of the `chip` kind:

    make         # builds every layout and netlist from source and prints a report
    make test    # runs the unit tests, then signoff run signoff/aps.toml

`.ci/run` installs what is missing, runs both with an empty HOME and prints the
time of each step and the rows of `signoff/pending`.

## The tool

`bin/aropixelsizer` is run from the project folder after `make`. It prints its
figures as `name = number` and its notes after `#`, and `signoff` runs the same
commands as benches on the extracted cells.

    tclsh bin/aropixelsizer resetnoise --corner tt   # eqs. (9) and (13), overdriven reset against .noise
    tclsh bin/aropixelsizer tranref --corner tt      # eq. (9) against transient noise, about 45 s
    tclsh bin/aropixelsizer lag --corner ff_hot      # the lag bench on the schematic of aps_core4
    tclsh bin/aropixelsizer lagaccuracy --corner tt  # the lag pair against a rerun at reltol 1e-7
    tclsh bin/aropixelsizer schemes --corner tt      # four reset schemes on noise, lag and swing
    tclsh bin/aropixelsizer frames --corner tt --plot frames.png  # V(PD) over two frames
    tclsh bin/aropixelsizer pixel --corner ss_cold   # the pixel bench: gain, floor and swing
    tclsh bin/aropixelsizer readout --corner ss_hot  # readout noise of M2 to M4 and eqs. (22) to (24)
    tclsh bin/aropixelsizer settling --corner ff_hot # settling of both sample branches after a row step
    tclsh bin/aropixelsizer columncap                # capacitance the extracted aps_column adds to OUTS
    tclsh bin/aropixelsizer match --plot doc/matching_tt.png  # A_VT of the 5 V nfet by a Pelgrom fit, tt
    tclsh bin/aropixelsizer pedestal --corner tt     # pedestal of both sample branches against W L Cox Vov / 2C
    tclsh bin/aropixelsizer cds --seed 41            # the cds bench at tt, 40 mismatch samples from seed 41
    tclsh bin/aropixelsizer layoutcheck --gds build/gds/aps_column.gds --cell aps_column  # p-tap ring of M4
    tclsh bin/aropixelsizer layoutcheck --gds build/gds/aps_core4.gds --cell aps_core4    # rings and pitch of the core
    make sizing                                      # bias current and storage capacitor, about 9 minutes
    make crossings                                   # the column benches at the eight crossings
    make plots                                       # the reset and frame plots of the datasheet
    make attempts                                    # the three reset-length records of the ratio row
    make pictures                                    # PNG pictures of the built cells by KLayout

`--corner` takes a corner of the specification, `--netlist` another netlist
of aps_pixel (the schematic, for example), and `resetnoise --reset-length L`
runs a copy with the reset device L um long, and `schemes --rst-high V` sets
the flash scheme's RST level. A corner outside the
specification is given as `--corner NAME --process P --temp T`, and
`--passives high` or `low` crosses the resistors and capacitors. `lag` also
takes `--bitline F` (added on every column), `--clamp off`, `--reltol`,
`--step` and `--trace STEM`, and under `signoff` it reads the lag bench's log
with `--log`; `pixel` reads its bench's trace with `--table`, and
`lagaccuracy` takes `--netlist` as well (the extracted aps_core4, for
example). `cds` runs the cds bench at tt on the extracted aps_column (or
`--netlist`) for the seeds from `--seed` on, one run a seed, and prints the
mean and sigma of the offset. It gates nothing. `pixel`, `readout` and
`settling` take `--ibn A`, the current into IBN, and run on the schematic
of aps_core4 unless `--netlist` names another.
`settling --allowance F` raises the storage capacitance by the fraction F
(0.15 unless given), and `--allowance 0` runs the netlist as it is, as an
extracted netlist must. Where the aps_column beside the core holds its MiM
units itself, as the extracted column does (`make build/extcolumn/aps_core4.spice`
copies the schematic folder with it), `settling` takes the storage from the
units on OUTS and prints the capacitance that the extraction adds to OUTS and
OUTR. `columncap` compares that sum on OUTS with an .ac run of the extracted
and the schematic aps_column at tt (`--extracted` and `--schematic` name
other netlists). `pedestal` opens both sample switches of the extracted
aps_column (`--netlist netlist/aps_column.spice` for the schematic) with COL
at 1.5 V and fails where a pedestal exceeds a quarter of the lone-switch
estimate; it prints beside it the same run on a copy without the dummies. The bitline and tile studies of the lag and the
crossings are in `bench/study/`. `layoutcheck` runs `tool/layoutcheck.py`
with the Python of `PYTHON_EXE`, which must have KLayout's `klayout.db`
module. It looks for the diffusions with a gate of the length of M4 in the
column netlist, or of `--length L`, and fails unless each sits in a closed
p-tap ring and a closed metal1 ring. A tap ring (tap and p implant) is
closed when a hole of the merged tap holds the whole diffusion. Its inner
box is the box of that hole and its outer box the inner box grown by the
ring's narrowest side. The metal1 ring is closed when metal1 covers that
whole frame, so that lines merged into it or rings that share a side do not
disturb the check. An open ring is found by closing its gaps with the least
sizing, and each gap count is the number of pieces of the frame that the
layer leaves bare. On aps_core4 the same command also reads the pitch from
the GDS. It fails unless the pixels of aps_array4 stand on the width and
height of aps_pixel, the aps_column instances on the pixel width, the array
directly on top of the columns, and COL of each column under COLn of the
array, each within 0.001 um. It prints `pixel_w_um`, `pixel_h_um`,
`array_pitch_x_um`, `array_pitch_y_um`, `column_pitch_um`, `col_offset_um`
and `array_gap_um`, each pitch being the step furthest from the pixel's
size. `make test` runs it on aps_column and on aps_core4 as its step
`layoutcheck`.

## Tools

The project needs the tools in the table below. `.ci/run` installs the Debian
package named beside a tool only where the tool is missing from PATH.

| tool | used for | Debian package used where missing |
|---|---|---|
| tclsh 8.6 with tcllib | the tool, the build report and the unit tests | tcl8.6, tcllib |
| ngspice 45 | every simulation | ngspice 44.2, the nearest served version |
| Magic 8.3 | layout generators and extraction | none served; the machine kind has it |
| netgen | LVS, called by `signoff` | netgen-lvs |
| KLayout | DRC, called by `signoff` | klayout |
| $PYTHON_EXE with the klayout module | `layout/picture.py`, the pictures of the cells | none served; the machine kind has it |
| gnuplot | the PNG plots of the tool | gnuplot-nox |
| OpenVAF | the Verilog-A pixel (not used yet) | none served; the machine kind has it |
| signoff | sign-off of every check | none served; the machine kind has it |
| sky130A under PDK_ROOT | devices, models and rules | none served; the machine kind has it |

## Sign-off

`signoff run signoff/aps.toml` prints a verdict as its last line. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which also lists every row, cell and fault of the
specification not built yet.

## Layout of the repository

The folders hold one kind of source each, as listed below.

| path | contents |
|---|---|
| `netlist/` | hand-written SPICE schematics of the cells |
| `layout/` | Magic Tcl generators, one a cell, the extraction script and `picture.py`, the KLayout picture of a built cell |
| `bin/` | `aropixelsizer`, the tool's entry point (`resetnoise`, `tranref`, `lag`, `lagaccuracy`, `schemes`, `frames`, `pixel`, `readout`, `settling`, `columncap`, `layoutcheck`, `match`, `pedestal`, `cds`, `size`) |
| `tool/` | Tcl library of the tool and the build report |
| `bench/` | ngspice decks and `row_timing.sp`, the row timing that the decks include and the tool reads; `bench/probe/` holds the probes behind the design notes, `bench/study/` the studies run outside CI |
| `signoff/` | `aps.toml`, the copied specification and `pending` |
| `tests/` | tcltest suites, `cases/` for inputs written here, `faults/` for fault patches |
| `doc/` | design notes, the design review table, and in `doc/attempts/` the records of `make attempts` |
| `build/` | everything generated, never committed |

A developer copies the locked specification with `make lock`; CI never does.
