# gosmatch

gosmatch is a Python library of SKY130 layout primitives and the ternary CAM (TCAM) blocks built from them. It is meant for you if you design lookup tables for packet classifiers and want a TCAM tile that you can read, rebuild and sign off on an open PDK. The central block will be an 8-word by 8-ternary-bit NOR TCAM tile built on the decoupled-read 8T cell.

Each cell is described once, as devices and the nets between them. From that description gosmatch writes the cell's SPICE subcircuit and xschem symbol, and it draws the layout in two steps. Python writes a Magic Tcl script that calls the kit's device generators (`nfet_01v8` and `pfet_01v8` only), and klayout.db places the devices, draws the li1, met1 and met2 wiring with its contacts and vias, and labels every port on metal. The schematic is never extracted from the layout, so LVS compares two independent views.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `gm_bitcell8t` | 6T latch with the RA/RD read stack (decoupled-read 8T cell) | WL, BL, BLB, RWL, RBL, VDD, VSS |
| `gm_bitcell6t` | the same latch without the read stack, as a reference | WL, BL, BLB, VDD, VSS |

| Device | Type | W (um) | L (um) | Gate | Drain, source |
|---|---|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42 | 0.15 | QB, Q | Q, QB and VDD |
| PD1, PD2 | nfet_01v8 | 0.84 | 0.15 | QB, Q | Q, QB and VSS |
| PG1, PG2 | nfet_01v8 | 0.42 | 0.15 | WL | BL, BLB and Q, QB |
| RA | nfet_01v8 | 1.00 | 0.15 | RWL | RBL and RN |
| RD | nfet_01v8 | 1.00 | 0.15 | QB | RN and VSS |

Both cells are drawn with the same latch layout, so they differ only in the read path. Each is 5.40 x 4.98 um, and `signoff run signoff/tcam.toml` reports 26.892 um2 for each (the lvs figure of the CI run at this landing). Each cell contains its own substrate and well taps.

## Use

You need Python 3.11, Magic with the sky130A kit under `PDK_ROOT`, and the `signoff` command. Install the package with `pip install -e '.[test]'` in a virtual environment. Then:

```
make          # builds every cell from source into build/
make test     # runs the tests
```

`make` writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/xschem/CELL.sym` for every cell, and caches each device variant as `build/devices/*.gds`, keyed by its parameters. `python -m gosmatch build CELL ...` builds only the cells you name and prints one line per cell.

## Sign-off

The project needs the `signoff` command, which judges what `make` has built:

```
signoff run signoff/tcam.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open-items list in `signoff/pending`, which holds every figure, part, fault and view that is not met yet. The specification is `signoff/tcam.limits.toml`, a locked copy that the project never edits. `make lock` copies it into place.

CI runs `.ci/run`, which installs everything into a fresh virtual environment, runs `make` and `make test`, runs `signoff run signoff/tcam.toml` whole and prints `signoff/pending`.
