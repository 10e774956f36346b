# gosmatch

gosmatch is a Python library of SKY130 layout primitives and the ternary CAM (TCAM) blocks built from them. It is meant for you if you design lookup tables for packet classifiers and want a TCAM tile that you can read, rebuild and sign off on an open PDK. The central block will be an 8-word by 8-ternary-bit NOR TCAM tile built on the decoupled-read 8T cell.

Each cell is described once, as devices and the nets between them. From that description gosmatch writes the cell's SPICE subcircuit and xschem symbol, and it draws the layout in two steps. Python writes a Magic Tcl script that calls the kit's device generators (`nfet_01v8` and `pfet_01v8` only), and klayout.db places the devices, draws the li1, met1 and met2 wiring with its contacts and vias, and labels every port on metal. The schematic is never extracted from the layout, so LVS compares two independent views.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `gm_bitcell8t` | 6T latch with the RA/RD read stack (decoupled-read 8T cell) | WL, BL, BLB, RWL, RBL, VDD, VSS |
| `gm_bitcell6t` | the same latch without the read stack, as a reference | WL, BL, BLB, VDD, VSS |
| `gm_tile8t_4x2` | 4 rows by 2 columns of `gm_bitcell8t`, every other row mirrored | WL[0] to WL[3], RWL[0] to RWL[3], BL[0], BL[1], BLB[0], BLB[1], RBL[0], RBL[1], VDD, VSS |
| `gm_tcam_cell` | two latches of the storage cell and two compare stacks (NOR TCAM cell) | WL, BLX, BLBX, BLY, BLBY, SL, SLB, ML, VDD, VSS |
| `gm_tcam_2x2` | 2 rows by 2 columns of `gm_tcam_cell`, the second row mirrored | WL[0], WL[1], ML[0], ML[1], the bit and search lines of both columns, VDD, VSS |
| `gm_sense_amp` | StrongARM matchline sense amplifier with a NAND SR latch on MATCH | ML, VREF, SAE, HIT, MISS, MATCH, VDD, VSS |
| `gm_vref` | VREF = VDD/2 from a switched divider of two poly resistors of about 250 kOhm, with MOS capacitance on VREF | EN, VREF, VDD, VSS |

| Device | Type | W (um) | L (um) | Gate | Drain, source |
|---|---|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42 | 0.15 | QB, Q | Q, QB and VDD |
| PD1, PD2 | nfet_01v8 | 0.84 | 0.15 | QB, Q | Q, QB and VSS |
| PG1, PG2 | nfet_01v8 | 0.42 | 0.15 | WL | BL, BLB and Q, QB |
| RA | nfet_01v8 | 1.00 | 0.15 | RWL | RBL and RN |
| RD | nfet_01v8 | 1.00 | 0.15 | QB | RN and VSS |

Both cells are drawn with the same latch layout, so they differ only in the read path. Each is 5.40 x 4.98 um, and `signoff run signoff/tcam.toml` reports 26.892 um2 for each (the lvs figure of the CI run at this landing). Each cell contains its own substrate and well taps.

The storage cells abut their own mirror image at either rail. The n-well runs up to the VDD edge, so the wells of two mirrored rows merge, and the vias into both rails sit 0.16 um inside the edge, so that the vias of the mirrored row stay 0.17 um away. Their met1 pads run out to the edge and merge with the mirrored pads.

## TCAM cell

`gm_tcam_cell` is the storage and compare cell of the TCAM tile. It holds two latches of the storage cell, X and Y, on one word line, each with its own pair of bit lines, and two compare stacks from ML to VSS. The latch devices have the sizes of the 8T cell above, and each stack is two 1.00/0.15 um nfets in series, with the search line on the device at the ML side.

| Port | Direction | Function |
|---|---|---|
| WL | in | word line of both latches |
| BLX, BLBX | inout | bit lines of latch X, which stores D1 (BLX drives D1) |
| BLY, BLBY | inout | bit lines of latch Y, which stores D0 (BLY drives D0) |
| SL, SLB | in | search lines (key 1 drives SL high, key 0 drives SLB high, and a masked bit leaves both low) |
| ML | inout | matchline |
| VDD, VSS | inout | supplies |

| Stack | ML-side gate | VSS-side gate | Midpoint | Conducts when |
|---|---|---|---|---|
| A (CA1, CA2) | SLB | D1 | MA | key 0 against stored 1 |
| B (CB1, CB2) | SL | D0 | MB | key 1 against stored 0 |

A stored 1 is D1 = 1 and D0 = 0, a stored 0 the reverse, and a stored X is D1 = D0 = 0, which no key can miss.

The layout is drawn to be tiled, with rows mirrored and columns repeated. From the top edge down, it holds the four pass gates, the word-line track (met2), the VDD rail (met2), the pull-up pairs in an n-well that spans the cell, the cross-coupling, the pull-down pairs, the VSS rail (met2), the compare stacks and the matchline (met2). Latch X is on the left and latch Y is its mirror image on the right. The bit lines and search lines run down the cell on met3, at a pitch of 0.63 um. Devices that share a node share one diffusion. Each latch's two pull-ups are one two-finger device with VDD in the middle, its two pull-downs one two-finger device with VSS in the middle, and each compare stack one two-finger device with its midpoint in the middle. So the sixteen devices stand on ten diffusions. The pass gates are turned a quarter turn, so that one poly word line runs through all four of them and on to both edges, where it joins the word line of the next cell. It is tied to the met2 track once, at the left. The gate of each stack's lower device lies right below the pull-down gate of the same node, and the two gate pads overlap, so the stored value reaches the stack in poly with no metal. The substrate and well taps sit at the left edge.

The area is set by three things. The width of 3.78 um is that of the six met3 lines at their 0.63 um pitch, and the two latches with the well tap beside them would need 3.645 um. In the height, the pull-ups stand 0.84 um below the pass gates, because the generator draws the n-well 0.5 um past the unused gate pad of a two-finger pull-up, and an n-type diffusion must stay 0.34 um from the well. Each two-finger device also carries a gate pad on both sides (the generator alternates the pads of fingers shorter than 0.26 um), so the cross-coupling gap holds two staggered pads and is 1.085 um tall.

The cell is 3.78 x 6.495 um, and `signoff run signoff/tcam.toml` reported 24.551 um2 for it in the lvs check of the CI run of 2026-12-22 at this landing, against the specification's stretch row of 20 um2. In the same run `gm_tcam_2x2` measured 111.71 um2, which includes the VDD and VSS straps at its sides.

`gosmatch.cells.tcam_tile` tiles the cell two by two as `gm_tcam_2x2`, with WL and ML as row ports, the bit and search lines as column ports, and VDD and VSS strapped on either side.

## Primitives

The analog blocks are built from matched primitives, each of which is a cell of its own with its schematic and layout.

| Cell | Contents | Ports | Size |
|---|---|---|---|
| `gm_pair_nfet` | differential pair, 2 fingers of 1.0/0.5 um a side in ABBA order, P+ guard ring | DA, DB, GA, GB, S, VSS | 9.51 x 6.47 um |
| `gm_pair_nfet_cq` | the same pair as a cross-quad in two rows (A B over B A) | DA, DB, GA, GB, S, VSS | 10.17 x 11.83 um |
| `gm_mirror_pfet_1x4` | cascode-free 1:4 mirror of 1.0/0.5 um pfet fingers (O O D O O), N+ guard ring in an n-well | IN, OUT, VDD | 11.08 x 4.66 um |

The sizes are the bounding boxes that `make` printed in the CI run of 2026-12-22 at this landing. The areas that `signoff run signoff/tcam.toml` reported in the lvs check of the same run are 61.53 um2 for `gm_pair_nfet`, 120.31 um2 for `gm_pair_nfet_cq` and 51.63 um2 for `gm_mirror_pfet_1x4`.

Every member is split into unit fingers of one size, and each finger has its own diffusion, so every finger sees the same diffusion edges. Each row ends in a dummy finger of the same size at both sides, with its gate, source and drain on the rail. The right half of a row is drawn mirrored, so the two halves of each member are mirror images of each other, and the drain tracks of A and B lie at the same distance from the row, one above it and one below. Drains, gates and the shared source run on met2 tracks above and below the row, which cross the ring so that a parent cell can reach them in met2. The ring carries tap, li1 and met1 over its whole loop, with licon and mcon along every side.

`gosmatch.cells.matched` makes other sizes. `Pair(name, model, w, l, fingers, rows)` takes an even number of fingers a side and one or two rows, and `Mirror(name, model, w, l, diode, outputs)` takes the diode's finger count and one count for each output (OUT, or OUT0, OUT1 and so on). A one-row order is common-centroid only when at most one member has an odd finger count, so any other mirror is refused.

### Matching check

`gosmatch.check.matching` checks the matched groups of a layout cell, such as a differential pair or a current mirror, from the GDS and the cell's SPICE subcircuit alone:

```
python -m gosmatch.check.matching build/gds/CELL.gds build/spice/CELL.spice [--cell CELL]
make check-matching     # every primitive in gosmatch.cells.PRIMITIVES, after make
```

A group is named in the subcircuit by a match line, which `Circuit.match(group, dummy, instances)` writes just above `.ends`, for example `* gosmatch match pair dummy=VSS XA_0 XA_1 XB_0 XB_1 XDUM_0 XDUM_1`. Instances whose gate is on the dummy net are dummies, and the others are members, told apart by their drain nets. The check finds every gate (poly over diffusion), traces its poly and its two source/drain pieces through licon, li1, met1, met2 and met3 to the port labels, and matches it to a member by its gate net, its two source/drain nets, W and L.

| Rule | Passes when |
|---|---|
| members | each member has as many gates in the layout as fingers in the schematic, all of one W and one L |
| centroid | the area-weighted centroids of all members lie within 5 nm of each other |
| dummies | in every row of member gates, the nearest gate beyond each end is on the dummy net, has the members' W and L, and lies no farther from its member than the widest member spacing in the row plus 5 nm |
| ring | one tap polygon, and the li1 over it, each enclose all the group's diffusions in a hole, and the ring's label is the body net of the group |

The check prints one line for each rule and group, with `FAIL` in front of a failed rule, and ends with `matching: PASS CELL` or `matching: FAIL CELL (N problems)`. Rows are numbered from the bottom for vertical poly, and from the left for horizontal poly, where the ends are called bottom and top. A missing or unreadable input, a gate whose nets reach no label, or a net with two labels stops the check with `matching: error:` and exit status 1.

## Arrays

`gosmatch.tiler.Array` repeats one cell in rows and columns at the pitch of its bounding box. Every other row is mirrored about the horizontal axis, so that neighbouring rows share a rail and a well, and every other column can be mirrored as well (`mirror_columns`). Each port of the cell is given a kind.

| Kind | Array nets | Label |
|---|---|---|
| row | one a row, `WL[0]` to `WL[r-1]` | once a row, in column 0 |
| column | one a column, `BL[0]` to `BL[c-1]` | once a column, in row 0 |
| global | one, `VDD` | once, in row 0 and column 0 |

The array's ports are every row port for every row, then every column port for every column, then the globals, each group in the cell's port order. The schematic holds one instance of the cell for each site and is followed by the cell's subcircuit, so the file stands alone. The layout keeps the hierarchy. Its sites hold a copy of the cell without labels, named `CELL_unlabelled`, and the array's labels sit at the sites' label positions.

A row port must run across the cell on its labelled metal, so that it joins along the row, and a column port must run along it. The tiler refuses either one otherwise, and also refuses a row port that touches the same port of the next row. A global that the mirrored rows leave in pieces is joined by a strap beside the array, one net on each side. The first such global in the order of the kinds gets a strap 0.2 um left of the array, the second one 0.2 um right of it, and each piece of the rail reaches the strap through a stub on its own metal and a via. Each piece must reach that edge of the cell. The strap is 0.32 um of met1 for a met2 rail and of met2 for a met1 rail.

`gm_tile8t_4x2` is 11.84 x 19.92 um (as `make` printed it). `signoff run signoff/tcam.toml` reported 235.85 um2 for it in the lvs check of the CI run of 2026-12-22 at this landing, which is 29.48 um2 a cell against 26.892 um2 for the lone cell, since the two straps widen it by 1.04 um. Its VDD strap is on the left and its VSS strap on the right. Columns of `gm_bitcell8t` are not mirrored, because its n-well would then come 1.03 um from the next one, below the 1.27 um spacing.

## Use

You need Python 3.11, Magic with the sky130A kit under `PDK_ROOT`, and the `signoff` command. Install the package with `pip install -e '.[test]'` in a virtual environment. Then:

```
make          # builds every cell from source into build/
make test     # runs the tests
```

`make` writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/xschem/CELL.sym` for every cell, and caches each device variant as `build/devices/*.gds`, keyed by its parameters. `python -m gosmatch build CELL ...` builds only the cells you name and prints one line per cell.

## Benches

The storage cells are characterised by xschem testbenches in `xschem/`, which `make` netlists into plain ngspice decks in `build/benches/`. Every deck runs at tt, 1.8 V and 27 C as written, and `signoff` replaces the models, supply and temperature for each corner and draws the mismatch samples.

| Bench | Testbench | Cells | Figures |
|---|---|---|---|
| `snm` | `xschem/tb_snm.sch` | `gm_tcam_cell` | `hold_x_snm_mv` and `hold_y_snm_mv` with the side of each lobe, and `hold_snm_mv`, the smaller of the two |
| `write` | `xschem/tb_write.sch` | `gm_tcam_cell` | `write_x_bl_trip_mv`, `write_x_blb_trip_mv`, `write_y_bl_trip_mv`, `write_y_blb_trip_mv`, `write_margin_mv` |
| `read_snm` | `xschem/tb_read_snm.sch` | `gm_bitcell8t`, `gm_bitcell6t` | `hold_snm_mv`, `read8_snm_mv`, `read6_snm_mv`, `read8_change_pct`, `read6_change_pct`, `read8_current_ua` |
| `compare` | `xschem/tb_compare.sch` | `gm_tcam_cell` | `discharge_worst_ns`, `hold_lowest_pct`, `word_over_vref_mv` and the figure of each case |
| `offset` | `xschem/tb_offset.sch` | `gm_sense_amp` | `offset_mv`, the input offset by bisection |
| `vref` | `xschem/tb_vref.sch` | `gm_vref` | `vref_ratio_pct`, `vref_settle_ns`, `vref_cap_pf` |
| `kickback` | `xschem/tb_kickback.sch` | eight `gm_sense_amp` on one `gm_vref` | `vref_dip_mv`, `sense_errors`, `sense_delay_ns` |

The sense amplifier, the reference and their benches are described in `doc/sense_amp.md`.

A butterfly is traced by driving Q, and then QB, from 0 V to VDD in 1 mV steps through a forcing resistor and reading the other node. The static noise margin (SNM) is the side of the largest square inside each lobe, found as half the largest gap between the two curves along Q + QB at one value of Q - QB, and the smaller lobe is reported. A closed lobe gives a negative side.

The `snm` bench holds `gm_tcam_cell` with WL low, all four bit lines at VDD, SL and SLB low and ML at VDD, and traces both latches in the same two sweeps, first D1 and D0 and then D1B and D0B. Latch X stores D1 and gives the `hold_x` figures, and latch Y stores D0 and gives the `hold_y` figures, with D1 or D0 in the place of Q. `hold_snm_mv` is the smaller SNM of the two latches, and it is the figure that the specification judges.

The write trip point is the bit-line voltage at which a latch flips when WL is high, the other bit line of the latch is at VDD and the bit line is swept down from VDD to -0.3 V. The `write` bench sweeps one bit-line source into two copies of `gm_tcam_cell`. One starts with D1 and D0 high and is written through BLX and BLY, and the other starts with D1B and D0B high and is written through BLBX and BLBY. This gives four trip points, and `write_margin_mv` is the smallest.

Each deck leaves its curves as text files in the folder that ngspice runs in, and `gosmatch.measure` turns them into figures:

```
ngspice -b build/benches/snm.spice
python -m gosmatch.measure snm . hold_x hold_y --worst hold
python -m gosmatch.measure write . write_x write_y     # after build/benches/write.spice
```

`snm` reads `NAME_q.txt` and `NAME_qb.txt` for each butterfly that it names, and `--worst NAME` adds `NAME_snm_mv`, the smallest SNM of them. `write` reads `NAME.txt` for each latch that it names.

In plain ngspice runs of the netlisted decks on 2026-12-22, the schematic `gm_tcam_cell` gave a hold SNM of 705.0 mV and a write margin of 633.6 mV at tt, 1.8 V and 27 C. Both latches and all four trip points came out alike, since the latches have the sizes of `gm_bitcell8t` and the compare stacks load D1 and D0 only with their gates. `tests/test_second_method.py` compares these figures with a second method for both latches on every test run. In the test run of the same day, two DC noise sources in series with the inverter inputs gave 704.7 mV for every lobe of both latches, and a 20 us transient ramp of the bit lines gave write trip points from 633.5 to 633.8 mV.

`make datasheet` runs the same three testbenches with CACE 2.13.0 over the whole grid of the specification, the corners tt, ss, ff, sf and fs at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V (45 points a bench, on the schematic netlists, two ngspice runs at a time on one thread each). The `snm` and `write` benches run in the datasheet of `gm_tcam_cell` and the `read_snm` bench in that of `gm_bitcell8t`, one datasheet after the other. The target needs `pip install -e '.[cace]'`, and it writes the tables of each datasheet to `build/cace/runs/CELL/RUN_*/` (`summary.md`, and `parameters/NAME/simulation_summary.csv` for each bench). It fails when a table misses a point or a value breaks its limit. `cace/README.md` describes the datasheets. In the CACE run of the CI run of 2026-12-22 at this landing, every point met its limit. The smallest hold SNM of `gm_tcam_cell` was 582.1 mV (sf, -40 C, 1.62 V), its smallest write margin 382.7 mV (fs, 125 C, 1.62 V), and the smallest 6T read SNM 302.5 mV (sf, 125 C, 1.62 V). Both latches gave the same figures at every point.

`make study` runs the read SNM study on the extracted cells at every corner and writes `doc/studies/read_snm.md` with its figure. It needs `pip install -e '.[study]'` for matplotlib.

### Compare bench

`xschem/tb_compare.sch` searches `gm_tcam_cell` in nine single-cell cases, one for each stored value (1, 0, X) and each key (1, 0, masked), and in one word of eight cells. Each case has its own ML with a 22 fF capacitor and its own precharge device, a 1.00/0.15 um `pfet_01v8` that conducts while PREB is low. Every cell is first written through its word line with its bit lines driven. The MLs are then precharged, PREB rises at 2.8 ns, and SRCH rises in 50 ps at 3.0 ns. SRCH drives SL for key 1 and SLB for key 0, and a masked bit keeps both low. The deck writes `compare.txt`, and `python -m gosmatch.measure compare FOLDER` turns it into figures.

| Figure | Meaning |
|---|---|
| `discharge_s1_k0_ns`, `discharge_s0_k1_ns` | time from SRCH at half VDD to ML below 0.2 VDD, for stored 1 with key 0 (stack A) and stored 0 with key 1 (stack B) |
| `discharge_worst_ns` | the slower of the two |
| `hold_s1_k1_pct` and the six other matches | ML 5 ns after SRCH crosses half VDD, in percent of VDD |
| `hold_lowest_pct` | the lowest of the seven |
| `word_ml_min_mv` | lowest level of the word's ML in those 5 ns |
| `word_droop_mv` | the word's ML when SRCH starts to rise, less that lowest level |
| `word_over_vref_mv` | that level less VREF, which is VDD / 2 |

`compare_discharge` holds the worst discharge to 0.5 ns at ss_hot, `compare_hold` holds the lowest hold level to 90% at every corner, and `compare_droop` holds the word's ML at least 100 mV above VREF at ff_hot. An ML that is below 0.9 VDD when SRCH starts to rise stops the measure with an error. An open stack whose ML never falls below 0.2 VDD is printed at the full 5 ns window, and the measure then exits with status 1.

The word is written 1, so that CA2 pulls each midpoint MA to VSS, and then rewritten 0. It is searched with key 0 in every bit, so that every stack A opens onto its discharged midpoint while the word matches. Its ML capacitor is 10.5 fF, the 22 fF budget less the drains that the word brings itself. Each of the 16 stack drains is taken at up to 0.67 fF, which an AC run at tt gives for a contacted 1.00 x 0.29 um drain (AD 0.29 um2, PD 2.58 um) with its gate overlap over an ML of 1.3 to 1.98 V, and the precharge drain at up to 0.8 fF. The schematic cell has no diffusion areas, so its drains bring about half of that. In the drawn cell each midpoint is the shared middle column of a two-finger stack (0.165 um2 of diffusion), which is far smaller than the 1.3 fF of the plan, so the extracted word droops less than the plan's budget.

In plain ngspice-45 runs of the netlisted deck on the schematic cell on 2026-12-22, the worst discharge was 0.146 ns at tt, 0.238 ns at ss (1.62 V, 125 C) and 0.134 ns at ff (1.98 V, 125 C). The lowest hold level was 100.85% of VDD (at ss), and the word's ML stayed 746, 645 and 864 mV above VREF at tt, ss and ff. With every device of the cell given the diffusion areas of a 0.29 um contacted drain and source, the word's ML stayed 509 mV above VREF at ff. A matched ML ends above VDD, because PREB and SRCH couple into it through the gate overlaps. `tests/test_second_method.py` times stored 0 with key 1 at tt a second way, as the sum of C dV / I from VDD down to 0.2 VDD. It takes the stack current and the drain capacitances of the cell and of the precharge device from DC and AC runs at each ML level, and adds the 22 fF capacitor.

## Sign-off

The project needs the `signoff` command, which judges what `make` has built:

```
signoff run signoff/tcam.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open-items list in `signoff/pending`, which holds every figure, part, fault and view that is not met yet. The specification is `signoff/tcam.limits.toml`, a locked copy that the project never edits. `make lock` copies it into place.

The storage rows of the specification are judged on both latches of `gm_tcam_cell` after extraction, and the compare rows on the same extracted cell. In the CI run of 2026-12-22 at this landing, the smallest hold SNM was 582.1 mV (sf_cold, -40 C, 1.62 V; limit 300 mV), the smallest of the 160 mismatch samples was 584.2 mV (tt, 125 C, 1.62 V; limit 250 mV), and the smallest write margin was 382.7 mV (fs_hot, 125 C, 1.62 V; limit 150 mV). The slower one-bit miss took 0.261 ns at ss_hot (limit 0.5 ns), the lowest matched ML 5 ns after the search edge was 100.1% of VDD (fs_hot; limit 90%), and on the first search after a rewrite the word's ML drooped 227 mV and stayed 824 mV above VREF at ff_hot (limit 100 mV).

The sense amplifier's offset rows are judged on 40 mismatch samples of the extracted `gm_sense_amp` at tt. In the CI run of 2026-12-23 at this landing, its offset sigma was 6.49 mV at 1.62 V and 7.24 mV at 1.98 V (limit 15 mV), mean plus and minus 3 sigma ran from -17.16 to +26.29 mV (limit 45 mV), and the VREF dip of eight amplifiers on one `gm_vref` was at most 27.98 mV (ff_hot; own limit 30 mV).

CI runs `.ci/run`, which installs everything into a fresh virtual environment, runs `make`, `make test` and `make datasheet`, runs `signoff run signoff/tcam.toml` whole and prints `signoff/pending`.
