"""Relock from wake, time-stepped"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from model import waves
from model.loop import Filter, ModelError, fit_filter
from model.margin import worst_margin
from model.mash import (FRACTION_BITS, FRACTION_STEPS, HIGHEST_MODULUS, LOWEST_MODULUS, RESET_MODULUS, Mash,
                        Modulus, check_fraction, check_integer)
from model.settle import read_filter

REFERENCE = 100e6
WAKE_CYCLES = 16
EDGE_CYCLES = 100
AVERAGE_CYCLES = 64
TOLERANCE_PPM = 10.0
STANDBY = 10e-3
FILTER_GUESS = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
RELEASE_DELAYS = (0.0, 0.75e-9, 1.5e-9)
STATES_PER_OUTPUT = 6
WAKE_PHASES = 8
# The divider domain presents INT + 1 from the rise of rst_div after a wake until the first fb edge
WAKE_OFFSET = 1


class Curve:
    """Oscillator frequency against vtune through the window's measured points, straight beyond its ends."""

    def __init__(self, vtunes, frequencies, shift=0.0):
        vtunes = np.asarray(vtunes, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if vtunes.ndim != 1 or vtunes.size < 3 or vtunes.size != frequencies.size:
            raise ModelError("the tuning curve needs at least three vtune and frequency pairs")
        if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
            raise ModelError("the tuning curve holds a value that is not finite")
        if np.any(np.diff(vtunes) <= 0):
            raise ModelError("the tuning curve's vtunes must rise")
        if np.any(frequencies <= 0):
            raise ModelError("the tuning curve holds a frequency that is not positive")
        self.low = float(vtunes[0])
        self.high = float(vtunes[-1])
        self.centre = 0.5 * (self.low + self.high)
        degree = min(vtunes.size - 1, 4)
        self.coefficients = [float(value) for value in np.polyfit(vtunes - self.centre, frequencies + shift, degree)]
        self.slopes = [float(value) for value in np.polyder(self.coefficients)]

        # check one sign of gain over the window
        grid = np.linspace(self.low, self.high, 61) - self.centre
        gains = np.polyval(self.slopes, grid)
        if not (np.all(gains > 0) or np.all(gains < 0)):
            raise ModelError("the oscillator's frequency does not move one way over the window")
        self.low_frequency = self._inside(self.low)
        self.high_frequency = self._inside(self.high)
        self.low_gain = self._gain_inside(self.low)
        self.high_gain = self._gain_inside(self.high)

    def _inside(self, vtune):
        x = vtune - self.centre
        total = 0.0
        for coefficient in self.coefficients:
            total = total * x + coefficient
        return total

    def _gain_inside(self, vtune):
        x = vtune - self.centre
        total = 0.0
        for coefficient in self.slopes:
            total = total * x + coefficient
        return total

    def __call__(self, vtune):
        if vtune < self.low:
            return self.low_frequency + self.low_gain * (vtune - self.low)
        if vtune > self.high:
            return self.high_frequency + self.high_gain * (vtune - self.high)
        return self._inside(vtune)

    def frequencies(self, vtunes):
        """The same curve over an array of vtunes, with the same operations in the same order."""
        vtunes = np.asarray(vtunes, dtype=float)
        x = vtunes - self.centre
        first, second, *others = self.coefficients
        total = x * first + second
        for coefficient in others:
            total = total * x + coefficient
        below = vtunes < self.low
        above = vtunes > self.high
        if below.any() or above.any():
            total = np.where(below, self.low_frequency + self.low_gain * (vtunes - self.low), total)
            total = np.where(above, self.high_frequency + self.high_gain * (vtunes - self.high), total)
        return total

    def gain(self, vtune):
        if vtune < self.low:
            return self.low_gain
        if vtune > self.high:
            return self.high_gain
        return self._gain_inside(vtune)

    def voltage(self, frequency):
        """vtune at which the oscillator runs at a frequency, inside the window."""
        low, high = self.low, self.high
        low_error = self(low) - frequency
        if low_error * (self(high) - frequency) > 0:
            raise ModelError(f"the band does not reach {frequency / 1e9:.6g} GHz inside the window")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (self(middle) - frequency) * low_error > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass
class Pump:
    """Pump currents: up and down as magnitudes, bleed as the current pushed into out."""
    up: float
    down: float
    bleed: float

    def __post_init__(self):
        for name in ("up", "down"):
            value = getattr(self, name)
            if not (value > 0 and math.isfinite(value)):
                raise ModelError(f"the pump's {name} current must be positive, not {value}")
        if not math.isfinite(self.bleed):
            raise ModelError(f"the bleed is not finite: {self.bleed}")

    @property
    def icp(self):
        return 0.5 * (self.up + self.down)


class Network:
    """The filter's node equations in their own modes: C1's voltage, the pump node and vtune."""

    def __init__(self, elements):
        c1, r1, c2, r3, c3 = elements.c1, elements.r1, elements.c2, elements.r3, elements.c3
        for name, value in (("c1", c1), ("r1", r1), ("c2", c2), ("r3", r3), ("c3", c3)):
            if not (value > 0 and math.isfinite(value)):
                raise ModelError(f"the filter's {name} must be positive, not {value}")
        self.elements = elements
        matrix = np.array([
            [-1.0 / (r1 * c1), 1.0 / (r1 * c1), 0.0],
            [1.0 / (r1 * c2), -1.0 / (r1 * c2) - 1.0 / (r3 * c2), 1.0 / (r3 * c2)],
            [0.0, 1.0 / (r3 * c3), -1.0 / (r3 * c3)],
        ])
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates.real)):
            raise ModelError("the filter's modes are not real")
        self.rates = [float(value) for value in rates.real]
        self.to_nodes = vectors.real
        self.to_modes = np.linalg.inv(self.to_nodes)
        self.drive = [float(value) for value in self.to_modes @ np.array([0.0, 1.0 / c2, 0.0])]
        self.tune = [float(value) for value in self.to_nodes[2, :]]
        self.columns = [np.array(values)[:, None] for values in (self.rates, self.drive, self.tune)]

    def modes(self, nodes):
        return [float(value) for value in self.to_modes @ np.asarray(nodes, dtype=float)]

    def nodes(self, modes):
        return self.to_nodes @ np.asarray(modes, dtype=float)

    def step(self, duration):
        """Over a duration: each mode's decay and its response to one ampere, and the
        weights that give the integral of vtune from the modes and the current."""
        decays, responses, weights = [], [], []
        drift = 0.0
        for rate, drive, tune in zip(self.rates, self.drive, self.tune):
            product = rate * duration
            decays.append(math.exp(product))
            if abs(product) > 1e-5:
                gain = math.expm1(product) / rate
                area = (math.expm1(product) - product) / (rate * rate)
            else:
                gain = duration * (1.0 + product / 2.0)
                area = duration * duration / 2.0 * (1.0 + product / 3.0)
            responses.append(gain * drive)
            weights.append(gain * tune)
            drift += area * drive * tune
        return decays, responses, weights, drift

    def steps(self, durations):
        """step() over an array of durations, one row a mode."""
        durations = np.asarray(durations, dtype=float)
        rates, drive, tune = self.columns
        product = rates * durations
        growth = np.expm1(product)

        # a mode of zero rate divides by zero here and takes the series below
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = growth / rates
            area = (growth - product) / (rates * rates)

        # take the series where the exponentials lose their digits
        small = ~(np.abs(product) > 1e-5)
        if small.any():
            gain = np.where(small, durations * (1.0 + product / 2.0), gain)
            area = np.where(small, durations * durations / 2.0 * (1.0 + product / 3.0), area)
        shares = area * drive * tune
        return np.exp(product), gain * drive, gain * tune, shares[0] + shares[1] + shares[2]


@dataclass
class Plant:
    curve: Curve
    network: Network
    pump: Pump
    boosted_network: Network = None
    boosted_pump: Pump = None
    edge_start: float = 0.0            # net charge into out over the EDGE_CYCLES after boost starts, C
    edge_end: float = 0.0              # the same after boost ends, C

    def boosted(self, level):
        """Filter and pump part of the way from normal (0) to boosted (1), with R1 and the currents in proportion."""
        if level <= 0 or self.boosted_network is None:
            return self.network, self.pump
        if level >= 1:
            return self.boosted_network, self.boosted_pump
        normal, boosted = self.network.elements, self.boosted_network.elements
        r1 = normal.r1 + level * (boosted.r1 - normal.r1)
        network = Network(Filter(c1=normal.c1, r1=r1, c2=normal.c2, r3=normal.r3, c3=normal.c3))
        pump = Pump(*(getattr(self.pump, name) + level * (getattr(self.boosted_pump, name) - getattr(self.pump, name))
                      for name in ("up", "down", "bleed")))
        return network, pump


@dataclass(frozen=True)
class Held:
    """Modulator state kept through standby: the three residues, the delayed carries and the output."""
    residues: tuple
    carry2_delayed: int
    carry3_delayed: int
    carry3_delayed2: int
    y: int

    def __post_init__(self):
        if len(self.residues) != 3 or not all(isinstance(value, int) and 0 <= value < FRACTION_STEPS
                                               for value in self.residues):
            raise ModelError(f"the held residues must be three 16-bit values, not {self.residues}")
        for carry in (self.carry2_delayed, self.carry3_delayed, self.carry3_delayed2):
            if carry not in (0, 1):
                raise ModelError(f"a held carry must be 0 or 1, not {carry}")
        if not -3 <= self.y <= 4:
            raise ModelError(f"the held output {self.y} is outside the modulator's -3 to +4")

    @classmethod
    def of(cls, modulator):
        return cls(tuple(modulator.residue), modulator.carry2_delayed, modulator.carry3_delayed,
                   modulator.carry3_delayed2, modulator.y)

    def restore(self, modulator):
        modulator.residue = list(self.residues)
        modulator.carry2_delayed = self.carry2_delayed
        modulator.carry3_delayed = self.carry3_delayed
        modulator.carry3_delayed2 = self.carry3_delayed2
        modulator.y = self.y


def held_states(fraction, per_output=STATES_PER_OUTPUT, steps=FRACTION_STEPS):
    """Modulator states that standby can keep, in order of first appearance from reset, a few for each output."""
    if per_output < 1 or steps < 1:
        raise ModelError("at least one state and one step are needed")
    modulator = Mash(fraction)
    found = {}
    for _ in range(steps):
        modulator.step()
        state = Held.of(modulator)
        kept = found.setdefault(state.y, [])
        if len(kept) < per_output and state not in kept:
            kept.append(state)
    return [state for output in sorted(found) for state in found[output]]


def wake_phases(fraction, count=WAKE_PHASES):
    """Wake phases spread over the period, each a multiple of what the fraction can accumulate.

    The logic adds the fraction of every reference cycle that the modulator missed, so a
    standby of any length leaves a multiple of the fraction's greatest common divisor with 2^16.
    """
    if count < 1:
        raise ModelError("at least one wake phase is needed")
    step = math.gcd(check_fraction(fraction), FRACTION_STEPS)
    return sorted({round(index * FRACTION_STEPS / count / step) * step % FRACTION_STEPS for index in range(count)})


@dataclass
class Settings:
    integer: int
    fraction: int
    reset: float                       # detector reset path, s
    boost_cycles: int = 0              # reference cycles of boost from the detector's release
    ramp_cycles: int = 0               # reference cycles over which boost ends
    wake_cycles: int = WAKE_CYCLES     # reference cycles from wake to the divider's release
    release_steps: int = 2             # time steps from the divider's release to the detector's
    first_modulus: int = RESET_MODULUS  # register value that the chain loads at the release
    divider_delay: float = 0.0         # added to every feedback edge from the release, s
    held: Held = None                  # modulator state kept through standby, or None for one from reset
    wake_offset: int = None            # added to INT for the chain's first two periods after a wake, or None for the held output
    wake_phase: int = 0                # added to the fraction on the modulator's first step, 16 bits
    steps: int = 20                    # time steps a reference cycle

    def __post_init__(self):
        check_integer(self.integer)
        check_fraction(self.fraction)
        if not (self.reset >= 0 and math.isfinite(self.reset)):
            raise ModelError(f"the reset path must be zero or positive, not {self.reset}")
        if self.steps < 4 or self.boost_cycles < 0 or self.wake_cycles < 0 or self.ramp_cycles < 0:
            raise ModelError("steps, boost and wake cycles are out of range")
        if not 0 <= self.release_steps < self.steps:
            raise ModelError("the detector must be released within the release cycle")
        if not LOWEST_MODULUS <= self.first_modulus <= HIGHEST_MODULUS:
            raise ModelError(f"first modulus {self.first_modulus} is outside the divider's "
                             f"{LOWEST_MODULUS} to {HIGHEST_MODULUS}")
        if not (self.divider_delay >= 0 and math.isfinite(self.divider_delay)):
            raise ModelError(f"the divider delay must be zero or positive, not {self.divider_delay}")
        if self.held is not None and not LOWEST_MODULUS <= self.integer + self.held.y <= HIGHEST_MODULUS:
            raise ModelError(f"held modulus {self.integer} + {self.held.y} is outside the divider's range")
        if self.wake_offset is not None and not LOWEST_MODULUS <= self.integer + self.wake_offset <= HIGHEST_MODULUS:
            raise ModelError(f"wake modulus {self.integer} + {self.wake_offset} is outside the divider's range")
        if not 0 <= self.wake_phase < FRACTION_STEPS:
            raise ModelError(f"the wake phase {self.wake_phase} is outside 16 bits")

    @property
    def ratio(self):
        """Oscillator over reference; the divider counts the quadrature clock."""
        return 2.0 * (self.integer + self.fraction / 65536.0)

    def woken(self, held, delay, wake_phase):
        """The loop released from standby, with INT plus the wake offset at the chain and every edge late.

        The held output then sets only the third period. With no wake offset the chain loads the
        register, INT plus the held output, as the logic did before the offset.
        """
        offset = held.y if self.wake_offset is None else self.wake_offset
        return replace(self, first_modulus=self.integer + offset, held=held, divider_delay=delay,
                       wake_phase=wake_phase)


def _moduli(settings):
    # run the release value for two periods, because the chain takes each register value one period late
    yield settings.first_modulus
    yield settings.first_modulus
    modulator = Mash(settings.fraction)
    if settings.held is not None:
        settings.held.restore(modulator)
    register = Modulus(settings.integer)

    # add the wake phase to the first step only, in 16 bits as the logic does
    first = (settings.fraction + settings.wake_phase) % FRACTION_STEPS
    while True:
        previous = modulator.y
        if first is not None:
            modulator.fraction, first = first, None
            modulator.step()
            modulator.fraction = settings.fraction
        else:
            modulator.step()
        yield register.step(previous)


def boost_level(settings, cycle):
    """Share of boost from one reference edge, full from the wake cycles and then ramped out."""
    if settings.boost_cycles <= 0 or cycle < settings.wake_cycles:
        return 0.0
    boost_end = settings.wake_cycles + settings.boost_cycles
    if cycle < boost_end:
        return 1.0
    if cycle < boost_end + settings.ramp_cycles:
        return 1.0 - (cycle - boost_end + 1) / (settings.ramp_cycles + 1)
    return 0.0


def edge_current(plant, settings, cycle):
    """Extra current into out in a reference cycle, each boost edge's charge spread over EDGE_CYCLES."""
    if settings.boost_cycles <= 0 or settings.ramp_cycles > 0:
        return 0.0
    current = 0.0
    for edge, charge in ((settings.wake_cycles, plant.edge_start),
                         (settings.wake_cycles + settings.boost_cycles, plant.edge_end)):
        if edge <= cycle < edge + EDGE_CYCLES:
            current += charge * REFERENCE / EDGE_CYCLES
    return current


def simulate(plant, settings, start, cycles):
    """Oscillator phase in cycles and vtune at every reference edge from wake, and the detector's time errors.

    start holds C1's voltage, the pump node and vtune at wake. The oscillator
    runs from wake, the divider is released on a reference edge after the wake
    cycles, and the detector and the bleed a few time steps later.
    """
    period = 1.0 / REFERENCE
    width = period / settings.steps
    network, pump = plant.network, plant.pump
    curve = plant.curve
    modes = network.modes(start)
    tune = network.tune
    vtune = sum(weight * mode for weight, mode in zip(tune, modes))
    standard = network.step(width)
    moduli = _moduli(settings)

    phase = 0.0
    target = math.inf
    detector = False
    boost = 0.0
    up = down = False
    reset_end = None
    time = 0.0
    phases = np.empty(cycles + 1)
    vtunes = np.empty(cycles + 1)
    errors = []
    last_reference = None

    for cycle in range(cycles):
        edge = cycle * period
        phases[cycle] = phase
        vtunes[cycle] = vtune

        # set boost on the reference edge, ending it over the ramp
        want = boost_level(settings, cycle)
        if want != boost and plant.boosted_network is not None:
            nodes = network.nodes(modes)
            network, pump = plant.boosted(want)
            modes = network.modes(nodes)
            tune = network.tune
            standard = network.step(width)
            boost = want

        # release the divider on this edge
        if cycle == settings.wake_cycles:
            target = phase + 2.0 * next(moduli) + settings.divider_delay * curve(vtune)
        extra = edge_current(plant, settings, cycle)

        # clock the detector on the reference edge
        if detector and reset_end is None:
            last_reference = edge
            up = True
            if down:
                reset_end = edge + settings.reset

        for step in range(settings.steps):
            if cycle == settings.wake_cycles and step == settings.release_steps:
                detector = True
            stop_step = edge + (step + 1) * width
            while True:
                stop = stop_step
                event = False
                if reset_end is not None and reset_end < stop:
                    stop = reset_end
                    event = True
                duration = stop - time
                current = (pump.up if up else 0.0) - (pump.down if down else 0.0) + (pump.bleed if detector else 0.0) \
                    + extra
                if abs(duration - width) < 1e-9 * width:
                    decays, responses, weights, drift = standard
                else:
                    decays, responses, weights, drift = network.step(duration)
                # advance the phase on the mean vtune over the step, which is exact for the filter
                area = sum(weight * mode for weight, mode in zip(weights, modes)) + drift * current
                phase_ahead = phase + curve(area / duration) * duration if duration > 0 else phase
                ahead = [decay * mode + response * current for decay, mode, response in zip(decays, modes, responses)]
                vtune_ahead = sum(weight * mode for weight, mode in zip(tune, ahead))
                if phase_ahead >= target:
                    # stop at a feedback edge inside this step
                    share = (target - phase) / (phase_ahead - phase)
                    part = share * duration
                    decays, responses, _, _ = network.step(part)
                    modes = [decay * mode + response * current for decay, mode, response in zip(decays, modes, responses)]
                    vtune = sum(weight * mode for weight, mode in zip(tune, modes))
                    phase = target
                    time += part
                    target += 2.0 * next(moduli)
                    if detector and reset_end is None:
                        down = True
                        if last_reference is not None:
                            errors.append((last_reference, time - last_reference))
                        if up:
                            reset_end = time + settings.reset
                    continue
                modes, vtune, phase, time = ahead, vtune_ahead, phase_ahead, stop
                if event:
                    up = down = False
                    reset_end = None
                    continue
                break
            time = stop_step
    phases[cycles] = phase
    vtunes[cycles] = vtune
    return phases, vtunes, errors


def _moduli_table(cases, count):
    """The first count values of _moduli() for every case, one row a case, with -1 where the register would refuse."""
    first = [case.first_modulus for case in cases]
    held = [case.held if case.held is not None else Held((0, 0, 0), 0, 0, 0, 0) for case in cases]
    residues = [np.array([state.residues[stage] for state in held], dtype=np.int64) for stage in range(3)]
    carry2_delayed = np.array([state.carry2_delayed for state in held], dtype=np.int64)
    carry3_delayed = np.array([state.carry3_delayed for state in held], dtype=np.int64)
    carry3_delayed2 = np.array([state.carry3_delayed2 for state in held], dtype=np.int64)
    y = np.array([state.y for state in held], dtype=np.int64)
    fraction = np.array([case.fraction for case in cases], dtype=np.int64)
    integer = np.array([case.integer for case in cases], dtype=np.int64)
    table = np.empty((len(cases), count), dtype=np.int16)
    table[:, :2] = np.array(first)[:, None]

    # step every modulator together, the wake phase added on the first step alone
    addend_first = (fraction + np.array([case.wake_phase for case in cases], dtype=np.int64)) % FRACTION_STEPS
    for column in range(2, count):
        table[:, column] = integer + y
        addend = addend_first if column == 2 else fraction
        carries = []
        for stage in range(3):
            total = residues[stage] + addend
            carries.append(total >> FRACTION_BITS)
            residues[stage] = total & (FRACTION_STEPS - 1)
            addend = residues[stage]
        y = (carries[0] + carries[1] - carry2_delayed + carries[2] - 2 * carry3_delayed + carry3_delayed2)
        carry3_delayed2 = carry3_delayed
        carry3_delayed = carries[2]
        carry2_delayed = carries[1]
    refused = (table[:, 2:] < LOWEST_MODULUS) | (table[:, 2:] > HIGHEST_MODULUS)
    table[:, 2:][refused] = -1
    return table


def _tuned(weights, modes):
    # sum the modes in the order that simulate() does
    return weights[0] * modes[0] + weights[1] * modes[1] + weights[2] * modes[2]


def _columns(coefficients):
    decays, responses, weights, drift = coefficients
    return np.array(decays)[:, None], np.array(responses)[:, None], weights, drift


def _shared(cases):
    """The settings that every case of a sweep must share, checked."""
    if not cases:
        raise ModelError("a sweep needs at least one case")
    common = [replace(case, first_modulus=RESET_MODULUS, divider_delay=0.0, held=None, wake_phase=0)
              for case in cases]
    if any(other != common[0] for other in common[1:]):
        raise ModelError("the cases of a sweep may differ only in the held state, wake phase and release delay")
    return common[0]


class _Sweep:
    """Loop state of many cases stepped together, one element a case.

    A detector reset that is not running has its end at infinity, where
    simulate() holds None.
    """

    def __init__(self, plant, cases, starts, cycles):
        self.cases = list(cases)
        self.shared = _shared(self.cases)
        starts = [list(start) for start in starts]
        if len(starts) != len(self.cases) or any(len(start) != 3 for start in starts):
            raise ModelError("a sweep needs one start of three node voltages for every case")
        count = len(self.cases)
        self.plant = plant
        self.network, self.pump = plant.network, plant.pump
        self.modes = np.array([self.network.modes(start) for start in starts]).T
        self.phase = np.zeros(count)
        self.target = np.full(count, math.inf)
        self.up = np.zeros(count, dtype=bool)
        self.down = np.zeros(count, dtype=bool)
        self.reset_end = np.full(count, math.inf)
        self.referenced = np.zeros(count, dtype=bool)
        self.last_reference = np.zeros(count)
        self.detector = False
        self.extra = 0.0
        self.moduli = _moduli_table(self.cases, cycles + cycles // 4 + 8)
        self.consumed = np.zeros(count, dtype=np.int64)
        self.found = np.zeros(count, dtype=np.int64)
        self.errors = np.empty((count, self.moduli.shape[1], 2))

    def next_moduli(self, rows):
        if np.any(self.consumed[rows] >= self.moduli.shape[1]):
            raise ModelError("the feedback edges outran the moduli prepared for the run")
        values = self.moduli[rows, self.consumed[rows]]
        if np.any(values < 0):
            raise ValueError(f"a modulus from the modulator is outside the divider's "
                             f"{LOWEST_MODULUS} to {HIGHEST_MODULUS}")
        self.consumed[rows] += 1
        return values

    def current(self, up, down):
        bleed = (self.pump.bleed if self.detector else 0.0) + self.extra
        return np.where(up, self.pump.up, 0.0) - np.where(down, self.pump.down, 0.0) + bleed

    def events(self, rows, modes, phase, time, stop_step, width, standard):
        """simulate()'s inner loop over one step, for the cases whose step holds a feedback edge or a reset's end."""
        network, curve, reset = self.network, self.plant.curve, self.shared.reset
        target, up, down = self.target[rows], self.up[rows], self.down[rows]
        reset_end = self.reset_end[rows]
        time = np.full(rows.size, time)
        standard_decays, standard_responses, standard_weights, standard_drift = standard
        standard_weights = np.array(standard_weights)[:, None]
        for _ in range(1000):
            event = reset_end < stop_step
            stop = np.where(event, reset_end, stop_step)
            duration = stop - time
            current = self.current(up, down)
            plain = np.abs(duration - width) < 1e-9 * width
            if plain.all():
                decays, responses, weights, drift = standard_decays, standard_responses, standard_weights, \
                    standard_drift
            else:
                decays, responses, weights, drift = network.steps(duration)
                if plain.any():
                    decays = np.where(plain, standard_decays, decays)
                    responses = np.where(plain, standard_responses, responses)
                    weights = np.where(plain, standard_weights, weights)
                    drift = np.where(plain, standard_drift, drift)

            # advance the phase on the mean vtune over the step, which is exact for the filter
            area = _tuned(weights, modes) + drift * current
            positive = duration > 0
            mean = curve.frequencies(area / np.where(positive, duration, 1.0))
            phase_ahead = np.where(positive, phase + mean * duration, phase)
            ahead = decays * modes + responses * current

            # stop at a feedback edge inside this step
            hit = phase_ahead >= target
            if hit.any():
                share = (target[hit] - phase[hit]) / (phase_ahead[hit] - phase[hit])
                part = share * duration[hit]
                part_decays, part_responses, _, _ = network.steps(part)
                modes[:, hit] = part_decays * modes[:, hit] + part_responses * current[hit]
                phase[hit] = target[hit]
                time[hit] = time[hit] + part
                target[hit] = target[hit] + 2.0 * self.next_moduli(rows[hit])
                if self.detector:
                    counted = hit & np.isinf(reset_end)
                    down |= counted
                    paired = counted & self.referenced[rows]
                    if paired.any():
                        owners = rows[paired]
                        references = self.last_reference[owners]
                        self.errors[owners, self.found[owners]] = np.column_stack([references,
                                                                                   time[paired] - references])
                        self.found[owners] += 1
                    starting = counted & up
                    reset_end[starting] = time[starting] + reset

            # take the rest of the step, ending the detector's reset where it falls inside
            rest = ~hit
            modes[:, rest] = ahead[:, rest]
            phase[rest] = phase_ahead[rest]
            time[rest] = stop[rest]
            ended = rest & event
            up &= ~ended
            down &= ~ended
            reset_end[ended] = math.inf

            # put back the cases that reached the end of the step
            done = rest & ~event
            if done.any():
                finished = rows[done]
                self.modes[:, finished] = modes[:, done]
                self.phase[finished] = phase[done]
                self.target[finished] = target[done]
                self.up[finished] = up[done]
                self.down[finished] = down[done]
                self.reset_end[finished] = reset_end[done]
                if done.all():
                    return
                kept = ~done
                rows, modes, phase, time = rows[kept], modes[:, kept], phase[kept], time[kept]
                target, up, down, reset_end = target[kept], up[kept], down[kept], reset_end[kept]
        raise ModelError("the events inside one time step did not end")

    def run(self, cycles, progress=None):
        shared, plant = self.shared, self.plant
        curve = plant.curve
        count = len(self.cases)
        everyone = np.arange(count)
        period = 1.0 / REFERENCE
        width = period / shared.steps
        delays = np.array([case.divider_delay for case in self.cases])
        tune = self.network.tune
        standard = self.network.step(width)
        columns = _columns(standard)
        time = 0.0
        boost = 0.0
        phases = np.empty((cycles + 1, count))
        vtunes = np.empty((cycles + 1, count))

        for cycle in range(cycles):
            if progress is not None and cycle % 500 == 0:
                progress(cycle, cycles)
            edge = cycle * period
            vtune = _tuned(tune, self.modes)
            phases[cycle] = self.phase
            vtunes[cycle] = vtune

            # set boost on the reference edge, moving each case's filter state alone as simulate() does
            want = boost_level(shared, cycle)
            if want != boost and plant.boosted_network is not None:
                changed, self.pump = plant.boosted(want)
                self.modes = np.array([changed.modes(self.network.nodes(self.modes[:, index]))
                                       for index in everyone]).T
                self.network = changed
                tune = changed.tune
                standard = changed.step(width)
                columns = _columns(standard)
                boost = want

            # release the divider on this edge
            if cycle == shared.wake_cycles:
                self.target = self.phase + 2.0 * self.next_moduli(everyone) + delays * curve.frequencies(vtune)
            self.extra = edge_current(plant, shared, cycle)

            # clock the detector on the reference edge
            if self.detector:
                clocked = np.isinf(self.reset_end)
                self.last_reference[clocked] = edge
                self.referenced |= clocked
                self.up |= clocked
                starting = clocked & self.down
                self.reset_end[starting] = edge + shared.reset
            current = self.current(self.up, self.down)

            for step in range(shared.steps):
                if cycle == shared.wake_cycles and step == shared.release_steps:
                    self.detector = True
                    current = self.current(self.up, self.down)
                stop_step = edge + (step + 1) * width

                # take the whole step for every case, as all of them start it at the same time
                duration = stop_step - time
                if abs(duration - width) < 1e-9 * width:
                    decays, responses, weights, drift = columns
                else:
                    decays, responses, weights, drift = _columns(self.network.step(duration))
                area = _tuned(weights, self.modes) + drift * current
                if duration > 0:
                    phase_ahead = self.phase + curve.frequencies(area / duration) * duration
                else:
                    phase_ahead = self.phase
                ahead = decays * self.modes + responses * current
                busy = (phase_ahead >= self.target) | (self.reset_end < stop_step)
                if not busy.any():
                    self.modes, self.phase = ahead, phase_ahead
                    time = stop_step
                    continue

                # redo the step for the cases with a feedback edge or the detector's reset ending inside it
                rows = np.nonzero(busy)[0]
                modes, phase = self.modes[:, rows], self.phase[rows]
                self.modes, self.phase = ahead, phase_ahead
                self.events(rows, modes, phase, time, stop_step, width, columns)
                current = self.current(self.up, self.down)
                time = stop_step
        phases[cycles] = self.phase
        vtunes[cycles] = _tuned(tune, self.modes)
        return phases.T, vtunes.T


def sweep(plant, cases, starts, cycles, progress=None):
    """simulate() for many cases at once, one row of each result a case.

    The cases share every setting but the held state, the wake phase, the
    release delay and the first modulus, and each has its own start. The time
    errors of each case come as rows of reference edge and error.
    """
    state = _Sweep(plant, cases, starts, cycles)
    phases, vtunes = state.run(cycles, progress)
    return phases, vtunes, [errors[:found] for errors, found in zip(state.errors, state.found)]


def averaged_error_ppm(phases, ratio, count=AVERAGE_CYCLES):
    """Frequency error averaged over the count reference cycles ending at each edge, in ppm.

    The first count edges have no whole window behind them and read as not finite.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size <= count:
        raise ModelError(f"{phases.size} reference edges, need more than {count}")
    error = np.full(phases.size, np.inf)
    error[count:] = 1e6 * ((phases[count:] - phases[:-count]) / (count * ratio) - 1.0)
    return error


def relock_time(error_ppm, period, tolerance=TOLERANCE_PPM, confirm=300):
    """Time of the first edge after which the averaged error stays under the tolerance.

    The run must hold at least confirm cycles inside the tolerance after that edge.
    """
    error_ppm = np.asarray(error_ppm, dtype=float)
    outside = np.nonzero(~(np.abs(error_ppm) < tolerance))[0]
    if outside.size == 0:
        raise ModelError("the frequency error has no window to judge")
    first = int(outside[-1]) + 1
    if error_ppm.size - first < confirm:
        raise ModelError(f"no relock within {error_ppm.size * period * 1e6:.1f} us")
    return first * period


def droop(time, value, after, standby=STANDBY):
    """Change of a held voltage from its start to the end of standby.

    After the given time the waveform is fitted with a straight line plus one
    decaying exponential, the buffer's settling, whose time constant is searched
    over a grid; the fit is extrapolated to the end of standby. A time constant
    over a third of the fitted span cannot be told from drift and is not tried.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 8:
        raise ModelError("the hold waveform needs at least eight points")
    inside = time >= after
    if np.count_nonzero(inside) < 8 or time[-1] - after <= 0:
        raise ModelError(f"fewer than eight points after {after:g} s")
    t, v = time[inside] - after, value[inside]
    level = float(np.mean(v))
    v = v - level
    span = t[-1]

    def fit(constant):
        columns = [np.ones_like(t), t]
        if constant is not None:
            columns.append(np.exp(-t / constant))
        basis = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(basis, v, rcond=None)
        return float(np.sum((basis @ solution - v) ** 2)), solution

    # search the time constant on a grid, then refine it between its neighbours
    grid = np.geomspace(span / 200, span / 3, 40)
    residuals = [fit(constant)[0] for constant in grid]
    index = int(np.argmin(residuals))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
    found = optimize.minimize_scalar(lambda logarithm: fit(math.exp(logarithm))[0],
                                     bounds=(math.log(low), math.log(high)), method="bounded",
                                     options={"xatol": 1e-6})
    best = min([fit(None), fit(math.exp(found.x))], key=lambda result: result[0])
    offset, slope = best[1][0] + level, best[1][1]
    return float(offset + slope * (standby - after) - value[0])


def worst_start(times):
    """The start with the longest relock, as its name and time."""
    if not times:
        raise ModelError("no start to judge")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def worst_wake(times, start):
    """The case with the longest relock from one start, as its key less the start's name, and its time."""
    cases = {(state, delay): time for (name, state, delay), time in times.items() if name == start}
    if not cases:
        raise ModelError(f"no wake judged from the start {start}")
    return worst_start(cases)


def first_edge(settings, curve, vtune):
    """Time of the first feedback edge after the release from the next reference edge, negative when early.

    vtune is taken at the release, and its change over the first period is left out.
    """
    return settings.divider_delay + 2.0 * settings.first_modulus / curve(vtune) - 1.0 / REFERENCE


def starts_order(times):
    """Start names in the order first judged."""
    return list(dict.fromkeys(key[0] for key in times))


def lock_voltage(curve, ratio):
    return curve.voltage(ratio * REFERENCE)


def starts(curve, ratio, droop_c1, droop_vtune):
    """Filter states at wake: after standby with the droop, and at either end of the window."""
    vlock = lock_voltage(curve, ratio)
    return {
        "standby": [vlock + droop_c1, vlock + droop_c1, vlock + droop_vtune],
        "low": [curve.low] * 3,
        "high": [curve.high] * 3,
    }


def relock(plant, settings, start, length=30e-6):
    """Relock time from one start, with the frequency error, vtune and time errors of the run."""
    cycles = int(round(length * REFERENCE))
    phases, vtunes, errors = simulate(plant, settings, start, cycles)
    error = averaged_error_ppm(phases, settings.ratio)
    return relock_time(error, 1.0 / REFERENCE), error, vtunes, errors


def relocks(plant, cases, starts, length=30e-6, progress=None):
    """relock() for many cases stepped together: each case's relock time, and the vtunes and time errors of the runs."""
    cycles = int(round(length * REFERENCE))
    phases, vtunes, errors = sweep(plant, cases, starts, cycles, progress)
    times = [relock_time(averaged_error_ppm(row, case.ratio), 1.0 / REFERENCE) for row, case in zip(phases, cases)]
    return times, vtunes, errors


def fitted(path):
    frequency, input_impedance, impedance = read_filter(path)
    return fit_filter(frequency, input_impedance, impedance, FILTER_GUESS)


def _plant_and_settings(arguments, wake_offset):
    curve = Curve(arguments.vtunes, arguments.frequencies)
    network = fitted(arguments.filter)
    boosted = fitted(arguments.boosted_filter)
    plant = Plant(curve=curve, network=Network(network),
                  pump=Pump(arguments.up, arguments.down, arguments.bleed),
                  boosted_network=Network(boosted),
                  boosted_pump=Pump(arguments.up_boost, arguments.down_boost, arguments.bleed_boost),
                  edge_start=arguments.boost_edge_start, edge_end=arguments.boost_edge_end)
    settings = Settings(integer=arguments.integer, fraction=arguments.fraction, reset=arguments.reset,
                        boost_cycles=arguments.boost_cycles, wake_offset=wake_offset)
    return plant, settings


def parser(description):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("filter", help="filter impedances from the model bench")
    result.add_argument("boosted_filter", help="the same with boost on")
    result.add_argument("--integer", type=lambda text: int(text, 0), required=True)
    result.add_argument("--fraction", type=lambda text: int(text, 0), required=True)
    result.add_argument("--vtunes", type=float, nargs="+", required=True)
    result.add_argument("--frequencies", type=float, nargs="+", required=True)
    for name in ("up", "down", "bleed", "up-boost", "down-boost", "bleed-boost", "reset"):
        result.add_argument(f"--{name}", type=float, required=True)
    result.add_argument("--boost-edge-start", type=float, default=0.0,
                        help=f"net charge into out over the {EDGE_CYCLES} cycles after boost starts, C")
    result.add_argument("--boost-edge-end", type=float, default=0.0, help="the same after boost ends, C")
    return result


def _main(argv):
    command = argv[0] if argv else ""
    if command == "droop":
        options = argparse.ArgumentParser(description="droop of a held voltage over standby")
        options.add_argument("waves")
        options.add_argument("vector")
        options.add_argument("--after", type=float, required=True)
        options.add_argument("--standby", type=float, default=STANDBY)
        arguments = options.parse_args(argv[1:])
        table = waves.load(arguments.waves)
        change = droop(waves.column(table, "time"), waves.column(table, arguments.vector),
                       arguments.after, arguments.standby)
        print(f"droop_mv = {change * 1e3:.6g}")
        return

    options = parser("relock from wake")
    options.add_argument("--boost-cycles", type=int, required=True)
    options.add_argument("--droop-c1", type=float, required=True, help="C1 over standby, mV")
    options.add_argument("--droop-vtune", type=float, required=True, help="vtune over standby, mV")
    options.add_argument("--release-delays", type=float, nargs="+", default=list(RELEASE_DELAYS),
                         help="delays of the divider's first edge after its release, s")
    options.add_argument("--wake-offset", default=str(WAKE_OFFSET),
                         help="added to INT for the first two periods after a wake, or 'held' for the held output")
    arguments = options.parse_args(argv)
    offset = None if arguments.wake_offset == "held" else int(arguments.wake_offset)
    plant, settings = _plant_and_settings(arguments, offset)
    period = 1.0 / REFERENCE

    # judge each start over every held state, wake phase and release delay, all cases stepped together
    states = held_states(settings.fraction)
    phases = wake_phases(settings.fraction)
    keys, cases, case_starts = [], [], []
    for name, start in starts(plant.curve, settings.ratio, arguments.droop_c1 * 1e-3,
                              arguments.droop_vtune * 1e-3).items():
        print(f"relock: start {name}, vtune {start[2]:.4f} V, {len(states)} held states, {len(phases)} wake phases, "
              f"delays {', '.join(f'{delay * 1e9:g}' for delay in arguments.release_delays)} ns", file=sys.stderr)
        for index, held in enumerate(states):
            for phase in phases:
                for delay in arguments.release_delays:
                    keys.append((name, (index, phase), delay))
                    cases.append(settings.woken(held, delay, phase))
                    case_starts.append(start)

    def progress(cycle, cycles):
        print(f"relock: {len(cases)} cases at reference cycle {cycle} of {cycles}", file=sys.stderr)

    relock_times, vtunes, errors = relocks(plant, cases, case_starts, progress=progress)
    times = {}
    first_errors = {}
    first_edges = {}
    for key, woken, time, row, error in zip(keys, cases, relock_times, vtunes, errors):
        times[key] = time
        if key[0] == "standby" and len(error):
            first_errors[key[1:]] = error[0][1]
            first_edges[key[1:]] = first_edge(woken, plant.curve, row[woken.wake_cycles])
    for name in starts_order(times):
        for index, held in enumerate(states):
            longest = max(time for (start_name, (state, _), _), time in times.items()
                          if start_name == name and state == index)
            print(f"relock: start {name}, held output {held.y:+d}, state {index}, slowest {longest * 1e6:.3f} us",
                  file=sys.stderr)
    slowest = {name: worst_wake(times, name) for name in starts_order(times)}
    worst_name, worst = worst_start({name: found[1] for name, found in slowest.items()})
    ((worst_index, worst_phase), worst_delay), _ = slowest[worst_name]
    (standby_index, standby_delay), _ = slowest["standby"]
    if (standby_index, standby_delay) not in first_errors:
        raise ModelError("the worst wake from standby has no paired time error")

    # judge the margin with boost on, over the window and at the lock voltage
    vlock = lock_voltage(plant.curve, settings.ratio)
    gains = [plant.curve.gain(v) for v in np.linspace(plant.curve.low, plant.curve.high, 5)]
    margin, crossover, _ = worst_margin(gains, plant.boosted_pump.icp, settings.ratio, REFERENCE,
                                        plant.boosted_network.elements, delay=period / 2)
    margin_lock, _, _ = worst_margin([plant.curve.gain(vlock)], plant.boosted_pump.icp, settings.ratio,
                                     REFERENCE, plant.boosted_network.elements, delay=period / 2)

    print(f"relock_us = {worst * 1e6:.6g}")
    print(f"relock_worst_held = {states[worst_index].y}")
    print(f"relock_worst_wake_phase = {worst_phase}")
    print(f"relock_worst_delay_ns = {worst_delay * 1e9:.6g}")
    for name, (((index, phase), delay), time) in slowest.items():
        print(f"relock_{name}_us = {time * 1e6:.6g}")
        print(f"relock_{name}_held = {states[index].y}")
        print(f"relock_{name}_wake_phase = {phase}")
        print(f"relock_{name}_delay_ns = {delay * 1e9:.6g}")
    print(f"relock_cases = {len(times)}")
    print(f"relock_first_error_ps = {first_errors[standby_index, standby_delay] * 1e12:.6g}")
    print(f"relock_first_edge_ns = {first_edges[standby_index, standby_delay] * 1e9:.6g}")
    print(f"relock_first_edge_min_ns = {min(first_edges.values()) * 1e9:.6g}")
    print(f"relock_first_edge_max_ns = {max(first_edges.values()) * 1e9:.6g}")
    print(f"boost_cycles = {settings.boost_cycles}")
    if settings.wake_offset is not None:
        print(f"relock_wake_offset = {settings.wake_offset}")
    print(f"pm_boost_deg = {margin:.6g}")
    print(f"pm_boost_lock_deg = {margin_lock:.6g}")
    print(f"bandwidth_boost_mhz = {crossover / 1e6:.6g}")
    print(f"r1_boost_share_pct = {100.0 * (1.0 - plant.boosted_network.elements.r1 / plant.network.elements.r1):.4g}")
    print(f"kvco_low_mhz_per_v = {plant.curve.gain(plant.curve.low) / 1e6:.6g}")
    print(f"kvco_lock_mhz_per_v = {plant.curve.gain(vlock) / 1e6:.6g}")
    print(f"kvco_high_mhz_per_v = {plant.curve.gain(plant.curve.high) / 1e6:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (ModelError, waves.MeasureError, ValueError) as error:
        print(f"relock: {error}", file=sys.stderr)
        sys.exit(1)
