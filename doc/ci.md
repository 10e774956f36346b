# CI

CI runs `.ci/run` on a machine with the tools and the kit already installed. The job runs the README's two commands on a fresh clone of HEAD with an empty HOME, which is its only test run, and then builds, checks and signs off in the tree:

| Step | Command | Where |
|---|---|---|
| Tool check | `.ci/tools` | tree |
| Set-up and build | `make` | fresh clone, empty HOME |
| Tests | `make test` | fresh clone, empty HOME |
| Build | `make` | tree, after `.venv` and `build` are removed |
| Matching check | `make check-matching` | tree |
| Implant check | `make check-implants` | tree |
| Datasheets | `make datasheet` | tree |
| Sign-off | `signoff run signoff/tcam.toml` | tree |
| Simulation time by bench | `python -m gosmatch.runtime build/signoff/tcam` | tree |

Every step prints its wall time and the user and system CPU time of its processes, and the job ends with bash's `times`, whose second line is the CPU time of everything that it ran. The job must end within 60 minutes on the machine that runs it. `tests/test_ci_run.py` runs the job with stub tools and fails if the README's test command does not run exactly once, on the fresh clone with its empty HOME.

## Solver and time step

Every simulation uses the KLU solver. `signoff/tcam.toml` sets it for the sign-off runs (`[spice] options`), every bench deck carries `.options klu` for the runs of CACE, the tests and your own, and the tests' own decks carry it too. Every deck ends by writing ngspice's resource report (`rusage all`) to `rusage.txt` in its run folder, which `python -m gosmatch.runtime` reads.

A transient deck steps at 20 ps unless one of its figures moves by more than 1 % or 2 ps against its finer run at some corner. For a figure found by bisection the bound is at least the bisection's own resolution, and one unit of the last printed digit is allowed because both values are rounded when printed. `python -m gosmatch.figdiff BEFORE AFTER` makes this comparison between two sign-off runs. The reasons in the table below compare the 20 ps study run with the study run of d422d9d, which are named under Figure changes.

| Deck | Step before | Step now | Reason |
|---|---|---|---|
| `snm`, `write`, `read_snm` | DC sweeps | DC sweeps | |
| `compare` | 2 ps | 10 ps | at 20 ps the word's droop moved by 4.6 % (178.89 to 170.73 mV at ff_cold) |
| `offset` | 10 ps | 20 ps | every sample within one bracket of the bisection (0.156 mV), the sigma within 0.02 mV |
| `vref` | 1 ns, at most 5 ns | unchanged | the wake-up lasts microseconds |
| `kickback` | 5 ps | 10 ps | at 20 ps the VREF dip moved by 2.4 % (23.27 to 23.83 mV at ff_cold) |
| `sense` | 5 ps, 10 ps in the trip search | 10 ps | at 20 ps the floating trip moved by 3.5 mV and the weak-miss decision by 2.8 ps |
| `flop` | 5 ps, 10 ps in the searches, 1 ns while the clock is stopped | 20 ps, 1 ns while stopped | every other time within 1.9 ps, setup and hold within their 3.9 ps search step |
| `write_path` | 10 ps | unchanged | at 20 ps the highest unaddressed word line moved by 2 % (0.904 to 0.886 % of VDD at ff_cold) |
| `keeper` | | 20 ps | against 10 ps every time moved by at most 1.1 ps and every level by at most 0.003 % of VDD; the keeper's slowing of the miss, a difference of two times, moved by at most 0.006 of its percent |
| `keeper_hold` | | 20 ps, at most 20 ns after the clock edge | the hold lasts 20 us; against a maximum step of 5 ns every figure stayed within 0.002 % of VDD, and the DC currents are operating points |

The `keeper` and `keeper_hold` reasons come from `signoff sim` runs of 2026-12-24 on the extracted cells of the first drawing of `gm_keeper` (its switch 0.15 um long, and no run with the KEEP line cut), with the step changed in the built deck only.

At 10 ps every figure of `compare`, `kickback` and `sense` stayed within the bound of its run at 5 ps or 2 ps. The `sense` trip at ff_cold is not settled in the step, though. It was -4.88 mV at 20 ps (20 ps study run), -1.37 mV at 10 ps (study run of d422d9d and CI run of cea5566) and -0.66 mV at 5 ps (`signoff sim` run of the sense bench), against a limit of 30 mV and a worst corner (sf_cold, 14.49 mV) that did not move by more than 0.4 mV.

## Figure changes

These runs were compared with `python -m gosmatch.figdiff`. The study runs are whole `signoff run` runs. In the first two, the `write_path` runs were killed by the kernel for lack of memory, because three sign-off runs shared the machine, and that bench was run again alone with `signoff sim`.

| Run | Commit | Solver | Steps |
|---|---|---|---|
| study run of d933082 | d933082 | SPARSE | before |
| study run of d422d9d | d422d9d | KLU | before |
| 20 ps study run | d422d9d with every transient deck at 20 ps | KLU | 20 ps |
| CI run of cea5566 | cea5566 | KLU | now |

The 10 ps steps of `compare`, `kickback` and `sense`, the `sense` trip at 5 ps and the `write_path` runs at 2 ps were `signoff sim` runs of the same day, on d422d9d and cea5566 with the step changed in a copy, and on d933082 for SPARSE at 2 ps.

| Bench | KLU against SPARSE | 20 ps against KLU with the steps before | Now against KLU with the steps before |
|---|---|---|---|
| `compare` | none | `word_droop_mv` 8.16 mV (4.6 %) | `word_droop_mv` 1.06 mV (0.9 %), times 0.3 ps |
| `flop` | none | setup and hold up to 3.8 ps (`hold_fall_ns`), other times up to 1.9 ps | the same, since the steps are the 20 ps ones |
| `kickback` | none | `dip_3_mv` 0.58 mV (3.0 %) | `dip_2_mv` 0.07 mV (0.4 %), times 1.0 ps |
| `offset` | none | one bracket (0.156 mV) in some samples | the same |
| `read_snm`, `snm`, `write`, `vref` | none | none | none |
| `sense` | none | `trip_mv` 3.5 mV, `decision_weak_ns` 2.8 ps | `decision_weak_level_mv` 0.12 mV, times 0.6 ps |
| `write_path` | `wordline_glitch_pct` 1.773 to 1.218 % of VDD, `bitline_setup_ns` 8.0 ps, both at fs_hot | `wordline_glitch_pct` 2.0 % of itself, times up to 5.4 ps | none |

"None" means that no figure of any run changed at its printed precision. The largest change of a specification row between the study run of d933082 and the CI run of cea5566, other than those of `write_path`, was 0.14 mV in the upper bound of `sense_offset_3sigma` (21.87 to 21.73 mV at 1.98 V), 0.99 mV in `compare_droop`, and 3.8 ps in `flop_hold` and 2.7 ps in `flop_setup`, both within the 3.9 ps step of the flop's search.

The `write_path` change with KLU is not a matter of the solver's accuracy. Its deck leaves the state of the registers before the first clock edge to the DC solution, and SPARSE found them holding WE and every address bit at 1 where KLU found them at 0. The highest glitch of the SPARSE run (1.773 %) came from the preamble cycle, on WL[6], and the KLU run's highest (1.218 %) is the no-write cycle that follows the last write, where both runs agree to the printed digit. With a 2 ps step at fs_hot, SPARSE still gave 1.774 % and 0.0540 ns and KLU 1.223 % and 0.0461 ns, so neither solver's figures come from its step. At fs_hot the two runs' waveforms differ by up to 1.70 V in the preamble, 0.115 V in the first write and at most 2 mV from the second write on. The deck's start is listed as `gosmatch:miss:write_path_start_state`.

## Run time

The figures below come from the CI runs of d933082 (before) and cea5566 (now) on one eight-core machine, each with an empty HOME and `time bash .ci/run`, run back to back with nothing else running. The two runs held to two cores (`time taskset -c 0,1 bash .ci/run`) followed, also back to back, with the other six cores idle.

| Figure | d933082 | cea5566 |
|---|---|---|
| Wall time, eight cores | 1548 s | 917 s |
| CPU time, user and system | 5106 s | 2963 s |
| Wall time held to two cores (`taskset -c 0,1`) | 2899 s | 1502 s |
| CPU time held to two cores | 5114 s | 2667 s |

The CPU time fell by 42 % on eight cores and by 48 % on two. The job of d933082 did not time its steps, so only the figures that it printed are given for it.

| Step | Wall time, d933082 | Wall time, cea5566 | CPU time, cea5566 |
|---|---|---|---|
| Tool check | | 0 s | 0 s |
| `make` on the fresh clone | 29 s | 24 s | 22 s |
| `make test` on the fresh clone | 132 s | 122 s | 123 s |
| `make` in the tree | | 27 s | 26 s |
| `make test` in the tree | 138 s by pytest | not run | |
| `make check-matching` | | 6 s | 6 s |
| `make datasheet` | | 329 s | 633 s |
| `signoff run`: drc, lvs and pex | 22 s | 15 s | |
| `signoff run`: spec | 792 s | 328 s | |
| `signoff run`: faults | 78 s | 75 s | |
| `signoff run`, whole | | 403 s | 2145 s |
| Simulation time by bench | | 1 s | 1 s |
| Whole job | 1548 s | 917 s | 2963 s |

The time of each bench is the sum over its corners and samples of each ngspice run's own clock, from its resource report. That clock is the wall time of the run, which is close to its CPU time while no core runs more than one simulation. In the CI run of cea5566 the benches summed to 2039 s against 2145 s of CPU time for the whole sign-off step, which also holds the extraction, the post scripts and the faults. Held to two cores, the same benches summed to 1634 s (`write_path` 868.2 s), so a run on eight busy cores takes about a quarter longer than on two. The commit d933082 has no resource report in its decks, so its column comes from a separate `signoff run` of d933082 with the report line added to every deck and nothing else changed, on six cores of the same machine while the other two ran the 2 ps probes.

| Bench | Runs | Devices | d933082 | cea5566 |
|---|---|---|---|---|
| `compare` | 6 | 282 | 47.2 s | 11.0 s |
| `flop` | 6 | 155 | 334.4 s | 301.5 s |
| `kickback` | 18 | 297 | 101.4 s | 51.5 s |
| `offset` | 80 | 36 | 150.8 s | 79.0 s |
| `read_snm` | 6 | 14 | 45.3 s | 43.9 s |
| `sense` | 6 | 297 | 108.7 s | 100.3 s |
| `snm` | 184 | 16 | 266.1 s | 308.3 s |
| `vref` | 6 | 9 | 2.0 s | 1.6 s |
| `write` | 24 | 32 | 95.6 s | 83.3 s |
| `write_path` | 6 | 2661 | 2903.8 s | 1058.6 s |
| All benches | 342 | | 4055.3 s | 2039.1 s |

Only `write_path` has more than a thousand devices, and its time splits as follows. Start-up is ngspice's netlist loading, subcircuit and parameter expansion and parsing, and the rest of each run is mostly its operating point.

| `write_path`, six runs | d933082 | cea5566 |
|---|---|---|
| Start-up | 77.9 s | 68.3 s |
| Transient | 2121.8 s | 857.3 s |
| Rest | 704.1 s | 133.0 s |

The transient, not the start-up, is most of a large deck's run here. At tt the run of cea5566 took 175.9 s, of which 7.6 s were start-up, 20.8 s the operating point and 147.3 s the 26 ns transient at 10 ps, about 5.7 s per simulated ns.

The `snm` bench took 16 % longer in the CI run of cea5566 than in the run of d933082. Its 24 corner runs took 1.34 s each against 1.47 s, and its 160 mismatch samples 1.73 s against 1.44 s, nearly all of it in the DC sweeps. The cause was not looked into.

## Run time with the keeper benches

The precharge and keeper landing added the `keeper` and `keeper_hold` benches. The figures below come from two CI runs of 6295e50 on the same eight-core machine, each on a clean clone with an empty HOME, one after the other with nothing else running.

| Figure | 6295e50 |
|---|---|
| Wall time, eight cores | 864 s |
| CPU time, user and system | 2890 s |
| Wall time held to two cores (`taskset -c 0,1`) | 1509 s |
| CPU time held to two cores | 2691 s |
| `keeper`, six runs, eight cores | 20.8 s |
| `keeper_hold`, six runs, eight cores | 30.4 s |
