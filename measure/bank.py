"""Bank steps and differential nonlinearity"""

import argparse
import math
import sys

from model.waves import MeasureError


def read_caps(path):
    """Return the capacitance of each code from lines 'code farads', codes 0 upwards in order."""
    caps = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected a code and a capacitance")
            try:
                code, value = int(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if code != len(caps):
                raise MeasureError(f"{path}:{number}: code {code} out of order")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: capacitance is not finite")
            caps.append(value)
    return caps


def steps(caps):
    """Return every step between adjacent codes, the mean step and the worst deviation in mean steps."""
    if len(caps) < 3:
        raise MeasureError(f"{len(caps)} codes, a step needs three codes or more to judge")
    deltas = [upper - lower for lower, upper in zip(caps, caps[1:])]
    mean = (caps[-1] - caps[0]) / len(deltas)
    if mean <= 0:
        raise MeasureError("the highest code has no more capacitance than the lowest")
    dnl = max(abs(delta - mean) for delta in deltas) / mean
    return deltas, mean, dnl


def _main(argv):
    parser = argparse.ArgumentParser(description="bank steps and differential nonlinearity")
    parser.add_argument("caps", help="lines of code and differential capacitance in farads")
    arguments = parser.parse_args(argv)
    caps = read_caps(arguments.caps)
    deltas, mean, dnl = steps(caps)
    print(f"dnl_lsb = {dnl:.4g}")
    print(f"step_mean_ff = {mean * 1e15:.4g}")
    print(f"step_min_ff = {min(deltas) * 1e15:.4g}")
    print(f"step_max_ff = {max(deltas) * 1e15:.4g}")
    print(f"cap_lowest_ff = {caps[0] * 1e15:.4g}")
    print(f"cap_highest_ff = {caps[-1] * 1e15:.4g}")
    for code, delta in enumerate(deltas, 1):
        print(f"step_{code}_ff = {delta * 1e15:.4g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"bank: {error}", file=sys.stderr)
        sys.exit(1)
