"""Stage delays of the quadrature paths"""

import argparse
import sys

import numpy as np

from model.waves import MeasureError, column, edges, load


def node_wave(table, expression):
    """A node's voltage, or the difference of two written as v(a)-v(b)."""
    if ")-v(" in expression:
        positive, negative = expression.split(")-v(", 1)
        return column(table, positive + ")") - column(table, "v(" + negative), True
    return column(table, expression), False


def window_level(time, value, start, stop):
    """Midpoint of a node's swing inside the window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no points between {start:g} and {stop:g} s")
    return 0.5 * (float(np.max(value[inside])) + float(np.min(value[inside])))


def next_delays(reference, events):
    """Time from each reference edge to the first event after it."""
    events = np.asarray(events, dtype=float)
    found = []
    for edge in reference:
        later = events[events > edge]
        if len(later) == 0:
            raise MeasureError(f"no edge follows the reference edge at {edge:g} s")
        found.append(later[0] - edge)
    return np.array(found)


def reference_edges(time, value, start, stop):
    """Rising and falling zero crossings of a differential input inside the window.

    The last period of the window is left out, so that every edge has a response in the file.
    """
    rises = edges(time, value, 0.0, "rise", start, least=3)
    inside = rises[rises <= stop]
    if len(inside) < 3:
        raise MeasureError("the window holds fewer than two periods of the input")
    period = float(np.mean(np.diff(inside)))
    end = stop - period
    rises = rises[rises <= end]
    falls = edges(time, value, 0.0, "fall", start, least=2)
    falls = falls[falls <= end]
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError("the window holds fewer than two periods of the input")
    return rises, falls, period


def stage_delays(time, reference, wave, level, polarity):
    """Mean delay of a node's edge after the input's rising and falling crossings.

    A node of polarity + rises after the input rises, one of polarity - falls.
    """
    if polarity not in ("+", "-"):
        raise MeasureError(f"polarity must be + or -, not {polarity}")
    rises, falls = reference
    start = float(min(rises[0], falls[0]))
    after_rise = "rise" if polarity == "+" else "fall"
    after_fall = "fall" if polarity == "+" else "rise"
    node_after_rise = edges(time, wave, level, after_rise, start, least=len(rises))
    node_after_fall = edges(time, wave, level, after_fall, start, least=len(falls))
    return float(np.mean(next_delays(rises, node_after_rise))), float(np.mean(next_delays(falls, node_after_fall)))


def path_delays(table, start, stop, input_expression, stages):
    """Delays of each stage of one path, from the input's differential crossing.

    stages holds (label, expression, polarity). Single-ended nodes cross at the middle of
    their swing in the window, differential ones at zero.
    """
    time = table[next(iter(table))]
    value, differential = node_wave(table, input_expression)
    if not differential:
        raise MeasureError(f"the input {input_expression} must be differential, v(a)-v(b)")
    rises, falls, period = reference_edges(time, value, start, stop)
    found = {}
    for label, expression, polarity in stages:
        wave, differential = node_wave(table, expression)
        level = 0.0 if differential else window_level(time, wave, start, stop)
        found[label] = stage_delays(time, (rises, falls), wave, level, polarity)
    return (rises, falls, period), found


def input_skew(in_phase, quadrature):
    """Mean lag of Q's input crossings after I's, less a quarter period, in seconds, rise then fall."""
    (i_rises, i_falls, period), (q_rises, q_falls, _) = in_phase, quadrature
    skews = []
    for first, second in ((i_rises, q_rises), (i_falls, q_falls)):
        lags = next_delays(first[first < second[-1]], second)
        skews.append(float(np.mean(lags)) - period / 4.0)
    return skews, period


def stage_errors(in_phase, quadrature):
    """Quadrature error at each stage that both paths share, in degrees, rise then fall."""
    (i_edges, i_delays), (q_edges, q_delays) = in_phase, quadrature
    skews, period = input_skew(i_edges, q_edges)
    errors = {"input": tuple(360.0 * skew / period for skew in skews)}
    for label in i_delays:
        if label not in q_delays:
            raise MeasureError(f"stage {label} is on the I path only")
        errors[label] = tuple(360.0 * (skew + q - i) / period
                              for skew, i, q in zip(skews, i_delays[label], q_delays[label]))
    return errors


# Command line

def _stage(text):
    fields = text.split(",")
    if len(fields) != 3:
        raise MeasureError(f"a stage is label,expression,polarity, not {text}")
    return tuple(fields)


def _main(argv):
    parser = argparse.ArgumentParser(description="stage delays and quadrature error of the I and Q paths")
    parser.add_argument("waves")
    parser.add_argument("start", type=float)
    parser.add_argument("stop", type=float)
    parser.add_argument("--path", nargs="+", action="append", required=True,
                        metavar="NAME INPUT STAGE", help="name, v(a)-v(b) input, then label,expression,polarity")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("I", "Q"))
    arguments = parser.parse_args(argv)
    table = load(arguments.waves)

    # Time each path
    paths = {}
    for group in arguments.path:
        if len(group) < 3:
            raise MeasureError(f"path {group[0]} needs an input and at least one stage")
        name, expression, stages = group[0], group[1], [_stage(text) for text in group[2:]]
        paths[name] = path_delays(table, arguments.start, arguments.stop, expression, stages)
        for label, (rise, fall) in paths[name][1].items():
            print(f"delay_{name}_{label}_rise_ps = {1e12 * rise:.6g}")
            print(f"delay_{name}_{label}_fall_ps = {1e12 * fall:.6g}")

    # Compare each pair stage by stage
    for in_phase, quadrature in arguments.pair:
        for name in (in_phase, quadrature):
            if name not in paths:
                raise MeasureError(f"pair names an unknown path {name}")
        for label, (rise, fall) in stage_errors(paths[in_phase], paths[quadrature]).items():
            print(f"quad_{in_phase}_{quadrature}_{label}_rise_deg = {rise:.6g}")
            print(f"quad_{in_phase}_{quadrature}_{label}_fall_deg = {fall:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, ValueError) as error:
        print(f"quadrature: {error}", file=sys.stderr)
        sys.exit(1)
