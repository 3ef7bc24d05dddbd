"""Device noise from ngspice .noise runs"""

import argparse
import math
import os
import re
import sys

import numpy as np

from model.waves import MeasureError

# Each device of the tank deck belongs to the first group whose pattern it matches
OSCILLATOR_GROUPS = [
    ("cross pair", r"\.xtank\.xcore\.xp[pn]\.|\.xtank\.xcore\.xp[pn]$"),
    ("tail and bias", r"\.xtank\.xcore\.|\.xbias\.|xpumpdiode"),
    ("varactor", r"\.xtank\.xvaractor\."),
    ("banks", r"\.xtank\.x(coarse|medium)\."),
    ("coil", r"\.xtank\.xcoil\."),
    ("fixed capacitor", r"\.xtank\.xfixed_[pn]\."),
    ("divider load", r"\.xload\."),
    ("controls", r"xtie_"),
]

PUMP_GROUPS = [
    ("bleed", r"\.xpump\.xbleed(sw)?\.|\.xpump\.xbleed(sw)?$"),
    ("pump reference", r"\.xbias\.|xtie_|\.xpump\.x(refdiode|refsw|refoff|tbase|t[012]|t[012]sw|setsw|setoff"
                       r"|setdiode|setboost|setboostsw|nbsrc|nbdiode|nboff)\."),
    ("pump", r"\.xpump\."),
]

# Devices that set every pump current at once, so their noise scales up, down and bleed alike
COMMON_GROUPS = ("pump reference",)

# The baseband runs must reach from below to above the integration band
BASEBAND = (1e3, 1e8)
PARTS = ("white", "rate", "current")


def read_raw(path):
    """Vectors of an ASCII raw file from ngspice's write command, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ASCII raw file")
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 4:
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        field = line.split("\t")[-1].strip()
        if not field:
            continue
        try:
            numbers.append(float(field))
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line!r}")
    if len(numbers) != count * points or points == 0:
        raise MeasureError(f"{path} holds {len(numbers)} values, expected {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's total output noise, without its parts, checked against the sum."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise MeasureError("the noise run has no onoise_spectrum or frequency")
    known = set(names)
    totals = {}
    for name in names:
        # a part is named after its device with a suffix that follows an underscore
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        if not any(name[:index] in known for index in cuts):
            totals[name[len("onoise_"):]] = vectors[name]
    if not totals:
        raise MeasureError("the noise run holds no device contributions")
    whole = vectors["onoise_spectrum"]
    summed = np.sum(list(totals.values()), axis=0)
    if np.any(np.abs(summed - whole) > 0.02 * np.abs(whole) + 1e-40):
        raise MeasureError("the device contributions do not add up to the output noise")
    return vectors["frequency"], totals


def silent(values):
    """True for a device that the bench made noiseless."""
    return bool(np.all(np.asarray(values) == 0))


def group_of(device, groups):
    for name, pattern in groups:
        if re.search(pattern, device):
            return name
    raise MeasureError(f"device {device} belongs to no noise group")


def split_white(frequency, values):
    """Low-frequency part of a baseband spectrum at each frequency, and its white floor.

    The floor is what is left at the top of the run once the low-frequency
    part is taken to fall as 1/f over the last step, so a device whose noise
    is cut by a filter keeps a floor near zero. A spectrum that rises with
    frequency has no low-frequency part.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    step = frequency[-2] / frequency[-1]
    top = (values[-2] - values[-1]) / (1.0 - step)
    if top <= 0:
        return np.zeros_like(values), float(values[-1])
    floor = max(float(values[-1]) - step * top, 0.0)
    return np.maximum(values - floor, 0.0), floor


def signed_pair(positive, negative, difference):
    """Signed transfers to the two tank nodes, from |a|^2, |b|^2 and |a - b|^2.

    The larger of the two is taken as positive, which holds the physical sign
    for a device whose own node carries most of its noise.
    """
    cross = 0.5 * (positive + negative - difference)
    if positive >= negative:
        first = math.sqrt(positive)
        return first, (cross / first if first > 0 else 0.0)
    second = math.sqrt(negative)
    return cross / second, second


def phase_rate(points, low_runs, carrier_runs, groups):
    """White and low-frequency phase-rate densities of each group.

    points lists (hp, hn) for each bias point. low_runs and carrier_runs hold,
    for each bias point, the frequencies and the device totals of the three
    outputs (p, n, d). The white density at a bias point is
    hp^2 P + hn^2 N + 2 hp hn X at the carrier, averaged over the cycle. The
    low-frequency part upconverts through the cycle mean of the signed
    transfer at each baseband frequency, so it is the squared mean there, and
    a filter in a device's path shows as it is. The last result is each
    group's low-frequency current into both nodes together, in A^2/Hz, which
    a measured frequency-to-current gain can convert.
    """
    if not points or len(low_runs) != len(points) or len(carrier_runs) != len(points):
        raise MeasureError("every bias point needs its low and carrier runs")
    frequency = np.asarray(low_runs[0][0], dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a baseband run needs at least three increasing frequencies")
    if frequency[0] > BASEBAND[0] * (1 + 1e-6) or frequency[-1] < BASEBAND[1] * (1 - 1e-6):
        raise MeasureError(f"the baseband run covers {frequency[0]:g} to {frequency[-1]:g} Hz,"
                           f" not {BASEBAND[0]:g} to {BASEBAND[1]:g} Hz")
    white = {}
    rate_sums = {}
    current_sums = {}
    for (hp, hn), low, carrier in zip(points, low_runs, carrier_runs):
        frequency_low, low_p, low_n, low_d = low
        if np.shape(frequency_low) != frequency.shape or not np.allclose(frequency_low, frequency, rtol=1e-9):
            raise MeasureError("the baseband runs of the bias points differ in frequency")
        frequency_carrier, high_p, high_n, high_d = carrier
        for device in high_p:
            if device not in high_n or device not in high_d:
                raise MeasureError(f"device {device} is missing from an output")
            if any(device not in run for run in (low_p, low_n, low_d)):
                raise MeasureError(f"device {device} is missing from a baseband run")
            if all(silent(run[device]) for run in (high_p, high_n, high_d, low_p, low_n, low_d)):
                continue
            group = group_of(device, groups)
            p, n, d = float(high_p[device][0]), float(high_n[device][0]), float(high_d[device][0])
            cross = 0.5 * (p + n - d)
            density = max(hp * hp * p + hn * hn * n + 2.0 * hp * hn * cross, 0.0)
            white[group] = white.get(group, 0.0) + density / len(points)

            # split each output, then sign the pair at every frequency
            slow = [split_white(frequency, run[device])[0] for run in (low_p, low_n, low_d)]
            pairs = np.array([signed_pair(*values) for values in zip(*slow)])
            rates = rate_sums.setdefault(group, {}).setdefault(device, np.zeros_like(frequency))
            rates += (hp * pairs[:, 0] + hn * pairs[:, 1]) / len(points)
            currents = current_sums.setdefault(group, {}).setdefault(device, np.zeros_like(frequency))
            currents += (pairs[:, 0] + pairs[:, 1]) / len(points)
    rate = {group: np.sum([value ** 2 for value in devices.values()], axis=0)
            for group, devices in rate_sums.items()}
    current = {group: np.sum([value ** 2 for value in devices.values()], axis=0)
               for group, devices in current_sums.items()}
    return frequency, white, rate, current


def read_points(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines or lines[0] != ["theta", "vtp", "vtn", "hp", "hn"]:
        raise MeasureError(f"{path} does not start with the header 'theta vtp vtn hp hn'")
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}")
        if len(values) != 5:
            raise MeasureError(f"{path}:{number}: expected five columns")
        points.append((values[3], values[4]))
    if len(points) < 4:
        raise MeasureError(f"{path} holds {len(points)} bias points, need at least 4")
    return points


class Source:
    """Phase-rate and current densities of one group against baseband frequency."""

    def __init__(self, frequency, white, rate, current):
        self.frequency = np.asarray(frequency, dtype=float)
        self.white = np.asarray(white, dtype=float)
        self.rate = np.asarray(rate, dtype=float)
        self.current = np.asarray(current, dtype=float)


def write_sources(path, frequency, white, rate, current, groups):
    with open(path, "w") as handle:
        handle.write("source part " + " ".join(f"{value:.6e}" for value in frequency) + "\n")
        for group, _ in groups:
            if group not in white:
                continue
            name = group.replace(" ", "_")
            rows = (("white", np.full(len(frequency), white[group])),
                    ("rate", rate.get(group, np.zeros(len(frequency)))),
                    ("current", current.get(group, np.zeros(len(frequency)))))
            for part, values in rows:
                handle.write(f"{name} {part} " + " ".join(f"{value:.6e}" for value in values) + "\n")


def read_sources(path):
    """Table of white, low-frequency rate and current densities against frequency, by source."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines or lines[0][:2] != ["source", "part"]:
        raise MeasureError(f"{path} does not start with the header 'source part' and its frequencies")
    try:
        frequency = np.array([float(field) for field in lines[0][2:]])
    except ValueError:
        raise MeasureError(f"{path}: unparsed frequency in the header")
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the header needs at least two increasing frequencies")
    parts = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != 2 + frequency.size or fields[1] not in PARTS:
                raise ValueError
            values = np.array([float(field) for field in fields[2:]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"{path}:{number}: densities must be finite and not negative")
        source = parts.setdefault(fields[0].replace("_", " "), {})
        if fields[1] in source:
            raise MeasureError(f"{path}:{number}: {fields[0]} {fields[1]} is given twice")
        source[fields[1]] = values
    if not parts:
        raise MeasureError(f"{path} lists no source")
    sources = {}
    for name, source in parts.items():
        missing = [part for part in PARTS if part not in source]
        if missing:
            raise MeasureError(f"{path}: {name} has no {' or '.join(missing)} row")
        sources[name] = Source(frequency, source["white"], source["rate"], source["current"])
    return sources


def _oscillator(arguments):
    points = read_points(arguments.table)
    if len(points) != arguments.count:
        raise MeasureError(f"{len(points)} bias points in the table, {arguments.count} runs")
    low_runs, carrier_runs = [], []
    for index in range(arguments.count):
        for runs, band in ((low_runs, "low"), (carrier_runs, "carrier")):
            entry = []
            for label in ("p", "n", "d"):
                frequency, totals = device_totals(read_raw(os.path.join(arguments.folder, f"osc_{index}_{label}_{band}.raw")))
                entry.append(totals)
            runs.append((frequency, *entry))
    frequency, white, rate, current = phase_rate(points, low_runs, carrier_runs, OSCILLATOR_GROUPS)
    write_sources(arguments.output, frequency, white, rate, current, OSCILLATOR_GROUPS)
    offset = 1e6
    slow = sum(float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(np.maximum(values, 1e-300)))))
               for values in rate.values())
    total = sum(white.values()) + slow
    print(f"oscillator_free_1mhz_dbc = {10 * math.log10(total / (2 * math.pi * offset) ** 2 / 2):.6g}")


def _main(argv):
    parser = argparse.ArgumentParser(description="device noise by source")
    commands = parser.add_subparsers(dest="command", required=True)
    oscillator = commands.add_parser("oscillator")
    oscillator.add_argument("table")
    oscillator.add_argument("folder")
    oscillator.add_argument("--count", type=int, required=True)
    oscillator.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    print(f"device noise: {arguments.command}", file=sys.stderr, flush=True)
    _oscillator(arguments)


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"device noise: {error}", file=sys.stderr)
        sys.exit(1)
