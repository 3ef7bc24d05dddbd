"""Oscillator core wake"""

import argparse
import sys

import numpy as np

from model import waves
from model.waves import MeasureError


def cycles(time, differential, start, stop):
    """Rising zero crossings of the tank's differential voltage inside a window, at least three."""
    rises = waves.crossings(time, differential, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} oscillator cycles between {start:g} and {stop:g} s, need 3")
    return rises


def window(time, differential, current, start, stop):
    """Frequency, mean tail current and amplitude over the whole cycles inside a window."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    current = np.asarray(current, dtype=float)
    rises = cycles(time, differential, start, stop)
    first, last = rises[0], rises[-1]
    frequency = (len(rises) - 1) / (last - first)

    # average the current over whole cycles, so the ripple at twice the frequency cancels
    grid = np.linspace(first, last, 64 * (len(rises) - 1) + 1)
    mean = float(np.trapezoid(np.interp(grid, time, current), grid) / (last - first))

    # take the amplitude as half the swing of each cycle
    swings = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 8:
            raise MeasureError("fewer than 8 points in an oscillator cycle")
        swings.append(differential[inside].max() - differential[inside].min())
    return frequency, mean, 0.5 * float(np.mean(swings))


def wake(time, en, differential, current, reference_time, reference_en, reference_differential,
         reference_current, level, release, span):
    """Tail current (%) and frequency (ppm) at the release against the run that never slept, and
    the time from en's rise until the differential swing reaches 90% of its final amplitude (s).

    Both runs are read over the same window, span wide and centred release after en rises in the
    wake run, and the wake run's amplitude there is its final one. The run that never slept must
    hold en high from its start.
    """
    time = np.asarray(time, dtype=float)
    reference_time = np.asarray(reference_time, dtype=float)
    starts = waves.crossings(time, en, level, "rise")
    if len(starts) != 1:
        raise MeasureError(f"en rises {len(starts)} times in the wake run, expected once")
    start = starts[0]
    if np.max(np.asarray(en, dtype=float)[time < start]) > level:
        raise MeasureError("en is high before it rises, the core never slept")
    if np.min(np.asarray(reference_en, dtype=float)) < level:
        raise MeasureError("en is low in the run that never slept")

    centre = start + release
    if centre + span / 2 > time[-1]:
        raise MeasureError(f"the wake run ends at {time[-1]:g} s, before the release window")
    if centre + span / 2 > reference_time[-1]:
        raise MeasureError(f"the run that never slept ends at {reference_time[-1]:g} s, before the release window")
    frequency, tail, amplitude = window(time, differential, current, centre - span / 2, centre + span / 2)
    final_frequency, final_tail, final_amplitude = window(
        reference_time, reference_differential, reference_current, centre - span / 2, centre + span / 2)
    if final_tail <= 0:
        raise MeasureError("the run that never slept has no tail current")

    # refuse a tank that is still far from its swing at the release
    if amplitude < 0.1 * final_amplitude:
        raise MeasureError(f"the tank swings {amplitude:g} V at the release, it has not started")

    # find the first point after en rises at 90% of the amplitude at the release
    after = time >= start
    reached = np.nonzero(np.abs(np.asarray(differential, dtype=float)[after]) >= 0.9 * amplitude)[0]
    if len(reached) == 0:
        raise MeasureError("the tank never reaches 90% of its final amplitude after en rises")
    start_time = time[after][reached[0]] - start

    return {
        "tail_at_release_pct": 100.0 * tail / final_tail,
        "freq_at_release_ppm": 1e6 * (frequency / final_frequency - 1.0),
        "start_ns": 1e9 * start_time,
        "amplitude_at_release_pct": 100.0 * amplitude / final_amplitude,
        "tail_ma": 1e3 * final_tail,
        "frequency_ghz": 1e-9 * final_frequency,
    }


def _main(argv):
    parser = argparse.ArgumentParser(description="oscillator core wake from standby")
    parser.add_argument("wake")
    parser.add_argument("awake")
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--release", type=float, required=True)
    parser.add_argument("--span", type=float, default=10e-9)
    arguments = parser.parse_args(argv)
    print(f"corewake: reading {arguments.wake} and {arguments.awake}", file=sys.stderr)
    table = waves.load(arguments.wake)
    reference = waves.load(arguments.awake)
    figures = wake(waves.column(table, "time"), waves.column(table, "v(en)"), waves.column(table, "vd"),
                   waves.column(table, "itail"), waves.column(reference, "time"), waves.column(reference, "v(en)"),
                   waves.column(reference, "vd"), waves.column(reference, "itail"), arguments.level,
                   arguments.release, arguments.span)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"corewake: {error}", file=sys.stderr)
        sys.exit(1)
