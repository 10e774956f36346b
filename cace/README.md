# CACE datasheets

`gm_tcam_cell.yaml` and `gm_bitcell8t.yaml` characterize the schematic netlists of `gm_tcam_cell` and `gm_bitcell8t` with CACE 2.13.0, using the project's own xschem testbenches. Each testbench runs in the datasheet of the cell that it measures. Every parameter runs over the five corners tt, ss, ff, sf and fs, the temperatures -40, 27 and 125 C, and the supplies 1.62, 1.8 and 1.98 V, which makes 45 points each.

| Datasheet | Parameter | Testbench | Limit |
|---|---|---|---|
| `gm_tcam_cell.yaml` | `hold_snm` | `xschem/tb_snm.sch` | `hold_snm_mv`, the smaller of both latches, at least 300 |
| `gm_tcam_cell.yaml` | `write_margin` | `xschem/tb_write.sch` | `write_margin_mv`, the smallest of four trip points, at least 150 |
| `gm_bitcell8t.yaml` | `read_snm` | `xschem/tb_read_snm.sch` | `read8_change_pct` from -1 to 1, `read6_snm_mv` reported only |

## Running

Run `make datasheet`; `make` has already installed the `cace` extra into `.venv`, and the Makefile runs CACE from there with `.venv/bin` first on `PATH`, so that `python3` finds gosmatch. The target builds the cells, writes the templates, and then runs CACE on one datasheet after the other with two ngspice runs at a time, checking each run with `check_run.py`. It fails when CACE reports an error or a missed limit, and also when a parameter's table is missing or does not hold every point.

The tables land in `build/cace/runs/CELL/RUN_*/`, with `summary.md` for the whole datasheet and `parameters/NAME/simulation_summary.csv` for each parameter. Only the latest run of each datasheet is kept.

## Templates

`derive_templates.py` writes `build/cace/templates/tb_*.sch` from the testbenches on every run, so nothing is kept by hand. It puts CACE tokens into the supply, corner, temperature and DUT include lines, and adds a `shell` line before `.endc` that runs `gosmatch.measure` in the run folder and writes its figures to the file that CACE reads. Its table `BENCHES` names the DUT of each testbench, which must match the datasheet that runs it. The script stops when one of those lines is missing or appears twice in a testbench, for example when a testbench includes another cell than its DUT.

CACE netlists each template with the kit's xschemrc and adds only the templates folder to the symbol path. The script therefore copies `gm_bitcell6t.sym` there for the read bench, which takes the 6T subcircuit from `build/spice`. CACE itself copies the symbol of each datasheet's DUT from `build/xschem`.

## Differences from the project's figures

`spiceinit` sets `ngbehavior=hsa`, as the kit and the sign-off runs do. This moves the tt, 27 C, 1.8 V figures by up to 0.02 mV from a plain ngspice run of `build/benches`, for example 704.95 mV against 704.97 mV of hold SNM of `gm_tcam_cell` in the CACE run of the CI run of d80fa1b on 2026-12-23 and a plain ngspice run of the same day.
