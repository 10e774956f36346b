# Matchline precharge and keeper

Each matchline is precharged to VDD by one pfet while CLK is low and is held there during a long evaluation by a keeper, modelled on the leakage-current replica keeper of the thesis on low-voltage SRAM (section 4.3.2). Two blocks in `gosmatch/blocks/` make it up.

| Block | Contents | Ports | Size (um) |
|---|---|---|---|
| `gm_keeper` | one row of the template a word: the precharge pfet (1.0/0.15 um, gate on PCLK), an inverter from ML to MLB (0.42/0.15 um each) and the keeper switch (pfet 0.42/2.0 um from KEEP to ML, gate on MLB) | ML, PCLK, KEEP, VDD, VSS | 5.04 x 7.21 |
| `gm_keeper_bias` | sixteen compare stacks drawn like the TCAM cell's (one two-finger nfet of 1.0/0.15 um each, top gate on VDD, bottom gate on VSS, drain on KPR), four nfet capacitors of 1.0/4.0 um on KPR (16 um2 of gate, about 130 fF), and `gm_mirror_pfet_keeper` | KEEP[0] to KEEP[7], KPR, VDD, VSS | 48.88 x 12.20 |
| `gm_mirror_pfet_keeper` | the keepers' mirror: one diode finger on KPR and four output fingers for each of the eight keepers, pfet 1.0/0.5 um, in one common-centroid row with a dummy at each end inside an N+ ring | IN, OUT0 to OUT7, VDD | 48.88 x 9.14 |

Sizes are the bounding boxes that `make` printed in the CI run of c0ab989. `gm_keeper` stands at the array's word pitch (6.495 um) on its right edge, and `gm_keeper_bias` in the lower right corner of the tile.

## Precharge

PCLK is a branch of the clock buffer that the write-path bench uses: the CLK source drives a `gm_inv_x4` (CLKN), which drives the `gm_inv_x16` of the registers' clock and a second `gm_inv_x4` whose output PCLK drives the eight precharge gates. The precharge devices turn off one inverter after CLKN, and EVAL, one gate behind them, opens the search lines. The keeper bench prints the delay from the CLK source's rising edge to PCLK at 90 % of VDD, which the search path sets EVAL against.

## Keeper

The stacks of the bias are held in a matched ML's most leaking state, so they draw what one ML's sixteen stacks leak, from the diode finger of the mirror, and set V_KPR (net KPR). Each output of the mirror gives four times that current to one keeper. In `gm_keeper` the switch passes it onto ML while MLB is low. A miss pulls ML under the inverter's trip point, MLB rises and the switch lets go, so the keeper does not fight the miss beyond the first part of the fall. The current sources of all eight keepers stand in the mirror's common-centroid row with the diode, so `make check-matching` covers them. Each KEEP line runs from the bias to its word's keeper. While a miss pulls ML down, the switch passes that line's charge onto ML until MLB turns it off. With a 0.42/0.15 um switch this slowed a one-bit miss at ss_hot by 6.2 % against the line cut at the word, and by 10 % with 20 fF of route on the line (own runs of the extracted keeper bench at ss_hot with the bench edited, 2026-12-24). The switch is therefore 2.0 um long, which passes the keeper's nanoamperes and little more.

The bias is never switched off by EN. It carries only leakage, about 3 nA at ff_hot and under 1 pA at -40 C, and KPR would take about a millisecond to return at -40 C. The four capacitors hold KPR against the kick of eight MLs through the mirror outputs when they fall together.

## Benches

Both benches load one ML as the tile does: eight `gm_tcam_cell` on it, the extracted `gm_sense_amp` in reset (SAE low) with VREF at VDD/2, the word's `gm_keeper`, the bias, and on PCLK the other seven words' `gm_keeper` with their MLs at VDD. PCLK carries 20 fF for its route from the clock buffer and along the column, and the word's KEEP line 20 fF for its route from the bias, budgets until the tile is drawn. Without the keeper means the same circuit with KPR tied to VDD by a bench switch, so that the loads are the same and no current is mirrored. Both decks are generated (`python -m gosmatch.benchgen keeper` and `keeper_hold`) and set `gmin` to 1e-15 S and `abstol` to 1e-16 A. The default 1e-12 S across every junction passes about 2 pA at 1.8 V, more than a stack leaks at -40 C, and with the default current tolerance of 1 pA the ML's leakage at tt came out as 3.11 or 3.46 pA from two netlists of the same circuit (own runs of the schematic deck, 2026-12-24).

`keeper` runs one evaluation and one precharge phase, each 2.5 ns, at a 20 ps step, with the keeper, without it, and with the KEEP line cut at the word by a bench switch. Bit 0 stores 1 and its SLB rises and falls 0.75 ns after the CLK source's edges, the search-line delay of the plan's budget at ss_hot, so the precharge fights the missing stack for that long after CLK falls. The other bits store X with SL and SLB high. The bench prints the precharge gate delay, the ML at the CLK source's next rising edge (`precharge_level_pct`, after the miss has taken ML under 0.1 VDD), and the time from SLB at half VDD to ML at 0.2 VDD in each of the three runs. `keeper_miss_pct` compares the runs with and without the keeper, and `keeper_line_pct` the runs with the line and with it cut.

`keeper_hold` stores X in every bit with SL and SLB high, so every stack is in its most leaking state. Three operating points with CLK high and ML held by a bench source give the leakage (ML at VDD) and the keeper's current (ML at 0.9 VDD, with the keeper less without it). The word line is held high with the bit lines writing X during these points, because an operating point does not keep the latches where the initial conditions put them, and the word line reaches no compare stack. Then the clock rises once and stops, and ML is left to its leakage for 20 us, with the keeper and without it, with a maximum step of 20 ns once the edge has passed. The bench prints the lowest ML over the 20 us.

`tests/test_second_method_keeper.py` compares `keeper_ratio` at tt on the schematic cells with a calculation from the DC current of one leaking stack and of the mirror: the replica draws sixteen times one stack's current at V_KPR, the mirror's gain comes from a run with that current forced into its diode and the outputs at 0.9 VDD, and the ML's leakage is sixteen times one stack's current at VDD. In the test run of the fresh clone in the CI job of c0ab989, one stack leaked 0.215 pA at VDD, the mirror's gain was 3.82, and the ratio was 3.50 calculated against 3.46 from the bench.

## Figures

From `signoff sim signoff/tcam.toml keeper` and `signoff sim signoff/tcam.toml keeper_hold` on the extracted cells, 2026-12-24, with the 2.0 um switch and the decks' current tolerance of 1e-16 A, as committed.

| Corner | Precharge delay (ns) | Precharge level (% VDD) | Miss with the keeper (ns) | Slowing by the keeper (%) | Slowing by the line (%) | V_KPR (V) | Leakage (pA) | Keeper current (pA) | Ratio | Hold with (% VDD) | Hold without (% VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.250 | 99.75 | 0.393 | 0.000 | 0.115 | 1.406 | 3.00 | 10.4 | 3.45 | 99.57 | 99.57 |
| ss_hot | 0.348 | 99.55 | 0.674 | 0.001 | 0.202 | 1.247 | 533 | 1708 | 3.20 | 99.46 | 97.25 |
| ff_cold | 0.195 | 99.77 | 0.254 | 0.000 | 0.038 | 1.491 | 0.233 | 0.688 | 2.95 | 99.51 | 99.51 |
| ff_hot | 0.208 | 99.79 | 0.366 | 0.001 | 0.250 | 1.556 | 3015 | 10340 | 3.43 | 99.45 | 98.52 |
| sf_cold | 0.312 | 99.26 | 0.328 | 0.000 | -0.016 | 1.073 | 0.122 | 0.310 | 2.54 | 99.66 | 99.66 |
| fs_hot | 0.304 | 99.73 | 0.662 | 0.000 | 0.329 | 1.323 | 572 | 1873 | 3.28 | 99.58 | 99.58 |

The specification's own rows hold at every corner: `keeper_ratio` at least 2 (least 2.54 at sf_cold), `keeper_hold` at least 90 % at ff_hot (99.45 %), `keeper_miss` at most 5 % (0.001 % at ss_hot and ff_hot) and `precharge_level` at least 95 % (99.26 % at sf_cold).

Without the keeper the ML fell only to 98.52 % of VDD in 20 us at ff_hot (97.25 % at ss_hot), where the plan expected it to reach VREF in 7.6 us. The precharge pfet's own off current, with its gate at VDD and its drain a little under VDD, is of the order of the stacks' leakage in this kit, so it holds the ML near VDD by itself at the locked corners. The keeper matters where the nfets leak much more than the pfets: at sf, 125 C and 1.62 V, a crossing outside the locked corners (`signoff sim signoff/tcam.toml keeper_hold --corner sf_cold --at temp=125`, 2026-12-24), the ML fell to 78.47 % of VDD in 20 us without the keeper and stayed above 99.27 % with it, at a ratio of 3.15.

The miss to 0.2 VDD takes 0.674 ns at ss_hot after extraction here, against 0.22 ns in the plan's budget. This bench loads the ML with the amplifier's 15.1 fF input and keeps SL and SLB high on the seven other bits, so their stacks' midpoints ride on the ML as well. The search path's sense-window bench times the miss with the tile's own search lines.
