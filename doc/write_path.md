# Write path

The write path takes WE, WADDR[2:0], DATA[7:0] and CARE[7:0] at the rising edge of CLK and writes the addressed word of the core array while CLK is high. It follows the plan's clocking (the port and phase tables, the clocking paragraph and the write path of the tile) and the fix of finding 11 of the design review: no word line opens on CLK itself, only on the delayed clock CLKD, which rises after the registers, the decoder and the bit-line drivers have settled and falls two gates after CLK. Each block is one file in `gosmatch/blocks/` and is drawn from the logic cells' own slots on the row template of `doc/logic.md`, so its devices are those of `gm_dff`, `gm_nand2`, `gm_nand3` and the inverters.

| Block | Contents | Size (um) | Area (um2) |
|---|---|---|---|
| `gm_tcam_array8x8` | `gm_tcam_cell` tiled 8 x 8, every row the same way up, a tap strip over the top row | 31.28 x 52.90 | 1654.71 |
| `gm_write_regs` | 20 `gm_dff` on one clock in five mirrored rows: WE and WADDR[2:0], and DATA[7:0] and CARE[7:0] registered as D1 and D0; the WE buffer, the address complements and the gates that form D1 and D0 | 99.00 x 33.19 | 3285.81 |
| `gm_clkd` | `gm_dff_replica`, NAND3, two inverters, NAND2 with CLK, x4 inverter, in one row | 26.00 x 7.21 | 187.46 |
| `gm_wl_decoder` | eight word rows at the array's row pitch, each NAND3, inverter, NAND3 and x4 word-line driver | 12.34 x 52.62 | 649.33 |
| `gm_bl_driver8` | eight columns at the array's column pitch, each four NAND2, four inverters and four x4 inverters in eight rows | 32.24 x 53.29 | 1718.07 |

Sizes are the bounding boxes that `make` printed, and areas those that signoff's check `lvs` reported, in the signoff run named under Figures.

## Core array

`gm_tcam_array8x8` is `gm_tcam_cell` tiled by the tiler, 8 words as rows and 8 bits as columns, with WL[0..7] and ML[0..7] as row ports and BLX, BLBX, BLY, BLBY, SL and SLB of every column as column ports. The tiler straps the VDD rails of the rows on the left and the VSS rails on the right. Each word line is carried in met2 across the left strap to the array's left edge, and each matchline across the right strap to the right edge, so that the decoder and, later, the precharge and the sense amplifiers abut the array's bounding box. The n-well band of each row is carried across both straps too, so that the well of a block that abuts there meets it instead of standing closer than the 1.27 um well spacing.

The plan and the work item asked for rows mirrored, as in `gm_tcam_2x2`. The first 8 x 8 drawing had them so, and signoff's `drc` failed it with 160 marks of LU.2 (an N diffusion more than 15 um from a P tap) on the pass gates of the middle columns (run of 2026-12-23 on the mirrored drawing, `signoff run` of a scratch configuration with `--only drc,lvs,pex`; lvs and pex passed). Mirrored about the word-line side, two rows enclose their pass gates in a strip of substrate 2.41 um tall between their two n-well bands, and the cell has no tap in that strip: Magic's rule grows the taps 15 um without crossing an n-well, so only the strip's ends at the array's sides reach it, and the middle of a 30 um array is further. A tap does not fit in the strip without a new floorplan of the cell, because the strip's only free corner is 0.665 um wide beside the word-line contact, a tap needs 0.83 um with its spacings to the pass gates, and its psdm would cross the cell's side into the neighbour's nsdm; no metal could reach VSS from there either, as every met3 track of the cell is taken. So every row stands the same way up: a row's word-line side now meets the next row's matchline side, whose substrate taps are 1.4 um from the edge, and the strip over the top row gets a P+ tap strip of its own, 0.41 um tall, 0.41 um above the array, tied in met1 to the VSS strap. The two row junctions are then one kind (word-line side against matchline side) and the array passes drc, lvs and pex.

## Registers

`gm_write_regs` holds the 20 registers as five rows of the template, every other one mirrored so that the rows share their rails: WE and WADDR[2:0] in the lowest, then two pairs of rows for DATA and CARE, four bits a pair. Each register is the slot list of `gm_dff` with its inner nets named after the instance, so its devices and wiring are those of the flip-flop measured in the flop bench. Buses at the rows' left end (met3 lines the rows' full height) join CLK and the rails of the rows. The rows are drawn as wide as the widest so that the wells of mirrored rows meet along their whole length.

DATA and CARE are registered in the form that the bit-line drivers take. Ahead of its flip-flops each bit forms N1 = !(DATA & CARE) with a NAND2 and D1 = DATA & CARE with an inverter in the lower row of its pair, and D0 = !DATA & CARE = N1 & CARE with a NAND2 and an inverter in the upper row. The flip-flop of D1 gives D1 on Q and D1B on QB, and that of D0 gives D0 and D0B, so each literal of the drivers is a flip-flop output and none waits for a gate after the clock. The input setup grows by the gates ahead of the flip-flops, two for D1 and three for D0, well inside the half cycle from the falling edge at which the bench changes its inputs. Both rows of a pair hold the same cells in the same order, so their NAND2s stand at the same x. CARE and N1 climb from the lower row into the upper one on met3 lines over the NAND2s, at x that the rows' router keeps for them: a track in one row would have to cross a flip-flop, whose channel between the rows has no height left for it.

The registered WE drives eight NAND3 inputs in the decoder and 32 NAND2 inputs in the bit-line drivers, so it goes through an x4 and an x16 inverter (WER). Each address bit drives four NAND3 inputs and a met4 line the decoder's height. In the first drawing the complements came from the flip-flop's own x1 QB inverter, and after extraction they reached 90 % of their swing up to 1.16 ns after CLK at ss_hot, later than CLKD (1.14 ns), in a `signoff sim signoff/tcam.toml write_path --corner ss_hot` run of 2026-12-23 on that drawing. The complements now come from an x4 inverter on Q each (A0B, A1B, A2B), and the flip-flop's QB is left unused.

## CLKD

`gm_clkd` is one row: `gm_dff_replica` on CLK, then a NAND3 with the replica's QB on its bottom input and the other two tied high, an inverter (together as deep as the decoder's NAND3 and inverter after a register's complement output), one inverter of margin, a NAND2 with CLK and an x4 inverter. The replica's QB falls one clock-to-Q and one inverter after CLK rises, like a registered complement, and CLKD rises after the chain. When CLK falls, the NAND2 lets CLKD fall two gates later, whatever the replica does. The bench prints both delays.

## Decoder and word-line drivers

`gm_wl_decoder` has one row of the template per word, 6.495 um tall like the array's rows, with the word rows mirrored alternately so that they share their rails. A word row is NAND3 of the word's three address literals, an inverter (DEC), NAND3 of DEC, WE and CLKD, and an x4 inverter that drives WL. CLKD is on the NAND3 input next to its output, since it arrives last. The six literals (A0, A0B, A1, A1B, A2, A2B) come down as met4 lines over the address NAND3 and land by via3 and via2 on the gate tracks of the literals that each row takes; WE and CLKD come down the same way over the word's NAND3. The rails of the eight rows are joined by two met3 buses at the left end.

The word line leaves each row in met2 at the height of the array's word-line track and runs 0.34 um past the rows' right side, where the decoder's bounding box ends; the array's word-line track continues it on the other side of that edge. The 0.34 um keep the decoder's rails and diffusions clear of the array's strap and keep its nfets 0.34 um from the array's well band. The decoder's n-wells are carried to its edge as well, and in the mirrored rows a well fill 0.84 um wide joins the row's well to the array's band.

## Bit-line drivers

While the registered WE is high a column forces BLX = D1, BLBX = !D1, BLY = D0 and BLBY = !D0, with D1 = DATA & CARE and D0 = !DATA & CARE (a stored X is D1 = D0 = 0), and while WE is low it holds all four lines high. Each line is NAND2(WE, literal) from the registered literals, buffered by an inverter and an x4 inverter, so that the line is pulled up and down through four fingers:

| Line | Gate | Buffer |
|---|---|---|
| BLX | NAND2 of WE and D1B | inverter, x4 inverter |
| BLY | NAND2 of WE and D0B | inverter, x4 inverter |
| BLBX | NAND2 of WE and D1 | inverter, x4 inverter |
| BLBY | NAND2 of WE and D0 | inverter, x4 inverter |

A column is 3.78 um wide, the array's column pitch, and holds eight rows of the template, mirrored alternately, under a 1.0 um strip that meets the array's bottom edge: for each line, from the bottom BLX, BLY, BLBX and BLBY, a row with the NAND2 and the inverter (three slots) and above it a row with the x4 inverter. Each bit line runs in met3 at its array x from the array down to its x4 row, and the rows below a line keep that x free of risers. The inverter's output climbs to the x4 row on a met3 line at an x that neither row uses otherwise. The literals come up from below as met4 lines and land by via3 and via2 on the NAND2 of their row, at x where no bit line passes in met3 below the landing; WE runs across every NAND2 row on a fixed gate track that continues into the next column. The search lines SL and SLB step from met3 to met4 in the strip and pass the drivers in met4 on the two x that no literal takes, unlabelled, for the search-line drivers below. `gm_bl_driver8` places eight columns side by side and joins the rails and the WE tracks at its left end with met3 buses.

## Bit-line setup

The bench prints when the bit lines settle against the opened word line, and the row `bitline_setup` holds the plan's rule that a word line opens only after the bit-line drivers have settled. CLKD rises a chain as deep as the decoder plus one inverter after the replica, and a bit line is about as deep from its flip-flop, so the margin is small by construction. Three drawings of the drivers were run at every corner after extraction (`signoff sim signoff/tcam.toml write_path`, 2026-12-23); the last one is drawn.

1. Single-stage gates on the registered DATA, CARE and their complements: NAND3 for BLBX and BLBY, OAI21 for BLX and BLY, four rows a column (32.24 x 27.31 um, 880.47 um2). Every line that falls settled before the word line opened (0.049 ns before it at ss_hot), but a line that rises came up to 0.99 ns after it (sf_cold; 0.69 ns at tt): the OAI21 lifts its line through two series 1.0 um pfets into about 27 fF, 16 fF of the array's line and 8 fF of the drivers' own met3 in the extracted netlists. `bitline_setup` was -0.99 ns.
2. An x4 inverter on each line, from an AOI21 (BLX, BLY) or a NOR3 (BLBX, BLBY) of the registered inputs and WEB = !WE, eight rows a column (1718.1 um2). The rising lines came in time, but the falling lines of the first write after WE rose came up to 0.47 ns late (sf_cold), because WEB came from the WE flip-flop's QB 0.16 ns after WER at tt and the NOR3 lifts its output through three series pfets. `bitline_setup` was -0.47 ns.
3. The drawing above: the literals registered, so each is a flip-flop output, and NAND2(WE, literal) with an inverter and an x4 inverter. `bitline_setup` lay between 0.018 ns (ff_cold) and 0.082 ns (ss_hot), with the last lines those that fall in the first write after WE rises, and the slowest write fell from 0.32 ns (first drawing, sf_cold) to 0.25 ns (ss_hot).

The margin that the third drawing leaves is tens of picoseconds. The WE path (flip-flop, x4, x16, then NAND2, inverter and x4 in the column) is now the last to settle; a buffer of WE for the drivers alone, apart from the decoder's, is the next step if the tile's wiring eats the margin.

## Abutment

The blocks are drawn to abut, but no block here places them together: that is the tile's. `tests/test_write_path_blocks.py` places the built GDS files against each other and checks that every word line of the decoder meets the array's track over its whole height at the array's left edge with no other met2 there, that the n-wells meet, and that every met3 line of the bit-line drivers continues the array's bit and search lines at its bottom edge.

## Write-path bench

The `write_path` bench (`xschem/tb_write_path.sch`) is generated by `python -m gosmatch.benchgen write_path` from the blocks' port lists and from the sequence in `gosmatch/measure.py`, and a test checks that the committed sheet is the generator's. It places the extracted `gm_write_regs`, `gm_clkd`, `gm_wl_decoder` and `gm_bl_driver8` on the extracted `gm_tcam_array8x8`, with CLK from a source through `gm_inv_x4` and `gm_inv_x16`, the clock buffer that the tile will have. The inputs come from sources with 0.1 ns edges and change exactly at the falling edges of CLK. Every matchline is tied to VDD and every search line to VSS: in a write the search lines are low, so nothing discharges a matchline, and its level does not reach the latches. The wiring between the blocks is not drawn yet and is not in the bench.

Every cell of the array holds 1 in both latches at the start (`.ic`). CLK has a period of 5 ns. A first edge loads WE low; then the cycles write word 5 with 10x10x10 (bit 0 first, x a stored X), word 2 with 0x10x10x, word 5 again with x10x10x1, and a last cycle has WE low with word 2 addressed and the first data. Every written bit changes at least one latch, and every word written holds 1, 0 and X. The run is 26 ns at a maximum step of 10 ps.

`python -m gosmatch.measure write_path DIR` reads the run. Every latch (D1 and D0 of each cell) is read 4.8 ns after each rising edge of the source clock, before the next one, and is wrong when it lies on the wrong side of half VDD or more than 20 % of VDD from its rail.

| Figure | Meaning | Row |
|---|---|---|
| `write_errors` | wrong latch readings over the five readbacks | `write_path_errors`, 0 |
| `wordline_glitch_pct` | highest unaddressed word line between the rising and the falling edge of CLK, in percent of VDD | `wordline_glitch`, at most 10 |
| `wordline_setup_ns` | in each write, the last of WER, A0 to A2 and their complements that switch crossing 90 % of its swing, to the opened word line crossing 10 %; the least | `wordline_setup`, at least 0 |
| `bitline_setup_ns` | in each write, the time at which the last of the 32 bit lines comes within 10 % of VDD of its level at the falling edge of CLK, to the opened word line crossing 10 %; the least. A line that is still further from its level when the word line opens counts from the moment it arrives; a pull on a settled line after the word line opens is the write itself and is not read | `bitline_setup`, printed |
| `write_time_ns` | the opened word line at half VDD to the slowest latch that flips crossing half VDD | `write_time`, printed |
| `write_slack_ns` | the slowest latch flip of a write to the falling edge of CLK, the least | `write_slack`, printed |
| `clkd_rise_ns`, `clkd_fall_ns` | CLK to CLKD at half VDD for each edge, the largest over the cycles | `clkd_rise`, `clkd_fall`, printed |

CLK here is the net at the registers, after the clock buffer. `tests/test_measure_write_path.py` checks the measurement on synthetic waveforms whose delays are known: a run that meets every row, with the setup margins of the registered inputs and of the bit lines, write time, slack and both CLKD delays against hand calculations from the given delays (so that a swapped edge or a factor of two fails), glitches of 9 and 11 % of VDD, a bit-line dip of 9 and 11 % of VDD before the word line opens and one after it, a bit line that arrives after the word line opens, the least bit-line setup taken in either order of two cycles, the highest glitch and the least setup taken in either order of two cycles, a latch that never flips, a write into an unaddressed word, a latch left halfway, a word line that never opens, a dead supply, and missing, garbled and column-less files.

## Figures

In the signoff run of 23a8f96 on 2026-12-23 (`signoff run signoff/tcam.toml` whole, every block extracted, on the build of `make`), the array and every block of the write path passed drc, lvs and pex, and the bench printed these figures at the six corners of the specification. The CI run of 7450f78 (`.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, 2682 s) printed the same figures and areas.

| Figure | tt | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | Row |
|---|---|---|---|---|---|---|---|
| `write_errors` | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |
| `wordline_glitch_pct` (%) | 1.015 | 1.13 | 0.904 | 1.294 | 0.684 | 1.773 | at most 10 |
| `wordline_setup_ns` | 0.2608 | 0.4249 | 0.168 | 0.186 | 0.2946 | 0.3635 | at least 0 |
| `bitline_setup_ns` | 0.0457 | 0.0818 | 0.0181 | 0.0195 | 0.0436 | 0.0538 | at least 0 |
| `write_time_ns` | 0.1461 | 0.2448 | 0.0969 | 0.1061 | 0.1711 | 0.2222 | printed, at most 1 |
| `write_slack_ns` | 1.3763 | 0.8134 | 1.6969 | 1.6557 | 1.0315 | 1.0659 | printed, at least 0 |
| `clkd_rise_ns` | 0.7811 | 1.1428 | 0.5652 | 0.5803 | 1.046 | 0.967 | printed, the plan's 0.6 |
| `clkd_fall_ns` | 0.2259 | 0.3267 | 0.1675 | 0.1709 | 0.2963 | 0.2784 | printed, at most 0.3 |

Every binding row is met at every corner. The least word-line setup is 0.168 ns at ff_cold and the least bit-line setup 0.0181 ns at ff_cold, the slowest write 0.2448 ns at ss_hot, and the highest unaddressed word line 1.773 % of VDD at fs_hot. CLKD rises 0.5652 ns after CLK at ff_cold and 1.1428 ns at ss_hot, over the plan's 0.6 ns at four corners, and falls 0.1675 and 0.3267 ns after it: the replica's clock-to-Q and six gates are more than the plan allowed for at the slow corners, and the stretch rows print the miss. The figures of the first two drawings of the bit-line drivers under Bit-line setup come from `signoff sim` runs of the same day on those drawings, not from this run.

Since every simulation uses the KLU solver, the bench starts from another operating point, because its deck leaves the registers' state before the first edge to the DC solution (`gosmatch:miss:write_path_start_state`, `doc/ci.md`). In the CI run of cea5566 the highest unaddressed word line is 1.218 % of VDD at fs_hot, in the no-write cycle after the last write, where the figure above came from the preamble cycle. The bit-line setup is 0.0399, 0.0747, 0.0181, 0.0198, 0.0457 and 0.0458 ns at the six corners in the order of the table, so its least, 0.0181 ns at ff_cold, is unchanged, and the word-line setup and CLKD delays moved by at most 2.2 ps.
