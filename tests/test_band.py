"""Band search on measured and predicted tank frequencies"""

import math
import subprocess
import sys

import pytest

from model.band import GUESS_RATIO, GUESS_SLOPE, BandError, Guess, Measure, Tank, first_band, search

COARSE_UNIT = 49.4e-15
MEDIUM_UNIT = 10.9e-15
INDUCTANCE = 1.626e-9
TARGET = 3.125e9


def table(fixed, bend=0.0, share=0.92):
    """Every band's frequency from a tank whose slope is a share of the coil's, with some bending."""
    slope = share * 4 * math.pi ** 2 * INDUCTANCE
    bands = {}
    for coarse in range(16):
        for medium in range(15):
            cap = coarse * COARSE_UNIT + medium * MEDIUM_UNIT
            bands[(coarse, medium)] = (slope * (fixed + cap) * (1 + bend * cap / 1e-12)) ** -0.5
    return bands


def rule(bands, target):
    """The logic's search, reading every band directly."""
    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        low, high = (middle, high) if bands[(middle, 7)] >= target else (low, middle - 1)
    coarse = low
    low, high = 0, 14
    while low < high:
        middle = (low + high + 1) // 2
        low, high = (middle, high) if bands[(coarse, middle)] >= target else (low, middle - 1)
    medium = low
    if medium < 14 and abs(bands[(coarse, medium + 1)] - target) < abs(bands[(coarse, medium)] - target):
        medium += 1
    return coarse, medium


def run(bands, target, first=None):
    """Search with an oracle that simulates a band on request, as the bench does."""
    measured = {} if first is None else {first: bands[first]}
    for _ in range(40):
        tank = Tank(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, [(*band, f) for band, f in measured.items()])
        try:
            codes = search(tank, target)
        except Measure as needed:
            measured[(needed.coarse, needed.medium)] = bands[(needed.coarse, needed.medium)]
            continue
        if codes in measured:
            return codes, measured
        measured[codes] = bands[codes]
    raise AssertionError("the search never ended")


@pytest.mark.parametrize("fixed", [1.0e-12, 1.1e-12, 1.2e-12, 1.3e-12])
@pytest.mark.parametrize("bend", [0.0, 0.02, -0.02])
def test_search_follows_the_logic(fixed, bend):
    print(f"fixed {fixed * 1e12:.1f} pF, bend {bend}")
    bands = table(fixed, bend)
    codes, measured = run(bands, TARGET)
    assert codes == rule(bands, TARGET)
    assert len(measured) <= 5


def test_nearer_code_both_ways():
    print("next code nearer, then farther")
    bands = table(1.0e-12)
    coarse, medium = rule(bands, TARGET)
    above = bands[(coarse, medium - 1)] if bands[(coarse, medium)] < TARGET else bands[(coarse, medium)]
    below = bands[(coarse, medium)] if bands[(coarse, medium)] < TARGET else bands[(coarse, medium + 1)]
    # a target just above the midpoint picks the upper band, just below it the lower
    for shift, expect_lower in ((+0.2e6, False), (-0.2e6, True)):
        target = 0.5 * (above + below) + shift
        codes, _ = run(bands, target)
        assert codes == rule(bands, target)
        chosen = bands[codes]
        assert (chosen == below) == expect_lower


@pytest.mark.parametrize("share", [0.8, 0.92, 1.2])
def test_prediction_bounds_hold_the_truth(share):
    print(f"bounds from one and two simulated bands, slope {share} of the coil's")
    bands = table(1.1e-12, 0.02, share)
    one = Tank(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, [(8, 7, bands[(8, 7)])])
    two = Tank(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, [(8, 7, bands[(8, 7)]), (6, 9, bands[(6, 9)])])
    for band in [(7, 7), (6, 7), (4, 7), (6, 8), (6, 10)]:
        for tank in (one, two):
            low, high = tank.predict(*band)
            assert low <= bands[band] <= high
    # a simulated band is exact, and the secant is tighter than the coil alone
    assert two.predict(6, 9) == (bands[(6, 9)], bands[(6, 9)])
    width_one = one.predict(6, 8)[1] - one.predict(6, 8)[0]
    width_two = two.predict(6, 8)[1] - two.predict(6, 8)[0]
    assert width_two < 0.5 * width_one


def test_first_decision_needs_a_run():
    print("no simulated band")
    tank = Tank(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, [])
    with pytest.raises(Measure) as needed:
        search(tank, TARGET)
    assert (needed.value.coarse, needed.value.medium) == (8, 7)


def test_lowest_code_below_target_fails():
    print("target above the whole range")
    bands = table(1.0e-12)
    with pytest.raises(BandError):
        run(bands, 1.2 * bands[(0, 0)])


def test_frequency_rising_with_capacitance_fails():
    print("bands in the wrong order")
    tank = Tank(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, [(8, 7, 3.0e9), (6, 7, 2.9e9)])
    with pytest.raises(BandError):
        tank.predict(7, 7)


def command(*arguments, coarse=COARSE_UNIT, target=TARGET):
    return subprocess.run([sys.executable, "-m", "model.band", "--target", repr(target),
                           "--coarse-unit", repr(coarse), "--medium-unit", repr(MEDIUM_UNIT),
                           "--inductance", repr(INDUCTANCE), *arguments],
                          capture_output=True, text=True)


@pytest.mark.parametrize("arguments", [
    ["--probe", "6,9"],
    ["--probe", "6,9,fast"],
    ["--probe", "6,20,3.1e9"],
    ["--probe", "6,9,-3.1e9"],
    ["--probe", "6,9,nan"],
    ["--resonance", "8,7"],
    ["--probe", "6,9,3.12e9", "--probe", "6,9,3.13e9"],
])
def test_garbled_input_fails(arguments):
    print("garbled:", arguments)
    result = command(*arguments)
    assert result.returncode != 0
    assert "code_coarse" not in result.stdout and "measure_coarse" not in result.stdout


def test_negative_unit_fails():
    print("negative bank unit")
    assert command(coarse=-COARSE_UNIT).returncode != 0


def test_command_line_asks_then_answers():
    print("command line")
    first = command()
    assert first.returncode == 0
    assert "measure_coarse = 8" in first.stdout and "measure_medium = 7" in first.stdout
    bands = table(1.1e-12)
    codes, measured = run(bands, TARGET)
    probes = [item for band, f in measured.items() for item in ("--probe", f"{band[0]},{band[1]},{f!r}")]
    last = command(*probes)
    assert last.returncode == 0
    assert f"code_coarse = {codes[0]}" in last.stdout and f"code_medium = {codes[1]}" in last.stdout


def test_simulated_band_is_never_asked_for_again():
    print("band asked for twice")
    tank = Tank(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, [(8, 7, 3.05e9)])
    assert isinstance(tank.need(7, 7), Measure)
    with pytest.raises(BandError):
        tank.need(8, 7)


def test_guess_starts_at_the_chosen_band():
    print("guess from a resonance that scales exactly")
    bands = table(1.1e-12, 0.0, GUESS_SLOPE)
    guess = Guess(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, 8, 7, bands[(8, 7)] / GUESS_RATIO)
    assert first_band(guess, TARGET) == rule(bands, TARGET)
    # a resonance 2% high starts higher in capacitance, never outside the codes
    coarse, medium = first_band(Guess(COARSE_UNIT, MEDIUM_UNIT, INDUCTANCE, 8, 7, 1.02 * bands[(8, 7)] / GUESS_RATIO), TARGET)
    assert (coarse, medium) != rule(bands, TARGET) and 0 <= coarse <= 15 and 0 <= medium <= 14


@pytest.mark.parametrize("first", [(0, 0), (15, 14), (8, 7), (3, 12)])
def test_any_first_band_ends_on_the_logic_codes(first):
    print("first band", first)
    bands = table(1.2e-12, 0.02)
    codes, _ = run(bands, TARGET, first)
    assert codes == rule(bands, TARGET)


def test_command_line_starts_at_the_guess():
    print("command line guess")
    bands = table(1.1e-12, 0.0, GUESS_SLOPE)
    result = command("--resonance", f"8,7,{bands[(8, 7)] / GUESS_RATIO!r}")
    assert result.returncode == 0
    coarse, medium = rule(bands, TARGET)
    assert f"measure_coarse = {coarse}" in result.stdout and f"measure_medium = {medium}" in result.stdout
