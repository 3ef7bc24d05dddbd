"""Standby and relock measurements"""

import argparse
import math
import sys

import numpy as np

from model import relock, waves
from model.loop import ModelError
from model.waves import MeasureError

AVERAGE_CYCLES = relock.AVERAGE_CYCLES
TOLERANCE_PPM = relock.TOLERANCE_PPM
# reference edges inside the tolerance that a run must end with after its relock
CONFIRM_CYCLES = 50
PHASE_CYCLES = 16


def curve_terms(vtunes, frequencies):
    """The relock model's tuning curve as the terms that a behavioural source needs."""
    curve = relock.Curve(vtunes, frequencies)
    return {
        "centre": curve.centre,
        "coefficients": list(curve.coefficients),
        "low": curve.low,
        "high": curve.high,
        "low_frequency": curve.low_frequency,
        "high_frequency": curve.high_frequency,
        "low_gain": curve.low_gain,
        "high_gain": curve.high_gain,
    }


def curve_expression(terms, node="v(vtune)"):
    """ngspice expression of the curve, polynomial inside the window and straight beyond it."""
    x = f"({node} - {terms['centre']:.9e})"
    inside = f"{terms['coefficients'][0]:.12e}"
    for coefficient in terms["coefficients"][1:]:
        inside = f"({inside}) * {x} + {coefficient:.12e}"
    below = f"{terms['low_frequency']:.12e} + {terms['low_gain']:.12e} * ({node} - {terms['low']:.6f})"
    above = f"{terms['high_frequency']:.12e} + {terms['high_gain']:.12e} * ({node} - {terms['high']:.6f})"
    return f"({node} < {terms['low']:.6f} ? {below} : ({node} > {terms['high']:.6f} ? {above} : {inside}))"


def sampled(time, value, instants):
    """A smooth waveform read at given instants, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("an instant lies outside the run")
    return np.interp(instants, time, value)


def one_crossing(time, value, level, edge, after, name):
    found = waves.crossings(time, value, level, edge)
    found = found[found > after]
    if not found.size:
        raise MeasureError(f"{name} has no {edge} edge after {after * 1e9:.3f} ns")
    return float(found[0])


def averaged_error_ppm(phase, target, period, count=AVERAGE_CYCLES):
    """Frequency error over the count reference cycles ending at each edge, from the excess phase in cycles.

    The first count edges have no whole window behind them and read as not finite.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.size <= count:
        raise MeasureError(f"{phase.size} reference edges, need more than {count}")
    error = np.full(phase.size, np.inf)
    error[count:] = 1e6 * (phase[count:] - phase[:-count]) / (count * period * target)
    return error


def relock_index(error_ppm, tolerance=TOLERANCE_PPM, confirm=CONFIRM_CYCLES):
    """The first edge after which the error stays inside the tolerance to the end of the run."""
    error_ppm = np.asarray(error_ppm, dtype=float)
    outside = np.nonzero(~(np.abs(error_ppm) < tolerance))[0]
    if outside.size == 0:
        raise MeasureError("the frequency error has no window to judge")
    first = int(outside[-1]) + 1
    if error_ppm.size - first < confirm:
        raise MeasureError(f"the run ends {error_ppm.size - first} edges after its last error over "
                           f"{tolerance:g} ppm, fewer than {confirm}")
    return first


def circular_mean(cycles):
    """Mean of phases in cycles, as a value from -0.5 to 0.5."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size == 0:
        raise MeasureError("no phase to average")
    angle = math.atan2(np.mean(np.sin(2 * math.pi * cycles)), np.mean(np.cos(2 * math.pi * cycles)))
    return angle / (2 * math.pi)


def wrapped(cycles):
    """A phase difference brought to -0.5 to 0.5 cycles."""
    return float(cycles - math.floor(cycles + 0.5))


def output_phase(divider_phase, anchor_cycles, release_index, mean_ratio):
    """Phase of the divider-input clock's counted edges against an ideal clock locked to the reference.

    divider_phase is the oscillator's excess cycles since the release over the oscillator
    ratio, anchor_cycles the divider's time origin in reference cycles, release_index the
    reference cycle of the release, and mean_ratio the mean modulus (INT + FRAC/65536).
    """
    return mean_ratio * (np.asarray(divider_phase, dtype=float) - anchor_cycles - release_index)


def worst(values):
    """The name and value of the largest figure."""
    if not values:
        raise MeasureError("no figure to pick from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def run(table, *, reference, first_edge, ratio, mean_ratio, anchor, vdd, confirm=CONFIRM_CYCLES):
    """Every figure of one standby run.

    Relock is counted from the reference edge that raises en after standby, and the
    wake time from the fall of the standby pin to the first feedback edge after it.
    """
    time = waves.column(table, "time")
    period = 1.0 / reference
    target = ratio * reference
    half = vdd / 2.0
    en = waves.column(table, "v(en)")
    pin = waves.column(table, "v(standby)")
    rst_div = waves.column(table, "v(rst_div)")
    feedback = waves.column(table, "v(fb)")

    # events of the standby
    pin_rise = one_crossing(time, pin, half, "rise", time[0], "the standby pin")
    sleep = one_crossing(time, en, half, "fall", pin_rise, "en")
    request = one_crossing(time, pin, half, "fall", sleep, "the standby pin")
    wake = one_crossing(time, en, half, "rise", request, "en")
    first_release = one_crossing(time, rst_div, half, "fall", time[0], "rst_div")
    release = one_crossing(time, rst_div, half, "fall", wake, "rst_div")
    first_feedback = one_crossing(time, feedback, half, "rise", release, "fb")
    if not first_release < pin_rise < sleep < request < wake < release:
        raise MeasureError("the standby's events are out of order")

    # reference edges from the wake's to the end of the run
    wake_index = math.floor((wake - first_edge) / period)
    # keep the last edge inside the run when the run ends on an edge
    last_index = math.floor((time[-1] - first_edge) / period * (1 - 1e-12))
    indices = np.arange(wake_index, last_index + 1)
    instants = first_edge + indices * period
    excess = sampled(time, waves.column(table, "v(phase)"), instants)
    error = averaged_error_ppm(excess, target, period)
    try:
        found = relock_index(error, confirm=confirm)
        relocked = 1
    except MeasureError as problem:
        # a run that never relocks gives its length after the wake, which fails any row it meets
        print(f"standby: {problem}", file=sys.stderr)
        found = error.size
        relocked = 0
    relock_us = found * period * 1e6

    # output phase over the cycles before the pin rises, and over the run's last cycles
    divider = waves.column(table, "v(divphase)")
    anchor_cycles = (anchor - first_edge) * reference
    before_release = round((first_release - anchor) * reference)
    after_release = round((release - anchor) * reference)
    # The phase after the wake is read only once the run has relocked, over at most
    # 2 PHASE_CYCLES of the cycles after it, so that the loop's own settling is left out.
    before_instants = pin_rise - period * np.arange(PHASE_CYCLES, 0, -1)
    before = output_phase(sampled(time, divider, before_instants), anchor_cycles, before_release, mean_ratio)
    settling = wrapped(circular_mean(before[PHASE_CYCLES // 2:]) - circular_mean(before[:PHASE_CYCLES // 2]))
    output_period = 1.0 / (mean_ratio * reference)
    relocked_index = wake_index + found
    first_after = max(relocked_index, last_index - 2 * PHASE_CYCLES + 1)
    moved = None
    if relocked and last_index - first_after + 1 >= PHASE_CYCLES:
        after_instants = first_edge + period * np.arange(first_after, last_index + 1)
        after = output_phase(sampled(time, divider, after_instants), anchor_cycles, after_release, mean_ratio)
        moved = wrapped(circular_mean(after) - circular_mean(before))
    else:
        print(f"standby: fewer than {PHASE_CYCLES} cycles after the relock, so the phase after the wake is not measured",
              file=sys.stderr)

    # supply current over the last two cycles of standby
    figures = {
        "relock_us": relock_us,
        "relocked": relocked,
        "wake_to_feedback_ns": (first_feedback - request) * 1e9,
        "wake_to_en_ns": (wake - request) * 1e9,
        "first_feedback_after_edge_ns": (first_feedback - first_edge - period * (round((release - first_edge) / period) + 1)) * 1e9,
        "phase_before_spread_ps": settling * output_period * 1e12,
        "vtune_at_wake_v": float(sampled(time, waves.column(table, "v(vtune)"), [wake])[0]),
        "error_at_end_ppm": float(error[-1]),
        "standby_s": request - sleep,
    }
    if moved is not None:
        figures["phase_moved_ps"] = moved * output_period * 1e12
        figures["phase_moved_deg"] = moved * 360.0
    if "i(vdd)" in table:
        inside = (time >= request - 2 * period) & (time <= request)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("too few points in standby to average the supply current")
        current = -np.trapezoid(waves.column(table, "i(vdd)")[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        figures["standby_current_ua"] = current * 1e6
    lock = waves.column(table, "v(lock)")
    found_lock = waves.crossings(time, lock, half, "rise")
    found_lock = found_lock[found_lock > wake]
    if found_lock.size:
        figures["lock_after_request_us"] = (found_lock[0] - request) * 1e6
    return figures, (instants - instants[0]) * 1e6, error


def same_case(arguments, held, wake_phase, delay, start, boost_cycles, length=30e-6):
    """The relock model's time for one wake: the held state, wake phase, release delay and start of a run."""
    plant, settings = relock._plant_and_settings(arguments, relock.WAKE_OFFSET)
    settings = relock.replace(settings, boost_cycles=boost_cycles)
    case = settings.woken(held, delay, wake_phase)
    time, _, _, _ = relock.relock(plant, case, start, length=length)
    return time


def standby_durations(arguments, droop_c1, droop_vtune, durations, boost_cycles,
                      release_delays=relock.RELEASE_DELAYS):
    """The relock model's worst wake after each standby duration, the droop taken in proportion to it.

    droop_c1 and droop_vtune are the changes over the long-standby refresh (10 ms) in volts.
    """
    durations = [float(value) for value in durations]
    if not durations or any(not (0 < value <= relock.STANDBY) for value in durations):
        raise MeasureError(f"standby durations must lie in 0 to {relock.STANDBY:g} s")
    plant, settings = relock._plant_and_settings(arguments, relock.WAKE_OFFSET)
    settings = relock.replace(settings, boost_cycles=boost_cycles)
    states = relock.held_states(settings.fraction)
    phases = relock.wake_phases(settings.fraction)
    keys, cases, begins = [], [], []
    for duration in durations:
        share = duration / relock.STANDBY
        start = relock.starts(plant.curve, settings.ratio, droop_c1 * share, droop_vtune * share)["standby"]
        for held in states:
            for phase in phases:
                for delay in release_delays:
                    keys.append(duration)
                    cases.append(settings.woken(held, delay, phase))
                    begins.append(start)
    times, _, _ = relock.relocks(plant, cases, begins)
    worst_times = {}
    for duration, time in zip(keys, times):
        worst_times[duration] = max(time, worst_times.get(duration, 0.0))
    return [worst_times[duration] for duration in durations]


def _main(argv):
    command = argv[0] if argv else ""
    if command == "curve":
        options = argparse.ArgumentParser(description="the tuning curve as an ngspice expression")
        options.add_argument("--vtunes", type=float, nargs="+", required=True)
        options.add_argument("--frequencies", type=float, nargs="+", required=True)
        options.add_argument("--target", type=float, required=True)
        options.add_argument("--node", default="v(vtune)")
        arguments = options.parse_args(argv[1:])
        terms = curve_terms(arguments.vtunes, arguments.frequencies)
        curve = relock.Curve(arguments.vtunes, arguments.frequencies)
        print(f"expression = {curve_expression(terms, arguments.node)}")
        print(f"lock_v = {curve.voltage(arguments.target):.6g}")
        print(f"low_v = {terms['low']:.6g}")
        print(f"high_v = {terms['high']:.6g}")
        return
    if command == "run":
        options = argparse.ArgumentParser(description="figures of one standby run")
        options.add_argument("waves")
        for name in ("reference", "first-edge", "ratio", "mean-ratio", "anchor", "vdd"):
            options.add_argument(f"--{name}", type=float, required=True)
        options.add_argument("--confirm", type=int, default=CONFIRM_CYCLES)
        options.add_argument("--errors", help="file for the averaged error at each reference edge")
        arguments = options.parse_args(argv[1:])
        figures, times, error = run(waves.load(arguments.waves), reference=arguments.reference,
                                    first_edge=arguments.first_edge, ratio=arguments.ratio,
                                    mean_ratio=arguments.mean_ratio, anchor=arguments.anchor,
                                    vdd=arguments.vdd, confirm=arguments.confirm)
        if arguments.errors:
            with open(arguments.errors, "w") as handle:
                handle.write("# written by measure/standby.py: time from wake (us), error over 64 cycles (ppm)\n")
                for instant, value in zip(times, error):
                    if math.isfinite(value):
                        handle.write(f"{instant:.5f} {value:.4f}\n")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    if command == "model":
        options = relock.parser("the relock model's time for the run's own wake")
        options.add_argument("--boost-cycles", type=int, required=True)
        options.add_argument("--held", type=int, nargs=7, required=True,
                             metavar=("RESIDUE1", "RESIDUE2", "RESIDUE3", "CARRY2", "CARRY3", "CARRY3_LATE", "OUTPUT"))
        options.add_argument("--wake-phase", type=int, required=True)
        options.add_argument("--delay", type=float, required=True)
        options.add_argument("--start", type=float, nargs=3, required=True, metavar=("C1", "PUMP", "VTUNE"))
        arguments = options.parse_args(argv[1:])
        values = arguments.held
        held = relock.Held(tuple(values[:3]), values[3], values[4], values[5], values[6])
        time = same_case(arguments, held, arguments.wake_phase, arguments.delay, arguments.start,
                         arguments.boost_cycles)
        print(f"model_same_case_us = {time * 1e6:.6g}")
        return
    if command == "durations":
        options = relock.parser("the relock model's worst wake against the standby duration")
        options.add_argument("--boost-cycles", type=int, required=True)
        options.add_argument("--droop-c1", type=float, required=True, help="C1 over 10 ms of standby, mV")
        options.add_argument("--droop-vtune", type=float, required=True, help="vtune over 10 ms of standby, mV")
        options.add_argument("--durations", type=float, nargs="+", required=True, help="standby durations, s")
        arguments = options.parse_args(argv[1:])
        times = standby_durations(arguments, arguments.droop_c1 * 1e-3, arguments.droop_vtune * 1e-3,
                                  arguments.durations, arguments.boost_cycles)
        for duration, time in zip(arguments.durations, times):
            print(f"relock_after_{duration * 1e6:g}us_us = {time * 1e6:.6g}")
        return
    raise MeasureError(f"unknown command {command!r}, expected curve, run, model or durations")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, ModelError, ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
