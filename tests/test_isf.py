"""Impulse sensitivity from charge kicks"""

import math

import numpy as np
import pytest

from measure import isf
from model.waves import MeasureError

FREQUENCY = 3.125e9
PERIOD = 1 / FREQUENCY
CHARGE = 20e-15


def kick_times(count=24, doubled=6, spacing=3, settle=4e-9):
    times, charges = [], []
    for index in range(count):
        phase = ((index * 7) % count) / count
        times.append(settle + (index * spacing + phase) * PERIOD)
        charges.append(CHARGE)
    for index in range(doubled):
        times.append(settle + ((count + index) * spacing + index * count // doubled / count) * PERIOD)
        charges.append(2 * CHARGE)
    return np.array(times), np.array(charges)


def waveform(sensitivity, times, charges, law=lambda shift, charge: shift):
    """Sine whose phase jumps at each kick by law(sensitivity(theta) q, q)."""
    time = np.arange(0, times[-1] + 4 * PERIOD, PERIOD / 200)
    phase = np.zeros_like(time)
    offset = 0.0
    for moment, charge in zip(times, charges):
        theta = (2 * math.pi * FREQUENCY * moment + offset) % (2 * math.pi)
        offset += law(sensitivity(theta) * charge, charge)
        phase[time >= moment] = offset
    # a slow drift of the period, as the bias settles
    drift = 2e-4 * (time / time[-1]) ** 2
    return time, 0.8 * np.sin(2 * math.pi * FREQUENCY * time + phase + drift)


def cosine(theta):
    # 5 rad/pC at the crossings, as for a tank of about 0.4 pC
    return 5e12 * np.cos(theta) + 1e12 * np.sin(2 * theta)


def test_sinusoidal_sensitivity_has_its_rms_and_sign():
    print("isf: cosine sensitivity")
    times, charges = kick_times()
    time, signal = waveform(cosine, times, charges)
    result = isf.sensitivity(time, signal, times, charges)
    rms, mean = isf.rms_and_mean(result["coefficients"])
    assert result["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert rms == pytest.approx(math.sqrt((5e12 ** 2 + 1e12 ** 2) / 2), rel=0.02)
    assert abs(mean) < 0.05e12
    # a kick at the rising crossing advances the phase
    assert result["coefficients"][1] == pytest.approx(5e12, rel=0.03)
    assert result["coefficients"][4] == pytest.approx(1e12, rel=0.1)
    assert result["linearity"] < 0.01
    assert result["scatter"] < 0.01 * rms


def test_sublinear_kicks_show_in_the_linearity():
    print("isf: twice the charge gives 1.5 times the shift")
    times, charges = kick_times()

    def law(shift, charge):
        return shift if charge == CHARGE else 0.75 * shift

    time, signal = waveform(cosine, times, charges, law)
    result = isf.sensitivity(time, signal, times, charges)
    assert result["linearity"] == pytest.approx(0.25, abs=0.02)


def test_sensitivity_evaluates_at_its_phases():
    coefficients = np.array([0.5, 2.0, 0.0, 0.0, 1.0])
    assert isf.evaluate(coefficients, [0.0])[0] == pytest.approx(2.5)
    assert isf.evaluate(coefficients, [math.pi / 4])[0] == pytest.approx(0.5 + 2 * math.cos(math.pi / 4) + 1.0)
    rms, mean = isf.rms_and_mean(coefficients)
    assert rms == pytest.approx(math.sqrt(0.25 + 2.0 + 0.5))
    assert mean == 0.5


def test_bias_points_follow_the_cycle():
    time = np.arange(0, 2e-9, PERIOD / 200)
    table = {"v(tp)": 1.2 + 0.4 * np.sin(2 * math.pi * FREQUENCY * time),
             "v(tn)": 1.2 - 0.4 * np.sin(2 * math.pi * FREQUENCY * time)}
    theta, positive, negative = isf.bias_points(time, table, PERIOD, PERIOD, 4)
    assert positive == pytest.approx([1.2, 1.6, 1.2, 0.8], abs=1e-3)
    assert negative == pytest.approx([1.2, 0.8, 1.2, 1.6], abs=1e-3)


def test_a_still_tank_fails():
    times, charges = kick_times()
    time = np.arange(0, times[-1] + 4 * PERIOD, PERIOD / 200)
    with pytest.raises(MeasureError):
        isf.sensitivity(time, np.full_like(time, 0.1), times, charges)


def test_a_run_that_stops_early_fails():
    times, charges = kick_times()
    time, signal = waveform(cosine, times, charges)
    keep = time < times[-1] + PERIOD
    with pytest.raises(MeasureError):
        isf.sensitivity(time[keep], signal[keep], times, charges)


def test_missing_and_garbled_kick_tables_fail(tmp_path):
    print("isf: bad kick tables")
    with pytest.raises(MeasureError):
        isf.read_kicks(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time charge\n" + "".join(f"{index}e-9 2e-14\n" for index in range(1, 9)) + "1e-8 x\n")
    with pytest.raises(MeasureError):
        isf.read_kicks(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("".join(f"{index}e-9 2e-14\n" for index in range(1, 12)))
    with pytest.raises(MeasureError):
        isf.read_kicks(headless)
    few = tmp_path / "few.txt"
    few.write_text("time charge\n1e-9 2e-14\n2e-9 2e-14\n")
    with pytest.raises(MeasureError):
        isf.read_kicks(few)
