"""Impulse sensitivity from charge kicks"""

import argparse
import math
import sys

import numpy as np

from model import waves
from model.waves import MeasureError

HARMONICS = 5
DRIFT_DEGREE = 6


def read_kicks(path):
    """Kick times and charges from a table with a header line "time charge"."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines or lines[0] != ["time", "charge"]:
        raise MeasureError(f"{path} does not start with the header 'time charge'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            time, charge = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected two numbers, got {' '.join(fields)!r}")
        if not (math.isfinite(time) and math.isfinite(charge)) or charge == 0:
            raise MeasureError(f"{path}:{number}: a kick needs a finite time and a charge other than zero")
        rows.append((time, charge))
    if len(rows) < 8:
        raise MeasureError(f"{path} holds {len(rows)} kicks, need at least 8")
    times = np.array([row[0] for row in rows])
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: kick times do not increase")
    return times, np.array([row[1] for row in rows])


def phase_steps(time, signal, kick_times, guard=1.0, degree=DRIFT_DEGREE):
    """Time shift that each kick leaves on the zero crossings of a differential waveform.

    Every crossing from 2.5 periods before the first kick is fitted at once
    with a common period, an offset between rising and falling crossings, a
    slow drift (Legendre polynomials in time) and one step for each kick. Crossings within guard
    periods after a kick are left out, because the amplitude is still
    recovering there. Returns the period, the steps (a positive step is a
    late crossing) and the undisturbed time of the rising crossing nearest
    to any time, as a function.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    rises = waves.crossings(time, signal, 0.0, "rise")
    falls = waves.crossings(time, signal, 0.0, "fall")
    if len(rises) < 4:
        raise MeasureError("the waveform has fewer than four rising zero crossings")
    early = rises[rises < kick_times[0]]
    if len(early) < 3:
        raise MeasureError("fewer than three cycles before the first kick")
    start = kick_times[0] - 2.5 * float(np.median(np.diff(early)))
    if early[0] > start:
        raise MeasureError("the waveform starts less than 2.5 periods before the first kick")

    # the period from the whole run, since the first cycles are still starting up
    period = float(np.median(np.diff(rises[rises >= start])))
    if rises[-1] < kick_times[-1] + (guard + 1.0) * period:
        raise MeasureError("the waveform ends too soon after the last kick")
    crossings = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(len(rises)), np.ones(len(falls))])
    order = np.argsort(crossings)
    crossings, falling = crossings[order], falling[order]
    keep = crossings >= start
    for kick in kick_times:
        keep &= ~((crossings > kick) & (crossings < kick + guard * period))
    crossings, falling = crossings[keep], falling[keep]

    reference = crossings[0]
    half = np.rint((crossings - reference) / (0.5 * period))
    span = half.max()
    scaled = 2 * half / span - 1
    drift = [np.polynomial.legendre.legval(scaled, [0] * order + [1]) for order in range(2, degree + 1)]
    columns = [np.ones_like(half), half, falling] + drift
    for kick in kick_times:
        columns.append((crossings > kick).astype(float))
    basis = np.column_stack(columns)
    if basis.shape[0] <= basis.shape[1] + 2:
        raise MeasureError("too few crossings to fit a step for every kick")
    solution, *_ = np.linalg.lstsq(basis, crossings, rcond=None)
    fitted_period = 2.0 * solution[1]
    residual = crossings - basis @ solution
    if np.max(np.abs(residual)) > 0.02 * fitted_period:
        raise MeasureError(f"the crossings miss the fit by {np.max(np.abs(residual)) * 1e12:.2f} ps,"
                           " the tank is not in steady oscillation")
    offset = solution[0] - (0.5 * fitted_period if falling[0] else 0.0)
    drift_terms = solution[3:3 + len(drift)]

    def rise_before(moment):
        # rising crossing of the drifting timeline, without the steps
        half_index = (moment - reference) / (0.5 * fitted_period)
        line = offset + float(np.polynomial.legendre.legval(2 * half_index / span - 1, [0, 0] + list(drift_terms)))
        cycles = math.floor((moment - line) / fitted_period)
        return line + cycles * fitted_period

    return fitted_period, solution[3 + len(drift):], rise_before


def kick_phases(kick_times, steps, period, rise_before):
    """Phase of each kick in radians, zero at a rising crossing, with earlier steps counted."""
    kick_times = np.asarray(kick_times, dtype=float)
    earlier = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    phases = []
    for moment, shift in zip(kick_times, earlier):
        cycles = (moment - shift - rise_before(moment - shift)) / period
        phases.append(2.0 * math.pi * (cycles - math.floor(cycles)))
    return np.array(phases)


def fourier_fit(theta, values, harmonics=HARMONICS):
    """Coefficients c0, a1, b1, ... of a truncated Fourier series through the samples."""
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * harmonics + 3:
        raise MeasureError(f"{len(values)} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(theta)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * theta), np.sin(order * theta)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def evaluate(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    total = np.full_like(theta, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * order - 1] * np.cos(order * theta) + coefficients[2 * order] * np.sin(order * theta)
    return total


def rms_and_mean(coefficients):
    """Root mean square and mean over one cycle of a Fourier series."""
    mean = coefficients[0]
    power = mean ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2))
    return math.sqrt(power), mean


def sensitivity(time, signal, kick_times, charges, guard=1.0):
    """Impulse sensitivity in radians per coulomb, from kicks of one charge.

    Kicks of another charge are compared with the fit at their phase, which
    gives the worst departure from linearity as a share.
    """
    charges = np.asarray(charges, dtype=float)
    period, steps, rise_before = phase_steps(time, signal, kick_times, guard)
    theta = kick_phases(kick_times, steps, period, rise_before)
    # a late crossing is a phase lag
    shift = -2.0 * math.pi * steps / period
    unit = charges == charges[0]
    coefficients = fourier_fit(theta[unit], shift[unit] / charges[unit])
    residual = shift[unit] / charges[unit] - evaluate(coefficients, theta[unit])
    linearity = 0.0
    others = ~unit
    if np.any(others):
        largest = np.max(np.abs(shift[unit] / charges[unit]))
        for angle, value, charge in zip(theta[others], shift[others], charges[others]):
            expected = float(evaluate(coefficients, [angle])[0]) * charge
            # judge linearity only where the sensitivity is well clear of zero
            if abs(expected / charge) > 0.3 * largest:
                linearity = max(linearity, abs(value / expected - 1.0))
    return {
        "period": period,
        "theta": theta,
        "shift": shift,
        "charges": charges,
        "coefficients": coefficients,
        "linearity": linearity,
        "scatter": float(np.std(residual)),
        "compared": int(np.count_nonzero(others)),
        "rise_before": rise_before,
    }


def bias_points(time, table, first_rise, period, count):
    """Tank node voltages at count equal phases of the cycle that starts at first_rise."""
    theta = 2.0 * math.pi * np.arange(count) / count
    moments = first_rise + theta / (2.0 * math.pi) * period
    time = np.asarray(time, dtype=float)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasureError("the bias cycle lies outside the waveform")
    positive = np.interp(moments, time, waves.column(table, "v(tp)"))
    negative = np.interp(moments, time, waves.column(table, "v(tn)"))
    return theta, positive, negative


def _main(argv):
    parser = argparse.ArgumentParser(description="impulse sensitivity from charge kicks")
    parser.add_argument("waves")
    parser.add_argument("kicks")
    parser.add_argument("--points", type=int, default=12)
    parser.add_argument("--table", required=True)
    arguments = parser.parse_args(argv)

    print("isf: fitting the kicks", file=sys.stderr, flush=True)
    table = waves.load(arguments.waves)
    time = waves.column(table, "time")
    kick_times, charges = read_kicks(arguments.kicks)
    result = sensitivity(time, waves.column(table, "vd"), kick_times, charges)
    coefficients = result["coefficients"]
    rms, mean = rms_and_mean(coefficients)

    # bias points on the last whole cycle before the first kick
    period = result["period"]
    start = result["rise_before"](kick_times[0] - period)
    theta, positive, negative = bias_points(time, table, start, period, arguments.points)
    with open(arguments.table, "w") as handle:
        handle.write("theta vtp vtn hp hn\n")
        for angle, high, low in zip(theta, positive, negative):
            hp = float(evaluate(coefficients, [angle])[0])
            hn = float(evaluate(coefficients, [angle + math.pi])[0])
            handle.write(f"{angle:.6f} {high:.6f} {low:.6f} {hp:.6e} {hn:.6e}\n")

    late = waves.column(table, "vd")[time >= kick_times[0] - 2 * period]
    print(f"isf_kicks = {len(kick_times)}")
    print(f"isf_frequency_ghz = {waves.frequency(time, waves.column(table, 'vd'), 0.0, kick_times[0]) / 1e9:.6g}")
    print(f"isf_swing_v = {0.5 * (late.max() - late.min()):.6g}")
    print(f"isf_rms_rad_per_pc = {rms * 1e-12:.6g}")
    print(f"isf_mean_rad_per_pc = {mean * 1e-12:.6g}")
    print(f"isf_scatter_pct = {100.0 * result['scatter'] / rms:.6g}")
    if result["compared"] == 0:
        raise MeasureError("no kick of a second charge to check linearity")
    print(f"isf_linearity_pct = {100.0 * result['linearity']:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
