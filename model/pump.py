"""Detector and charge pump measurements"""

import sys

import numpy as np

from model import waves
from model.waves import MeasureError


# Static currents

def sweep_currents(table, name_up, name_dn, name_off):
    """Up, down and bleed currents from three sweeps of out, as arrays in amperes.

    Each sweep holds the current that the pump pushes into out: up alone, down
    alone and both off. Up current is the up sweep less the off sweep, down
    current the off sweep less the down sweep and the bleed is what the off
    sweep sinks.
    """
    pushed_up = waves.column(table, name_up)
    pushed_dn = waves.column(table, name_dn)
    pushed_off = waves.column(table, name_off)
    return pushed_up - pushed_off, pushed_off - pushed_dn, -pushed_off


def worst_mismatch_pct(level, up, dn, low, high):
    """Largest up-to-down difference over a window of out, in percent of their mean."""
    level = np.asarray(level, dtype=float)
    inside = (level >= low - 1e-9) & (level <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points of out between {low:g} and {high:g} V")
    up = np.asarray(up, dtype=float)[inside]
    dn = np.asarray(dn, dtype=float)[inside]
    mean = 0.5 * (up + dn)
    if np.any(mean <= 0):
        raise MeasureError("the pump delivers no current somewhere in the window")
    share = 100.0 * (up - dn) / mean
    return float(share[np.argmax(np.abs(share))])


def at_level(level, value, target):
    """Value at one level of out, interpolated."""
    level = np.asarray(level, dtype=float)
    if target < level.min() - 1e-9 or target > level.max() + 1e-9:
        raise MeasureError(f"{target:g} V lies outside the sweep")
    return float(np.interp(target, level, value))


# Detector pulses

def pulses(time, up, dn, level, after):
    """Mean up width, down width and reset delay, in seconds.

    A cycle starts at each rising edge of up. Its down pulse is the one that
    rises within half a reference period of it. The reset delay runs from the
    later of the two rising edges to the earlier falling edge.
    """
    up_rise = waves.edges(time, up, level, "rise", after, least=3)
    period = float(np.median(np.diff(up_rise)))
    up_fall = waves.edges(time, up, level, "fall", up_rise[0], least=2)
    dn_rise = waves.edges(time, dn, level, "rise", up_rise[0] - 0.5 * period, least=2)
    dn_fall = waves.edges(time, dn, level, "fall", up_rise[0] - 0.5 * period, least=2)
    up_widths, dn_widths, delays = [], [], []
    for start in up_rise:
        ends = up_fall[up_fall > start]
        partners = dn_rise[np.abs(dn_rise - start) < 0.5 * period]
        if len(ends) == 0 or len(partners) == 0:
            continue
        partner = partners[0]
        dn_ends = dn_fall[dn_fall > partner]
        if len(dn_ends) == 0:
            continue
        up_widths.append(ends[0] - start)
        dn_widths.append(dn_ends[0] - partner)
        delays.append(min(ends[0], dn_ends[0]) - max(start, partner))
    if len(up_widths) < 2:
        raise MeasureError("fewer than two whole detector cycles")
    return float(np.mean(up_widths)), float(np.mean(dn_widths)), float(np.mean(delays))


# Control line

def ripple(time, value, tone, periods):
    """Tone amplitude over the last whole periods, with the linear drift taken out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = time[-1] - periods / tone
    if start < time[0]:
        raise MeasureError(f"the waveform holds less than {periods} periods of {tone:g} Hz")
    first = max(0, int(np.searchsorted(time, start)) - 1)
    inside = np.arange(len(time)) >= first
    slope, offset = np.polyfit(time[inside], value[inside], 1)
    flat = value[inside] - (slope * time[inside] + offset)
    return waves.tone_amplitude(time[inside], flat, tone, periods)


def slope(time, value, after):
    """Straight-line slope of a waveform after a time, in units per second."""
    time = np.asarray(time, dtype=float)
    inside = time >= after
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points after {after:g} s")
    return float(np.polyfit(time[inside], np.asarray(value, dtype=float)[inside], 1)[0])


def gain(frequency_low, frequency_high, step):
    """Oscillator gain from two frequencies a voltage step apart, in Hz/V."""
    if step <= 0:
        raise MeasureError("the voltage step must be positive")
    return abs(frequency_high - frequency_low) / step


# Preset

def preset(time, value, target, start, stop, tolerance):
    """Error at the end of a preset phase and the time after its start to stay within tolerance of the target."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    target = np.broadcast_to(np.asarray(target, dtype=float), time.shape)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g} s")
    error = value[inside] - target[inside]
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if len(outside) and outside[-1] == len(error) - 1:
        raise MeasureError(f"still {error[-1] * 1e3:.1f} mV from the target at {stop:g} s")
    settled = time[inside][outside[-1] + 1] - start if len(outside) else 0.0
    return float(error[-1]), float(settled)


# Wake

def wake(time, en, rst, up, bleed, vtune, held, level, reference_time, reference_up):
    """Up current at the detector's release as a share of a run that never slept (%), vtune's move
    over the wake (V) and the largest bleed current into out over the wake (A).

    The wake runs from the first rising edge of en to the first falling edge of
    the detector's reset after it. The up current of the run that never slept is
    read at the same instant. vtune's move is counted from the level that C1 held
    (held, the filter's input) when en rose, because in standby the varactor side
    follows vbuf, whose offset it gives back as soon as the hold switch closes.
    """
    starts = waves.crossings(time, en, level, "rise")
    if len(starts) == 0:
        raise MeasureError("en never rises")
    start = starts[0]
    releases = waves.crossings(time, rst, level, "fall")
    releases = releases[releases > start]
    if len(releases) == 0:
        raise MeasureError("the detector is never released after en rises")
    release = releases[0]
    reference_time = np.asarray(reference_time, dtype=float)
    if release < reference_time[0] or release > reference_time[-1]:
        raise MeasureError(f"the run that never slept does not reach {release:g} s")
    final = float(np.interp(release, reference_time, reference_up))
    if final <= 0:
        raise MeasureError("the run that never slept has no up current")
    at_release = float(np.interp(release, time, up))
    move = float(np.interp(release, time, vtune) - np.interp(start, time, held))
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= release)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points between en and the release")
    leak = float(np.max(np.abs(np.asarray(bleed, dtype=float)[inside])))
    return 100.0 * at_release / final, move, leak


# Matching under mismatch

def match(level_up, pushed_up, level_dn, pushed_dn, level_off, pushed_off, low, high):
    """Worst up-to-down mismatch over a window, in %, from three sweeps of the current pushed into out."""
    for level in (level_dn, level_off):
        if len(level) != len(level_up) or not np.allclose(level, level_up, atol=1e-6):
            raise MeasureError("the three sweeps do not share their levels of out")
    up, dn, _ = sweep_currents({"up": np.asarray(pushed_up, dtype=float), "dn": np.asarray(pushed_dn, dtype=float),
                                "off": np.asarray(pushed_off, dtype=float)}, "up", "dn", "off")
    return worst_mismatch_pct(level_up, up, dn, low, high)


# Boost edges

def charge_at(time, current, instants):
    """Charge delivered from the first sample to each instant, in coulombs.

    The current is taken as linear between samples, as the trapezoidal method
    takes it, so that an instant inside a pulse edge gets its exact share of
    that step.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if len(time) < 2 or len(current) != len(time):
        raise MeasureError("the current needs at least two samples, one for each time")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, not {instants.min():g} to {instants.max():g} s")
    steps = np.diff(time)
    total = np.concatenate(([0.0], np.cumsum(0.5 * steps * (current[:-1] + current[1:]))))
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    into = instants - time[index]
    slope = (current[index + 1] - current[index]) / steps[index]
    return total[index] + current[index] * into + 0.5 * slope * into ** 2


def edge_charge(time, current, edge, period, cycles, steady):
    """Excess charge over the cycles after an edge and the steady charge a cycle, in coulombs.

    Every cycle starts at the edge's phase. The steady charge is the mean of the
    cycles that follow the judged ones, and the excess is the judged cycles'
    charge less as many steady cycles.
    """
    if cycles < 1 or steady < 1:
        raise MeasureError("at least one judged and one steady cycle are needed")
    bounds = edge + period * np.arange(cycles + steady + 1)
    charge = charge_at(time, current, bounds)
    settled = (charge[-1] - charge[cycles]) / steady
    return float(charge[cycles] - charge[0] - cycles * settled), float(settled)


def boost_edges(time, current, boost, period, cycles, steady, after):
    """Excess charge after boost rises and after it falls, and the steady boosted and
    normal charges a cycle, in coulombs.

    Boost must rise once and fall once after the given time, with room for the
    judged and steady cycles after each edge.
    """
    boost = np.asarray(boost, dtype=float)
    if np.ptp(boost) < 0.3:
        raise MeasureError(f"boost swings only {np.ptp(boost):.3g} V")
    level = 0.5 * (boost.max() + boost.min())
    rises = waves.crossings(time, boost, level, "rise")
    falls = waves.crossings(time, boost, level, "fall")
    rises, falls = rises[rises > after], falls[falls > after]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"boost rises {len(rises)} and falls {len(falls)} times after {after:g} s, expected once each")
    rise, fall = rises[0], falls[0]
    if fall < rise + (cycles + steady) * period:
        raise MeasureError(f"boost falls {(fall - rise) / period:.1f} cycles after it rises, "
                           f"fewer than the {cycles + steady} judged and steady cycles")
    start, boosted = edge_charge(time, current, rise, period, cycles, steady)
    end, normal = edge_charge(time, current, fall, period, cycles, steady)
    return start, end, boosted, normal


def vector(table, name):
    """A column by its bare name or as v(name)."""
    if name in table:
        return table[name]
    return waves.column(table, f"v({name})")


# Command line

def _main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: pump.py sweep|lock|slope|preset|gain|wake|match|edges ...")
    command = argv[0]
    if command == "sweep":
        path, low, high, middle = argv[1], float(argv[2]), float(argv[3]), float(argv[4])
        table = waves.load(path)
        level = table[next(iter(table))]
        up, dn, bleed = sweep_currents(table, "i_up_state", "i_dn_state", "i_off_state")
        print(f"up_ua = {at_level(level, up, middle) * 1e6:.6g}")
        print(f"dn_ua = {at_level(level, dn, middle) * 1e6:.6g}")
        print(f"bleed_ua = {at_level(level, bleed, middle) * 1e6:.6g}")
        print(f"mismatch_pct = {worst_mismatch_pct(level, up, dn, low, high):.4g}")
        print(f"up_low_ua = {at_level(level, up, low) * 1e6:.6g}")
        print(f"up_high_ua = {at_level(level, up, high) * 1e6:.6g}")
    elif command == "lock":
        path, tone, gain_value, periods = argv[1], float(argv[2]), float(argv[3]), int(argv[4])
        table = waves.load(path)
        time = table[next(iter(table))]
        after = time[-1] - periods / tone
        level = 0.5 * float(np.max(vector(table, "up")))
        width_up, width_dn, delay = pulses(time, vector(table, "up"), vector(table, "dn"), level, after)
        amplitude = ripple(time, vector(table, "vtune"), tone, periods)
        print(f"ripple_mv = {amplitude * 1e3:.6g}")
        print(f"ref_spur_dbc = {waves.spur_dbc(amplitude, gain_value, tone):.6g}")
        print(f"up_width_ns = {width_up * 1e9:.5g}")
        print(f"dn_width_ns = {width_dn * 1e9:.5g}")
        print(f"reset_path_ns = {delay * 1e9:.5g}")
    elif command == "slope":
        path, name, after = argv[1], argv[2], float(argv[3])
        table = waves.load(path)
        time = table[next(iter(table))]
        print(f"slope_v_per_s = {slope(time, vector(table, name), after):.6g}")
    elif command == "preset":
        path, phase, tolerance = argv[1], float(argv[2]), float(argv[3])
        table = waves.load(path)
        time = table[next(iter(table))]
        worst = 0.0
        for number, tap in enumerate(("vlo", "vhi", "vmid")):
            start, stop = number * phase, (number + 1) * phase
            out = vector(table, "cp")
            error = float(np.interp(stop, time, out - vector(table, tap)))
            final = float(np.interp(stop, time, out))
            _, settled = preset(time, vector(table, "c1"), final, start, stop, tolerance)
            worst = max(worst, settled)
            print(f"preset_{tap}_error_mv = {error * 1e3:.4g}")
        print(f"preset_settle_us = {worst * 1e6:.4g}")
    elif command == "gain":
        low_path, high_path, step, after = argv[1], argv[2], float(argv[3]), float(argv[4])
        found = []
        for path in (low_path, high_path):
            table = waves.load(path)
            time = table[next(iter(table))]
            difference = vector(table, "tank_p") - vector(table, "tank_n")
            found.append(waves.frequency(time, difference, 0.0, after))
        print(f"f_low_ghz = {found[0] / 1e9:.6g}")
        print(f"f_high_ghz = {found[1] / 1e9:.6g}")
        print(f"vco_gain_mhz_per_v = {gain(found[0], found[1], step) / 1e6:.6g}")
    elif command == "wake":
        path, reference_path, level = argv[1], argv[2], float(argv[3])
        table = waves.load(path)
        reference = waves.load(reference_path)
        share, move, leak = wake(table[next(iter(table))], vector(table, "en"), vector(table, "rst"),
                                 vector(table, "iup"), vector(table, "ibleed"), vector(table, "vtune"),
                                 vector(table, "cp"), level,
                                 reference[next(iter(reference))], vector(reference, "iup"))
        print(f"up_at_release_pct = {share:.5g}")
        print(f"wake_vtune_mv = {move * 1e3:.4g}")
        print(f"reset_bleed_na = {leak * 1e9:.4g}")
    elif command == "match":
        paths, low, high = argv[1:4], float(argv[4]), float(argv[5])
        sweeps = []
        for sweep_path in paths:
            table = waves.load(sweep_path)
            names = list(table)
            if len(names) != 2:
                raise MeasureError(f"{sweep_path} holds {len(names)} columns, expected the level and i(vout)")
            sweeps += [table[names[0]], table[names[1]]]
        print(f"mismatch_pct = {match(*sweeps, low, high):.4g}")
    elif command == "edges":
        path, period, cycles, steady, after = argv[1], float(argv[2]), int(argv[3]), int(argv[4]), float(argv[5])
        table = waves.load(path)
        time = table[next(iter(table))]
        start, end, boosted, normal = boost_edges(time, waves.column(table, "i(vout)"), vector(table, "boost"),
                                                  period, cycles, steady, after)
        print(f"start_c = {start:.6g}")
        print(f"end_c = {end:.6g}")
        print(f"boosted_c = {boosted:.8g}")
        print(f"normal_c = {normal:.8g}")
    else:
        raise MeasureError(f"unknown measurement {command}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
