#!/usr/bin/env python3
"""Figures of the whole-monitor benches, read from the tables that the decks write."""

import math
import os
import sys
from pathlib import Path

RAIL_MIN = 1.7
RAIL_MAX = 3.6

# rising and falling cell-voltage thresholds of each move
MOVES = {
    ("AS", "SP"): 0.875 * 1.01,
    ("SP", "AP"): 1.75 * 1.01,
    ("AP", "SP"): 1.75 * 0.99,
    ("SP", "AS"): 0.875 * 0.99,
}

# a move within this share of its threshold is right; the rest of the threshold budget
# after calibration is the untrimmed reference, the divider and the drift
MOVE_TOLERANCE = 0.016

# longest time the bank may sit in no state (dead time, blanking excluded)
LONGEST_GAP = 2e-6

PMOS = ("g_s1", "g_p1t", "g_p2t", "g_p3t")
SERIES = ("g_s1", "g_s2")
PARALLEL = ("g_p1t", "g_p1b", "g_p2t", "g_p2b")
OUTER_SERIES = ("g_s3",)
OUTER_PARALLEL = ("g_p3t", "g_p3b")
GATES = SERIES + PARALLEL + OUTER_SERIES + OUTER_PARALLEL

FULL_CYCLE = ("AS", "SP", "AP", "SP", "AS")

STATES = {
    "AS": {"g_s1", "g_s2", "g_s3"},
    "SP": {"g_p1t", "g_p1b", "g_p2t", "g_p2b", "g_s3"},
    "AP": {"g_p1t", "g_p1b", "g_p2t", "g_p2b", "g_p3t", "g_p3b"},
}


class TableError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise TableError(f"{path}: no time column")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise TableError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise TableError(f"no column {name}")


# gate drive below which a switch counts as off whatever the rail, for a start whose rail rises
# from 0 V: below the HV devices' threshold of about 0.6 V no switch conducts
MIN_DRIVE = 0.5


def switches_on(table, index, floor=0.0):
    """Names of the gates whose switch is on at one sample, judged at half the rail and at
    least at floor."""
    rail = column(table, "vdd")[index]
    on = set()
    for gate in GATES:
        level = column(table, gate)[index]
        drive = rail - level if gate in PMOS else level
        if drive > max(rail / 2, floor):
            on.add(gate)
    return on


def state_of(on):
    for name, members in STATES.items():
        if on == members:
            return name
    return None


def overlapping(on):
    inner = on & set(SERIES) and on & set(PARALLEL)
    outer = on & set(OUTER_SERIES) and on & set(OUTER_PARALLEL)
    return bool(inner or outer)


def edit_distance(seen, wanted):
    row = list(range(len(wanted) + 1))
    for i, a in enumerate(seen, start=1):
        previous, row[0] = row[0], i
        for j, b in enumerate(wanted, start=1):
            previous, row[j] = row[j], min(row[j] + 1, row[j - 1] + 1, previous + (a != b))
    return row[-1]


def first_crossing(times, values, level, start=0.0):
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if values[index - 1] < level <= values[index]:
            return times[index]
    return None


def system(table, expected):
    """Errors of a whole-monitor run and the figures behind them."""
    times = column(table, "time")
    rail = column(table, "vdd")
    bottom = column(table, "bot")
    ready = column(table, "ready")
    vddd = column(table, "vddd")
    figures = {}
    errors = 0

    # readiness, where the logic supply is present
    logic_level = max(vddd) / 2
    t_ready = first_crossing(times, ready, logic_level) if max(vddd) > 0.5 else None
    if max(vddd) > 0.5:
        if t_ready is None:
            errors += 1
        else:
            figures["t_ready_us"] = t_ready * 1e6

    # rail window, from its first entry
    entered = times[0] if rail[0] >= RAIL_MIN else first_crossing(times, rail, RAIL_MIN)
    excursions = 0
    outside = False
    low, high = math.inf, -math.inf
    if entered is None:
        errors += 1
    else:
        for time, level in zip(times, rail):
            if time < entered:
                continue
            low, high = min(low, level), max(high, level)
            now = level < RAIL_MIN or level > RAIL_MAX
            if now and not outside:
                excursions += 1
            outside = now
        figures["rail_min_v"] = low
        figures["rail_max_v"] = high
    errors += excursions

    # states, moves, gaps and overlaps
    seen = []
    overlaps = 0
    overlapped = False
    gap_start = None
    gaps = 0
    wrong_moves = 0
    for index, time in enumerate(times):
        on = switches_on(table, index)
        now = overlapping(on)
        if now and not overlapped:
            overlaps += 1
        overlapped = now
        state = state_of(on)
        if state is None:
            if seen and gap_start is None:
                gap_start = time
            continue
        if gap_start is not None and time - gap_start > LONGEST_GAP:
            gaps += 1
        gap_start = None
        if not seen or seen[-1] != state:
            if seen:
                threshold = MOVES.get((seen[-1], state))
                figures[f"vc_move{len(seen)}_v"] = bottom[index]
                if threshold is None or abs(bottom[index] / threshold - 1) > MOVE_TOLERANCE:
                    wrong_moves += 1
            seen.append(state)
    sequence_errors = edit_distance(seen, expected)
    figures["moves"] = max(len(seen) - 1, 0)
    figures["overlaps"] = overlaps
    figures["long_gaps"] = gaps
    figures["wrong_moves"] = wrong_moves
    figures["sequence_errors"] = sequence_errors
    errors += overlaps + gaps + wrong_moves + sequence_errors
    figures["errors"] = errors
    return figures


# cell-voltage range in which the bottom cell asks for each state, the hysteresis and the
# move tolerance included, so that a state is wrong only where no threshold allows it
ASKED = {
    "AS": (-math.inf, MOVES[("AS", "SP")] * (1 + MOVE_TOLERANCE)),
    "SP": (MOVES[("SP", "AS")] * (1 - MOVE_TOLERANCE), MOVES[("SP", "AP")] * (1 + MOVE_TOLERANCE)),
    "AP": (MOVES[("AP", "SP")] * (1 - MOVE_TOLERANCE), math.inf),
}


def start(table, t_stop):
    """Figures of a start into a charged bank, from the first decision to the end of the run.

    wrong_states counts each stretch in which the bank sits in a state that the bottom cell
    does not ask for, overlaps, or has no state for longer than a dead time; rail_excursions
    counts each stretch of the rail outside 1.7 V to 3.6 V. The run must reach t_stop and
    READY must rise, or there are no figures.
    """
    times = column(table, "time")
    rail = column(table, "vdd")
    bottom = column(table, "bot")
    ready = column(table, "ready")
    vddd = column(table, "vddd")
    if times[-1] < t_stop * (1 - 1e-6):
        raise TableError(f"run ended at {times[-1] * 1e6:.3f} us, before {t_stop * 1e6:.3f} us")
    t_ready = first_crossing(times, ready, max(vddd) / 2)
    if t_ready is None:
        raise TableError("READY never rose")
    first = next((i for i in range(len(times)) if switches_on(table, i, MIN_DRIVE)), None)
    if first is None:
        raise TableError("no switch was made")

    wrong = 0
    was_wrong = False
    gap_start = None
    excursions = 0
    outside = False
    low, high = math.inf, -math.inf
    for index in range(first, len(times)):
        time = times[index]
        on = switches_on(table, index, MIN_DRIVE)
        state = state_of(on)
        if state is None and not overlapping(on):
            gap_start = time if gap_start is None else gap_start
            now = time - gap_start > LONGEST_GAP
        else:
            gap_start = None
            if state is None:
                now = True
            else:
                floor, ceiling = ASKED[state]
                now = not floor <= bottom[index] <= ceiling
        if now and not was_wrong:
            wrong += 1
        was_wrong = now

        level = rail[index]
        low, high = min(low, level), max(high, level)
        now = level < RAIL_MIN or level > RAIL_MAX
        if now and not outside:
            excursions += 1
        outside = now

    # first state that the bank formed: 0 for AS, 1 for SP, 2 for AP, -1 for none
    formed = (state_of(switches_on(table, i, MIN_DRIVE)) for i in range(first, len(times)))
    first_state = next((state for state in formed if state), None)
    return {
        "t_first_us": times[first] * 1e6,
        "first_state": list(STATES).index(first_state) if first_state else -1,
        "t_ready_us": t_ready * 1e6,
        "wrong_states": wrong,
        "rail_excursions": excursions,
        "rail_min_v": low,
        "rail_max_v": high,
    }


def expected_states(table):
    """Sequence that a deck gives in the .states file beside its table, else the full cycle."""
    path = Path(table).with_suffix(".states")
    if not path.exists():
        return list(FULL_CYCLE)
    states = path.read_text().split()
    if not states:
        raise TableError(f"{path}: no states")
    unknown = [state for state in states if state not in STATES]
    if unknown:
        raise TableError(f"{path}: unknown state {unknown[0]}")
    return states


USAGE = "usage: measure.py system TABLE [STATE ...] | measure.py start TABLE T_STOP_US"


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("system", "start"):
        print(USAGE, file=sys.stderr)
        return 2
    table = Path(arguments[1])
    if not table.is_absolute():
        table = Path(os.environ.get("SIGNOFF_DIR", ".")) / table
    try:
        if arguments[0] == "start":
            if len(arguments) != 3:
                print(USAGE, file=sys.stderr)
                return 2
            try:
                t_stop = float(arguments[2]) * 1e-6
            except ValueError:
                print(USAGE, file=sys.stderr)
                return 2
            figures = start(read_table(table), t_stop)
        else:
            expected = arguments[2:] or expected_states(table)
            figures = system(read_table(table), expected)
    except TableError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
