"""Read SNM study report"""

import pytest

from gosmatch.study import StudyError, collect, corners, main

HAND = {"hold_snm_mv": 600.0, "read8_snm_mv": 600.0, "read8_change_pct": 0.0, "read6_snm_mv": 400.0, "read6_change_pct": -33.333}


def fake_runs(folder, figures=HAND, skip=None):
    """One run folder per locked corner, with step butterflies and the logs of the bench."""
    for index, (name, *_) in enumerate(corners()):
        if name == skip:
            continue
        run = folder / name
        run.mkdir(parents=True)
        values = dict(figures) | {"read6_snm_mv": figures["read6_snm_mv"] - index}
        (run / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
        (run / "run.log").write_text("Circuit: tb_read_snm\nread8_current_ua = 2.9e+02\n")
        for butterfly in ("hold", "read8", "read6"):
            for forced in ("q", "qb"):
                rows = [f"{volts:.4f} {volts:.4f} {1.8 - volts:.4f}" for volts in (0.0, 0.9, 1.8)]
                (run / f"{butterfly}_{forced}.txt").write_text("v-sweep v(x8.q) v(x8.qb)\n" + "\n".join(rows) + "\n")
    return folder


def test_every_locked_corner_is_collected(tmp_path):
    rows = collect(fake_runs(tmp_path))
    assert [row["corner"] for row in rows] == [name for name, *_ in corners()]
    assert rows[2]["read6_snm_mv"] == pytest.approx(398.0)


def test_report_names_the_smallest_6t_corner_and_the_run(tmp_path):
    runs = fake_runs(tmp_path / "runs")
    assert main([str(runs), str(tmp_path / "out"), "--run", "test run"]) == 0
    text = (tmp_path / "out" / "read_snm.md").read_text()
    last = corners()[-1][0]
    print(text)
    assert f"smallest at {last} ({400 - len(corners()) + 1:.1f} mV)" in text
    assert "this copy was made by the run of test run" in text
    assert "within the project's 1% row" in text
    assert (tmp_path / "out" / "read_snm.png").stat().st_size > 1000


def test_change_past_one_percent_is_reported_as_outside(tmp_path):
    runs = fake_runs(tmp_path / "runs", HAND | {"read8_snm_mv": 594.0, "read8_change_pct": -1.01})
    assert main([str(runs), str(tmp_path / "out"), "--run", "test run"]) == 0
    assert "outside the project's 1% row" in (tmp_path / "out" / "read_snm.md").read_text()


def test_missing_corner_fails(tmp_path):
    with pytest.raises(StudyError, match="no run at corner ss_hot"):
        collect(fake_runs(tmp_path, skip="ss_hot"))


def test_missing_figure_fails(tmp_path):
    runs = fake_runs(tmp_path)
    log = runs / "tt" / "post.log"
    log.write_text(log.read_text().replace("read6_snm_mv", "read6_lobe_mv"))
    with pytest.raises(StudyError, match="read6_snm_mv not printed"):
        collect(runs)


def test_garbled_figure_fails(tmp_path, capsys):
    runs = fake_runs(tmp_path / "runs")
    log = runs / "tt" / "post.log"
    log.write_text(log.read_text().replace("hold_snm_mv = 600.0", "hold_snm_mv = 6x0"))
    assert main([str(runs), str(tmp_path / "out"), "--run", "test run"]) == 1
    assert "hold_snm_mv is not a number" in capsys.readouterr().err
    assert not (tmp_path / "out" / "read_snm.md").exists()


def test_missing_butterfly_data_fails(tmp_path, capsys):
    runs = fake_runs(tmp_path / "runs")
    (runs / "tt" / "read6_qb.txt").unlink()
    assert main([str(runs), str(tmp_path / "out"), "--run", "test run"]) == 1
    assert "no such data file" in capsys.readouterr().err
