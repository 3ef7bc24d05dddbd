"""Detector time errors of a settling run against the model"""

import argparse
import sys

import numpy as np

from model import waves
from model.loop import Filter, Loop, ModelError, fit_filter, hold_error_ps, step_error_pct


def time_errors(reference_edges, feedback_edges, period):
    """Feedback edge minus the nearest reference edge, one value a reference cycle.

    A positive error is a late feedback edge.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < 2 or feedback_edges.size < 2:
        raise ModelError("too few edges to pair")
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if len(errors) < 2:
        raise ModelError("no feedback edge lies within half a period of a reference edge")
    gaps = np.diff(times)
    if np.any(gaps > 1.5 * period):
        raise ModelError("a reference cycle has no feedback edge within half a period")
    return np.array(times), np.array(errors)


def feedback_delays(time, phase, feedback_edges, reference, ratio, offset):
    """Each behavioural divider edge and the delay of the feedback edge after it.

    The divider's rising edge is where reference * time + phase / ratio + offset
    passes a whole cycle, with the oscillator's excess phase in cycles. The kit
    buffer's delay is the same every cycle, so a spread in these delays is timing
    that the simulator's time steps have moved.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if time.size != phase.size or time.size < 2:
        raise ModelError("time and phase do not pair up")
    period = 1.0 / reference
    cycles = reference * time + phase / ratio + offset
    whole = np.floor(cycles)
    hits = np.nonzero(np.diff(whole) > 0)[0]
    share = (whole[hits + 1] - cycles[hits]) / (cycles[hits + 1] - cycles[hits])
    divider_edges = time[hits] + share * (time[hits + 1] - time[hits])

    # drop divider edges whose buffer edge would fall after the run
    divider_edges = divider_edges[divider_edges < time[-1] - period / 2]
    if divider_edges.size < 2:
        raise ModelError("the behavioural divider made fewer than two edges")
    delays = []
    for edge in divider_edges:
        following = feedback_edges[(feedback_edges >= edge) & (feedback_edges < edge + period / 2)]
        if following.size != 1:
            raise ModelError(f"{following.size} feedback edges within half a period after the divider edge at {edge:.4g} s")
        delays.append(following[0] - edge)
    return divider_edges, np.array(delays)


def read_filter(path):
    table = waves.load(path)
    frequency = waves.column(table, "frequency")
    input_impedance = waves.column(table, "zinr") + 1j * waves.column(table, "zini")
    impedance = waves.column(table, "ztr") + 1j * waves.column(table, "zti")
    return frequency, input_impedance, impedance


def drift_ps(times, errors, span=1e-6):
    """Move of the time error over the last span of the run, from a straight line through it, in ps.

    A loop that holds its balance point reads near zero whatever its cycle-to-cycle
    ripple, while a balance point that still moves reads its full move.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 2:
        raise ModelError("times and time errors do not pair up")
    if times[-1] - times[0] < span:
        raise ModelError(f"the run holds {(times[-1] - times[0]) * 1e6:.2f} us of time errors, under the {span * 1e6:.2f} us judged")
    last = times >= times[-1] - span
    if np.count_nonzero(last) < 20:
        raise ModelError("fewer than 20 time errors in the judged span")
    slope, _ = np.polyfit(times[last] - times[-1], errors[last], 1)
    return float(slope * span * 1e12)


def compare(times, errors, loop, count=32):
    """Hold error, and the largest departure from the model's step response.

    The balance point and the step are fitted together, since the run ends
    before the response has quite died away.
    """
    unit = loop.error_step(times - times[0], 1.0)
    basis = np.column_stack([np.ones_like(unit), unit])
    (final, step), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    if abs(step) < 20e-12:
        raise ModelError(f"the run holds a step of only {step * 1e12:.1f} ps, none to compare")
    model = final + step * unit
    return {
        "hold_error_ps": hold_error_ps(errors, count),
        "drift_ps": drift_ps(times, errors),
        "step_error_pct": step_error_pct(times, errors, model, step),
        "step_ps": step * 1e12,
        "final_error_ps": final * 1e12,
        "cycles": len(errors),
    }


def _main(argv):
    parser = argparse.ArgumentParser(description="detector time errors against the model")
    parser.add_argument("waves")
    parser.add_argument("filter")
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--icp", type=float, required=True)
    parser.add_argument("--ratio", type=float, required=True)
    parser.add_argument("--reference", type=float, default=100e6)
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--ref", default="v(ref_clk)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--phase", default="v(phase)")
    parser.add_argument("--phase-offset", type=float,
                        help="divider phase at time zero in cycles, to time the feedback buffer")
    arguments = parser.parse_args(argv)

    table = waves.load(arguments.waves)
    time = waves.column(table, "time")
    period = 1.0 / arguments.reference
    rises_ref = waves.crossings(time, waves.column(table, arguments.ref), arguments.level, "rise")
    rises_fb = waves.crossings(time, waves.column(table, arguments.fb), arguments.level, "rise")
    times, errors = time_errors(rises_ref, rises_fb, period)

    frequency, input_impedance, impedance = read_filter(arguments.filter)
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    fitted = fit_filter(frequency, input_impedance, impedance, guess)
    loop = Loop(kvco=arguments.kvco, icp=arguments.icp, ratio=arguments.ratio,
                reference=arguments.reference, filter=fitted)
    figures = compare(times, errors, loop)
    if arguments.phase_offset is not None:
        _, delays = feedback_delays(time, waves.column(table, arguments.phase), rises_fb,
                                    arguments.reference, arguments.ratio, arguments.phase_offset)
        figures["feedback_delay_ps"] = float(np.mean(delays)) * 1e12
        figures["feedback_delay_spread_ps"] = float(np.ptp(delays)) * 1e12
    figures["pm_deg"] = loop.phase_margin()
    figures["bandwidth_mhz"] = loop.crossover() / 1e6
    for name in ("c1", "r1", "c2", "r3", "c3"):
        scale = 1e12 if name.startswith("c") else 1e-3
        unit = "pf" if name.startswith("c") else "kohm"
        figures[f"filter_{name}_{unit}"] = getattr(fitted, name) * scale
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
