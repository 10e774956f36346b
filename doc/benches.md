# Testbenches

The cells are characterised by xschem testbenches in `xschem/`, which `make` netlists into plain ngspice decks in `build/benches/`. Every deck runs at tt, 1.8 V and 27 C as written. `signoff` replaces the models, supply and temperature for each corner, draws the mismatch samples, and runs the decks on the extracted cells.

| Bench | Testbench | Cells | Figures |
|---|---|---|---|
| `snm` | `xschem/tb_snm.sch` | `gm_tcam_cell` | `hold_x_snm_mv` and `hold_y_snm_mv` with the side of each lobe, and `hold_snm_mv`, the smaller of the two |
| `write` | `xschem/tb_write.sch` | `gm_tcam_cell` | `write_x_bl_trip_mv`, `write_x_blb_trip_mv`, `write_y_bl_trip_mv`, `write_y_blb_trip_mv`, `write_margin_mv` |
| `read_snm` | `xschem/tb_read_snm.sch` | `gm_bitcell8t`, `gm_bitcell6t` | `hold_snm_mv`, `read8_snm_mv`, `read6_snm_mv`, `read8_change_pct`, `read6_change_pct`, `read8_current_ua` |
| `compare` | `xschem/tb_compare.sch` | `gm_tcam_cell` | `discharge_worst_ns`, `hold_lowest_pct`, `word_over_vref_mv` and the figure of each case |
| `offset` | `xschem/tb_offset.sch` | `gm_sense_amp` | `offset_mv`, the input offset by bisection |
| `vref` | `xschem/tb_vref.sch` | `gm_vref` | `vref_ratio_pct`, `vref_settle_ns`, `vref_cap_pf` |
| `kickback` | `xschem/tb_kickback.sch` | eight `gm_sense_amp` on one `gm_vref` | `vref_dip_mv`, `sense_errors`, `sense_delay_ns` |
| `sense` | `xschem/tb_sense.sch` | eight `gm_sense_amp` on one `gm_vref`, each ML floating on 22 fF | `decision_ns`, `decision_weak_ns`, `decision_errors`, `trip_mv` |
| `flop` | `xschem/tb_flop.sch` | `gm_dff`, `gm_dff_replica`, `gm_inv_x1`, `gm_nand3`, every output on four `gm_inv_x1` | `clock_to_q_ns`, `setup_ns`, `hold_ns`, `stopped_errors`, `replica_error_pct`, `inv_fo4_ns`, `nand3_slowest_ns` and the figure of each edge |
| `write_path` | `xschem/tb_write_path.sch`, generated | `gm_write_regs`, `gm_clkd`, `gm_wl_decoder` and `gm_bl_driver8` on `gm_tcam_array8x8` | `write_errors`, `wordline_glitch_pct`, `wordline_setup_ns`, `bitline_setup_ns`, `write_time_ns`, `write_slack_ns`, `clkd_rise_ns`, `clkd_fall_ns` |
| `keeper` | `xschem/tb_keeper.sch`, generated | one ML of eight `gm_tcam_cell` with `gm_sense_amp`, `gm_keeper` and `gm_keeper_bias`, PCLK from the clock buffer | `precharge_delay_ns`, `precharge_level_pct`, `miss_on_ns`, `miss_off_ns`, `keeper_miss_pct`, `kpr_v` |
| `keeper_hold` | `xschem/tb_keeper_hold.sch`, generated | the same ML with every stack in its most leaking state | `kpr_v`, `leak_pa`, `keep_pa`, `keeper_ratio`, `hold_on_pct`, `hold_off_pct` |

`doc/sense_amp.md` describes the `offset`, `vref`, `kickback` and `sense` benches with their blocks, `doc/logic.md` the `flop` bench with the logic cells, `doc/write_path.md` the `write_path` bench with the blocks of the write path, and `doc/keeper.md` the `keeper` and `keeper_hold` benches with the precharge and keeper blocks.

## Running a bench

Each deck leaves its curves as text files in the folder that ngspice runs in, and `gosmatch.measure` turns them into figures. Every deck selects the KLU solver (`.options klu`) and ends by writing ngspice's resource report to `rusage.txt`, which `python -m gosmatch.runtime` reads after a sign-off run. `doc/ci.md` gives the transient step of each deck and the reason for it. Run the decks from `build/benches`, since they include the cells from `../spice`, in a shell where `source .venv/bin/activate` has put the environment that `make` filled on `PATH`. On the schematic cells, at the deck's own tt point:

```
source .venv/bin/activate
cd build/benches
ngspice -b snm.spice && python -m gosmatch.measure snm . hold_x hold_y --worst hold
ngspice -b write.spice && python -m gosmatch.measure write . write_x write_y
ngspice -b compare.spice && python -m gosmatch.measure compare .
```

`snm` reads `NAME_q.txt` and `NAME_qb.txt` for each butterfly that it names, and `--worst NAME` adds `NAME_snm_mv`, the smallest SNM of them. `write` reads `NAME.txt` for each latch that it names.

On the extracted cells, at one corner or over mismatch, let signoff run the bench as the specification does:

```
signoff sim signoff/tcam.toml compare --corner ss_hot
signoff sim signoff/tcam.toml offset --samples 40 --at vdd=1.62,1.98
```

## Hold SNM

A butterfly is traced by driving Q, and then QB, from 0 V to VDD in 1 mV steps through a forcing resistor and reading the other node. The static noise margin (SNM) is the side of the largest square inside each lobe, found as half the largest gap between the two curves along Q + QB at one value of Q - QB, and the smaller lobe is reported. A closed lobe gives a negative side.

The `snm` bench holds `gm_tcam_cell` with WL low, all four bit lines at VDD, SL and SLB low and ML at VDD, and traces both latches in the same two sweeps, first D1 and D0 and then D1B and D0B. Latch X stores D1 and gives the `hold_x` figures, and latch Y stores D0 and gives the `hold_y` figures, with D1 or D0 in the place of Q. `hold_snm_mv` is the smaller SNM of the two latches, and it is the figure that the specification judges.

## Write trip point

The write trip point is the bit-line voltage at which a latch flips when WL is high, the other bit line of the latch is at VDD and the bit line is swept down from VDD to -0.3 V. The `write` bench sweeps one bit-line source into two copies of `gm_tcam_cell`. One starts with D1 and D0 high and is written through BLX and BLY, and the other starts with D1B and D0B high and is written through BLBX and BLBY. This gives four trip points, and `write_margin_mv` is the smallest.

In plain ngspice runs of the netlisted decks on 2026-12-22, the schematic `gm_tcam_cell` gave a hold SNM of 705.0 mV and a write margin of 633.6 mV at tt, 1.8 V and 27 C. Both latches and all four trip points came out alike, since the latches have the sizes of `gm_bitcell8t` and the compare stacks load D1 and D0 only with their gates.

`tests/test_second_method.py` compares these figures with a second method for both latches on every test run. In the test run of the same day, two DC noise sources in series with the inverter inputs gave 704.7 mV for every lobe of both latches, and a 20 us transient ramp of the bit lines gave write trip points from 633.5 to 633.8 mV.

## Read SNM study

The `read_snm` bench traces three butterflies of `gm_bitcell8t` and `gm_bitcell6t`: hold, the 8T read with RWL high and RBL at VDD, and the 6T read with WL high and both bit lines at VDD. `make study` runs it on the extracted cells at every corner and writes `doc/studies/read_snm.md` with its figure. It uses matplotlib, which `make` installs into `.venv` with the test extra.

## Compare bench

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

In plain ngspice-45 runs of the netlisted deck on the schematic cell on 2026-12-22, the worst discharge was 0.146 ns at tt, 0.238 ns at ss (1.62 V, 125 C) and 0.134 ns at ff (1.98 V, 125 C). The lowest hold level was 100.85% of VDD (at ss), and the word's ML stayed 746, 645 and 864 mV above VREF at tt, ss and ff. With every device of the cell given the diffusion areas of a 0.29 um contacted drain and source, the word's ML stayed 509 mV above VREF at ff. A matched ML ends above VDD, because PREB and SRCH couple into it through the gate overlaps.

`tests/test_second_method.py` times stored 0 with key 1 at tt a second way, as the sum of C dV / I from VDD down to 0.2 VDD. It takes the stack current and the drain capacitances of the cell and of the precharge device from DC and AC runs at each ML level, and adds the 22 fF capacitor.

## CACE datasheets

`make datasheet` runs the `snm`, `write` and `read_snm` testbenches with CACE 2.13.0 over the whole grid of the specification, the corners tt, ss, ff, sf and fs at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V (45 points a bench, on the schematic netlists, two ngspice runs at a time on one thread each). The `snm` and `write` benches run in the datasheet of `gm_tcam_cell` and the `read_snm` bench in that of `gm_bitcell8t`, one datasheet after the other. The target writes the tables of each datasheet to `build/cace/runs/CELL/RUN_*/` (`summary.md`, and `parameters/NAME/simulation_summary.csv` for each bench), and it fails when a table misses a point or a value breaks its limit. `cace/README.md` describes the datasheets.

In the CACE run of the CI run of d80fa1b on 2026-12-23, every point met its limit. The smallest hold SNM of `gm_tcam_cell` was 582.1 mV (sf, -40 C, 1.62 V), its smallest write margin 382.7 mV (fs, 125 C, 1.62 V), and the smallest 6T read SNM 302.5 mV (sf, 125 C, 1.62 V). Both latches gave the same figures at every point.

## Figures at sign-off

The storage rows of the specification are judged on both latches of `gm_tcam_cell` after extraction, and the compare rows on the same extracted cell. In the CI run of d80fa1b on 2026-12-23 (`signoff run signoff/tcam.toml`), the figures were these.

| Row | Figure | Where | Limit |
|---|---|---|---|
| `hold_snm_worst` | 582.1 mV | sf_cold, -40 C, 1.62 V | at least 300 mV |
| `hold_snm_mc` | 584.22 mV, the smallest of 160 samples | tt, 125 C, 1.62 V | at least 250 mV |
| `write_margin` | 382.66 mV | fs_hot, 125 C, 1.62 V | at least 150 mV |
| `read_snm_8t_change` | 0 % at every corner | | -1 to 1 % |
| `compare_discharge` | 0.261 ns | ss_hot | at most 0.5 ns |
| `compare_hold` | 100.11 % of VDD | fs_hot | at least 90 % |
| `compare_droop` | 824.02 mV above VREF, after a droop of 226.77 mV | ff_hot | at least 100 mV |
| `cell_area` | 24.5511 um2 | | stretch row, 20 um2 |

The sense amplifier's and the reference's rows of the same run are given in `doc/sense_amp.md`.
