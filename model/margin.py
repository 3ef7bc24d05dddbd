"""Phase margin of the loop from block measurements"""

import argparse
import sys

from model import waves
from model.loop import Filter, Loop, ModelError, fit_filter
from model.settle import read_filter


def worst_margin(gains, icp, ratio, reference, fitted, delay=0.0):
    """Least phase margin, and its crossover, over a list of oscillator gains."""
    if not gains:
        raise ModelError("no oscillator gain to judge")
    results = []
    for gain in gains:
        loop = Loop(kvco=gain, icp=icp, ratio=ratio, reference=reference, filter=fitted, delay=delay)
        results.append((loop.phase_margin(), loop.crossover(), gain))
    return min(results)


def _main(argv):
    parser = argparse.ArgumentParser(description="phase margin from block measurements")
    parser.add_argument("filter")
    parser.add_argument("--gains", type=float, nargs="+", required=True)
    parser.add_argument("--icp", type=float, required=True)
    parser.add_argument("--ratio", type=float, required=True)
    parser.add_argument("--reference", type=float, default=100e6)
    parser.add_argument("--delay", type=float, default=0.0)
    arguments = parser.parse_args(argv)

    frequency, input_impedance, impedance = read_filter(arguments.filter)
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    fitted = fit_filter(frequency, input_impedance, impedance, guess)
    margin, crossover, gain = worst_margin(arguments.gains, arguments.icp, arguments.ratio,
                                           arguments.reference, fitted, arguments.delay)
    print(f"pm_deg = {margin:.6g}")
    print(f"bandwidth_mhz = {crossover / 1e6:.6g}")
    print(f"pm_gain_mhz_per_v = {gain / 1e6:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError) as error:
        print(f"margin: {error}", file=sys.stderr)
        sys.exit(1)
