"""Divider chain measurements"""

import sys

import numpy as np

from model.waves import MeasureError, column, duty_pct, edges, load, quadrature_error_deg


def periods_in_cycles(clock_rises, fb_rises):
    """Clock rising edges from each rising edge of fb up to the next one."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if len(fb_rises) < 2:
        raise MeasureError(f"{len(fb_rises)} rising edges of fb, need 2")
    if len(clock_rises) < 2 or clock_rises[0] > fb_rises[0] or clock_rises[-1] < fb_rises[-1]:
        raise MeasureError("the clock does not cover the edges of fb")
    counts = np.searchsorted(clock_rises, fb_rises[1:]) - np.searchsorted(clock_rises, fb_rises[:-1])
    return [int(count) for count in counts]


def selected_ratios(time, select, level, fb_rises, high, low):
    """The ratio chosen after each rising edge of fb, read from a select line midway to the next edge."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    middles = 0.5 * (fb_rises[:-1] + fb_rises[1:])
    levels = np.interp(middles, time, select)
    return [high if value > level else low for value in levels]


def ratio_errors(periods, chosen):
    """Periods that differ from the ratio chosen one period earlier.

    The ratio written after a rising edge of fb sets the period that begins at the next one.
    """
    if len(periods) != len(chosen):
        raise MeasureError(f"{len(periods)} periods against {len(chosen)} choices")
    if len(periods) < 2:
        raise MeasureError("fewer than two periods to check")
    return sum(1 for period, ratio in zip(periods[1:], chosen[:-1]) if period != ratio)


def read_moduli(time, bits, level, at):
    """The modulus on bits (m0 first) at each given time, with every bit clear of the threshold."""
    moduli = []
    for moment in at:
        value = 0
        for weight, wave in enumerate(bits):
            volts = float(np.interp(moment, time, wave))
            if abs(volts - level) < 0.4 * level:
                raise MeasureError(f"bit m{weight} reads {volts:.3g} V at {moment:g} s, neither low nor high")
            value |= int(volts > level) << weight
        if not 8 <= value <= 31:
            raise MeasureError(f"modulus {value} at {moment:g} s is outside 8 to 31")
        moduli.append(value)
    return moduli


def modulus_errors(input_rises, fb_rises, moduli, end):
    """Periods of fb that differ from the modulus read before each one begins, and periods lost at the end.

    moduli[k] is read just before fb_rises[k] and sets the period that begins there. After the last
    edge of fb the input runs on to end; each whole modulus that fits there is a lost period.
    """
    input_rises = np.asarray(input_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if len(moduli) != len(fb_rises):
        raise MeasureError(f"{len(moduli)} moduli against {len(fb_rises)} edges of fb")
    if len(fb_rises) == 0:
        raise MeasureError("no rising edge of fb to count from")
    if len(input_rises) < 2 or input_rises[0] > fb_rises[0] or end < fb_rises[-1]:
        raise MeasureError("the input does not cover the edges of fb")
    counted = np.searchsorted(input_rises, fb_rises[1:]) - np.searchsorted(input_rises, fb_rises[:-1])
    wrong = sum(1 for count, modulus in zip(counted, moduli[:-1]) if count != modulus)
    tail = int(np.searchsorted(input_rises, end) - np.searchsorted(input_rises, fb_rises[-1]))
    lost = tail // moduli[-1]
    return wrong, lost, [int(count) for count in counted]


def delays_after(reference, events):
    """Time from the latest reference edge before each event to that event."""
    reference = np.asarray(reference, dtype=float)
    found = []
    for event in events:
        before = reference[reference < event]
        if len(before) == 0:
            continue
        found.append(event - before[-1])
    if not found:
        raise MeasureError("no event follows a reference edge")
    return np.array(found)


def first_period(clock_rises, release, fb_falls, fb_rises):
    """Input periods from the release of reset to the first rising edge of fb.

    fb is high in reset and falls at the first input edge that the chain takes, so that edge
    stands for an edge of fb less one high time. The high time of the pulses that follow
    takes out the difference between the rising and falling delays of fb.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    fb_falls = np.asarray(fb_falls, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    falls = fb_falls[fb_falls > release]
    if len(falls) < 2:
        raise MeasureError("fb does not fall twice after the release")
    rises = fb_rises[fb_rises > falls[0]]
    if len(rises) < 2:
        raise MeasureError("fb does not rise twice after the release")
    highs = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) and after[0] < rise + 0.5 * (rises[1] - rises[0]):
            highs.append(after[0] - rise)
    if not highs:
        raise MeasureError("no whole pulse of fb after the release")
    late = clock_rises[clock_rises > release]
    if len(late) < 3:
        raise MeasureError("too few clock edges after the release")
    period = float(np.median(np.diff(late)))
    return int(round((rises[0] - falls[0] + float(np.mean(highs))) / period))


def take_after_fb(fb_rises, take_rises):
    """Time from each rising edge of fb to the next register clock."""
    take_rises = np.asarray(take_rises, dtype=float)
    found = []
    for edge in fb_rises:
        later = take_rises[take_rises > edge]
        if len(later):
            found.append(later[0] - edge)
    if not found:
        raise MeasureError("no register clock follows an edge of fb")
    return np.array(found)


def setup_time(samples, push=1.1):
    """Least data-to-clock margin that a flip-flop still takes, from (margin, delay) samples.

    delay is the clock-to-output time, or None where the output never took the new value. A
    sample counts as taken while its delay stays within push times that of the widest margin,
    and the answer is the edge of the run of taken samples that starts at the widest margin.
    """
    if len(samples) < 2:
        raise MeasureError("fewer than two setup samples")
    ordered = sorted(samples, key=lambda sample: -sample[0])
    nominal = ordered[0][1]
    if nominal is None:
        raise MeasureError(f"the widest margin, {1e12 * ordered[0][0]:.0f} ps, is not taken")
    taken = ordered[0][0]
    for margin, delay in ordered[1:]:
        if delay is None or delay > push * nominal:
            return taken
        taken = margin
    raise MeasureError(f"every margin down to {1e12 * taken:.0f} ps is taken, the sweep does not reach the setup edge")


def window_figures(table, level, start, stop, in_phase, quadrature):
    """Worst quadrature error and the duty cycles of the outputs between two times.

    in_phase and quadrature name the positive and negative outputs in the same order, and
    each in-phase output is paired with the quadrature output of the same sign.
    """
    if stop <= start:
        raise MeasureError(f"the window ends at {stop:g} s, before its start at {start:g} s")
    time = table[next(iter(table))]
    # Allow for the rounding of times in the written file
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the window's end at {stop:g} s")
    keep = time <= stop * (1 + 1e-6)
    kept = {name: values[keep] for name, values in table.items()}
    time = kept[next(iter(kept))]
    worst = max(quadrature_error_deg(time, column(kept, first), column(kept, second), level, start)
                for first, second in zip(in_phase, quadrature))
    duties = {name: duty_pct(time, column(kept, name), level, start) for name in (*in_phase, *quadrature)}
    return worst, duties


# Command line

def _differential(table, positive, negative):
    return column(table, positive) - column(table, negative)


def _main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: divider.py ratio|moduli|amplitudes|first|take|setup|delay|outputs FILE ...")
    command, path = argv[0], argv[1]
    table = load(path)
    time = table[next(iter(table))]
    if command == "ratio":
        clock_p, clock_n, fb, select = argv[2:6]
        level, high, low, after = float(argv[6]), int(argv[7]), int(argv[8]), float(argv[9])
        clock_rises = edges(time, _differential(table, clock_p, clock_n), 0.0, "rise", after=0.0)
        fb_rises = edges(time, column(table, fb), level, "rise", after, least=3)
        periods = periods_in_cycles(clock_rises, fb_rises)
        chosen = selected_ratios(time, column(table, select), level, fb_rises, high, low)
        print(f"periods = {len(periods)}")
        print(f"ratio_errors = {ratio_errors(periods, chosen)}")
        print(f"ratio_seen_min = {min(periods)}")
        print(f"ratio_seen_max = {max(periods)}")
    elif command == "moduli":
        clock_p, clock_n, fb = argv[2:5]
        level, scale, after = float(argv[5]), int(argv[6]), float(argv[7])
        bits = [column(table, name) for name in argv[8:]]
        if len(bits) != 5:
            raise MeasureError("moduli needs the five modulus bits, m0 first")
        if scale < 1:
            raise MeasureError(f"input cycles a divider cycle must be 1 or more, not {scale}")
        input_rises = edges(time, _differential(table, clock_p, clock_n), 0.0, "rise", after=0.0)
        fb_rises = edges(time, column(table, fb), level, "rise", after, least=0)
        input_cycle = float(np.median(np.diff(input_rises)))
        if len(fb_rises) == 0:
            # fb never rises after the release: every modulus that fits is lost
            moduli = read_moduli(time, bits, level, [after])
            lost = int(np.sum(input_rises > after)) // (scale * moduli[0])
            wrong, counted = 0, []
        else:
            moduli = read_moduli(time, bits, level, fb_rises - 0.25 * input_cycle)
            wrong, lost, counted = modulus_errors(input_rises, fb_rises, [scale * m for m in moduli], time[-1])
        print(f"periods = {len(counted)}")
        print(f"modulus_errors = {wrong + lost}")
        print(f"lost_periods = {lost}")
        print(f"moduli_min = {min(moduli)}")
        print(f"moduli_max = {max(moduli)}")
    elif command == "amplitudes":
        share = float(argv[2])
        names = argv[3:]
        if not 0.0 <= share < 1.0:
            raise MeasureError(f"the window must start at a share of the run from 0 to 1, not {share}")
        if len(names) == 0 or len(names) % 2:
            raise MeasureError("amplitudes needs pairs of positive and negative vectors")
        keep = time >= time[0] + share * (time[-1] - time[0])
        if np.count_nonzero(keep) < 3:
            raise MeasureError("fewer than three points in the window")
        for number, start in enumerate(range(0, len(names), 2), start=1):
            value = _differential(table, names[start], names[start + 1])[keep]
            print(f"amplitude_{number}_mv = {500.0 * float(np.ptp(value)):.6g}")
    elif command == "first":
        clock_p, clock_n, fb, reset = argv[2:6]
        level, expected = float(argv[6]), int(argv[7])
        releases = edges(time, column(table, reset), level, "fall", least=1)
        fb_wave = column(table, fb)
        if np.interp(releases[0], time, fb_wave) < level:
            raise MeasureError("fb is low at the release, the chain did not reset")
        clock_rises = edges(time, _differential(table, clock_p, clock_n), 0.0, "rise")
        fb_falls = edges(time, fb_wave, level, "fall", releases[0])
        fb_rises = edges(time, fb_wave, level, "rise", releases[0])
        counted = first_period(clock_rises, releases[0], fb_falls, fb_rises)
        print(f"first_period = {counted}")
        print(f"first_period_errors = {int(counted != expected)}")
    elif command == "take":
        fb, take = argv[2], argv[3]
        level, after = float(argv[4]), float(argv[5])
        fb_rises = edges(time, column(table, fb), level, "rise", after, least=1)
        take_rises = edges(time, column(table, take), level, "rise", after, least=1)
        print(f"take_after_fb_ps = {1e12 * float(np.min(take_after_fb(fb_rises, take_rises))):.6g}")
    elif command == "setup":
        level = float(argv[2])
        groups = argv[3:]
        if len(groups) == 0 or len(groups) % 4:
            raise MeasureError("setup needs groups of clock, data, output and edge")
        worst = {}
        for start in range(0, len(groups), 4):
            clock, data, output, edge = groups[start:start + 4]
            clock_edge = edges(time, column(table, clock), level, "rise", least=1)[0]
            data_edge = edges(time, column(table, data), level, edge, least=1)[0]
            taken = edges(time, column(table, output), level, edge, least=0)
            taken = taken[taken > clock_edge]
            delay = float(taken[0] - clock_edge) if len(taken) else None
            worst.setdefault(edge, []).append((clock_edge - data_edge, delay))
        for edge, samples in sorted(worst.items()):
            print(f"setup_{edge}_ps = {1e12 * setup_time(samples):.6g}")
        print(f"setup_ps = {1e12 * max(setup_time(samples) for samples in worst.values()):.6g}")
    elif command == "delay":
        reference_p, reference_n, name = argv[2], argv[3], argv[4]
        level, edge, after = float(argv[5]), argv[6], float(argv[7])
        if reference_n == "-":
            reference = edges(time, column(table, reference_p), level, "rise", after=0.0)
        else:
            reference = edges(time, _differential(table, reference_p, reference_n), 0.0, "rise", after=0.0)
        events = edges(time, column(table, name), level, edge, after, least=1)
        found = delays_after(reference, events)
        label = "".join(letter if letter.isalnum() else "_" for letter in name).strip("_")
        print(f"delay_{label}_{edge}_ps = {1e12 * float(np.max(found)):.6g}")
    elif command == "outputs":
        level, start, stop = float(argv[2]), float(argv[3]), float(argv[4])
        names = argv[5:]
        if len(names) != 4:
            raise MeasureError("outputs needs four outputs: I and Q positive, then I and Q negative")
        worst, duties = window_figures(table, level, start, stop, names[0::2], names[1::2])
        print(f"quad_error_deg = {worst:.6g}")
        for name, value in duties.items():
            label = "".join(letter if letter.isalnum() else "_" for letter in name).strip("_")
            print(f"duty_{label} = {value:.6g}")
    else:
        raise MeasureError(f"unknown measurement {command}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
