"""Reference cycles of the transistor loop started in lock"""

import argparse
import sys

import numpy as np

from model import mash, waves
from model.loop import ModelError
from model.loop_run import quantization
from model.settle import time_errors


def modulus_at(time, bits, moments, level):
    """Modulus read from the five bit waveforms at each moment."""
    values = []
    for moment in moments:
        value = 0
        for weight, bit in enumerate(bits):
            if np.interp(moment, time, bit) > level:
                value |= 1 << weight
        values.append(value)
    return np.array(values)


def count_errors(feedback_edges, input_edges, moduli):
    """Divider periods that differ from the modulus set for them.

    The modulus read between feedback edges k and k+1 sets the period from
    edge k+1 to edge k+2.
    """
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    input_edges = np.asarray(input_edges, dtype=float)
    moduli = np.asarray(moduli)
    if feedback_edges.size < 3 or moduli.size < feedback_edges.size - 2:
        raise ModelError("too few divider periods to count")
    errors, counts = 0, []
    for index in range(feedback_edges.size - 2):
        start, stop = feedback_edges[index + 1], feedback_edges[index + 2]
        count = int(np.count_nonzero((input_edges >= start) & (input_edges < stop)))
        counts.append(count)
        if count != moduli[index]:
            errors += 1
    return errors, counts


def charges(time, current, centres, period):
    """Charge delivered in the reference cycle around each centre."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    result = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise ModelError("a reference cycle reaches past the waveform")
        result.append(np.interp(stop, time, integral) - np.interp(start, time, integral))
    return np.array(result)


def sign_errors(errors, delivered, dead_band):
    """Cycle pairs whose change of net charge has the wrong sign for their change of time error.

    A feedback edge later than in the cycle before must bring more net charge,
    which raises vtune and the oscillator's frequency. Judging the change keeps
    the test free of the balance point, which the pump's switching moves away
    from its static estimate.
    """
    errors = np.asarray(errors, dtype=float)
    delivered = np.asarray(delivered, dtype=float)
    if errors.size != delivered.size or errors.size < 2:
        raise ModelError("time errors and charges do not pair up")
    moves = np.diff(errors)
    changes = np.diff(delivered)
    judged = np.abs(moves) > dead_band
    wrong = judged & (np.sign(moves) != np.sign(changes))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def balance_sign_errors(errors, balance, delivered, dead_band):
    """Cycles whose net charge has the wrong sign against a balance point given from outside."""
    errors = np.asarray(errors, dtype=float) - balance
    delivered = np.asarray(delivered, dtype=float)
    if errors.size != delivered.size or errors.size == 0:
        raise ModelError("time errors and charges do not pair up")
    judged = np.abs(errors) > dead_band
    return int(np.count_nonzero(judged & (np.sign(errors) != np.sign(delivered))))


def frequency_error_ppm(input_edges, start, stop, target):
    """Oscillator frequency from the divider input's edges in a window, in ppm from the target.

    The divider input is the quadrature clock, at half the oscillator's frequency.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    inside = input_edges[(input_edges >= start) & (input_edges <= stop)]
    if inside.size < 3:
        raise ModelError(f"{inside.size} divider input edges between {start:g} and {stop:g} s")
    oscillator = 2.0 * (inside.size - 1) / (inside[-1] - inside[0])
    return float((oscillator / target - 1.0) * 1e6)


def _main(argv):
    parser = argparse.ArgumentParser(description="ten reference cycles started in lock")
    parser.add_argument("waves")
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="first reference edge to judge")
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles judged, each against the one before")
    parser.add_argument("--balance", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--fraction", type=int, required=True)
    parser.add_argument("--integer", type=int, required=True)
    parser.add_argument("--reference", type=float, default=100e6)
    parser.add_argument("--dead-band", type=float, default=20e-12)
    arguments = parser.parse_args(argv)

    table = waves.load(arguments.waves)
    time = waves.column(table, "time")
    period = 1.0 / arguments.reference
    stop = arguments.start + (arguments.cycles - 0.5) * period

    # Time errors and charges of the judged cycles
    reference = waves.crossings(time, waves.column(table, "v(ref_clk)"), arguments.level, "rise")
    feedback = waves.crossings(time, waves.column(table, "v(fb)"), arguments.level, "rise")
    reference = reference[(reference >= arguments.start - 1.25 * period) & (reference <= stop)]
    if reference.size != arguments.cycles + 1:
        raise ModelError(f"{reference.size} reference edges in the judged window, expected {arguments.cycles + 1}")
    centres, errors = time_errors(reference, feedback, period)
    if centres.size != arguments.cycles + 1:
        raise ModelError("a judged reference cycle has no feedback edge")
    delivered = charges(time, waves.column(table, "i(v.xtop.vprobe_cp)"), centres, period)
    wrong, judged = sign_errors(errors, delivered, arguments.dead_band)
    against_balance = balance_sign_errors(errors[1:], arguments.balance, delivered[1:], arguments.dead_band)

    # Divider periods against the modulus
    divider_input = waves.column(table, "v(xtop.div_p)") - waves.column(table, "v(xtop.div_n)")
    inputs = waves.crossings(time, divider_input, 0.0, "rise")
    bits = [waves.column(table, f"v(m{bit})") for bit in range(5)]
    running = feedback[feedback >= arguments.start - 2 * period]
    moments = (running[:-1] + running[1:]) / 2
    moduli = modulus_at(time, bits, moments, arguments.level)
    miscounts, counts = count_errors(running, inputs, moduli)

    # Modulus after each feedback edge from reset against the bit-exact model
    read = modulus_at(time, bits, (feedback[:-1] + feedback[1:]) / 2, arguments.level)
    expected = np.array([value for _, value in mash.moduli(arguments.integer, arguments.fraction, read.size)])
    model_mismatches = int(np.count_nonzero(read != expected))

    # Frequency, net charge and the loop's own error over the judged cycles
    target = 2.0 * (arguments.integer + arguments.fraction / 65536.0) * arguments.reference
    frequency_ppm = frequency_error_ppm(inputs, centres[1] - period / 2, centres[-1] + period / 2, target)
    net_charge = float(np.mean(delivered[1:]))
    paired = np.array([feedback[np.argmin(np.abs(feedback - (centre + error)))]
                       for centre, error in zip(centres, errors)])
    shift = quantization(paired, inputs, target / (2.0 * arguments.reference), 2.0 / target)
    own = errors - shift

    # Supply power over the judged cycles
    supply = -waves.column(table, "i(vdd)") * arguments.vdd
    window = (time >= centres[1] - period / 2) & (time <= centres[-1] + period / 2)
    power = float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0]))

    print(f"count_errors = {miscounts}")
    print(f"sign_errors = {wrong}")
    print(f"cycles_judged = {judged}")
    print(f"static_balance_sign_errors = {against_balance}")
    print(f"periods_counted = {len(counts)}")
    print(f"modulator_mismatches = {model_mismatches}")
    print(f"power_mw = {power * 1e3:.6g}")
    print(f"error_mean_ps = {float(np.mean(errors[1:])) * 1e12:.6g}")
    print(f"error_spread_ps = {float(np.ptp(errors[1:])) * 1e12:.6g}")
    print(f"balance_ps = {arguments.balance * 1e12:.6g}")
    print(f"own_error_spread_ps = {float(np.ptp(own[1:])) * 1e12:.6g}")
    print(f"freq_error_ppm = {frequency_ppm:.6g}")
    print(f"net_charge_fc = {net_charge * 1e15:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError, ValueError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
