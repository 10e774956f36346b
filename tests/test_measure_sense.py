"""Offset, reference and kickback measurements"""

import math

import pytest

from gosmatch.measure import SENSE_RUNS, MeasureError, bisection, decision, kickback, main, sense, vref

VDD = 1.8


def figures_of(folder, capsys, command, *extra, status=0):
    assert main([command, str(folder), *extra]) == status
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}, printed.err


# offset

def ideal_search(offset, low=-0.32, high=0.32, halvings=12, supply=VDD):
    """The runs that the bench's bisection makes on an ideal comparator with the given offset."""
    rows = []
    for trial in (low, high):
        rows.append((trial, trial > offset))
    for _ in range(halvings):
        middle = (low + high) / 2
        hit = middle > offset
        rows.append((middle, hit))
        if hit:
            high = middle
        else:
            low = middle
    trials = [trial for trial, _ in rows]
    hits = [supply if hit else 0.0 for _, hit in rows]
    misses = [0.0 if hit else supply for _, hit in rows]
    return trials, hits, misses, [supply] * len(rows)


def write_offset(path, trials, hits, misses, supplies):
    lines = ["run trial hit miss supply"]
    lines += [f"{index} {t:.9e} {h:.7e} {m:.7e} {s:.7e}"
              for index, (t, h, m, s) in enumerate(zip(trials, hits, misses, supplies))]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset", [0.007, -0.007, 0.0, 0.319, -0.319])
def test_bisection_finds_a_known_offset_within_its_bracket(offset):
    found, bracket = bisection(*ideal_search(offset))
    print(f"offset {offset * 1e3:+.3f} mV found as {found * 1e3:+.4f} mV, bracket {bracket * 1e3:.4f} mV")
    assert bracket == pytest.approx(0.64 / 2 ** 12)
    assert abs(found - offset) <= bracket / 2


@pytest.mark.parametrize("offset, phrase", [(0.321, "a miss at the high end"), (-0.321, "a hit at the low end")])
def test_offset_just_past_the_range_never_flips(offset, phrase):
    with pytest.raises(MeasureError, match="never flips") as error:
        bisection(*ideal_search(offset))
    print(error.value)
    assert phrase in str(error.value)


@pytest.mark.parametrize("lead, decided", [(0.5 * VDD, True), (0.5 * VDD - 1e-4, False)])
def test_decision_needs_half_the_supply(lead, decided):
    assert (decision(lead, 0.0, VDD) == "hit") is decided
    assert (decision(0.0, lead, VDD) == "miss") is decided


def test_undecided_run_is_an_error():
    trials, hits, misses, supplies = ideal_search(0.007)
    hits[5], misses[5] = 0.9, 0.85
    with pytest.raises(MeasureError, match="run 5 .* is undecided"):
        bisection(trials, hits, misses, supplies)


def test_run_off_the_middle_of_its_bracket_is_an_error():
    trials, hits, misses, supplies = ideal_search(0.007)
    trials[4] += 1e-4
    with pytest.raises(MeasureError, match="run 4 .* not at the middle"):
        bisection(trials, hits, misses, supplies)


def test_search_without_a_halving_is_an_error():
    trials, hits, misses, supplies = ideal_search(0.007)
    with pytest.raises(MeasureError, match="holds 2 runs"):
        bisection(trials[:2], hits[:2], misses[:2], supplies[:2])


def test_range_that_runs_down_is_an_error():
    trials, hits, misses, supplies = ideal_search(0.007)
    trials[0], trials[1] = trials[1], trials[0]
    with pytest.raises(MeasureError, match="not upwards"):
        bisection(trials, hits, misses, supplies)


def test_offset_command_prints_the_signed_offset(tmp_path, capsys):
    write_offset(tmp_path / "offset.txt", *ideal_search(-0.007))
    figures, _ = figures_of(tmp_path, capsys, "offset")
    assert figures["offset_mv"] == pytest.approx(-7.0, abs=0.08)
    assert figures["offset_bracket_mv"] == pytest.approx(0.15625, abs=1e-4)


def test_offset_command_fails_on_a_missing_file(tmp_path, capsys):
    _, error = figures_of(tmp_path, capsys, "offset", status=1)
    assert "no such data file" in error


def test_offset_command_fails_on_a_garbled_file(tmp_path, capsys):
    write_offset(tmp_path / "offset.txt", *ideal_search(0.007))
    text = (tmp_path / "offset.txt").read_text().splitlines()
    text[6] = text[6].replace("e-", "x-", 1)
    (tmp_path / "offset.txt").write_text("\n".join(text) + "\n")
    _, error = figures_of(tmp_path, capsys, "offset", status=1)
    assert "not numeric" in error


def test_offset_command_fails_on_a_missing_column(tmp_path, capsys):
    write_offset(tmp_path / "offset.txt", *ideal_search(0.007))
    text = (tmp_path / "offset.txt").read_text().replace("supply", "vdd", 1)
    (tmp_path / "offset.txt").write_text(text)
    _, error = figures_of(tmp_path, capsys, "offset", status=1)
    assert "no column supply" in error


# reference

TAU = 300e-9
WAKE = 100e-9


def charging(final=0.9, tau=TAU, stop=5e-6, step=2e-9, supply=VDD):
    """VREF charging from 0 V towards final with one time constant after EN rises at WAKE."""
    times = [index * step for index in range(round(stop / step) + 1)]
    enable = [0.0 if t < WAKE else supply for t in times]
    level = [0.0 if t < WAKE else final * (1 - math.exp(-(t - WAKE) / tau)) for t in times]
    return {"time": times, "v(vdd)": [supply] * len(times), "v(en)": enable, "v(vref)": level}


def ac_point(capacitance=2e-12, resistance=125e3, frequency=1e6):
    return {"ac_frequency": [frequency], "ac_conductance": [1 / resistance],
            "ac_susceptance": [2 * math.pi * frequency * capacitance]}


def test_reference_figures_match_hand_values():
    figures = vref(charging(), ac_point())
    print(figures)
    # within 1 % of the final value after tau ln 100
    assert float(figures["vref_settle_ns"]) == pytest.approx(TAU * math.log(100) * 1e9, abs=2.5)
    assert float(figures["vref_mv"]) == pytest.approx(900, abs=0.01)
    assert float(figures["vref_ratio_pct"]) == pytest.approx(50.0, abs=1e-3)
    assert float(figures["vref_cap_pf"]) == pytest.approx(2.0, rel=1e-4)
    assert float(figures["vref_source_kohm"]) == pytest.approx(125.0, rel=1e-4)


@pytest.mark.parametrize("stop, refused", [(2.2e-6, False), (2.15e-6, True)])
def test_reference_still_moving_at_the_end_is_an_error(stop, refused):
    # over the last tenth of the time after EN rises the level moves 0.093 % of its value in a run to
    # 2.2 us and 0.106 % in a run to 2.15 us
    if refused:
        with pytest.raises(MeasureError, match="not settled"):
            vref(charging(stop=stop), ac_point())
    else:
        vref(charging(stop=stop), ac_point())


def test_reference_without_an_enable_edge_is_an_error():
    table = charging()
    table["v(en)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError, match="EN does not rise"):
        vref(table, ac_point())


@pytest.mark.parametrize("field", ["ac_conductance", "ac_susceptance", "ac_frequency"])
def test_reference_ac_point_that_is_no_rc_is_an_error(field):
    point = ac_point()
    point[field] = [-point[field][0]]
    with pytest.raises(MeasureError, match="no resistance in parallel"):
        vref(charging(), point)


def write_reference(folder, table, point):
    names = ["v(vdd)", "v(en)", "v(vref)"]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{table[name][index]:.9e}" for name in ["time", *names]) for index in range(len(table["time"]))]
    (folder / "vref.txt").write_text("\n".join(lines) + "\n")
    (folder / "vref_ac.txt").write_text("point " + " ".join(point) + "\n0 " +
                                        " ".join(f"{value[0]:.9e}" for value in point.values()) + "\n")


def test_reference_command_prints_every_figure(tmp_path, capsys):
    write_reference(tmp_path, charging(), ac_point())
    figures, _ = figures_of(tmp_path, capsys, "vref")
    assert list(figures) == ["vref_mv", "vref_ratio_pct", "vref_settle_ns", "vref_cap_pf", "vref_source_kohm"]


@pytest.mark.parametrize("name", ["vref.txt", "vref_ac.txt"])
def test_reference_command_fails_on_a_missing_file(tmp_path, capsys, name):
    write_reference(tmp_path, charging(), ac_point())
    (tmp_path / name).unlink()
    _, error = figures_of(tmp_path, capsys, "vref", status=1)
    assert "no such data file" in error


@pytest.mark.parametrize("garble, phrase", [("nan", "not finite"), ("", "values, expected"), ("abc", "not numeric")])
def test_reference_command_fails_on_a_garbled_ac_file(tmp_path, capsys, garble, phrase):
    write_reference(tmp_path, charging(), ac_point())
    path = tmp_path / "vref_ac.txt"
    header, values = path.read_text().splitlines()
    words = values.split()[:-1] + ([garble] if garble else [])
    path.write_text(header + "\n" + " ".join(words) + "\n")
    _, error = figures_of(tmp_path, capsys, "vref", status=1)
    assert phrase in error


def test_reference_command_fails_on_two_ac_points(tmp_path, capsys):
    write_reference(tmp_path, charging(), ac_point())
    path = tmp_path / "vref_ac.txt"
    header, values = path.read_text().splitlines()
    path.write_text("\n".join([header, values, values]) + "\n")
    _, error = figures_of(tmp_path, capsys, "vref", status=1)
    assert "expected one line of values, found 2" in error


# kickback

STARTS = (1e-9, 5e-9, 9e-9)
WIDTH = 2e-9


def kick_run(dips=(0.020, 0.010, 0.015), expected=("HH", "MM", "HM"), delays=None, wrong=(), stop=12.5e-9,
             step=5e-12):
    """Two amplifiers on one VREF: each SAE pulse pulls VREF down by its dip, each amplifier decides
    after its delay (ns from the SAE edge), and the (search, amplifier) pairs in wrong decide the other way."""
    delays = delays or {}
    times = [index * step for index in range(round(stop / step) + 1)]

    def sae(t):
        for start in STARTS:
            if start <= t < start + 50e-12:
                return VDD * (t - start) / 50e-12
            if start + 50e-12 <= t < start + WIDTH:
                return VDD
            if start + WIDTH <= t < start + WIDTH + 50e-12:
                return VDD * (1 - (t - start - WIDTH) / 50e-12)
        return 0.0

    def reference(t):
        for start, dip in zip(STARTS, dips):
            edge = start + 25e-12
            if edge <= t < start + WIDTH:
                return 0.9 - dip * min(1.0, (t - edge) / 0.5e-9)
        return 0.9

    table = {"time": times, "v(vdd)": [VDD] * len(times), "v(sae)": [sae(t) for t in times],
             "v(vref)": [reference(t) for t in times]}
    for index in range(len(expected[0])):
        hit, miss = [], []
        for t in times:
            level_hit = level_miss = 0.0
            for search, (start, pattern) in enumerate(zip(STARTS, expected)):
                edge = start + 25e-12
                if not start <= t < start + WIDTH + 50e-12:
                    continue
                delay = delays.get((search, index), 0.3) * 1e-9
                winner_hit = (pattern[index] == "H") != ((search, index) in wrong)
                rising = min(VDD, max(0.0, (t - edge - delay) / 100e-12 * VDD + VDD / 2))
                level_hit, level_miss = (rising, 0.0) if winner_hit else (0.0, rising)
            hit.append(level_hit)
            miss.append(level_miss)
        table[f"v(hit{index})"], table[f"v(miss{index})"] = hit, miss
    return table


def test_kickback_figures_match_hand_values():
    figures = kickback(kick_run(), ["HH", "MM", "HM"])
    print(figures)
    assert [float(figures[f"dip_{n}_mv"]) for n in (1, 2, 3)] == pytest.approx([20, 10, 15], abs=0.01)
    assert float(figures["vref_dip_mv"]) == pytest.approx(20, abs=0.01)
    assert figures["sense_errors"] == "0"
    assert float(figures["sense_delay_ns"]) == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("dips, worst", [((0.020, 0.010, 0.015), 20), ((0.010, 0.015, 0.025), 25)])
def test_kickback_worst_dip_is_the_largest_search(dips, worst):
    assert float(kickback(kick_run(dips=dips), ["HH", "MM", "HM"])["vref_dip_mv"]) == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("delays, worst", [({(0, 1): 0.7, (2, 0): 0.5}, 0.7), ({(0, 1): 0.5, (2, 0): 0.9}, 0.9)])
def test_kickback_delay_is_the_slowest_decision(delays, worst):
    figures = kickback(kick_run(delays=delays), ["HH", "MM", "HM"])
    assert float(figures["sense_delay_ns"]) == pytest.approx(worst, abs=0.002)


def test_kickback_counts_each_wrong_decision():
    figures = kickback(kick_run(wrong={(1, 0), (2, 1)}), ["HH", "MM", "HM"])
    assert figures["sense_errors"] == "2"


def test_kickback_decision_after_the_pulse_is_an_error():
    figures = kickback(kick_run(delays={(1, 1): 2.5}), ["HH", "MM", "HM"])
    assert figures["sense_errors"] == "1"
    # the whole window: from the SAE edge 25 ps after its start to SAE falling through 0.9 VDD 5 ps after
    # its fall begins
    assert float(figures["sense_delay_ns"]) == pytest.approx(2.0 + 0.005 - 0.025, abs=0.001)


def test_kickback_pulse_count_must_match_the_searches():
    with pytest.raises(MeasureError, match="3 SAE pulses for 2 expected"):
        kickback(kick_run(), ["HH", "MM"])


@pytest.mark.parametrize("expected", [["HH", "MM", "HX"], ["HH", "MM", "H"]])
def test_kickback_needs_clear_expectations(expected):
    with pytest.raises(MeasureError, match="strings of H and M"):
        kickback(kick_run(), expected)


def test_kickback_pulse_cut_by_the_end_of_the_run_is_an_error():
    with pytest.raises(MeasureError, match="does not rise and fall"):
        kickback(kick_run(stop=10.5e-9), ["HH", "MM", "HM"])


def write_kick(folder, table):
    names = [name for name in table if name != "time"]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{table[name][index]:.9e}" for name in ["time", *names]) for index in range(len(table["time"]))]
    (folder / "kickback.txt").write_text("\n".join(lines) + "\n")


def test_kickback_command_reads_its_file(tmp_path, capsys):
    write_kick(tmp_path, kick_run())
    figures, _ = figures_of(tmp_path, capsys, "kickback", "HH", "MM", "HM")
    assert figures["vref_dip_mv"] == pytest.approx(20, abs=0.01)


def test_kickback_command_fails_on_a_missing_amplifier(tmp_path, capsys):
    write_kick(tmp_path, kick_run())
    _, error = figures_of(tmp_path, capsys, "kickback", "HHH", "MMM", "HMM", status=1)
    assert "no column v(hit2)" in error


def test_kickback_command_fails_on_a_garbled_file(tmp_path, capsys):
    write_kick(tmp_path, kick_run())
    path = tmp_path / "kickback.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    _, error = figures_of(tmp_path, capsys, "kickback", "HH", "MM", "HM", status=1)
    assert "line 101" in error


@pytest.mark.parametrize("short, counted", [(0.0101, True), (0.0099, False)])
def test_reference_band_just_past_one_percent(short, counted):
    """VREF sits a little below its final level from EN until 2 us: outside the 1 % band it counts."""
    table = charging(tau=1e-12)
    table["v(vref)"] = [value * (1 - short) if WAKE < t < 2e-6 else value
                        for t, value in zip(table["time"], table["v(vref)"])]
    settle = float(vref(table, ac_point())["vref_settle_ns"])
    print(f"{short * 100:.2f} % short until 2 us: wake-up {settle} ns")
    assert settle == pytest.approx(2e-6 * 1e9 - WAKE * 1e9 - 2, abs=2.5) if counted else settle < 5


# sense bench: one SAE pulse a run, amplifier 0 misses and the other seven match

SENSE_START = 0.5e-9


def sense_run(delays=None, wrong=(), level=-0.045, width=2e-9, stop=2.6e-9, pulses=1, step=5e-12):
    """Eight amplifiers on one VREF: each decides after its delay (ns from the SAE edge), those in wrong
    decide the other way, and ML0 sits at level from VREF until SAE starts."""
    delays = delays or {}
    times = [index * step for index in range(round(stop / step) + 1)]
    starts = [SENSE_START + number * (width + 0.2e-9) for number in range(pulses)]

    def sae(t):
        for start in starts:
            if start <= t < start + 50e-12:
                return VDD * (t - start) / 50e-12
            if start + 50e-12 <= t < start + width:
                return VDD
            if start + width <= t < start + width + 50e-12:
                return VDD * (1 - (t - start - width) / 50e-12)
        return 0.0

    table = {"time": times, "v(vdd)": [VDD] * len(times), "v(sae)": [sae(t) for t in times],
             "v(vref)": [0.9] * len(times), "v(ml0)": [0.9 + level if t < SENSE_START + 20e-12 else 0.5 for t in times]}
    edge = SENSE_START + 25e-12
    for index in range(8):
        delay = delays.get(index, 0.2) * 1e-9
        winner_hit = (index != 0) != (index in wrong)
        rising = [min(VDD, max(0.0, (t - edge - delay) / 100e-12 * VDD + VDD / 2)) if t < starts[0] + width + 50e-12
                  else 0.0 for t in times]
        table[f"v(hit{index})"] = rising if winner_hit else [0.0] * len(times)
        table[f"v(miss{index})"] = [0.0] * len(times) if winner_hit else rising
    return table


def trip_runs(trip=0.012):
    return ideal_search(trip, low=-0.16, high=0.16)


def test_sense_figures_match_hand_values():
    runs = {"decision": sense_run({0: 0.45}, level=-0.55), "decision_weak": sense_run({0: 0.5})}
    figures = sense(runs, trip_runs())
    print(figures)
    assert float(figures["decision_ns"]) == pytest.approx(0.45, abs=0.002)
    assert float(figures["decision_weak_ns"]) == pytest.approx(0.5, abs=0.002)
    assert float(figures["decision_level_mv"]) == pytest.approx(-550, abs=0.01)
    assert float(figures["decision_weak_level_mv"]) == pytest.approx(-45, abs=0.01)
    assert figures["decision_errors"] == "0"
    assert float(figures["trip_mv"]) == pytest.approx(12, abs=float(figures["trip_bracket_mv"]))


@pytest.mark.parametrize("delays, expected", [({0: 0.3, 5: 0.6}, 0.3), ({0: 0.6, 5: 0.3}, 0.6)])
def test_sense_times_amplifier_zero_not_the_slowest(delays, expected):
    runs = {"decision": sense_run(delays), "decision_weak": sense_run()}
    assert float(sense(runs, trip_runs())["decision_ns"]) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("wrong", [{0}, {3}, {0, 7}])
def test_sense_counts_each_wrong_decision(wrong):
    runs = {"decision": sense_run(wrong=wrong), "decision_weak": sense_run(wrong=wrong)}
    figures = sense(runs, trip_runs())
    assert figures["decision_errors"] == str(2 * len(wrong))
    if 0 in wrong:
        # a wrong decision of amplifier 0 takes the whole window, from the SAE edge to SAE falling
        assert float(figures["decision_ns"]) == pytest.approx(2.0 + 0.005 - 0.025, abs=0.001)


@pytest.mark.parametrize("delay, counted", [(1.95, False), (2.05, True)])
def test_sense_decision_just_past_the_pulse_is_an_error(delay, counted):
    runs = {"decision": sense_run({0: delay}), "decision_weak": sense_run()}
    figures = sense(runs, trip_runs())
    print(delay, figures["decision_ns"], figures["decision_errors"])
    assert figures["decision_errors"] == ("1" if counted else "0")


def test_sense_needs_one_pulse_a_run():
    runs = {"decision": sense_run(pulses=2, stop=5e-9), "decision_weak": sense_run()}
    with pytest.raises(MeasureError, match="decision run has 2 SAE pulses, not one"):
        sense(runs, trip_runs())


def test_sense_trip_that_never_flips_is_an_error():
    runs = {"decision": sense_run(), "decision_weak": sense_run()}
    with pytest.raises(MeasureError, match="never flips"):
        sense(runs, trip_runs(trip=0.161))


def write_sense(folder, runs, trip):
    for name, table in runs.items():
        names = [key for key in table if key != "time"]
        lines = [" ".join(["time", *names])]
        lines += [" ".join(f"{table[key][index]:.9e}" for key in ["time", *names])
                  for index in range(len(table["time"]))]
        (folder / SENSE_RUNS[name]).write_text("\n".join(lines) + "\n")
    write_offset(folder / "sense_trip.txt", *trip)


def test_sense_command_reads_its_files(tmp_path, capsys):
    write_sense(tmp_path, {"decision": sense_run(), "decision_weak": sense_run()}, trip_runs())
    figures, _ = figures_of(tmp_path, capsys, "sense")
    assert figures["decision_ns"] == pytest.approx(0.2, abs=0.002)
    assert figures["trip_mv"] == pytest.approx(12, abs=0.1)


@pytest.mark.parametrize("missing", ["sense_miss.txt", "sense_weak.txt", "sense_trip.txt"])
def test_sense_command_fails_on_a_missing_file(tmp_path, capsys, missing):
    write_sense(tmp_path, {"decision": sense_run(), "decision_weak": sense_run()}, trip_runs())
    (tmp_path / missing).unlink()
    _, error = figures_of(tmp_path, capsys, "sense", status=1)
    assert "no such data file" in error


def test_sense_command_fails_on_a_garbled_run(tmp_path, capsys):
    write_sense(tmp_path, {"decision": sense_run(), "decision_weak": sense_run()}, trip_runs())
    path = tmp_path / "sense_weak.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    _, error = figures_of(tmp_path, capsys, "sense", status=1)
    assert "line 51 is not numeric" in error


def test_sense_command_fails_without_ml0(tmp_path, capsys):
    table = sense_run()
    del table["v(ml0)"]
    write_sense(tmp_path, {"decision": table, "decision_weak": sense_run()}, trip_runs())
    _, error = figures_of(tmp_path, capsys, "sense", status=1)
    assert "no column v(ml0)" in error
