"""Figure changes between two sign-off runs"""

import contextlib
import io
import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from gosmatch.figdiff import main

ROOT = Path(__file__).parent.parent
HEADER = "row,where,value,unit,netlist\n"
VALUES = HEADER + "gain,tt,2.5,mV,layout\n"


def write_run(folder, benches, values=VALUES):
    """Write a run folder of {bench: {run: post.log text}} and its values.csv."""
    for bench, runs in benches.items():
        for run, text in runs.items():
            (folder / "spec" / bench / run).mkdir(parents=True)
            (folder / "spec" / bench / run / "post.log").write_text(text)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder


def lines(**figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def compare(tmp_path, before, after, values=(VALUES, VALUES), options=()):
    """Run figdiff on two run folders; return the status, stdout and stderr."""
    first = write_run(tmp_path / "before", before, values[0])
    second = write_run(tmp_path / "after", after, values[1])
    print(f"comparing {first} with {second}")
    output, errors = [], []
    status = run_main([str(first), str(second), *options], output, errors)
    return status, output[0], errors[0]


def run_main(argv, output, errors):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = main(argv)
    output.append(stdout.getvalue())
    errors.append(stderr.getvalue())
    print(stderr.getvalue(), end="")
    return status


def table_rows(text, title):
    """The cells of each body row of the table under a heading."""
    block = text.split(f"## {title}\n\n", 1)[1].split("\n\n", 1)[0]
    rows = [line.strip("|").split(" | ") for line in block.splitlines()[2:]]
    return [[cell.strip() for cell in row] for row in rows]


def bench_row(text, bench):
    found = [row for row in table_rows(text, "Bench figures") if row[0] == bench]
    assert len(found) == 1, text
    return dict(zip(["bench", "runs", "figure", "run", "before", "after", "change", "tolerance", "ratio", "within",
                     "ns_ps"], found[0]))


def one_figure(tmp_path, before, after, name, extra=None):
    """Compare one figure, with any bracket or step figures beside it; return its bench row."""
    return one_figure_listed(tmp_path, before, after, name, extra)[0]


def one_figure_listed(tmp_path, before, after, name, extra=None):
    """Compare one figure with --list; return its bench row and the list of figures beyond their tolerance."""
    status, output, _ = compare(tmp_path, {"b": {"tt": lines(**{name: before}, **(extra or {}))}},
                                {"b": {"tt": lines(**{name: after}, **(extra or {}))}}, options=["--list"])
    assert status == 0
    assert len(table_rows(output, "Bench figures")) == 1
    return bench_row(output, "b"), output.split("## Figures beyond their tolerance\n\n")[1].splitlines()


# Tolerances at and just past each limit

STEP = {"search_step_ps": "3.906"}
OFFSET = {"offset_bracket_mv": "0.1562"}
TRIP = {"trip_bracket_mv": "0.0781"}

# The values carry more decimals than the limit needs, so the print allowance adds only one unit of the last
# digit to each tolerance and the limit under test stays the largest part of it.
LIMITS = [
    # name, before, at the limit, just past it, tolerance, extra figures
    ("gain_mv", "100.0000", "101.0001", "101.0002", "1.0001", None),
    ("gain_mv", "100.0000", "98.9999", "98.9998", "1.0001", None),
    ("gain_mv", "-200.0000", "-202.0001", "-202.0002", "2.0001", None),
    ("gain_mv", "-200.0000", "-197.9999", "-197.9998", "2.0001", None),
    ("delay_ns", "0.100000", "0.102001", "0.102002", "0.002001", None),
    ("delay_ns", "0.100000", "0.097999", "0.097998", "0.002001", None),
    ("delay_ns", "-0.100000", "-0.102001", "-0.102002", "0.002001", None),
    ("settle_ns", "1290.8000", "1303.7081", "1303.7082", "12.9081", None),
    ("offset_mv", "0.390000", "0.546201", "0.546202", "0.156201", OFFSET),
    ("offset_mv", "-0.390000", "-0.546201", "-0.546202", "0.156201", OFFSET),
    ("trip_mv", "-1.367200", "-1.289099", "-1.289098", "0.078101", TRIP),
    ("setup_ns", "0.0740000", "0.0779061", "0.0779062", "0.0039061", STEP),
    ("hold_rise_ns", "-0.0332000", "-0.0371061", "-0.0371062", "0.0039061", STEP),
    ("hold_ns", "-0.0088000", "-0.0048939", "-0.0048938", "0.0039061", STEP),
    ("sense_errors", "0", "0", "1", "0", None),
    ("write_errors", "200", "200", "201", "0", None),
]


@pytest.mark.parametrize("name, before, at, past, tolerance, extra", LIMITS)
def test_change_at_the_limit_is_within(tmp_path, name, before, at, past, tolerance, extra):
    row = one_figure(tmp_path, before, at, name, extra)
    print(f"{name} {before} to {at}: {row}")
    assert row["figure"] == name
    assert row["tolerance"] == tolerance
    assert row["within"] == "yes"
    assert row["ratio"] in ("1", "0")


@pytest.mark.parametrize("name, before, at, past, tolerance, extra", LIMITS)
def test_change_just_past_the_limit_is_not_within(tmp_path, name, before, at, past, tolerance, extra):
    row = one_figure(tmp_path, before, past, name, extra)
    print(f"{name} {before} to {past}: {row}")
    assert row["figure"] == name
    assert row["tolerance"] == tolerance
    assert row["within"] == "no"
    assert row["ratio"] != "1"
    assert Decimal(row["change"]) == Decimal(past) - Decimal(before)


def test_count_of_zero_tolerance_gives_an_infinite_ratio(tmp_path):
    row = one_figure(tmp_path, "3", "4", "decision_errors")
    assert (row["tolerance"], row["ratio"], row["within"]) == ("0", "inf", "no")


def test_hold_figure_that_is_not_a_time_needs_no_step(tmp_path):
    row = one_figure(tmp_path, "738.1500", "745.5316", "hold_snm_mv")
    assert (row["tolerance"], row["ratio"], row["within"]) == ("7.3816", "1", "yes")


@pytest.mark.parametrize("first, second", [("0.1000", "0.2000"), ("0.2000", "0.1000")])
def test_larger_bracket_of_the_two_runs_is_taken(tmp_path, first, second):
    status, output, _ = compare(
        tmp_path, {"b": {"tt": lines(offset_mv="1.0000", offset_bracket_mv=first)}},
        {"b": {"tt": lines(offset_mv="1.2000", offset_bracket_mv=second)}}, options=["--list"])
    assert status == 0
    listed = output.split("## Figures beyond their tolerance\n\n")[1]
    assert "offset_mv" not in listed.replace("offset_bracket_mv", "")
    assert "offset_bracket_mv" in listed



# Print allowance

PRINTED = [
    # before, after, tolerance, within
    ("23.27", "23.5127", "0.2427", "yes"),
    ("23.27", "23.5128", "0.2427", "no"),
    ("23.00", "23.2400", "0.24", "yes"),
    ("23.00", "23.2401", "0.24", "no"),
    ("23.0000", "23.24", "0.24", "yes"),
    ("23.0000", "23.25", "0.24", "no"),
    ("23.0000", "23.2400", "0.2301", "no"),
    ("100", "102", "2", "yes"),
    ("100", "103", "2", "no"),
    ("0.1562", "0.157862", "0.001662", "yes"),
    ("0.1562", "0.157863", "0.001662", "no"),
]


@pytest.mark.parametrize("before, after, tolerance, within", PRINTED)
def test_print_allowance_is_the_larger_unit_of_the_last_digit(tmp_path, before, after, tolerance, within):
    row, listed = one_figure_listed(tmp_path, before, after, "gain_mv")
    print(f"gain_mv {before} to {after}: {row}")
    assert (row["tolerance"], row["within"]) == (tolerance, within)
    if within == "no":
        assert listed == [f"b/tt gain_mv: {before} to {after}, change {row['change']}, tolerance {tolerance} "
                          f"(1 % and print), ratio {row['ratio']}"]
        assert row["ratio"] != "1"


def test_count_that_changes_by_one_gets_no_print_allowance(tmp_path):
    row, listed = one_figure_listed(tmp_path, "0", "1", "sense_errors")
    assert (row["tolerance"], row["ratio"], row["within"]) == ("0", "inf", "no")
    assert listed == ["b/tt sense_errors: 0 to 1, change +1, tolerance 0 (count), ratio inf"]


# Percent differences

PERCENTS = [
    # before, after, tolerance, within
    ("0.000", "1.001", "1.001", "yes"),
    ("0.000", "1.002", "1.001", "no"),
    ("0.000", "-1.001", "1.001", "yes"),
    ("0.000", "-1.002", "1.001", "no"),
    ("0", "2", "2", "yes"),
    ("0", "3", "2", "no"),
]


@pytest.mark.parametrize("name", ["gain_change_pct", "offset_error_pct"])
@pytest.mark.parametrize("before, after, tolerance, within", PERCENTS)
def test_percent_difference_gets_one_point(tmp_path, name, before, after, tolerance, within):
    row, listed = one_figure_listed(tmp_path, before, after, name)
    print(f"{name} {before} to {after}: {row}")
    assert (row["tolerance"], row["within"]) == (tolerance, within)
    if within == "no":
        assert listed == [f"b/tt {name}: {before} to {after}, change {row['change']}, tolerance {tolerance} "
                          f"(1 % of the compared figure and print), ratio {row['ratio']}"]
        assert row["ratio"] != "1"


# a / b = 1 + pct / 100, so a 1 % move of a moves the figure by that many points
@pytest.mark.parametrize("before, after, tolerance, within", [
    ("250.0", "253.6", "3.6", "yes"),
    ("250.0", "253.7", "3.6", "no"),
    ("-41.4", "-42.086", "0.686", "yes"),
    ("-41.4", "-42.087", "0.686", "no"),
    ("-250.0", "-252.6", "2.6", "yes"),
])
def test_percent_difference_follows_the_ratio(tmp_path, before, after, tolerance, within):
    row = one_figure(tmp_path, before, after, "gain_change_pct")
    assert (row["tolerance"], row["within"]) == (tolerance, within)


@pytest.mark.parametrize("name", ["gain_pct", "change_pct_mv", "error_pct"])
def test_other_percent_figure_gets_no_point(tmp_path, name):
    row = one_figure(tmp_path, "0.000", "0.002", name)
    assert (row["tolerance"], row["within"]) == ("0.001", "no")

# Choice of the worst figure, run and place

@pytest.mark.parametrize("order", [("a_mv", "b_mv"), ("b_mv", "a_mv")])
def test_worst_figure_has_the_largest_ratio(tmp_path, order):
    # a_mv moves 2 % (ratio 2) and b_mv moves 3 % (ratio 3), though a_mv moves further in mV
    before = {"a_mv": "1000.000", "b_mv": "10.0000"}
    after = {"a_mv": "1020.000", "b_mv": "10.3000"}
    status, output, _ = compare(tmp_path, {"b": {"tt": lines(**{name: before[name] for name in order})}},
                                {"b": {"tt": lines(**{name: after[name] for name in order})}})
    assert status == 0
    row = bench_row(output, "b")
    assert (row["figure"], row["ratio"], row["change"]) == ("b_mv", "3", "+0.3")


@pytest.mark.parametrize("runs", [("ff", "ss"), ("ss", "ff")])
def test_worst_run_has_the_largest_ratio(tmp_path, runs):
    before = {"ff": lines(a_mv="100.000"), "ss": lines(a_mv="100.000")}
    after = {"ff": lines(a_mv="101.500"), "ss": lines(a_mv="97.000")}
    status, output, _ = compare(tmp_path, {"b": {run: before[run] for run in runs}},
                                {"b": {run: after[run] for run in runs}})
    assert status == 0
    row = bench_row(output, "b")
    assert (row["run"], row["change"], row["ratio"], row["runs"]) == ("ss", "-3", "3", "2")


@pytest.mark.parametrize("order", [("a_ns", "b_ns"), ("b_ns", "a_ns")])
def test_largest_time_change_is_given_in_ps(tmp_path, order):
    before = {"a_ns": "1.0", "b_ns": "2.0"}
    after = {"a_ns": "1.0015", "b_ns": "1.9975"}
    status, output, _ = compare(tmp_path, {"b": {"tt": lines(**{name: before[name] for name in order})}},
                                {"b": {"tt": lines(**{name: after[name] for name in order})}})
    assert status == 0
    assert bench_row(output, "b")["ns_ps"] == "2.5"


def test_bench_without_times_says_none(tmp_path):
    row = one_figure(tmp_path, "1", "1", "gain_mv")
    assert row["ns_ps"] == "none"


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_place_of_a_row_has_the_largest_change(tmp_path, order):
    before = {"ss_hot": "10", "ff_cold": "20"}
    after = {"ss_hot": "9", "ff_cold": "20.5"}
    values = [HEADER + "".join(f"delay,{place},{numbers[place]},ns,layout\n" for place in order)
              for numbers in (before, after)]
    status, output, _ = compare(tmp_path, {"b": {"tt": lines(a_mv="1")}}, {"b": {"tt": lines(a_mv="1")}}, values)
    assert status == 0
    assert table_rows(output, "Specification rows") == [["delay", "2", "-1", "ns", "ss_hot", "10", "9"]]


def test_list_names_every_figure_past_its_tolerance(tmp_path):
    status, output, _ = compare(
        tmp_path, {"b": {"ff": lines(a_mv="100.00", b_ns="0.5000"), "ss": lines(a_mv="100.00", b_ns="0.5000")}},
        {"b": {"ff": lines(a_mv="102.02", b_ns="0.5000"), "ss": lines(a_mv="100.00", b_ns="0.5102")}},
        options=["--list"])
    assert status == 0
    listed = output.split("## Figures beyond their tolerance\n\n")[1].splitlines()
    assert listed == ["b/ff a_mv: 100.00 to 102.02, change +2.02, tolerance 1.01 (1 % and print), ratio 2",
                      "b/ss b_ns: 0.5000 to 0.5102, change +0.0102, tolerance 0.0051 (1 % and print), ratio 2"]


def test_list_says_when_nothing_is_past(tmp_path):
    status, output, _ = compare(tmp_path, {"b": {"tt": lines(a_mv="1")}}, {"b": {"tt": lines(a_mv="1")}},
                                options=["--list"])
    assert status == 0
    assert output.rstrip().endswith("No figure exceeds its tolerance.")


# Every cell of a small case against its expected values

def test_every_cell_of_a_small_case(tmp_path):
    before = {"flop": {"ss_hot": lines(clock_to_q_ns="0.2523", setup_ns="0.0740", search_step_ps="3.906",
                                       stopped_errors="0"),
                       "tt": lines(clock_to_q_ns="0.1500", setup_ns="0.0500", search_step_ps="3.906",
                                   stopped_errors="0")}}
    after = {"flop": {"ss_hot": lines(clock_to_q_ns="0.2580", setup_ns="0.0760", search_step_ps="3.906",
                                      stopped_errors="0"),
                      "tt": lines(clock_to_q_ns="0.1490", setup_ns="0.0530", search_step_ps="3.906",
                                  stopped_errors="0")}}
    values = [HEADER + "setup,ss_hot,0.074,ns,layout\nsetup,tt,0.05,ns,layout\n",
              HEADER + "setup,ss_hot,0.076,ns,layout\nsetup,tt,0.053,ns,layout\n"]
    status, output, errors = compare(tmp_path, before, after, values)
    assert status == 0

    # work out each tolerance and ratio, with 0.0001 for the last printed digit
    # ss_hot clock_to_q_ns: change 0.0057, tolerance max(0.002523, 0.002) + 0.0001 = 0.002623, ratio 2.173...
    # ss_hot setup_ns: change 0.002, tolerance max(0.00074, 0.002, 0.003906) + 0.0001 = 0.004006, ratio 0.499
    # tt clock_to_q_ns: change -0.001, tolerance 0.0021, ratio 0.476
    # tt setup_ns: change 0.003, tolerance 0.004006, ratio 0.749
    # search_step_ps and stopped_errors do not move
    ratio = Decimal("0.0057") / Decimal("0.002623")
    assert Decimal("2.17") < ratio < Decimal("2.18")
    assert bench_row(output, "flop") == {
        "bench": "flop", "runs": "2", "figure": "clock_to_q_ns", "run": "ss_hot", "before": "0.2523",
        "after": "0.2580", "change": "+0.0057", "tolerance": "0.002623", "ratio": "2.18", "within": "no",
        "ns_ps": "5.7"}

    # the largest change of setup is at tt
    assert table_rows(output, "Specification rows") == [["setup", "2", "+0.003", "ns", "tt", "0.05", "0.053"]]
    assert "flop: 2 runs and 8 figures compared" in errors
    assert "values.csv: 1 rows and 2 values compared" in errors


def test_command_line_with_an_empty_home(tmp_path):
    first = write_run(tmp_path / "before", {"b": {"tt": lines(a_mv="1.00")}})
    second = write_run(tmp_path / "after", {"b": {"tt": lines(a_mv="1.50")}})
    home = tmp_path / "home"
    home.mkdir()
    environment = {**os.environ, "HOME": str(home)}
    result = subprocess.run([sys.executable, "-m", "gosmatch.figdiff", str(first), str(second)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "| b | 1 | a_mv | tt | 1.00 | 1.50 | +0.5 | 0.02 | 25 | no | none |" in result.stdout
    missing = subprocess.run([sys.executable, "-m", "gosmatch.figdiff", str(first), str(tmp_path / "nothing")],
                             cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert missing.returncode == 1
    assert missing.stderr == f"figdiff: {tmp_path / 'nothing'}: no such folder\n"


# Errors

def fails(tmp_path, before, after, values=(VALUES, VALUES)):
    status, output, errors = compare(tmp_path, before, after, values)
    assert status == 1
    assert output == ""
    message = errors.splitlines()[-1]
    print(f"message: {message}")
    return message


GOOD = {"b": {"tt": lines(a_mv="1")}}


def test_missing_folder(tmp_path):
    write_run(tmp_path / "after", GOOD)
    output, errors = [], []
    assert run_main([str(tmp_path / "before"), str(tmp_path / "after")], output, errors) == 1
    assert errors[0] == f"figdiff: {tmp_path / 'before'}: no such folder\n"
    assert output[0] == ""


def test_missing_spec_folder(tmp_path):
    (tmp_path / "before").mkdir()
    write_run(tmp_path / "after", GOOD)
    output, errors = [], []
    assert run_main([str(tmp_path / "before"), str(tmp_path / "after")], output, errors) == 1
    assert errors[0].splitlines()[-1] == f"figdiff: {tmp_path / 'before' / 'spec'}: no such folder"


def test_no_bench(tmp_path):
    message = fails(tmp_path, {}, {})
    assert message == f"figdiff: {tmp_path / 'before' / 'spec'}: no bench folders"


@pytest.mark.parametrize("missing", ["before", "after"])
def test_bench_in_one_run_folder_only(tmp_path, missing):
    both = {"b": {"tt": lines(a_mv="1")}, "c": {"tt": lines(a_mv="1")}}
    message = fails(tmp_path, GOOD if missing == "before" else both, GOOD if missing == "after" else both)
    other = "after" if missing == "before" else "before"
    assert message == (f"figdiff: {tmp_path / missing / 'spec'}: no bench c, which "
                       f"{tmp_path / other / 'spec'} holds")


@pytest.mark.parametrize("missing", ["before", "after"])
def test_run_in_one_run_folder_only(tmp_path, missing):
    both = {"b": {"tt": lines(a_mv="1"), "ss": lines(a_mv="1")}}
    message = fails(tmp_path, GOOD if missing == "before" else both, GOOD if missing == "after" else both)
    other = "after" if missing == "before" else "before"
    assert message == (f"figdiff: {tmp_path / missing / 'spec' / 'b'}: no run ss, which "
                       f"{tmp_path / other / 'spec' / 'b'} holds")


def test_run_without_post_log(tmp_path):
    write_run(tmp_path / "before", GOOD)
    write_run(tmp_path / "after", GOOD)
    log = tmp_path / "after" / "spec" / "b" / "tt" / "post.log"
    log.unlink()
    output, errors = [], []
    assert run_main([str(tmp_path / "before"), str(tmp_path / "after")], output, errors) == 1
    assert errors[0].splitlines()[-1] == f"figdiff: {log}: no such file"


@pytest.mark.parametrize("missing", ["before", "after"])
def test_figure_in_one_post_log_only(tmp_path, missing):
    both = {"b": {"tt": lines(a_mv="1", b_mv="2")}}
    message = fails(tmp_path, GOOD if missing == "before" else both, GOOD if missing == "after" else both)
    other = "after" if missing == "before" else "before"
    assert message == (f"figdiff: {tmp_path / missing / 'spec' / 'b' / 'tt' / 'post.log'}: no b_mv, which "
                       f"{tmp_path / other / 'spec' / 'b' / 'tt' / 'post.log'} prints")


@pytest.mark.parametrize("text, words", [
    ("a_mv = 1\nWarning: step too small\n", "line 2 is not 'name = number': Warning: step too small"),
    ("a_mv 1\n", "line 1 is not 'name = number': a_mv 1"),
    ("a_mv = 1 2\n", "line 1 is not 'name = number': a_mv = 1 2"),
    ("\na_mv = 1.2.3\n", "line 2: '1.2.3' is not a number"),
    ("a_mv = nan\n", "line 1: 'nan' is not a number"),
    ("a_mv = 1\na_mv = 2\n", "line 2 prints a_mv a second time"),
    ("\n\n", "no figures"),
])
def test_garbled_post_log(tmp_path, text, words):
    message = fails(tmp_path, {"b": {"tt": text}}, GOOD)
    assert message == f"figdiff: {tmp_path / 'before' / 'spec' / 'b' / 'tt' / 'post.log'}: {words}"


def test_blank_lines_in_post_log_are_fine(tmp_path):
    status, _, _ = compare(tmp_path, {"b": {"tt": "\na_mv = 1\n\n  \n"}}, GOOD)
    assert status == 0


@pytest.mark.parametrize("name, needed, extra", [
    ("offset_mv", "offset_bracket_mv", {}),
    ("trip_mv", "trip_bracket_mv", {}),
    ("setup_ns", "search_step_ps", {}),
    ("hold_fall_ns", "search_step_ps", {"offset_bracket_mv": "0.1"}),
])
def test_missing_bracket_or_step(tmp_path, name, needed, extra):
    runs = {"b": {"tt": lines(**{name: "1"}, **extra)}}
    message = fails(tmp_path, runs, runs)
    assert message == (f"figdiff: {tmp_path / 'before' / 'spec' / 'b' / 'tt' / 'post.log'}: no {needed}, "
                       "which the bisection figures of this run need")


def test_negative_bracket(tmp_path):
    runs = {"b": {"tt": lines(offset_mv="1", offset_bracket_mv="-0.1")}}
    message = fails(tmp_path, runs, runs)
    log = tmp_path / "before" / "spec" / "b" / "tt" / "post.log"
    assert message == f"figdiff: {log}: offset_bracket_mv is negative"


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\ngain,tt,2.5,mV\n",
     "the header is 'row,where,value,unit', not 'row,where,value,unit,netlist'"),
    ("", "the header is '', not 'row,where,value,unit,netlist'"),
    (HEADER + "gain,tt,2.5,mV\n", "line 2 has 4 fields, not 5"),
    (HEADER + "gain,tt,2.5,mV,layout,x\n", "line 2 has 6 fields, not 5"),
    (HEADER + "gain,tt,2.5,mV,layout\n\n", "line 3 has 0 fields, not 5"),
    (HEADER + "gain,tt,2.5 mV,mV,layout\n", "line 2: '2.5 mV' is not a number"),
    (HEADER + "gain,tt,,mV,layout\n", "line 2: '' is not a number"),
    (HEADER, "no rows below the header"),
])
def test_garbled_values(tmp_path, text, words):
    message = fails(tmp_path, GOOD, GOOD, (text, VALUES))
    assert message == f"figdiff: {tmp_path / 'before' / 'spec' / 'values.csv'}: {words}"


def test_missing_values(tmp_path):
    message = fails(tmp_path, GOOD, GOOD, (VALUES, None))
    assert message == f"figdiff: {tmp_path / 'after' / 'spec' / 'values.csv'}: no such file"


@pytest.mark.parametrize("missing", ["before", "after"])
def test_place_in_one_values_file_only(tmp_path, missing):
    both = VALUES + '"gain","ss_hot, mean of 3",2.4,mV,layout\n'
    message = fails(tmp_path, GOOD, GOOD, (VALUES, both) if missing == "before" else (both, VALUES))
    other = "after" if missing == "before" else "before"
    assert message == (f"figdiff: {tmp_path / missing / 'spec' / 'values.csv'}: no row gain at ss_hot, mean of 3, "
                       f"which {tmp_path / other / 'spec' / 'values.csv'} gives")


@pytest.mark.parametrize("changes", [("-0.5", "+2"), ("+2", "-0.5")])
def test_values_at_one_place_are_paired_in_order(tmp_path, changes):
    before = HEADER + "offset,tt,-10,mV,layout\noffset,tt,10,mV,layout\n"
    moved = [f"{start + float(change):g}" for start, change in zip((-10, 10), changes)]
    after = HEADER + f"offset,tt,{moved[0]},mV,layout\noffset,tt,{moved[1]},mV,layout\n"
    status, output, _ = compare(tmp_path, GOOD, GOOD, (before, after))
    assert status == 0
    index = 1 if changes[0] == "+2" else 2
    row = ["offset", "2", "+2", "mV", f"tt (value {index} of 2)", ["-10", "10"][index - 1],
           ["-8", "12"][index - 1]]
    assert table_rows(output, "Specification rows") == [row]


@pytest.mark.parametrize("extra", ["before", "after"])
def test_count_of_values_at_a_place_changed(tmp_path, extra):
    two = VALUES + "gain,tt,2.6,mV,layout\n"
    message = fails(tmp_path, GOOD, GOOD, (two, VALUES) if extra == "before" else (VALUES, two))
    counts = (1, 2) if extra == "before" else (2, 1)
    assert message == (f"figdiff: {tmp_path / 'after' / 'spec' / 'values.csv'}: row gain at tt has {counts[0]} "
                       f"values, and {counts[1]} in {tmp_path / 'before' / 'spec' / 'values.csv'}")


def test_unit_changed(tmp_path):
    message = fails(tmp_path, GOOD, GOOD, (VALUES, VALUES.replace("mV", "V")))
    assert message == (f"figdiff: {tmp_path / 'after' / 'spec' / 'values.csv'}: row gain is in V, and in mV in "
                       f"{tmp_path / 'before' / 'spec' / 'values.csv'}")
