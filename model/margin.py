"""Phase margin of the loop from block measurements"""

import argparse
import math
import sys

import numpy as np

from model import waves
from model.loop import Filter, Loop, ModelError, fit_filter
from model.settle import read_filter


def window_gains(vtunes, frequencies):
    """Oscillator gain at each vtune, from a quadratic through each point and its neighbours.

    The end points take the quadratic of the three nearest points, so a band that
    flattens towards the window's ends reads its own low gain there.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.size != frequencies.size:
        raise ModelError(f"{vtunes.size} vtune values against {frequencies.size} frequencies")
    if vtunes.size < 3:
        raise ModelError("the gain over the window needs at least three vtune values")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise ModelError("a vtune value or frequency is not finite")
    order = np.argsort(vtunes)
    vtunes, frequencies = vtunes[order], frequencies[order]
    if np.any(np.diff(vtunes) <= 0):
        raise ModelError("two frequencies at the same vtune")
    gains = np.empty_like(vtunes)
    for index, vtune in enumerate(vtunes):
        first = min(max(index - 1, 0), vtunes.size - 3)
        local = slice(first, first + 3)
        curve = np.polyfit(vtunes[local] - vtune, frequencies[local], 2)
        gains[index] = curve[1]
    restored = np.empty_like(gains)
    restored[order] = gains
    return restored


def loop_delay(reference, receiver, buffer):
    """Half a reference period for the detector's sampling, and the measured path delays."""
    for name, value in (("reference", reference), ("receiver", receiver), ("buffer", buffer)):
        if not math.isfinite(value) or value < 0 or (name == "reference" and value == 0):
            raise ModelError(f"{name} must be positive and finite, not {value}")
    return 0.5 / reference + receiver + buffer


def worst_margin(gains, icp, ratio, reference, fitted, delay=0.0):
    """Least phase margin, and its crossover, over a list of oscillator gains."""
    if not len(gains):
        raise ModelError("no oscillator gain to judge")
    results = []
    for gain in gains:
        loop = Loop(kvco=gain, icp=icp, ratio=ratio, reference=reference, filter=fitted, delay=delay)
        results.append((loop.phase_margin(), loop.crossover(), gain))
    return min(results)


def _main(argv):
    parser = argparse.ArgumentParser(description="phase margin from block measurements")
    parser.add_argument("filter")
    parser.add_argument("--lock-gain", type=float, help="gain at the lock voltage, Hz/V, judged and reported alone too")
    parser.add_argument("--gains", type=float, nargs="*", default=[], help="further gains to judge, Hz/V")
    parser.add_argument("--vtunes", type=float, nargs="*", default=[], help="control window points, V")
    parser.add_argument("--frequencies", type=float, nargs="*", default=[], help="band frequency at each point, Hz")
    parser.add_argument("--icp", type=float, required=True)
    parser.add_argument("--ratio", type=float, required=True)
    parser.add_argument("--reference", type=float, default=100e6)
    parser.add_argument("--receiver", type=float, default=0.0, help="reference receiver delay, s")
    parser.add_argument("--buffer", type=float, default=0.0, help="feedback buffer delay, s")
    parser.add_argument("--sampled", action="store_true", help="add half a reference period for the detector")
    arguments = parser.parse_args(argv)

    gains = list(arguments.gains)
    if arguments.lock_gain is not None:
        gains.append(arguments.lock_gain)
    window = []
    if arguments.vtunes or arguments.frequencies:
        window = list(window_gains(arguments.vtunes, arguments.frequencies))
    gains += window
    if arguments.sampled:
        delay = loop_delay(arguments.reference, arguments.receiver, arguments.buffer)
    else:
        delay = arguments.receiver + arguments.buffer

    frequency, input_impedance, impedance = read_filter(arguments.filter)
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    fitted = fit_filter(frequency, input_impedance, impedance, guess)
    margin, crossover, gain = worst_margin(gains, arguments.icp, arguments.ratio,
                                           arguments.reference, fitted, delay)
    print(f"pm_deg = {margin:.6g}")
    print(f"bandwidth_mhz = {crossover / 1e6:.6g}")
    print(f"pm_gain_mhz_per_v = {gain / 1e6:.6g}")
    print(f"loop_delay_ns = {delay * 1e9:.6g}")
    if arguments.lock_gain is not None:
        lock_margin, lock_crossover, _ = worst_margin([arguments.lock_gain], arguments.icp, arguments.ratio,
                                                     arguments.reference, fitted, delay)
        print(f"pm_lock_deg = {lock_margin:.6g}")
        print(f"bandwidth_lock_mhz = {lock_crossover / 1e6:.6g}")
    if window:
        print(f"window_gain_min_mhz_per_v = {min(window) / 1e6:.6g}")
        print(f"window_gain_max_mhz_per_v = {max(window) / 1e6:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError) as error:
        print(f"margin: {error}", file=sys.stderr)
        sys.exit(1)
