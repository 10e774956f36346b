# Matching check

`gosmatch.check.matching` checks the matched groups of a layout cell, such as a differential pair or a current mirror, from the GDS and the cell's SPICE subcircuit alone. Run it on one cell from the environment that `make` filled, or on every primitive in `gosmatch.cells.PRIMITIVES` after `make`:

```
.venv/bin/python -m gosmatch.check.matching build/gds/CELL.gds build/spice/CELL.spice [--cell CELL]
make check-matching
```

A group is named in the subcircuit by a match line, which `Circuit.match(group, dummy, instances)` writes just above `.ends`, for example `* gosmatch match pair dummy=VSS XA_0 XA_1 XB_0 XB_1 XDUM_0 XDUM_1`. Instances whose gate is on the dummy net are dummies, and the others are members, told apart by their drain nets. The check finds every gate (poly over diffusion), traces its poly and its two source/drain pieces through licon, li1, met1, met2 and met3 to the port labels, and matches it to a member by its gate net, its two source/drain nets, W and L.

| Rule | Passes when |
|---|---|
| members | each member has as many gates in the layout as fingers in the schematic, all of one W and one L |
| centroid | the area-weighted centroids of all members lie within 5 nm of each other |
| dummies | in every row of member gates, the nearest gate beyond each end is on the dummy net, has the members' W and L, and lies no farther from its member than the widest member spacing in the row plus 5 nm |
| ring | one tap polygon, and the li1 over it, each enclose all the group's diffusions in a hole, every point of the tap loop lies within 1 um in x and in y of a licon that joins the tap to that li1, and the ring's label is the body net of the group |

The licon part of the ring rule keeps a ring from passing on its loops alone. A ring whose tap and li1 are both closed but joined by no licon, or by one licon at a corner, is not a guard ring, and the check names the box of the ring that is out of reach. The 1 um reach leaves room for the rings that `gosmatch.cells.ring` draws. A scratch script that applied the check's reach rule with smaller reaches to the three primitives built on 2026-12-23, and is not committed, found the farthest point of each ring 0.52 to 0.64 um from a licon, at a corner.

The check prints one line for each rule and group, with `FAIL` in front of a failed rule, and ends with `matching: PASS CELL` or `matching: FAIL CELL (N problems)`. Rows are numbered from the bottom for vertical poly, and from the left for horizontal poly, where the ends are called bottom and top. A missing or unreadable input, a gate whose nets reach no label, or a net with two labels stops the check with `matching: error:` and exit status 1.

`tests/test_matching.py` runs the check on synthetic layouts drawn by `tests/cases/matching_layouts.py`, among them the ring without licon (`ring_without_licon`), a ring joined by one licon, and licons spaced just inside and just past the 1 um reach. `tests/test_primitives.py` runs it on every built primitive, and on `gm_pair_nfet` with the licons of its ring's bottom side removed, which must fail.

Three planted faults in `tests/faults/` patch a copy of the generators, and the faults check of `signoff run signoff/tcam.toml` requires `make check-matching` to fail on each. `dropped_dummy.patch` leaves out a dummy finger, `opened_ring.patch` opens the ring at a corner, and `sparse_ring_licons.patch` keeps the licon rows of the top and bottom sides only, so that only the reach part of the ring rule can see it.
