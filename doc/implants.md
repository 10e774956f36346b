# Implant check

`make check-implants` builds every cell and runs `python -m gosmatch.check.implants` on each cell's GDS. It checks the kit's rules for the N+ and P+ implant layers that the DRC decks of sign-off on this machine do not report on the project's layouts. Signoff's `drc` check runs the kit's KLayout deck `sky130A_mr.drc` and Magic's `drc(full)` style. The KLayout deck checks the width and spacing of nsdm and psdm and their overlap (nsdm.1 to nsdm.6a, psdm.1 to psdm.6a, nsdm_psdm_overlap), but not their enclosure of diffusion and tap. On the drawing of 9127174, whose substrate taps ran flush with their psdm at the sides of every logic cell, both decks passed every cell (`signoff run signoff/tcam.toml --only drc -v` of 2026-12-25).

## Rules

The values are those of the SKY130 periphery rules, section n/psd ("Defines opening for N+/P+ implants"). The project draws no `areaid.ce`, so every shape is periphery.

| Rule | What must hold | Value |
|---|---|---|
| nsd.5a, psd.5a | nsdm (psdm) encloses diffusion, except at a butting edge | 0.125 um |
| nsd.5b, psd.5b | nsdm (psdm) encloses tap, except at a butting edge | 0.125 um |
| nsd.7, psd.7 | nsdm (psdm) keeps this far from diffusion or tap of the opposite implant, except at a butting edge | 0.130 um |
| npsd.9 | every diffusion and tap lies in nsdm or psdm (the manual's n/psd.9) | |
| nsd.10a | least area of an nsdm shape | 0.265 um2 |
| psd.10b | least area of a psdm shape | 0.255 um2 |
| nsd.11, psd.11 | least area of a hole in nsdm (psdm) | 0.265 um2 |

Each cell is flattened and each layer merged. A diffusion or tap belongs to the implant that overlaps it, if the other one does not. An edge where diffusion meets tap is a butting edge. An enclosure is measured straight out from each other edge, across the edge's own length: the band of the rule's width outside the edge must lie wholly in the implant. A spacing is measured in the same way, and its band must not reach the opposite implant. Corners are not measured on the diagonal.

The check does not run these rules:
- n/psd.6, a butting edge enclosed by its implant with no margin.
- The part of n/psd.8 that concerns a diffusion that both implants overlap. The kit's deck reports any overlap of the two implants.
- n/psd.1 and .2, the width and spacing, which the kit's deck checks.

## Output

Each cell gives one line. A clean cell prints `pass  CELL: no violation ...`. A failing rule prints `FAIL  CELL/RULE: N of 'text' at (x, y), ...`, with the middle of each failing edge, or of each failing shape, in um from the cell's origin. The first three places are listed, and the line ends with "and N more" when there are others. The command exits with 1 if any rule fails. It exits with 2 if a GDS is missing or unreadable, does not hold exactly one top cell, or has no diffusion and no tap. It goes on to the next GDS in every case.

## Tests

`tests/test_implants.py` builds small layouts whose findings are worked out from their rectangles:
- A diffusion enclosed by 0.125 um on every side, and by 0.124 um on one side at a time, which fails at the middle of that edge.
- A tap flush with its psdm at both ends, and one inset by 0.125 and by 0.124 um.
- An n+ tap in nsdm, and a diffusion butting a tap with each implant ending on the butting edge.
- nsdm 0.130 and 0.129 um from a p+ diffusion.
- psdm and nsdm shapes just above and just below their least areas, and a psdm hole just above and just below its least area.
- A diffusion outside both implants.
- Two findings drawn in either order, and a long list cut after three places.
- A missing file, a garbled file, two top cells and a cell with no diffusion or tap, each of which fails.
- A run in which one cell fails and the next is still checked.
- Every built cell, which must pass.

The planted fault `tests/faults/flush_substrate_tap.patch` returns the row template to taps flush with the cell's sides. Its `[[fault]]` entry in `signoff/tcam.toml` expects `make check-implants` to report psd.5b.

## Findings

On the drawing of 9127174 the check found psd.5b at both ends of every substrate tap strip of the logic row template, in 13 cells: `gm_bl_driver8` (10 places), `gm_clkd`, `gm_dff`, `gm_dff_replica`, `gm_inv_x1`, `gm_inv_x4`, `gm_inv_x16`, `gm_keeper`, `gm_nand2`, `gm_nand3` (2 places each), `gm_logic_row` (4), `gm_wl_decoder` (10) and `gm_write_regs` (6). It found nothing in the other 13 cells. This was a run of `python -m gosmatch.check.implants build/gds/*.gds` of 2026-12-25 on the cells of 9127174, with the check added to the tree.

A second DRC run, outside this project and on the same commit, was the report behind work item 42. It named 13 failing items, all under the rule name psd.5a with the text "min. enclosure of diffusion or tap by psdm: 0.125 um". It listed the same places for the four cells that it showed in full:
- `gm_clkd` at (0, 0) and (26, 0).
- `gm_dff` at (0, 0) and (19, 0).
- `gm_dff_replica` at (0, 0) and (16, 0).
- `gm_bl_driver8` at 10 places, among them (2, 0).

That report names the tap rule psd.5a. The periphery rules name it psd.5b, and this check follows the periphery rules.

The row template now stops the P+ tap strip 0.135 um short of each side of the cell (`doc/logic.md`). With this change all 26 cells pass the check, and signoff's `drc`, `lvs` and `pex` pass them too (CI run of 15a58f6 on a clean clone, where `make check-implants` took 11 s). No cell's outline or area changed.
