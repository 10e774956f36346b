"""Check a CACE run of a datasheet"""

import argparse
import csv
import math
import sys
from pathlib import Path

import yaml


class CheckError(Exception):
    pass


def grid_size(name, parameter):
    size = 1
    for condition_name, condition in parameter.get("conditions", {}).items():
        if "enumerate" not in condition:
            raise CheckError(f"{name}: {condition_name} has no enumerate list, so its points cannot be counted")
        size *= len(condition["enumerate"])
    return size


def read_summary(path, variables, points):
    """Rows of a simulation_summary.csv, each variable as a float."""
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != points:
        raise CheckError(f"{path} holds {len(rows)} rows, expected {points}")
    for row in rows:
        for name in variables:
            text = row.get(name)
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise CheckError(f"{path}: {row['run']} has no number for {name} ({text!r})") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}: {row['run']} gives {name} = {text}")
            row[name] = value
    return rows


def where(row, conditions):
    """The conditions of a row, with a condition of one value taken from the datasheet."""
    values = []
    for name, condition in conditions.items():
        value = row.get(name, (condition.get("enumerate") or ["?"])[0])
        values.append(f"{name}={value}")
    return " ".join(values)


def check_limits(name, result, rows, conditions):
    """Print the worst point of one result and return the limits that it breaks."""
    broken = []
    for entry, pick, outside, side in (("minimum", min, float.__lt__, "below"),
                                       ("maximum", max, float.__gt__, "above")):
        if entry not in result:
            continue
        worst = pick(rows, key=lambda row: row[name])
        limit = result[entry].get("value")
        print(f"check: {name} {entry} {worst[name]} at {where(worst, conditions)}, limit {limit}")

        # Compare raw numbers, since the tables hold the values as the measure printed them.
        if limit != "any" and outside(worst[name], float(limit)):
            broken.append(f"{name} = {worst[name]} at {where(worst, conditions)} is {side} the {entry} of {limit}")
    return broken


def check(datasheet_path, runs):
    if not datasheet_path.is_file():
        raise CheckError(f"{datasheet_path} is missing")
    datasheet = yaml.safe_load(datasheet_path.read_text())
    parameters = datasheet.get("parameters") if isinstance(datasheet, dict) else None
    if not parameters:
        raise CheckError(f"{datasheet_path} names no parameters")

    # take the one run that CACE left
    found = sorted(path for path in runs.glob("RUN_*") if path.is_dir())
    if len(found) != 1:
        raise CheckError(f"expected one CACE run under {runs}, found {len(found)}")
    run = found[0]
    print(f"check: {run}")

    # refuse a run whose log holds errors
    errors = run / "error.log"
    if errors.is_file() and errors.read_text().strip():
        raise CheckError(f"CACE logged errors in {errors}:\n{errors.read_text().strip()}")
    summary = run / "summary.md"
    if not summary.is_file() or not summary.read_text().strip():
        raise CheckError(f"{summary} is missing or empty")

    # check every parameter's table and its limits
    broken = []
    for name, parameter in parameters.items():
        points = grid_size(name, parameter)
        tool = next(iter(parameter["tool"].values())) if isinstance(parameter.get("tool"), dict) else {}
        variables = [variable for variable in tool.get("variables", []) if variable]
        rows = read_summary(run / "parameters" / name / "simulation_summary.csv", variables, points)
        print(f"check: {name} has {len(rows)} points")
        for result_name, result in parameter.get("spec", {}).items():
            if result_name not in variables:
                raise CheckError(f"{name}: the spec names {result_name}, which the tool does not write")
            broken += check_limits(result_name, result, rows, parameter.get("conditions", {}))
    if broken:
        raise CheckError("limits not met:\n" + "\n".join(broken))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python cace/check_run.py",
                                     description="Check that a CACE run has a full table for every parameter and meets its limits.")
    parser.add_argument("datasheet", help="CACE datasheet (YAML)")
    parser.add_argument("runs", help="folder that holds the run")
    options = parser.parse_args(argv)
    try:
        check(Path(options.datasheet), Path(options.runs))
    except (OSError, yaml.YAMLError, CheckError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("check: every parameter has its full grid and meets its limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
