# Cells, primitives and arrays

Every cell of gosmatch is described once, as devices and the nets between them, in `gosmatch/cells/` or `gosmatch/blocks/`. The description gives the SPICE subcircuit and the xschem symbol, and it drives the layout, which is drawn in two steps. Python writes a Magic Tcl script that calls the kit's device generators, and klayout.db places the devices, draws the li1, met1, met2 and met3 wiring with its contacts and vias, and labels every port on metal. The schematic is never extracted from the layout, so LVS compares two independent views.

Unless a figure says otherwise, the sizes below are the bounding boxes that `make` printed, and the areas are those that `signoff run signoff/tcam.toml` reported in its lvs check, both in the CI run of 15cbefa on 2026-12-23.

## Storage cells

`gm_bitcell8t` is the decoupled-read 8T cell, a 6T latch with a read stack (RA, RD) that pulls RBL down when RWL is high and QB is high. `gm_bitcell6t` is the same latch without the read stack, kept as the reference of the read SNM study.

| Device | Type | W (um) | L (um) | Gate | Drain, source |
|---|---|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42 | 0.15 | QB, Q | Q, QB and VDD |
| PD1, PD2 | nfet_01v8 | 0.84 | 0.15 | QB, Q | Q, QB and VSS |
| PG1, PG2 | nfet_01v8 | 0.42 | 0.15 | WL | BL, BLB and Q, QB |
| RA | nfet_01v8 | 1.00 | 0.15 | RWL | RBL and RN |
| RD | nfet_01v8 | 1.00 | 0.15 | QB | RN and VSS |

Both cells are drawn with the same latch layout, so they differ only in the read path. Each is 5.40 x 4.98 um (26.892 um2), and each contains its own substrate and well taps.

The storage cells abut their own mirror image at either rail. The n-well runs up to the VDD edge, so the wells of two mirrored rows merge. The vias into both rails sit 0.16 um inside the edge, so that the vias of the mirrored row stay 0.17 um away, and their met1 pads run out to the edge and merge with the mirrored pads.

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

### Layout

The layout is drawn to be tiled, with rows mirrored and columns repeated. From the top edge down, it holds the four pass gates, the word-line track (met2), the VDD rail (met2), the pull-up pairs in an n-well that spans the cell, the cross-coupling, the pull-down pairs, the VSS rail (met2), the compare stacks and the matchline (met2). Latch X is on the left and latch Y is its mirror image on the right. The bit lines and search lines run down the cell on met3, at a pitch of 0.63 um.

Devices that share a node share one diffusion. Each latch's two pull-ups are one two-finger device with VDD in the middle, its two pull-downs one two-finger device with VSS in the middle, and each compare stack one two-finger device with its midpoint in the middle, so the sixteen devices stand on ten diffusions. The pass gates are turned a quarter turn, so that one poly word line runs through all four of them and on to both edges, where it joins the word line of the next cell. It is tied to the met2 track once, at the left. The gate of each stack's lower device lies right below the pull-down gate of the same node, and the two gate pads overlap, so the stored value reaches the stack in poly with no metal. The substrate and well taps sit at the left edge.

### Area

Three things set the area. The width of 3.78 um is that of the six met3 lines at their 0.63 um pitch, and the two latches with the well tap beside them would need 3.645 um. In the height, the pull-ups stand 0.84 um below the pass gates, because the generator draws the n-well 0.5 um past the unused gate pad of a two-finger pull-up, and an n-type diffusion must stay 0.34 um from the well. Each two-finger device also carries a gate pad on both sides (the generator alternates the pads of fingers shorter than 0.26 um), so the cross-coupling gap holds two staggered pads and is 1.085 um tall.

The cell is 3.78 x 6.495 um, which `make` rounds to 6.50, and 24.551 um2 against the specification's stretch row of 20 um2. `gosmatch.cells.tcam_tile` tiles it two by two as `gm_tcam_2x2` (8.60 x 12.99 um, 111.71 um2 with the VDD and VSS straps at its sides), with WL and ML as row ports, the bit and search lines as column ports, and VDD and VSS strapped on either side.

## Matched primitives

The analog blocks are built from matched primitives, each of which is a cell of its own with its schematic and layout.

| Cell | Contents | Ports | Size (um) | Area (um2) |
|---|---|---|---|---|
| `gm_pair_nfet` | differential pair, 2 fingers of 5.0/0.2 um a side in ABBA order, both drains and the source below the row, P+ guard ring | DA, DB, GA, GB, S, VSS | 7.71 x 10.47 | 80.724 |
| `gm_pair_nfet_cq` | a pair of 1.0/0.5 um fingers as a cross-quad in two rows (A B over B A) | DA, DB, GA, GB, S, VSS | 10.17 x 11.83 | 120.31 |
| `gm_mirror_pfet_1x4` | cascode-free 1:4 mirror of 1.0/0.5 um pfet fingers (O O D O O), N+ guard ring in an n-well | IN, OUT, VDD | 11.08 x 4.66 | 51.63 |
| `gm_mirror_pfet_keeper` | the keepers' mirror: one diode finger and four output fingers for each of eight keepers, 1.0/0.5 um pfet fingers in one row, N+ guard ring | IN, OUT0 to OUT7, VDD | 48.88 x 9.14 (CI run of c0ab989) | 446.76 (CI run of c0ab989) |

Every member is split into unit fingers of one size, and each finger has its own diffusion, so every finger sees the same diffusion edges. Each row ends in a dummy finger of the same size at both sides, with its gate, source and drain on the rail, whose three stubs are drawn as one block of met1. The right half of a row is drawn mirrored, so the two halves of each member are mirror images of each other. Drains, gates and the shared source run on met2 tracks above and below the row, which cross the ring so that a parent cell can reach them in met2. By default the drain tracks of A and B lie at the same distance from the row, one above it and one below. `gm_pair_nfet` takes both drains and the source below the row instead (DA next to the fingers, then DB and S) and both gates above it, so that the sense amplifier reaches all three from one side. Where a finger is too short for the usual gate pad to clear the source and drain columns beside it, the pad's met1 is drawn short in y so that it clears their ends.

The guard ring carries tap, li1 and met1 over its whole loop, with licon and mcon at a 0.34 and 0.36 um pitch along the straight part of every side. The ring is 0.29 um wide, and each row of cuts starts 0.2 um from the corner squares.

`gosmatch.cells.matched` makes other sizes. `Pair(name, model, w, l, fingers, rows, drains)` takes an even number of fingers a side, one or two rows, and `drains = "split"` or `"below"` (one row only), and `Mirror(name, model, w, l, diode, outputs)` takes the diode's finger count and one count for each output (OUT, or OUT0, OUT1 and so on). A one-row order is common-centroid only when at most one member has an odd finger count, so any other mirror is refused.

`doc/matching.md` describes the check that proves the centroid, dummies and ring of every primitive.

## Arrays

`gosmatch.tiler.Array` repeats one cell in rows and columns at the pitch of its bounding box. Every other row is mirrored about the horizontal axis, so that neighbouring rows share a rail and a well, and every other column can be mirrored as well (`mirror_columns`). Each port of the cell is given a kind.

| Kind | Array nets | Label |
|---|---|---|
| row | one a row, `WL[0]` to `WL[r-1]` | once a row, in column 0 |
| column | one a column, `BL[0]` to `BL[c-1]` | once a column, in row 0 |
| global | one, `VDD` | once, in row 0 and column 0 |

The array's ports are every row port for every row, then every column port for every column, then the globals, each group in the cell's port order. The schematic holds one instance of the cell for each site and is followed by the cell's subcircuit, so the file stands alone. The layout keeps the hierarchy. Its sites hold a copy of the cell without labels, named `CELL_unlabelled`, and the array's labels sit at the sites' label positions.

A row port must run across the cell on its labelled metal, so that it joins along the row, and a column port must run along it. The tiler refuses either one otherwise, and also refuses a row port that touches the same port of the next row. A global that the mirrored rows leave in pieces is joined by a strap beside the array, one net on each side. The first such global in the order of the kinds gets a strap 0.2 um left of the array, the second one 0.2 um right of it, and each piece of the rail reaches the strap through a stub on its own metal and a via. Each piece must reach that edge of the cell. The strap is 0.32 um of met1 for a met2 rail and of met2 for a met1 rail.

An array can also keep every row the same way up (`mirror_rows=False`); then each row has rails of its own and the straps join them all. `gm_tcam_array8x8`, the core array of the write path (`doc/write_path.md`), is drawn so, because mirrored rows of the TCAM cell enclose its pass gates in substrate that no tap reaches within the latch-up distance.

`gm_tile8t_4x2` is 11.84 x 19.92 um and 235.85 um2, which is 29.48 um2 a cell against 26.892 um2 for the lone cell, since the two straps widen it by 1.04 um. Its VDD strap is on the left and its VSS strap on the right. Columns of `gm_bitcell8t` are not mirrored, because its n-well would then come 1.03 um from the next one, below the 1.27 um spacing.

## Blocks

The periphery blocks live in `gosmatch/blocks/`, one file a block. `doc/sense_amp.md` describes the matchline sense amplifier `gm_sense_amp` and the reference `gm_vref`. `doc/write_path.md` describes the core array `gm_tcam_array8x8` and the blocks that write it: the registers `gm_write_regs`, the delayed clock `gm_clkd`, the decoder and word-line drivers `gm_wl_decoder` and the bit-line drivers `gm_bl_driver8`.

## Logic cells

The inverters, NAND gates, the flip-flop `gm_dff` and its replica stage `gm_dff_replica` live in `gosmatch/cells/logic.py` on one row template, with the abutment cell `gm_logic_row`. `doc/logic.md` describes the template, their devices, wiring and areas, and the `flop` bench.
