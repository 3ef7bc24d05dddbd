"""Length of the whole-loop run after a phase step, from the model

The loop's zero (R1 C1) leaves a slow tail after the undershoot, so the run is
sized by the model: the hold window of the last count reference cycles starts
once the model's residual time error stays within the hold bar for good.
"""

import argparse
import sys

import numpy as np

from model import waves
from model.loop import Filter, Loop, ModelError, fit_filter
from model.settle import read_filter


def settled_time(loop, step, bar, limit=20e-6):
    """First time after which the model's residual |step x response| stays under bar.

    The response is sampled at the reference rate, as the detector sees it.
    """
    if step <= 0 or bar <= 0:
        raise ModelError("the step and the bar must be positive")
    period = 1.0 / loop.reference
    times = np.arange(0.0, limit, period)
    residual = np.abs(loop.error_step(times, step))
    outside = np.nonzero(residual >= bar)[0]
    if outside.size and outside[-1] == times.size - 1:
        raise ModelError(f"the model does not settle within {bar * 1e12:.1f} ps in {limit * 1e6:.0f} us")
    return float(times[outside[-1] + 1]) if outside.size else 0.0


def run_length(loop, step, bar, count=32):
    """Run after the step: whole reference cycles to the model's settling, then the hold window."""
    period = 1.0 / loop.reference
    cycles = int(np.ceil(settled_time(loop, step, bar) / period - 1e-9)) + count
    return cycles * period


def _main(argv):
    parser = argparse.ArgumentParser(description="length of the whole-loop run after a phase step")
    parser.add_argument("filter")
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--icp", type=float, required=True)
    parser.add_argument("--ratio", type=float, required=True)
    parser.add_argument("--step", type=float, required=True, help="phase step, s")
    parser.add_argument("--bar", type=float, required=True, help="hold error allowed, s")
    parser.add_argument("--count", type=int, default=32, help="reference cycles of the hold window")
    parser.add_argument("--reference", type=float, default=100e6)
    arguments = parser.parse_args(argv)

    frequency, input_impedance, impedance = read_filter(arguments.filter)
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    loop = Loop(kvco=arguments.kvco, icp=arguments.icp, ratio=arguments.ratio,
                reference=arguments.reference, filter=fit_filter(frequency, input_impedance, impedance, guess))
    print(f"settled_s = {settled_time(loop, arguments.step, arguments.bar):.6g}")
    print(f"duration_s = {run_length(loop, arguments.step, arguments.bar, arguments.count):.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError, OSError) as error:
        print(f"loop_plan: {error}", file=sys.stderr)
        sys.exit(1)
