"""Divider edge and reference buffer delay of a run held in reset"""

import argparse
import sys

import numpy as np

from model import waves


def first_edge_after(edges, after):
    later = np.asarray(edges)[np.asarray(edges) >= after]
    if later.size == 0:
        raise waves.MeasureError(f"no edge after {after:g} s")
    return float(later[0])


def buffer_delay(inputs, outputs, longest):
    """Mean delay from each input edge to the next output edge within the longest delay.

    An AC-coupled buffer can miss its first edge, which then has no output edge of its own.
    """
    delays = []
    for edge in inputs:
        following = outputs[(outputs > edge) & (outputs < edge + longest)]
        if following.size:
            delays.append(following[0] - edge)
    if not delays:
        raise waves.MeasureError("no input edge is followed by an output edge")
    return float(np.mean(delays))


def _main(argv):
    parser = argparse.ArgumentParser(description="first divider edge and reference delay")
    parser.add_argument("waves")
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--after", type=float, required=True)
    arguments = parser.parse_args(argv)
    table = waves.load(arguments.waves)
    time = waves.column(table, "time")
    feedback = waves.crossings(time, waves.column(table, "v(fb)"), arguments.level, "rise")
    inputs = waves.edges(time, waves.column(table, "v(ref_in)"), arguments.level, "rise", 0.0, least=1)
    outputs = waves.crossings(time, waves.column(table, "v(ref_clk)"), arguments.level, "rise")
    divider_input = waves.column(table, "v(xtop.div_p)") - waves.column(table, "v(xtop.div_n)")
    rate = waves.frequency(time, divider_input, 0.0, arguments.after, swing=0.2)
    print(f"feedback_edge = {first_edge_after(feedback, arguments.after):.12g}")
    print(f"refbuf_delay = {buffer_delay(inputs, outputs, 2e-9):.6g}")
    print(f"oscillator_hz = {2 * rate:.9g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except waves.MeasureError as error:
        print(f"loop_start: {error}", file=sys.stderr)
        sys.exit(1)
