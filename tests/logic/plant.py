"""Plant model of the logic testbench"""

import math

REF_HZ = 100e6
VMID = 0.6
TAPS = (0.45, 0.60, 0.75)
NOMINAL_GAIN = 40e6
NOMINAL_TRIM = 4

# Tank fitted to the frequency plan: about 46 MHz a coarse unit, 10 MHz a
# medium unit and 40 MHz/V at vmid near 3.125 GHz, 2.75 to 3.60 GHz overall.
# The varactor's gain falls as tanh' to 0.79 of its peak at the window's ends.
TANK = {
    "l_fh": 1_600_000,
    "c_fixed_af": 1_231_700,
    "c_coarse_af": 47_700,
    "c_medium_af": 10_400,
    "c_varactor_af": 41_500,
    "varactor_mv": 600,
}


def frequency(coarse, medium, vtune, gain=1.0, tank=TANK):
    """Oscillator frequency in Hz at the codes and control voltage"""
    for name, value in (("coarse", coarse), ("medium", medium)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise TypeError(f"{name} code must be an integer, not {value!r}")
    if not 0 <= coarse <= 15 or not 0 <= medium <= 14:
        raise ValueError(f"codes {coarse}, {medium} are outside 0 to 15 and 0 to 14")
    if not math.isfinite(vtune) or not math.isfinite(gain):
        raise ValueError("vtune and gain must be finite")
    width = tank["varactor_mv"] / 1000.0
    capacitance = (tank["c_fixed_af"] + coarse * tank["c_coarse_af"] + medium * tank["c_medium_af"]) * 1e-18
    capacitance -= tank["c_varactor_af"] * 1e-18 * gain * width * math.tanh((vtune - VMID) / width)
    return 1.0 / (2.0 * math.pi * math.sqrt(tank["l_fh"] * 1e-15 * capacitance))


def target(integer, fraction):
    """Oscillator frequency for a divider ratio of INT + FRAC / 2^16 on the I clock"""
    if not 0 <= fraction < 65536 or not 0 < integer < 32:
        raise ValueError(f"ratio {integer} + {fraction}/65536 is not a register setting")
    return 2.0 * REF_HZ * (integer + fraction / 65536.0)


def band_search(frequency_at, goal):
    """The band rule at vmid: coarse first, then medium and the nearer next code.

    frequency_at(coarse, medium) gives the frequency at vmid. Returns None
    when the fastest coarse code at medium 7 is below the goal."""
    if frequency_at(0, 7) < goal:
        return None
    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if frequency_at(middle, 7) >= goal:
            low = middle
        else:
            high = middle - 1
    coarse = low
    low, high = 0, 14
    while low < high:
        middle = (low + high + 1) // 2
        if frequency_at(coarse, middle) >= goal:
            low = middle
        else:
            high = middle - 1
    medium = low
    if medium < 14 and abs(frequency_at(coarse, medium + 1) - goal) < abs(frequency_at(coarse, medium) - goal):
        medium += 1
    return coarse, medium


def count_resolution(integer, window):
    """Oscillator frequency of one feedback count over a window in integer mode"""
    return 2.0 * integer * REF_HZ / window


def lock_voltage(coarse, medium, goal, gain=1.0):
    """Control voltage at which the band reaches the goal, by bisection on 0.3 to 0.9 V"""
    low, high = 0.3, 0.9
    if not frequency(coarse, medium, low, gain) <= goal <= frequency(coarse, medium, high, gain):
        raise ValueError(f"band {coarse}, {medium} does not reach {goal / 1e9:.4f} GHz inside the window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency(coarse, medium, middle, gain) < goal:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def local_gain(coarse, medium, vtune, gain=1.0):
    """Oscillator gain in Hz/V at a control voltage"""
    step = 1e-3
    return (frequency(coarse, medium, vtune + step, gain) - frequency(coarse, medium, vtune - step, gain)) / (2 * step)


def product_error(gain_hz_per_volt, trim):
    """Relative error of gain times pump current against the nominal product"""
    if not 0 <= trim <= 7:
        raise ValueError(f"trim {trim} is outside 0 to 7")
    nominal = NOMINAL_GAIN * (7 + 2 * NOMINAL_TRIM)
    return gain_hz_per_volt * (7 + 2 * trim) / nominal - 1.0


def phase_difference(first, second):
    """Difference of two phases in cycles, folded into -0.5 to 0.5"""
    for value in (first, second):
        if not math.isfinite(value) or not 0.0 <= value < 1.0:
            raise ValueError(f"phase {value!r} is not a fraction of a cycle")
    difference = (second - first) % 1.0
    return difference - 1.0 if difference >= 0.5 else difference


def worst_offset(values, reference):
    """The value furthest from the reference, as its signed distance from it"""
    if not values:
        raise ValueError("no values to judge")
    for value in (*values, reference):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"value {value!r} is not a finite number")
    return max((value - reference for value in values), key=abs)


def relock_time(wake_ns, unsettled_ns):
    """Time in us from the wake request until the frequency stays within 10 ppm.

    unsettled_ns is the last reference edge at which the 64-cycle average was
    still outside, so the frequency is within from the next edge on. A last
    miss before the wake means that the run never tracked the wake."""
    for value in (wake_ns, unsettled_ns):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"time {value!r} is not a finite number")
    if unsettled_ns < wake_ns:
        raise ValueError(f"the last unsettled edge at {unsettled_ns} ns lies before the wake at {wake_ns} ns")
    return (unsettled_ns + 1e9 / REF_HZ - wake_ns) / 1000.0
