"""Bias settling and delay measurements"""

import sys

import numpy as np

from model import waves
from model.waves import MeasureError


def settle_time(time, value, start, target, tolerance):
    """Time from start until value stays within tolerance (a fraction) of target."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if target == 0:
        raise MeasureError("a settling target of zero has no relative band")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    outside = np.abs(value - target) > tolerance * abs(target)
    outside &= after
    if outside[-1]:
        raise MeasureError(f"ends at {value[-1]:g}, outside {tolerance:g} of {target:g}")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def delay(time, source, output, level, source_edge, output_edge, after=0.0):
    """Mean delay from each source edge to the next output edge of the given sense."""
    starts = waves.edges(time, source, level, source_edge, after)
    stops = waves.crossings(time, output, level, output_edge)
    gaps = []
    for start in starts:
        following = stops[stops > start]
        if len(following):
            gaps.append(following[0] - start)
    if not gaps:
        raise MeasureError("no output edge follows a source edge")
    return float(np.mean(gaps))


# Command line

def _main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: bias.py settle|delay FILE ...")
    command, path = argv[0], argv[1]
    table = waves.load(path)
    time = table[next(iter(table))]
    if command == "settle":
        start, tolerance = float(argv[2]), float(argv[3])
        pairs = argv[4:]
        if not pairs:
            raise MeasureError("settle needs at least one NAME=TARGET")
        worst = 0.0
        for pair in pairs:
            name, target = pair.split("=")
            worst = max(worst, settle_time(time, waves.column(table, name), start, float(target), tolerance))
        print(f"settle_ns = {worst * 1e9:.6g}")
    elif command == "delay":
        source, output, level = argv[2], argv[3], float(argv[4])
        source_edge, output_edge, after = argv[5], argv[6], float(argv[7])
        value = delay(time, waves.column(table, source), waves.column(table, output), level,
                      source_edge, output_edge, after)
        print(f"delay_ps = {value * 1e12:.6g}")
    else:
        raise MeasureError(f"unknown measurement {command}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
