"""Tests of the detector and pump measurements"""

import math

import numpy as np
import pytest

from model import pump, waves
from model.waves import MeasureError

PERIOD = 10e-9


def pulse_train(time, start, width, period=PERIOD, high=1.2):
    """Square pulses of a given width starting at start in every period."""
    phase = np.mod(time - start, period)
    return np.where(phase < width, high, 0.0)


def detector_waves(up_lead, overlap, cycles=12, step=5e-12):
    """Up rises up_lead before down, both fall overlap after the later rise."""
    time = np.arange(0, cycles * PERIOD, step)
    up = pulse_train(time, 1e-9, up_lead + overlap)
    dn = pulse_train(time, 1e-9 + up_lead, overlap)
    return time, up, dn


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Static currents

def test_sweep_currents_take_the_bleed_out():
    print("sweep: up, down and bleed from three sweeps")
    table = {
        "i_up_state": np.array([90e-6, 92e-6]),
        "i_dn_state": np.array([-120e-6, -122e-6]),
        "i_off_state": np.array([-15e-6, -15e-6]),
    }
    up, dn, bleed = pump.sweep_currents(table, "i_up_state", "i_dn_state", "i_off_state")
    assert up == pytest.approx([105e-6, 107e-6])
    assert dn == pytest.approx([105e-6, 107e-6])
    assert bleed == pytest.approx([15e-6, 15e-6])


def test_mismatch_picks_the_worst_in_either_order():
    print("mismatch: worst of the window, both signs")
    level = np.array([0.2, 0.3, 0.6, 0.9, 1.0])
    up = np.array([150.0, 102.0, 100.0, 99.0, 50.0])
    dn = np.array([100.0, 100.0, 100.0, 104.0, 100.0])
    assert pump.worst_mismatch_pct(level, up, dn, 0.3, 0.9) == pytest.approx(-100 * 5 / 101.5)
    assert pump.worst_mismatch_pct(level, dn, up, 0.3, 0.9) == pytest.approx(100 * 5 / 101.5)
    assert pump.worst_mismatch_pct(level[::-1], up[::-1], dn[::-1], 0.3, 0.9) == pytest.approx(-100 * 5 / 101.5)


def test_mismatch_needs_current_and_points():
    print("mismatch: empty window and a dead pump fail")
    level = np.array([0.1, 0.2])
    with pytest.raises(MeasureError):
        pump.worst_mismatch_pct(level, [1.0, 1.0], [1.0, 1.0], 0.3, 0.9)
    with pytest.raises(MeasureError):
        pump.worst_mismatch_pct(np.array([0.3, 0.9]), [0.0, 0.0], [0.0, 0.0], 0.3, 0.9)


def test_at_level_refuses_to_extrapolate():
    print("at_level: inside and outside the sweep")
    assert pump.at_level([0.2, 1.0], [0.0, 8.0], 0.6) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        pump.at_level([0.2, 1.0], [0.0, 8.0], 1.1)


# Detector pulses

def test_pulses_measure_widths_and_reset_delay():
    print("pulses: 1.5 ns lead and 0.6 ns overlap")
    time, up, dn = detector_waves(1.5e-9, 0.6e-9)
    width_up, width_dn, delay = pump.pulses(time, up, dn, 0.6, 2 * PERIOD)
    assert width_up == pytest.approx(2.1e-9, abs=10e-12)
    assert width_dn == pytest.approx(0.6e-9, abs=10e-12)
    assert delay == pytest.approx(0.6e-9, abs=10e-12)


def test_pulses_see_a_swapped_lead():
    print("pulses: down leading gives the long pulse on down")
    time, up, dn = detector_waves(1.5e-9, 0.6e-9)
    width_up, width_dn, delay = pump.pulses(time, dn, up, 0.6, 2 * PERIOD)
    assert width_up == pytest.approx(0.6e-9, abs=10e-12)
    assert width_dn == pytest.approx(2.1e-9, abs=10e-12)
    assert delay == pytest.approx(0.6e-9, abs=10e-12)


def test_pulses_fail_without_down():
    print("pulses: a silent down line fails")
    time, up, _ = detector_waves(1.5e-9, 0.6e-9)
    with pytest.raises(MeasureError):
        pump.pulses(time, up, np.zeros_like(time), 0.6, 0.0)


# Control line

def test_ripple_finds_the_tone_on_a_drift():
    print("ripple: 2 mV at 100 MHz on a 5 mV/us drift")
    time = np.arange(0, 30 * PERIOD, 20e-12)
    value = 0.6 + 5e3 * time + 2e-3 * np.sin(2 * math.pi * time / PERIOD + 0.3)
    value += 1e-3 * np.sin(4 * math.pi * time / PERIOD)
    assert pump.ripple(time, value, 1 / PERIOD, 20) == pytest.approx(2e-3, rel=0.01)


def test_ripple_needs_enough_periods():
    print("ripple: too short a waveform fails")
    time = np.arange(0, 5 * PERIOD, 20e-12)
    with pytest.raises(MeasureError):
        pump.ripple(time, np.sin(2 * math.pi * time / PERIOD), 1 / PERIOD, 20)


def test_spur_from_ripple_and_gain():
    print("spur: 2 mV ripple and 50 MHz/V at 100 MHz")
    assert waves.spur_dbc(2e-3, 50e6, 100e6) == pytest.approx(20 * math.log10(0.5e-3), abs=1e-6)


def test_slope_of_a_droop():
    print("slope: -3 mV/us after a settling step")
    time = np.linspace(0, 12e-6, 1201)
    value = np.where(time < 2e-6, 0.7, 0.6 - 3e3 * (time - 2e-6))
    assert pump.slope(time, value, 2.1e-6) == pytest.approx(-3e3, rel=1e-6)
    with pytest.raises(MeasureError):
        pump.slope(time, value, 13e-6)


def test_gain_is_a_magnitude_per_volt():
    print("gain: 15 MHz over 0.3 V")
    assert pump.gain(3.10e9, 3.115e9, 0.3) == pytest.approx(50e6)
    assert pump.gain(3.115e9, 3.10e9, 0.3) == pytest.approx(50e6)
    with pytest.raises(MeasureError):
        pump.gain(3.1e9, 3.2e9, 0.0)


# Preset

def test_preset_error_and_settling():
    print("preset: exponential settle to a tap")
    time = np.linspace(0, 8e-6, 8001)
    value = 0.45 + 0.15 * np.exp(-time / 1e-6)
    error, settled = pump.preset(time, value, 0.45, 0.0, 8e-6, 0.005)
    assert error == pytest.approx(0.15 * math.exp(-8), abs=1e-6)
    assert settled == pytest.approx(1e-6 * math.log(30), abs=2e-9)


def test_preset_that_never_arrives_fails():
    print("preset: stuck away from the tap fails")
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasureError):
        pump.preset(time, np.full_like(time, 0.6), 0.45, 0.0, 8e-6, 0.005)


# Command line

def test_lock_command_prints_figures(tmp_path, capsys):
    print("command: lock figures from a written table")
    time, up, dn = detector_waves(1.5e-9, 0.6e-9, cycles=24, step=10e-12)
    vtune = 0.6 + 3e-3 * np.cos(2 * math.pi * time / PERIOD)
    path = tmp_path / "lock.txt"
    write_table(path, ["time", "v(vtune)", "v(up)", "v(dn)"], [time, vtune, up, dn])
    pump._main(["lock", str(path), "1e8", "50e6", "20"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ripple_mv"]) == pytest.approx(3.0, rel=0.01)
    assert float(printed["ref_spur_dbc"]) == pytest.approx(20 * math.log10(50e6 * 3e-3 / 1e8 / 2), abs=0.1)
    assert float(printed["up_width_ns"]) == pytest.approx(2.1, abs=0.02)
    assert float(printed["dn_width_ns"]) == pytest.approx(0.6, abs=0.02)


def test_commands_fail_on_a_garbled_or_missing_file(tmp_path):
    print("command: garbled and missing files fail")
    path = tmp_path / "bad.txt"
    path.write_text("time v(vtune)\n0 0.6\n1e-9 abc\n2e-9 0.6\n")
    with pytest.raises(MeasureError):
        pump._main(["slope", str(path), "vtune", "0"])
    with pytest.raises(MeasureError):
        pump._main(["slope", str(tmp_path / "none.txt"), "vtune", "0"])
    with pytest.raises(MeasureError):
        pump._main(["nothing", str(path)])


# Boost edges

def boosted_pump(step, stop, rise, fall, start_excess=0.0, end_excess=0.0, tau=50e-9):
    """Time, boost and the current into out: a 16 uA bleed and a net 10 uA over 0.6 ns pulses, both
    doubled by boost, with decaying excess charges after each edge. Edges fall on whole samples, so
    that every cycle holds the same samples."""
    index = np.arange(int(round(stop / step)))
    time = index * step
    per_cycle = int(round(PERIOD / step))
    pulse = ((index - int(round(5e-9 / step))) % per_cycle) < int(round(0.6e-9 / step))
    on = (index >= int(round(rise / step))) & (index < int(round(fall / step)))
    boost = np.where(on, 1.2, 0.0)
    current = np.where(on, 2.0, 1.0) * (-16e-6 + 10e-6 * pulse)
    for edge, excess in ((rise, start_excess), (fall, end_excess)):
        after = np.clip(time - edge, 0.0, None)
        current = current + np.where(time >= edge, excess / tau * np.exp(-after / tau), 0.0)
    return time, boost, current


def test_charge_at_splits_a_step_exactly():
    print("charge_at: a ramp read inside a step")
    time = np.array([0.0, 1e-9, 3e-9])
    current = np.array([0.0, 2e-6, 2e-6])
    assert pump.charge_at(time, current, [0.5e-9, 1e-9, 2e-9]) == pytest.approx([0.25e-15, 1e-15, 3e-15])
    with pytest.raises(MeasureError):
        pump.charge_at(time, current, [4e-9])


def test_boost_edges_find_each_excess_with_its_sign():
    print("boost edges: -0.5 pC after the rise, +2 pC after the fall")
    time, boost, current = boosted_pump(10e-12, 2.45e-6, 100.3e-9, 1.2103e-6, -0.5e-12, 2e-12)
    start, end, boosted, normal = pump.boost_edges(time, current, boost, PERIOD, 100, 10, PERIOD)
    assert start == pytest.approx(-0.5e-12, rel=0.01)
    assert end == pytest.approx(2e-12, rel=0.01)
    assert boosted == pytest.approx(2 * (-160e-15 + 6e-15), rel=1e-3)
    assert normal == pytest.approx(-160e-15 + 6e-15, rel=1e-3)


def test_boost_edges_of_an_ideal_pump_are_zero_inside_a_pulse():
    print("boost edges: an instant doubling inside a pulse leaves no excess")
    time, boost, current = boosted_pump(10e-12, 2.45e-6, 105.3e-9, 1.2153e-6)
    start, end, _, _ = pump.boost_edges(time, current, boost, PERIOD, 100, 10, PERIOD)
    assert abs(start) < 0.05e-15
    assert abs(end) < 0.05e-15


def test_boost_edges_need_both_edges_and_room():
    print("boost edges: a missing fall, a short boost and a short run fail")
    time, boost, current = boosted_pump(10e-12, 2.45e-6, 100.3e-9, 3e-6)
    with pytest.raises(MeasureError):
        pump.boost_edges(time, current, boost, PERIOD, 100, 10, PERIOD)
    time, boost, current = boosted_pump(10e-12, 2.45e-6, 100.3e-9, 700.3e-9)
    with pytest.raises(MeasureError):
        pump.boost_edges(time, current, boost, PERIOD, 100, 10, PERIOD)
    time, boost, current = boosted_pump(10e-12, 2.45e-6, 100.3e-9, 1.3503e-6)
    with pytest.raises(MeasureError):
        pump.boost_edges(time, current, boost, PERIOD, 100, 10, PERIOD)
    with pytest.raises(MeasureError):
        pump.boost_edges(time, current, np.zeros_like(time), PERIOD, 100, 10, PERIOD)


def test_edges_command_reads_a_written_run(tmp_path, capsys):
    print("command: edges from a written table")
    time, boost, current = boosted_pump(20e-12, 2.45e-6, 100.3e-9, 1.2103e-6, 3e-15, -1e-12)
    path = tmp_path / "edges.dat"
    write_table(path, ["time", "i(vout)", "v(boost)"], [time, current, boost])
    pump._main(["edges", str(path), "10e-9", "100", "10", "10e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["start_c"]) == pytest.approx(3e-15, abs=0.1e-15)
    assert float(printed["end_c"]) == pytest.approx(-1e-12, rel=0.01)
    write_table(path, ["time", "v(boost)"], [time, boost])
    with pytest.raises(MeasureError):
        pump._main(["edges", str(path), "10e-9", "100", "10", "10e-9"])
