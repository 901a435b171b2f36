# Gecas

Gecas is a SKY130 standard-cell library of clocked-CMOS (C2MOS) and DCVS cells for gate-level pipelined arithmetic, and `gecas`, the Rust program that draws, sizes and characterises it. Every logic cell of the central family evaluates while its clock C is low and its complement CB is high, and holds its output as charge while C is high, so each gate is also a pipeline latch (High-throughput and Low-power DSP Using Clocked-CMOS Circuitry, section 2). The library is meant to work from -40 to 125 C.

`gecas` holds its own geometry core. It draws each cell from a width vector and writes GDS, a Magic layout and a LEF abstract, and it writes each schematic from a subcircuit that is kept apart from the layout code, so that LVS compares two independent descriptions.

## Cells

The cells below are drawn and signed off today. The comparison cells `nor2_1` and `tglat_1` are listed in `signoff/pending` until they are drawn.

| Cell | Pins | Function | Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|---|---|
| `gecas16__c2lat_1` | D, C, CB, Y | Y = !D while C is low and CB is high, held while C is high | 4 | 1.840 | 5.440 | 10.010 |
| `gecas16__c2lat_2` | D, C, CB, Y | as `c2lat_1`, two fingers of every device | 6 | 2.760 | 5.440 | 15.014 |
| `gecas16__c2nand2_1` | A, B, C, CB, Y | Y = !(A & B), clocked as the latch | 4 | 1.840 | 5.440 | 10.010 |
| `gecas16__c2nand2_2` | A, B, C, CB, Y | as `c2nand2_1`, two fingers of every device | 7 | 3.220 | 5.440 | 17.517 |
| `gecas16__c2nor2_1` | A, B, C, CB, Y | Y = !(A \| B), clocked as the latch | 4 | 1.840 | 5.440 | 10.010 |
| `gecas16__c2nor2_2` | A, B, C, CB, Y | as `c2nor2_1`, two fingers of every device | 7 | 3.220 | 5.440 | 17.517 |
| `gecas16__c2xor2_1` | A, A_N, B, B_N, C, CB, X, X_N | X = A ^ B and X_N = !(A ^ B), clocked as the latch, with A_N and B_N the complements of A and B | 11 | 5.060 | 5.440 | 27.526 |
| `gecas16__c2xor2_2` | A, A_N, B, B_N, C, CB, X, X_N | as `c2xor2_1`, two fingers of every device | 20 | 9.200 | 5.440 | 50.048 |
| `gecas16__inv_1` | A, Y | Y = !A | 3 | 1.380 | 5.440 | 7.507 |
| `gecas16__inv_4` | A, Y | Y = !A, two fingers of each device | 3 | 1.380 | 5.440 | 7.507 |
| `gecas16__buf_8` | A, X | X = A, one input finger and four output fingers | 6 | 2.760 | 5.440 | 15.014 |
| `gecas16__clkinv_16` | A, Y | Y = !A, eight fingers of each device, the C and CB drivers of a row | 9 | 4.140 | 5.440 | 22.522 |
| `gecas16__tie_1` | HI, LO | HI = 1, LO = 0 | 3 | 1.380 | 5.440 | 7.507 |
| `gecas16__tap_1` | none | ntap to VPWR, ptap to VGND | 1 | 0.460 | 5.440 | 2.502 |
| `gecas16__fill_1`, `_2`, `_4`, `_8` | none | filler | 1, 2, 4, 8 | 0.46 to 3.68 | 5.440 | 2.502 to 20.019 |

Every cell has the supply pins VPWR and VGND. The logic cells and fillers also have the body pins VPB (nwell) and VNB (substrate), as the kit's cells do. The areas are sign-off's `area_um2` figures of the run recorded under Budgets (commit 4fb3918), and those of the five static cells of a sign-off run on commit 39f2f26.

Because every C2MOS gate is also a latch, the kit's nearest cells are compared both alone and together with the kit's latch `sky130_fd_sc_hd__dlxtn` (12 sites at drive 1, 13 at drive 2). The Gecas figures are sign-off's `area_um2` in the clean-clone CI run of commit 4fb3918, and the kit's figures are the SIZE lines of its LEF, on its 2.72 um row of the same 0.46 um sites. The kit's `xor2` has one output, and the Gecas XOR gives both X and X_N.

| Gecas cell | Sites | Width (um) | Area (um2) | Kit gate | Sites | Area (um2) | Kit gate and latch | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| `c2lat_1` | 4 | 1.840 | 10.010 | | | | `dlxtn_1` | 15.014 |
| `c2lat_2` | 6 | 2.760 | 15.014 | | | | `dlxtn_2` | 16.266 |
| `c2nand2_1` | 4 | 1.840 | 10.010 | `nand2_1` | 3 | 3.754 | `nand2_1` and `dlxtn_1` | 18.768 |
| `c2nand2_2` | 7 | 3.220 | 17.517 | `nand2_2` | 5 | 6.256 | `nand2_2` and `dlxtn_2` | 22.522 |
| `c2nor2_1` | 4 | 1.840 | 10.010 | `nor2_1` | 3 | 3.754 | `nor2_1` and `dlxtn_1` | 18.768 |
| `c2nor2_2` | 7 | 3.220 | 17.517 | `nor2_2` | 5 | 6.256 | `nor2_2` and `dlxtn_2` | 22.522 |
| `c2xor2_1` | 11 | 5.060 | 27.526 | `xor2_1` | 7 | 8.758 | `xor2_1` and `dlxtn_1` | 23.773 |
| `c2xor2_2` | 20 | 9.200 | 50.048 | `xor2_2` | 13 | 16.266 | `xor2_2` and `dlxtn_2` | 32.531 |

For scale, the kit's `sky130_fd_sc_hd__einvn_1` covers 6.256 um2 (2.30 by 2.72 um).

### Latch

T1 (pfet, gate C) and T2 (nfet, gate CB) sit next to the output, so a held output is cut off from every internal node. The data devices, gate D, sit next to the rails. In `c2lat_1` the supply contact, the D gate, the split clock column and the output contact follow each other from left to right, with C and CB padded above and below the middle row and the Y pin on the last site.

`c2lat_2` mirrors that strip about one output contact on the boundary between its third and fourth sites, with the D gates joined by a poly bar in the middle row and the clock gates by bars in the upper and lower rows. C and CB are padded on the right clock column only and share the fifth site column at different heights. This leaves the left clock column free, so the D pad sits on the second site column and the output run widens leftward to the Y pin on the third.

### NAND2 and NOR2

The output contact lies at the left end of the strips, and the clock column, split into C over the pfets and CB under the nfets, follows it. A is the data gate next to the clock devices and B the outer one. The series network (the NAND's nfets, the NOR's pfets) has no contact between the clock device and the supply, so pins reach into it. In the parallel network the node between the clock device and the data devices is contacted on both sides of the supply contact and tied in li1 past it, in a band beside the pad rows, and the supply contact keeps its licons clear of the tie.

On four sites the Y pin is the first site column. The output run steps to the cell edge where it passes the clock pads, so their licons fit between the run and the A gate. The clock input on the series side (CB in the NAND, C in the NOR) and A run into the series region on the second and third columns, and the other clock input and B share the fourth column at different heights. B's pad lies outward of its gate.

Drive 2 mirrors two such halves about one shared output contact on the fourth site column, on seven sites. The two halves take A and B in opposite order, so that an input which turns off while the cell holds disturbs the stack of one half only. Poly bars join the clock gates in the upper and lower rows, the series-side clock pad sits on the left clock gate and the other on the right one, and the output run passes each pad on its other side. A and B each join an inner gate of one half to the outer gate of the other over met1 above the series network (tracks 3 and 4 in the NAND, 12 and 11 in the NOR), and the li1 legs from the left pads to those tracks are the A and B pins. Because A and B cross the NAND's CB pin on tracks 3 and 4, that pin also rises one track above its pad, to track 6. The NOR2 vectors take hvt pull-ups (see Width vectors).

### XOR2

The XOR is a differential cascode voltage switch. Two cross-coupled pfets load X and X_N and draw their current through one clocked pfet (gate C). Each output has its own clocked nfet (gate CB) between the output and its own tree. The X tree conducts when A equals B, and the X_N tree when A differs from B. Sign-off's description declares `legal = "(A ^ A_N) & (B ^ B_N) & (C ^ CB)"`.

The nfet network has four nodes of odd degree (X, X_N, tx and txn), so it takes two strips. In `c2xor2_1` the short strip holds the X_N clocked nfet (X_N, CB, txn), and the long one runs X, CB, tx, then A, B, ground, B, A_N, txn, A, B_N, ground, B_N, A_N and tx again. Each tree's top node is contacted twice and tied over met1, txn on track 2 and tx on track 3. The B and B_N gate pairs that share a ground contact are joined by poly bridges just above the widest nfets, with their pads on the ground contact's column, and A and A_N reach their pads in the rows above the bridges, where li1 bands join each input's two gates. The pfets sit over the short strip and the start of the long one: the X-gated load beside the X_N contact, and the X_N-gated load and the clocked pfet in a second strip that starts at the X contact. Their sources tie over met1 track 12. The pins are X_N, CB and X on the first three site columns, B and C sharing the fifth at different heights, A on the sixth, A_N on the ninth and B_N on the tenth.

`c2xor2_2` holds two fingers of every device on 20 sites, again in two strips. The first is tx0, CB, X, CB, tx1, and the second is txn0, CB, X_N, CB, txn1 followed by both trees, which share their ground contacts. The four tree ties take met1 tracks 2 to 5, and the pfet ties tracks 12 and 13. The pins are X on the second site column, CB on the fourth, X_N on the fifth, A on the seventh, C on the eighth, A_N on the tenth, B_N on the fourteenth and B on the fifteenth. A rises from its band at the first A pad to track 8, clear of the tie tracks, and the txn0 tie lands 50 nm left of its tree contact, so that a via pad on the B_N pin at track 3 keeps 0.15 um from it.

### Static support cells

The static cells have fixed finger counts and committed width vectors that are not sized by the loop: `inv_1` takes a 1.00 um pfet and a 0.64 um nfet, and every finger of `inv_4`, `buf_8` and `clkinv_16` is at the template's widest, 1.96 and 1.30 um. `tie_1` takes two 0.42 um devices.

`inv_1` holds its Y contact on the second site column, with its gate and supply contact to the right, so the first site column carries no diffusion. The A pin runs the whole first column, and its pad sits at the cell's left side in the middle contact row, joined to the gate by a poly bar that passes under the Y run. Y is the run that joins the two drains on the second column, widened to 0.36 um over the gate.

`inv_4` places two fingers of each device about one Y contact on the second site column, with the supply contacts on the first and third. A bar in the middle row joins both gates to a pad at the left side, and the A pin is the first site column between the rows. Y is the 0.33 um drain run on the second column.

`clkinv_16` holds eight fingers on nine sites. The Y contacts lie on the second, fourth, sixth and eighth site columns, and the supply contacts between them sit 0.25 um from their gates, so that each Y contact falls on a site centre. Each Y run is a pin stripe 0.37 to 0.41 um wide, and met1 straps on tracks 2 and 13 join the four runs above the nfets and below the pfets. A bar in the middle row joins the eight gates. A is padded on the third, fifth and seventh site columns, each pad spanning the two gates beside it, and the pads are joined over met1 on track 8.

`buf_8` puts the input inverter and the four output fingers in one strip on six sites. The strip runs from the internal node's contact to the A gate and a supply contact that both stages share, then two output fingers about each X contact with a supply contact between the pairs. Because the stages may differ in width, the A gate and the first output gate are 0.475 um apart across the shared contact. Both X stripes span the cell, and met1 straps on tracks 2 and 13 join them. A is padded right of its gate in the middle row, and the internal node crosses the rows at the left side and reaches the pad on the output gates' bar over met1 on track 9.

`tie_1` holds the pfet (VPWR to HI, gate LO) in the left of its row and the nfet (LO to VGND, gate HI) in the right of its own, with both supply contacts on the second site column. HI runs up the first site column and LO up the third. Each device's gate is held on by the other's output. In the opposite state both devices are off and their leakage moves both nodes toward the right one; no power-up transient of the tie was simulated.

The free met1 tracks below, by the rule of Pin access, are the same at the committed vector, the uniform start, the widest fingers and both width-step cases. `buf_8`'s width-step cases hold a step between its two stages, and the other static cells hold their committed vector there.

| Pin | Free met1 tracks |
|---|---|
| `inv_1` A and Y, `inv_4` Y, `tie_1` HI and LO | 2 to 13 |
| `inv_4` A, `buf_8` A | 5 to 8 |
| `buf_8` X | 2, 4 to 11, 13 |
| `clkinv_16` A | 5, 6 and 8, on each of its three stripes |
| `clkinv_16` Y | 2, 4 to 11, 13 |

### Footprints

A cell's width is set by the diffusion strips of its gate columns. Inside areaid.sc a diffusion licon keeps 0.05 um from a gate (licon.11a) and sits 0.04 um inside the diffusion's end (licon.5a), so a strip ends 0.335 um past its last gate's centre. Gates of equal width are 0.36 um apart with no contact between them (poly.2) and 0.42 um across a contact. The loop sizes the data and the clock devices apart, and two devices of different width next to each other are 0.475 um apart, because the wider one's diffusion reaches 0.25 um past its gate over its whole width (poly.7) and the narrower one's poly keeps 0.075 um from it (poly.4). Diffusion keeps 0.135 um from both cell edges (half of difftap.3), and two strips keep 0.27 um apart. Every footprint holds the widest finger of every group (1.325 um nfets, 1.96 um pfets), so no cell's ladder is cut, and a width step in every series pair in both directions. `make widest` checks both.

| Cell | Strips (gate columns) | Diffusion and keep-outs (um) | Least sites | Sites |
|---|---|---|---|---|
| `c2lat_1` | supply, D, C, Y | 1.415 | 4 | 4 |
| `c2lat_2` | supply, D, C, Y, C, D, supply | 2.310 | 6 | 6 |
| `c2nand2_1`, `c2nor2_1` | Y, T, node, A, supply, B, node | 1.835 | 4 | 4 |
| `c2nand2_2`, `c2nor2_2` | two such halves about one Y contact | 3.160 | 7 | 7 |
| `c2xor2_1` | 10 nfets in two strips (see XOR2) | 5.055 | 11 | 11 |
| `c2xor2_2` | 20 nfets in two strips | 9.015 | 20 | 20 |
| `inv_1`, `tie_1` | supply, gate, output | 0.940 | 3 | 3 |
| `inv_4` | supply, A, Y, A, supply | 1.360 | 3 | 3 |
| `buf_8` | internal node, A, supply, then four output gates about two X contacts | 2.675 | 6 | 6 |
| `clkinv_16` | eight gates about four Y contacts | 3.880 | 9 | 9 |

The latch does not reach the 3 sites asked for, nor `c2lat_2` 5. A latch strip puts its D and C gates in series with no contact between them, so each width step costs its full 0.475 um. `c2lat_1` needs 1.145 um of diffusion between the keep-outs, and 3 sites leave 1.11 um. `c2lat_2` needs 2.04 um, and 5 sites leave 2.03 um. With the data and clock devices of a stack kept equal in width, the latch would fit 3 sites and `c2lat_2` 5, but the loop would then lose a group of each stack. Both cases stand in `signoff/pending`.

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

Nfets grow up from y = 0.27 um and pfets down from y = 5.07 um. Between them lie three rows of poly contacts (y = 1.87, 2.33 and 2.79 um) for gates that cross only the nfets, gates shared by both rows, and gates that cross only the pfets. The XOR's nfet inputs take their pads at y = 1.87, 2.21 and 2.55 um instead, one met1 track apart, because none of its gates crosses both rows. A finger holds an nfet up to 1.325 um and a pfet up to 1.96 um wide, and `gecas` refuses a wider one.

### Pin access

A router reaches an li1 pin through the kit's li1-to-met1 via, an mcon under a met1 pad of 0.29 by 0.23 um (`L1M1_PR` in the kit's technology LEF, or the same pad turned). A met1 track is free for a pin where it is one of tracks 2 to 13 (tracks 0, 1, 14 and 15 lie under or against the rails), the pin's li1 stripe covers the mcon at the stripe's centre, and the pad in at least one of its two orientations keeps 0.14 um (m1.2, measured corner to corner) from the cell's met1. Met1 of the pin's own net may touch or overlap the pad, which then merges with it, but not stand closer than 0.14 um without touching it. Every signal pin of every sized cell reaches at least two free tracks at the uniform start, at the widest fingers and at both width steps, and the unit test `signal_pins_reach_two_free_tracks_at_every_vector` in `src/cells/mod.rs` counts them with the rule in `src/cells/access.rs`.

A placement and routing probe of a 71-cell block found three pins with a single usable track or access point, and OpenROAD's pin access showed a fourth, whose li1 reached its own met1 strap and one track too close to the strap's mcon. All four are redrawn:

| Pin | Before | After |
|---|---|---|
| `c2nand2_2` CB | track 5 only, A and B crossing it on tracks 3 and 4 | tracks 5 and 6, the stripe rising past its pad |
| `c2nand2_2` B | track 4 only, its strap's track | tracks 4 and 6, the leg rising to track 6 |
| `c2xor2_2` A | track 6 only, the txn1 tie on track 5 | tracks 6, 7 and 8, on the seventh site column |
| `c2xor2_2` B_N | track 2 only, the txn0 tie ending 0.10 to 0.13 um from a pad on track 3 | tracks 2 and 3, the tie landing 50 nm further left |

`tests/cases/review/pin_access/pin_access.sh LEF_FOLDER route` asks OpenROAD's detailed router for the access points of every pin, with the kit's technology LEF, in blocks that place every logic cell in each of the four orientations, and then routes a block of 64 cells in mixed orientations. On the LEFs of commit 2acfdbf every pin got at least three access points and at least two met1 tracks for its li1 points in every orientation, the routed block had no violation, and the tracks agreed with the count above on every pin but `c2nand2_2` A, where the router also lands a via on track 8 whose li1 hangs 0.02 um past the pin. The probe does not run in CI.

The count does not see the metal of neighbouring cells or of the router's own wires. `c2xor2_1` B and B_N reach tracks 4 and 5 with the pad along the track only, because the turned pad on track 4 keeps 0.125 um from the tie on track 3.

## Getting started

You need the machine's EDA tools on PATH (Magic, netgen, KLayout, ngspice, OpenROAD, Yosys, Icarus Verilog), the SKY130 kit under `$PDK_ROOT` (`$PDK` is `sky130A`), a Python with KLayout's module in `$PYTHON_EXE`, Rust 1.95, and `signoff`, the sign-off command installed on the machine. The project names `signoff` as a tool that it needs and writes none of the checks that it makes.

On a fresh machine, build every view and then run the tests and the sign-off:

```
make
make check
```

`make` writes `build/gds`, `build/mag`, `build/lef` and `build/spice`. `make check` runs the unit tests and the writers' readback, rebuilds the views, signs off every C2MOS cell at its widest fingers and with its width steps (`make widest`), extracts and characterises the clocked and static cells (`build/lib`) and writes their models (`build/verilog`), places and routes the row4 block (`make row4`) and runs its testbench (`make row4-sim`), reads the views into OpenROAD, Magic, Yosys, Icarus Verilog and ngspice, tests the row flow's error paths, simulates the Liberty figures of Characterisation again, times the XOR's data pins with OpenSTA, then runs `signoff run signoff/gecas.toml` whole and prints the open items of `signoff/pending`. `.ci/run` installs what the build uses and calls `make check`.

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

The groups of the latch, NAND2 and NOR2 are `data_p` (pull-up, the data gates), `clock_p` (T1), `clock_n` (T2) and `data_n` (pull-down, the data gates). The groups of the XOR are `clock_p` (the clocked pfet), `cross_p` (the two cross-coupled loads), `clock_n` (the two clocked nfets) and `data_n` (the eight tree nfets). Drive 2 has two fingers of each group.

Every committed vector has every device at 0.42 um, which is the least width that the kit's combined models bin for `nfet_01v8`. The latch, NAND2 and XOR2 vectors are the loop's uniform start, with standard pfets. The NOR2 vectors take hvt pfets, because with standard pfets their held 0 leaks up through the pull-up past 10 % of VDD within sign-off's logic sequence at 125 C, and the logic check cannot be left open. The uniform start of every cell is kept in `tests/cases/sizes_uniform` (the loop starts from it, not from the committed file), and the figures of its logic run are under Tests.

A width below 0.42 um, off the 5 nm grid or wider than a finger of the footprint, an unknown or missing group, a flavour other than `standard` or `hvt`, hvt and standard pfets in one cell, or a file that is not TOML stops `gecas` with a message that names the file and the entry, and nothing is written.

The schematic of each cell is `cells/CELL.sp.in`. `gecas schematic` replaces `{w_GROUP}` by the group's width and `{pfet_GROUP}` by the pfet model that its flavour selects, and changes nothing else.

## Sizing loop

`gecas size CELL` searches the width vector of one C2MOS cell. It starts from the uniform vector, every group at 0.42 um with standard pfets, and moves one step at a time over a fixed ladder of finger widths. Every rung fits the cell's footprint, so the area never changes. The candidate benches are not built yet, so `gecas size` cannot run a search yet (see Candidates), and the search is tested on stand-in cells (see Tests).

| Devices | Rungs (um) |
|---|---|
| nfet | 0.42, 0.50, 0.60, 0.72, 0.86, 1.00, 1.20, 1.325 |
| pfet | 0.42, 0.50, 0.60, 0.72, 0.86, 1.00, 1.20, 1.44, 1.72, 1.96 |

Each ladder ends on the widest finger that the template holds. The neighbours of a vector are, in this order, each group one rung up and then one rung down, in the cell's group order (see Width vectors), and then the vector with the pfet flavour of the whole cell flipped between standard and hvt. A single group never changes flavour alone, because hvt and standard pfets side by side need a diffusion break that no footprint holds.

Each candidate is evaluated at the loop's five corners, and each figure is then taken as its worst over them:

| Corner | Figures | Worst taken as |
|---|---|---|
| `tt_027C_1v80` | delay, energy | greatest |
| `ss_125C_1v60` | delay, energy | greatest |
| `fs_125C_1v95` | retention, as the lowest clock frequency | greatest |
| `ff_125C_1v95` | retention, as the lowest clock frequency | greatest |
| `fs_125C_1v60` | DCVS contention level (XOR cells only) | greatest |

The bounds are read from the locked `signoff/gecas.limits.toml` by figure name: `sizing.CELL_delay_ps`, `retention.CELL_fmin_mhz` and, for the XOR cells, `dcvs.CELL_contention_vdd`, with CELL the name without `gecas16__`. A missing row stops `gecas size` with the figure's name. A candidate is feasible when each worst figure is at or under its bound. Its violation is the sum, over the bounded figures, of each one's excess over its bound divided by the bound.

Each step evaluates the neighbours of the current vector that were never evaluated, and then moves:

- while the current vector is infeasible, to the neighbour with the least violation, leaving out failed candidates and vectors that the search has already moved to;
- once it is feasible, to the feasible neighbour with the least energy, if that energy is lower than the current one's.

Ties go to the first neighbour in the order above. A vector is evaluated once, and a step may move to a neighbour that an earlier step evaluated. The search ends when a feasible vector has no feasible neighbour of lower energy, when an infeasible one has no neighbour left to move to, or after 64 steps. Only a search that ends on a feasible vector writes `sizes/CELL.toml`, whose first line names the log. Otherwise the log names the least-violating vector found, the search is reported as failed, and the committed vector is left alone. The winner is compared with the uniform start at `ss_125C_1v60`: it improves on it when its delay or its energy there is lower. The search uses no random numbers and no time limits, so two runs give the same log.

### Candidates

A candidate that fails DRC or LVS, whose extraction fails, or whose benches give a missing, negative or non-numeric figure is logged with its reason and counts as infeasible. An error that is not the candidate's own, such as a missing tool or an unreadable sign-off report, stops the search.

Each worker of the search evaluates its candidates in a folder of its own, `build/size/WORKER/`. It draws the cell at the candidate's vector and every other cell at its committed vector, and writes their GDS, schematics and LEF there, because sign-off checks every cell of the library. It then runs `signoff run signoff/gecas.toml --only drc,lvs,pex -D views=build/size/WORKER --out build/size/WORKER/signoff` from the project's root. The candidate passes when every drc, lvs and pex item of the cell passes, and the netlist that pex names, `build/size/WORKER/signoff/netlists/CELL.spice`, is the one that its benches simulate, with no second extraction. Sign-off locks its output folder, so two workers that shared one would stop each other, and a shared netlist would let one worker simulate another's candidate.

`gecas candidate CELL --sizes DIR --worker NAME` runs this pipeline once, on the vector in `DIR/CELL.toml`, and prints the netlist's path or the failing item. The CPU time of a candidate is that of its sign-off run and its children, read from bash's `times`, so workers that run in threads of one process are counted apart. The table gives two runs of each on commit dcb80b2, one at a time, on this project's 8-core machine shared with other jobs.

| Cell | Sign-off `-j` | Wall (s) | CPU (s) |
|---|---|---|---|
| `c2lat_1` | 1 | 11.0, 11.9 | 25.7, 28.7 |
| `c2lat_1` | 4 | 9.2, 8.8 | 26.6, 28.3 |
| `c2xor2_2` | 1 | 12.2, 10.5 | 28.8, 26.5 |
| `c2xor2_2` | 4 | 8.5, 8.5 | 28.0, 27.1 |

Nearly all of this is sign-off checking the 18 cells, so the cell hardly matters, and sign-off runs drc, lvs and pex at once, so a run at `-j 1` still keeps about 2.5 cores busy.

The candidate benches that give delay, energy, retention and contention are not built yet. Until they are, `gecas size CELL` checks the cell and reads its limits, then stops before its first candidate with that reason, and writes nothing.

### Log

The log `sizes/CELL.log.csv` has a header, one line for each evaluated candidate, and a closing line. The columns are:

| Column | Contents |
|---|---|
| `step` | the step that decided on the candidate (0 for the start), or `end` on the closing line |
| `evaluated` | the step that evaluated it; earlier than `step` on the line of a step that moved to a vector evaluated before |
| one column per group | the finger width in um |
| `flavour` | `standard` or `hvt` |
| `CORNER.FIGURE` | each figure at each of the loop's corners, for example `ss_125C_1v60.delay_ps` |
| `worst.FIGURE` | the worst of each figure over the corners |
| `violation`, `feasible` | the summed relative violation, and `yes` or `no` |
| `decision` | `start`, `taken`, `not taken`, or `failed: REASON` |

Figures are kept to 0.001 ps, 0.0001 fJ, 0.0001 MHz and 0.00001 VDD, and the search decides on the values as written, so a resumed search decides as an uninterrupted one. The closing line gives the winner, or the best vector of a failed search, with its figures, and its decision column gives the outcome, for example `winner after 14 steps, no feasible neighbour lowers the energy; improves 1`. A field that holds a comma is quoted.

`gecas size` prints one line for each candidate as it finishes, with its worker, its figures and its wall and CPU time, and one line for each step's move. These lines go to standard output and never into the log, whose lines depend neither on the number of workers nor on which worker finishes first.

### Resuming

The log is rewritten whole after every step, so an interrupted search leaves the log of its last finished step. Run the same `gecas size CELL` again to resume: it reads the log, replays the search from the start with the logged figures in place of evaluations, checks that every line it would write equals the logged one, and evaluates only from the first step that the log lacks. The resumed search ends with the same log as an uninterrupted one, with any number of workers. A log that has a closing line replays without evaluating anything.

A log that `gecas size` would not have written stops it with the file and line named: a header of another cell, a line with too many or too few fields, a width off the ladder, a figure that is not a number, a line without its end of line, a line after the closing line, or a line that the replay does not give. The log and the cell's vector are then left as they are. To start a cell's search again, delete its log.

## Commands

| Command | Writes |
|---|---|
| `gecas draw [CELL ...]` | `build/gds/CELL.gds`, `build/mag/CELL.mag`, `build/lef/CELL.lef` |
| `gecas site` | `build/lef/gecas16.lef` |
| `gecas schematic [CELL ...]` | `build/spice/CELL.spice` |
| `gecas liberty [CELL ...]` | `build/lib/gecas16__tt_027C_1v80.lib` and `build/lib/gecas16__ss_125C_1v60.lib`, from ngspice runs on `build/extracted/CELL.spice` |
| `gecas verilog --liberty FILE [CELL ...]` | `build/verilog/CELL.v`, behavioural models, with a specify block in each clocked and static cell but the tie |
| `gecas array` | `build/gds/gecas16__array.gds`, every cell in every orientation, for the readback test |
| `gecas candidate CELL [--sizes DIR] [--worker NAME] [--jobs N]` | `build/size/WORKER/gds`, `lef` and `spice` of every cell, sign-off's drc, lvs and pex in `build/size/WORKER/signoff`, and the cell's netlist `build/size/WORKER/signoff/netlists/CELL.spice` (see Sizing loop) |
| `gecas size CELL [--sizes DIR] [--limits FILE]` | `DIR/CELL.log.csv` and, from a feasible search, `DIR/CELL.toml` (see Sizing loop; the candidate benches are not built yet) |
| `gecas shapes`, `gecas cells`, `gecas uniform` | the drawn rectangles, the cells and their sizes, the uniform-start vectors, on standard output |

Options: `--build DIR` and `--sizes DIR` move the output and the width vectors, `--kit NAME` picks another kit under `$PDK_ROOT`, and `--liberty FILE` names the typical-corner Liberty file that the models take their delays from. `gecas liberty` also takes `--corner NAME` (repeatable, a corner of `--limits FILE`, which is `signoff/gecas.limits.toml` by default), `--extracted DIR` (default `build/extracted`) and `--jobs N` (ngspice sessions at once, by default the machine's cores).

The Makefile runs these in order. `make` draws the views, `make extract` extracts the clocked and static cells with `signoff extract`, `make liberty` characterises them, and `make models` writes the Verilog models from the typical library. `make committed` copies the rebuilt LEF, Liberty and Verilog over `lef/`, `lib/` and `verilog/`, which sign-off compares with the rebuilt ones (Liberty figures within 1 %).

Every clocked model carries a specify block with the delays of the Liberty file that `--liberty` names, so the Verilog and the Liberty cannot disagree. Each path `(R => O)` takes `cell_rise` and `cell_fall` of the timing groups on O related to R, and where several `when` groups give the same arc, each edge takes the larger value. Each `$setuphold` takes the larger of `rise_constraint` and `fall_constraint` from the setup group and from the hold group of one pin and clock edge, and a setup without its hold stops `gecas`. Every value is read at one point of the table, which must be on its grid because nothing is interpolated:

| Table | index_1 | index_2 |
|---|---|---|
| `cell_rise`, `cell_fall` | 0.15 ns | the rated load, 5 fF per unit of drive (5 fF at drive 1, 10 fF at drive 2, 80 fF for `clkinv_16`) |
| `rise_constraint`, `fall_constraint` | 0.15 ns | 0.15 ns |

A clocked cell without `--liberty`, a cell missing from the file, a missing table, a point off the grid or a file that does not parse stops `gecas` with a message that names the file and the cell or line at fault, and nothing is written. The tie, tap and fill models have no specify block.

## Characterisation

`gecas liberty` characterises the eight clocked cells and the five static cells on the netlists that `signoff extract` writes, which are the ones that sign-off simulates, with the kit's combined device models of each corner, and writes the libraries of `tt_027C_1v80` and `ss_125C_1v60`. `ss_125C_1v60` is not the slow end of the range from -40 to 125 C: it does not bound the rising clock-to-output delays at -40 C and 1.6 V (`ss_n40C_1v60`), which are longer there, and no library covers that corner. Each cell is modelled as a latch that is open while C is low (`enable : "!C"`), with `data_in` the cell's function (`!D`, `!(A&B)`, `!(A|B)`, and `(A&B_N)|(A_N&B)` for the XOR, which is A ^ B on complementary inputs), Y or X as `IQ` and X_N as `IQN`. Every data pin, the XOR's A_N and B_N too, is named in `data_in`, so that OpenSTA ends the paths into every data pin at the latch and takes the pin's arcs to the outputs as the latch's D-to-Q arcs, not as a combinational path into the next stage. CB mirrors C: every table related to CB equals the one related to C, as rising and falling edges swap, because sign-off and the row move the two together. A_N and B_N mirror A and B in the same way.

| Entry | Index | Definition |
|---|---|---|
| `cell_rise`, `cell_fall` | input transition 20, 50, 150, 300, 600 ps by load 0.5, 2, 5, 10, 40 fF | from the input's 50 % crossing to the output's last 50 % crossing, at the slowest side state and history allowed |
| `rise_transition`, `fall_transition` | as the delay | the output's 20 to 80 % time, of the same run |
| Data arcs | as the delay | `combinational`, with `when` on the other input for the XOR, whose senses differ by side state |
| Clock arcs | as the delay | `falling_edge` of C, `rising_edge` of CB, opening the cell onto data that moved while it held |
| `setup_rising` of C, `setup_falling` of CB | clock by data transition 20, 150, 600 ps | least data-to-clock time, with the output's `max_capacitance` on every output, at which the data-to-output delay has grown by no more than 10 % over its value with the data 8 ns early and the stored output lies within 9.5 % of VDD of its rail 1 ns after the midpoint of the closing edge |
| `hold_rising` of C, `hold_falling` of CB | as setup | least clock-to-data time at which the held output moves by no more than 10 % of VDD beyond its movement with the data 2 ns late |
| Pin capacitance | | charge that the pin's source delivers over an edge, over VDD, at a 50 ps edge and 0.5 fF, averaged over switching and quiet edges |
| Output `internal_power` | as the delay | supply energy of the run less leakage and, on a rising output, the load's CV2, shared between the outputs that switch |
| Input `internal_power` | input transition | supply energy of an edge that switches no output (the clock closing and reopening, data moving while the cell holds), shared between a pin and its complement |
| `leakage_power` | three states | power of every source at the DC operating point, with the cell open and A and B low, A high, and both high (the latch open with D low and high, and closed with D low) |

The measured input edge is a straight ramp whose 20 to 80 % time is the table's transition. Before a clock arc's opening edge, the edges that close the cell and move its data while it holds are 50 ps ramps, as in sign-off's vectors (a 200th of the time that a state stands at 2 fF where that is longer, which in the committed libraries it is not), and sign-off's arcs check drives the measured edge as the same straight ramp. Every output carries the load, the XOR's two alike. The delay of an arc is that of its slowest side state, and a clock arc takes the slowest of the ways that reach its state with the fewest data moves while the cell holds, one where one suffices. Those ways stand as long as sign-off's vectors do: four delays and five transitions of the slowest data arc at 20 ps and the run's load, and no less than 2 ns. The held outputs float and drift, so the clock arcs depend on this time (in two runs of `gecas liberty` at `ss_125C_1v60` that differed only in this time, the `c2xor2_2` clock arcs were up to 5 % slower after 1 ns than after 9 ns).

A clocked cell stores its value on its output node, which settles more slowly the more it carries, so data that arrives at a setup taken at a light load is stored short of its rail at a heavier one. Every output of a clocked cell is therefore rated to 10 fF per unit of drive (`max_capacitance` 10 fF at drive 1 and 20 fF at drive 2), which covers a fanout of two and its wire in the row, and its setup is taken at that load. The stored level is held to 9.5 % of VDD rather than the held output's 10 % noise margin, because a second simulation with ngspice's default tolerances put stored levels at the setup up to 0.1 % of VDD further out. At a lighter load the same data edge is stored closer to its rail. Hold is taken at the tables' least load, 0.5 fF, where a held output moves most.

Setup and hold are each found by a bracketed search in three rounds of short transients, in one ngspice session per table and round. The first round of a setup search runs ten gaps between -0.4 and 5.4 ns and a reference at 8 ns, and that of a hold search seven gaps between -0.8 and 1.2 ns and a reference at 2 ns. Each later round runs four gaps inside the bracket, and the limit is interpolated on the measure. The measure of a setup run is the larger of its push-out beyond 10 % and its stored level's distance beyond 9.5 % of VDD, and it is infinite where the output has not crossed half the supply toward its new level by the time it is read. Where the side state decides the stored level (the XOR), each side state is searched and the larger limit is kept.

Sign-off's arcs check works each setup at the least load and asks that the cell be disturbed 30 % short of it, which a setup taken at `max_capacitance` is not. The setups are therefore declared under `[models] differs` in `signoff/gecas.toml`, with this reason, and sign-off does not compare them. `tests/setup_load.py` and `tests/liberty_checks.py` check them instead.

Each ngspice process runs single-threaded in a folder of its own under `build/liberty/CORNER/CELL`, holds one arc family or one constraint table of a cell at one corner, and runs all of its points in one session, so the model load is paid once. The sessions are scheduled longest first over `--jobs` workers. A failed ngspice run, a measure that cannot be taken or a search that brackets no limit stops `gecas` with the cell, the arc and the corner named, and no library is written.

`tests/liberty_checks.py` simulates six figures of `c2lat_1` at `tt_027C_1v80` again with decks of its own (150 ps edges, 5 fF for energy, `max_capacitance` for setup and 0.5 fF for hold), and one clock arc of `c2xor2_2` at `ss_125C_1v60`, at two points, after each of the four ways in which one input can move while the cell holds X high (see Known weaknesses). It runs in `make check`, and its `--self-test` shows that its comparisons and readers refuse a value just past their bounds and garbled input. Sign-off's arcs check re-simulates every kind of entry but setup, and compares energy, leakage and capacitance only within a factor of 1.35 and hold only for working at the limit and failing 30 % short of it, so these are the project's tighter checks of its own definitions. The setup rows give the larger of the two criteria, which must lie between 5 and 15 %. In a run of the script on the libraries of commit 1222711 it gave:

| Figure | Second simulation | Liberty | Bound |
|---|---|---|---|
| Y rise energy from D | 8.37 fJ | 8.29 fJ | 10 % |
| Y fall energy from D | 0.389 fJ | 0.368 fJ | 10 % or 0.1 fJ |
| Leakage, open with D high | 0.0270 nW | 0.0270 nW | 5 % |
| Stored Y at the stated setup, 10 fF (D rising, 313.1 ps), push-out 0.0 % | 9.56 % of VDD | 9.5 % | 5 to 15 % |
| Stored Y at the stated setup, 10 fF (D falling, 870.6 ps), push-out 0.0 % | 9.51 % of VDD | 9.5 % | 5 to 15 % |
| Extra movement of the held Y at the stated hold (D rising, -63.0 ps) | 9.8 % of VDD | 10 % | 5 to 15 % |
| `c2xor2_2` C to X fall delay at `ss_125C_1v60`, 50 ps, 5 fF, slowest way | 190.6 ps | 190.3 ps | 5 % or 2 ps |
| `c2xor2_2` C to X fall slew, same run | 589.8 ps | 586.9 ps | 5 % or 2 ps |
| `c2xor2_2` CB to X fall delay at `ss_125C_1v60`, 300 ps, 2 fF, slowest way | 242.6 ps | 242.7 ps | 5 % or 2 ps |
| `c2xor2_2` CB to X fall slew, same run | 487.3 ps | 485.5 ps | 5 % or 2 ps |

The rise and fall energies differ by a factor of 20 here, so a swapped edge shows, and a factor of 2 in any figure falls outside its bound. Sign-off does not simulate `max_capacitance`. The script checks that no output of the typical library is rated past its tables' last load. The tables of the clocked cells end at 40 fF, and each static cell is rated to its last load.

`tests/setup_load.py` puts the first data pin of every clocked cell at both Liberty corners at its stated setup before C rises, with 150 ps edges, both data edges and, for the XOR, both side states, and reads every output 1 ns after C closes. It runs at the least load, at the rated load (5 fF at drive 1, 10 fF at drive 2) and at `max_capacitance`, and requires each stored output to lie within 10 % of VDD of its rail. It also runs two `c2lat_1` of opposite phases with 3 fF of wire between them, the first with D falling at its setup before CK rises, and reads the second 1 ns after it closes half a 5 ns period later. In a run on the libraries of commit 1222711 all 172 stored outputs and both chains passed. The farthest stored levels were 0.096 VDD from their rail at `max_capacitance`, 0.041 VDD at the rated load and 0.090 VDD at 0.5 fF, where the closing edge pulls a low output below ground (`c2xor2_2` X_N at `ss_125C_1v60`, -0.145 V). Its `--self-test` shows that a level just past the margin fails and that the pending row is honoured.

The script also checks three figures of the static cells. The input capacitance of `inv_1` is compared with a closed-form estimate: the gate capacitance of its two devices from the oxide thickness, overlaps and length offset of the kit's tt model cards, with the drain overlap counted twice, plus the extracted capacitors on A, with the one to Y counted twice because Y moves the other way. The energy of `clkinv_16` at its rated 80 fF and its delay at 150 fF, between two grid points of its table, are simulated again. In a run of the script of commit 8d6bb02 on the libraries of commit 8433c7e it gave:

| Figure | Second simulation or estimate | Liberty | Bound |
|---|---|---|---|
| `inv_1` A capacitance at `tt_027C_1v80` | 4.23 fF (gates 2.60 fF, wiring 1.64 fF) | 3.77 fF | 25 % |
| `clkinv_16` Y rise energy from A, 150 ps, 80 fF | 101.1 fJ | 101.1 fJ | 10 % |
| `clkinv_16` Y fall energy from A, same | -28.83 fJ | -28.80 fJ | 10 % |
| `clkinv_16` A to Y rise at 150 ps and 150 fF | 123.0 ps | 122.5 ps | 5 % or 2 ps |
| `clkinv_16` A to Y fall, same | 85.2 ps | 84.8 ps | 5 % or 2 ps |

The table gives the clock-to-output delays at 150 ps edges and the rated load (5 fF at drive 1, 10 fF at drive 2), and the setup and hold of the first data pin at 150 ps edges, each the larger of its rising and falling entries, from the committed `lib/` of commit 1222711. Every entry but the setup is the same as in the libraries of commit 2acfdbf, which its clean-clone CI run rebuilt within sign-off's 1 %.

| Cell | Corner | C to Y rise (ps) | C to Y fall (ps) | Setup (ps) | Hold (ps) | Data pin (fF) | C (fF) |
|---|---|---|---|---|---|---|---|
| `c2lat_1` | tt | 251 | 115 | 871 | -63 | 1.78 | 0.90 |
| `c2lat_2` | tt | 241 | 111 | 847 | -57 | 3.73 | 1.68 |
| `c2nand2_1` | tt | 265 | 138 | 886 | -79 | 2.09 | 1.07 |
| `c2nand2_2` | tt | 243 | 135 | 876 | -80 | 4.60 | 1.62 |
| `c2nor2_1` | tt | 467 | 115 | 1646 | -78 | 2.07 | 0.94 |
| `c2nor2_2` | tt | 455 | 110 | 1617 | -71 | 4.74 | 1.57 |
| `c2xor2_1` | tt | 805 | 175 | 1688 | -101 | 2.21 | 0.93 |
| `c2xor2_2` | tt | 818 | 166 | 1709 | -107 | 5.12 | 1.52 |
| `c2lat_1` | ss | 327 | 175 | 1159 | -124 | 1.75 | 0.89 |
| `c2lat_2` | ss | 312 | 169 | 1125 | -118 | 3.68 | 1.67 |
| `c2nand2_1` | ss | 344 | 228 | 1177 | -150 | 2.06 | 1.07 |
| `c2nand2_2` | ss | 313 | 221 | 1161 | -150 | 4.55 | 1.61 |
| `c2nor2_1` | ss | 751 | 176 | 2626 | -138 | 2.04 | 0.93 |
| `c2nor2_2` | ss | 730 | 167 | 2578 | -130 | 4.66 | 1.55 |
| `c2xor2_1` | ss | 1495 | 354 | 2876 | -172 | 2.18 | 0.92 |
| `c2xor2_2` | ss | 1494 | 335 | 2916 | -182 | 5.07 | 1.52 |

For the XOR the output is X and the data pin A. Every cell is still at its uniform start, and the rising outputs of the NOR2 and XOR2 cells are far beyond the specification's 300 and 450 ps at `ss_125C_1v60`. Meeting them is the sizing loop's task, and the `gecas:spec` rows stay open until it lands. Each setup is longer than the data-to-output delay at `max_capacitance`, because the output node itself stores the value and must have settled to within 9.5 % of VDD before C closes it.

### Static cells

`inv_1`, `inv_4` and `clkinv_16` (Y = !A) and `buf_8` (X = A) are combinational cells with no latch group and one `combinational` arc from A, negative unate in the inverters and positive in the buffer, with the delay, slew and output energy definitions above. Every edge of A switches the output, so A has a capacitance and no internal power of its own, and leakage is given with A low and with A high. A static cell's loads are the base axis times its drive, so every table reaches eight times its rated load of 5 fF per unit of drive. `clkinv_16` drives a row's clock net of about 120 fF of clock pins and its wire, and `buf_8` about 30 fF.

| Cell | Loads (fF) | `max_capacitance` (fF) |
|---|---|---|
| `inv_1` | 0.5, 2, 5, 10, 40 | 40 |
| `inv_4` | 2, 8, 20, 40, 160 | 160 |
| `buf_8` | 4, 16, 40, 80, 320 | 320 |
| `clkinv_16` | 8, 32, 80, 160, 640 | 640 |

The tie `tie_1` has the outputs HI (function "1") and LO (function "0"), no arc and no `max_capacitance`. Each of its devices is held on with no voltage across it, so its one leakage state is 0. Leakage below 1 fW of either sign is taken as none in every cell.

The table gives the static cells at 150 ps edges and the rated load, from the committed `lib/` of commit 8433c7e.

| Cell | Corner | Load (fF) | A to output rise (ps) | Fall (ps) | Rise slew (ps) | Fall slew (ps) | A (fF) |
|---|---|---|---|---|---|---|---|
| `inv_1` | tt | 5 | 101.4 | 74.5 | 76.9 | 53.4 | 3.77 |
| `inv_4` | tt | 20 | 93.4 | 62.3 | 71.7 | 48.4 | 9.43 |
| `buf_8` | tt | 40 | 142.3 | 171.9 | 53.6 | 40.6 | 4.97 |
| `clkinv_16` | tt | 80 | 94.1 | 62.9 | 72.1 | 48.6 | 38.18 |
| `inv_1` | ss | 5 | 115.4 | 105.1 | 87.2 | 63.0 | 3.75 |
| `inv_4` | ss | 20 | 105.5 | 89.0 | 80.1 | 56.3 | 9.35 |
| `buf_8` | ss | 40 | 187.9 | 214.4 | 69.6 | 57.6 | 4.94 |
| `clkinv_16` | ss | 80 | 106.4 | 89.7 | 80.5 | 56.5 | 37.87 |

`buf_8` falls slower than it rises because its single input finger drives four output fingers. The inverters take standard pfets, so `inv_1` leaks 0.58 nW at `tt_027C_1v80` with A high.

## Row4 block

`row4` is the library's demonstration block: a 4-bit slice of the top of the paper's carry-save array multiplier, with its partial-product gates, a row of half-adders and a row of full-adders in alternating clock phases, built from every row cell of the library. `doc/row4.md` describes its netlist `flow/row4/row4.v`, the stage and valid phase of every output, its cell counts and its testbench. The block takes the complementary clocks CK and CK_N, and two `clkinv_16` cells drive the clock nets, each with 114 clock pins.

`make row4` places and routes it with OpenROAD on the kit's technology LEF and the library's LEF in `build/lef`, reading the committed typical Liberty, and merges the routed DEF with the cells' layouts in KLayout into `build/row4/row4.gds`. Sign-off's routed check then runs DRC and LVS on that GDS, and checks that the block holds every row cell as it is now drawn. The flow is one short Tcl file a step under `flow/row4/`, which `flow/row4/pnr.tcl` runs in order. Each step prints its name when it starts, and a step that fails stops the run with its name. `flow/row4/views.sh` first checks that the netlist, the typical Liberty, and the LEF and GDS of every cell that it names are there.

| Step | Setting |
|---|---|
| Floorplan | site `gecas16`, utilisation 50 % (`ROW4_UTILISATION`), aspect ratio 1, a margin of one row and 12 sites |
| Tracks | met1 horizontal at 0.34 um from 0.17 um, li1 and met2 vertical on the site centres, met3 to met5 at the technology LEF's pitches; signals routed on met1 to met5 |
| Taps | `gecas16__tap_1` at `-distance 7`, snapped to 15 sites (6.9 um) |
| Pins | met2 on the top and bottom edges, met3 on the sides, placed beside the cells they reach after a first placement |
| Power grid | met1 rails 0.96 um wide on the cells' own rails, joined by 1.6 um met4 straps at a 27.6 um pitch that carry the VPWR and VGND pins |
| Placement | global placement at target density 0.7, then detailed placement |
| Routing | global routing, then detailed routing on 2 threads with seed 42 and at most 64 iterations; any violation left fails the step |
| Fill | `gecas16__fill_8`, `_4`, `_2` and `_1`, then a placement check |

OpenROAD's `tapcell` puts a tap every distance in the bottom and top rows and every twice that in the inner rows, with the first tap of a row alternately one or two distances from its start. At 6.9 um every point of every row therefore lies within 13.8 um of a tap in its own row, inside the kit's 15 um latch-up distance, without counting on the taps of the row that shares its well. That spacing was measured on a routed DEF of the stand-in netlist by a script that is not kept.

In a run on commit 8433c7e the block took a die of 69.4 by 69.2 um with 10 rows, and held 346 instances: the 135 cells of the netlist, 48 taps and 163 fillers. The detailed router left no violation, with 2,404 um of wire (met1 1,492, met2 829, met3 86) and 899 vias. Sign-off's routed check passed every item: each of the 18 row cells used as now drawn, no violation in KLayout's or Magic's DRC, and LVS of the whole block, 857 devices, against the cells' schematics. OpenROAD warns only that the router skips the technology LEF's enclosure rules without a cut class (DRT-0349), and that the two clock nets are large (DRT-0120).

## Tests

| Test | What it checks |
|---|---|
| `cargo test` | geometry, flips, the GDS record coding, the kit's layer map, width vectors, every bad input of `tests/cases/`, every signal pin on a site centre and reaching two free met1 tracks at four vectors (see Pin access), the track count itself, the Liberty reader and the specify blocks against `tests/cases/liberty/specify.lib`, the devices of the written XOR schematic by type and gate net (`tests/xor_schematic.rs`), the loop's ladders, corner list, worst-corner aggregation, limits and neighbours (`src/size/mod.rs`), `gecas size` on a missing limit row, the candidate pipeline's reading of sign-off's report on the cases of `tests/cases/size_pipeline` and two reports of real runs in `tests/fixtures/size_pipeline`, its stand-in sign-off runs (SIGNOFF ERROR, a crash, a missing command, no report, no netlist), and two workers that extract the uniform and the widest `c2lat_1` at once and each read back their own device widths (`tests/size_pipeline.rs`, which needs `signoff` and `PDK_ROOT` and fails without them) |
| `tests/size_search.rs` (`cargo test`) | the search on stand-in cells, RC models of a C2MOS cell with three or four groups: an infeasible start that ends feasible and faster, a feasible start that ends at the start with `improves 0`, the whole-cell flip to hvt where retention needs it, the tie rule, one evaluation per vector, the 64-step cap and the end with no neighbour left (no winner written), failing candidates and missing or non-numeric figures with their reasons, a search interrupted after 3 and 17 evaluations and resumed with one and three workers against an uninterrupted log, a finished log replayed, nine garbled or truncated logs (each refused with its file and line and left as it was), and each candidate's wall and CPU time printed outside the log |
| `tests/readback.py` | each cell's GDS read back by KLayout, and its Magic layout read by Magic and written as GDS, equal to the drawn shapes layer by layer; every cell placed in every orientation read back flat; `--self-test` shows that a 5 nm move is noticed |
| `tests/read_views.sh` | the LEF in OpenROAD, the layouts in Magic, the models in Yosys and Icarus Verilog, and the schematics in ngspice, with no warning |
| `tests/setup_load.py` | the stored output of every clocked cell 1 ns after C closes on data at its stated setup, at the least, rated and `max_capacitance` loads at both Liberty corners, and a chain of two `c2lat_1` (see Characterisation) |
| `tests/xor_latch_pins.py` | OpenSTA with each library on eight two-phase chains (`tests/cases/liberty/xor_latch_pins.v`): a `c2lat_1`, `inv_1`, one data pin of `c2xor2_1` or `c2xor2_2` of the other phase, then two `c2lat_1` of the first phase on X and X_N; every min and max path through the inverter must end at the XOR's pin, and no path into the last latches may run through it; `--self-test` shows that a path past the XOR, an empty report and a garbled one fail |
| `tests/liberty_checks.py` | energy of both edges, leakage, the setup of both D edges and the hold of `c2lat_1` at one point each, the C to X fall of `c2xor2_2` at `ss_125C_1v60` at two points after each way of moving an input while the cell holds, and the energy and an interpolated delay of `clkinv_16`, simulated apart from `gecas liberty`, the input capacitance of `inv_1` against a closed-form estimate (see Characterisation), and every output's `max_capacitance` within its delay tables' last load, the tie's constant outputs having none |
| `tests/row4/run.sh` (`make row4-sim`) | the stage and clock-phase check of the row's netlist (`tests/row4/stages.py`, with a self-test of 16 broken netlists), then the Icarus Verilog testbench of `row4` with the cells' models against a reference adder: 2,000 random vectors from seed 4242 and the stated vectors of `tests/cases/row4_hand.txt` with their expected outputs, every output at its own latency, and the XOR complement inputs at every cycle (`doc/row4.md`) |
| `tests/row4/pnr_errors.sh` | `make row4` on copies of the project: a missing LEF, GDS, Liberty or netlist and an undrawn cell stop it with the file named before OpenROAD starts, an unknown cell and a garbled netlist stop it at the step `read`, a floorplan too small for the cells at the step `floorplan`, and the GDS merge refuses a missing or garbled GDS, an unknown master and a truncated DEF |
| `make widest` | DRC, LVS, abutment and LEF of every sized cell at its widest fingers (`tests/cases/sizes_widest`, with hvt pfets in `c2lat_1`, the NOR2 and the XOR2), and with a width step in every series pair in both directions: data devices at the widest finger and clocked devices at 0.42 um (`sizes_step_data_wide`), and the reverse with hvt pfets (`sizes_step_clock_wide`) |
| `signoff run` | the library's sign-off, with the planted faults below |

Magic derives the implants, npc and markers when it writes GDS, so the Magic readback compares the layers that it paints (diff, tap, poly, licon1, li1, mcon, met1, nwell) and says so when it runs.

The XOR schematic test writes `gecas16__c2xor2_1.spice` with `gecas schematic` into its own folder under `target/` and reads it there, so that it does not depend on an earlier `make views`.

| Planted fault | Patch | Caught by |
|---|---|---|
| C and CB swapped on the latch | `tests/faults/latch_clock_swap.patch` | sign-off's `logic` check |
| One cross-coupled gate connection cut in the XOR | `tests/faults/xor_cross_gate_cut.patch` | sign-off's `lvs` check |
| XOR outputs swapped | `tests/faults/xor_outputs_swapped.patch` | sign-off's `logic` check |
| The loop's aggregation takes each figure's best corner | `tests/faults/loop_best_corner.patch` | the aggregation test, run by sign-off's faults check, which prints `worst delay_ps over two corners` |
| `ss_125C_1v60` deleted from the loop's corner list | `tests/faults/loop_corner_deleted.patch` | the corner-set test, run by sign-off's faults check, which prints `the loop's corner list differs` |

Sign-off's logic check simulates each cell against its Verilog model and its Liberty function, so the XOR output swap and the latch's swapped clocks are caught by that check.

### Known weaknesses

Two probes are kept as cases with their figures. Neither runs in CI, and both stand in `signoff/pending` until a bench with stated limits replaces them.

- `tests/cases/review/hold_disturb.sp` moves the inputs while a cell holds, on the extracted netlists at ff, 125 C and 1.95 V with a 2 fF load. When the data transistor next to a clocked transistor turns off while the rest of its stack is already off, its channel charge drives the floating stack node past the rail, and the clocked transistor conducts briefly. The held output of `c2nand2_2` moves by up to 0.241 V and that of `c2nor2_2` by up to 0.218 V (`tests/cases/review/hold_disturb.md`). Both rose when the drive 2 cells were redrawn onto 7 sites, because their output node lost diffusion capacitance. The halves of the drive 2 cells take A and B in opposite order, so one input turning off disturbs one half only, and sign-off's logic check passes every cell.
- The uniform start with standard pfets (`tests/cases/sizes_uniform`) fails sign-off's logic check on the NOR2 cells, which is why their committed vectors take hvt pfets. The table gives the held 0 that the check read 5.4 ns into the failing step, with its limit of 10 % of VDD, in a run on commit 4fb3918. The XOR2 cells pass with standard pfets. `c2xor2_2` failed on its earlier 25-site drawing, and on 20 sites its vector is the uniform start again. You can repeat the run with `make views BUILD=build/uniform SIZES=tests/cases/sizes_uniform` and `signoff run signoff/gecas.toml -D views=build/uniform --only pex,logic --out build/signoff/uniform`.

| Cell | Corner | Held 0 (V) | Limit (V) |
|---|---|---|---|
| `c2nor2_1` | `fs_125C_1v95` | 0.214 | 0.195 |
| `c2nor2_1` | `ff_125C_1v95` | 0.210 | 0.195 |
| `c2nor2_1` | `fs_125C_1v60` | 0.169 | 0.160 |
| `c2nor2_2` | `fs_125C_1v95` | 0.312 | 0.195 |
| `c2nor2_2` | `ff_125C_1v95` | 0.301 | 0.195 |
| `c2nor2_2` | `fs_125C_1v60` | 0.245 | 0.160 |

Three weaknesses of the characterisation are known. The second leaves one item of sign-off's arcs check open.

- The clock arcs depend on what happened while the cell held. When both inputs of `c2nor2_2` fall while it holds 0 at 0.5 fF, their coupling drives the floating Y to -0.29 V (-0.21 V after one input), and C to Y then rises in 246 ps instead of 233 ps at 300 ps edges. These figures come from a run of `gecas liberty` on commit 55f105a. The tables take the ways with one data move, as sign-off's vectors do, so a cell whose data moved twice while it held can open up to about 6 % later than its table says. The edges that close the cell and move its data are 50 ps ramps whatever the table's transition, and the XOR's clock arcs depend on them too, so a cell closed and set up with slower edges opens with another delay and slew than its table gives.
- Which input moved while the cell held also sets how long the output's tail is. X falling as `c2xor2_2` opens at `ss_125C_1v60`, after each way of moving one input while X holds 1, gave the figures below in `tests/liberty_checks.py` on the libraries of commit 1222711, with each state standing as long as in `gecas liberty`. The table takes the slowest way, B rising with A high. Sign-off's arcs check compares the table's slew at one point with one of the other ways. On the libraries of commit 1222711 that point is CB to X at 300 ps and 2 fF, where its vectors take B falling with A low to 450.4 ps, 7.8 % below the table's 485.5 ps against the 5 % that it allows. On the earlier libraries it was C to X at 50 ps and 5 fF, which stood 5.2 % below the table. The point moved when only the setups and `max_capacitance` changed. Its vectors never run the slowest way, so the item stands in `signoff/pending` as a `tool:` row, and `tests/liberty_checks.py` holds the delay and the slew to the slowest way at both points instead.

| Way | 50 ps, 5 fF: delay (ps) | Slew (ps) | 300 ps, 2 fF: delay (ps) | Slew (ps) |
|---|---|---|---|---|
| B falls with A low | 188.9 | 558.5 | 241.4 | 452.1 |
| A falls with B low | 180.8 | 448.9 | 235.9 | 340.1 |
| B rises with A high | 190.6 | 589.8 | 242.6 | 487.3 |
| A rises with B high | 179.9 | 433.5 | 235.0 | 325.5 |

- Where a run's measure is infinite (a setup whose output has not crossed half the supply toward its new level when it is read, or a hold whose output ends more than 30 % of VDD from its held level), the search returns the least passing gap of its last round. Such a limit sits on the search's grid, so a different host whose ngspice flips one run at that edge could rebuild it a grid step away, past the 1 % that sign-off's rebuilt check allows. Every other limit is interpolated on a finite measure. Of the constraint entries of the libraries of commit 1222711, one lies on a point of the grid, the `c2lat_2` D rising hold of -28 ps at `tt_027C_1v80`.

The sizing loop has these known limits:

- The step rule moves an infeasible vector to the neighbour with the least summed violation, so it cannot trade one limit against another over two steps. On a stand-in latch whose standard pull-up misses retention by about a third (26 MHz against 20), the flip to hvt costs more delay violation than it saves at every vector on the way, and the search ends at the step cap with no winner although the widest hvt vector is feasible (`a_mild_retention_miss_keeps_the_walk_standard` in `tests/size_search.rs`, a listed miss that prints its outcome and does not fail). The extracted cells miss retention with standard pfets at their widest fingers by 5 to 6 times, where the flip is taken, but a cell between the two cases can end as this one does.
- Each candidate's sign-off run checks all 18 cells of `signoff/gecas.toml`, about 27 CPU-s, where a run on `c2lat_1` and the tap alone took 10.2 CPU-s (Design review of the architecture, finding 20). A search of 30 steps of 9 neighbours then spends about 2 CPU-hours in sign-off.

The row4 block and its testbench have these known limits:

- The cells' Verilog models evaluate on C alone and ignore CB, and the XOR models ignore A_N and B_N. The stage check and the testbench's complement check cover the wiring of those pins, which the simulated outputs would not show.
- Icarus Verilog does not simulate the models' 36 `$setuphold` checks. The testbench shows the logic and the latencies at a 10 ns period, not timing margins, nor the C and CB skew that the 17 static inverters between opposite-phase stages are exposed to (the skew bench is not built yet).
- The constant inputs of bit 3 keep c1[3], the h of bit 3 and c2[3] at 0, so `fa3_s5_xor` sees only constants and the carry cells of bit 3 never switch.
- The two clock nets differ by 6 % in pin load, because the odd and even stages hold 56 and 58 clocked cells. The skew between them on the extracted nets is the row clock bench's figure, which is not built yet.
- Two nets of the row carry more than their driver's `max_capacitance` of 10 fF: the Y of `fa0_s7_nand` (12.7 fF) and of `fa1_s7_nand` (11.6 fF), both `c2nand2_1`. These are OpenROAD's figures for the routed row of commit 1222711, with the wire estimated from global routing and the sky130hd platform's layer RC (`tests/cases/review/row4_loads.tcl`, which does not run in CI). Their setups were taken at 10 fF, and no run checks the stored level at these loads.
- The model of `clkinv_16` takes its delays at its rated 80 fF, not at the clock net of about 120 fF of pins and its wire that it drives in the row.
- No static timing analysis of the routed block is run, and sign-off's routed check notes that it judges neither the block's timing nor its antennas nor its density.
- The tap spacing rests on how this build of OpenROAD places taps, measured once on the stand-in netlist's DEF.

## Budgets

CI must end within 60 minutes on a 2-core machine, so the budget is kept in CPU-minutes. The table gives each stage of `make check` as `.ci/run` printed it.

| Stage | Plan (CPU-min) | Measured wall (s) | Measured CPU (s) |
|---|---|---|---|
| Install and build | 6 | 48.2 | 134.8 |
| Unit tests and readback, with the two workers of the pipeline test | (in the above) | 58.5 | 171.3 |
| Draw, schematics, extraction, view reading | 3 | 18.2 | 28.8 |
| Widest fingers and width steps, three sign-off runs | | 68.0 | 186.3 |
| Characterisation, 2 corners | 45 | 246.7 | 1749.5 |
| Second simulation of Liberty figures | | 137.7 | 137.5 |
| `make row4`, place and route and GDS merge | 5 | 51.3 | 65.0 |
| Row testbench and the flow's error test | (in the above) | 32.4 | 40.1 |
| `signoff run`, whole, with the five faults | 50 | 206.4 | 721.8 |
| Whole `.ci/run` | 109 | 869.6 | 3237.0 |

The figures come from `.ci/run` on a clean clone of commit f63c3df, with an empty HOME, on this project's 8-core machine. The whole run used 54.0 CPU-minutes, 29.2 of them in characterisation and 12.0 in sign-off, so on a 2-core machine it needs about 27 minutes. The unit tests and readback took 101 CPU-s more than in the run of commit f87f09f. The new tests include the pipeline test, which runs sign-off's drc, lvs and pex for two candidates at once. Sign-off's faults check ran the two loop faults as `cargo test` commands in its copies of the project, and all five faults in 171 s. Characterisation ran 430 ngspice sessions on 8 workers. In the run of commit 8b92c8b, which ran the sessions of the clocked cells alone, the setup and hold searches took 76 % of its time, in 20,736 short transients of about 57 ms each, because each point takes 16 transients where the plan counted 6 runs, and the delay tables took 22 %, in 3,800 transients of about 90 ms. The OpenROAD pin-access probe (see Pin access) is not part of CI and took 61 s of wall time for its five runs.

## Packages

The statement of work allows Python 3.11 with pytest for tests. The tests here are plain scripts that print their progress and a pass and fail count, run by the Python that carries KLayout's module (`$PYTHON_EXE`), so pytest is not used. `.ci/run` installs `make`, `patch`, `git`, `gawk` and `procps` from Debian's packages, fetches the crates of `Cargo.lock`, and installs KLayout's Python module from PyPI only where `$PYTHON_EXE` lacks it.
