# Logic cells

The logic cells are the gates from which the registers, the delayed clock CLKD, the decoder and the line drivers of the tile are built. They are drawn from the kit's `nfet_01v8` and `pfet_01v8` generators like every other cell, on one row template, and no kit standard cell is copied or placed. `gosmatch/cells/logic.py` describes each cell once as a list of slots, and both the schematic and the layout are written from that list.

| Cell | Devices (W/L in um) | Size (um) | Area (um2) |
|---|---|---|---|
| `gm_inv_x1` | nfet 0.5/0.15, pfet 1.0/0.15 | 1.09 x 7.21 | 7.86 |
| `gm_inv_x4` | the same, 4 fingers each | 3.00 x 7.21 | 21.63 |
| `gm_inv_x16` | the same, 16 fingers each | 9.00 x 7.21 | 64.89 |
| `gm_nand2` | nfets 1.0/0.15 in series, pfets 1.0/0.15 in parallel | 2.09 x 7.21 | 15.07 |
| `gm_nand3` | the same with three inputs | 3.09 x 7.21 | 22.28 |
| `gm_dff` | 26 devices, below | 19.05 x 7.21 | 137.31 |
| `gm_dff_replica` | 19 devices, below | 16.05 x 7.21 | 115.68 |
| `gm_logic_row` | every cell above twice | 53.09 x 13.65 | 724.68 |

Sizes are the bounding boxes that `make` printed and areas those that signoff's check `lvs` reported, both in the CI run of 81448ec on 2026-12-23. They include the halves of the rails, taps and n-well that lie beyond the cell's edges. The cell pitch is 6.495 um tall and a whole number of 0.5 um sites wide (1.0 um for `gm_inv_x1`).

## Row template

Every cell is 6.495 um tall, the word pitch of the core array, so that a decoder or word-line driver cell stands beside each word. VSS runs in met1 along the bottom edge and VDD along the top edge, each 0.48 um wide and centred on the edge, so that the next row, mirrored, shares the rail. Under each rail is a tap strip, P+ under VSS and N+ under VDD, with a licon and an mcon on every site boundary inside the cell. The N+ strip stops 0.18 um short of each side, because the n-well ends at the cell's side and must enclose it there. The P+ strip stops 0.135 um short of each side, inside its psdm, which runs to the side: a tap must lie 0.125 um inside its implant except at a butting edge (psd.5b), and two abutting cells then leave 0.27 um between their strips, the diffusion spacing. `make check-implants` checks this rule (`doc/implants.md`). The n-well covers the whole width from 3.8 um up to 0.385 um past the top edge, where it merges with the next row's. The README's table of the template gives these values, and `logic.py` holds them once.

The nfets stand on a line 1.0 um above the bottom edge with their gate pads on top, and the pfets hang from a line 5.4 um above it with their gate pads below, so each row takes fingers up to 1.0 um wide. A row-wide N+ implant covers the nfets and a P+ implant the pfets, so that the generators' own implants of neighbouring devices never leave a gap.

Each slot holds an nfet, a pfet or both, centred on one x. Its width is two sites, or enough for a multi-finger device and its gate strap rounded up to whole sites. Diffusion stays 0.135 um from the slot's sides, half the diffusion spacing, so two cells abut with no spacing rule of their own.

## Wiring

The wiring is drawn by a small channel router in `logic.py`:

- A source/drain column on VSS (nfet) or VDD (pfet) runs straight to its rail in met1.
- Any other nfet column drops in met1 to a met2 track in channel 0 (0.57, 1.03 or 1.49 um), and any other pfet column rises to a track in channel 2 (4.98, 5.44 or 5.90 um).
- Each gate pad that faces the other row gets an mcon and a met1 stub to a track in channel 1, between the rows (1.83 to 4.59 um, 0.46 um apart).
- A net that lands in more than one channel is joined by a met3 riser, placed as near the net's drains as the 0.63 um riser pitch allows.

Each track takes the first height of its channel at which its met2 stays 0.14 um from the other nets' tracks, and its stubs and via pads stay 0.14 um from every met1 shape of another net. Risers stay 0.315 um inside the cell's sides, and no riser reaches past channels 0 and 2, so risers of abutting cells and of the mirrored row keep the met3 spacing. A supply that a device reaches away from its rail, such as the VSS gate of the replica's tie inverter, lands on a track that joins the nearest source column tied to that rail. Ports are labelled on their tracks in met2, and the rails in met1.

The transmission gates and the clocked feedback inverters of the flip-flop have their nfet and pfet gates on opposite clocks. A slot whose nfet gate is CKB and pfet gate CKP needs the CKB track below the CKP track, and the next such slot needs the reverse, so these gates use two more channels, `low` (1.83 to 2.75 um) and `high` (3.67 to 4.59 um). Each clock then has one track under and one over the other gate tracks, joined by its riser.

Below L = 0.26 um the generator puts the gate pads of a multi-finger device on alternate sides. Every pad is read (`layout.read_device` keeps all of them, and `Placed.pads` gives them left to right), the pads that face the other row each get their own stub to the gate track, and the far pads are joined in li1 to the near ones by a strap around the device's left end. The LVS of `gm_inv_x16` compares each of its 32 fingers, so a finger whose gate were left open would fail it.

## Flip-flop

`gm_dff` is a static master-slave flip-flop with transmission gates and clocked feedback inverters. CLK is inverted twice inside the cell into CKB and CKP, and D is inverted into DB before the master.

| Stage | Devices (nfet / pfet, W in um, L = 0.15 um) | Nets |
|---|---|---|
| Clock inverters MC1, MC2 | 2 x 0.5 / 2 x 1.0 each | CLK to CKB, CKB to CKP |
| Input inverter MD | 0.5 / 1.0 | D to DB |
| Master gate MTM | 0.5 / 0.5, open while CLK is low | DB to M1 |
| Master inverter MM | 2 x 0.5 / 2 x 1.0 | M1 to M2 |
| Master feedback MMF | 0.42 / 0.42 in stacks of two, on while CLK is high | M2 to M1 |
| Slave gate MTS | 2 x 0.5 / 2 x 0.5, open while CLK is high | M2 to S1 |
| Slave inverter MS | 2 x 0.5 / 2 x 1.0 | S1 to S2 |
| Slave feedback MSF | 0.42 / 0.42 in stacks of two, on while CLK is low | S2 to S1 |
| Output inverters MQ, MQB | 2 x 0.5 / 2 x 1.0, then 0.5 / 1.0 | S2 to Q, Q to QB |

Both latches are static, so the flip-flop holds its state with the clock stopped either way, and the bench checks this at every corner. QB is taken from Q rather than from S1, to keep S1 light.

`gm_dff_replica` is the slave stage of `gm_dff` with the same clock inverters: MTS, MS, MSF, MQ and MQB. Its input M2 is held high by a copy of the master inverter MM whose gate is tied to VSS, so that MTS opens onto the same source as in the flip-flop, and an nfet MR of 1.0/0.15 um pulls S1 to VSS while CKB is high, that is while CLK is low. When CLK rises, MR lets go as MTS opens, so Q rises one clock-to-Q after CLK with no capture that could be missed (finding 14 of the design review). When CLK falls, MR pulls S1 low against the slave feedback, which is still weak, and Q falls. The next issue builds CLKD from this output.

### Sizing

The first drawing had x1 clock and output inverters, a single 0.5/0.5 um slave gate and the master inverter at x1. On the schematic its clock-to-Q was 0.32 ns at ss_hot, and after extraction 0.758 ns. These and the sizing figures below come from `signoff sim signoff/tcam.toml flop --corner ss_hot` runs on 2026-12-23, each on the drawing of its step, and none of those steps was committed on its own. The extracted cells carry their drain and source areas and the wiring, which together about doubled every stage. The fanout-of-four delay of `gm_inv_x1` went from 0.074 to 0.126 ns in the same pair of runs. Two fingers in the clock inverters, the slave gate and MQ gave 0.630 ns. MS at two fingers then gave 0.620 ns, and MM at two fingers 0.568 ns, because MM feeds the slave gate and its output sagged while the gate charged S1. With MQB fed from Q, 0.520 ns remained.

The replica first had its gate's input tied straight to VDD. In the runs above it then rose 12 to 21 % earlier than the flip-flop's Q (-20.28 % at ss_hot with MS at two fingers and MM at one), because a rail is a stiffer source than MM. With the tie inverter it tracks within 2 %.

## Abutment

`gm_logic_row` holds two rows of every logic cell, each cell abutting its neighbours with no gap, in a different order in each row, and the upper row mirrored about the shared VDD rail. Signoff checks it in drc and lvs like every other cell, so cells placed by the template need no spacing rule of their own. Its two VSS rails meet only in the block that places the rows, so the configuration lists VSS as `joined` for this cell. Each instance's pins are ports of the row, named by row and column (`R1C4_D`).

## Flop bench

The `flop` bench (`xschem/tb_flop.sch`) places `gm_dff`, `gm_dff_replica`, a `gm_inv_x1` for the fanout-of-four delay and a `gm_nand3`. Every output drives four `gm_inv_x1`, and CLK, D and the gate inputs come from sources through two `gm_inv_x1` each, so every edge has the slope of a loaded gate. Every time is read at the pins at half VDD. Signoff runs it at every corner on the extracted cells, and `python -m gosmatch.measure flop DIR` turns its files into figures.

In the first run the CLK source rises at 0.4, 2.0 and 3.6 ns, a period of 1.6 ns, and changes D at the falling edges, as the tile does. The first edge sets Q to a known level, the second captures a 1 and the third a 0. It gives the clock-to-Q for Q rising and falling, the replica's rise after the second CLK edge and its fall after the next falling edge, and the gate delays.

Four searches then move the D edge about the CLK edge at 2.0 ns, with the gate inputs held still:

| Search | D before the edge | D edge | Q must be |
|---|---|---|---|
| setup, D rising | 0 | rises before the edge | 1 |
| setup, D falling | 1 | falls before the edge | 0 |
| hold, D rising | 0 | rises after the edge | 0 |
| hold, D falling | 1 | falls after the edge | 1 |

A trial passes when Q holds the required level 10 % after the first run's clock-to-Q for that edge, and still at 3.5 ns. Each search starts from a passing and a failing end 0.9 ns apart and halves the bracket eight times inside one ngspice session (`alterparam` and `reset`), so the step is 3.5 ps. The setup time is CLK minus D at the pins in the passing run nearest the failing end, and the hold time is D minus CLK. The measure replays the halving and fails when a run is off the middle of its bracket, when the ends do not pass and fail, or when a file is missing, garbled or lacks a column. Last, the clock is stopped high for 1 us and then low for 1 us, once after capturing a 1 and once after a 0, with D turned over in the stop, and Q is read at the end of each stop.

| Figure | Meaning |
|---|---|
| `clock_to_q_rise_ns`, `clock_to_q_fall_ns`, `clock_to_q_ns` | CLK to Q for each edge, and the slower |
| `setup_rise_ns`, `setup_fall_ns`, `setup_ns` | setup for D rising and falling, and the larger |
| `hold_rise_ns`, `hold_fall_ns`, `hold_ns` | hold for D rising and falling, and the larger |
| `search_step_ps` | the largest final bracket of the four searches |
| `replica_rise_ns`, `replica_fall_ns` | the replica's Q after CLK rises and after CLK falls |
| `replica_error_pct` | the replica's rise against the flip-flop's clock-to-Q for Q rising |
| `stopped_errors`, `stopped_lead_pct` | wrong Q levels after the stopped clock, and the smallest lead of a right one past half VDD |
| `inv_fo4_fall_ns`, `inv_fo4_rise_ns`, `inv_fo4_ns` | `gm_inv_x1` at a fanout of four, for each output edge and their mean |
| `nand3_a_rise_ns` to `nand3_c_fall_ns`, `nand3_slowest_ns` | `gm_nand3` from each input, each output edge, and the slowest |

The rows in `signoff/tcam.toml` hold at every corner: `flop_setup` and `flop_hold` at most 0.5 ns (the hold time also at least -0.5 ns, since a negative hold is usual and a bound on one side only would pass a wrong sign), `flop_clock_to_q` at most 0.6 ns, `flop_stopped_clock` no wrong level, and `replica_tracking` within 20 %. The tile changes its inputs at the falling edge of a 5 ns clock, so each of these leaves at least 2 ns. `gate_fo4` and `nand3_delay` are stretch rows that print the gate delays at every corner against goals of 0.1 and 0.15 ns, which were set from the schematic figures before the first extracted run.

`tests/test_second_method_flop.py` runs the bench's first run and its setup search for D rising at tt on the schematic cells, then the same trial at 21 D edges 20 ps apart. The grid must pass early and fail late with one change, and the setup time it gives must lie within one grid step of the bisection. The same test compares eight delays of the first run with ngspice's own `meas` on the same waveforms. In `make test` of the CI run of 81448ec on 2026-12-23, the bisection gave 38.38 ps and the grid 51.12 ps, 12.7 ps apart, and the eight delays agreed to within 0.01 ps.

## Figures at sign-off

In the CI run of 81448ec on 2026-12-23 (`signoff run signoff/tcam.toml`, every cell extracted), every row of the flop bench was met at every corner, and `gm_logic_row` and every logic cell passed drc, lvs and pex. The bench printed these figures.

| Figure | tt | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| CLK to Q rising (ns) | 0.3565 | 0.5204 | 0.2523 | 0.2570 | 0.5032 | 0.4323 |
| CLK to Q falling (ns) | 0.3421 | 0.5072 | 0.2443 | 0.2559 | 0.4336 | 0.4387 |
| setup, D rising (ns) | 0.1002 | 0.1555 | 0.0724 | 0.0808 | 0.0998 | 0.1397 |
| setup, D falling (ns) | 0.0971 | 0.1451 | 0.0740 | 0.0705 | 0.1738 | 0.1124 |
| hold, D rising (ns) | -0.0407 | -0.0423 | -0.0332 | -0.0279 | -0.0288 | -0.0222 |
| hold, D falling (ns) | 0.0042 | 0.0183 | -0.0088 | 0.0024 | -0.0088 | 0.0339 |
| replica rise (ns) | 0.3557 | 0.5222 | 0.2504 | 0.2545 | 0.4936 | 0.4369 |
| replica fall (ns) | 0.2633 | 0.3787 | 0.1965 | 0.2013 | 0.3443 | 0.3232 |
| replica against Q (%) | -0.24 | 0.34 | -0.72 | -0.96 | -1.92 | 1.07 |
| stopped-clock errors | 0 | 0 | 0 | 0 | 0 | 0 |
| FO4 of gm_inv_x1 (ns) | 0.0887 | 0.1256 | 0.0697 | 0.0722 | 0.1146 | 0.1104 |
| slowest gm_nand3 input (ns) | 0.1343 | 0.1743 | 0.1173 | 0.1035 | 0.2069 | 0.1686 |

The worst setup time was 0.1738 ns (sf_cold, D falling), the worst hold time 0.0339 ns (fs_hot, D falling) and the slowest clock-to-Q 0.5204 ns (ss_hot, Q rising), against 0.5, 0.5 and 0.6 ns. The stretch rows were missed: the fanout-of-four delay of `gm_inv_x1` exceeded 0.1 ns at ss_hot, sf_cold and fs_hot (0.1256 ns at worst), and the slowest NAND3 input exceeded 0.15 ns at the same three corners (0.2069 ns at sf_cold).

The plan budgets 0.6 ns from CLK to CLKD at ss_hot for the replica stage, a chain as deep as the decoder plus one inverter, and the AND with CLK. After extraction the replica alone rises 0.52 ns after CLK at ss_hot, and each of the five gates of that chain takes 0.13 to 0.17 ns at a fanout of four, so CLKD would rise about 1.2 ns after CLK there. The write path sizes this chain and must settle this budget.
