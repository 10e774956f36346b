"""CACE template derivation and run check"""

import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cace"))

import check_run  # noqa: E402
import derive_templates  # noqa: E402

DATASHEET = """name: gm_test
parameters:
  hold_snm:
    spec:
      hold_snm_mv:
        minimum: {value: 300}
      change_pct:
        minimum: {value: -1}
        maximum: {value: 1}
    tool:
      ngspice: {template: tb_snm.sch, variables: [null, hold_snm_mv, change_pct]}
    conditions:
      corner: {enumerate: [tt, ss]}
      temperature: {enumerate: [-40, 125]}
"""


@pytest.mark.parametrize("bench", ["snm", "write", "read_snm"])
def test_every_testbench_gets_its_tokens(bench):
    text = derive_templates.derive((ROOT / f"xschem/tb_{bench}.sch").read_text(), bench)
    for token in (r".param vdd=CACE\{vdd\}", r".temp CACE\{temperature\}", r"CACE\{corner\}",
                  r".include CACE\{DUT_path\}", r"--data CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data"):
        assert token in text
    assert ".param vdd=1.8" not in text


def test_testbench_without_its_supply_line_is_refused():
    text = (ROOT / "xschem/tb_snm.sch").read_text().replace(".param vdd=1.8\n", "")
    with pytest.raises(derive_templates.DeriveError, match="0 times"):
        derive_templates.derive(text, "snm")


def test_testbench_with_a_doubled_include_is_refused():
    text = (ROOT / "xschem/tb_snm.sch").read_text()
    text = text.replace(".include ../spice/gm_tcam_cell.spice\n", ".include ../spice/gm_tcam_cell.spice\n" * 2)
    with pytest.raises(derive_templates.DeriveError, match="2 times"):
        derive_templates.derive(text, "snm")


@pytest.mark.parametrize("bench, dut, other", [("snm", "gm_tcam_cell", "gm_bitcell8t"),
                                               ("write", "gm_tcam_cell", "gm_bitcell8t"),
                                               ("read_snm", "gm_bitcell8t", "gm_tcam_cell")])
def test_testbench_on_another_dut_is_refused(bench, dut, other):
    print(f"tb_{bench}.sch with {other} in place of {dut}")
    text = (ROOT / f"xschem/tb_{bench}.sch").read_text()
    assert f".include ../spice/{dut}.spice\n" in text
    text = text.replace(f".include ../spice/{dut}.spice\n", f".include ../spice/{other}.spice\n")
    with pytest.raises(derive_templates.DeriveError, match=f"'.include ../spice/{dut}.spice' 0 times"):
        derive_templates.derive(text, bench)


def test_every_bench_runs_in_the_datasheet_of_its_dut():
    templates = {}
    for path in sorted((ROOT / "cace").glob("*.yaml")):
        datasheet = yaml.safe_load(path.read_text())
        for parameter in datasheet["parameters"].values():
            templates[parameter["tool"]["ngspice"]["template"]] = datasheet["name"]
    print(f"datasheet of each template: {templates}")
    assert templates == {f"tb_{bench}.sch": dut for bench, (dut, _) in derive_templates.BENCHES.items()}


def fake_run(folder, values=None, rows=4):
    """A datasheet and one CACE run of four points, the worst values where values puts them."""
    values = values or {}
    datasheet = folder / "datasheet.yaml"
    datasheet.write_text(DATASHEET)
    run = folder / "runs" / "RUN_1"
    table = run / "parameters" / "hold_snm"
    table.mkdir(parents=True)
    (run / "summary.md").write_text("| hold_snm | pass |\n")
    (run / "error.log").write_text("")
    lines = ["run,corner,temperature,hold_snm_mv,change_pct"]
    points = [(corner, temperature) for corner in ("tt", "ss") for temperature in (-40, 125)]
    for index, (corner, temperature) in enumerate(points[:rows]):
        snm, change = values.get(index, (600.0, 0.0))
        lines.append(f"run_{index:02d},{corner},{temperature},{snm},{change}")
    (table / "simulation_summary.csv").write_text("\n".join(lines) + "\n")
    return datasheet, folder / "runs"


def test_full_passing_run_is_accepted(tmp_path):
    check_run.check(*fake_run(tmp_path))


@pytest.mark.parametrize("index", [0, 3])
def test_hold_value_just_below_its_minimum_fails_wherever_it_lies(tmp_path, index):
    with pytest.raises(check_run.CheckError, match="hold_snm_mv = 299.99 .* below the minimum of 300"):
        check_run.check(*fake_run(tmp_path, {index: (299.99, 0.0), 3 - index: (300.01, 0.0)}))


def test_hold_value_on_its_minimum_passes(tmp_path):
    check_run.check(*fake_run(tmp_path, {1: (300.0, 0.0), 2: (300.5, 0.0)}))


@pytest.mark.parametrize("index", [0, 3])
def test_change_just_above_its_maximum_fails_wherever_it_lies(tmp_path, index):
    with pytest.raises(check_run.CheckError, match="change_pct = 1.01 .* above the maximum of 1"):
        check_run.check(*fake_run(tmp_path, {index: (600.0, 1.01), 3 - index: (600.0, 0.99)}))


def test_change_just_below_its_minimum_fails(tmp_path):
    with pytest.raises(check_run.CheckError, match="below the minimum of -1"):
        check_run.check(*fake_run(tmp_path, {2: (600.0, -1.01)}))


def test_missing_point_fails(tmp_path):
    with pytest.raises(check_run.CheckError, match="holds 3 rows, expected 4"):
        check_run.check(*fake_run(tmp_path, rows=3))


def test_garbled_value_fails(tmp_path):
    datasheet, runs = fake_run(tmp_path)
    table = runs / "RUN_1/parameters/hold_snm/simulation_summary.csv"
    table.write_text(table.read_text().replace("run_02,ss,-40,600.0", "run_02,ss,-40,6x0"))
    with pytest.raises(check_run.CheckError, match="no number for hold_snm_mv"):
        check_run.check(datasheet, runs)


def test_missing_table_fails(tmp_path):
    datasheet, runs = fake_run(tmp_path)
    (runs / "RUN_1/parameters/hold_snm/simulation_summary.csv").unlink()
    with pytest.raises(check_run.CheckError, match="is missing"):
        check_run.check(datasheet, runs)


def test_logged_error_fails(tmp_path):
    datasheet, runs = fake_run(tmp_path)
    (runs / "RUN_1/error.log").write_text("ERROR No such result file\n")
    with pytest.raises(check_run.CheckError, match="CACE logged errors"):
        check_run.check(datasheet, runs)


def test_missing_datasheet_fails(tmp_path, capsys):
    _, runs = fake_run(tmp_path)
    assert check_run.main([str(tmp_path / "absent.yaml"), str(runs)]) == 1
    assert "absent.yaml is missing" in capsys.readouterr().err


def test_two_runs_fail(tmp_path):
    datasheet, runs = fake_run(tmp_path)
    (runs / "RUN_2").mkdir()
    with pytest.raises(check_run.CheckError, match="found 2"):
        check_run.check(datasheet, runs)
