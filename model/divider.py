"""Divider chain measurements"""

import sys

import numpy as np

from model.waves import MeasureError, column, edges, load


def periods_in_cycles(clock_rises, fb_rises):
    """Clock rising edges from each rising edge of fb up to the next one."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if len(fb_rises) < 2:
        raise MeasureError(f"{len(fb_rises)} rising edges of fb, need 2")
    if len(clock_rises) < 2 or clock_rises[0] > fb_rises[0] or clock_rises[-1] < fb_rises[-1]:
        raise MeasureError("the clock does not cover the edges of fb")
    counts = np.searchsorted(clock_rises, fb_rises[1:]) - np.searchsorted(clock_rises, fb_rises[:-1])
    return [int(count) for count in counts]


def selected_ratios(time, select, level, fb_rises, high, low):
    """The ratio chosen after each rising edge of fb, read from a select line midway to the next edge."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    middles = 0.5 * (fb_rises[:-1] + fb_rises[1:])
    levels = np.interp(middles, time, select)
    return [high if value > level else low for value in levels]


def ratio_errors(periods, chosen):
    """Periods that differ from the ratio chosen one period earlier.

    The ratio written after a rising edge of fb sets the period that begins at the next one.
    """
    if len(periods) != len(chosen):
        raise MeasureError(f"{len(periods)} periods against {len(chosen)} choices")
    if len(periods) < 2:
        raise MeasureError("fewer than two periods to check")
    return sum(1 for period, ratio in zip(periods[1:], chosen[:-1]) if period != ratio)


def delays_after(reference, events):
    """Time from the latest reference edge before each event to that event."""
    reference = np.asarray(reference, dtype=float)
    found = []
    for event in events:
        before = reference[reference < event]
        if len(before) == 0:
            continue
        found.append(event - before[-1])
    if not found:
        raise MeasureError("no event follows a reference edge")
    return np.array(found)


# Command line

def _differential(table, positive, negative):
    return column(table, positive) - column(table, negative)


def _main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: divider.py ratio|delay FILE ...")
    command, path = argv[0], argv[1]
    table = load(path)
    time = table[next(iter(table))]
    if command == "ratio":
        clock_p, clock_n, fb, select = argv[2:6]
        level, high, low, after = float(argv[6]), int(argv[7]), int(argv[8]), float(argv[9])
        clock_rises = edges(time, _differential(table, clock_p, clock_n), 0.0, "rise", after=0.0)
        fb_rises = edges(time, column(table, fb), level, "rise", after, least=3)
        periods = periods_in_cycles(clock_rises, fb_rises)
        chosen = selected_ratios(time, column(table, select), level, fb_rises, high, low)
        print(f"periods = {len(periods)}")
        print(f"ratio_errors = {ratio_errors(periods, chosen)}")
        print(f"ratio_seen_min = {min(periods)}")
        print(f"ratio_seen_max = {max(periods)}")
    elif command == "delay":
        reference_p, reference_n, name = argv[2], argv[3], argv[4]
        level, edge, after = float(argv[5]), argv[6], float(argv[7])
        if reference_n == "-":
            reference = edges(time, column(table, reference_p), level, "rise", after=0.0)
        else:
            reference = edges(time, _differential(table, reference_p, reference_n), 0.0, "rise", after=0.0)
        events = edges(time, column(table, name), level, edge, after, least=1)
        found = delays_after(reference, events)
        label = "".join(letter if letter.isalnum() else "_" for letter in name).strip("_")
        print(f"delay_{label}_{edge}_ps = {1e12 * float(np.max(found)):.6g}")
    else:
        raise MeasureError(f"unknown measurement {command}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
