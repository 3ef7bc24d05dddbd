"""Whole transistor loop after a phase step, against the model"""

import argparse
import sys

import numpy as np

from model import waves
from model.loop import Filter, Loop, ModelError, fit_filter
from model.settle import compare, read_filter, time_errors


def quantization(feedback_edges, input_edges, mean_ratio, input_period):
    """Time by which each feedback edge leads or lags a uniform grid through the modulus sequence alone.

    The count of divider input edges in each feedback period is the modulus that the
    chain took, so the sum of its departures from the mean ratio is the modulator's
    own accumulated quantization.
    """
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    input_edges = np.asarray(input_edges, dtype=float)
    if feedback_edges.size < 2:
        raise ModelError("too few feedback edges")
    counts = [np.count_nonzero((input_edges >= start) & (input_edges < stop))
              for start, stop in zip(feedback_edges[:-1], feedback_edges[1:])]
    if min(counts) < 8 or max(counts) > 31:
        raise ModelError(f"a feedback period of {min(counts)} or {max(counts)} input periods is outside 8 to 31")
    departures = np.array(counts, dtype=float) - mean_ratio
    return np.concatenate([[0.0], np.cumsum(departures)]) * input_period


def own_errors(table, level, start, ratio, reference):
    """Detector time errors from the step's reference edge on, less the modulator's accumulated quantization."""
    time = waves.column(table, "time")
    period = 1.0 / reference
    rises_ref = waves.crossings(time, waves.column(table, "v(ref_clk)"), level, "rise")
    rises_fb = waves.crossings(time, waves.column(table, "v(fb)"), level, "rise")
    rises_ref = rises_ref[rises_ref >= start - period / 4]
    rises_fb = rises_fb[rises_fb >= start - period]
    divider_input = waves.column(table, "v(xtop.div_p)") - waves.column(table, "v(xtop.div_n)")
    inputs = waves.crossings(time, divider_input, 0.0, "rise")

    times, errors = time_errors(rises_ref, rises_fb, period)
    shift = quantization(rises_fb, inputs, ratio / 2.0, 2.0 / (ratio * reference))
    paired = np.array([np.argmin(np.abs(rises_fb - (edge + error))) for edge, error in zip(times, errors)])
    return times, errors - (shift[paired] - shift[paired[0]])


def _main(argv):
    parser = argparse.ArgumentParser(description="whole loop after a phase step against the model")
    parser.add_argument("waves")
    parser.add_argument("filter")
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="reference edge of the step")
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--icp", type=float, required=True)
    parser.add_argument("--ratio", type=float, required=True, help="oscillator over reference")
    parser.add_argument("--reference", type=float, default=100e6)
    arguments = parser.parse_args(argv)

    table = waves.load(arguments.waves)
    times, own = own_errors(table, arguments.level, arguments.start, arguments.ratio, arguments.reference)

    frequency, input_impedance, impedance = read_filter(arguments.filter)
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    loop = Loop(kvco=arguments.kvco, icp=arguments.icp, ratio=arguments.ratio,
                reference=arguments.reference, filter=fit_filter(frequency, input_impedance, impedance, guess))
    for name, value in compare(times, own, loop).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError) as error:
        print(f"loop_run: {error}", file=sys.stderr)
        sys.exit(1)
