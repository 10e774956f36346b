"""Simulation time of a sign-off run"""

import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gosmatch.runtime import TOTAL, TRANSIENT, STARTUP, count_devices, main, read_deck, read_report, read_run

from conftest import CASES

RUNTIME_CASES = CASES / "runtime"
KIT_MODELS = "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"

ROW_CELLS = """* Ten kit devices and their parasitics
.subckt gm_row a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 a b 1.5e-16
Rw0 a b 12.5
.ends gm_row
.subckt gm_block a b vdd vss
x0 a b vdd vss gm_row
x1 a b vdd vss gm_row
x2 a b vdd vss gm_row
x3 a b vdd vss gm_row
x4 a b vdd vss gm_row
x5 a b vdd vss gm_row
x6 a b vdd vss gm_row
x7 a b vdd vss gm_row
x8 a b vdd vss gm_row
x9 a b vdd vss gm_row
.ends gm_block
"""


def write_deck(folder, devices, control=("tran 10p 2n",), placed="gm_block"):
    """A run deck of devices kit devices, placed in blocks of a hundred with the rest flat."""
    blocks, rest = divmod(devices, 100)
    lines = ["* bench deck", f".include {KIT_MODELS}", ".include cells.spice"]
    lines += [f"xb{index} in out VDD VSS {placed}" for index in range(blocks)]
    lines += [f"XM{index} out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" for index in range(rest)]
    lines += ["VVDD VDD 0 1.8", "VVSS VSS 0 0", "VIN in 0 PWL(0 0 1n 1.8)", ".control", *control,
              "rusage all > rusage.txt", ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(ROW_CELLS)


def report(total, loading=0.001, expansion=0.01, parsing=0.005, transient=None, drop=()):
    """An ngspice rusage report with the given times."""
    transient = total - 0.1 if transient is None else transient
    lines = [f"{TOTAL} = {total} ",
             "Total DRAM available = 24103.809 MB.",
             "Current ngspice program size =  949.117 MB.",
             "",
             "Number of lines in the deck = 6006",
             f"{STARTUP[0]} = {loading}",
             f"{STARTUP[1]} = {expansion}",
             f"{STARTUP[2]} = {parsing}",
             "",
             "Total iterations = 40251",
             f"Total analysis time (seconds) = {transient + 0.004}",
             f"{TRANSIENT} = {transient}",
             "AC analysis time = 0"]
    return "\n".join(line for line in lines if not any(line.startswith(key) for key in drop)) + "\n"


def make_bench(rundir, bench, reports, devices=100, **deck):
    """A bench folder with one run folder per report text."""
    for index, text in enumerate(reports):
        folder = rundir / "spec" / bench / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        write_deck(folder, devices, **deck)
        if text is not None:
            (folder / "rusage.txt").write_text(text)
    return rundir / "spec" / bench


def run_table(rundir, capsys):
    """The table rows by bench, each as its list of cells."""
    assert main([str(rundir)]) == 0
    captured = capsys.readouterr()
    print(captured.err + captured.out)
    lines = captured.out.strip().splitlines()
    assert lines[0] == "| Bench | Runs | Devices | Time (s) | Start-up (s) | Transient (s) |"
    return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in line.strip("|").split("|")]
                                              for line in lines[2:])}


def run_error(rundir, capsys):
    """The one-line error message of a run that must fail."""
    assert main([str(rundir)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    message = captured.err.strip().splitlines()[-1]
    assert message.startswith("error: ")
    return message


# Device count

def test_device_count_through_two_levels_with_continued_lines():
    # gm_pair holds 2 devices and gm_quad 2 pairs and 1 device, so the top has
    # 2 quads, 1 pair, a transistor, a kit resistor and a kit diode
    deck = read_deck(RUNTIME_CASES / "two_level" / "run.sp")
    count = count_devices(deck)
    print(f"two-level deck: {count} devices")
    assert count == 2 * 5 + 2 + 3


def test_device_count_of_generated_deck(tmp_path):
    write_deck(tmp_path, 1234)
    assert count_devices(read_deck(tmp_path / "run.sp")) == 1234


# Start-up and transient split

@pytest.mark.parametrize("devices, split", [(1000, False), (1001, True)])
def test_split_only_past_1000_devices(tmp_path, capsys, devices, split):
    make_bench(tmp_path, "array", [report(20.0, 0.25, 0.5, 0.25, transient=18.0)], devices=devices)
    rows = run_table(tmp_path, capsys)
    if split:
        assert rows["array"] == ["1", str(devices), "20.0", "1.0", "18.0"]
        assert rows["Total"] == ["1", "", "20.0", "1.0", "18.0"]
    else:
        assert rows["array"] == ["1", str(devices), "20.0", "", ""]
        assert rows["Total"] == ["1", "", "20.0", "", ""]


def test_no_split_needed_at_1000_devices_with_two_analyses(tmp_path, capsys):
    make_bench(tmp_path, "array", [report(5.0)], devices=1000, control=("op", "reset", "tran 10p 2n"))
    assert run_table(tmp_path, capsys)["array"] == ["1", "1000", "5.0", "", ""]


# Sums

def test_sums_over_runs_with_unequal_times(tmp_path, capsys):
    reports = [report(1.2, 0.1, 0.2, 0.3, transient=0.5),
               report(2.5, 0.4, 0.5, 0.6, transient=2.0),
               report(4.1, 0.7, 0.8, 0.9, transient=3.6)]
    make_bench(tmp_path, "array", reports, devices=1500)
    rows = run_table(tmp_path, capsys)
    assert rows["array"] == ["3", "1500", "7.8", "4.5", "6.1"]

    bench, = read_run(tmp_path)
    assert bench.time == pytest.approx(7.8)
    assert bench.startup == pytest.approx(4.5)
    assert bench.transient == pytest.approx(6.1)


@pytest.mark.parametrize("alpha, beta", [(3.0, 11.0), (11.0, 3.0)])
def test_two_benches_with_unequal_times(tmp_path, capsys, alpha, beta):
    make_bench(tmp_path, "alpha", [report(alpha), report(alpha)], devices=200)
    make_bench(tmp_path, "beta", [report(beta)], devices=2000)
    rows = run_table(tmp_path, capsys)
    assert rows["alpha"] == ["2", "200", f"{2 * alpha:.1f}", "", ""]
    assert rows["beta"] == ["1", "2000", f"{beta:.1f}", "0.0", f"{beta - 0.1:.1f}"]
    assert rows["Total"] == ["3", "", f"{2 * alpha + beta:.1f}", "0.0", f"{beta - 0.1:.1f}"]


def test_real_report_with_reset(tmp_path):
    values = read_report(RUNTIME_CASES / "rusage_reset.txt", (TOTAL, *STARTUP, TRANSIENT))
    assert values[TOTAL] == 18.728
    assert sum(values[key] for key in STARTUP) == pytest.approx(0.0011985 + 0.0122181 + 0.0074269)
    assert values[TRANSIENT] == 9.58415


def test_progress_names_each_bench(tmp_path, capsys):
    make_bench(tmp_path, "alpha", [report(1.0)] * 3)
    make_bench(tmp_path, "beta", [report(1.0)] * 2)
    assert main([str(tmp_path)]) == 0
    err = capsys.readouterr().err
    assert "alpha: 3 runs read" in err
    assert "beta: 2 runs read" in err


# Failures

def test_missing_rundir(tmp_path, capsys):
    message = run_error(tmp_path / "absent", capsys)
    assert f"{tmp_path / 'absent'}: no such folder" in message


def test_missing_spec_folder(tmp_path, capsys):
    message = run_error(tmp_path, capsys)
    assert f"{tmp_path / 'spec'}: no such folder" in message


def test_bench_without_runs(tmp_path, capsys):
    (tmp_path / "spec" / "empty").mkdir(parents=True)
    message = run_error(tmp_path, capsys)
    assert f"{tmp_path / 'spec' / 'empty'}: no run folders" in message


def test_missing_rusage(tmp_path, capsys):
    bench = make_bench(tmp_path, "array", [report(1.0), None])
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_2' / 'rusage.txt'}: no such file" in message


@pytest.mark.parametrize("case, text", [("rusage_garbled.txt", "no parseable 'Total elapsed time (seconds)' line"),
                                        ("rusage_bad_number.txt", "does not parse: '18,728'")])
def test_garbled_rusage(tmp_path, capsys, case, text):
    bench = make_bench(tmp_path, "array", [(RUNTIME_CASES / case).read_text()])
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_1' / 'rusage.txt'}: " in message
    assert text in message


def test_missing_transient_line_where_split_is_needed(tmp_path, capsys):
    make_bench(tmp_path, "array", [report(2.0, drop=(TRANSIENT,))], devices=1001)
    assert f"no parseable '{TRANSIENT}' line" in run_error(tmp_path, capsys)


def test_missing_transient_line_is_fine_without_split(tmp_path, capsys):
    make_bench(tmp_path, "array", [report(2.0, drop=(TRANSIENT,))], devices=1000)
    assert run_table(tmp_path, capsys)["array"] == ["1", "1000", "2.0", "", ""]


def test_missing_run_deck(tmp_path, capsys):
    bench = make_bench(tmp_path, "array", [report(1.0)])
    (bench / "tt_sample_1" / "run.sp").unlink()
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_1' / 'run.sp'}: no such file" in message


def test_missing_included_cells(tmp_path, capsys):
    bench = make_bench(tmp_path, "array", [report(1.0)])
    (bench / "tt_sample_1" / "cells.spice").unlink()
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_1' / 'run.sp'}: line 3 includes {bench / 'tt_sample_1' / 'cells.spice'}" in message


def test_undefined_subcircuit(tmp_path, capsys):
    bench = make_bench(tmp_path, "array", [report(1.0)], placed="gm_missing")
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_1' / 'run.sp'}: line 4 places subcircuit gm_missing" in message
    assert "never defined" in message


def test_runs_with_different_device_counts(tmp_path, capsys):
    bench = make_bench(tmp_path, "array", [report(1.0), report(1.0)])
    write_deck(bench / "tt_sample_2", 101)
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_2' / 'run.sp'}: 101 devices, but tt_sample_1 has 100" in message


@pytest.mark.parametrize("control, text", [
    (("tran 10p 2n", "tran 10p 4n"), "the deck runs more than one analysis"),
    (("op", "dc vin 0 1.8 1m"), "the deck runs more than one analysis"),
    (("alterparam vdd = 1.6", "reset", "tran 10p 2n"), "line 20 of run.sp is a reset"),
    (("let k = 0", "while k < 3", "tran 10p 2n", "let k = k + 1", "end"), "the deck runs more than one analysis"),
])
def test_unsplittable_deck_over_1000_devices(tmp_path, capsys, control, text):
    bench = make_bench(tmp_path, "array", [report(3.0)], devices=1001, control=control)
    message = run_error(tmp_path, capsys)
    assert f"{bench / 'tt_sample_1' / 'run.sp'}: {text}" in message
    assert "cannot be split" in message


def test_module_entry_point(tmp_path):
    make_bench(tmp_path, "array", [report(1.5)])
    result = subprocess.run([sys.executable, "-m", "gosmatch.runtime", str(tmp_path)], capture_output=True,
                            text=True, timeout=60)
    print(result.stderr + result.stdout)
    assert result.returncode == 0
    assert "| array | 1 | 100 | 1.5 |  |  |" in result.stdout

    result = subprocess.run([sys.executable, "-m", "gosmatch.runtime", str(tmp_path / "absent")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.strip() == f"error: {tmp_path / 'absent'}: no such folder"


# Second method

LADDER_STAGES = 50

LADDER_CELLS = """* RC ladder stage
.subckt rc_stage a b
R1 a b 1k
C1 b 0 1p
.ends rc_stage
"""


def test_elapsed_time_agrees_with_the_child_clock(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path / "spec" / "ladder" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(LADDER_CELLS)
    lines = ["* RC ladder", ".include cells.spice", "V1 n0 0 PULSE(0 1 0 10p 10p 5n 10n)"]
    lines += [f"X{index} n{index} n{index + 1} rc_stage" for index in range(LADDER_STAGES)]
    lines += [".control", "tran 1p 100n", "rusage all > rusage.txt", ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    # time the child as signoff runs it
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", str(folder / "run.sp")], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # compare with the module
    bench, = read_run(tmp_path)
    print(f"ngspice elapsed {bench.time:.3f} s, child CPU {cpu:.3f} s, child wall {wall:.3f} s")
    assert bench.devices == 0
    assert cpu > 0.3, "the ladder ran too briefly to compare"

    # ngspice's clock is the run's wall clock, which a busy core stretches past its CPU time
    assert bench.time == pytest.approx(wall, rel=0.3), f"elapsed {bench.time:.3f} s against wall {wall:.3f} s"
    assert bench.time > 0.7 * cpu, f"elapsed {bench.time:.3f} s against CPU {cpu:.3f} s"
