"""Flip-flop, replica and gate-delay measurements"""

import pytest

from gosmatch.measure import (FLOP_MAIN, FLOP_SEARCHES, FLOP_TRIALS, MeasureError, edge_search, flop, flop_main, main,
                              report_flop, stopped_clock)

VDD = 1.8
PS = 1e-12
NS = 1e-9
RAMP = 20 * PS
PIN = 70 * PS          # source to pin through the two shaping inverters
CLOCK = 2.0 * NS       # the CLK edge that the searches move the D edge about


def waveform(times, start, edges):
    """A wave that starts at level start (0 or 1) and turns over at each edge, crossing half VDD there."""
    values = []
    for t in times:
        level = value = start
        for edge in edges:
            if t <= edge - RAMP / 2:
                break
            if t < edge + RAMP / 2:
                value = level + (1 - 2 * level) * (t - edge + RAMP / 2) / RAMP
                break
            level = value = 1 - level
        values.append(value * VDD)
    return values


# a flip-flop whose CLK rises at 0.6, 2.2 and 3.8 ns and falls at 1.4 and 3.0 ns
DELAYS = {"clock_to_q_rise": 301, "clock_to_q_fall": 277, "replica_rise": 289, "replica_fall": 212,
          "inv_fo4_fall": 61, "inv_fo4_rise": 74, "nand3_a_rise": 81, "nand3_a_fall": 90, "nand3_b_rise": 83,
          "nand3_b_fall": 97, "nand3_c_rise": 86, "nand3_c_fall": 104}


def main_table(delays=None):
    d = {name: value * PS for name, value in (delays or DELAYS).items()}
    times = [i * PS for i in range(5001)]
    ny_edges = []
    for pin, (fall, rise) in (("a", (0.3, 1.0)), ("b", (1.2, 1.9)), ("c", (2.1, 2.8))):
        ny_edges += [fall * NS + d[f"nand3_{pin}_rise"], rise * NS + d[f"nand3_{pin}_fall"]]
    return {
        "time": times,
        "v(vdd)": [VDD] * len(times),
        "v(clk)": waveform(times, 0, [0.6 * NS, 1.4 * NS, 2.2 * NS, 3.0 * NS, 3.8 * NS]),
        "v(d)": waveform(times, 0, [1.4 * NS, 3.0 * NS]),
        "v(q)": waveform(times, 0, [2.2 * NS + d["clock_to_q_rise"], 3.8 * NS + d["clock_to_q_fall"]]),
        "v(qb)": waveform(times, 1, [2.3 * NS, 4.0 * NS]),
        "v(rq)": waveform(times, 0, [0.9 * NS, 1.6 * NS, 2.2 * NS + d["replica_rise"], 3.0 * NS + d["replica_fall"],
                                     4.1 * NS]),
        "v(rqb)": waveform(times, 1, [1.0 * NS, 1.7 * NS]),
        "v(fi)": waveform(times, 0, [0.5 * NS, 1.3 * NS]),
        "v(fo)": waveform(times, 1, [0.5 * NS + d["inv_fo4_fall"], 1.3 * NS + d["inv_fo4_rise"]]),
        "v(na)": waveform(times, 1, [0.3 * NS, 1.0 * NS]),
        "v(nb)": waveform(times, 1, [1.2 * NS, 1.9 * NS]),
        "v(nc)": waveform(times, 1, [2.1 * NS, 2.8 * NS]),
        "v(ny)": waveform(times, 0, ny_edges),
    }


def search(boundary, kind, runs=10, expect=1, passing=None, failing=None):
    """The runs of the bench's bisection on an ideal flip-flop with the given setup or hold time (s)."""
    def passes(edge):
        data = edge + PIN
        clock = CLOCK + PIN
        return clock - data >= boundary if kind == "setup" else data - clock >= boundary

    if kind == "setup":
        good, bad = passing or 1.3 * NS, failing or 2.2 * NS
    else:
        good, bad = passing or 2.6 * NS, failing or 1.6 * NS
    rows, trials = [], [good, bad]
    for number in range(runs):
        if number < 2:
            edge = trials[number]
        else:
            edge = (good + bad) / 2
        ok = passes(edge)
        if number >= 2:
            if ok:
                good = edge
            else:
                bad = edge
        held = (VDD if ok else 0.0) if expect else (0.0 if ok else VDD)
        rows.append((edge, CLOCK + PIN, edge + PIN, held, held, VDD))
    return {name: [row[i] for row in rows] for i, name in enumerate(FLOP_TRIALS)}


def stopped(levels=((1, VDD, VDD), (0, 0.0, 0.0))):
    return {"stop_value": [v for v, _, _ in levels], "stop_high": [h for _, h, _ in levels],
            "stop_low": [l for _, _, l in levels], "stop_supply": [VDD] * len(levels)}


def all_searches(times=None):
    times = times or {"setup_rise": 41 * PS, "setup_fall": 37 * PS, "hold_rise": -12 * PS, "hold_fall": 9 * PS}
    return {name: search(times[name], kind, expect=expect) for name, (_, expect, kind) in FLOP_SEARCHES.items()}


# first run

def test_delays_of_a_known_waveform_are_found():
    found = flop_main(main_table())
    for name, value in DELAYS.items():
        print(f"{name}: {found[name] / PS:.2f} ps, made as {value} ps")
        assert found[name] == pytest.approx(value * PS, abs=0.5 * PS)
    assert found["inv_fo4"] == pytest.approx((61 + 74) / 2 * PS, abs=0.5 * PS)
    assert found["nand3_slowest"] == pytest.approx(104 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("rise, fall", [(301, 277), (277, 301)])
def test_clock_to_q_is_the_slower_edge_in_either_order(rise, fall):
    found = flop_main(main_table(DELAYS | {"clock_to_q_rise": rise, "clock_to_q_fall": fall}))
    assert found["clock_to_q"] == pytest.approx(max(rise, fall) * PS, abs=0.5 * PS)


@pytest.mark.parametrize("slowest", sorted(k for k in DELAYS if k.startswith("nand3")))
def test_slowest_nand_input_is_picked_wherever_it_is(slowest):
    found = flop_main(main_table(DELAYS | {slowest: 150}))
    assert found["nand3_slowest"] == pytest.approx(150 * PS, abs=0.5 * PS)


def test_q_that_rises_only_after_the_next_edge_fails():
    with pytest.raises(MeasureError, match="Q does not rise before the next CLK edge"):
        flop_main(main_table(DELAYS | {"clock_to_q_rise": 1650}))


def test_q_that_never_falls_fails():
    table = main_table()
    table["v(q)"] = waveform(table["time"], 0, [2.5 * NS])
    with pytest.raises(MeasureError, match="Q does not fall"):
        flop_main(table)


def test_run_with_a_missing_clock_edge_fails():
    table = main_table()
    table["v(clk)"] = waveform(table["time"], 0, [0.6 * NS, 1.4 * NS, 2.2 * NS, 3.0 * NS])
    with pytest.raises(MeasureError, match="CLK rises 2 times"):
        flop_main(table)


# searches

@pytest.mark.parametrize("kind, boundary", [("setup", 41 * PS), ("setup", -150 * PS), ("setup", 689 * PS),
                                            ("hold", -12 * PS), ("hold", 520 * PS), ("hold", -389 * PS)])
def test_search_finds_a_known_time_within_its_step(kind, boundary):
    found, step = edge_search(search(boundary, kind), 1, kind)
    print(f"{kind} {boundary / PS:+.1f} ps found as {found / PS:+.3f} ps, step {step / PS:.3f} ps")
    assert step == pytest.approx(0.9 * NS / 2 ** 8)
    assert boundary <= found <= boundary + step


@pytest.mark.parametrize("kind, boundary", [("setup", 701 * PS), ("setup", -201 * PS), ("hold", 601 * PS),
                                            ("hold", -401 * PS)])
def test_time_just_past_the_range_never_flips(kind, boundary):
    with pytest.raises(MeasureError, match="never flips"):
        edge_search(search(boundary, kind), 1, kind)


def test_search_for_a_low_q_reads_the_level_the_other_way():
    found, step = edge_search(search(41 * PS, "setup", expect=0), 0, "setup")
    assert 41 * PS <= found <= 41 * PS + step
    with pytest.raises(MeasureError, match="never flips"):
        edge_search(search(41 * PS, "setup", expect=0), 1, "setup")


def test_run_off_the_middle_of_its_bracket_fails():
    table = search(41 * PS, "setup")
    table["trial"][5] += 2 * PS
    with pytest.raises(MeasureError, match="run 5 .* not at the middle"):
        edge_search(table, 1, "setup")


def test_search_with_a_dead_supply_fails():
    table = search(41 * PS, "setup")
    table["level"][3] = 0.0
    with pytest.raises(MeasureError, match="run 3 reads a supply"):
        edge_search(table, 1, "setup")


@pytest.mark.parametrize("first, second", [(41, 37), (37, 41)])
def test_worst_setup_and_hold_in_either_order(first, second):
    times = {"setup_rise": first * PS, "setup_fall": second * PS, "hold_rise": -first * PS,
             "hold_fall": -second * PS}
    figures = flop(main_table(), all_searches(times), stopped())
    print(figures)
    step = 0.9 * NS / 2 ** 8
    assert 41 * PS <= float(figures["setup_ns"]) * NS <= 41 * PS + step + 1e-13
    assert -37 * PS <= float(figures["hold_ns"]) * NS <= -37 * PS + step + 1e-13


# stopped clock and the whole bench

def test_stopped_clock_counts_each_wrong_read():
    assert stopped_clock(stopped()) == (0, 50.0)
    errors, lead = stopped_clock(stopped(((1, VDD, 0.89), (0, 0.91, 0.0))))
    assert errors == 2 and lead == pytest.approx(-0.01 / VDD * 100)
    errors, lead = stopped_clock(stopped(((1, 0.91, VDD), (0, 0.0, 0.89))))
    assert errors == 0 and lead == pytest.approx(0.01 / VDD * 100)


def test_stopped_clock_with_a_strange_stored_value_fails():
    with pytest.raises(MeasureError, match="stores 0.5"):
        stopped_clock(stopped(((0.5, VDD, VDD), (0, 0.0, 0.0))))


def test_replica_error_compares_like_edges():
    figures = flop(main_table(DELAYS | {"replica_rise": 361, "replica_fall": 100}), all_searches(), stopped())
    assert float(figures["replica_error_pct"]) == pytest.approx((361 / 301 - 1) * 100, abs=0.3)


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


@pytest.fixture
def bench_folder(tmp_path):
    table = main_table()
    write(tmp_path / "flop_main.txt", {name: table[name] for name in FLOP_MAIN})
    for name, searched in all_searches().items():
        write(tmp_path / FLOP_SEARCHES[name][0], {"run": list(range(10)), **searched})
    write(tmp_path / "flop_stopped.txt", {"run": [0, 1], **stopped()})
    return tmp_path


def test_bench_files_give_every_figure(bench_folder, capsys):
    assert main(["flop", str(bench_folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["clock_to_q_ns"]) == pytest.approx(0.301, abs=1e-3)
    assert printed["stopped_errors"] == "0"
    assert set(printed) >= {"setup_ns", "hold_ns", "replica_error_pct", "inv_fo4_ns", "nand3_slowest_ns",
                            "search_step_ps"}


@pytest.mark.parametrize("file", ["flop_main.txt", "flop_hold_fall.txt", "flop_stopped.txt"])
def test_missing_file_fails(bench_folder, capsys, file):
    (bench_folder / file).unlink()
    assert main(["flop", str(bench_folder)]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_garbled_search_line_fails(bench_folder, capsys):
    path = bench_folder / "flop_setup_rise.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["flop", str(bench_folder)]) == 1
    assert "is not numeric" in capsys.readouterr().err


def test_search_file_without_a_column_fails(bench_folder):
    path = bench_folder / "flop_hold_rise.txt"
    path.write_text(path.read_text().replace("late", "lately", 1))
    with pytest.raises(MeasureError, match="no column late"):
        report_flop(bench_folder)
