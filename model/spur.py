"""Near-integer fractional spurs, time-stepped"""

import sys

import numpy as np

from model import waves
from model.loop import ModelError
from model.relock import REFERENCE, Curve, Network, Plant, Pump, Settings, fitted, lock_voltage, parser, simulate

# fraction steps from the integer: 1/256, 1/64 and 1/16 of the reference
OFFSETS = (256, 1024, 4096)
SETTLE_CYCLES = 800
RECORD_CYCLES = 4096
HARMONICS = 3


def tone_dbc(phase, cycles_per_record):
    """Level of one tone in a phase record, in dBc, for a record holding a whole number of its periods.

    The phase is in radians, one sample a reference cycle. A tone of peak A
    radians gives sidebands of (A/2)^2 each.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 16:
        raise ModelError("the phase record needs at least sixteen samples")
    if not np.all(np.isfinite(phase)):
        raise ModelError("the phase record holds a value that is not finite")
    if not (isinstance(cycles_per_record, (int, np.integer)) and 0 < cycles_per_record < phase.size // 2):
        raise ModelError(f"a tone of {cycles_per_record} periods a record has no bin")
    samples = np.arange(phase.size)
    flat = phase - np.polyval(np.polyfit(samples, phase, 1), samples)
    window = np.hanning(phase.size + 1)[:-1]
    spectrum = np.fft.rfft(flat * window)
    amplitude = 2.0 * abs(spectrum[cycles_per_record]) / np.sum(window)
    if amplitude == 0:
        return -400.0
    return float(20.0 * np.log10(amplitude / 2.0))


def output_phase(phases, ratio):
    """Excess phase of the quadrature output at each reference edge, in radians."""
    phases = np.asarray(phases, dtype=float)
    return np.pi * (phases - ratio * np.arange(phases.size))


def spur_dbc(plant, integer, fraction, reset, balance):
    """Worst line at the fractional offset and its harmonics, at the quadrature output, in dBc."""
    offset = min(fraction, 65536 - fraction)
    if offset == 0:
        raise ModelError("an integer ratio has no fractional spur")
    if (RECORD_CYCLES * offset) % 65536:
        raise ModelError(f"the record does not hold whole periods of the fraction {fraction}")
    settings = Settings(integer=integer, fraction=fraction, reset=reset, wake_cycles=0, release_steps=0,
                        first_modulus=integer, divider_delay=balance)
    vlock = lock_voltage(plant.curve, settings.ratio)
    phases, _, _ = simulate(plant, settings, [vlock] * 3, SETTLE_CYCLES + RECORD_CYCLES)
    record = output_phase(phases, settings.ratio)[SETTLE_CYCLES:SETTLE_CYCLES + RECORD_CYCLES]
    periods = RECORD_CYCLES * offset // 65536
    return max(tone_dbc(record, harmonic * periods) for harmonic in range(1, HARMONICS + 1)
               if harmonic * periods < RECORD_CYCLES // 2)


def _main(argv):
    arguments = parser("near-integer fractional spurs").parse_args(argv)
    network = Network(fitted(arguments.filter))
    pump = Pump(arguments.up, arguments.down, arguments.bleed)
    base = Curve(arguments.vtunes, arguments.frequencies)
    ratio = 2.0 * (arguments.integer + arguments.fraction / 65536.0)
    vlock = lock_voltage(base, ratio)
    balance = max(0.0, -pump.bleed / pump.up / REFERENCE)

    # move the band so that every ratio locks at the same vtune
    levels = {}
    integer = 15
    for offset in OFFSETS:
        for side, fraction in (("above", offset), ("below", 65536 - offset)):
            target = 2.0 * (integer + fraction / 65536.0) * REFERENCE
            curve = Curve(arguments.vtunes, arguments.frequencies, shift=target - base(vlock))
            plant = Plant(curve=curve, network=network, pump=pump)
            print(f"spur: fraction {fraction}", file=sys.stderr)
            levels[f"spur_{side}_{offset}_dbc"] = spur_dbc(plant, integer, fraction, arguments.reset, balance)
    print(f"frac_spur_dbc = {max(levels.values()):.6g}")
    for name, level in levels.items():
        print(f"{name} = {level:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
