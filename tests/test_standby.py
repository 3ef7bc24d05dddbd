"""Tests of the standby and relock measurements"""

import math
import subprocess
import sys

import numpy as np
import pytest

from measure import standby
from model.waves import MeasureError

REFERENCE = 100e6
PERIOD = 1.0 / REFERENCE
FIRST_EDGE = 2e-9
RATIO = 31.25
MEAN = RATIO / 2
TARGET = RATIO * REFERENCE
ANCHOR = 2.85e-9
VDD = 1.2

PIN_RISE = 500e-9
SLEEP = 540.5e-9
REQUEST = 740e-9
WAKE = 762.3e-9
FIRST_RELEASE = 60.3e-9
RELEASE = 922.3e-9
FIRST_FEEDBACK = 933.4e-9
END = WAKE + 5.6e-6
# the oscillator runs off by ERROR_PPM for OFF_CYCLES reference cycles after the wake's edge
ERROR_PPM = 100.0
OFF_CYCLES = 300
STANDBY_CURRENT = 50e-6


def step(time, at, low=0.0, high=VDD, rising=True):
    """A logic level that changes at a time."""
    after = time >= at
    return np.where(after, high, low) if rising else np.where(after, low, high)


def divider_phase(moved, release_index):
    """The divider phase after the wake that puts the output moved cycles from before."""
    before = MEAN * (0.1 - (ANCHOR - FIRST_EDGE) * REFERENCE - round((FIRST_RELEASE - ANCHOR) * REFERENCE))
    wanted = before + moved
    shift = MEAN * ((ANCHOR - FIRST_EDGE) * REFERENCE + release_index)
    return (wanted - math.floor(wanted) + math.floor(shift) + (shift - math.floor(shift))) / MEAN


def table(error_ppm=ERROR_PPM, moved=0.25, end=END, lock=True, settled=None):
    time = np.arange(0.0, end, 0.1e-9)
    wake_edge = FIRST_EDGE + math.floor((WAKE - FIRST_EDGE) / PERIOD) * PERIOD
    off = (time >= wake_edge) & (time < wake_edge + OFF_CYCLES * PERIOD)
    rate = np.where(off, error_ppm * 1e-6 * TARGET, 0.0)
    rate = np.where((time >= SLEEP) & (time < WAKE), -TARGET, rate)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    release_index = round((RELEASE - ANCHOR) * REFERENCE)
    divider = np.where(time < SLEEP, 0.1, np.where(time < RELEASE, 0.0, divider_phase(moved, release_index)))
    if settled is not None:
        # the output sits a fifth of a cycle away until the loop has settled
        divider = np.where((time >= RELEASE) & (time < settled), divider_phase(moved + 0.2, release_index), divider)
    en = np.where((time >= SLEEP) & (time < WAKE), 0.0, VDD)
    pin = np.where((time >= PIN_RISE) & (time < REQUEST), VDD, 0.0)
    rst_div = np.where((time < FIRST_RELEASE) | ((time >= SLEEP) & (time < RELEASE)), VDD, 0.0)
    feedback = np.where(np.abs(time - FIRST_FEEDBACK - 1e-9) < 1e-9, VDD, 0.0)
    current = np.where((time >= SLEEP) & (time < WAKE), -STANDBY_CURRENT, -2e-3)
    values = {
        "time": time,
        "v(phase)": phase,
        "v(divphase)": divider,
        "v(en)": en,
        "v(standby)": pin,
        "v(rst_div)": rst_div,
        "v(fb)": feedback,
        "v(vtune)": np.full_like(time, 0.6),
        "v(cp)": np.full_like(time, 0.6),
        "v(lock)": step(time, WAKE + 4.55e-6) if lock else np.zeros_like(time),
        "v(boost)": np.zeros_like(time),
        "v(ref_clk)": np.zeros_like(time),
        "i(vdd)": current,
    }
    return values


def measure(values, **options):
    figures, _, _ = standby.run(values, reference=REFERENCE, first_edge=FIRST_EDGE, ratio=RATIO, mean_ratio=MEAN,
                                anchor=ANCHOR, vdd=VDD, **options)
    return figures


def expected_relock_us():
    # the 64-cycle window holds under 10 ppm of the 100 ppm once fewer than 6.4 of its cycles are off
    return (OFF_CYCLES + math.floor(standby.AVERAGE_CYCLES * (1 - standby.TOLERANCE_PPM / ERROR_PPM)) + 1) * PERIOD * 1e6


def test_known_run():
    print("standby: a synthetic run with a known relock, wake, phase and current")
    figures = measure(table())
    assert figures["relock_us"] == pytest.approx(expected_relock_us(), abs=1e-9)
    assert figures["wake_to_feedback_ns"] == pytest.approx((FIRST_FEEDBACK - REQUEST) * 1e9, abs=0.15)
    assert figures["wake_to_en_ns"] == pytest.approx((WAKE - REQUEST) * 1e9, abs=0.15)
    # the reference edge after the release is at 932 ns
    assert figures["first_feedback_after_edge_ns"] == pytest.approx(1.4, abs=0.15)
    assert figures["phase_moved_ps"] == pytest.approx(0.25 / (MEAN * REFERENCE) * 1e12, abs=0.01)
    assert figures["phase_moved_deg"] == pytest.approx(90.0, abs=0.01)
    assert figures["standby_current_ua"] == pytest.approx(STANDBY_CURRENT * 1e6, rel=1e-6)
    assert figures["lock_after_request_us"] == pytest.approx((WAKE + 4.55e-6 - REQUEST) * 1e6, abs=1e-3)


def test_sign_of_error_and_phase():
    print("standby: a slow oscillator relocks at the same edge, and a phase moved back reads negative")
    figures = measure(table(error_ppm=-ERROR_PPM, moved=-0.125))
    assert figures["relock_us"] == pytest.approx(expected_relock_us(), abs=1e-9)
    assert figures["phase_moved_ps"] == pytest.approx(-0.125 / (MEAN * REFERENCE) * 1e12, abs=0.01)


def test_averaged_error_known_answer():
    print("standby: a steady 20 ppm reads 20 ppm over every whole window")
    edges = np.arange(200)
    phase = 20e-6 * TARGET * PERIOD * edges
    error = standby.averaged_error_ppm(phase, TARGET, PERIOD)
    assert np.all(np.isinf(error[:64]))
    assert error[64:] == pytest.approx(20.0, rel=1e-9)


def test_relock_index_needs_the_confirmation():
    print("standby: a run that ends just after its relock is refused")
    error = np.concatenate([np.full(100, np.inf), np.full(40, 50.0), np.full(30, 1.0)])
    with pytest.raises(MeasureError):
        standby.relock_index(error, confirm=50)
    assert standby.relock_index(error, confirm=30) == 140


def test_worst_in_both_orders():
    print("standby: the worst start is found whichever order the starts come in")
    assert standby.worst({"low": 4.1, "high": 4.6}) == ("high", 4.6)
    assert standby.worst({"high": 4.6, "low": 4.1}) == ("high", 4.6)
    assert standby.worst({"standby": 4.7, "low": 4.1}) == ("standby", 4.7)
    with pytest.raises(MeasureError):
        standby.worst({})


def test_phase_wraps():
    print("standby: phases are averaged and differenced around the circle")
    assert standby.circular_mean([0.49, -0.49]) == pytest.approx(0.5, abs=1e-9) or \
        standby.circular_mean([0.49, -0.49]) == pytest.approx(-0.5, abs=1e-9)
    assert standby.wrapped(0.75) == pytest.approx(-0.25)
    assert standby.wrapped(-0.6) == pytest.approx(0.4)


def test_missing_vector_fails():
    print("standby: a run without the divider phase is refused")
    values = table()
    del values["v(divphase)"]
    with pytest.raises(MeasureError):
        measure(values)


def test_no_wake_fails():
    print("standby: a run whose en never rises again is refused")
    values = table()
    values["v(en)"] = np.where(values["time"] >= SLEEP, 0.0, VDD)
    with pytest.raises(MeasureError):
        measure(values)


def test_short_run_reads_as_not_relocked():
    print("standby: a run that ends before its relock is confirmed reads as not relocked, at its whole length")
    figures = measure(table(end=WAKE + 3.6e-6))
    assert figures["relocked"] == 0
    assert figures["relock_us"] >= 3.5
    assert "phase_moved_ps" not in figures
    assert measure(table())["relocked"] == 1


def test_garbled_file_fails(tmp_path):
    print("standby: a garbled waveform file makes the command fail")
    path = tmp_path / "standby.dat"
    path.write_text("time v(phase)\n0 0\n1e-9 zero\n2e-9 0\n")
    result = subprocess.run([sys.executable, "-m", "measure.standby", "run", str(path), "--reference", "1e8",
                             "--first-edge", "2e-9", "--ratio", "31.25", "--mean-ratio", "15.625",
                             "--anchor", "2.85e-9", "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def python_of(expression):
    """The curve's ngspice text, (c1 ? a : (c2 ? b : d)), as Python."""
    first, rest = expression[1:-1].split(" ? ", 1)
    below, rest = rest.split(" : ", 1)
    second, rest = rest[1:-1].split(" ? ", 1)
    above, inside = rest.split(" : ", 1)
    return f"(({below}) if {first} else (({above}) if {second} else ({inside})))"


def test_curve_expression_follows_the_model():
    print("standby: the behavioural source's curve matches the relock model's inside and beyond the window")
    vtunes = [0.3, 0.45, 0.6, 0.75, 0.9]
    frequencies = [3.10e9, 3.112e9, 3.121e9, 3.128e9, 3.133e9]
    expression = python_of(standby.curve_expression(standby.curve_terms(vtunes, frequencies), node="v"))
    curve = standby.relock.Curve(vtunes, frequencies)
    for value in (0.2, 0.3, 0.52, 0.9, 1.0):
        assert eval(expression, {"v": value}) == pytest.approx(curve(value), rel=1e-12)
    assert eval(expression, {"v": 0.2}) < curve(0.3) < eval(expression, {"v": 0.52})


def test_durations_must_lie_inside_the_refresh():
    print("standby: a standby longer than the 10 ms refresh, or of no length, is refused")
    with pytest.raises(MeasureError):
        standby.standby_durations(None, 0.02, 0.02, [2e-2], 300)
    with pytest.raises(MeasureError):
        standby.standby_durations(None, 0.02, 0.02, [0.0], 300)


def test_phase_after_the_wake_is_read_after_the_relock():
    print("standby: the output phase is read from the relock on, not from the loop's settling before it")
    wake_edge = FIRST_EDGE + math.floor((WAKE - FIRST_EDGE) / PERIOD) * PERIOD
    relocked = wake_edge + expected_relock_us() * 1e-6
    # 20 cycles after the relock, so the last 32 cycles of the run hold 12 still settling
    figures = measure(table(settled=relocked, end=relocked + 20.5 * PERIOD), confirm=10)
    assert figures["relocked"] == 1
    assert figures["phase_moved_deg"] == pytest.approx(90.0, abs=0.01)
