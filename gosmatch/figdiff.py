"""Figure changes between two sign-off runs"""

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal, localcontext
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
HEADER = ["row", "where", "value", "unit", "netlist"]
BRACKETS = {"offset_mv": "offset_bracket_mv", "trip_mv": "trip_bracket_mv"}
STEP = "search_step_ps"
RELATIVE = Decimal("0.01")
TIME_FLOOR_NS = Decimal("0.002")
PERCENT_DIFFERENCES = ("_change_pct", "_error_pct")
INFINITE = Decimal("Infinity")


class FigdiffError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise FigdiffError(f"{where}: '{text}' is not a number")
    return Decimal(text)


def read_figures(path):
    """The figures of one post.log, in printed order."""
    if not path.is_file():
        raise FigdiffError(f"{path}: no such file")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise FigdiffError(f"{path}: line {index} is not 'name = number': {line.strip()[:60]}")
        name, text = match.groups()
        if name in figures:
            raise FigdiffError(f"{path}: line {index} prints {name} a second time")
        figures[name] = number(text, f"{path}: line {index}")
    if not figures:
        raise FigdiffError(f"{path}: no figures")
    return figures


def read_values(path):
    """The (value, unit) pairs of each (row, where) of a values.csv, in file order."""
    if not path.is_file():
        raise FigdiffError(f"{path}: no such file")
    values = {}
    with open(path, newline="", errors="replace") as stream:
        lines = csv.reader(stream)
        try:
            header = next(lines, None)
            if header != HEADER:
                raise FigdiffError(f"{path}: the header is {','.join(header or [])!r}, not {','.join(HEADER)!r}")
            for fields in lines:
                index = lines.line_num
                if len(fields) != len(HEADER):
                    raise FigdiffError(f"{path}: line {index} has {len(fields)} fields, not {len(HEADER)}")
                row, where, text, unit, _ = fields
                values.setdefault((row, where), []).append((number(text, f"{path}: line {index}"), unit))
        except csv.Error as error:
            raise FigdiffError(f"{path}: line {lines.line_num} is not CSV: {error}") from None
    if not values:
        raise FigdiffError(f"{path}: no rows below the header")
    return values


def folders(path):
    if not path.is_dir():
        raise FigdiffError(f"{path}: no such folder")
    return {entry.name: entry for entry in path.iterdir() if entry.is_dir()}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def paired(before, after, kind):
    """The entries of two folders, which must hold the same names."""
    first, second = folders(before), folders(after)
    for name in sorted(first.keys() | second.keys(), key=natural):
        if name not in second:
            raise FigdiffError(f"{after}: no {kind} {name}, which {before} holds")
        if name not in first:
            raise FigdiffError(f"{before}: no {kind} {name}, which {after} holds")
    if not first:
        raise FigdiffError(f"{before}: no {kind} folders")
    return [(name, first[name], second[name]) for name in sorted(first, key=natural)]


@dataclass
class Change:
    bench: str
    run: str
    name: str
    before: Decimal
    after: Decimal
    tolerance: Decimal
    basis: str

    @property
    def change(self):
        return self.after - self.before

    @property
    def ratio(self):
        if self.tolerance == 0:
            return INFINITE if self.change else Decimal(0)
        return abs(self.change) / self.tolerance

    @property
    def within(self):
        return abs(self.change) <= self.tolerance


def resolution(name, logs, figures):
    """The larger of the two runs' values of a bracket or step figure."""
    found = []
    for path, printed in zip(logs, figures):
        if name not in printed:
            raise FigdiffError(f"{path}: no {name}, which the bisection figures of this run need")
        if printed[name] < 0:
            raise FigdiffError(f"{path}: {name} is negative")
        found.append(printed[name])
    return max(found)


def tolerance(name, before, logs, figures):
    """The tolerance of one figure and what it comes from."""
    if name.endswith("_errors"):
        return Decimal(0), "count"
    candidates = [(RELATIVE * abs(before), "1 %")]
    if name.endswith("_ns"):
        candidates.append((TIME_FLOOR_NS, "2 ps"))
    if name in BRACKETS:
        candidates.append((resolution(BRACKETS[name], logs, figures), "bracket"))
    # The step is a time, so it is applied to the setup and hold times only and not to hold_snm_mv and the like.
    if name.startswith(("setup_", "hold_")) and name.endswith("_ns"):
        candidates.append((resolution(STEP, logs, figures) / 1000, "search step"))

    # A figure that is itself one figure's change against another in percent, 100 (a / b - 1), moves by
    # a / b points when a moves by 1 %.
    if name.endswith(PERCENT_DIFFERENCES):
        candidates.append((max(1 + before / 100, Decimal(0)), "1 % of the compared figure"))
    limit, basis = max(candidates, key=lambda candidate: candidate[0])

    # allow one unit of the last printed digit, since both values were rounded when printed
    printed = max(Decimal(1).scaleb(values[name].as_tuple().exponent) for values in figures)
    return limit + printed, f"{basis} and print"


def compare_run(bench, run, before, after):
    logs = [before / "post.log", after / "post.log"]
    figures = [read_figures(path) for path in logs]

    # match the figures
    for first, second in ((0, 1), (1, 0)):
        for name in figures[first]:
            if name not in figures[second]:
                raise FigdiffError(f"{logs[second]}: no {name}, which {logs[first]} prints")

    # judge each figure
    changes = []
    for name, value in figures[0].items():
        limit, basis = tolerance(name, value, logs, figures)
        changes.append(Change(bench, run, name, value, figures[1][name], limit, basis))
    return changes


def compare_benches(before, after, report):
    """Every figure change of every run, by bench."""
    benches = {}
    for bench, first, second in paired(before / "spec", after / "spec", "bench"):
        runs = paired(first, second, "run")
        changes = [change for run, one, other in runs for change in compare_run(bench, run, one, other)]
        report(f"{bench}: {len(runs)} runs and {len(changes)} figures compared")
        benches[bench] = runs, changes
    return benches


def compare_values(before, after, report):
    """The changes of each specification row, by row, in file order."""
    paths = [before / "spec" / "values.csv", after / "spec" / "values.csv"]
    first, second = (read_values(path) for path in paths)

    # match the places
    for row, where in sorted(first.keys() | second.keys()):
        if (row, where) not in second:
            raise FigdiffError(f"{paths[1]}: no row {row} at {where}, which {paths[0]} gives")
        if (row, where) not in first:
            raise FigdiffError(f"{paths[0]}: no row {row} at {where}, which {paths[1]} gives")
        if len(first[row, where]) != len(second[row, where]):
            raise FigdiffError(f"{paths[1]}: row {row} at {where} has {len(second[row, where])} values, and "
                               f"{len(first[row, where])} in {paths[0]}")

    # A 3sigma row gives two values at one place (mean less and plus 3 sigma), so they are paired in file order.
    rows = {}
    for (row, where), pairs in first.items():
        for index, ((value, unit), (other, other_unit)) in enumerate(zip(pairs, second[row, where]), start=1):
            if other_unit != unit:
                raise FigdiffError(f"{paths[1]}: row {row} is in {other_unit}, and in {unit} in {paths[0]}")
            place = f"{where} (value {index} of {len(pairs)})" if len(pairs) > 1 else where
            rows.setdefault(row, []).append((place, value, other, unit))
    report(f"values.csv: {len(rows)} rows and {sum(map(len, rows.values()))} values compared")
    return rows


def plain(value):
    return format(value.normalize(), "f") if value else "0"


def signed(value):
    return "+" + plain(value) if value > 0 else plain(value)


def ratio_text(ratio):
    if ratio == INFINITE:
        return "inf"

    # Round up, so that a ratio just past 1 never prints as 1.
    with localcontext() as context:
        context.prec = 3
        context.rounding = ROUND_CEILING
        return plain(+ratio)


def cell(text):
    return str(text).replace("|", r"\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    return "\n".join(lines)


def worst(changes):
    """The change of largest ratio, the first one on a tie."""
    found = changes[0]
    for change in changes[1:]:
        if change.ratio > found.ratio:
            found = change
    return found


def bench_table(benches):
    header = ["Bench", "Runs", "Worst figure", "Run", "Before", "After", "Change", "Tolerance", "Ratio", "Within",
              "Largest ns change (ps)"]
    rows = []
    for bench, (runs, changes) in benches.items():
        top = worst(changes)
        times = [abs(change.change) for change in changes if change.name.endswith("_ns")]
        largest = plain(max(times) * 1000) if times else "none"
        rows.append([bench, len(runs), top.name, top.run, format(top.before, "f"), format(top.after, "f"),
                     signed(top.change), plain(top.tolerance), ratio_text(top.ratio), "yes" if top.within else "no",
                     largest])
    return table(header, rows)


def spec_table(rows):
    header = ["Row", "Places", "Largest change", "Unit", "Where", "Before", "After"]
    lines = []
    for row, places in rows.items():

        # keep the first of equal changes
        where, before, after, unit = places[0]
        for place in places[1:]:
            if abs(place[2] - place[1]) > abs(after - before):
                where, before, after, unit = place
        lines.append([row, len(places), signed(after - before), unit, where, format(before, "f"),
                      format(after, "f")])
    return table(header, lines)


def exceeded(benches):
    lines = []
    for _, changes in benches.values():
        for change in changes:
            if not change.within:
                lines.append(f"{change.bench}/{change.run} {change.name}: {format(change.before, 'f')} to "
                             f"{format(change.after, 'f')}, change {signed(change.change)}, tolerance "
                             f"{plain(change.tolerance)} ({change.basis}), ratio {ratio_text(change.ratio)}")
    return lines or ["No figure exceeds its tolerance."]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gosmatch.figdiff",
                                     description="Tabulate how far every figure moved between two sign-off runs.")
    parser.add_argument("before", type=Path, help="run folder of the earlier sign-off (build/signoff/NAME)")
    parser.add_argument("after", type=Path, help="run folder of the later sign-off")
    parser.add_argument("--list", action="store_true", help="also list every figure beyond its tolerance")
    options = parser.parse_args(argv)

    def report(text):
        print(f"figdiff: {text}", file=sys.stderr, flush=True)

    # read and compare both runs
    try:
        for folder in (options.before, options.after):
            folders(folder)
        benches = compare_benches(options.before, options.after, report)
        rows = compare_values(options.before, options.after, report)
    except FigdiffError as error:
        print(f"figdiff: {error}", file=sys.stderr)
        return 1

    # print the tables
    print("## Bench figures\n")
    print(bench_table(benches))
    print("\n## Specification rows\n")
    print(spec_table(rows))
    if options.list:
        print("\n## Figures beyond their tolerance\n")
        print("\n".join(exceeded(benches)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
