"""Tests of the stage delays of the quadrature paths"""

import subprocess
import sys

import numpy as np
import pytest

from measure import quadrature
from model.waves import MeasureError

FREQUENCY = 1.6e9
PERIOD = 1.0 / FREQUENCY
TIME = np.arange(0, 10e-9, 0.5e-12)
START, STOP = 1e-9, 6e-9


def sine(delay, frequency=FREQUENCY, change=None, later=None):
    """A 0.5 V sine about 0.9 V, with an optional change of frequency at a given time."""
    phase = 2 * np.pi * frequency * (TIME - delay)
    if change is not None:
        phase = np.where(TIME < change, phase, 2 * np.pi * (frequency * (change - delay) + later * (TIME - change)))
    return 0.9 + 0.25 * np.sin(phase)


def square(delay, invert=False, low=0.0, high=1.2):
    """A clock that rises at the input's rising crossing plus a delay, with 10 ps edges."""
    phase = ((TIME - delay) * FREQUENCY) % 1.0
    edge = 10e-12 * FREQUENCY
    value = np.where(phase < edge, phase / edge, 1.0)
    value = np.where(phase >= 0.5, np.clip(1.0 - (phase - 0.5) / edge, 0.0, 1.0), value)
    if invert:
        value = 1.0 - value
    return low + (high - low) * value


def paths(q_skew_deg=0.0, i_delay=100e-12, q_delay=100e-12, change=None):
    """I and Q inputs and one inverting and one output stage on each, with the crossing delays given."""
    lag = PERIOD / 4 + q_skew_deg / 360 * PERIOD
    later = None if change is None else 1.5e9
    table = {
        "time": TIME,
        "v(ip)": sine(0.0, change=change, later=later),
        "v(in)": sine(PERIOD / 2, change=change, later=later),
        "v(qp)": sine(lag, change=change, later=later),
        "v(qn)": sine(lag + PERIOD / 2, change=change, later=later),
        # inverting receiver, 40 ps after the input, swinging 0.2 to 1.0 V
        "v(ireceiver)": square(40e-12 - 5e-12, invert=True, low=0.2, high=1.0),
        "v(qreceiver)": square(lag + 40e-12 - 5e-12, invert=True, low=0.2, high=1.0),
        "v(iout)": square(i_delay - 5e-12),
        "v(qout)": square(lag + q_delay - 5e-12),
    }
    return table


def stages(letter):
    return [("receiver", f"v({letter}receiver)", "-"), ("out", f"v({letter}out)", "+")]


def measure(table):
    in_phase = quadrature.path_delays(table, START, STOP, "v(ip)-v(in)", stages("i"))
    quad = quadrature.path_delays(table, START, STOP, "v(qp)-v(qn)", stages("q"))
    return in_phase, quad


def test_delays_of_each_stage():
    print("receiver 40 ps and output 100 ps after the input")
    in_phase, _ = measure(paths())
    rise, fall = in_phase[1]["receiver"]
    assert rise == pytest.approx(40e-12, abs=0.5e-12)
    assert fall == pytest.approx(40e-12, abs=0.5e-12)
    assert in_phase[1]["out"][0] == pytest.approx(100e-12, abs=0.5e-12)


def test_error_at_the_input_and_output_in_either_order():
    print("Q late by 1 degree at the input, outputs 3 ps apart both ways")
    step_deg = 3e-12 / PERIOD * 360
    for i_delay, q_delay, sign in ((100e-12, 103e-12, 1.0), (103e-12, 100e-12, -1.0)):
        errors = quadrature.stage_errors(*measure(paths(1.0, i_delay, q_delay)))
        assert errors["input"][0] == pytest.approx(1.0, abs=0.03)
        assert errors["input"][1] == pytest.approx(1.0, abs=0.03)
        assert errors["out"][0] == pytest.approx(1.0 + sign * step_deg, abs=0.05)
        assert errors["receiver"][1] == pytest.approx(1.0, abs=0.05)


def test_early_q_gives_a_negative_error():
    errors = quadrature.stage_errors(*measure(paths(-2.0)))
    assert errors["input"][0] == pytest.approx(-2.0, abs=0.03)


def test_window_keeps_out_a_later_frequency():
    print("the input moves to 1.5 GHz after the window")
    errors = quadrature.stage_errors(*measure(paths(0.5, change=STOP + 0.5e-9)))
    assert errors["input"][0] == pytest.approx(0.5, abs=0.03)


def test_swapped_polarity_reads_the_other_edge():
    print("the receiver read as non-inverting lands half a period away")
    table = paths()
    _, found = quadrature.path_delays(table, START, STOP, "v(ip)-v(in)", [("receiver", "v(ireceiver)", "+")])
    assert found["receiver"][0] == pytest.approx(40e-12 + PERIOD / 2, abs=1e-12)


def test_refuses_a_single_ended_input_or_a_bad_polarity():
    table = paths()
    with pytest.raises(MeasureError):
        quadrature.path_delays(table, START, STOP, "v(ip)", stages("i"))
    with pytest.raises(MeasureError):
        quadrature.path_delays(table, START, STOP, "v(ip)-v(in)", [("receiver", "v(ireceiver)", "x")])


def test_refuses_a_stage_on_one_path_only():
    in_phase, quad = measure(paths())
    del quad[1]["receiver"]
    with pytest.raises(MeasureError):
        quadrature.stage_errors(in_phase, quad)


def test_refuses_a_window_past_the_run():
    with pytest.raises(MeasureError):
        quadrature.path_delays(paths(), 9.5e-9, 12e-9, "v(ip)-v(in)", stages("i"))


# Command line

def write(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.quadrature", *map(str, args)], capture_output=True, text=True)


def arguments(path):
    return [path, START, STOP,
            "--path", "i", "v(ip)-v(in)", "receiver,v(ireceiver),-", "out,v(iout),+",
            "--path", "q", "v(qp)-v(qn)", "receiver,v(qreceiver),-", "out,v(qout),+",
            "--pair", "i", "q"]


def test_command_prints_delays_and_errors(tmp_path):
    print("command on Q late by 1.5 degrees")
    path = tmp_path / "stages.dat"
    write(path, paths(1.5))
    result = run(*arguments(path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["delay_i_receiver_rise_ps"]) == pytest.approx(40, abs=0.5)
    assert float(figures["quad_i_q_out_fall_deg"]) == pytest.approx(1.5, abs=0.05)
    assert len(figures) == 2 * 4 + 2 * 3


def test_command_fails_on_missing_or_garbled_input(tmp_path):
    path = tmp_path / "stages.dat"
    result = run(*arguments(path))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    table = paths()
    del table["v(qout)"]
    write(path, table)
    result = run(*arguments(path))
    assert result.returncode != 0
    assert "no vector" in result.stderr
    path.write_text("time v(ip) v(in)\n0 1 1\n1e-9 x 1\n2e-9 1 1\n")
    assert run(*arguments(path)).returncode != 0
    write(path, paths())
    assert run(*arguments(path)[:-3], "--pair", "i", "z").returncode != 0
