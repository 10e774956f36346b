"""Keeper and precharge measurements on made-up waveforms"""

import pytest

from gosmatch.measure import (KEEPER_COLUMNS, KEEPER_HOLD, KEEPER_HOLD_COLUMNS, KEEPER_OP_COLUMNS, KEEPER_STATES,
                              MeasureError, keeper_hold, keeper_miss, report_keeper, report_keeper_hold)

VDD = 1.8
STEP = 10e-12
END = 6.5e-9


def ramp(time, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    if time <= start:
        return low
    if time >= stop:
        return high
    return low + (high - low) * (time - start) / (stop - start)


def miss_run(fall=0.25e-9, floor=0.0, pclk_top=VDD, level=0.98, ml_stop=None, step=STEP):
    """One evaluation with a miss: the CLK source's 50 % point at 1.025 ns, PCLK at 90 % at 1.28 ns,
    SLB0 at 50 % at 1.775 ns, ML falling from 1.8 ns to floor over fall (to 0.2 VDD at 1.8 ns + 0.8 fall
    when floor is 0) and precharged from 3.6 ns to level by 5 ns."""
    times = [index * step for index in range(round(END / step) + 1)]
    table = {name: [] for name in KEEPER_COLUMNS}
    for time in times:
        clock = ramp(time, 1e-9, 1.05e-9, 0, VDD) if time < 3.5e-9 else (
            ramp(time, 3.5e-9, 3.55e-9, VDD, 0) if time < 6e-9 else ramp(time, 6e-9, 6.05e-9, 0, VDD))
        pclk = ramp(time, 1.1e-9, 1.3e-9, 0, pclk_top) if time < 3.6e-9 else ramp(time, 3.6e-9, 3.7e-9, pclk_top, 0)
        line = ramp(time, 1.75e-9, 1.8e-9, 0, VDD) if time < 4.25e-9 else ramp(time, 4.25e-9, 4.3e-9, VDD, 0)
        stop = ml_stop or (1.8e-9 + fall)
        if time < 3.6e-9:
            ml = ramp(time, 1.8e-9, stop, VDD, floor * VDD)
        else:
            ml = ramp(time, 3.6e-9, 5e-9, floor * VDD, level * VDD)
        for name, value in zip(KEEPER_COLUMNS, (time, VDD, clock, pclk, line, ml, 1.4)):
            table[name].append(value)
    return table


# at 5 ps a time point falls on every half-VDD crossing of the CLK source
@pytest.mark.parametrize("step", [STEP, 5e-12])
def test_miss_figures_match_the_waveforms(capsys, step):
    figures = keeper_miss(miss_run(0.25e-9, step=step), miss_run(0.24e-9, step=step), miss_run(0.23e-9, step=step))
    with capsys.disabled():
        print(f"\nkeeper miss on made-up runs: {figures}")
    assert float(figures["precharge_delay_ns"]) == pytest.approx(0.255, abs=1e-4)
    assert float(figures["precharge_level_pct"]) == pytest.approx(98.0, abs=0.01)
    assert float(figures["miss_on_ns"]) == pytest.approx(0.225, abs=1e-4)
    assert float(figures["miss_off_ns"]) == pytest.approx(0.217, abs=1e-4)
    assert float(figures["keeper_miss_pct"]) == pytest.approx((0.225 / 0.217 - 1) * 100, abs=0.01)
    assert float(figures["kpr_v"]) == pytest.approx(1.4)
    assert float(figures["miss_cut_ns"]) == pytest.approx(0.209, abs=1e-4)
    assert float(figures["keeper_line_pct"]) == pytest.approx((0.225 / 0.209 - 1) * 100, abs=0.01)


def test_a_faster_miss_with_the_keeper_gives_a_negative_slowing():
    figures = keeper_miss(miss_run(0.24e-9), miss_run(0.25e-9), miss_run(0.25e-9))
    assert float(figures["keeper_miss_pct"]) == pytest.approx((0.217 / 0.225 - 1) * 100, abs=0.01)
    assert float(figures["keeper_line_pct"]) == pytest.approx((0.217 / 0.225 - 1) * 100, abs=0.01)


def test_a_miss_that_stops_just_above_the_floor_fails():
    with pytest.raises(MeasureError, match="above 0.1 VDD"):
        keeper_miss(miss_run(floor=0.11), miss_run(), miss_run())


def test_a_miss_that_stops_just_under_the_floor_passes():
    keeper_miss(miss_run(floor=0.09), miss_run(floor=0.09), miss_run(floor=0.09))


def test_a_miss_that_never_reaches_the_level_fails():
    with pytest.raises(MeasureError, match="ML does not fall"):
        keeper_miss(miss_run(), miss_run(), miss_run(ml_stop=20e-9))


def test_a_gate_that_stops_short_of_90_percent_fails():
    with pytest.raises(MeasureError, match="PCLK does not rise"):
        keeper_miss(miss_run(pclk_top=0.89 * VDD), miss_run(), miss_run())


def test_a_moving_supply_fails():
    run = miss_run()
    run["v(vdd)"][100] = 1.7
    with pytest.raises(MeasureError, match="VDD moves"):
        keeper_miss(run, miss_run(), miss_run())


# the hold bench

def point(ml, current, kpr=1.4, state=0.0):
    values = {"v(vdd)": VDD, "v(ml)": ml, "v(kpr)": kpr, "i(vmlf)": current}
    values.update({name: state for name in KEEPER_STATES})
    return values


def hold_run(dip_at, dip, end=1.05e-9 + KEEPER_HOLD + 0.5e-9):
    """ML at VDD with one dip to dip (parts of VDD) at dip_at, on a 10 ns grid after the clock."""
    times = [0, 1e-9, 1.05e-9] + [1.05e-9 + index * 10e-9 for index in range(1, int((end - 1.05e-9) / 10e-9) + 1)]
    table = {name: [] for name in KEEPER_HOLD_COLUMNS}
    for time in times:
        ml = dip * VDD if abs(time - dip_at) < 5e-9 else VDD
        for name, value in zip(KEEPER_HOLD_COLUMNS, (time, VDD, ramp(time, 1e-9, 1.05e-9, 0, VDD), ml, 1.4)):
            table[name].append(value)
    return table


POINTS = (point(VDD, -3e-12), point(0.9 * VDD, 5e-12), point(0.9 * VDD, -7e-12))


def test_hold_figures_match_the_points(capsys):
    figures = keeper_hold(*POINTS, hold_run(5e-6, 0.97), hold_run(15e-6, 0.5))
    with capsys.disabled():
        print(f"\nkeeper hold on made-up runs: {figures}")
    assert float(figures["leak_pa"]) == pytest.approx(3.0)
    assert float(figures["keep_pa"]) == pytest.approx(12.0)
    assert float(figures["keeper_ratio"]) == pytest.approx(4.0)
    assert float(figures["hold_on_pct"]) == pytest.approx(97.0)
    assert float(figures["hold_off_pct"]) == pytest.approx(50.0)


@pytest.mark.parametrize("early, late", [(0.6, 0.8), (0.8, 0.6)])
def test_the_lowest_level_is_found_early_or_late(early, late):
    run = hold_run(5e-6, early)
    later = hold_run(15e-6, late)
    run["v(ml)"] = [min(a, b) for a, b in zip(run["v(ml)"], later["v(ml)"])]
    figures = keeper_hold(*POINTS, run, run)
    assert float(figures["hold_on_pct"]) == pytest.approx(60.0)


def test_a_run_shorter_than_the_hold_fails():
    with pytest.raises(MeasureError, match="before"):
        keeper_hold(*POINTS, hold_run(5e-6, 0.97, end=20e-6), hold_run(5e-6, 0.97))


def test_a_keeper_that_gives_no_current_fails():
    with pytest.raises(MeasureError, match="no current"):
        keeper_hold(point(VDD, -3e-12), point(0.9 * VDD, -7e-12), point(0.9 * VDD, -7e-12),
                    hold_run(5e-6, 0.97), hold_run(5e-6, 0.97))


def test_an_ml_that_draws_nothing_fails():
    with pytest.raises(MeasureError, match="no leakage"):
        keeper_hold(point(VDD, 1e-12), *POINTS[1:], hold_run(5e-6, 0.97), hold_run(5e-6, 0.97))


@pytest.mark.parametrize("level, fails", [(0.9 * VDD + 0.0019, True), (0.9 * VDD + 0.0017, False)])
def test_the_held_level_is_checked(level, fails):
    points = (POINTS[0], point(level, 5e-12), POINTS[2])
    if fails:
        with pytest.raises(MeasureError, match="not at 0.9 VDD"):
            keeper_hold(*points, hold_run(5e-6, 0.97), hold_run(5e-6, 0.97))
    else:
        keeper_hold(*points, hold_run(5e-6, 0.97), hold_run(5e-6, 0.97))


@pytest.mark.parametrize("level, fails", [(VDD - 0.0019, True), (VDD - 0.0017, False)])
def test_the_leakage_level_is_checked(level, fails):
    points = (point(level, -3e-12), *POINTS[1:])
    if fails:
        with pytest.raises(MeasureError, match="for the leakage, not at VDD"):
            keeper_hold(*points, hold_run(5e-6, 0.97), hold_run(5e-6, 0.97))
    else:
        keeper_hold(*points, hold_run(5e-6, 0.97), hold_run(5e-6, 0.97))


def write_point(path, values, names=KEEPER_OP_COLUMNS):
    header = "vdd " + " ".join(names)
    row = f"{VDD:.7e} " + " ".join(f"{values[name]:.7e}" for name in names)
    path.write_text(f" {header}\n {row}\n")


def write_run(path, table, names=KEEPER_HOLD_COLUMNS):
    lines = [" " + " ".join(names)]
    for row in zip(*(table[name] for name in names)):
        lines.append(" " + " ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def hold_folder(folder, state=0.0):
    for name, values in zip(("leak", "keep", "free"), POINTS):
        values = dict(values, **{KEEPER_STATES[3]: state})
        write_point(folder / f"keeper_op_{name}.txt", values)
    for name in ("on", "off"):
        write_run(folder / f"keeper_hold_{name}.txt", hold_run(5e-6, 0.97))


@pytest.mark.parametrize("state, fails", [(0.21 * VDD, True), (0.19 * VDD, False)])
def test_a_latch_that_does_not_hold_x_fails(tmp_path, state, fails):
    hold_folder(tmp_path, state)
    if fails:
        with pytest.raises(MeasureError, match="does not hold X"):
            report_keeper_hold(tmp_path)
    else:
        report_keeper_hold(tmp_path)


def test_a_missing_operating_point_fails(tmp_path):
    hold_folder(tmp_path)
    (tmp_path / "keeper_op_keep.txt").unlink()
    with pytest.raises(MeasureError, match="no such data file"):
        report_keeper_hold(tmp_path)


def test_a_garbled_hold_run_fails(tmp_path):
    hold_folder(tmp_path)
    path = tmp_path / "keeper_hold_off.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        report_keeper_hold(tmp_path)


def test_a_miss_run_without_a_column_fails(tmp_path):
    names = [name for name in KEEPER_COLUMNS if name != "v(pclk)"]
    write_run(tmp_path / "keeper_on.txt", miss_run(), names)
    write_run(tmp_path / "keeper_off.txt", miss_run(), KEEPER_COLUMNS)
    write_run(tmp_path / "keeper_cut.txt", miss_run(), KEEPER_COLUMNS)
    with pytest.raises(MeasureError, match=r"no column v\(pclk\)"):
        report_keeper(tmp_path)
