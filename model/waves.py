"""Waveform measurements"""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ngspice wrdata files

def load(path):
    """Read a file written by wrdata with wr_vecnames and wr_singlescale set."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, column] for column, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}, only {', '.join(table)}")
    return table[name]


# Edges

def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    before, after = value[:-1], value[1:]
    if edge == "rise":
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def edges(time, value, level, edge, after=0.0, least=2):
    found = crossings(time, value, level, edge)
    found = found[found >= after]
    if len(found) < least:
        raise MeasureError(f"{len(found)} {edge} edges after {after:g} s, need {least}")
    return found


def frequency(time, value, level, after=0.0, swing=0.0):
    """Mean frequency from the first to the last rising edge after a time.

    A waveform whose peak-to-peak after that time is under swing has not started.
    """
    late = np.asarray(value)[np.asarray(time) >= after]
    if late.size == 0 or late.max() - late.min() < swing:
        raise MeasureError(f"the swing after {after:g} s is under {swing:g}, the waveform has not started")
    rises = edges(time, value, level, "rise", after, least=3)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def window_frequency(time, value, level, start, stop):
    """Mean frequency from the first to the last rising edge inside a window."""
    rises = edges(time, value, level, "rise", start, least=3)
    rises = rises[rises <= stop]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edges from {start:g} to {stop:g} s, need 3")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def stepped_gain(time, value, level, windows, low, high):
    """Gain in Hz/V from windows at low, high and low control again.

    The two low windows are averaged, so that a frequency drifting linearly
    through the run cancels.
    """
    if len(windows) != 3:
        raise MeasureError("the gain needs three windows, at low, high and low again")
    if high == low:
        raise MeasureError("the two control levels are equal")
    first, middle, last = (window_frequency(time, value, level, start, stop) for start, stop in windows)
    return (middle - (first + last) / 2.0) / (high - low), first, middle, last


def duty_pct(time, value, level, after=0.0):
    """Mean share of each period spent above the level."""
    rises = edges(time, value, level, "rise", after, least=3)
    falls = edges(time, value, level, "fall", rises[0], least=2)
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(highs))


def quadrature_error_deg(time, in_phase, quadrature, level, after=0.0):
    """Worst error of the four quarter periods between I and Q edges, in degrees.

    Q lags I by a quarter period: I rises, Q rises, I falls, Q falls.
    """
    i_rise = edges(time, in_phase, level, "rise", after, least=3)
    period = (i_rise[-1] - i_rise[0]) / (len(i_rise) - 1)
    q_rise = edges(time, quadrature, level, "rise", after)
    i_fall = edges(time, in_phase, level, "fall", after)
    q_fall = edges(time, quadrature, level, "fall", after)
    sequence = [(i_rise, q_rise), (q_rise, i_fall), (i_fall, q_fall), (q_fall, i_rise)]
    worst = 0.0
    for first, second in sequence:
        gaps = []
        for start in first[:-1]:
            following = second[second > start]
            if len(following) == 0:
                continue
            gaps.append(following[0] - start)
        if not gaps:
            raise MeasureError("no pair of edges for a quarter period")
        gap = float(np.mean(gaps))
        if gap > 0.5 * period:
            raise MeasureError("Q does not lag I by a quarter period")
        worst = max(worst, abs(gap - period / 4.0) / period * 360.0)
    return worst


# Tones

def tone_amplitude(time, value, tone, periods=None):
    """Amplitude of one tone over a whole number of its periods at the end of a waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = time[-1] - time[0]
    count = int(math.floor(span * tone)) if periods is None else periods
    if count < 1 or count / tone > span * (1 + 1e-9):
        raise MeasureError(f"the waveform holds less than one period of {tone:g} Hz")
    start = time[-1] - count / tone
    points = max(64, 64 * count)
    grid = np.linspace(start, time[-1], points, endpoint=False)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * tone * (grid - start)
    real = 2 * np.mean(sample * np.cos(phase))
    imaginary = 2 * np.mean(sample * np.sin(phase))
    return math.hypot(real, imaginary)


def spur_dbc(ripple_volts, gain_hz_per_volt, tone):
    """Sideband of narrowband FM from a control-line tone, in dBc."""
    index = gain_hz_per_volt * ripple_volts / tone
    if index <= 0:
        raise MeasureError("no ripple or no gain, the spur is undefined")
    return 20 * math.log10(index / 2)


# Command line

def _main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: waves.py frequency|gain|duty|quadrature|spur FILE ...")
    command, path = argv[0], argv[1]
    table = load(path)
    time = table[next(iter(table))]
    if command == "frequency":
        name, level, after = argv[2], float(argv[3]), float(argv[4])
        swing = float(argv[5]) if len(argv) > 5 else 0.0
        print(f"frequency_hz = {frequency(time, column(table, name), level, after, swing):.9g}")
    elif command == "gain":
        name, level, low, high = argv[2], float(argv[3]), float(argv[4]), float(argv[5])
        bounds = [float(text) for text in argv[6:]]
        if len(bounds) != 6:
            raise MeasureError("the gain needs six window bounds")
        windows = list(zip(bounds[0::2], bounds[1::2]))
        gain, first, middle, last = stepped_gain(time, column(table, name), level, windows, low, high)
        print(f"gain_hz_per_v = {gain:.9g}")
        print(f"frequency_low_hz = {(first + last) / 2.0:.12g}")
        print(f"drift_ppm = {(last / first - 1.0) * 1e6:.6g}")
    elif command == "duty":
        level, after = float(argv[2]), float(argv[3])
        for name in argv[4:]:
            label = "".join(letter if letter.isalnum() else "_" for letter in name).strip("_")
            print(f"duty_{label} = {duty_pct(time, column(table, name), level, after):.6g}")
    elif command == "quadrature":
        in_phase, quadrature, level, after = argv[2], argv[3], float(argv[4]), float(argv[5])
        error = quadrature_error_deg(time, column(table, in_phase), column(table, quadrature), level, after)
        print(f"quad_error_deg = {error:.6g}")
    elif command == "spur":
        name, tone, gain = argv[2], float(argv[3]), float(argv[4])
        ripple = tone_amplitude(time, column(table, name), tone)
        print(f"ripple_mv = {ripple * 1e3:.6g}")
        print(f"spur_dbc = {spur_dbc(ripple, gain, tone):.6g}")
    else:
        raise MeasureError(f"unknown measurement {command}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"waves: {error}", file=sys.stderr)
        sys.exit(1)
