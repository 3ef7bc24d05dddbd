"""Band search on measured and predicted tank frequencies"""

import argparse
import math
import sys

CODES_COARSE = 15
CODES_MEDIUM = 14
SEARCH_MEDIUM = 7

# Error bounds on the slope of 1/f^2 against bank capacitance. The coil's inductance
# alone gave slopes 5 to 9% too steep at the three corners, and the secant of two
# simulated bands missed by up to 7% one coarse step away from them.
SLOPE_ERROR_PRIOR = 0.25
SLOPE_ERROR_SECANT = 0.15
# floor of every prediction's error, in Hz
FLOOR_HZ = 0.5e6

# The first band to simulate is guessed from the small-signal resonance of one band.
# The oscillation ran 0.9 to 1.4% above that resonance, with a slope against bank
# capacitance 5 to 9% below the coil's. These shares only choose the first band.
GUESS_RATIO = 1.012
GUESS_SLOPE = 0.93


class BandError(Exception):
    pass


class Measure(Exception):
    """Raised when a decision needs a band that has not been measured."""

    def __init__(self, coarse, medium):
        super().__init__(f"measure coarse {coarse} medium {medium}")
        self.coarse = coarse
        self.medium = medium


class Tank:
    """Tank frequency at vmid against bank capacitance, 1/f^2 = y0 + slope (C - C0).

    The banks are thermometer units of one size each, so the capacitance of a
    code is the code-0 value plus the code times one unit.
    """

    def __init__(self, coarse_unit, medium_unit, inductance, probes):
        if coarse_unit <= 0 or medium_unit <= 0 or inductance <= 0:
            raise BandError("bank units and inductance must be positive")
        self.coarse_unit = coarse_unit
        self.medium_unit = medium_unit
        self.prior_slope = 4 * math.pi ** 2 * inductance
        self.probes = {}
        for coarse, medium, frequency in probes:
            if not (0 <= coarse <= CODES_COARSE and 0 <= medium <= CODES_MEDIUM):
                raise BandError(f"code {coarse}/{medium} out of range")
            if not (frequency > 0 and math.isfinite(frequency)):
                raise BandError(f"frequency {frequency} at {coarse}/{medium} is not a frequency")
            if (coarse, medium) in self.probes:
                raise BandError(f"band {coarse}/{medium} is given twice")
            self.probes[(coarse, medium)] = frequency

    def capacitance(self, coarse, medium):
        return coarse * self.coarse_unit + medium * self.medium_unit

    def need(self, coarse, medium):
        # asking twice for one band would never end the search
        if (coarse, medium) in self.probes:
            raise BandError(f"band {coarse}/{medium} is simulated and still undecided")
        return Measure(coarse, medium)

    def predict(self, coarse, medium):
        """Return the lowest and highest frequency that the band can have."""
        if (coarse, medium) in self.probes:
            frequency = self.probes[(coarse, medium)]
            return frequency, frequency
        if not self.probes:
            raise self.need(coarse, medium)
        here = self.capacitance(coarse, medium)

        # anchor on the nearest measured band, slope from the next nearest
        ranked = sorted(self.probes, key=lambda band: (abs(self.capacitance(*band) - here), band))
        anchor = ranked[0]
        anchor_cap = self.capacitance(*anchor)
        anchor_y = self.probes[anchor] ** -2
        slope, error = self.prior_slope, SLOPE_ERROR_PRIOR
        for band in ranked[1:]:
            cap = self.capacitance(*band)
            if cap != anchor_cap:
                slope = (self.probes[band] ** -2 - anchor_y) / (cap - anchor_cap)
                error = SLOPE_ERROR_SECANT
                break
        if slope <= 0:
            raise BandError("the measured bands do not fall in frequency with capacitance")

        # the coarse and medium steps count apart, so their errors never cancel
        spread = error * slope * (abs(coarse - anchor[0]) * self.coarse_unit
                                  + abs(medium - anchor[1]) * self.medium_unit)
        y = anchor_y + slope * (here - anchor_cap)
        if y - spread <= 0:
            raise self.need(coarse, medium)
        low = (y + spread) ** -0.5 - FLOOR_HZ
        high = (y - spread) ** -0.5 + FLOOR_HZ
        return low, high

    def at_or_above(self, coarse, medium, target):
        low, high = self.predict(coarse, medium)
        if low >= target:
            return True
        if high < target:
            return False
        raise self.need(coarse, medium)

    def next_is_nearer(self, coarse, medium, target):
        """The logic's last step: is medium + 1 strictly nearer the target than medium?"""
        this = self.predict(coarse, medium)
        following = self.predict(coarse, medium + 1)
        farthest = lambda band: max(abs(band[0] - target), abs(band[1] - target))
        nearest = lambda band: 0.0 if band[0] <= target <= band[1] else min(abs(band[0] - target), abs(band[1] - target))
        if farthest(following) < nearest(this):
            return True
        if nearest(following) >= farthest(this):
            return False
        # measure the wider of the two first
        if following[1] - following[0] >= this[1] - this[0]:
            raise self.need(coarse, medium + 1)
        raise self.need(coarse, medium)


class Guess(Tank):
    """Tank that decides on the middle of its predictions, to choose the first band."""

    def __init__(self, coarse_unit, medium_unit, inductance, coarse, medium, resonance):
        super().__init__(coarse_unit, medium_unit, GUESS_SLOPE * inductance,
                         [(coarse, medium, GUESS_RATIO * resonance)])

    def centre(self, coarse, medium):
        return 0.5 * sum(self.predict(coarse, medium))

    def at_or_above(self, coarse, medium, target):
        return self.centre(coarse, medium) >= target

    def next_is_nearer(self, coarse, medium, target):
        return abs(self.centre(coarse, medium + 1) - target) < abs(self.centre(coarse, medium) - target)


def first_band(guess, target):
    """The band that the guessed tank would choose, or the lowest if it reaches no band."""
    try:
        return search(guess, target)
    except (BandError, Measure):
        return 0, SEARCH_MEDIUM


def _highest(top, passes):
    """Binary search for the highest code in 0..top that passes, 0 when none above it does."""
    low, high = 0, top
    while low < high:
        middle = (low + high + 1) // 2
        if passes(middle):
            low = middle
        else:
            high = middle - 1
    return low


def search(tank, target):
    """Search the band as the logic does, and return its codes.

    Raises Measure when a decision rests on a band that must be simulated.
    """
    # highest coarse code still at or above the target at medium 7
    coarse = _highest(CODES_COARSE, lambda code: tank.at_or_above(code, SEARCH_MEDIUM, target))
    if coarse == 0 and not tank.at_or_above(0, SEARCH_MEDIUM, target):
        raise BandError(f"the lowest code stays below {target / 1e9:.4f} GHz")

    # highest medium code still at or above the target
    medium = _highest(CODES_MEDIUM, lambda code: tank.at_or_above(coarse, code, target))

    # next code up when it lands nearer
    if medium < CODES_MEDIUM and tank.next_is_nearer(coarse, medium, target):
        medium += 1
    return coarse, medium


def probe(text):
    fields = text.split(",")
    if len(fields) != 3:
        raise BandError(f"a probe is coarse,medium,frequency, not {text!r}")
    try:
        return int(fields[0]), int(fields[1]), float(fields[2])
    except ValueError:
        raise BandError(f"unparsed probe {text!r}")


def _main(argv):
    parser = argparse.ArgumentParser(prog="band")
    parser.add_argument("--target", type=float, required=True)
    parser.add_argument("--coarse-unit", type=float, required=True)
    parser.add_argument("--medium-unit", type=float, required=True)
    parser.add_argument("--inductance", type=float, required=True)
    parser.add_argument("--probe", type=probe, action="append", default=[])
    parser.add_argument("--resonance", type=probe, help="coarse,medium,frequency of a small-signal resonance")
    arguments = parser.parse_args(argv)
    tank = Tank(arguments.coarse_unit, arguments.medium_unit, arguments.inductance, arguments.probe)
    try:
        coarse, medium = search(tank, arguments.target)
    except Measure as needed:
        coarse, medium = needed.coarse, needed.medium
        # with nothing simulated yet, start where the small-signal guess ends
        if not arguments.probe and arguments.resonance:
            guess = Guess(arguments.coarse_unit, arguments.medium_unit, arguments.inductance, *arguments.resonance)
            coarse, medium = first_band(guess, arguments.target)
        print(f"measure_coarse = {coarse}")
        print(f"measure_medium = {medium}")
        return
    print(f"code_coarse = {coarse}")
    print(f"code_medium = {medium}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except BandError as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
