# gosmatch

gosmatch is a Python library of SKY130 layout primitives and the ternary CAM (TCAM) blocks built from them. It is meant for you if you design lookup tables for packet classifiers and want a TCAM tile that you can read, rebuild and sign off on an open PDK. The central block will be an 8-word by 8-ternary-bit NOR TCAM tile built on the decoupled-read 8T cell.

Each cell is described once, as devices and the nets between them. From that description gosmatch writes the cell's SPICE subcircuit and xschem symbol, and it draws the layout with the kit's own device generators (`nfet_01v8`, `pfet_01v8` and, in the reference, `res_xhigh_po_0p35`) called from Magic, placed and wired in klayout.db. The schematic is never extracted from the layout, so LVS compares two independent views.

## Set-up

The machine must already have Magic, netgen, KLayout, ngspice, xschem, git, GNU make, the `signoff` command, the sky130A kit under `PDK_ROOT` (`/opt/pdk` if unset), and Python 3.11 with venv and tkinter as `python3.11` on `PATH`. Nothing else is installed by hand. From a fresh clone, two commands do the rest:

```
make          # sets up .venv, then builds every cell and testbench deck from source into build/
make test     # runs the tests from .venv
```

`make` first makes the virtual environment `.venv` with `python3.11 -m venv` and fills it with `pip install -e '.[test,cace]'`, which installs gosmatch with klayout and the test and CACE extras of `pyproject.toml` (pytest, matplotlib, pyyaml, cace). It prints one line that names these packages while it installs them, and it fills `.venv` again whenever `pyproject.toml` is newer than the last install. Every Python step of the Makefile runs from `.venv`, so you need not activate it; run `source .venv/bin/activate` to use gosmatch from your own shell. When an install fails, `.venv` is kept and the next `make` tries again.

`make` then writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/xschem/CELL.sym` for every cell, caches each device variant as `build/devices/*.gds`, keyed by its parameters, and netlists every testbench into `build/benches/`. `make cells CELLS="CELL ..."` builds only the cells you name and prints one line per cell.

| Target | What it does |
|---|---|
| `make check-matching` | checks the centroid, dummies and guard ring of every matched primitive (`doc/matching.md`) |
| `make check-implants` | checks the kit's implant rules n/psd.5a, .5b, .7, .9, .10 and .11, which the installed DRC decks leave out, on every cell (`doc/implants.md`) |
| `make datasheet` | runs the storage benches with CACE over every corner, temperature and supply (`cace/README.md`) |
| `make study` | runs the read SNM study on the extracted cells and writes `doc/studies/read_snm.md` |
| `make signoff` | builds everything and runs `signoff run signoff/tcam.toml` |

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `gm_bitcell8t` | 6T latch with the RA/RD read stack (decoupled-read 8T cell) | WL, BL, BLB, RWL, RBL, VDD, VSS |
| `gm_bitcell6t` | the same latch without the read stack, as a reference | WL, BL, BLB, VDD, VSS |
| `gm_tile8t_4x2` | 4 rows by 2 columns of `gm_bitcell8t`, every other row mirrored | WL[0] to WL[3], RWL[0] to RWL[3], BL[0], BL[1], BLB[0], BLB[1], RBL[0], RBL[1], VDD, VSS |
| `gm_tcam_cell` | two latches of the storage cell and two compare stacks (NOR TCAM cell) | WL, BLX, BLBX, BLY, BLBY, SL, SLB, ML, VDD, VSS |
| `gm_tcam_2x2` | 2 rows by 2 columns of `gm_tcam_cell`, the second row mirrored | WL[0], WL[1], ML[0], ML[1], the bit and search lines of both columns, VDD, VSS |
| `gm_pair_nfet` | differential pair, 2 fingers of 5.0/0.2 um a side in ABBA order, P+ guard ring, the sense amplifier's input pair | DA, DB, GA, GB, S, VSS |
| `gm_pair_nfet_cq` | a pair of 1.0/0.5 um fingers as a cross-quad in two rows | DA, DB, GA, GB, S, VSS |
| `gm_mirror_pfet_1x4` | 1:4 pfet current mirror, N+ guard ring in an n-well | IN, OUT, VDD |
| `gm_mirror_pfet_keeper` | the keepers' mirror: one diode finger and four output fingers for each of eight keepers, in one common-centroid row | IN, OUT0 to OUT7, VDD |
| `gm_sense_amp` | StrongARM matchline sense amplifier with kick compensation on both inputs and a NAND SR latch on MATCH, two word pitches tall | ML, VREF, SAE, HIT, MISS, MATCH, VDD, VSS |
| `gm_vref` | VREF = VDD/2 from a switched divider of two poly resistors of about 200 kOhm, with MOS capacitance on VREF | EN, VREF, VDD, VSS |
| `gm_inv_x1` | inverter, nfet 0.5/0.15 um and pfet 1.0/0.15 um | A, Y, VDD, VSS |
| `gm_inv_x4`, `gm_inv_x16` | the same inverter with 4 and 16 fingers a device, for the line and SAE drivers | A, Y, VDD, VSS |
| `gm_nand2`, `gm_nand3` | NAND with a series stack of 1.0 um nfets and parallel 1.0 um pfets, A next to Y | A, B (and C), Y, VDD, VSS |
| `gm_dff` | positive-edge master-slave flip-flop, static in both clock phases | D, CLK, Q, QB, VDD, VSS |
| `gm_dff_replica` | the slave stage of `gm_dff` with its input held high and its storage node reset while CLK is low, so Q rises one clock-to-Q after CLK rises and falls after CLK falls | CLK, Q, QB, VDD, VSS |
| `gm_logic_row` | every logic cell twice, in two abutting rows, the upper one mirrored onto the shared VDD rail | each instance's pins as `RrCc_PIN`, VDD, VSS |

The write path is built of these cells in `gosmatch/blocks/`, one file a block (`doc/write_path.md`):

| Block | Contents | Ports |
|---|---|---|
| `gm_tcam_array8x8` | `gm_tcam_cell` tiled 8 words by 8 bits, the core array | WL[0] to WL[7], ML[0] to ML[7], BLX, BLBX, BLY, BLBY, SL and SLB of each column, VDD, VSS |
| `gm_write_regs` | positive-edge registers of `gm_dff` for WE, WADDR[2:0], DATA[7:0] and CARE[7:0], the last two registered as D1 = DATA & CARE and D0 = !DATA & CARE, the WE buffer and the address complements | WE, WADDR[2:0], DATA[7:0], CARE[7:0], CLK, the registered outputs, VDD, VSS |
| `gm_clkd` | the delayed clock: `gm_dff_replica`, a chain as deep as the decoder and one inverter, ANDed with CLK | CLK, CLKD, VDD, VSS |
| `gm_wl_decoder` | decoder and word-line drivers, WL[w] = CLKD & WE & (WADDR == w), one row a word at the array's row pitch | the address literals, WE, CLKD, WL[0] to WL[7], VDD, VSS |
| `gm_bl_driver8` | bit-line drivers, one column a bit at the array's column pitch, each line a NAND2 of WE and a literal buffered by an x4 inverter | D1, D1B, D0 and D0B of each column, WE, the bit lines, VDD, VSS |

The matchline's precharge device and keeper are two more blocks (`doc/keeper.md`):

| Block | Contents | Ports |
|---|---|---|
| `gm_keeper` | one word's precharge pfet on PCLK, and the keeper switch that passes its mirror current onto ML until ML falls, on the row template | ML, PCLK, KEEP, VDD, VSS |
| `gm_keeper_bias` | sixteen compare stacks in their most leaking state on the diode of `gm_mirror_pfet_keeper`, which sets V_KPR (KPR), and MOS capacitance on KPR; never switched off | KEEP[0] to KEEP[7], KPR, VDD, VSS |

The logic cells share one row template, so that they abut in a row with no gap and rows mirror onto a shared rail.

| Template | Value |
|---|---|
| Cell height | 6.495 um, the word pitch of the core array |
| Cell width | a whole number of 0.5 um sites |
| Rails | VSS and VDD in met1, 0.48 um wide, centred on the bottom and the top edge |
| Taps | a P+ tap strip under VSS and an N+ tap strip under VDD, 0.41 um tall, with a licon and an mcon on every site boundary inside the cell; the N+ strip stops 0.18 um and the P+ strip 0.135 um short of each side |
| N-well | from 3.8 um above the bottom edge to 0.385 um past the top edge, the whole width |
| Devices | nfets stand on a line 1.0 um above the bottom edge and pfets hang from a line 5.4 um above it, each finger at most 1.0 um wide |

In `gm_tcam_cell`, key 1 drives SL high, key 0 drives SLB high and a masked bit leaves both low. BLX writes D1 and BLY writes D0. A stored 1 is D1 = 1 and D0 = 0, a stored 0 the reverse, and a stored X is D1 = D0 = 0, which no key can miss.

`doc/cells.md` gives the devices, layout, sizes and areas of the cells, the primitives and the tiler that makes the arrays, `doc/logic.md` describes the logic cells, the flip-flop and its bench, `doc/sense_amp.md` describes the sense amplifier and the reference, `doc/write_path.md` the blocks of the write path and their bench, and `doc/keeper.md` the precharge, the keeper and their benches.

## Running a bench

The testbenches are xschem schematics in `xschem/` (`snm`, `write`, `read_snm`, `compare`, `offset`, `vref`, `kickback`, `sense`, `flop`, `write_path`, `keeper` and `keeper_hold`), which `make` netlists into ngspice decks at tt, 1.8 V and 27 C. Run a deck on the schematic cells and turn its output into figures with `gosmatch.measure`, or let signoff run it on the extracted cells at a corner of the specification:

```
source .venv/bin/activate
cd build/benches && ngspice -b compare.spice && python -m gosmatch.measure compare .
signoff sim signoff/tcam.toml compare --corner ss_hot
```

`doc/benches.md` lists the figures of every bench and describes its method.

## Sign-off

The project needs the `signoff` command, which judges what `make` has built:

```
signoff run signoff/tcam.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open-items list in `signoff/pending`, which holds every figure, part, fault and view that is not met yet. The specification is `signoff/tcam.limits.toml`, a locked copy that the project never edits, and `make lock` copies it into place. The figures of the last CI run are in `doc/benches.md`, `doc/logic.md`, `doc/sense_amp.md` and `doc/write_path.md`, and `doc/design_review.rst` lists the findings of the plan's reviews with the test or run that covers each.

CI runs `.ci/run`. It checks the tools and runs `make` and `make test` on a fresh clone of HEAD with an empty HOME, which is the only test run of the job. It then removes `.venv` and `build`, runs `make`, `make check-matching` and `make datasheet`, runs `signoff run signoff/tcam.toml` whole, prints the simulation time of each bench (`python -m gosmatch.runtime build/signoff/tcam`) and prints `signoff/pending`. Every step prints its wall time and CPU time. `doc/ci.md` gives the run time of each step and bench from a named CI run.
