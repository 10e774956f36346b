# Matchline sense amplifier and reference

Each word of the tile ends in one `gm_sense_amp`, which compares its matchline with VREF when SAE rises and holds the result in MATCH until the next SAE. One `gm_vref` per tile makes VREF for all eight amplifiers. Both blocks live in `gosmatch/blocks/`, are drawn from the kit's `nfet_01v8`, `pfet_01v8` and `res_xhigh_po_0p35` generators, and are signed off after extraction by `signoff run signoff/tcam.toml`.

## Sense amplifier

`gm_sense_amp` is a StrongARM latch with an NMOS input pair. While SAE is low the four reset pfets hold both latch outputs (HITB, MISSB) and both pair drains (DA, DB) at VDD, and the tail is off. When SAE rises, the side whose input is higher pulls its drain down first, its latch output follows, and the cross-coupled pairs regenerate. HITB falls when ML is above VREF (a match) and MISSB falls when ML is below it (a miss).

Each latch output drives one inverter and nothing else, so that both outputs carry the same load whatever MATCH holds. Without these inverters the NAND latch loaded the two outputs differently, and the schematic amplifier showed a systematic offset of +12.3 mV at tt with MATCH low (plain ngspice run of 2026-12-23). The first inverter gives the port HIT or MISS, which is low while SAE is low and rises on the decision, and the second gives the active-low input of the NAND SR latch.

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
| input pair (`gm_pair_nfet`) | nfet | 2 x 1.0/0.5 a side, ABBA, dummies, P+ ring | DA, DB and S; gates ML, VREF |
| MTA, MTB (tail) | nfet | 2.0/0.15 each | S and VSS; gate SAE |
| MN1, MN2 | nfet | 1.0/0.15 | HITB, MISSB and DA, DB; gates MISSB, HITB |
| MP1, MP2 | pfet | 0.5/0.15 | HITB, MISSB and VDD; gates MISSB, HITB |
| MR1 to MR4 (reset) | pfet | 0.42/0.15 | HITB, MISSB, DA, DB and VDD; gate SAE |
| MIH1, MIH2, MIM1, MIM2 (inverters) | nfet, pfet | 0.42/0.15, 0.84/0.15 | HITB to HIT to SETB; MISSB to MISS to RSTB |
| NSN1, NSN2, NSP1, NSP2 and NRN1, NRN2, NRP1, NRP2 (NAND SR latch) | nfet, pfet | 0.84/0.15 | SETB and MATCHB to MATCH; RSTB and MATCH to MATCHB |

The input pair is the matched primitive itself, placed whole without its labels, so `make check-matching` checks the pair that the amplifier uses, and a test compares the placed copy with the primitive layer by layer.

### Layout

The amplifier is 17.90 x 16.76 um, as `make` printed it in the CI run of d80fa1b on 2026-12-23. The pair sits at the bottom. Above it are channel 0, the nfet row, channel 1, the pfet row and channel 2. Drains and sources reach the channel beside their row on met1, gates reach channel 1, each net runs along its channel on a met2 track, and met3 risers join the tracks of one net in different channels. The hit half on the left and the miss half on the right are mirror images, and so are their tracks and risers. The DA riser is carried down over the pair as far as the DB riser, so that each drain crosses the other's track and the same pair wiring. In channel 1, HITB and MISSB each have SAE on one side and a latch output (MATCH, MATCHB) on the other. The ports are met2 tracks: ML and VREF at the left edge, SAE in channel 1, VSS in channel 0 over the top of the pair's ring, and HIT, MISS, MATCH and VDD in channel 2.

### Sizing

The plan sizes the input pair for mismatch, and the latch devices were sized for an offset sigma of 7.5 mV, half the specification's 15 mV. In `signoff sim signoff/tcam.toml offset --samples 40` runs of 2026-12-23 on the extracted amplifier, latch nfets of 1.0/0.15 and pfets of 0.5/0.15 gave a sigma of 6.49 mV at 1.62 V and 7.24 mV at 1.98 V, with a mean of +3.0 and +4.6 mV.

A miss is decided by the VREF side of the pair alone, because the ML side is off. Its current at VREF = VDD/2 sets the decision time, and at ss_hot the device pair of 2 x 1.0/0.5 um carries about 18 uA with its gate at 0.81 V (plain ngspice DC run of 2026-12-23). The table gives the time from SAE at half VDD to MISS at half VDD for ML at 0.2 VDD, on the extracted amplifier alone, from plain ngspice runs of 2026-12-23 with the sizes of each line.

| Input pair | Latch nfet, pfet (um) | Miss at ss_hot (ns) | Miss at tt (ns) | Offset sigma at 1.62 / 1.98 V (mV) |
|---|---|---|---|---|
| 2 x 1.0/0.5 a side | 1.0/0.15, 0.5/0.15 | 1.54 | 0.84 | 6.49 / 7.24 |
| 4 x 1.0/0.5 a side | 1.0/0.15, 0.5/0.15 | 1.03 | 0.57 | 5.09 / 5.68 |
| 2 x 1.0/0.5 a side | 2 x 2.0/0.3, 2 x 1.0/0.3 | 2.17 | 1.17 | not run |

The first two lines are the amplifier as drawn now, and the third is the first drawing, with two-finger latch devices. The signed-off amplifier keeps the plan's pair. Its miss decision of about 1.5 ns at ss_hot is a large part of the 2.5 ns that the specification allows for search delay, and a wider pair is the first knob if the search path cannot absorb it. In the netlist that `signoff extract` wrote on 2026-12-23, wiring alone put 5.7 fF on DB and 6.7 fF on MISSB, the nodes that a miss must discharge, so a tighter layout is the second.

## Reference

`gm_vref` is a divider of two equal extra-high poly resistors between a pfet header and an nfet footer, both switched by EN, with nfet MOS capacitance on VREF. Each leg is one snake of four 8.1 um legs, 33.99 um in all, about 250 kOhm at tt. With EN low the header and the footer are off, so the divider draws no current and VREF drifts.

| Port | Direction | Function |
|---|---|---|
| EN | in | high: divider on; low: off |
| VREF | out | VDD/2 with EN high |
| VDD, VSS | inout | supplies |

| Devices | Type | Size (um) | Between |
|---|---|---|---|
| MH (header) | pfet | 2.0/0.15 | VDD and RT; gate ENB |
| RA, RB | res_xhigh_po_0p35 | 0.35 x 33.99 each | RT to VREF, VREF to RBOT |
| MF (footer) | nfet | 1.0/0.15 | RBOT and VSS; gate EN |
| MC1 to MC3 | nfet | 12.0/10.0 each | gate on VREF, the rest on VSS |
| MIP, MIN | pfet, nfet | 0.84/0.15, 0.42/0.15 | inverter from EN to ENB |

The plan asks for at least 1.5 pF. Three capacitors are drawn, because with two (1.81 pF at tt) the eight amplifiers dipped VREF by 34 mV at tt, 32 mV at ss_hot and 37 mV at ff_cold, above the 30 mV of the kickback row (`signoff sim` run of 2026-12-23). Scaled from the figures of three, a fourth would bring the worst dip near 21 mV but would stretch the wake-up at ss_hot to about 2.1 us, past the 2 us of the wake-up row. That was estimated, not run.

The block is 40.23 x 27.24 um, as `make` printed it in the same CI run. The capacitors stand in the lower row with the footer and the inverter, and the two resistor snakes and the pfets stand above them. It is drawn with the same channel router as the amplifier.

## Benches

| Bench | Testbench | Cells | Figures |
|---|---|---|---|
| `offset` | `xschem/tb_offset.sch` | `gm_sense_amp` | `offset_mv`, `offset_bracket_mv` |
| `vref` | `xschem/tb_vref.sch` | `gm_vref` | `vref_mv`, `vref_ratio_pct`, `vref_settle_ns`, `vref_cap_pf`, `vref_source_kohm` |
| `kickback` | `xschem/tb_kickback.sch` | eight `gm_sense_amp` on one `gm_vref` | `dip_1_mv` to `dip_3_mv`, `vref_dip_mv`, `sense_errors`, `sense_delay_ns` |

The `offset` bench finds the input offset, ML minus VREF at which the decision flips, by bisection inside one ngspice session. Each run sets ML to VREF + dv with `alterparam`, restarts with `reset` from the operating point with SAE low, raises SAE at 0.5 ns and reads HIT and MISS 4 ns later. The first two runs at -320 and +320 mV must decide a miss and a hit, and 12 more halve the bracket to 0.156 mV. The deck writes every run to `offset.txt`, and `python -m gosmatch.measure offset FOLDER` replays the halving, refuses an undecided run (neither output ahead by half VDD), a run off the middle of its bracket, and a search that never flips, and prints the midpoint of the last bracket with its sign. signoff draws 40 mismatch samples at tt and 1.62 and 1.98 V for `sense_offset_sigma` and `sense_offset_3sigma`. The long read time is needed because an input within a fraction of a millivolt of the trip point leaves the latch close to its balance point for several nanoseconds.

The `vref` bench starts with VREF forced to 0 V and EN low, raises EN at 100 ns and runs for 5 us. The wake-up time runs from EN at half VDD to the last time VREF lies more than 1 % from its level at the end of the run, and the measure refuses a run in which VREF still moves by more than 0.1 % over its last tenth. An AC run with EN high drives 1 A at 1 MHz into VREF, and the capacitance and source resistance follow from the admittance.

The `kickback` bench fires SAE on eight amplifiers three times, every ML at VDD, every ML at 0.2 VDD, and half of each. The dip of each search is VREF at the start of the SAE edge less its lowest level until SAE falls, and every decision is checked against the ML levels just before SAE falls.

`tests/test_second_method_sense.py` compares these benches with second methods on the schematic cells at tt. It runs the bench's own bisection on an ideal comparator with offsets of +7 and -7 mV, and with one that never flips. It ramps ML slowly through the trip point of mismatch sample 3 with SAE clocked every 4 ns, in the same session as the bisection, and the two methods must agree within 1 mV. It compares the reference's capacitance, source resistance and wake-up with three single capacitors, half a leg and R C ln 100, and the kickback dip with the charge that the amplifiers draw from an ideal source divided by the reference's capacitance. The slowest decision is compared with ngspice's own `meas` of each output.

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

In the CI run of d80fa1b on 2026-12-23 (`signoff run signoff/tcam.toml`, extracted cells), the figures were these.

| Figure | tt | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| VREF (mV) | 898.58 | 809.06 | 988.24 | 988.87 | 807.97 | 809.15 |
| VREF / VDD (%) | 49.921 | 49.942 | 49.911 | 49.943 | 49.875 | 49.948 |
| wake-up (ns) | 1382.0 | 1546.7 | 1206.5 | 1217.6 | 1541.8 | 1135.6 |
| capacitance on VREF (pF) | 2.7129 | 2.6133 | 2.7777 | 2.7196 | 2.7098 | 2.6046 |
| VREF dip, worst search (mV) | 23.08 | 21.62 | 24.92 | 27.98 | 19.37 | 21.44 |
| slowest decision of the kickback bench (ns) | 0.9238 | 1.7182 | 0.4971 | 0.5077 | 1.6824 | 1.7409 |

The input offset over 40 samples at tt had a sigma of 6.49 mV and a mean of +3.04 mV at 1.62 V, and a sigma of 7.24 mV and a mean of +4.57 mV at 1.98 V, so mean plus and minus 3 sigma ran from -17.16 to +26.29 mV. The worst dip, 27.98 mV at ff_hot, leaves 2 mV below the 30 mV row, and every dip is largest in the search with every ML at VDD, in which the pair's common source falls furthest when SAE rises.

The planted fault `tests/faults/sense_pair_half_width.patch` draws input device A of the pair at half width in both views, and must fail `sense_offset_3sigma`. In a `signoff sim` run of 2026-12-23 on a patched copy, the mean offset moved to +65 mV at 1.62 V and +143 mV at 1.98 V, with a sigma of 13.7 and 15.3 mV, and in the CI run of d80fa1b the faults check caught it with mean plus 3 sigma at 189.49 mV at 1.98 V.
