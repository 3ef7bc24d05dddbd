"""Phase noise of the loop by source, and integrated jitter"""

import argparse
import math
import sys

import numpy as np
from scipy import optimize, signal

from measure import device_noise
from model import mash, waves
from model.loop import Filter, Loop, ModelError, fit_filter
from model.settle import read_filter

BAND = (1e4, 1e8)
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
# ngspice cannot give the jitter of the kit's CMOS cells, so it is estimated per
# stage as sqrt(kT/C) over the edge's slope, with 10 fF and 1.2 V in 60 ps
STAGE_CAPACITANCE = 10e-15
STAGE_SLOPE = 1.2 / 60e-12
DETECTOR_STAGES = 4
FEEDBACK_STAGES = 12
OUTPUT_STAGES = 6
# the reference arrives as 0 to vdd in 200 ps
REFERENCE_SLOPE = 1.2 / 200e-12
TAIL_GROUP = "tail and bias"
SEQUENCE_LENGTH = 1 << 18
SEGMENT = 1 << 15


# Integration

def integrate(frequency, density, band=BAND):
    """Integral of a one-sided density over the band, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or density.shape != frequency.shape:
        raise ModelError("a density needs at least two frequencies and one value each")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must increase")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("a density holds a negative value or one that is not finite")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(grid, frequency, density)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def rms_jitter(frequency, time_density, band=BAND):
    """Root-mean-square time jitter from a one-sided time-error density in s^2/Hz."""
    return math.sqrt(integrate(frequency, time_density, band))


def phase_noise_dbc(time_density, carrier):
    """Single-sideband phase noise in dBc/Hz at a carrier, from a time-error density."""
    density = np.asarray(time_density, dtype=float) * (2 * math.pi * carrier) ** 2 / 2
    return 10 * np.log10(np.maximum(density, 1e-300))


# Transfer to the output, in time units

def reference_transfer(loop, frequency):
    """|G/(1+G)|^2 for a time error at the detector's input."""
    gain = loop.open_loop(frequency)
    return np.abs(gain / (1 + gain)) ** 2


def oscillator_transfer(loop, frequency):
    """|1/(1+G)|^2 for the oscillator's own phase."""
    return np.abs(1 / (1 + loop.open_loop(frequency))) ** 2


def oscillator_density(white, flicker, frequency, carrier):
    """Time-error density of a free oscillator from its phase-rate densities W + F/f."""
    frequency = np.asarray(frequency, dtype=float)
    return rate_density(white + flicker / frequency, frequency, carrier)


def rate_density(rate, frequency, carrier):
    """Time-error density of a free oscillator from a phase-rate density at each offset."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(rate, dtype=float) / (2 * math.pi * frequency) ** 2 / (2 * math.pi * carrier) ** 2


def source_rates(source, grid, tail_gain=None):
    """Phase-rate density of an oscillator group on the grid, and its sensitivity-only part.

    The white part and the low-frequency part are interpolated on log axes
    between the baseband frequencies that were simulated, so a filter in a
    device's path shows at every offset. With a tail gain, the low-frequency
    current through that gain replaces the sensitivity's estimate wherever it
    is the larger of the two.
    """
    grid = np.asarray(grid, dtype=float)
    frequency = source.frequency
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise ModelError(f"the oscillator table covers {frequency[0]:g} to {frequency[-1]:g} Hz,"
                         f" not {grid[0]:g} to {grid[-1]:g} Hz")
    white = log_interp(grid, frequency, source.white)
    own = white + log_interp(grid, frequency, source.rate)
    if tail_gain is None:
        return own, own
    direct = (2 * math.pi * tail_gain) ** 2 * source.current
    return white + log_interp(grid, frequency, np.maximum(source.rate, direct)), own


def vtune_density(voltage_density, frequency, kvco, carrier):
    """Time-error density of a free oscillator whose vtune carries a noise voltage."""
    frequency = np.asarray(frequency, dtype=float)
    return kvco ** 2 * np.asarray(voltage_density) / frequency ** 2 / (2 * math.pi * carrier) ** 2


def current_density(current, icp, reference):
    """Time error at the detector that matches a pump noise current density."""
    return np.asarray(current, dtype=float) / (icp * reference) ** 2


def edge_density(sigma, rate, frequency):
    """Density of a white time error of sigma per edge, sampled at rate, folded into 0 to rate/2."""
    return np.full(np.shape(frequency), sigma ** 2 / (rate / 2))


def stage_jitter(stages):
    """Estimated jitter of a chain of CMOS stages, per edge."""
    return math.sqrt(stages * BOLTZMANN * TEMPERATURE / STAGE_CAPACITANCE) / STAGE_SLOPE


def receiver_density(frequency, output, referred, reference, grid):
    """Time error of the reference edges from the noise at the receiver's first stage.

    The stage's output noise over its gain is a threshold noise at its input,
    which the edge's slope turns into time. Noise above half the reference
    folds down, so it is spread flat below it.
    """
    frequency = np.asarray(frequency, dtype=float)
    middle = int(np.argmin(np.abs(np.log(frequency / 100e6))))
    gain_squared = output[middle] / referred[middle]
    if not gain_squared > 0:
        raise ModelError("the receiver run shows no gain at 100 MHz")
    threshold = np.asarray(output, dtype=float) / gain_squared / REFERENCE_SLOPE ** 2
    above = frequency >= reference / 2
    if np.count_nonzero(above) < 2 or frequency[0] > BAND[0]:
        raise ModelError("the receiver run must span the band and reach past half the reference")
    folded = integrate(frequency, threshold, (reference / 2, frequency[-1])) / (reference / 2)
    return log_interp(grid, frequency, threshold) * (grid < reference / 2) + folded


# Quantization through the pump

def feedback_errors(fraction, count, quadrature_period):
    """Feedback edge time errors from the modulator, late positive, zero mean."""
    outputs = np.array(mash.outputs(fraction, count), dtype=float)
    errors = quadrature_period * np.cumsum(outputs - fraction / mash.FRACTION_STEPS)
    return errors - errors.mean()


def pump_charge(errors, offset, up, down, bleed, reset_path, period):
    """Net charge into the filter each cycle, for detector time errors late positive."""
    time_error = np.asarray(errors, dtype=float) + offset
    return (up * (np.maximum(time_error, 0) + reset_path)
            - down * (np.maximum(-time_error, 0) + reset_path) - bleed * period)


def balance_offset(errors, up, down, bleed, reset_path, period):
    """Offset of the time errors at which the mean net charge is zero."""
    def mean_charge(offset):
        return float(np.mean(pump_charge(errors, offset, up, down, bleed, reset_path, period)))
    low, high = -period / 2, period / 2
    if mean_charge(low) * mean_charge(high) > 0:
        raise ModelError("the pump has no balance point within half a reference period")
    return optimize.brentq(mean_charge, low, high, xtol=1e-16)


def quantization_density(errors, up, down, bleed, reset_path, period, icp):
    """One-sided density of the pump's charge, as a time error at the detector.

    The charge is taken cycle by cycle through the two pump currents, so that
    a detector that works on both sides of zero folds the shaped noise down.
    """
    offset = balance_offset(errors, up, down, bleed, reset_path, period)
    charge = pump_charge(errors, offset, up, down, bleed, reset_path, period)
    equivalent = (charge - charge.mean()) / icp
    segment = min(SEGMENT, len(equivalent))
    frequency, density = signal.welch(equivalent, fs=1 / period, window="hann", nperseg=segment,
                                      detrend=False, scaling="density")
    return frequency, density, offset, float(np.min(errors + offset))


def fold(frequency, reference):
    """Frequency inside 0 to half the reference that a sampled density repeats at."""
    frequency = np.asarray(frequency, dtype=float)
    return np.abs(np.mod(frequency + reference / 2, reference) - reference / 2)


def band_average(frequency, density, centres, width=0.05):
    """Mean of a density over a band of plus or minus a share around each centre."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    step = frequency[1] - frequency[0]
    means = []
    for centre in np.asarray(centres, dtype=float):
        half = max(width * centre, step)
        inside = np.abs(frequency - centre) <= half
        means.append(float(np.mean(density[inside])) if np.any(inside) else float(np.interp(centre, frequency, density)))
    return np.array(means)


def quantization_jitter(loop, frequency, density, band=BAND):
    """Output jitter of a sampled one-sided density, with its images above half the reference."""
    reference = loop.reference
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    step = frequency[1] - frequency[0]
    total = 0.0
    for image in range(int(math.ceil(band[1] / reference)) + 1):
        for shifted in (image * reference + frequency, (image + 1) * reference - frequency):
            keep = (shifted >= band[0]) & (shifted <= band[1]) & (frequency > 0)
            total += float(np.sum(density[keep] * reference_transfer(loop, shifted[keep]))) * step
    return math.sqrt(total)


def mismatch_jitter(loop, errors, icp, bleed, reset_path, mismatch):
    """Quantization jitter with the up and down currents apart by a share of their mean."""
    up = icp * (1 + mismatch / 2)
    down = icp * (1 - mismatch / 2)
    frequency, density, _, _ = quantization_density(errors, up, down, bleed, reset_path,
                                                    1 / loop.reference, icp)
    return quantization_jitter(loop, frequency, density)


# Pump states

def pump_states(frequency, runs, shares, currents, grid):
    """Pump noise current density by group, from .noise runs in each state of a cycle.

    The white part of a device, taken as its value at the run's last frequency,
    is gated by each state, so its powers add by the share of the cycle. The
    slow part is the same noise in every state, so its amplitudes add by the
    share. A reference device scales every current, so its amplitude takes the
    sign of the state's net output current, and it cancels in lock.
    """
    if set(runs) != set(shares) or set(currents) != set(shares):
        raise ModelError("the pump needs a run, a share and a current for each state")
    if min(shares.values()) < 0 or abs(sum(shares.values()) - 1) > 1e-9:
        raise ModelError("the shares of the pump states must be positive and add up to one")
    devices = set().union(*(set(run) for run in runs.values()))
    densities = {}
    for device in devices:
        if any(device not in run for run in runs.values()):
            raise ModelError(f"device {device} is missing from a pump state")
        if all(device_noise.silent(run[device]) for run in runs.values()):
            continue
        group = device_noise.group_of(device, device_noise.PUMP_GROUPS)
        common = group in device_noise.COMMON_GROUPS
        slow = np.zeros_like(grid)
        white = 0.0
        for state, share in shares.items():
            values = log_interp(grid, frequency, runs[state][device])
            floor = float(runs[state][device][-1])
            sign = math.copysign(1.0, currents[state]) if common else 1.0
            slow += share * sign * np.sqrt(np.maximum(values - floor, 0.0))
            white += share * floor
        densities[group] = densities.get(group, 0.0) + slow ** 2 + white
    return densities


# Inputs

def read_density(path, name):
    """Frequency and one vector of a .noise run's ASCII raw file."""
    vectors = device_noise.read_raw(path)
    if "frequency" not in vectors or name not in vectors:
        raise ModelError(f"{path} has no {name}")
    return vectors["frequency"], vectors[name]


def log_interp(frequency, known_frequency, known):
    """Interpolate a density on log axes, holding the end values outside the run."""
    known = np.maximum(np.asarray(known, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(known)))


def _main(argv):
    parser = argparse.ArgumentParser(description="phase noise and jitter by source")
    parser.add_argument("filter")
    parser.add_argument("--oscillator", required=True)
    parser.add_argument("--pump-noise", nargs=3, required=True, metavar=("OFF", "UP", "BOTH"))
    parser.add_argument("--vtune-noise", required=True)
    parser.add_argument("--refbuf-noise", required=True)
    for name in ("kvco", "icp", "up", "down", "bleed", "reset-path", "balance", "carrier", "ratio", "tail-gain"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--fraction", type=lambda text: int(text, 0), required=True)
    parser.add_argument("--reference", type=float, default=100e6)
    parser.add_argument("--spectra")
    arguments = parser.parse_args(argv)
    print("noise: model inputs", file=sys.stderr, flush=True)

    reference = arguments.reference
    period = 1 / reference
    carrier = arguments.carrier
    bleed = abs(arguments.bleed)
    frequency, input_impedance, impedance = read_filter(arguments.filter)
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    fitted = fit_filter(frequency, input_impedance, impedance, guess)
    # the detector samples once a reference period, so half a period of delay is in the loop
    loop = Loop(kvco=arguments.kvco, icp=arguments.icp, ratio=arguments.ratio, reference=reference,
                filter=fitted, delay=period / 2)
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 401)
    spectra = {}
    figures = {}

    # oscillator, by group
    sources = device_noise.read_sources(arguments.oscillator)
    if TAIL_GROUP not in sources:
        raise ModelError(f"the oscillator table has no {TAIL_GROUP} group")
    for group, source in sources.items():
        if group == TAIL_GROUP:
            rate, own = source_rates(source, grid, arguments.tail_gain)
            # compare the two paths at the lowest simulated offset, where flicker dominates
            lowest = source.rate[0]
            direct = (2 * math.pi * arguments.tail_gain) ** 2 * source.current[0]
            figures["tail_flicker_isf_ratio"] = direct / lowest if lowest > 0 else float("inf")
            isf_density = rate_density(own, grid, carrier) * oscillator_transfer(loop, grid)
            figures["jitter_oscillator_tail_and_bias_isf_ps"] = rms_jitter(grid, isf_density) * 1e12
        else:
            rate, _ = source_rates(source, grid)
        spectra[f"oscillator {group}"] = rate_density(rate, grid, carrier) * oscillator_transfer(loop, grid)

    # filter resistors and varactor channel on vtune
    noise_frequency, voltage = read_density(arguments.vtune_noise, "onoise_spectrum")
    spectra["filter"] = (vtune_density(log_interp(grid, noise_frequency, voltage), grid, arguments.kvco, carrier)
                         * oscillator_transfer(loop, grid))

    # pump and bleed through the three states of a cycle
    shares = {"off": 1 - (arguments.reset_path + arguments.balance) / period,
              "up": arguments.balance / period, "both": arguments.reset_path / period}
    currents = {"off": -bleed, "up": arguments.up - bleed, "both": arguments.up - arguments.down - bleed}
    runs = {}
    for state, path in zip(("off", "up", "both"), arguments.pump_noise):
        pump_frequency, totals = device_noise.device_totals(device_noise.read_raw(path))
        runs[state] = totals
    for group, values in pump_states(pump_frequency, runs, shares, currents, grid).items():
        spectra[group] = current_density(values, arguments.icp, reference) * reference_transfer(loop, grid)

    # reference receiver: noise at its first stage's output over the edge's slope there
    noise_frequency, output = read_density(arguments.refbuf_noise, "onoise_spectrum")
    _, referred = read_density(arguments.refbuf_noise, "inoise_spectrum")
    spectra["reference receiver"] = receiver_density(noise_frequency, output, referred, reference, grid) \
        * reference_transfer(loop, grid)

    # detector and feedback divider, estimated, and the output path at the clock rate
    loop_sigma = stage_jitter(DETECTOR_STAGES + FEEDBACK_STAGES)
    spectra["detector and divider (estimate)"] = edge_density(loop_sigma, reference, grid) * reference_transfer(loop, grid)
    spectra["output path (estimate)"] = edge_density(stage_jitter(OUTPUT_STAGES), carrier / 2, grid)

    # quantization at the bench's fraction and at its busy neighbour
    print("noise: quantization through the pump", file=sys.stderr, flush=True)
    quadrature_period = 2 / carrier
    results = {}
    for label, fraction in (("bench", arguments.fraction), ("busy", arguments.fraction | 1)):
        errors = feedback_errors(fraction, SEQUENCE_LENGTH, quadrature_period)
        mash_frequency, density, offset, lowest = quantization_density(
            errors, arguments.up, arguments.down, bleed, arguments.reset_path, period, arguments.icp)
        results[label] = (quantization_jitter(loop, mash_frequency, density), mash_frequency, density, errors)
        figures[f"detector_lowest_{label}_ps"] = lowest * 1e12
    # the bench's fraction gives lines that a plot misses, so the busy fraction is drawn
    mash_sigma = max(result[0] for result in results.values())
    _, mash_frequency, density, _ = results["busy"]
    spectra["modulator"] = band_average(mash_frequency, density, fold(grid, reference)) * reference_transfer(loop, grid)

    # jitter by source
    jitters = {name: rms_jitter(grid, values) for name, values in spectra.items()}
    jitters["modulator"] = mash_sigma
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    figures["jitter_ps"] = total * 1e12
    for name, value in jitters.items():
        key = name.replace(" (estimate)", "").replace(" ", "_")
        figures[f"jitter_{key}_ps"] = value * 1e12
    for name, value in jitters.items():
        key = name.replace(" (estimate)", "").replace(" ", "_")
        figures[f"share_{key}_pct"] = 100 * (value / total) ** 2
    figures["jitter_modulator_bench_fraction_ps"] = results["bench"][0] * 1e12
    figures["jitter_modulator_busy_fraction_ps"] = results["busy"][0] * 1e12
    for mismatch in (0.0, 0.03):
        busy_errors = results["busy"][3]
        with_bleed = mismatch_jitter(loop, busy_errors, arguments.icp, bleed, arguments.reset_path, mismatch)
        without = mismatch_jitter(loop, busy_errors, arguments.icp, 0.0, arguments.reset_path, mismatch)
        figures[f"modulator_mismatch_{round(mismatch * 100)}pct_ps"] = with_bleed * 1e12
        figures[f"modulator_mismatch_{round(mismatch * 100)}pct_no_bleed_ps"] = without * 1e12
    figures["modulator_folding_pct"] = 100 * (figures["modulator_mismatch_3pct_ps"]
                                              / figures["modulator_mismatch_0pct_ps"] - 1)
    figures["noise_bandwidth_mhz"] = loop.crossover() / 1e6
    total_density = sum(spectra.values())
    figures["phase_noise_1mhz_dbc"] = float(np.interp(6.0, np.log10(grid),
                                                      phase_noise_dbc(total_density, carrier / 2)))

    if arguments.spectra:
        names = list(spectra)
        with open(arguments.spectra, "w") as handle:
            handle.write("# time-error densities at the output in s^2/Hz, quadrature clock at "
                         f"{carrier / 2:.6e} Hz\n")
            handle.write("frequency " + " ".join(name.replace(" ", "_").replace("(", "").replace(")", "")
                                                 for name in names) + "\n")
            for index, value in enumerate(grid):
                handle.write(f"{value:.6e} " + " ".join(f"{spectra[name][index]:.6e}" for name in names) + "\n")

    print("noise: an estimate from simulated sensitivities and device noise; ngspice has no periodic"
          " noise analysis and its devices are silent in transient", file=sys.stderr, flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
