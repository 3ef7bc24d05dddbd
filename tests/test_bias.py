"""Bias settling and delay measurements"""

import math
import subprocess
import sys

import numpy as np
import pytest

from model import bias


TIME = np.arange(0, 2e-6, 1e-10)


def rising(target, tau, start=0.5e-6):
    """First-order approach to target from zero, starting at start."""
    value = target * (1.0 - np.exp(-(TIME - start) / tau))
    return np.where(TIME < start, 0.0, value)


def ramp_clock(time, period, delay, rise=200e-12, invert=False):
    """Clock between 0 and 1 with linear edges, its first rise at delay."""
    phase = ((time - delay) % period) / period
    edge = rise / period
    value = np.clip(np.minimum(phase / edge, (0.5 + edge - phase) / edge), 0.0, 1.0)
    return 1.0 - value if invert else value


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Settling

def test_settle_of_first_order_step():
    # 1% of a first-order step is reached after tau ln(100)
    tau = 40e-9
    value = rising(50.0, tau)
    assert bias.settle_time(TIME, value, 0.5e-6, 50.0, 0.01) == pytest.approx(tau * math.log(100), abs=2e-10)
    value = rising(50.0, 2 * tau)
    assert bias.settle_time(TIME, value, 0.5e-6, 50.0, 0.01) == pytest.approx(2 * tau * math.log(100), abs=2e-10)


def test_settle_of_negative_target():
    tau = 30e-9
    value = rising(-20.0, tau)
    assert bias.settle_time(TIME, value, 0.5e-6, -20.0, 0.02) == pytest.approx(tau * math.log(50), abs=2e-10)


def test_settle_counts_the_last_exit_of_a_ringing_step():
    start = 0.5e-6
    after = np.clip(TIME - start, 0.0, None)
    value = np.where(TIME < start, 0.0, 50.0 * (1.0 - np.exp(-after / 20e-9) * np.cos(2 * np.pi * after / 50e-9)))
    settled = bias.settle_time(TIME, value, start, 50.0, 0.01)
    # the envelope leaves the band at 20 ns ln(100), the last exit is just before it
    assert 60e-9 < settled <= 20e-9 * math.log(100) + 1e-10


def test_settle_fails_when_the_output_ends_outside_the_band():
    value = rising(45.0, 20e-9)
    with pytest.raises(bias.MeasureError):
        bias.settle_time(TIME, value, 0.5e-6, 50.0, 0.01)


def test_settle_fails_without_samples_after_start():
    with pytest.raises(bias.MeasureError):
        bias.settle_time(TIME, rising(50.0, 20e-9), 3e-6, 50.0, 0.01)


def test_settle_refuses_a_zero_target():
    with pytest.raises(bias.MeasureError):
        bias.settle_time(TIME, np.zeros_like(TIME), 0.5e-6, 0.0, 0.01)


# Delay

def test_delay_of_known_edges():
    time = np.arange(0, 100e-9, 1e-12)
    source = ramp_clock(time, 10e-9, 1e-9)
    output = ramp_clock(time, 10e-9, 1.15e-9)
    assert bias.delay(time, source, output, 0.5, "rise", "rise") == pytest.approx(150e-12, abs=1e-12)
    output = ramp_clock(time, 10e-9, 1.3e-9)
    assert bias.delay(time, source, output, 0.5, "rise", "rise") == pytest.approx(300e-12, abs=1e-12)


def test_delay_sees_an_inverted_output():
    # asking for a rising output of an inverting stage lands half a period late
    time = np.arange(0, 100e-9, 1e-12)
    source = ramp_clock(time, 10e-9, 1e-9)
    output = ramp_clock(time, 10e-9, 1.15e-9, invert=True)
    assert bias.delay(time, source, output, 0.5, "rise", "fall") == pytest.approx(150e-12, abs=1e-12)
    assert bias.delay(time, source, output, 0.5, "rise", "rise") == pytest.approx(5.15e-9, abs=1e-12)


def test_delay_fails_without_output_edges():
    time = np.arange(0, 100e-9, 1e-12)
    source = ramp_clock(time, 10e-9, 1e-9)
    with pytest.raises(bias.MeasureError):
        bias.delay(time, source, np.zeros_like(time), 0.5, "rise", "rise")


# Command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "model.bias", *map(str, args)], capture_output=True, text=True)


def test_command_line_prints_the_worst_settle_in_either_order(tmp_path):
    path = tmp_path / "start.dat"
    write(path, {"time": TIME, "fast": rising(50.0, 20e-9), "slow": rising(100.0, 40e-9)})
    expected = 40e-9 * math.log(100) * 1e9
    for pairs in (("fast=50", "slow=100"), ("slow=100", "fast=50")):
        result = run("settle", path, 0.5e-6, 0.01, *pairs)
        assert result.returncode == 0, result.stderr
        assert float(result.stdout.split("=")[1]) == pytest.approx(expected, abs=0.5)


def test_command_line_prints_delay(tmp_path):
    time = np.arange(0, 50e-9, 1e-12)
    path = tmp_path / "clock.dat"
    write(path, {"time": time, "in": ramp_clock(time, 10e-9, 1e-9), "out": ramp_clock(time, 10e-9, 1.2e-9)})
    result = run("delay", path, "in", "out", 0.5, "rise", "rise", 0)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(200.0, abs=1.0)


def test_command_line_fails_on_missing_vector(tmp_path):
    path = tmp_path / "start.dat"
    write(path, {"time": TIME, "unit": rising(50.0, 20e-9)})
    result = run("settle", path, 0.5e-6, 0.01, "absent=50")
    assert result.returncode != 0
    assert "no vector" in result.stderr


def test_command_line_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time unit\n0 1\n1e-9 x\n2e-9 1\n")
    result = run("settle", path, 0, 0.01, "unit=1")
    assert result.returncode != 0


def test_command_line_fails_on_unknown_measurement(tmp_path):
    path = tmp_path / "start.dat"
    write(path, {"time": TIME, "unit": rising(50.0, 20e-9)})
    result = run("peak", path)
    assert result.returncode != 0
