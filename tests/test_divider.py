"""Tests of the divider chain measurements"""

import subprocess
import sys

import numpy as np
import pytest

from model import divider
from model.waves import MeasureError

PERIOD = 625e-12


def clock_rises(count):
    return np.arange(count) * PERIOD


def fb_rises(ratios, delay=200e-12, start=3):
    """Rising edges of fb after the given numbers of clock periods."""
    edges = [start * PERIOD + delay]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * PERIOD)
    return np.array(edges)


# Periods counted in clock cycles

def test_periods_count_clock_edges():
    print("counting 12, 20, 12 against a 1.6 GHz clock")
    assert divider.periods_in_cycles(clock_rises(80), fb_rises([12, 20, 12])) == [12, 20, 12]


def test_periods_do_not_halve_or_double():
    counted = divider.periods_in_cycles(clock_rises(200), fb_rises([16, 16]))
    assert counted == [16, 16]
    assert counted != [8, 8] and counted != [32, 32]


def test_periods_need_two_edges_of_fb():
    print("one edge of fb is not a period")
    with pytest.raises(MeasureError):
        divider.periods_in_cycles(clock_rises(40), fb_rises([]))


def test_periods_need_the_clock_to_cover_fb():
    with pytest.raises(MeasureError):
        divider.periods_in_cycles(clock_rises(20), fb_rises([12, 20]))


# Ratio errors

def test_no_error_when_each_period_follows_the_last_choice():
    print("a ratio written after one edge sets the period that begins at the next")
    assert divider.ratio_errors([12, 20, 12, 20], [20, 12, 20, 12]) == 0


def test_a_period_one_choice_early_is_an_error():
    assert divider.ratio_errors([12, 20, 12, 20], [12, 20, 12, 20]) == 3


def test_counts_each_wrong_period_once_in_either_order():
    assert divider.ratio_errors([12, 19, 12, 20], [20, 12, 20, 12]) == 1
    assert divider.ratio_errors([12, 20, 13, 20], [20, 12, 20, 12]) == 1


def test_ratio_errors_reject_unequal_lists():
    with pytest.raises(MeasureError):
        divider.ratio_errors([12, 20, 12], [20, 12])


def test_selected_ratios_read_the_select_line():
    print("the select line is high after the first and third edges of fb")
    edges = fb_rises([12, 20, 12])
    time = np.linspace(0, edges[-1] + 1e-9, 4001)
    select = np.where(((time > edges[0]) & (time < edges[1])) | ((time > edges[2]) & (time < edges[3])), 1.2, 0.0)
    assert divider.selected_ratios(time, select, 0.6, edges, 20, 12) == [20, 12, 20]


# Delays

def test_delay_from_the_latest_reference_edge():
    print("events 150 ps and 300 ps after the clock")
    found = divider.delays_after(clock_rises(10), [3 * PERIOD + 150e-12, 6 * PERIOD + 300e-12])
    assert np.allclose(found, [150e-12, 300e-12])


def test_delay_needs_an_event_after_a_reference():
    with pytest.raises(MeasureError):
        divider.delays_after(clock_rises(10) + 1e-9, [0.5e-9])


# Command line

def write_waves(path, ratios, select_high):
    """A differential 1.6 GHz clock, fb pulses after the given ratios, and a select line."""
    edges = fb_rises(ratios)
    time = np.arange(0, edges[-1] + 2e-9, PERIOD / 50)
    clock = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    fb = np.zeros_like(time)
    for edge in edges:
        fb[(time >= edge) & (time < edge + PERIOD)] = 1.2
    select = np.zeros_like(time)
    for number, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        if select_high[number]:
            select[(time > start) & (time < stop)] = 1.2
    with open(path, "w") as handle:
        handle.write("time v(div_p) v(div_n) v(fb) v(select)\n")
        for row in zip(time, 1.0 + clock, 1.0 - clock, fb, select):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(*args):
    return subprocess.run([sys.executable, "-m", "model.divider", *map(str, args)], capture_output=True, text=True)


def test_command_counts_an_alternating_chain(tmp_path):
    print("alternating 12 and 20 with the select line one period ahead")
    path = tmp_path / "chain.dat"
    write_waves(path, [12, 20, 12, 20, 12], [1, 0, 1, 0, 1])
    result = run("ratio", path, "v(div_p)", "v(div_n)", "v(fb)", "v(select)", 0.6, 20, 12, 0)
    assert result.returncode == 0, result.stderr
    assert "ratio_errors = 0" in result.stdout
    assert "periods = 5" in result.stdout


def test_command_finds_a_swapped_select(tmp_path):
    path = tmp_path / "chain.dat"
    write_waves(path, [12, 20, 12, 20, 12], [0, 1, 0, 1, 0])
    result = run("ratio", path, "v(div_p)", "v(div_n)", "v(fb)", "v(select)", 0.6, 20, 12, 0)
    assert result.returncode == 0, result.stderr
    assert "ratio_errors = 4" in result.stdout


def test_command_prints_the_delay_to_fb(tmp_path):
    print("fb rises 200 ps after the clock")
    path = tmp_path / "chain.dat"
    write_waves(path, [16, 16, 16], [0, 0, 0])
    result = run("delay", path, "v(div_p)", "v(div_n)", "v(fb)", 0.6, "rise", 0)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(200, abs=13)


def test_command_fails_on_a_missing_file(tmp_path):
    result = run("ratio", tmp_path / "none.dat", "v(div_p)", "v(div_n)", "v(fb)", "v(select)", 0.6, 20, 12, 0)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "chain.dat"
    path.write_text("time v(div_p) v(div_n) v(fb) v(select)\n0 1 1 0\n1e-9 1 1 x 0\n2e-9 1 1 0 0\n")
    result = run("ratio", path, "v(div_p)", "v(div_n)", "v(fb)", "v(select)", 0.6, 20, 12, 0)
    assert result.returncode != 0


def test_command_fails_on_a_missing_vector(tmp_path):
    path = tmp_path / "chain.dat"
    write_waves(path, [16, 16, 16], [0, 0, 0])
    result = run("ratio", path, "v(div_p)", "v(div_n)", "v(out)", "v(select)", 0.6, 20, 12, 0)
    assert result.returncode != 0
    assert "no vector" in result.stderr
