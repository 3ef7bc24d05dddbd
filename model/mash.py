"""Bit-exact model of the MASH-1-1-1 modulator and the modulus register"""

import argparse
import sys

FRACTION_BITS = 16
FRACTION_STEPS = 1 << FRACTION_BITS
LOWEST_MODULUS = 8
HIGHEST_MODULUS = 31
RESET_MODULUS = 16


def _whole_number(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    return value


def check_fraction(fraction):
    _whole_number(fraction, "fraction")
    if not 0 <= fraction < FRACTION_STEPS:
        raise ValueError(f"fraction {fraction} is outside 16 bits (0 to {FRACTION_STEPS - 1})")
    return fraction


def check_integer(integer):
    _whole_number(integer, "integer part")
    if not LOWEST_MODULUS <= integer <= HIGHEST_MODULUS:
        raise ValueError(f"integer part {integer} is outside {LOWEST_MODULUS} to {HIGHEST_MODULUS}")
    return integer


class Mash:
    """Three cascaded 16-bit accumulators and the noise-cancellation network."""

    def __init__(self, fraction):
        self.fraction = check_fraction(fraction)
        self.reset()

    def reset(self):
        self.residue = [0, 0, 0]
        self.carry2_delayed = 0
        self.carry3_delayed = 0
        self.carry3_delayed2 = 0
        self.y = 0

    def step(self, enable=True):
        """Apply one rising clock edge and return the registered output."""
        if not enable:
            return self.y

        # Add the fraction through the three stages
        carries = []
        addend = self.fraction
        for stage in range(3):
            total = self.residue[stage] + addend
            carries.append(total >> FRACTION_BITS)
            self.residue[stage] = total & (FRACTION_STEPS - 1)
            addend = self.residue[stage]
        carry1, carry2, carry3 = carries

        # Cancel the noise of the first two stages
        self.y = (carry1
                  + carry2 - self.carry2_delayed
                  + carry3 - 2 * self.carry3_delayed + self.carry3_delayed2)
        self.carry3_delayed2 = self.carry3_delayed
        self.carry3_delayed = carry3
        self.carry2_delayed = carry2
        return self.y


class Modulus:
    """The register that loads the integer part plus the previous MASH output."""

    def __init__(self, integer):
        self.integer = check_integer(integer)
        self.value = RESET_MODULUS

    def step(self, y):
        value = self.integer + y
        if not LOWEST_MODULUS <= value <= HIGHEST_MODULUS:
            raise ValueError(f"modulus {self.integer} + {y} = {value} is outside "
                             f"{LOWEST_MODULUS} to {HIGHEST_MODULUS}")
        self.value = value
        return value


def outputs(fraction, steps):
    """MASH outputs after each of the first steps clock edges from reset."""
    _whole_number(steps, "steps")
    modulator = Mash(fraction)
    return [modulator.step() for _ in range(steps)]


def moduli(integer, fraction, steps, hold=()):
    """MASH output and modulus after each clock edge from reset.

    hold lists the edges (counted from 1) at which the MASH enable is low.
    """
    _whole_number(steps, "steps")
    modulator = Mash(fraction)
    register = Modulus(integer)
    held = set(hold)
    rows = []
    for edge in range(1, steps + 1):
        previous = modulator.y
        y = modulator.step(enable=edge not in held)
        rows.append((y, register.step(previous)))
    return rows


def parse_number(text):
    try:
        return int(text, 0)
    except ValueError:
        raise ValueError(f"not an integer: {text!r}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Print the modulus sequence of the MASH modulator.")
    parser.add_argument("--fraction", required=True, help="16-bit fraction, such as 0x4CCD")
    parser.add_argument("--integer", required=True, help="integer part, 8 to 31")
    parser.add_argument("--steps", default="50", help="clock edges after reset")
    options = parser.parse_args(arguments)
    try:
        rows = moduli(parse_number(options.integer), parse_number(options.fraction),
                      parse_number(options.steps))
    except ValueError as error:
        print(f"mash: {error}", file=sys.stderr)
        return 1
    for edge, (y, value) in enumerate(rows, start=1):
        print(f"{edge} {y} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
