"""Butterfly, write-trip and compare measurements"""

import pytest

from gosmatch.measure import KEYS, STORED, MeasureError, butterfly, conducts, main, read_table, snm, write_trip

from conftest import CASES

VDD = 1.8
STEP = 1e-4


def sweep_up(stop=VDD, step=STEP):
    count = round(stop / step)
    return [index * step for index in range(count + 1)]


def step_butterfly(trip_q, trip_qb):
    """Two ideal inverters: QB falls when Q passes trip_q, Q falls when QB passes trip_qb."""
    forced_q = [(q, VDD if q <= trip_q else 0.0) for q in sweep_up()]
    forced_qb = [(VDD if qb <= trip_qb else 0.0, qb) for qb in sweep_up()]
    return forced_q, forced_qb


def write_table(path, names, columns):
    lines = [" ".join(["v-sweep", *names])]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# Hand values: with ideal inverters the Q-high lobe is the rectangle Q > trip_q, QB < trip_qb,
# so its largest square has the side min(VDD - trip_q, trip_qb); the Q-low lobe likewise
# has min(trip_q, VDD - trip_qb).

def test_step_butterfly_matches_hand_value():
    print("butterfly of ideal inverters tripping at 0.8 V and 0.7 V")
    high, low = butterfly(*step_butterfly(0.8, 0.7))
    assert high == pytest.approx(0.7, abs=2e-4)
    assert low == pytest.approx(0.8, abs=2e-4)


def test_smaller_lobe_is_reported_when_q_high_lobe_is_smaller():
    high, low = butterfly(*step_butterfly(0.8, 0.7))
    assert high < low
    assert snm(*step_butterfly(0.8, 0.7)) == pytest.approx(0.7, abs=2e-4)


def test_smaller_lobe_is_reported_when_q_low_lobe_is_smaller():
    high, low = butterfly(*step_butterfly(1.0, 1.1))
    assert high == pytest.approx(0.8, abs=2e-4)
    assert low == pytest.approx(0.7, abs=2e-4)
    assert snm(*step_butterfly(1.0, 1.1)) == pytest.approx(0.7, abs=2e-4)


@pytest.mark.parametrize("trip_qb, below", [(0.299, True), (0.301, False)])
def test_butterfly_just_past_the_hold_limit(trip_qb, below):
    value = snm(*step_butterfly(0.9, trip_qb))
    print(f"trip at {trip_qb} V gives {value * 1e3:.2f} mV")
    assert value == pytest.approx(trip_qb, abs=2e-4)
    assert (value < 0.300) is below


def test_smooth_symmetric_butterfly_has_equal_lobes():
    def inverter(x):
        return VDD / (1 + pow(2.718281828, 40 * (x - VDD / 2)))
    forced_q = [(q, inverter(q)) for q in sweep_up(step=1e-3)]
    forced_qb = [(inverter(qb), qb) for qb in sweep_up(step=1e-3)]
    high, low = butterfly(forced_q, forced_qb)
    assert high == pytest.approx(low, rel=1e-3)
    assert 0.5 < high < VDD / 2


def test_closed_lobe_is_negative():
    forced_q = [(q, VDD if q <= 0.9 else 0.0) for q in sweep_up()]
    forced_qb = [(VDD - 0.5 * qb, qb) for qb in sweep_up()]
    high, low = butterfly(forced_q, forced_qb)
    print(f"monostable cell: lobes {high:.4f} V and {low:.4f} V")
    assert low <= 0 < high
    assert snm(forced_q, forced_qb) <= 0


def test_curve_that_turns_back_is_refused():
    forced_q, forced_qb = step_butterfly(0.8, 0.7)
    forced_q[500] = (forced_q[400][0], VDD)
    with pytest.raises(MeasureError, match="not a falling transfer curve"):
        butterfly(forced_q, forced_qb)


def write_sweep(trip, start=VDD, stop=-0.3, step=STEP):
    count = round((start - stop) / step)
    swept = [start - index * step for index in range(count + 1)]
    high = [VDD if volts > trip else 0.0 for volts in swept]
    low = [VDD - value for value in high]
    return swept, high, low


def test_write_trip_matches_hand_value():
    print("ideal latch that flips at a bit line of 0.437 V")
    assert write_trip(*write_sweep(0.437)) == pytest.approx(0.437, abs=1e-4)


@pytest.mark.parametrize("trip, below", [(0.149, True), (0.151, False)])
def test_write_trip_just_past_the_margin_limit(trip, below):
    value = write_trip(*write_sweep(trip))
    assert value == pytest.approx(trip, abs=1e-4)
    assert (value < 0.150) is below


def test_write_trip_that_never_flips_is_an_error():
    with pytest.raises(MeasureError, match="never flipped"):
        write_trip(*write_sweep(-0.5))


@pytest.mark.parametrize("trip, refused", [(-0.3005, True), (-0.2995, False)])
def test_write_trip_just_past_the_end_of_the_sweep_is_an_error(trip, refused):
    print(f"latch that flips at {trip} V on a sweep that ends at -0.3 V")
    if refused:
        with pytest.raises(MeasureError, match="never flipped"):
            write_trip(*write_sweep(trip))
    else:
        assert write_trip(*write_sweep(trip)) == pytest.approx(trip, abs=1e-4)


def test_write_trip_from_the_wrong_state_is_an_error():
    swept, high, low = write_sweep(0.4)
    with pytest.raises(MeasureError, match="does not start"):
        write_trip(swept, low, high)


def test_write_trip_swept_upwards_is_an_error():
    swept, high, low = write_sweep(0.4)
    with pytest.raises(MeasureError, match="swept down"):
        write_trip(swept[::-1], high[::-1], low[::-1])


def printed_figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def write_latch(folder, name, trip_bl, trip_blb):
    swept, q_a, qb_a = write_sweep(trip_bl)
    _, qb_b, q_b = write_sweep(trip_blb)
    write_table(folder / f"{name}.txt", ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"], [swept, q_a, qb_a, q_b, qb_b])


# the smallest of the four trips in each place: X through BL, X through BLB, Y through BL, Y through BLB
@pytest.mark.parametrize("trips", [(0.40, 0.50, 0.55, 0.60), (0.50, 0.40, 0.60, 0.55),
                                   (0.55, 0.60, 0.40, 0.50), (0.60, 0.55, 0.50, 0.40)])
def test_write_margin_is_the_smallest_of_both_latches_and_directions(tmp_path, capsys, trips):
    write_latch(tmp_path, "write_x", *trips[:2])
    write_latch(tmp_path, "write_y", *trips[2:])
    assert main(["write", str(tmp_path), "write_x", "write_y"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    print(f"write trips of X and Y at {trips} V give a margin of {printed['write_margin_mv']} mV")
    names = ["write_x_bl_trip_mv", "write_x_blb_trip_mv", "write_y_bl_trip_mv", "write_y_blb_trip_mv"]
    for name, trip in zip(names, trips):
        assert float(printed[name]) == pytest.approx(trip * 1e3, abs=0.1)
    assert float(printed["write_margin_mv"]) == pytest.approx(400, abs=0.1)


def write_butterfly(folder, name, trip_q, trip_qb):
    forced_q, forced_qb = step_butterfly(trip_q, trip_qb)
    for suffix, points in (("q", forced_q), ("qb", forced_qb)):
        q, qb = zip(*points)
        write_table(folder / f"{name}_{suffix}.txt", ["v(xdut.q)", "v(xdut.qb)"], [sweep_up(), q, qb])


def test_command_line_prints_every_butterfly_and_the_change(tmp_path, capsys):
    write_butterfly(tmp_path, "hold", 0.8, 0.7)
    write_butterfly(tmp_path, "read", 0.8, 0.35)
    assert main(["snm", str(tmp_path), "hold", "read", "--against", "hold"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["hold_snm_mv"]) == pytest.approx(700, abs=0.2)
    assert float(printed["read_snm_mv"]) == pytest.approx(350, abs=0.2)
    assert float(printed["read_change_pct"]) == pytest.approx(-50, abs=0.1)


# Hand values: trips of 0.8 and 0.7 V give lobes of 0.7 and 0.8 V, trips of 0.9 and 0.9 V two lobes of 0.9 V.
@pytest.mark.parametrize("trips_x, trips_y, snm_x, snm_y", [((0.8, 0.7), (0.9, 0.9), 700, 900),
                                                            ((0.9, 0.9), (0.8, 0.7), 900, 700)])
def test_worse_latch_is_the_hold_figure(tmp_path, capsys, trips_x, trips_y, snm_x, snm_y):
    write_butterfly(tmp_path, "hold_x", *trips_x)
    write_butterfly(tmp_path, "hold_y", *trips_y)
    assert main(["snm", str(tmp_path), "hold_x", "hold_y", "--worst", "hold"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    print(f"latch X tripping at {trips_x} V and Y at {trips_y} V give a hold SNM of {printed['hold_snm_mv']} mV")
    assert float(printed["hold_x_snm_mv"]) == pytest.approx(snm_x, abs=0.2)
    assert float(printed["hold_y_snm_mv"]) == pytest.approx(snm_y, abs=0.2)
    assert float(printed["hold_snm_mv"]) == pytest.approx(700, abs=0.2)
    assert list(printed)[-1] == "hold_snm_mv"


@pytest.mark.parametrize("latch", ["hold_x", "hold_y"])
def test_worst_fails_on_a_missing_latch_file(tmp_path, capsys, latch):
    write_butterfly(tmp_path, "hold_x", 0.8, 0.7)
    write_butterfly(tmp_path, "hold_y", 0.9, 0.9)
    (tmp_path / f"{latch}_qb.txt").unlink()
    assert main(["snm", str(tmp_path), "hold_x", "hold_y", "--worst", "hold"]) == 1
    assert f"{latch}_qb.txt: no such data file" in capsys.readouterr().err


@pytest.mark.parametrize("latch", ["hold_x", "hold_y"])
def test_worst_fails_on_a_garbled_latch_file(tmp_path, capsys, latch):
    write_butterfly(tmp_path, "hold_x", 0.8, 0.7)
    write_butterfly(tmp_path, "hold_y", 0.9, 0.9)
    (tmp_path / f"{latch}_q.txt").write_bytes((CASES / "garbled_device.bin").read_bytes())
    data = tmp_path / "snm.data"
    assert main(["snm", str(tmp_path), "hold_x", "hold_y", "--worst", "hold", "--data", str(data)]) == 1
    assert f"{latch}_q.txt" in capsys.readouterr().err
    assert not data.exists()


def test_worst_under_the_name_of_a_butterfly_is_an_error(tmp_path, capsys):
    write_butterfly(tmp_path, "hold", 0.8, 0.7)
    write_butterfly(tmp_path, "hold_y", 0.9, 0.9)
    assert main(["snm", str(tmp_path), "hold", "hold_y", "--worst", "hold"]) == 1
    assert "already the name of a butterfly" in capsys.readouterr().err


@pytest.mark.parametrize("latch", ["write_x", "write_y"])
def test_write_command_fails_on_a_missing_latch_file(tmp_path, capsys, latch):
    write_latch(tmp_path, "write_x", 0.4, 0.5)
    write_latch(tmp_path, "write_y", 0.4, 0.5)
    (tmp_path / f"{latch}.txt").unlink()
    assert main(["write", str(tmp_path), "write_x", "write_y"]) == 1
    assert f"{latch}.txt: no such data file" in capsys.readouterr().err


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    write_butterfly(tmp_path, "hold", 0.8, 0.7)
    (tmp_path / "hold_qb.txt").unlink()
    assert main(["snm", str(tmp_path), "hold"]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_command_line_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "hold_q.txt").write_bytes((CASES / "garbled_device.bin").read_bytes())
    write_butterfly(tmp_path, "spare", 0.8, 0.7)
    (tmp_path / "spare_qb.txt").rename(tmp_path / "hold_qb.txt")
    assert main(["snm", str(tmp_path), "hold"]) == 1
    assert "Error:" in capsys.readouterr().err


def test_table_with_a_text_line_is_refused(tmp_path):
    path = tmp_path / "hold_q.txt"
    write_table(path, ["v(xdut.q)", "v(xdut.qb)"], [[0, 1, 2], [0, 1, 2], [2, 1, 0]])
    path.write_text(path.read_text() + "Error: simulation interrupted\n")
    with pytest.raises(MeasureError, match="line 5"):
        read_table(path, 3)


def test_table_with_too_few_columns_is_refused(tmp_path):
    path = tmp_path / "write.txt"
    write_table(path, ["v(xa.q)"], [[0, 1, 2], [0, 1, 2]])
    with pytest.raises(MeasureError, match="expected 5 columns"):
        read_table(path, 5)


def test_against_an_unknown_butterfly_is_an_error(tmp_path, capsys):
    write_butterfly(tmp_path, "hold", 0.8, 0.7)
    assert main(["snm", str(tmp_path), "hold", "--against", "read"]) == 1
    assert "names no butterfly" in capsys.readouterr().err


def test_data_file_holds_the_printed_values_in_order(tmp_path, capsys):
    write_butterfly(tmp_path, "hold", 0.8, 0.7)
    assert main(["snm", str(tmp_path), "hold", "--data", str(tmp_path / "snm.data")]) == 0
    printed = [line.split(" = ")[1] for line in capsys.readouterr().out.splitlines()]
    assert (tmp_path / "snm.data").read_text().split() == printed
    assert float(printed[-1]) == pytest.approx(700, abs=0.2)


def test_failed_measure_writes_no_data_file(tmp_path):
    assert main(["write", str(tmp_path), "write_x", "--data", str(tmp_path / "write.data")]) == 1
    assert not (tmp_path / "write.data").exists()


@pytest.mark.parametrize("latch", ["write_x", "write_y"])
def test_write_command_fails_on_a_garbled_file(tmp_path, capsys, latch):
    write_latch(tmp_path, "write_x", 0.4, 0.5)
    write_latch(tmp_path, "write_y", 0.4, 0.5)
    lines = (tmp_path / f"{latch}.txt").read_text().splitlines()
    lines[300] = lines[300][:20]
    (tmp_path / f"{latch}.txt").write_text("\n".join(lines) + "\n")
    assert main(["write", str(tmp_path), "write_x", "write_y"]) == 1
    assert f"{latch}.txt: line 301 has" in capsys.readouterr().err


@pytest.mark.parametrize("rows, refused", [(2, True), (3, False)])
def test_table_just_below_its_least_row_count_is_refused(tmp_path, rows, refused):
    print(f"table of {rows} data rows")
    path = tmp_path / "hold_q.txt"
    write_table(path, ["v(xdut.q)", "v(xdut.qb)"], [list(range(rows))] * 3)
    if refused:
        with pytest.raises(MeasureError, match="only 2 data rows"):
            read_table(path, 3)
    else:
        assert len(read_table(path, 3)[0]) == rows


# A Q inverter that never trips leaves a Q-high lobe of exactly 0, one that trips at 0.5 mV a lobe of 0.55 mV.
@pytest.mark.parametrize("trip_qb, refused", [(-0.001, True), (0.0005, False)])
def test_against_a_butterfly_just_short_of_an_open_lobe_is_refused(tmp_path, capsys, trip_qb, refused):
    write_butterfly(tmp_path, "hold", 0.9, trip_qb)
    write_butterfly(tmp_path, "read", 0.9, 0.7)
    assert main(["snm", str(tmp_path), "hold", "read", "--against", "hold"]) == (1 if refused else 0)
    error = capsys.readouterr().err
    print(f"reference Q inverter tripping at {trip_qb * 1e3:.1f} mV: {error.strip() or 'accepted'}")
    assert ("has no open lobe" in error) is refused


@pytest.mark.parametrize("offset, refused", [(0.0, True), (1e-4, False)])
def test_write_trip_just_short_of_the_written_from_state_is_refused(offset, refused):
    print(f"high node {offset * 1e3:.1f} mV above the low node at the first step")
    swept, high, low = write_sweep(0.4)
    high[0] = low[0] + offset
    if refused:
        with pytest.raises(MeasureError, match="does not start"):
            write_trip(swept, high, low)
    else:
        assert write_trip(swept, high, low) == pytest.approx(0.4, abs=1e-4)


# SRCH of an ideal compare run crosses half VDD at 3.025 ns, on a sample of the 5 ps grid
EDGE = 3.025e-9
HELD = ["s1_k1", "s1_km", "s0_k0", "s0_km", "sx_k1", "sx_k0", "sx_km"]


def compare_table(path, discharge=(0.2e-9, 0.2e-9), floor=(0.0, 0.0), hold=None, leak=0.0, word=None,
                  precharged=VDD, stop=8.2e-9, step=5e-12):
    """compare.txt of an ideal run.

    Each open stack (s1_k0, then s0_k1) takes its ML in a straight line from VDD down to its floor,
    through 0.2 VDD the given time after the edge. Each held ML steps to its fraction of VDD and
    then loses leak of VDD every ns. The word's ML follows the (time after the edge, volts) points of word.
    """
    hold = {name: 0.98 for name in HELD} | (hold or {})
    word = word or [(0, VDD), (0.2e-9, 1.5), (5e-9, 1.5)]
    times = [index * step for index in range(round(stop / step) + 1)]

    def falling(seconds, lowest):
        slope = 0.8 * precharged / seconds
        return [precharged if t <= EDGE else max(lowest, precharged - slope * (t - EDGE)) for t in times]

    def word_line(t):
        if t <= EDGE:
            return VDD
        points = [(EDGE + after, volts) for after, volts in word]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    columns = {"v(vdd)": [VDD] * len(times),
               "v(srch)": [min(VDD, max(0.0, (t - 3.0e-9) / 50e-12 * VDD)) for t in times],
               "v(ml_s1_k0)": falling(discharge[0], floor[0]), "v(ml_s0_k1)": falling(discharge[1], floor[1]),
               "v(ml_word)": [word_line(t) for t in times]}
    for name, fraction in hold.items():
        columns[f"v(ml_{name})"] = [VDD if t <= EDGE else (fraction - leak * (t - EDGE) * 1e9) * VDD for t in times]
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in zip(times, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


def compare_figures(folder, capsys, status=0):
    assert main(["compare", str(folder)]) == status
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}, printed.err


def test_compare_stacks_open_for_a_miss_only():
    opened = {(stored, key) for stored in STORED for key in KEYS if conducts(stored, key)}
    print(f"conducting pairs of stored value and key: {sorted(opened)}")
    assert opened == {("1", "0"), ("0", "1")}


def test_compare_figures_match_hand_values(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt", discharge=(0.15e-9, 0.25e-9), hold={"sx_km": 0.96})
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["discharge_s1_k0_ns"] == pytest.approx(0.15, abs=1e-4)
    assert figures["discharge_s0_k1_ns"] == pytest.approx(0.25, abs=1e-4)
    assert figures["hold_s1_k1_pct"] == pytest.approx(98, abs=0.01)
    assert figures["hold_lowest_pct"] == pytest.approx(96, abs=0.01)
    assert figures["word_ml_min_mv"] == pytest.approx(1500, abs=0.01)
    assert figures["word_droop_mv"] == pytest.approx(300, abs=0.01)
    assert figures["word_over_vref_mv"] == pytest.approx(600, abs=0.01)


@pytest.mark.parametrize("discharge", [(0.15e-9, 0.25e-9), (0.25e-9, 0.15e-9)])
def test_compare_worst_discharge_is_the_slower_stack(tmp_path, capsys, discharge):
    compare_table(tmp_path / "compare.txt", discharge=discharge)
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["discharge_worst_ns"] == pytest.approx(0.25, abs=1e-4)


def test_compare_hold_is_read_5_ns_after_the_edge(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt", leak=0.01)
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["hold_lowest_pct"] == pytest.approx(93, abs=0.01)


@pytest.mark.parametrize("hold", [{"s1_k1": 0.93, "sx_km": 0.95}, {"s1_k1": 0.95, "sx_km": 0.93}])
def test_compare_lowest_hold_is_the_lower_case(tmp_path, capsys, hold):
    compare_table(tmp_path / "compare.txt", hold=hold)
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["hold_lowest_pct"] == pytest.approx(93, abs=0.01)


@pytest.mark.parametrize("word", [[(0, VDD), (0.1e-9, 1.2), (0.5e-9, 1.4), (5e-9, 1.4)],
                                  [(0, VDD), (0.1e-9, 1.4), (4e-9, 1.4), (4.5e-9, 1.2), (5e-9, 1.2)]])
def test_compare_word_minimum_is_the_lowest_point(tmp_path, capsys, word):
    compare_table(tmp_path / "compare.txt", word=word)
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["word_ml_min_mv"] == pytest.approx(1200, abs=0.01)
    assert figures["word_droop_mv"] == pytest.approx(600, abs=0.01)
    assert figures["word_over_vref_mv"] == pytest.approx(300, abs=0.01)


@pytest.mark.parametrize("seconds, above", [(0.499e-9, False), (0.501e-9, True)])
def test_compare_discharge_just_past_the_row_limit(tmp_path, capsys, seconds, above):
    compare_table(tmp_path / "compare.txt", discharge=(0.2e-9, seconds))
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["discharge_worst_ns"] == pytest.approx(seconds * 1e9, abs=1e-4)
    assert (figures["discharge_worst_ns"] > 0.5) is above


@pytest.mark.parametrize("fraction, below", [(0.899, True), (0.901, False)])
def test_compare_hold_just_past_the_row_limit(tmp_path, capsys, fraction, below):
    compare_table(tmp_path / "compare.txt", hold={"s0_k0": fraction})
    figures, _ = compare_figures(tmp_path, capsys)
    assert (figures["hold_lowest_pct"] < 90) is below


@pytest.mark.parametrize("margin, below", [(0.099, True), (0.101, False)])
def test_compare_droop_just_past_the_row_limit(tmp_path, capsys, margin, below):
    compare_table(tmp_path / "compare.txt", word=[(0, VDD), (0.2e-9, VDD / 2 + margin), (5e-9, VDD / 2 + margin)])
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["word_over_vref_mv"] == pytest.approx(margin * 1e3, abs=0.01)
    assert (figures["word_over_vref_mv"] < 100) is below


def test_compare_ml_that_reaches_just_below_the_miss_level_is_timed(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt", discharge=(0.3e-9, 4.9e-9), floor=(0.0, 0.199 * VDD))
    figures, _ = compare_figures(tmp_path, capsys)
    assert figures["discharge_worst_ns"] == pytest.approx(4.9, abs=1e-4)


@pytest.mark.parametrize("floor", [0.201 * VDD, VDD])
def test_compare_ml_that_never_falls_prints_the_window_and_fails(tmp_path, capsys, floor):
    compare_table(tmp_path / "compare.txt", floor=(0.0, floor))
    figures, error = compare_figures(tmp_path, capsys, status=1)
    assert figures["discharge_s1_k0_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["discharge_s0_k1_ns"] == pytest.approx(5.0, abs=1e-4)
    assert figures["discharge_worst_ns"] == pytest.approx(5.0, abs=1e-4)
    assert "s0_k1 never fell below 0.2 VDD" in error


def test_compare_failure_writes_no_data_file(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt", floor=(0.3 * VDD, 0.0))
    assert main(["compare", str(tmp_path), "--data", str(tmp_path / "compare.data")]) == 1
    assert not (tmp_path / "compare.data").exists()


def test_compare_data_file_holds_the_printed_values(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt")
    assert main(["compare", str(tmp_path), "--data", str(tmp_path / "compare.data")]) == 0
    printed = [line.split(" = ")[1] for line in capsys.readouterr().out.splitlines()]
    assert (tmp_path / "compare.data").read_text().split() == printed


@pytest.mark.parametrize("level, status", [(0.899 * VDD, 1), (0.901 * VDD, 0)])
def test_compare_ml_not_precharged_is_an_error(tmp_path, capsys, level, status):
    compare_table(tmp_path / "compare.txt", precharged=level)
    _, error = compare_figures(tmp_path, capsys, status=status)
    assert ("was not precharged" in error) is (status == 1)


@pytest.mark.parametrize("stop, status", [(8.02e-9, 1), (8.03e-9, 0)])
def test_compare_run_that_ends_before_the_hold_time_is_an_error(tmp_path, capsys, stop, status):
    compare_table(tmp_path / "compare.txt", stop=stop)
    _, error = compare_figures(tmp_path, capsys, status=status)
    assert ("before the hold level is read" in error) is (status == 1)


def test_compare_without_a_search_edge_is_an_error(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt", stop=3.0e-9)
    _, error = compare_figures(tmp_path, capsys, status=1)
    assert "does not rise through half VDD" in error


def test_compare_fails_on_a_missing_file(tmp_path, capsys):
    _, error = compare_figures(tmp_path, capsys, status=1)
    assert "no such data file" in error


def test_compare_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "compare.txt").write_bytes((CASES / "garbled_device.bin").read_bytes())
    _, error = compare_figures(tmp_path, capsys, status=1)
    assert "Error:" in error


def test_compare_fails_on_a_cut_line(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt")
    lines = (tmp_path / "compare.txt").read_text().splitlines()
    lines[700] = lines[700][:40]
    (tmp_path / "compare.txt").write_text("\n".join(lines) + "\n")
    _, error = compare_figures(tmp_path, capsys, status=1)
    assert "line 701 has" in error


def test_compare_fails_on_a_missing_column(tmp_path, capsys):
    compare_table(tmp_path / "compare.txt")
    lines = [line.rsplit(None, 1)[0] for line in (tmp_path / "compare.txt").read_text().splitlines()]
    (tmp_path / "compare.txt").write_text("\n".join(lines) + "\n")
    _, error = compare_figures(tmp_path, capsys, status=1)
    assert "no column" in error
