"""Waveform measurements"""

import math
import subprocess
import sys

import numpy as np
import pytest

from model import waves


def square(time, frequency, duty=0.5, delay=0.0, rise=5e-12):
    """A clock with linear edges, between 0 and 1."""
    phase = ((time - delay) * frequency) % 1.0
    period = 1.0 / frequency
    edge = rise / period
    high = duty
    value = np.where(phase < edge, phase / edge, 1.0)
    value = np.where(phase >= high, np.clip(1.0 - (phase - high) / edge, 0.0, 1.0), value)
    return value


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


TIME = np.arange(0, 20e-9, 1e-12)


# Edges and frequency

def test_crossings_find_rising_and_falling_edges():
    value = square(TIME, 1e9, delay=0.2e-9)
    rises = waves.crossings(TIME, value, 0.5, "rise")
    falls = waves.crossings(TIME, value, 0.5, "fall")
    assert rises[0] == pytest.approx(0.2025e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.7025e-9, abs=1e-13)


def test_frequency_of_known_clock():
    assert waves.frequency(TIME, square(TIME, 1.6e9), 0.5) == pytest.approx(1.6e9, rel=1e-6)
    assert waves.frequency(TIME, square(TIME, 0.8e9), 0.5) == pytest.approx(0.8e9, rel=1e-6)


def test_frequency_refuses_a_clock_that_has_not_started():
    small = 0.01 * square(TIME, 1.6e9)
    with pytest.raises(waves.MeasureError):
        waves.frequency(TIME, small, 0.005, swing=0.2)
    assert waves.frequency(TIME, small, 0.005, swing=0.005) == pytest.approx(1.6e9, rel=1e-6)


def test_crossings_refuse_unknown_edge():
    with pytest.raises(waves.MeasureError):
        waves.crossings(TIME, square(TIME, 1e9), 0.5, "both")


def test_too_few_edges_fail():
    flat = np.zeros_like(TIME)
    with pytest.raises(waves.MeasureError):
        waves.frequency(TIME, flat, 0.5)


# Duty cycle

@pytest.mark.parametrize("duty", [0.25, 0.5, 0.6])
def test_duty_of_known_clock(duty):
    value = square(TIME, 1.6e9, duty=duty)
    assert waves.duty_pct(TIME, value, 0.5, after=1e-9) == pytest.approx(100 * duty, abs=0.05)


def test_duty_of_inverted_clock_is_the_complement():
    value = 1.0 - square(TIME, 1.6e9, duty=0.3)
    assert waves.duty_pct(TIME, value, 0.5, after=1e-9) == pytest.approx(70.0, abs=0.05)


# Quadrature

def quadrature_pair(skew_fraction):
    frequency = 1.6e9
    in_phase = square(TIME, frequency)
    quadrature = square(TIME, frequency, delay=(0.25 + skew_fraction) / frequency)
    return in_phase, quadrature


def test_quadrature_exact_is_zero():
    in_phase, quadrature = quadrature_pair(0.0)
    assert waves.quadrature_error_deg(TIME, in_phase, quadrature, 0.5, after=1e-9) < 0.05


@pytest.mark.parametrize("skew", [2.0 / 360, -3.0 / 360])
def test_quadrature_error_of_known_skew(skew):
    in_phase, quadrature = quadrature_pair(skew)
    error = waves.quadrature_error_deg(TIME, in_phase, quadrature, 0.5, after=1e-9)
    assert error == pytest.approx(abs(skew) * 360, abs=0.05)


def test_quadrature_worst_edge_in_either_order():
    frequency = 1.6e9
    in_phase = square(TIME, frequency, duty=0.5)
    # a short Q high time moves only the Q falling edge
    for duty, expected in ((0.49, 3.6), (0.51, 3.6)):
        quadrature = square(TIME, frequency, duty=duty, delay=0.25 / frequency)
        error = waves.quadrature_error_deg(TIME, in_phase, quadrature, 0.5, after=1e-9)
        assert error == pytest.approx(expected, abs=0.1)


def test_quadrature_refuses_swapped_phases():
    in_phase, quadrature = quadrature_pair(0.0)
    # Q leading I by a quarter period means the outputs are swapped
    with pytest.raises(waves.MeasureError):
        waves.quadrature_error_deg(TIME, quadrature, in_phase, 0.5, after=1e-9)


# Tones and spurs

def test_tone_amplitude_of_known_sine():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.6 + 2e-3 * np.sin(2 * np.pi * 100e6 * time + 0.3) + 1e-3 * np.sin(2 * np.pi * 200e6 * time)
    assert waves.tone_amplitude(time, value, 100e6) == pytest.approx(2e-3, rel=1e-3)
    assert waves.tone_amplitude(time, value, 200e6) == pytest.approx(1e-3, rel=1e-3)


def test_spur_of_known_ripple():
    # 1 mV at 100 MHz with 50 MHz/V: index 5e-4, sideband 2.5e-4, -72.04 dBc
    assert waves.spur_dbc(1e-3, 50e6, 100e6) == pytest.approx(20 * math.log10(2.5e-4), abs=1e-6)
    assert waves.spur_dbc(2e-3, 50e6, 100e6) == pytest.approx(-72.04 + 6.02, abs=0.01)


def test_spur_without_ripple_fails():
    with pytest.raises(waves.MeasureError):
        waves.spur_dbc(0.0, 50e6, 100e6)


# Files

def test_load_reads_wrdata(tmp_path):
    path = tmp_path / "clock.dat"
    write(path, {"time": TIME[:100], "v(out)": square(TIME[:100], 1e10)})
    table = waves.load(path)
    assert list(table) == ["time", "v(out)"]
    assert len(table["time"]) == 100


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "absent.dat")


def test_load_fails_on_garbled_line(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out)\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path)


def test_load_fails_on_short_line(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(out)\n0 1\n1e-12\n2e-12 1\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path)


def test_command_line_fails_on_missing_vector(tmp_path):
    path = tmp_path / "clock.dat"
    write(path, {"time": TIME[:2000], "v(out)": square(TIME[:2000], 1e9)})
    result = subprocess.run([sys.executable, "-m", "model.waves", "frequency", str(path), "v(absent)", "0.5", "0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no vector" in result.stderr


def test_command_line_prints_frequency(tmp_path):
    path = tmp_path / "clock.dat"
    write(path, {"time": TIME[:5000], "v(out)": square(TIME[:5000], 1e9)})
    result = subprocess.run([sys.executable, "-m", "model.waves", "frequency", str(path), "v(out)", "0.5", "0"],
                            capture_output=True, text=True, check=True)
    assert float(result.stdout.split("=")[1]) == pytest.approx(1e9, rel=1e-6)


def stepped_sine(time, low_hz, high_hz, switch, back, drift=0.0):
    """A sine at low_hz, then high_hz from switch to back, then low_hz, with a linear drift in Hz/s."""
    rate = np.where((time >= switch) & (time < back), high_hz, low_hz) + drift * time
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    return np.sin(2 * np.pi * phase)


WINDOWS = [(2e-9, 10e-9), (12e-9, 20e-9), (22e-9, 30e-9)]


def test_stepped_gain_of_known_step():
    time = np.arange(0.0, 31e-9, 0.5e-12)
    value = stepped_sine(time, 3.1e9, 3.1e9 + 1.7e6, 11e-9, 21e-9)
    gain, first, middle, last = waves.stepped_gain(time, value, 0.0, WINDOWS, 0.62, 0.66)
    assert gain == pytest.approx(1.7e6 / 0.04, rel=0.01)
    assert middle > first


def test_stepped_gain_sign_follows_the_levels():
    time = np.arange(0.0, 31e-9, 0.5e-12)
    value = stepped_sine(time, 3.1e9, 3.1e9 + 1.7e6, 11e-9, 21e-9)
    gain = waves.stepped_gain(time, value, 0.0, WINDOWS, 0.66, 0.62)[0]
    assert gain == pytest.approx(-1.7e6 / 0.04, rel=0.01)


def test_stepped_gain_cancels_linear_drift():
    time = np.arange(0.0, 31e-9, 0.5e-12)
    # 100 ppm over the run, a third of the step
    value = stepped_sine(time, 3.1e9, 3.1e9 + 1.0e6, 11e-9, 21e-9, drift=3.1e5 / 31e-9)
    gain = waves.stepped_gain(time, value, 0.0, WINDOWS, 0.62, 0.66)[0]
    assert gain == pytest.approx(1.0e6 / 0.04, rel=0.02)


def test_stepped_gain_needs_three_windows():
    time = np.arange(0.0, 31e-9, 0.5e-12)
    value = stepped_sine(time, 3.1e9, 3.1e9, 11e-9, 21e-9)
    with pytest.raises(waves.MeasureError):
        waves.stepped_gain(time, value, 0.0, WINDOWS[:2], 0.62, 0.66)


def test_window_frequency_fails_on_an_empty_window():
    time = np.arange(0.0, 31e-9, 0.5e-12)
    value = stepped_sine(time, 3.1e9, 3.1e9, 11e-9, 21e-9)
    with pytest.raises(waves.MeasureError):
        waves.window_frequency(time, value, 0.0, 30.5e-9, 31e-9)


def test_command_line_gain_fails_on_missing_bounds(tmp_path):
    time = np.arange(0.0, 31e-9, 1e-12)
    path = tmp_path / "gain.dat"
    write(path, {"time": time, "vd": stepped_sine(time, 3.1e9, 3.1e9, 11e-9, 21e-9)})
    result = subprocess.run([sys.executable, "-m", "model.waves", "gain", str(path), "vd", "0", "0.62", "0.66", "2e-9", "10e-9"],
                            capture_output=True, text=True)
    assert result.returncode != 0
