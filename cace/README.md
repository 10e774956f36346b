# CACE datasheet

`gm_bitcell8t.yaml` characterizes the schematic netlist of `gm_bitcell8t` with CACE 2.13.0, using the project's own xschem testbenches. Every parameter runs over the five corners tt, ss, ff, sf and fs, the temperatures -40, 27 and 125 C, and the supplies 1.62, 1.8 and 1.98 V, which makes 45 points each.

| Parameter | Testbench | Limit |
|---|---|---|
| `hold_snm` | `xschem/tb_snm.sch` | `hold_snm_mv` at least 300 |
| `write_margin` | `xschem/tb_write.sch` | `write_margin_mv` at least 150 |
| `read_snm` | `xschem/tb_read_snm.sch` | `read8_change_pct` from -1 to 1, `read6_snm_mv` reported only |

## Running

Install the `cace` extra, activate the environment so that `python3` finds gosmatch, and run `make datasheet`. The target builds the cells, writes the templates, runs CACE with two ngspice runs at a time and then checks the run with `check_run.py`. It fails when CACE reports an error or a missed limit, and also when a parameter's table is missing or does not hold every point.

The tables land in `build/cace/runs/RUN_*/`, with `summary.md` for the whole datasheet and `parameters/NAME/simulation_summary.csv` for each parameter. Only the latest run is kept.

## Templates

`derive_templates.py` writes `build/cace/templates/tb_*.sch` from the testbenches on every run, so nothing is kept by hand. It puts CACE tokens into the supply, corner, temperature and DUT include lines, and adds a `shell` line before `.endc` that runs `gosmatch.measure` in the run folder and writes its figures to the file that CACE reads. It stops when one of those lines is missing or appears twice in a testbench.

CACE netlists each template with the kit's xschemrc and adds only the templates folder to the symbol path. The script therefore copies `gm_bitcell6t.sym` there for the read bench, which takes the 6T subcircuit from `build/spice`.

## Differences from the project's figures

`spiceinit` sets `ngbehavior=hsa`, as the kit and the sign-off runs do. This moves the tt, 27 C, 1.8 V figures by up to 0.02 mV from a plain ngspice run of `build/benches`, for example 704.95 mV against 704.97 mV of hold SNM in the runs of 2026-12-22 at this landing.
