"""Butterfly, write-trip, compare, sense-amplifier, flip-flop, write-path and keeper measurements"""

import argparse
import bisect
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, columns, least=3):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty data file")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise MeasureError(f"{path}: expected {columns} columns in the header, found {len(header)}")
    table = [[] for _ in range(columns)]
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise MeasureError(f"{path}: line {number} has {len(row)} values, expected {columns}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        for column, value in zip(table, values):
            column.append(value)
    if len(rows) < least:
        raise MeasureError(f"{path}: only {len(rows)} data rows")
    return table


def _rotated(points, name):
    """(w, s) with w = Q - QB rising, for a curve given as (Q, QB) points."""
    pairs = [(q - qb, q + qb) for q, qb in points]
    if pairs[0][0] > pairs[-1][0]:
        pairs.reverse()
    for before, after in zip(pairs, pairs[1:]):
        if after[0] <= before[0]:
            raise MeasureError(f"the {name} curve is not a falling transfer curve (Q - QB turns back near Q = "
                               f"{(after[0] + after[1]) / 2:.4f} V)")
    return [w for w, _ in pairs], [s for _, s in pairs]


def _interpolate(xs, ys, x):
    index = bisect.bisect_left(xs, x)
    if index < len(xs) and xs[index] == x:
        return ys[index]
    low, high = index - 1, index
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])


def butterfly(forced_q, forced_qb):
    """Largest-square sides of the two lobes, in volts, as (Q high, Q low).

    forced_q holds (Q, QB) points with Q driven, forced_qb the same with QB driven.
    Each side is half the largest gap between the curves along Q + QB at one value of
    Q - QB. A negative side means that the lobe is closed and the cell is not bistable.
    """
    w_q, s_q = _rotated(forced_q, "QB against Q")
    w_qb, s_qb = _rotated(forced_qb, "Q against QB")
    low, high = max(w_q[0], w_qb[0]), min(w_q[-1], w_qb[-1])
    if low >= high:
        raise MeasureError("the two transfer curves do not overlap")

    # sample the gap at every point of either curve
    grid = sorted({w for w in w_q + w_qb if low <= w <= high} | {low, high})
    gaps = [_interpolate(w_qb, s_qb, w) - _interpolate(w_q, s_q, w) for w in grid]
    return max(gaps) / 2, max(-gap for gap in gaps) / 2


def snm(forced_q, forced_qb):
    return min(butterfly(forced_q, forced_qb))


def write_trip(sweep, high, low):
    """Swept bit-line voltage at which the node that starts high first falls to the other node."""
    if any(after >= before for before, after in zip(sweep, sweep[1:])):
        raise MeasureError("the bit line must be swept down, one falling step after another")
    if high[0] <= low[0]:
        raise MeasureError(f"the latch does not start in the written-from state (at {sweep[0]:.4f} V the high "
                           f"node is {high[0]:.4f} V and the low node {low[0]:.4f} V)")
    for index in range(1, len(sweep)):
        before, after = high[index - 1] - low[index - 1], high[index] - low[index]
        if after <= 0:
            return sweep[index - 1] + (sweep[index] - sweep[index - 1]) * before / (before - after)
    raise MeasureError(f"the latch never flipped down to a bit line of {sweep[-1]:.4f} V")


def curve(folder, name, forced):
    """The (Q, QB) points of NAME_FORCED.txt, where forced is q or qb."""
    _, q, qb = read_table(Path(folder) / f"{name}_{forced}.txt", 3)
    return list(zip(q, qb))


def _print(figures, data=None):
    """Print each figure as 'name = value', and write the values on one line to data if given."""
    for name, value in figures.items():
        print(f"{name} = {value}")
    if data:
        Path(data).write_text(" ".join(figures.values()) + "\n")


def report_snm(folder, names, against=None, data=None, worst=None):
    """Print NAME_snm_mv and its lobes for each butterfly, the smallest under another name, and the change from one."""
    found, figures = {}, {}
    for name in names:
        lobe_high, lobe_low = butterfly(curve(folder, name, "q"), curve(folder, name, "qb"))
        found[name] = min(lobe_high, lobe_low)
        figures[f"{name}_lobe_q_high_mv"] = f"{lobe_high * 1e3:.2f}"
        figures[f"{name}_lobe_q_low_mv"] = f"{lobe_low * 1e3:.2f}"
        figures[f"{name}_snm_mv"] = f"{found[name] * 1e3:.2f}"

    # name the smallest of the butterflies
    if worst:
        if worst in found:
            raise MeasureError(f"--worst {worst} is already the name of a butterfly of this run")
        found[worst] = min(found[name] for name in names)
        figures[f"{worst}_snm_mv"] = f"{found[worst] * 1e3:.2f}"

    if against:
        if against not in found:
            raise MeasureError(f"--against {against} names no butterfly of this run")
        if found[against] <= 0:
            raise MeasureError(f"the {against} butterfly has no open lobe, so no change can be given against it")
        for name in names:
            if name != against:
                figures[f"{name}_change_pct"] = f"{(found[name] - found[against]) / found[against] * 100:.3f}"
    _print(figures, data)
    return found


def report_write(folder, names, data=None):
    """Print the trip point of each latch in each write direction, and the smallest as the write margin.

    NAME.txt holds the swept bit line, then Q and QB of the copy written through BL,
    then Q and QB of the copy written through BLB.
    """
    trips, figures = {}, {}
    for name in names:
        sweep, q_a, qb_a, q_b, qb_b = read_table(Path(folder) / f"{name}.txt", 5)
        trips[name] = write_trip(sweep, q_a, qb_a), write_trip(sweep, qb_b, q_b)
        figures[f"{name}_bl_trip_mv"] = f"{trips[name][0] * 1e3:.2f}"
        figures[f"{name}_blb_trip_mv"] = f"{trips[name][1] * 1e3:.2f}"
    figures["write_margin_mv"] = f"{min(min(pair) for pair in trips.values()) * 1e3:.2f}"
    _print(figures, data)
    return trips


# stored value as (D1, D0) and key as (SL, SLB) of the compare bench's cases
STORED = {"1": (1, 0), "0": (0, 1), "x": (0, 0)}
KEYS = {"1": (1, 0), "0": (0, 1), "m": (0, 0)}

MISS_LEVEL = 0.2
PRECHARGED = 0.9
HOLD_AFTER = 5e-9


def conducts(stored, key):
    """Whether a compare stack opens: stack A on SLB and D1, stack B on SL and D0."""
    d1, d0 = STORED[stored]
    sl, slb = KEYS[key]
    return bool(slb and d1 or sl and d0)


def read_named(path, names, least=3):
    """The columns of a wrdata file by the names in its header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    header = next((line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()), None)
    if not header:
        raise MeasureError(f"{path}: empty data file")
    table = dict(zip(header, read_table(path, len(header), least)))
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"no data at {time * 1e9:.4f} ns, the run covers {times[0] * 1e9:.4f} to "
                           f"{times[-1] * 1e9:.4f} ns")
    return _interpolate(times, values, time)


def first_crossing(times, values, level, start, stop, rising):
    """First time in [start, stop] at which values pass level in the given direction, or None."""
    before = value_at(times, values, start)
    if (before >= level) == rising:
        return start
    index = bisect.bisect_right(times, start)
    time = start
    while index < len(times) and times[index] <= stop:
        after = values[index]
        if (after >= level) == rising:
            return time + (times[index] - time) * (level - before) / (after - before)
        time, before = times[index], after
        index += 1
    return None


def compare(table):
    """Figures of the compare bench and the problems found, from its named columns."""
    times, supply, search = table["time"], table["v(vdd)"], table["v(srch)"]

    # find the search edge and the end of the hold window
    vdd = supply[0]
    if vdd <= 0:
        raise MeasureError(f"the supply starts at {vdd:.4f} V")
    start = first_crossing(times, search, 0.1 * vdd, times[0], times[-1], rising=True)
    edge = first_crossing(times, search, 0.5 * vdd, times[0], times[-1], rising=True)
    if edge is None or edge == times[0]:
        raise MeasureError("SRCH does not rise through half VDD during the run")
    end = edge + HOLD_AFTER
    if times[-1] < end:
        raise MeasureError(f"the run ends at {times[-1] * 1e9:.4f} ns, before the hold level is read at "
                           f"{end * 1e9:.4f} ns")

    # check every ML is precharged when SRCH starts to rise
    matchlines = {f"s{stored}_k{key}": table[f"v(ml_s{stored}_k{key})"] for stored in STORED for key in KEYS}
    matchlines["word"] = table["v(ml_word)"]
    for name, line in matchlines.items():
        level = value_at(times, line, start)
        if level < PRECHARGED * vdd:
            raise MeasureError(f"ML of case {name} is at {level:.4f} V when SRCH starts to rise, "
                               f"below {PRECHARGED:g} VDD, so it was not precharged")

    # time each open stack, read each ML that holds
    figures, problems, discharge, hold = {}, [], {}, {}
    for stored in STORED:
        for key in KEYS:
            name = f"s{stored}_k{key}"
            if conducts(stored, key):
                fall = first_crossing(times, matchlines[name], MISS_LEVEL * vdd, start, end, rising=False)
                if fall is None:
                    problems.append(f"ML of case {name} never fell below {MISS_LEVEL:g} VDD in the "
                                    f"{HOLD_AFTER * 1e9:g} ns window")
                    fall = end
                discharge[name] = fall - edge
            else:
                hold[name] = value_at(times, matchlines[name], end) / vdd

    # list each case, then the worst discharge and the lowest hold
    for name, seconds in discharge.items():
        figures[f"discharge_{name}_ns"] = f"{seconds * 1e9:.4f}"
    figures["discharge_worst_ns"] = f"{max(discharge.values()) * 1e9:.4f}"
    for name, fraction in hold.items():
        figures[f"hold_{name}_pct"] = f"{fraction * 100:.2f}"
    figures["hold_lowest_pct"] = f"{min(hold.values()) * 100:.2f}"

    # find the lowest level of the word's ML in the search window
    inside = [value for time, value in zip(times, matchlines["word"]) if edge < time < end]
    lowest = min(inside + [value_at(times, matchlines["word"], edge), value_at(times, matchlines["word"], end)])
    figures["word_ml_min_mv"] = f"{lowest * 1e3:.2f}"
    figures["word_droop_mv"] = f"{(value_at(times, matchlines['word'], start) - lowest) * 1e3:.2f}"
    figures["word_over_vref_mv"] = f"{(lowest - vdd / 2) * 1e3:.2f}"
    return figures, problems


def report_compare(folder, data=None):
    """Print the compare figures. An open stack whose ML never fell is printed at the full window and then refused."""
    names = ["time", "v(vdd)", "v(srch)", "v(ml_word)"]
    names += [f"v(ml_s{stored}_k{key})" for stored in STORED for key in KEYS]
    figures, problems = compare(read_named(Path(folder) / "compare.txt", names))
    _print(figures, None if problems else data)
    if problems:
        raise MeasureError("; ".join(problems))
    return figures


# sense amplifier: a decision needs one output ahead of the other by half the supply
DECIDED = 0.5


def decision(hit, miss, supply):
    """'hit' or 'miss' as the amplifier decided, or None when neither output leads by half the supply."""
    if hit - miss >= DECIDED * supply:
        return "hit"
    if miss - hit >= DECIDED * supply:
        return "miss"
    return None


def bisection(trials, hits, misses, supplies):
    """Offset and final bracket (V) from the runs of a bisection over ML - VREF.

    The first two runs are the ends of the range and must decide a miss and a hit. Each later run
    must sit in the middle of the bracket left by the runs before it.
    """
    runs = list(zip(trials, hits, misses, supplies))
    if len(runs) < 3:
        raise MeasureError(f"the search holds {len(runs)} runs, and needs both ends of the range and one more")
    decisions = []
    for number, (trial, hit, miss, supply) in enumerate(runs):
        if supply <= 0:
            raise MeasureError(f"run {number} reads a supply of {supply:.4f} V")
        found = decision(hit, miss, supply)
        if found is None:
            raise MeasureError(f"run {number} at {trial * 1e3:+.4f} mV is undecided (HIT {hit:.4f} V, "
                               f"MISS {miss:.4f} V)")
        decisions.append(found)

    # check that the decision flips inside the range
    low, high = trials[0], trials[1]
    if low >= high:
        raise MeasureError(f"the range runs from {low * 1e3:+.4f} to {high * 1e3:+.4f} mV, not upwards")
    if decisions[0] != "miss" or decisions[1] != "hit":
        raise MeasureError(f"the amplifier never flips between {low * 1e3:+.4f} and {high * 1e3:+.4f} mV "
                           f"(it decides a {decisions[0]} at the low end and a {decisions[1]} at the high end)")

    # replay the halving
    tolerance = 1e-6 * (high - low)
    for number in range(2, len(runs)):
        middle = (low + high) / 2
        if abs(trials[number] - middle) > tolerance:
            raise MeasureError(f"run {number} is at {trials[number] * 1e3:+.4f} mV, not at the middle "
                               f"{middle * 1e3:+.4f} mV of the bracket")
        if decisions[number] == "hit":
            high = middle
        else:
            low = middle
    return (low + high) / 2, high - low


def report_offset(folder, data=None):
    """Print the input offset in mV, with its sign, and the width of the final bracket."""
    table = read_named(Path(folder) / "offset.txt", ["trial", "hit", "miss", "supply"])
    offset, bracket = bisection(table["trial"], table["hit"], table["miss"], table["supply"])
    figures = {"offset_mv": f"{offset * 1e3:.4f}", "offset_bracket_mv": f"{bracket * 1e3:.4f}"}
    _print(figures, data)
    return figures


# wake-up of the reference: VREF within 1 % of its final value, and settled at the end of the run
SETTLED = 0.01
STILL = 0.001


def vref(table, ac):
    """Level, wake-up time after EN rises, and the capacitance and source resistance on VREF."""
    times, supply, enable, level = table["time"], table["v(vdd)"], table["v(en)"], table["v(vref)"]
    vdd = supply[0]
    if vdd <= 0:
        raise MeasureError(f"the supply starts at {vdd:.4f} V")
    wake = first_crossing(times, enable, 0.5 * vdd, times[0], times[-1], rising=True)
    if wake is None or wake == times[0]:
        raise MeasureError("EN does not rise through half VDD during the run")

    # check that VREF has settled over the last tenth of the run
    final = level[-1]
    if final <= 0:
        raise MeasureError(f"VREF ends the run at {final:.4f} V")
    tail = [value for time, value in zip(times, level) if time >= times[-1] - 0.1 * (times[-1] - wake)]
    if max(tail) - min(tail) > STILL * final:
        raise MeasureError(f"VREF still moves by {(max(tail) - min(tail)) * 1e3:.3f} mV over the last tenth "
                           f"of the run, so it has not settled")

    # find the last time VREF lies outside the band around its final value
    settled = wake
    for time, value in zip(times, level):
        if time > wake and abs(value - final) > SETTLED * final:
            settled = time
    frequency, conductance, susceptance = ac["ac_frequency"][0], ac["ac_conductance"][0], ac["ac_susceptance"][0]
    if frequency <= 0 or conductance <= 0 or susceptance <= 0:
        raise MeasureError(f"the AC run gives f = {frequency:g} Hz, G = {conductance:g} S and B = "
                           f"{susceptance:g} S, which is no resistance in parallel with a capacitance")
    return {
        "vref_mv": f"{final * 1e3:.2f}",
        "vref_ratio_pct": f"{final / vdd * 100:.3f}",
        "vref_settle_ns": f"{(settled - wake) * 1e9:.1f}",
        "vref_cap_pf": f"{susceptance / (2 * math.pi * frequency) * 1e12:.4f}",
        "vref_source_kohm": f"{1 / conductance * 1e-3:.2f}",
    }


def report_vref(folder, data=None):
    folder = Path(folder)
    table = read_named(folder / "vref.txt", ["time", "v(vdd)", "v(en)", "v(vref)"])
    ac = read_point(folder / "vref_ac.txt", ["ac_frequency", "ac_conductance", "ac_susceptance"])
    figures = vref(table, ac)
    _print(figures, data)
    return figures


def read_point(path, names):
    """The named values of a wrdata file that holds one point."""
    point = read_named(path, names, least=1)
    rows = len(point[names[0]])
    if rows != 1:
        raise MeasureError(f"{path}: expected one line of values, found {rows}")
    return point


# kickback: the dip runs from the start of the SAE edge to its fall, decisions are read just before the fall
SAE_START = 0.1
SAE_READ = 0.9


def _passes(times, values, level, after, rising):
    """Times after the given one at which values pass level in one direction, from sample to sample."""
    found = []
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if times[index] <= after or not ((before < level <= now) if rising else (before >= level > now)):
            continue
        found.append(times[index - 1] + (times[index] - times[index - 1]) * (level - before) / (now - before))
    return found


def _pulses(times, enable, vdd):
    """Each SAE pulse as (start, edge, read): where it passes the start level, half VDD, and the read level falling."""
    pulses = []
    for start in _passes(times, enable, SAE_START * vdd, times[0], rising=True):
        edge = first_crossing(times, enable, 0.5 * vdd, start, times[-1], rising=True)
        read = next(iter(_passes(times, enable, SAE_READ * vdd, edge, rising=False)), None) if edge else None
        if read is None:
            raise MeasureError(f"the SAE pulse that starts at {start * 1e9:.4f} ns does not rise and fall "
                               f"before the run ends")
        pulses.append((start, edge, read))
    return pulses


def _decisions(table, pattern, edge, read, vdd):
    """(wrong, delay) of each amplifier in one SAE pulse. A wrong decision, or a right one whose output
    never rises through half VDD before the read, is wrong and takes the whole pulse as its delay."""
    times, found = table["time"], []
    for index, want in enumerate(pattern):
        hit, miss = table[f"v(hit{index})"], table[f"v(miss{index})"]
        decided = decision(value_at(times, hit, read), value_at(times, miss, read), vdd)
        winner = hit if want == "H" else miss
        rise = first_crossing(times, winner, 0.5 * vdd, edge, read, rising=True)
        wrong = decided != {"H": "hit", "M": "miss"}[want] or rise is None
        found.append((wrong, (read if wrong else rise) - edge))
    return found


def _check_patterns(expected):
    amplifiers = len(expected[0]) if expected else 0
    if not amplifiers or any(len(pattern) != amplifiers or set(pattern) - set("HM") for pattern in expected):
        raise MeasureError(f"expected decisions {' '.join(expected)} must be strings of H and M of one length")


def kickback(table, expected):
    """VREF dip of each search, sense errors against the expected decisions, and the slowest decision."""
    times, supply, level = table["time"], table["v(vdd)"], table["v(vref)"]
    vdd = supply[0]
    if vdd <= 0:
        raise MeasureError(f"the supply starts at {vdd:.4f} V")
    _check_patterns(expected)
    pulses = _pulses(times, table["v(sae)"], vdd)
    if len(pulses) != len(expected):
        raise MeasureError(f"the run has {len(pulses)} SAE pulses for {len(expected)} expected searches")

    figures, dips, errors, delays = {}, [], 0, []
    for number, ((start, edge, read), pattern) in enumerate(zip(pulses, expected), start=1):
        before = value_at(times, level, start)
        inside = [value for t, value in zip(times, level) if start < t < read]
        dip = before - min(inside + [value_at(times, level, read)])
        dips.append(dip)
        figures[f"dip_{number}_mv"] = f"{dip * 1e3:.2f}"
        for wrong, delay in _decisions(table, pattern, edge, read, vdd):
            errors += wrong
            delays.append(delay)
    figures["vref_dip_mv"] = f"{max(dips) * 1e3:.2f}"
    figures["sense_errors"] = str(errors)
    figures["sense_delay_ns"] = f"{max(delays) * 1e9:.4f}"
    return figures


def report_kickback(folder, expected, data=None):
    amplifiers = len(expected[0]) if expected else 0
    names = ["time", "v(vdd)", "v(sae)", "v(vref)"]
    names += [f"v({output}{index})" for output in ("hit", "miss") for index in range(amplifiers)]
    figures = kickback(read_named(Path(folder) / "kickback.txt", names), expected)
    _print(figures, data)
    return figures


# sense bench: amplifier 0 misses and the other seven match, each ML floating on its bench capacitor
SENSE_PATTERN = "MHHHHHHH"
SAE_QUIET = 0.01
SENSE_RUNS = {"decision": "sense_miss.txt", "decision_weak": "sense_weak.txt"}


def sense(runs, trip):
    """Decision time of amplifier 0 in each run, wrong decisions of all eight, ML0 - VREF just before
    the SAE edge, and the floating-matchline trip from the bisection."""
    figures, errors = {}, 0
    for name, table in runs.items():
        times, vdd = table["time"], table["v(vdd)"][0]
        if vdd <= 0:
            raise MeasureError(f"the {name} run's supply starts at {vdd:.4f} V")
        pulses = _pulses(times, table["v(sae)"], vdd)
        if len(pulses) != 1:
            raise MeasureError(f"the {name} run has {len(pulses)} SAE pulses, not one")
        start, edge, read = pulses[0]
        found = _decisions(table, SENSE_PATTERN, edge, read, vdd)
        errors += sum(wrong for wrong, _ in found)
        figures[f"{name}_ns"] = f"{found[0][1] * 1e9:.4f}"
        # read the level before the SAE edge couples into ML0
        quiet = first_crossing(times, table["v(sae)"], SAE_QUIET * vdd, times[0], edge, rising=True)
        level = value_at(times, table["v(ml0)"], quiet) - value_at(times, table["v(vref)"], quiet)
        figures[f"{name}_level_mv"] = f"{level * 1e3:.2f}"
    figures["decision_errors"] = str(errors)
    offset, bracket = bisection(*trip)
    figures["trip_mv"] = f"{offset * 1e3:.4f}"
    figures["trip_bracket_mv"] = f"{bracket * 1e3:.4f}"
    return figures


def report_sense(folder, data=None):
    folder = Path(folder)
    names = ["time", "v(vdd)", "v(sae)", "v(vref)", "v(ml0)"]
    names += [f"v({output}{index})" for output in ("hit", "miss") for index in range(len(SENSE_PATTERN))]
    runs = {name: read_named(folder / file, names) for name, file in SENSE_RUNS.items()}
    trip = read_named(folder / "sense_trip.txt", ["trial", "hit", "miss", "supply"])
    figures = sense(runs, (trip["trial"], trip["hit"], trip["miss"], trip["supply"]))
    _print(figures, data)
    return figures


# flop bench: every time is read at half VDD on the pins
FLOP_MAIN = ["time", "v(vdd)", "v(clk)", "v(d)", "v(q)", "v(qb)", "v(rq)", "v(rqb)", "v(fi)", "v(fo)", "v(na)",
             "v(nb)", "v(nc)", "v(ny)"]
FLOP_TRIALS = ["trial", "tclk", "tdata", "early", "late", "level"]
FLOP_STOPPED = ["stop_value", "stop_high", "stop_low", "stop_supply"]
# search: (file, level that Q must hold, setup or hold)
FLOP_SEARCHES = {
    "setup_rise": ("flop_setup_rise.txt", 1, "setup"),
    "setup_fall": ("flop_setup_fall.txt", 0, "setup"),
    "hold_rise": ("flop_hold_rise.txt", 0, "hold"),
    "hold_fall": ("flop_hold_fall.txt", 1, "hold"),
}


def _edge_after(times, values, level, after, rising, what):
    found = _passes(times, values, level, after, rising)
    if not found:
        raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} through half VDD after "
                           f"{after * 1e9:.4f} ns")
    return found[0]


def _delay(times, source, sink, level, after, source_rising, sink_rising, what):
    """Time from the first pass of source after a given time to the next pass of sink."""
    start = _edge_after(times, source, level, after, source_rising, what[0])
    return _edge_after(times, sink, level, start, sink_rising, what[1]) - start


def flop_main(table):
    """Clock-to-Q of the flip-flop, the replica stage's edges and the gate delays, in seconds."""
    times, vdd = table["time"], table["v(vdd)"][0]
    if vdd <= 0:
        raise MeasureError(f"the supply starts at {vdd:.4f} V")
    half = vdd / 2
    clock = table["v(clk)"]
    rises = _passes(times, clock, half, times[0], rising=True)
    if len(rises) != 3:
        raise MeasureError(f"CLK rises {len(rises)} times in the first run, not three")
    fall = _edge_after(times, clock, half, rises[1], False, "CLK")

    def after_clock(output, start, rising, what):
        time = _edge_after(times, table[output], half, start, rising, what) - start
        following = [edge for edge in rises if edge > start]
        if following and start + time > following[0]:
            raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} before the next CLK edge")
        return time

    # the first edge sets Q to a known level, the second captures a 1 and the third a 0
    found = {
        "clock_to_q_rise": after_clock("v(q)", rises[1], True, "Q"),
        "clock_to_q_fall": after_clock("v(q)", rises[2], False, "Q"),
        "replica_rise": after_clock("v(rq)", rises[1], True, "the replica's Q"),
        "replica_fall": after_clock("v(rq)", fall, False, "the replica's Q"),
    }
    found["clock_to_q"] = max(found["clock_to_q_rise"], found["clock_to_q_fall"])

    # gates: the inverter's output falls after its input rises, and the NAND's as well
    start = times[0]
    found["inv_fo4_fall"] = _delay(times, table["v(fi)"], table["v(fo)"], half, start, True, False, ("FI", "FO"))
    found["inv_fo4_rise"] = _delay(times, table["v(fi)"], table["v(fo)"], half, start, False, True, ("FI", "FO"))
    found["inv_fo4"] = (found["inv_fo4_fall"] + found["inv_fo4_rise"]) / 2
    nand = []
    for name in ("a", "b", "c"):
        pin = table[f"v(n{name})"]
        found[f"nand3_{name}_rise"] = _delay(times, pin, table["v(ny)"], half, start, False, True,
                                             (f"N{name.upper()}", "NY"))
        found[f"nand3_{name}_fall"] = _delay(times, pin, table["v(ny)"], half, start, True, False,
                                             (f"N{name.upper()}", "NY"))
        nand += [found[f"nand3_{name}_rise"], found[f"nand3_{name}_fall"]]
    found["nand3_slowest"] = max(nand)
    return found


def edge_search(table, expect, kind):
    """Setup or hold time and the final bracket (s) from the runs of a bisection over the D edge.

    The first run is the passing end of the range and the second the failing end, and each later run
    must sit in the middle of the bracket left by the runs before it. A run passes when Q holds the
    expected level at both reads. The time is read on the pins in the passing run nearest the failing end.
    """
    runs = list(zip(*(table[name] for name in FLOP_TRIALS)))
    if len(runs) < 3:
        raise MeasureError(f"the search holds {len(runs)} runs, and needs both ends of the range and one more")
    passes = []
    for number, (trial, _, _, early, late, level) in enumerate(runs):
        if level <= 0:
            raise MeasureError(f"run {number} reads a supply of {level:.4f} V")
        held = [(value > level / 2) if expect else (value < level / 2) for value in (early, late)]
        passes.append(all(held))
    good, bad = runs[0][0], runs[1][0]
    if good == bad:
        raise MeasureError("the search range is empty")
    if not passes[0] or passes[1]:
        raise MeasureError(f"the flip-flop never flips between a D edge at {good * 1e9:.4f} and {bad * 1e9:.4f} ns "
                           f"(the first run {'passes' if passes[0] else 'fails'}, the second "
                           f"{'passes' if passes[1] else 'fails'})")
    tolerance = 1e-6 * abs(good - bad)
    best = 0
    for number in range(2, len(runs)):
        middle = (good + bad) / 2
        if abs(runs[number][0] - middle) > tolerance:
            raise MeasureError(f"run {number} has its D edge at {runs[number][0] * 1e9:.4f} ns, not at the middle "
                               f"{middle * 1e9:.4f} ns of the bracket")
        if passes[number]:
            good, best = middle, number
        else:
            bad = middle
    _, clock, data, _, _, _ = runs[best]
    time = clock - data if kind == "setup" else data - clock
    return time, abs(good - bad)


def stopped_clock(table):
    """Wrong levels of Q at the end of each stop of the clock, and the smallest lead of a right one
    past half the supply, in percent of the supply."""
    errors, lead = 0, None
    rows = zip(table["stop_value"], table["stop_high"], table["stop_low"], table["stop_supply"])
    for number, (value, *reads, supply) in enumerate(rows):
        if supply <= 0:
            raise MeasureError(f"stopped-clock run {number} reads a supply of {supply:.4f} V")
        if value not in (0, 1):
            raise MeasureError(f"stopped-clock run {number} stores {value:g}, not 0 or 1")
        for read in reads:
            margin = (read - supply / 2) if value else (supply / 2 - read)
            errors += margin <= 0
            lead = margin / supply if lead is None else min(lead, margin / supply)
    if lead is None:
        raise MeasureError("the stopped-clock file holds no run")
    return errors, lead * 100


def flop(main, searches, stopped):
    """Figures of the flop bench from its first run, its four searches and the stopped clock."""
    found = flop_main(main)
    step = 0
    for name, (_, expect, kind) in FLOP_SEARCHES.items():
        found[name], bracket = edge_search(searches[name], expect, kind)
        step = max(step, bracket)
    found["setup"] = max(found["setup_rise"], found["setup_fall"])
    found["hold"] = max(found["hold_rise"], found["hold_fall"])
    figures = {f"{name}_ns": f"{value * 1e9:.4f}" for name, value in found.items()}
    figures["replica_error_pct"] = f"{(found['replica_rise'] / found['clock_to_q_rise'] - 1) * 100:.2f}"
    figures["search_step_ps"] = f"{step * 1e12:.3f}"
    errors, lead = stopped_clock(stopped)
    figures["stopped_errors"] = str(errors)
    figures["stopped_lead_pct"] = f"{lead:.2f}"
    return figures


def report_flop(folder, data=None):
    folder = Path(folder)
    main = read_named(folder / "flop_main.txt", FLOP_MAIN)
    searches = {name: read_named(folder / file, FLOP_TRIALS) for name, (file, _, _) in FLOP_SEARCHES.items()}
    stopped = read_named(folder / "flop_stopped.txt", FLOP_STOPPED, least=2)
    figures = flop(main, searches, stopped)
    _print(figures, data)
    return figures


# Write path: a first edge loads WE low, then one cycle each as (WE, WADDR, data of bits 0 to 7 as
# 1, 0 or x); every input changes at a falling edge of CLK
WRITE_PERIOD = 5e-9
WRITE_FIRST_EDGE = 1e-9
WRITE_HIGH = 2.5e-9
WRITE_RAMP = 100e-12
WRITE_WORDS = 8
WRITE_BITS = 8
WRITE_PREAMBLE = (0, 0, "00000000")
WRITE_CYCLES = [(1, 5, "10x10x10"), (1, 2, "0x10x10x"), (1, 5, "x10x10x1"), (0, 2, "10x10x10")]
WRITE_INITIAL = (1, 1)     # (D1, D0) of every cell before the first write
WRITE_READ = 4.8e-9        # readback after each rising edge, before the next one
WRITE_SETTLED = 0.2        # a latch level further than this from its rail, in parts of VDD, is wrong
WRITE_REGISTERED = ["wer", "a0", "a0b", "a1", "a1b", "a2", "a2b"]
WRITE_LINE_NAMES = ["blx", "blbx", "bly", "blby"]
WRITE_LINES = [f"{name}{bit}" for bit in range(WRITE_BITS) for name in WRITE_LINE_NAMES]
WRITE_SETTLE = 0.1         # a bit line within this part of VDD of its level at the falling edge has settled
WRITE_MAIN = (["time", "v(vdd)", "v(clk)", "v(clkd)"] + [f"v({n})" for n in WRITE_REGISTERED]
              + [f"v(wl{w})" for w in range(WRITE_WORDS)] + [f"v({n})" for n in WRITE_LINES])


def _settled_at(times, values, level, start, opened, stop, band):
    """When values last come within band of level for good before opened: the last time in [start, opened]
    at which they are further from it, interpolated, or, if they are still further at opened, the first time
    after it at which they come within band (by stop). None if they stay within band from start to opened.
    What the line does after opened, once it is within band there, is the write's and is not read."""
    def crossing(i):
        t0, t1, v0, v1 = times[i], times[i + 1], values[i] - level, values[i + 1] - level
        edge = band if (v0 if abs(v0) > band else v1) > 0 else -band
        return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    if abs(value_at(times, values, opened) - level) > band:
        for i in range(bisect.bisect_left(times, opened), bisect.bisect_right(times, stop)):
            if abs(values[i] - level) <= band:
                return crossing(i - 1)
        raise MeasureError(f"a bit line does not come within {band:.4f} V of {level:.4f} V by "
                           f"{stop * 1e9:.4f} ns")
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, opened) - 1
    for i in range(last, first - 1, -1):
        if abs(values[i] - level) > band:
            return crossing(i)
    return None


def write_word_columns(word):
    return ["time"] + [f"{node}_{word}_{bit}" for bit in range(WRITE_BITS) for node in ("d1", "d0")]


def write_schedule():
    """(rising edge of the source clock, WE, WADDR, data) of the first edge and of every cycle."""
    return [(WRITE_FIRST_EDGE + k * WRITE_PERIOD, *cycle) for k, cycle in enumerate([WRITE_PREAMBLE] + WRITE_CYCLES)]


def _stored(value):
    if value not in STORED:
        raise MeasureError(f"stored value {value!r} is not 1, 0 or x")
    return STORED[value]


def write_path(main, words):
    """Errors, word-line glitches and setup, latch flip times and CLKD delays of the write-path run."""
    times = main["time"]
    vdd = value_at(times, main["v(vdd)"], times[0])
    if vdd <= 0:
        raise MeasureError(f"VDD is {vdd:.4f} V at the start of the run")
    half = vdd / 2
    clk, clkd = main["v(clk)"], main["v(clkd)"]
    state = {(w, b): WRITE_INITIAL for w in range(WRITE_WORDS) for b in range(WRITE_BITS)}
    errors = 0
    glitch = 0.0
    setups, line_setups, flips, slacks, rises, falls = [], [], [], [], [], []
    for edge, we, address, data in write_schedule():
        if len(data) != WRITE_BITS:
            raise MeasureError(f"data {data!r} does not give {WRITE_BITS} bits")
        if not 0 <= address < WRITE_WORDS:
            raise MeasureError(f"address {address} is outside 0 to {WRITE_WORDS - 1}")
        rise = _edge_after(times, clk, half, edge - WRITE_HIGH / 2, True, "CLK")
        fall = _edge_after(times, clk, half, rise, False, "CLK")
        rises.append(_edge_after(times, clkd, half, rise, True, "CLKD") - rise)
        falls.append(_edge_after(times, clkd, half, fall, False, "CLKD") - fall)
        before = dict(state)
        if we:
            for bit, value in enumerate(data):
                state[(address, bit)] = _stored(value)

        # unaddressed word lines while CLK is high
        for word in range(WRITE_WORDS):
            if we and word == address:
                continue
            line = main[f"v(wl{word})"]
            start, stop = bisect.bisect_left(times, rise), bisect.bisect_right(times, fall)
            highest = max([value_at(times, line, rise), value_at(times, line, fall)] + line[start:stop])
            glitch = max(glitch, highest / vdd)

        if we:
            line = main[f"v(wl{address})"]
            opened = first_crossing(times, line, 0.1 * vdd, rise, fall, True)
            if opened is None:
                raise MeasureError(f"WL[{address}] does not rise through 10 % of VDD between {rise * 1e9:.4f} and "
                                   f"{fall * 1e9:.4f} ns")
            settled = []
            for name in WRITE_REGISTERED:
                signal = main[f"v({name})"]
                start, end = value_at(times, signal, rise), value_at(times, signal, fall)
                if abs(end - start) < half:
                    continue
                level = 0.9 * vdd if end > start else 0.1 * vdd
                found = first_crossing(times, signal, level, rise, fall, end > start)
                if found is None:
                    raise MeasureError(f"registered {name} does not settle before CLK falls at "
                                       f"{fall * 1e9:.4f} ns")
                settled.append(found)
            if settled:
                setups.append(opened - max(settled))
            # bit lines: when the last one comes within WRITE_SETTLE of VDD of its level at the falling edge
            # (a line at the wrong level is caught by the latches)
            lines = []
            for name in WRITE_LINES:
                signal = main[f"v({name})"]
                found = _settled_at(times, signal, value_at(times, signal, fall), rise, opened, fall,
                                    WRITE_SETTLE * vdd)
                if found is not None:
                    lines.append(found)
            if lines:
                line_setups.append(opened - max(lines))
            middle = _edge_after(times, line, half, rise, True, f"WL[{address}]")
            last = None
            for bit in range(WRITE_BITS):
                for node, old, new in zip(("d1", "d0"), before[(address, bit)], state[(address, bit)]):
                    if old == new:
                        continue
                    found = first_crossing(times, words[address][f"{node}_{address}_{bit}"], half, middle,
                                           times[-1], new == 1)
                    if found is not None:
                        flips.append(found - middle)
                        last = found if last is None else max(last, found)
            if last is not None:
                slacks.append(fall - last)

        # readback at the end of the cycle
        read = edge + WRITE_READ
        for (word, bit), levels in state.items():
            for node, level in zip(("d1", "d0"), levels):
                value = value_at(words[word]["time"], words[word][f"{node}_{word}_{bit}"], read)
                if (value > half) != (level == 1) or abs(value - level * vdd) > WRITE_SETTLED * vdd:
                    errors += 1
    if not setups or not flips or not line_setups:
        raise MeasureError("no write cycle opened a word line with a registered input and a bit line switching "
                           "and a latch to flip")
    return {
        "write_errors": f"{errors}",
        "wordline_glitch_pct": f"{glitch * 100:.3f}",
        "wordline_setup_ns": f"{min(setups) * 1e9:.4f}",
        "bitline_setup_ns": f"{min(line_setups) * 1e9:.4f}",
        "write_time_ns": f"{max(flips) * 1e9:.4f}",
        "write_slack_ns": f"{min(slacks) * 1e9:.4f}",
        "clkd_rise_ns": f"{max(rises) * 1e9:.4f}",
        "clkd_fall_ns": f"{max(falls) * 1e9:.4f}",
    }


def report_write_path(folder, data=None):
    folder = Path(folder)
    main = read_named(folder / "write_path.txt", WRITE_MAIN)
    words = [read_named(folder / f"write_path_word{w}.txt", write_word_columns(w)) for w in range(WRITE_WORDS)]
    figures = write_path(main, words)
    _print(figures, data)
    return figures


# keeper benches: one ML of the tile, its precharge device and keeper on the bias

KEEPER_BITS = 8
KEEPER_EDGE = 1e-9          # the CLK source starts to rise
KEEPER_RAMP = 50e-12
KEEPER_HIGH = 2.5e-9        # evaluation, then a precharge phase as long
KEEPER_SL_DELAY = 0.75e-9   # SL after the CLK source, the plan's figure at ss_hot
KEEPER_END = KEEPER_EDGE + 2 * KEEPER_HIGH + 0.5e-9
KEEPER_PCLK_WIRE = 20e-15
KEEPER_LINE_WIRE = 20e-15   # route of one KEEP line from the bias to its word
KEEPER_GATE_LEVEL = 0.9     # the precharge devices are off once PCLK is past this part of VDD
KEEPER_FLOOR = 0.1          # a miss must take ML under this part of VDD before the precharge
KEEPER_HELD = 0.9           # ML level, in parts of VDD, at which the keeper's current is taken
KEEPER_HOLD = 20e-6
KEEPER_HOLD_END = KEEPER_EDGE + KEEPER_HOLD + 1e-9
KEEPER_COLUMNS = ["time", "v(vdd)", "v(clk_src)", "v(pclk)", "v(slb0)", "v(ml)", "v(kpr)"]
KEEPER_HOLD_COLUMNS = ["time", "v(vdd)", "v(clk_src)", "v(ml)", "v(kpr)"]
KEEPER_STATES = [f"v(xc{bit}.{node})" for bit in range(KEEPER_BITS) for node in ("d1", "d0")]
KEEPER_OP_COLUMNS = ["v(vdd)", "v(ml)", "v(kpr)", "i(vmlf)"] + KEEPER_STATES


def _crossing(times, values, level, start, stop, rising, what):
    """The first pass of level in [start, stop], which must begin on the other side of it."""
    if (value_at(times, values, start) >= level) == rising:
        raise MeasureError(f"{what} is already {'above' if rising else 'below'} {level:.4f} V at "
                           f"{start * 1e9:.4f} ns")
    found = first_crossing(times, values, level, start, stop, rising)
    if found is None:
        raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} through {level:.4f} V between "
                           f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return found


def _supply(table):
    supply = table["v(vdd)"]
    if max(supply) - min(supply) > 1e-3 * max(supply):
        raise MeasureError("VDD moves during the run")
    return supply[0]


def keeper_miss(on, off, cut):
    """Precharge gate delay, precharge level after the miss and the miss's slowing by the keeper, from
    the runs with it, without it and with its KEEP line cut (tables of KEEPER_COLUMNS by name)."""
    figures, times = {}, {}
    for name, table in (("on", on), ("off", off), ("cut", cut)):
        time = table["time"]
        vdd = _supply(table)
        clock, ml = table["v(clk_src)"], table["v(ml)"]
        edge = _crossing(time, clock, vdd / 2, 0, KEEPER_EDGE + KEEPER_HIGH, True, "the CLK source")
        line = _crossing(time, table["v(slb0)"], vdd / 2, edge, edge + KEEPER_HIGH, True, "SLB0")
        times[name] = _crossing(time, ml, MISS_LEVEL * vdd, line, edge + KEEPER_HIGH, False, "ML") - line
        fall = _crossing(time, clock, vdd / 2, edge, time[-1], False, "the CLK source")
        if value_at(time, ml, fall) > KEEPER_FLOOR * vdd:
            raise MeasureError(f"the miss leaves ML at {value_at(time, ml, fall):.4f} V when CLK falls, above "
                               f"{KEEPER_FLOOR:g} VDD")
        if name == "on":
            gate = _crossing(time, table["v(pclk)"], KEEPER_GATE_LEVEL * vdd, edge, fall, True, "PCLK")
            # look for the next rise once the fall's ramp is over, since a time point can fall on the
            # crossing itself
            rise = _crossing(time, clock, vdd / 2, fall + KEEPER_RAMP, time[-1], True, "the CLK source")
            figures["precharge_delay_ns"] = f"{(gate - edge) * 1e9:.4f}"
            figures["precharge_level_pct"] = f"{value_at(time, ml, rise) / vdd * 100:.3f}"
            figures["kpr_v"] = f"{value_at(time, table['v(kpr)'], edge):.4f}"
    figures["miss_on_ns"] = f"{times['on'] * 1e9:.4f}"
    figures["miss_off_ns"] = f"{times['off'] * 1e9:.4f}"
    figures["miss_cut_ns"] = f"{times['cut'] * 1e9:.4f}"
    figures["keeper_miss_pct"] = f"{(times['on'] / times['off'] - 1) * 100:.3f}"
    figures["keeper_line_pct"] = f"{(times['on'] / times['cut'] - 1) * 100:.3f}"
    return figures


def report_keeper(folder, data=None):
    folder = Path(folder)
    runs = [read_named(folder / f"keeper_{name}.txt", KEEPER_COLUMNS) for name in ("on", "off", "cut")]
    figures = keeper_miss(*runs)
    _print(figures, data)
    return figures


def _operating_point(path):
    table = read_named(path, KEEPER_OP_COLUMNS, least=1)
    point = {name: table[name][-1] for name in KEEPER_OP_COLUMNS}
    vdd = point["v(vdd)"]
    high = [name for name in KEEPER_STATES if point[name] > 0.2 * vdd]
    if high:
        raise MeasureError(f"{path}: {', '.join(high)} not low, so the word does not hold X in every bit")
    return point


def keeper_hold(leak, keep, free, on, off):
    """Keeper current against the ML's leakage from three operating points, and the lowest ML over the
    stopped-clock hold with and without the keeper."""
    vdd = leak["v(vdd)"]
    if abs(leak["v(ml)"] - vdd) > 1e-3 * vdd:
        raise MeasureError(f"ML is held at {leak['v(ml)']:.4f} V for the leakage, not at VDD")
    for point in (keep, free):
        if abs(point["v(ml)"] - KEEPER_HELD * vdd) > 1e-3 * vdd:
            raise MeasureError(f"ML is held at {point['v(ml)']:.4f} V for the keeper's current, not at "
                               f"{KEEPER_HELD:g} VDD")
    # the source's current flows out of ML's side into the source; the ML's sinks draw it negative
    leakage = leak["i(vmlf)"]
    current = keep["i(vmlf)"] - free["i(vmlf)"]
    if leakage >= 0:
        raise MeasureError(f"ML draws no leakage from its source ({-leakage:.4e} A)")
    if current <= 0:
        raise MeasureError(f"the keeper gives no current at {KEEPER_HELD:g} VDD ({current:.4e} A)")
    figures = {
        "kpr_v": f"{leak['v(kpr)']:.4f}",
        "leak_pa": f"{-leakage * 1e12:.4g}",
        "keep_pa": f"{current * 1e12:.4g}",
        "keeper_ratio": f"{current / -leakage:.3f}",
    }
    for name, table in (("on", on), ("off", off)):
        time, ml = table["time"], table["v(ml)"]
        vdd = _supply(table)
        edge = _crossing(time, table["v(clk_src)"], vdd / 2, 0, time[-1], True, "the CLK source")
        stop = edge + KEEPER_HOLD
        if time[-1] < stop:
            raise MeasureError(f"the hold run ends at {time[-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")
        window = [level for t, level in zip(time, ml) if edge <= t <= stop] + [value_at(time, ml, stop)]
        figures[f"hold_{name}_pct"] = f"{min(window) / vdd * 100:.3f}"
    return figures


def report_keeper_hold(folder, data=None):
    folder = Path(folder)
    points = [_operating_point(folder / f"keeper_op_{name}.txt") for name in ("leak", "keep", "free")]
    runs = [read_named(folder / f"keeper_hold_{name}.txt", KEEPER_HOLD_COLUMNS) for name in ("on", "off")]
    figures = keeper_hold(*points, *runs)
    _print(figures, data)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gosmatch.measure", description="Measure the data of a bench run.")
    commands = parser.add_subparsers(dest="command", required=True)
    butterflies = commands.add_parser("snm", help="static noise margin of each named butterfly (NAME_q.txt and NAME_qb.txt)")
    butterflies.add_argument("folder")
    butterflies.add_argument("names", nargs="+")
    butterflies.add_argument("--against", help="also print each other butterfly's change from this one, in percent")
    butterflies.add_argument("--worst", help="also print the smallest SNM of the named butterflies as WORST_snm_mv")
    writes = commands.add_parser("write", help="write trip points of each named latch (NAME.txt) and the write margin")
    writes.add_argument("folder")
    writes.add_argument("names", nargs="+")
    searches = commands.add_parser("compare", help="discharge times, hold levels and word droop from compare.txt")
    searches.add_argument("folder")
    offsets = commands.add_parser("offset", help="input offset of the sense amplifier from the bisection in offset.txt")
    offsets.add_argument("folder")
    references = commands.add_parser("vref", help="level, wake-up and capacitance of VREF from vref.txt and vref_ac.txt")
    references.add_argument("folder")
    kicks = commands.add_parser("kickback", help="VREF dip, sense errors and delay from kickback.txt")
    kicks.add_argument("folder")
    kicks.add_argument("expected", nargs="+", help="decisions of each search, H or M for each amplifier")
    senses = commands.add_parser("sense", help="decision times and floating-matchline trip from sense_*.txt")
    senses.add_argument("folder")
    flops = commands.add_parser("flop", help="clock-to-Q, setup, hold, replica and gate delays from flop_*.txt")
    flops.add_argument("folder")
    writing = commands.add_parser("write_path", help="write errors, word-line glitch and setup, CLKD delays from "
                                                     "write_path*.txt")
    writing.add_argument("folder")
    keepers = commands.add_parser("keeper", help="precharge delay and level, and the keeper's slowing of a miss, "
                                                 "from keeper_on.txt, keeper_off.txt and keeper_cut.txt")
    keepers.add_argument("folder")
    holds = commands.add_parser("keeper_hold", help="keeper current against ML leakage and the stopped-clock hold, "
                                                    "from keeper_op_*.txt and keeper_hold_*.txt")
    holds.add_argument("folder")
    for command in (butterflies, writes, searches, offsets, references, kicks, senses, flops, writing, keepers, holds):
        command.add_argument("--data", help="also write the figures' values, in printed order, on one line of this file")
    options = parser.parse_args(argv)
    try:
        if options.command == "snm":
            report_snm(options.folder, options.names, options.against, options.data, options.worst)
        elif options.command == "write":
            report_write(options.folder, options.names, options.data)
        elif options.command == "compare":
            report_compare(options.folder, options.data)
        elif options.command == "offset":
            report_offset(options.folder, options.data)
        elif options.command == "vref":
            report_vref(options.folder, options.data)
        elif options.command == "sense":
            report_sense(options.folder, options.data)
        elif options.command == "flop":
            report_flop(options.folder, options.data)
        elif options.command == "write_path":
            report_write_path(options.folder, options.data)
        elif options.command == "keeper":
            report_keeper(options.folder, options.data)
        elif options.command == "keeper_hold":
            report_keeper_hold(options.folder, options.data)
        else:
            report_kickback(options.folder, options.expected, options.data)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
