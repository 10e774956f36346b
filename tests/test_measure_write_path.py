"""Write-path measurements: readback errors, word-line glitch and setup, latch flips and CLKD delays"""

import pytest

from gosmatch.measure import (STORED, WRITE_BITS, WRITE_HIGH, WRITE_INITIAL, WRITE_LINE_NAMES, WRITE_MAIN,
                              WRITE_REGISTERED, WRITE_WORDS, MeasureError, _settled_at, main, report_write_path,
                              write_path, write_schedule, write_word_columns)

VDD = 1.8
PS = 1e-12
NS = 1e-9
STEP = 10 * PS
RAMP = 40 * PS
END = write_schedule()[-1][0] + 5 * NS

# a design that meets every row: delays after the CLK edge (ps)
GOOD = {"buffer": 80, "registered": 400, "clkd_rise": 700, "clkd_fall": 150, "wl_rise": 250, "wl_fall": 250,
        "flip": 90, "bitline": 150}


def ramp(times, wave):
    """Values of a wave given as (start level, [(time, new level)]), each edge a linear ramp centred on its time."""
    start, edges = wave
    changes, level = [], start
    for time, new in sorted(edges):
        changes.append((time, new - level))
        level = new
    values = []
    for t in times:
        value = start
        for time, change in changes:
            value += change * min(1.0, max(0.0, (t - time + RAMP / 2) / RAMP))
        values.append(value * VDD)
    return values


def steps(edges, start):
    return start, edges


def line_levels(we, data):
    """(BLX, BLBX, BLY, BLBY) of each bit as the drivers force them: D1, !D1, D0, !D0 with WE high, else high."""
    levels = []
    for value in data:
        d1, d0 = STORED[value]
        levels.append((d1, 1 - d1, d0, 1 - d0) if we else (1, 1, 1, 1))
    return levels


def waves(delays=None, glitch=None, stuck=None, early=None, late_line=None, dip=None):
    """Main and word tables of a run. glitch = (cycle, word, height in parts of VDD) lifts an unaddressed
    word line in the middle of a CLK high; stuck = (word, bit, node) leaves a latch as it was; early =
    (cycle, ps) opens that cycle's word line this much before the registered inputs settle; late_line =
    (cycle, line, ps) moves that bit line this much after the word line opens; dip = (cycle, line, depth
    in parts of VDD, ps) pulls a bit line that stays high down for 40 ps, ending this much before the word
    line opens."""
    d = {name: value * PS for name, value in (delays or GOOD).items()}
    times = [i * STEP for i in range(int(END / STEP) + 1)]
    schedule = write_schedule()
    rises = [edge + d["buffer"] for edge, *_ in schedule]
    falls = [r + WRITE_HIGH for r in rises]
    clk = [(r, 1) for r in rises] + [(f, 0) for f in falls]
    clkd = [(r + d["clkd_rise"], 1) for r in rises] + [(f + d["clkd_fall"], 0) for f in falls]
    main_table = {"time": times, "v(vdd)": [VDD] * len(times), "v(clk)": ramp(times, steps(clk, 0)),
                  "v(clkd)": ramp(times, steps(clkd, 0))}

    # registered inputs: true and complement of WE and the address, switching after each rising edge
    registered = {name: [] for name in WRITE_REGISTERED}
    for k, (edge, we, address, _) in enumerate(schedule):
        t = rises[k] + d["registered"]
        values = {"wer": we}
        for i in range(3):
            values[f"a{i}"] = (address >> i) & 1
            values[f"a{i}b"] = 1 - ((address >> i) & 1)
        for name, value in values.items():
            registered[name].append((t, value))
    for name in WRITE_REGISTERED:
        start = 1 if name.endswith("b") else 0
        main_table[f"v({name})"] = ramp(times, steps(registered[name], start))

    # word lines open on CLKD and close after CLK falls
    lines = {w: [] for w in range(WRITE_WORDS)}
    opens = {}
    for k, (edge, we, address, _) in enumerate(schedule):
        if we:
            opened = rises[k] + d["clkd_rise"] + d["wl_rise"]
            if early and early[0] == k:
                opened = rises[k] + d["registered"] + RAMP / 2 - early[1] * PS
            opens[k] = opened
            lines[address] += [(opened, 1), (falls[k] + d["clkd_fall"] + d["wl_fall"], 0)]
    for w in range(WRITE_WORDS):
        main_table[f"v(wl{w})"] = ramp(times, steps(lines[w], 0))
    if glitch:
        cycle, word, height = glitch
        middle = rises[cycle] + WRITE_HIGH / 2
        column = main_table[f"v(wl{word})"]
        for i, t in enumerate(times):
            if abs(t - middle) < 100 * PS:
                column[i] = max(column[i], height * VDD)

    # bit lines follow the registered data, and are all high while WE is low
    for bit in range(WRITE_BITS):
        for n, name in enumerate(WRITE_LINE_NAMES):
            line = f"{name}{bit}"
            edges, level, pulls = [], 1, []
            for k, (edge, we, address, data) in enumerate(schedule):
                new = line_levels(we, data)[bit][n]
                t = rises[k] + d["registered"] + d["bitline"]
                if late_line and late_line[:2] == (k, line):
                    t = opens[k] + late_line[2] * PS
                if new != level:
                    edges.append((t, new))
                level = new
                if dip and dip[:2] == (k, line):
                    assert new == 1 and line_levels(schedule[k - 1][1], schedule[k - 1][3])[bit][n] == 1
                    pulls.append(opens[k] - dip[3] * PS)
            column = ramp(times, steps(edges, 1))
            for end in pulls:
                for i, t in enumerate(times):
                    if end - 40 * PS <= t <= end:
                        column[i] = min(column[i], (1 - dip[2]) * VDD)
            main_table[f"v({line})"] = column

    # latches flip a fixed time after their word line opens
    words = []
    for w in range(WRITE_WORDS):
        table = {"time": times}
        for b in range(WRITE_BITS):
            for n, node in enumerate(("d1", "d0")):
                edges = []
                for k, (edge, we, address, data) in enumerate(schedule):
                    if we and address == w and (w, b, node) != stuck:
                        edges.append((opens[k] + d["flip"], STORED[data[b]][n]))
                table[f"{node}_{w}_{b}"] = ramp(times, steps(edges, WRITE_INITIAL[n]))
        words.append(table)
    return main_table, words


def test_a_good_run_meets_every_row_with_its_own_delays():
    figures = write_path(*waves())
    assert figures["write_errors"] == "0"
    assert float(figures["wordline_glitch_pct"]) == 0
    # hand calculation: WL at 10 % comes 0.7 + 0.25 ns after CLK less 0.4 of its 40 ps ramp; the last
    # registered input reaches 90 % at 0.4 ns plus 0.4 of its ramp
    assert float(figures["wordline_setup_ns"]) == pytest.approx(0.95 - 0.016 - 0.416, abs=0.011)
    assert float(figures["write_time_ns"]) == pytest.approx(0.09, abs=0.011)
    assert float(figures["clkd_rise_ns"]) == pytest.approx(0.7, abs=0.011)
    assert float(figures["clkd_fall_ns"]) == pytest.approx(0.15, abs=0.011)
    # slack: CLK falls 2.5 ns after it rises; the last flip comes 0.95 + 0.09 ns after the rise
    assert float(figures["write_slack_ns"]) == pytest.approx(2.5 - 0.95 - 0.09, abs=0.011)
    # the last bit line is within 10 % of VDD of its level at 0.4 + 0.15 ns plus 0.4 of its ramp
    assert float(figures["bitline_setup_ns"]) == pytest.approx(0.95 - 0.016 - 0.566, abs=0.011)


def test_clkd_delays_are_not_swapped():
    delays = dict(GOOD, clkd_rise=900, clkd_fall=120)
    figures = write_path(*waves(delays))
    assert float(figures["clkd_rise_ns"]) == pytest.approx(0.9, abs=0.011)
    assert float(figures["clkd_fall_ns"]) == pytest.approx(0.12, abs=0.011)


@pytest.mark.parametrize("height, expected", [(0.11, 11.0), (0.09, 9.0)])
def test_a_glitch_just_either_side_of_the_limit_is_reported_as_it_is(height, expected):
    # cycle 2 writes word 2, so word 5 (written in cycle 1) is unaddressed there
    figures = write_path(*waves(glitch=(2, 5, height)))
    assert float(figures["wordline_glitch_pct"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("cycles", [(1, 3), (3, 1)])
def test_the_highest_glitch_is_taken_in_either_order(cycles):
    main_table, words = waves(glitch=(cycles[0], 0, 0.05))
    other, _ = waves(glitch=(cycles[1], 0, 0.15))
    main_table["v(wl0)"] = [max(a, b) for a, b in zip(main_table["v(wl0)"], other["v(wl0)"])]
    assert float(write_path(main_table, words)["wordline_glitch_pct"]) == pytest.approx(15.0, abs=0.01)


def test_the_addressed_word_line_is_no_glitch():
    figures = write_path(*waves(delays=dict(GOOD, wl_fall=100)))
    assert float(figures["wordline_glitch_pct"]) == 0


def test_a_stuck_latch_is_an_error_in_every_later_cycle():
    # word 2 bit 0 is written 0 in cycle 2 (D1 stays 0 from... the initial 1): D1 never falls
    figures = write_path(*waves(stuck=(2, 0, "d1")))
    assert int(figures["write_errors"]) == 3   # read at the end of cycles 2, 3 and 4


def test_a_write_into_an_unaddressed_word_is_an_error():
    main_table, words = waves()
    # word 4 bit 7 D0 falls during cycle 3 though no cycle writes word 4
    times = words[4]["time"]
    edge = write_schedule()[3][0]
    words[4]["d0_4_7"] = [0.0 if t > edge + 1 * NS else v for t, v in zip(times, words[4]["d0_4_7"])]
    assert int(write_path(main_table, words)["write_errors"]) == 2   # cycles 3 and 4


def test_a_latch_left_halfway_is_an_error():
    main_table, words = waves()
    words[0]["d1_0_3"] = [0.7 * VDD] * len(words[0]["time"])
    assert int(write_path(main_table, words)["write_errors"]) == 5


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_the_least_setup_is_taken_in_either_order(order):
    main_table, words = waves(early=(order[0], 30))
    small = float(write_path(main_table, words)["wordline_setup_ns"])
    assert small == pytest.approx(-0.03 - 0.016, abs=0.011)
    other = float(write_path(*waves(early=(order[1], 30)))["wordline_setup_ns"])
    assert other == pytest.approx(small, abs=0.002)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_the_least_bit_line_setup_is_taken_in_either_order(order):
    # bit 1 is written 0, x and 1, so its BLX falls in cycle 1 and rises in cycle 3; late in one of them
    main_table, words = waves(late_line=(order[0], "blx1", 50))
    small = float(write_path(main_table, words)["bitline_setup_ns"])
    # the line's edge is centred 50 ps after the word line's and settles 0.4 of a ramp later, while the word
    # line is at 10 % 0.4 of a ramp before its centre
    assert small == pytest.approx(-0.05 - 0.016 - 0.016, abs=0.005)
    other = float(write_path(*waves(late_line=(order[1], "blx1", 50)))["bitline_setup_ns"])
    assert other == pytest.approx(small, abs=0.002)


@pytest.mark.parametrize("depth, moved", [(0.11, True), (0.09, False)])
def test_a_bit_line_dip_just_either_side_of_the_settling_band(depth, moved):
    # bit 1 is written 0 and then x, so its BLBX stays high through cycle 2
    main_table, words = waves(dip=(2, "blbx1", depth, 20))
    setup = float(write_path(main_table, words)["bitline_setup_ns"])
    if moved:
        # the dip ends 20 ps before the centre of the word line's edge, which is at 10 % 16 ps earlier
        assert setup == pytest.approx(0.02 - 0.016, abs=0.011)
    else:
        assert setup == pytest.approx(0.95 - 0.016 - 0.566, abs=0.011)


def test_a_bit_line_dip_after_the_word_line_opens_is_the_write_and_not_setup():
    # the cell's own pull on a line once its word line is open: a dip of 0.3 VDD from 10 to 50 ps after the
    # centre of the word line's edge
    figures = write_path(*waves(dip=(2, "blbx1", 0.3, -50)))
    assert float(figures["bitline_setup_ns"]) == pytest.approx(0.95 - 0.016 - 0.566, abs=0.011)


def test_a_bit_line_still_moving_when_the_word_line_opens_counts_from_its_arrival():
    # 200 ps late: the line's edge is centred 200 ps after the word line's, and is within 10 % 16 ps later
    figures = write_path(*waves(late_line=(2, "bly0", 200)))
    assert float(figures["bitline_setup_ns"]) == pytest.approx(-0.2 - 0.016 - 0.016, abs=0.005)


def test_a_word_line_that_never_opens_fails():
    main_table, words = waves()
    main_table["v(wl5)"] = [0.0] * len(main_table["time"])
    with pytest.raises(MeasureError, match="WL\\[5\\] does not rise"):
        write_path(main_table, words)


def test_a_dead_supply_fails():
    main_table, words = waves()
    main_table["v(vdd)"] = [0.0] * len(main_table["time"])
    with pytest.raises(MeasureError, match="VDD"):
        write_path(main_table, words)


def _write(folder, main_table, words):
    def dump(path, table, columns):
        lines = [" ".join(columns)]
        for i in range(len(table["time"])):
            lines.append(" ".join(f"{table[c][i]:.6e}" for c in columns))
        path.write_text("\n".join(lines) + "\n")
    dump(folder / "write_path.txt", main_table, WRITE_MAIN)
    for w in range(WRITE_WORDS):
        dump(folder / f"write_path_word{w}.txt", words[w], write_word_columns(w))


def test_the_files_of_a_run_are_read(tmp_path, capsys):
    _write(tmp_path, *waves())
    assert main(["write_path", str(tmp_path)]) == 0
    assert "write_errors = 0" in capsys.readouterr().out


def test_a_missing_word_file_fails(tmp_path, capsys):
    _write(tmp_path, *waves())
    (tmp_path / "write_path_word6.txt").unlink()
    assert main(["write_path", str(tmp_path)]) == 1
    assert "write_path_word6.txt: no such data file" in capsys.readouterr().err


def test_a_garbled_line_fails(tmp_path):
    _write(tmp_path, *waves())
    path = tmp_path / "write_path.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 41 is not numeric"):
        report_write_path(tmp_path)


def test_a_missing_column_fails(tmp_path):
    main_table, words = waves()
    del words[3]["d0_3_4"]
    columns = [c for c in write_word_columns(3) if c != "d0_3_4"]
    _write(tmp_path, main_table, words[:3] + [dict(words[3], d0_3_4=words[3]["d1_3_4"])] + words[4:])
    path = tmp_path / "write_path_word3.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [header.index(c) for c in columns]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="no column d0_3_4"):
        report_write_path(tmp_path)


def test_a_bit_line_that_never_comes_to_its_level_fails():
    # a line still 0.5 VDD from the level when the word line opens, and never nearer than that by CLK's fall
    times = [i * STEP for i in range(101)]
    values = [VDD] * len(times)
    with pytest.raises(MeasureError, match="does not come within 0.1800 V of 0.9000 V"):
        _settled_at(times, values, 0.5 * VDD, 0.0, 0.4 * NS, 0.9 * NS, 0.1 * VDD)


def test_a_bit_line_level_is_read_before_the_word_line_and_after_it_only_if_late():
    times = [i * STEP for i in range(101)]
    # a step from 0 to VDD between the samples at 0.29 and 0.30 ns, read as a linear ramp that reaches
    # 90 % of VDD 9 ps in: settled then, before a word line at 0.5 ns
    values = [0.0 if t < 0.3 * NS else VDD for t in times]
    assert _settled_at(times, values, VDD, 0.0, 0.5 * NS, 0.9 * NS, 0.1 * VDD) == pytest.approx(0.29 * NS + 0.9 * STEP)
    # the same step at 0.7 ns comes after a word line at 0.5 ns and counts from its arrival
    values = [0.0 if t < 0.7 * NS else VDD for t in times]
    assert _settled_at(times, values, VDD, 0.0, 0.5 * NS, 0.9 * NS, 0.1 * VDD) == pytest.approx(0.69 * NS + 0.9 * STEP)
    # a line that stays at its level has nothing to wait for
    assert _settled_at(times, [VDD] * len(times), VDD, 0.0, 0.5 * NS, 0.9 * NS, 0.1 * VDD) is None
