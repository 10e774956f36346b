"""Simulation time of a sign-off run"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
SPLIT_DEVICES = 1000

TOTAL = "Total elapsed time (seconds)"
STARTUP = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time")
TRANSIENT = "Transient analysis time"

ANALYSES = {"tran", "dc", "ac", "op", "noise", "tf", "sens", "disto", "pz", "pss", "sp"}
DOT_ANALYSES = {"." + name for name in ANALYSES}
UNSPLITTABLE = {"reset", "source", "goto"}
LOOPS = {"while", "repeat", "dowhile", "foreach"}
BLOCKS = LOOPS | {"if"}

NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INLINE_COMMENT = re.compile(r";.*|\s\$(\s.*)?$")
AROUND_EQUALS = re.compile(r"\s*=\s*")


class TimingError(Exception):
    pass


@dataclass
class Deck:
    path: Path
    top: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    control: list = field(default_factory=list)
    dot_analyses: int = 0


@dataclass
class Bench:
    name: str
    runs: int
    devices: int
    time: float
    startup: float | None = None
    transient: float | None = None


def read_report(path, keys):
    """The values of the named lines of an ngspice rusage report."""
    if not path.is_file():
        raise TimingError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        key, equals, value = line.partition("=")
        key = key.strip()
        if not equals or key not in keys:
            continue
        if key in found:
            raise TimingError(f"{path}: more than one '{key}' line")
        value = value.strip()
        if not NUMBER.fullmatch(value):
            raise TimingError(f"{path}: '{key}' has a value that does not parse: {value!r}")
        found[key] = float(value)
    missing = [key for key in keys if key not in found]
    if missing:
        raise TimingError(f"{path}: no parseable '{missing[0]}' line")
    return found


def logical_lines(path, title=False):
    """(line number, text) of every card, with comments dropped and continuations joined."""
    if not path.is_file():
        raise TimingError(f"{path}: no such file")
    raw = path.read_text(errors="replace").splitlines()
    cards = []
    for number, text in enumerate(raw, start=1):
        if title and number == 1:
            continue
        text = INLINE_COMMENT.sub("", text).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise TimingError(f"{path}: line {number} continues nothing")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:].strip())
        else:
            cards.append((number, text))
    return cards


def include_target(path, number, text, folder):
    """The file an .include card names, or None for a file outside the run folder."""
    words = text.split(None, 1)
    if len(words) < 2:
        raise TimingError(f"{path}: line {number} is an .include without a file")
    name = words[1].strip().strip("'\"")
    target = Path(os.path.abspath(path.parent / name))
    if not target.is_relative_to(folder):
        return None
    return target


def read_deck(run_sp):
    """The instance cards, subcircuits and control block of a run deck and its own includes."""
    run_sp = Path(run_sp)
    folder = Path(os.path.abspath(run_sp.parent))
    deck = Deck(run_sp)
    stack = []
    state = {"control": False, "ended": False}

    def take(path, title, chain):
        for number, text in logical_lines(path, title):
            if state["ended"]:
                return
            word = text.split()[0].lower()

            # keep the control block apart
            if state["control"]:
                if word == ".endc":
                    state["control"] = False
                else:
                    deck.control.append((path, number, text))
                continue
            if word == ".control":
                state["control"] = True
                continue

            # follow includes inside the run folder only
            if word in (".include", ".inc"):
                target = include_target(path, number, text, folder)
                if target is None:
                    continue
                if not target.is_file():
                    raise TimingError(f"{path}: line {number} includes {target}, which does not exist")
                if target in chain:
                    raise TimingError(f"{path}: line {number} includes {target} inside itself")
                take(target, False, chain | {target})
                continue

            # track subcircuit definitions
            if word == ".subckt":
                words = text.split()
                if len(words) < 2:
                    raise TimingError(f"{path}: line {number} is a .subckt without a name")
                name = words[1].lower()
                if name in deck.subcircuits:
                    raise TimingError(f"{path}: line {number} defines subcircuit {words[1]} a second time")
                deck.subcircuits[name] = []
                stack.append(name)
                continue
            if word == ".ends":
                if not stack:
                    raise TimingError(f"{path}: line {number} has an .ends without a .subckt")
                stack.pop()
                continue
            if word == ".end" and not stack:
                state["ended"] = True
                return
            if word in (".if", ".elseif", ".else", ".endif"):
                raise TimingError(f"{path}: line {number} is a conditional card, which cannot be counted")
            if word in DOT_ANALYSES:
                deck.dot_analyses += 1
                continue
            if word.startswith("."):
                continue

            # file the instance card
            card = (path, number, AROUND_EQUALS.sub("=", text).split())
            if stack:
                deck.subcircuits[stack[-1]].append(card)
            else:
                deck.top.append(card)

    take(run_sp, True, {folder / run_sp.name})
    if stack:
        raise TimingError(f"{run_sp}: subcircuit {stack[-1]} has no .ends")
    if state["control"]:
        raise TimingError(f"{run_sp}: the control block has no .endc")
    return deck


def positional(words):
    """The words of an instance card before its parameters."""
    kept = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        kept.append(word)
    return kept


def count_devices(deck):
    """Kit device instances in the circuit, each subcircuit counted every time it is placed."""
    counts = {}

    def count(cards, inside):
        total = 0
        for path, number, words in cards:
            words = positional(words)
            if not words:
                continue
            if words[0][0].lower() != "x":
                if any(word.lower().startswith(KIT_PREFIX) for word in words[1:]):
                    total += 1
                continue
            if len(words) < 2:
                raise TimingError(f"{path}: line {number} places no subcircuit")
            name = words[-1].lower()
            if name.startswith(KIT_PREFIX):
                total += 1
                continue
            if name not in deck.subcircuits:
                raise TimingError(f"{path}: line {number} places subcircuit {words[-1]}, which is never defined")
            if name in inside:
                raise TimingError(f"{path}: line {number} places subcircuit {words[-1]} inside itself")
            if name not in counts:
                counts[name] = count(deck.subcircuits[name], inside | {name})
            total += counts[name]
        return total

    return count(deck.top, frozenset())


def split_blocker(deck):
    """Why the start-up and transient lines of the report do not cover the whole run, or None."""
    analyses = deck.dot_analyses
    runs = 0
    blocks = []
    for path, number, text in deck.control:
        command = text.split()[0].lower()
        if command in UNSPLITTABLE:
            return f"line {number} of {path.name} is a {command}"
        if command in BLOCKS:
            blocks.append(command)
        elif command == "end" and blocks:
            blocks.pop()

        # count an analysis in a loop as repeated
        looped = any(block in LOOPS for block in blocks)
        if command in ANALYSES:
            analyses += 2 if looped else 1
        elif command == "run" and looped:
            analyses += 2 * deck.dot_analyses
        elif command == "run":
            runs += 1

    # the first run repeats only the dot analyses already counted
    analyses += deck.dot_analyses * max(runs - 1, 0)
    if analyses > 1:
        return "the deck runs more than one analysis"
    return None


def read_bench(folder):
    runs = sorted(entry for entry in folder.iterdir() if entry.is_dir())
    if not runs:
        raise TimingError(f"{folder}: no run folders")

    # count devices of every run
    decks = {}
    devices = None
    for run in runs:
        deck = read_deck(run / "run.sp")
        count = count_devices(deck)
        if devices is not None and count != devices:
            raise TimingError(f"{run / 'run.sp'}: {count} devices, but {runs[0].name} has {devices}")
        devices = count
        decks[run] = deck

    # read the reports
    split = devices > SPLIT_DEVICES
    keys = (TOTAL, *STARTUP, TRANSIENT) if split else (TOTAL,)
    bench = Bench(folder.name, len(runs), devices, 0.0)
    if split:
        bench.startup = bench.transient = 0.0
    for run in runs:
        if split:
            reason = split_blocker(decks[run])
            if reason:
                raise TimingError(f"{run / 'run.sp'}: {reason}, so the start-up and transient times of a bench "
                                  f"over {SPLIT_DEVICES} devices cannot be split out")
        values = read_report(run / "rusage.txt", keys)
        bench.time += values[TOTAL]
        if split:
            bench.startup += sum(values[key] for key in STARTUP)
            bench.transient += values[TRANSIENT]
    return bench


def read_run(rundir):
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise TimingError(f"{rundir}: no such folder")
    spec = rundir / "spec"
    if not spec.is_dir():
        raise TimingError(f"{spec}: no such folder")
    folders = sorted(entry for entry in spec.iterdir() if entry.is_dir())
    if not folders:
        raise TimingError(f"{spec}: no bench folders")
    benches = []
    for folder in folders:
        bench = read_bench(folder)
        print(f"{bench.name}: {bench.runs} runs read", file=sys.stderr, flush=True)
        benches.append(bench)
    return benches


def seconds(value):
    return "" if value is None else f"{value:.1f}"


def table(benches):
    lines = ["| Bench | Runs | Devices | Time (s) | Start-up (s) | Transient (s) |",
             "|---|---:|---:|---:|---:|---:|"]
    for bench in benches:
        lines.append(f"| {bench.name} | {bench.runs} | {bench.devices} | {seconds(bench.time)} "
                     f"| {seconds(bench.startup)} | {seconds(bench.transient)} |")

    # total the split only over benches that have it
    split = [bench for bench in benches if bench.startup is not None]
    startup = sum(bench.startup for bench in split) if split else None
    transient = sum(bench.transient for bench in split) if split else None
    runs = sum(bench.runs for bench in benches)
    time = sum(bench.time for bench in benches)
    lines.append(f"| Total | {runs} | | {seconds(time)} | {seconds(startup)} | {seconds(transient)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gosmatch.runtime",
                                     description="Simulation time of a sign-off run, by bench.")
    parser.add_argument("rundir", help="sign-off run folder, for example build/signoff/tcam")
    options = parser.parse_args(argv)
    try:
        benches = read_run(options.rundir)
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
