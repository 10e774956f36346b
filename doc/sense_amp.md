# Matchline sense amplifier and reference

Each word of the tile ends in one `gm_sense_amp`, which compares its matchline with VREF when SAE rises and holds the result in MATCH until the next SAE. One `gm_vref` per tile makes VREF for all eight amplifiers. Both blocks live in `gosmatch/blocks/`, are drawn from the kit's `nfet_01v8`, `pfet_01v8` and `res_xhigh_po_0p35` generators, and are signed off after extraction by `signoff run signoff/tcam.toml`.

## Sense amplifier

`gm_sense_amp` is a StrongARM latch with an NMOS input pair. While SAE is low the four reset pfets hold both latch outputs (HITB, MISSB) and both pair drains (DA, DB) at VDD, and the tail is off. When SAE rises, the side whose input is higher pulls its drain down first, its latch output follows, and the cross-coupled pairs regenerate. HITB falls when ML is above VREF (a match) and MISSB falls when ML is below it (a miss).

A miss is decided by the VREF device alone, because the ML device is off. Its current at a gate voltage of VDD/2 has to discharge DB and MISSB, so the decision is slowest at ss and -40 C, where the threshold is highest. The input pair is therefore wide and short, so that its current, not the capacitance of DA, DB and MISSB, sets the decision.

Each latch output drives one inverter and nothing else, so that both outputs carry the same load whatever MATCH holds. Without these inverters the NAND latch loaded the two outputs differently, and the first schematic of the amplifier showed a systematic offset of +12.3 mV at tt with MATCH low (plain ngspice run of 2026-12-23). The first inverter gives the port HIT or MISS, which is low while SAE is low and rises on the decision, and the second gives the active-low input of the NAND SR latch.

| Port | Direction | Function |
|---|---|---|
| ML | in | matchline |
| VREF | in | reference, VDD/2 from `gm_vref` |
| SAE | in | high: evaluate; low: reset |
| HIT | out | rises when ML is above VREF; low while SAE is low |
| MISS | out | rises when ML is below VREF; low while SAE is low |
| MATCH | out | high after a hit, low after a miss, held until the next decision |
| VDD, VSS | inout | supplies |

| Devices | Type | W/L (um) | Between |
|---|---|---|---|
| input pair (`gm_pair_nfet`) | nfet | 2 x 5.0/0.2 a side, ABBA, dummies, P+ ring | DA, DB and S; gates ML, VREF |
| MTA1, MTA2, MTB1, MTB2 (tail) | nfet | 1.0/0.15 each | S and VSS; gate SAE |
| MN1, MN2 | nfet | 1.0/0.15 | HITB, MISSB and DA, DB; gates MISSB, HITB |
| MP1, MP2 | pfet | 0.5/0.15 | HITB, MISSB and VDD; gates MISSB, HITB |
| MR1 to MR4 (reset) | pfet | 0.42/0.15 | HITB, MISSB, DA, DB and VDD; gate SAE |
| MKA, MKB (kick) | nfet | 1.8/1.0 | source and drain on ML and on VREF; gate SAE |
| MIH1, MIH2, MIM1, MIM2 (inverters) | nfet, pfet | 0.42/0.15, 0.84/0.15 | HITB to HIT to SETB; MISSB to MISS to RSTB |
| NSN1, NSN2, NSP1, NSP2 and NRN1, NRN2, NRP1, NRP2 (NAND SR latch) | nfet, pfet | 0.84/0.15 | SETB and MATCHB to MATCH; RSTB and MATCH to MATCHB |

The input pair is the matched primitive itself, placed whole without its labels, so `make check-matching` checks the pair that the amplifier uses, and a test compares the placed copy with the primitive layer by layer.

### Kick onto a floating matchline

In the tile the ML floats on its own capacitance while SAE fires. When SAE rises, the common source S falls from about VREF less a threshold to VSS, and the channel that forms under the ML device draws its charge from ML alone. On a floating ML of 22 fF the landed amplifier's decision flipped with ML 100 to 149 mV above VREF (own runs on its extracted netlist, recorded in the work item), and a schematic of a 2 x 4.0/0.3 um pair with no compensation flipped 146 to 230 mV above it (plain ngspice runs of 2026-12-23). The offset bench drives ML from a source, as the offset rows define the offset, so it cannot see this shift.

MKA gives the charge back. Its source and drain are ML and its gate is SAE, so its channel forms only after SAE rises past ML plus a threshold and takes its electrons from ML, which raises ML. Both the kick and the charge given back grow with the gate voltage less an nfet threshold. While SAE is low the device is off, and ML sees only its junctions and overlaps. MKB does the same on VREF, which keeps the amplifier symmetric and takes some of the kick off VREF.

The size of MKA was set on the floating-ML trip. In plain ngspice bisections of 2026-12-23 on the extracted amplifier alone, with VREF from a source, a 1.8/1.0 um device gave +19.5 to +39.5 mV over the six corners in an earlier drawing that brought SAE to it on a met2 track over the pair. With the met3 bridge of the drawn layout, 2.0/1.0 and 2.2/1.0 um devices gave -30.6 to +10.5 mV and -51.7 to -1.9 mV, both worst at ff_hot. On the `sense` bench (below), with the other seven amplifiers matching on one extracted `gm_vref`, a 1.9/1.0 um device gave -21.2 mV at ff_hot and +8.8 mV at sf_cold (`signoff sim signoff/tcam.toml sense` runs of 2026-12-23), and the drawn 1.8/1.0 um device keeps the six corners between -11.5 and +14.5 mV.

### Layout

The amplifier is 28.68 x 11.86 um, as `make` printed it in the CI run of 15cbefa, and 339.94 um2 in its lvs check, so it fits two word pitches of the tile (12.99 um) in height, and two of them side by side serve two words. The pair stands at the left with its gate tracks (ML, VREF) above the fingers and its drain and source tracks (DA, DB, S) below them. The kick devices stand left of the pair under the ML and VREF tracks, which run on to the left edge as the input ports. The latch core stands right of the pair in rows of channel 0, nfets, channel 1, pfets and channel 2, mirrored about its centre line with the hit half on the left, and the SR latch follows at the right. DA, DB and S leave the pair straight into channel 0. DA runs on to the DB riser, so that both drains carry the same length of track. SAE reaches the kick devices on a met3 bridge over the pair. The ports are met2 tracks: ML and VREF at the left edge, SAE in channel 1, VSS in channel 0 over the pair's ring, VDD in channel 2, and HIT, MISS and MATCH in channel 1.

In the netlist that `signoff extract` wrote at f8bcbb7, wiring puts 8.82 fF on DA, 8.60 fF on DB, 15.33 fF on S, 5.58 fF on HITB and 5.66 fF on MISSB. The drain and source tracks lie side by side over the pair and the core, and most of their capacitance is to each other and to the VSS track beside S. That is more on DB and S than the landed amplifier's 5.7 and 6.5 fF, because the wider pair's own tracks are longer and the mirrored core stands beside the pair rather than over it, so the drawn amplifier meets its decision rows through the current of the wider pair and not through shorter drains. MISSB carries about 1 fF less than the landed amplifier's 6.7 fF.

### Sizing

The landed amplifier had a pair of 2 x 1.0/0.5 um a side and took 1.54 ns from SAE to MISS at ss_hot with ML at 0.2 VDD after extraction. The pair was sized on a schematic of the amplifier with drain and source areas of 0.29 um per um of width and an estimated wiring capacitance on each of DA, DB, S, HITB and MISSB, in plain ngspice runs of 2026-12-23. The table gives SAE to MISS at half VDD, with ML at 0.2 VDD and VREF from a source, the small-signal input capacitance of ML at 0.8 VDD with SAE low, and the offset sigma at 1.98 V over 40 mismatch samples of the kit's tt_mm section.

| Pair, a side | Wiring a node (fF) | ss_hot (ns) | ss, -40 C, 1.62 V (ns) | ML input (fF) | Offset sigma (mV) |
|---|---|---|---|---|---|
| 2 x 1.0/0.5 (landed) | 4 | 1.149 | 2.211 | 2.33 | 5.11 (3 fF a node) |
| 2 x 4.0/0.3 | 4 | 0.407 | 0.661 | 7.27 | 3.33 (3 fF a node) |
| 2 x 4.0/0.15 | 4 | 0.352 | 0.634 | 5.73 | 5.49 |
| 2 x 5.0/0.3 | 4 | 0.380 | 0.590 | 8.96 | 2.82 |
| 2 x 5.0/0.2 (drawn) | 4 | 0.354 | 0.584 | 7.96 | 2.96 |
| 2 x 6.0/0.2 | 4 | 0.346 | 0.554 | 9.51 | 3.53 |

The kit's short devices are slower at 0.25 um than at 0.3 um, and minimum-length fingers buy little speed for much more mismatch, so 0.2 um was kept. Wider fingers speed the miss decision, but they load ML and draw more charge from VREF. After extraction, 2 x 4.0/0.3 um took 0.515 ns at ss_hot and 0.856 ns at ss, -40 C, and 2 x 5.0/0.2 um took 0.454 and 0.760 ns (plain ngspice runs of 2026-12-23 on the netlists of `signoff extract`, VREF from a source). A pair of 2 x 6.0/0.3 um took 0.461 and 0.708 ns but made the block 12.72 um tall, 0.27 um under two word pitches, and was not kept. The latch devices were kept, since latch nfets of 0.7 or 1.4 um instead of 1.0 um moved the decision by less than 2 % (the same runs on the extracted netlist of a 2 x 5.0/0.3 um pair, with only those widths edited).

The speed margin went to offset first, as the plan asks. The drawn amplifier's offset sigma is 4.48 and 5.13 mV over 40 samples and 5.36 and 6.23 mV over 300 samples (below), under the plan's targets of 7.5 and 10 mV.

### Loads on the tile

The wider pair and the kick devices load the tile's lines more than the landed amplifier did. In plain ngspice AC runs of 2026-12-23 at tt on the netlists of `signoff extract`, the ML input was 15.11 fF with ML at 0.8 VDD and SAE low (6.50 fF for the landed amplifier), and the SAE input was 22.3 fF with SAE low and 30.3 fF with SAE high (10.2 and 11.6 fF). The plan's ML budget of about 22 fF assumed the landed input, so a tile ML carries about 8.6 fF more than that budget. The search path's sense-window bench and the tile benches carry the extracted amplifiers, so they see this load, and the SAE buffer drives about 0.24 pF for eight amplifiers.

## Reference

`gm_vref` is a divider of two equal extra-high poly resistors between a pfet header and an nfet footer, both switched by EN, with nfet MOS capacitance on VREF. Each leg is one snake of four 6.4 um legs, 27.19 um in all, about 200 kOhm at tt. With EN low the header and the footer are off, so the divider draws no current and VREF drifts.

| Port | Direction | Function |
|---|---|---|
| EN | in | high: divider on; low: off |
| VREF | out | VDD/2 with EN high |
| VDD, VSS | inout | supplies |

| Devices | Type | Size (um) | Between |
|---|---|---|---|
| MH (header) | pfet | 2.0/0.15 | VDD and RT; gate ENB |
| RA, RB | res_xhigh_po_0p35 | 0.35 x 27.19 each | RT to VREF, VREF to RBOT |
| MF (footer) | nfet | 1.0/0.15 | RBOT and VSS; gate EN |
| MC1 to MC3 | nfet | 12.0/13.4 each | gate on VREF, the rest on VSS |
| MIP, MIN | pfet, nfet | 0.84/0.15, 0.42/0.15 | inverter from EN to ENB |

The plan asks for at least 1.5 pF. The first reference had three 12/10 um capacitors (2.6 to 2.8 pF) and legs of about 250 kOhm. The wider pair of the redrawn amplifier draws more charge from VREF when SAE rises. With those capacitors, the first drawing of the 2 x 5.0/0.2 um pair dipped VREF by 29.83 mV at ff_hot in the kickback bench, 0.17 mV under the row, and a 2 x 5.0/0.3 um pair by 39.25 mV (`signoff sim` runs of 2026-12-23). The capacitors were lengthened to 13.4 um (3.48 to 3.71 pF) and the legs shortened to keep the wake-up under 2 us, as the plan allows when the dip reaches its row. The divider then draws about 4.5 uA with EN high (1.8 V over two legs of about 200 kOhm), against 3.6 uA before.

The block is 50.43 x 25.54 um, as `make` printed it in the CI run of 15cbefa, and 1287.98 um2. The capacitors stand in the lower row with the footer and the inverter, and the two resistor snakes and the pfets stand above them. It is drawn with the same channel router as the amplifier.

## Benches

| Bench | Testbench | Cells | Figures |
|---|---|---|---|
| `offset` | `xschem/tb_offset.sch` | `gm_sense_amp` | `offset_mv`, `offset_bracket_mv` |
| `vref` | `xschem/tb_vref.sch` | `gm_vref` | `vref_mv`, `vref_ratio_pct`, `vref_settle_ns`, `vref_cap_pf`, `vref_source_kohm` |
| `kickback` | `xschem/tb_kickback.sch` | eight `gm_sense_amp` on one `gm_vref` | `dip_1_mv` to `dip_3_mv`, `vref_dip_mv`, `sense_errors`, `sense_delay_ns` |
| `sense` | `xschem/tb_sense.sch` | eight `gm_sense_amp` on one `gm_vref`, each ML floating on 22 fF | `decision_ns`, `decision_weak_ns`, `decision_level_mv`, `decision_weak_level_mv`, `decision_errors`, `trip_mv`, `trip_bracket_mv` |

The `offset` bench finds the input offset, ML minus VREF at which the decision flips, by bisection inside one ngspice session. Each run sets ML to VREF + dv with `alterparam`, restarts with `reset` from the operating point with SAE low, raises SAE at 0.5 ns and reads HIT and MISS 4 ns later. The first two runs at -320 and +320 mV must decide a miss and a hit, and 12 more halve the bracket to 0.156 mV. The deck writes every run to `offset.txt`, and `python -m gosmatch.measure offset FOLDER` replays the halving, refuses an undecided run (neither output ahead by half VDD), a run off the middle of its bracket, and a search that never flips, and prints the midpoint of the last bracket with its sign. signoff draws 40 mismatch samples at tt and 1.62 and 1.98 V for `sense_offset_sigma` and `sense_offset_3sigma`. The long read time is needed because an input within a fraction of a millivolt of the trip point leaves the latch close to its balance point for several nanoseconds.

The `vref` bench starts with VREF forced to 0 V and EN low, raises EN at 100 ns and runs for 5 us. The wake-up time runs from EN at half VDD to the last time VREF lies more than 1 % from its level at the end of the run, and the measure refuses a run in which VREF still moves by more than 0.1 % over its last tenth. An AC run with EN high drives 1 A at 1 MHz into VREF, and the capacitance and source resistance follow from the admittance.

The `kickback` bench fires SAE on eight amplifiers three times, every ML at VDD, every ML at 0.2 VDD, and half of each, with SAE high for 2 ns. The dip of each search is VREF at the start of the SAE edge less its lowest level until SAE falls through 0.9 VDD, and every decision is checked against the ML levels just before SAE falls. The slowest decision runs from SAE at half VDD to the output that should win at half VDD. At the start of the fall the kick devices, whose channels are still on, couple SAE into VREF, and the dip includes that.

The `sense` bench floats each ML as the tile does, but SAE comes from an ideal source straight onto the eight amplifiers. Every ML is precharged through an ideal switch that opens at 0.3 ns and then floats on 22 fF, and SAE rises at 0.5 ns in 50 ps. ML1 to ML7 match at VDD. In the first run ML0 misses at 0.2 VDD, and in the second it sits 45 mV under the VREF of the operating point. Then a bisection inside the same session sets ML0 to VREF + dv from -160 to +160 mV, holds SAE high for 4.5 ns and reads HIT0 and MISS0 4.1 ns after SAE rises, 14 runs to a bracket of 0.078 mV. `python -m gosmatch.measure sense FOLDER` times amplifier 0 from SAE at half VDD to MISS0 at half VDD in each of the first two runs, counts every wrong decision of the eight amplifiers in them (a wrong or late one takes the whole SAE pulse as its time), prints ML0 - VREF just before the SAE edge, and replays the bisection as the offset measure does. The trip depends on the 50 ps SAE edge. With a slower edge the latch decides before MKA has given back the kick, and the trip moves up. With SAE driven through `gm_inv_x4` and `gm_inv_x16` it was seen outside the bound of `floating_ml_trip` at several corners (plain ngspice runs of 2026-12-25 on the run folders of this bench, with only the SAE source edited).

`tests/test_second_method_sense.py` compares these benches with second methods on the schematic cells at tt. It runs the offset bench's own bisection on an ideal comparator with offsets of +7 and -7 mV, and with one that never flips. It ramps ML slowly through the trip point of mismatch sample 3 with SAE clocked every 4 ns, in the same session as the bisection, and the two methods must agree within 1 mV. It compares the reference's capacitance, source resistance and wake-up with three single capacitors, half a leg and R C ln 100, and the kickback dip with the charge that the amplifiers draw from an ideal source until SAE falls through 0.9 VDD, divided by the reference's capacitance. The slowest decision is compared with ngspice's own `meas` of each output. For the `sense` bench it starts ngspice afresh with ML0 1 mV under and 1 mV over the trip that the bisection found, and the two must decide a miss and a hit, and it compares both decision times with `meas` within 5 ps.

## Rows

| Row | Figure | Limit | Where |
|---|---|---|---|
| sense_offset_sigma | offset.offset_mv | sigma at most 15 mV | 40 samples, tt, 1.62 and 1.98 V |
| sense_offset_3sigma | offset.offset_mv | mean plus and minus 3 sigma within 45 mV of zero | same |
| vref_ratio | vref.vref_ratio_pct | 49 to 51 % | every corner |
| vref_wakeup | vref.vref_settle_ns | at most 2000 ns | every corner |
| vref_capacitance | vref.vref_cap_pf | at least 1.5 pF | every corner |
| vref_kickback | kickback.vref_dip_mv | at most 30 mV | every corner |
| kickback_errors | kickback.sense_errors | 0 | every corner |
| kickback_errors_temps | kickback.sense_errors | 0 | every corner at -40 and 125 C |
| sense_settle | kickback.sense_delay_ns | at most 1.0 ns | every corner at -40 and 125 C |
| sense_decision | sense.decision_ns | at most 0.6 ns | ss_hot |
| sense_decision_corners | sense.decision_ns | at most 0.6 ns, stretch (printed) | every corner |
| sense_decision_weak | sense.decision_weak_ns | at most 0.6 ns, stretch (printed) | every corner |
| sense_decisions | sense.decision_errors | 0 | every corner |
| floating_ml_trip | sense.trip_mv | -30 to +30 mV | every corner, SAE rising in 50 ps at the amplifiers |

`sense_settle` takes each corner's process and supply to both ends of the temperature range, so the slow and cold crossing (ss, -40 C, 1.62 V), which no locked corner holds, is a row. The row is taken with nominal devices. In the tile SAE stays high only from its rise until CLK falls, about 1.3 ns at the slow corners. Under mismatch at ss, -40 C and 1.62 V the slowest decisions take nearly all of that window, and a shorter window was seen to leave MATCH wrong (own runs with 40 mismatch samples, recorded in the work item), so SAE must stay high at least that long there.

## Figures at sign-off

In the CI run of 15cbefa on 2026-12-23 (`signoff run signoff/tcam.toml`, extracted cells, `.ci/run` under `taskset -c 0,1`), the figures were these.

| Figure | tt | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| SAE to MISS, ML at 0.2 VDD (ns) | 0.2613 | 0.4699 | 0.1566 | 0.1670 | 0.4155 | 0.4684 |
| SAE to MISS, ML at VREF - 45 mV (ns) | 0.2810 | 0.5041 | 0.1719 | 0.1931 | 0.4298 | 0.4999 |
| floating-ML trip, ML - VREF (mV) | +11.60 | +10.59 | -1.37 | -11.52 | +14.49 | +13.09 |
| VREF dip, worst search (mV) | 21.01 | 18.70 | 23.27 | 24.40 | 17.97 | 18.97 |
| slowest kickback decision at -40 C (ns) | 0.2846 | 0.8806 | 0.1600 | 0.1600 | 0.4257 | 0.9364 |
| slowest kickback decision at 125 C (ns) | 0.2570 | 0.4792 | 0.1695 | 0.1695 | 0.3097 | 0.4794 |
| VREF / VDD (%) | 49.898 | 49.925 | 49.886 | 49.925 | 49.841 | 49.932 |
| wake-up (ns) | 1480.5 | 1656.1 | 1290.8 | 1306.8 | 1651.0 | 1215.9 |
| capacitance on VREF (pF) | 3.6273 | 3.4943 | 3.7140 | 3.6362 | 3.6231 | 3.4826 |

Every decision of the kickback and sense benches was right, at the corners and at -40 and 125 C. The ff corners give the same kickback figures at -40 C and at 125 C because `at` sets the temperature and ff_cold and ff_hot differ only in it.

At the crossing of ss, -40 C and 1.62 V, outside the locked corners, the `sense` bench gave 0.8488 ns for the miss at 0.2 VDD, 0.8702 ns for the weak miss and a trip of +15.59 mV, and the kickback bench a worst dip of 16.71 mV (`signoff sim signoff/tcam.toml sense --corner ss_hot --at temp=-40` and the same for `kickback`, 2026-12-23). The slowest decision of the whole grid is 0.9364 ns, at fs and -40 C, in the kickback search with every ML at 0.2 VDD. The nfets are slowest there, and VREF has not recovered from the first search's dip when the second starts, since it returns through the divider with a time constant of about 0.36 us (100.79 kOhm and 3.63 pF at tt in the same CI run).

The input offset over 40 samples at tt had a sigma of 4.48 mV at 1.62 V and 5.13 mV at 1.98 V, and mean plus and minus 3 sigma ran from -9.71 to +21.87 mV. A draw of 300 samples (`signoff sim signoff/tcam.toml offset --samples 300 --at vdd=1.62,1.98`, 2026-12-23) gave a sigma of 5.36 and 6.23 mV with a mean of +3.60 and +6.35 mV, so mean plus and minus 3 sigma ran from -12.49 to +25.03 mV.

The planted fault `tests/faults/sense_pair_half_width.patch` draws input device A of the pair at half width in both views, 2.5 um a finger, and must fail `sense_offset_3sigma`. The faults check of the CI run of 15cbefa caught it.
