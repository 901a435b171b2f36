# Gecas

Gecas is a SKY130 standard-cell library of clocked-CMOS (C2MOS) and DCVS cells for gate-level pipelined arithmetic, and `gecas`, the Rust program that draws, sizes and characterises it. Every logic cell of the central family evaluates while its clock C is low and its complement CB is high, and holds its output as charge while C is high, so each gate is also a pipeline latch (High-throughput and Low-power DSP Using Clocked-CMOS Circuitry, section 2). The library is meant to work from -40 to 125 C.

`gecas` holds its own geometry core. It draws each cell from a width vector and writes GDS, a Magic layout and a LEF abstract, and it writes each schematic from a subcircuit that is kept apart from the layout code, so that LVS compares two independent descriptions.

## Cells

The cells below are drawn and signed off today. The rest of the library (NAND2, NOR2, XOR2, the static support cells and the comparison cells) is listed in `signoff/pending` until it is drawn.

| Cell | Pins | Function | Sites | Width (um) | Area (um2) |
|---|---|---|---|---|---|
| `gecas16__c2lat_1` | D, C, CB, Y | Y = !D while C is low and CB is high, held while C is high | 4 | 1.840 | 10.010 |
| `gecas16__c2lat_2` | D, C, CB, Y | as `c2lat_1`, two fingers of every device | 7 | 3.220 | 17.517 |
| `gecas16__tap_1` | none | ntap to VPWR, ptap to VGND | 1 | 0.460 | 2.502 |
| `gecas16__fill_1`, `_2`, `_4`, `_8` | none | filler | 1, 2, 4, 8 | 0.46 to 3.68 | 2.502 to 20.019 |

Every cell is 5.44 um high and has the supply pins VPWR and VGND. The logic cells and fillers also have the body pins VPB (nwell) and VNB (substrate), as the kit's cells do. The areas are sign-off's `area_um2` figures of the run recorded under Budgets. For scale, the kit's `sky130_fd_sc_hd__dlxtn_1` covers 15.014 um2 (5.52 by 2.72 um) and `sky130_fd_sc_hd__einvn_1` 6.256 um2 (2.30 by 2.72 um), from the kit's LEF.

In the latch, T1 (pfet, gate C) and T2 (nfet, gate CB) sit next to the output, so a held output is cut off from every internal node. The data devices, gate D, sit next to the rails.

## Template gecas16

| Property | Value |
|---|---|
| Site | `gecas16`, 0.46 by 5.44 um (16 tracks of 0.34 um), symmetry Y, in `lef/gecas16.lef` |
| Rails | met1, 0.96 um wide, centred on the bottom (VGND) and top (VPWR) edges |
| Signal pins | li1, on site centres (x = 0.23 + 0.46 k) |
| Nwell | lower edge at y = 2.45 um, reaching 0.19 um past the top, left and right edges |
| Implants | nsdm below and psdm above the nwell edge, ending on the left and right edges and reaching 0.19 um past the bottom and top so that flipped rows share one band |
| Hvt implant | where a cell's pfets are hvt: from the nwell edge to 0.19 um below the top edge |
| Markers | areaid.standardc and prBoundary over the cell |
| Taps | none in logic cells, tied by `gecas16__tap_1` |

Nfets grow up from y = 0.27 um and pfets down from y = 5.07 um. Between them lie three rows of poly contacts (y = 1.87, 2.33 and 2.79 um) for gates that cross only the nfets, gates shared by both rows, and gates that cross only the pfets. A finger holds an nfet up to 1.325 um and a pfet up to 1.96 um wide, and `gecas` refuses a wider one.

## Getting started

You need the machine's EDA tools on PATH (Magic, netgen, KLayout, ngspice, OpenROAD, Yosys, Icarus Verilog), the SKY130 kit under `$PDK_ROOT` (`$PDK` is `sky130A`), a Python with KLayout's module in `$PYTHON_EXE`, Rust 1.95, and `signoff`, the sign-off command installed on the machine. The project names `signoff` as a tool that it needs and writes none of the checks that it makes.

On a fresh machine, build every view and then run the tests and the sign-off:

```
make
make check
```

`make` writes `build/gds`, `build/mag`, `build/lef`, `build/spice` and `build/verilog`. `make check` runs the unit tests and the writers' readback, rebuilds the views, reads them into OpenROAD, Magic, Yosys, Icarus Verilog and ngspice, signs off both latches at their widest fingers (`make widest`), then runs `signoff run signoff/gecas.toml` whole and prints the open items of `signoff/pending`. `.ci/run` installs what the build uses and calls `make check`.

The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, which is the state of the library while cells, characterisation and benches are still to be built.

## Width vectors

Each sized cell has a width vector in `sizes/CELL.toml`: one table per device group, in the loop's fixed order, with the finger width in um and, for pfet groups, a flavour.

```
[data_p]
width = 0.420
flavour = "standard"

[clock_p]
width = 0.420
flavour = "standard"

[clock_n]
width = 0.420

[data_n]
width = 0.420
```

The groups of the latch are `data_p` (pull-up, gate D), `clock_p` (T1), `clock_n` (T2) and `data_n` (pull-down, gate D). The committed vectors are the uniform start, every device at 0.42 um, which is the least width that the kit's combined models bin for `nfet_01v8`. Drive 2 has two fingers of each group. A width below 0.42 um, off the 5 nm grid or wider than a finger of the footprint, an unknown or missing group, a flavour other than `standard` or `hvt`, hvt and standard pfets in one cell, or a file that is not TOML stops `gecas` with a message that names the file and the entry, and nothing is written.

The schematic of each cell is `cells/CELL.sp.in`. `gecas schematic` replaces `{w_GROUP}` by the group's width and `{pfet_GROUP}` by the pfet model that its flavour selects, and changes nothing else.

## Commands

| Command | Writes |
|---|---|
| `gecas draw [CELL ...]` | `build/gds/CELL.gds`, `build/mag/CELL.mag`, `build/lef/CELL.lef` |
| `gecas site` | `build/lef/gecas16.lef` |
| `gecas schematic [CELL ...]` | `build/spice/CELL.spice` |
| `gecas verilog [CELL ...]` | `build/verilog/CELL.v`, behavioural models |
| `gecas array` | `build/gds/gecas16__array.gds`, every cell in every orientation, for the readback test |
| `gecas shapes`, `gecas cells`, `gecas uniform` | the drawn rectangles, the cells and their sizes, the uniform-start vectors, on standard output |

Options: `--build DIR` and `--sizes DIR` move the output and the width vectors, and `--kit NAME` picks another kit under `$PDK_ROOT`. `make committed` copies the rebuilt LEF and Verilog over `lef/` and `verilog/`, which sign-off compares with the rebuilt ones.

## Tests

| Test | What it checks |
|---|---|
| `cargo test` | geometry, flips, the GDS record coding, the kit's layer map, width vectors, and every bad input of `tests/cases/` |
| `tests/readback.py` | each cell's GDS read back by KLayout, and its Magic layout read by Magic and written as GDS, equal to the drawn shapes layer by layer; every cell placed in every orientation read back flat; `--self-test` shows that a 5 nm move is noticed |
| `tests/read_views.sh` | the LEF in OpenROAD, the layouts in Magic, the models in Yosys and Icarus Verilog, and the schematics in ngspice, with no warning |
| `make widest` | DRC, LVS, abutment and LEF of both latches at their widest fingers, `c2lat_1` with an hvt pull-up |
| `signoff run` | the library's sign-off, with the planted fault below |

Magic derives the implants, npc and markers when it writes GDS, so the Magic readback compares the layers that it paints (diff, tap, poly, licon1, li1, mcon, met1, nwell) and says so when it runs.

| Planted fault | Patch | Caught by |
|---|---|---|
| C and CB swapped on the latch | `tests/faults/latch_clock_swap.patch` | sign-off's `logic` check |

The findings of the design review and the test or run that covers each are in `doc/design_review.rst`.

## Budgets

CI must end within 60 minutes on a 2-core machine, so the budget is kept in CPU-minutes. The table gives each stage of `make check` as `.ci/run` printed it.

| Stage | Plan (CPU-min) | Measured wall (s) | Measured CPU (s) |
|---|---|---|---|
| Install and build | 6 | 12.4 | 31.7 |
| Unit tests and readback | (in the above) | 4.6 | 7.7 |
| Draw, schematics, view reading | 3 | 4.8 | 4.7 |
| Widest fingers sign-off | | 5.2 | 15.2 |
| `signoff run`, whole, with the fault | 50 | 11.3 | 36.8 |
| Characterisation, 2 corners | 45 | not built yet | |
| Row netlist test, place and route | 5 | not built yet | |
| Whole `.ci/run` | 109 | 38.6 | 96.4 |

The figures come from `.ci/run` on a clean clone of commit 83a24ad, with an empty HOME, on this project's 8-core machine. The whole run used 1.6 CPU-minutes, so it fits a 2-core machine with a wide margin. The characterisation and the row, which hold most of the plan, are still to come.

## Packages

The statement of work allows Python 3.11 with pytest for tests. The tests here are plain scripts that print their progress and a pass and fail count, run by the Python that carries KLayout's module (`$PYTHON_EXE`), so pytest is not used. `.ci/run` installs `make`, `patch`, `git`, `gawk` and `procps` from Debian's packages, fetches the crates of `Cargo.lock`, and installs KLayout's Python module from PyPI only where `$PYTHON_EXE` lacks it.
