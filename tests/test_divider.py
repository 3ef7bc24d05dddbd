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


# First period after the release of reset

def reset_waves(first, ratios, release_phase=0.3, high=1.0):
    """Clock edges, the release, and fb high in reset, falling at the first edge taken and rising first periods after the release."""
    clock = clock_rises(200)
    release = (3 + release_phase) * PERIOD
    delay = 200e-12
    fall = 4 * PERIOD + delay
    rises = [4 * PERIOD + (first - 1) * PERIOD + delay]
    for ratio in ratios:
        rises.append(rises[-1] + ratio * PERIOD)
    falls = [fall] + [rise + high * PERIOD for rise in rises]
    return clock, release, np.array(falls), np.array(rises)


def test_first_period_counts_from_the_release():
    print("release, then fb rises 12 input periods later")
    assert divider.first_period(*reset_waves(12, [20, 12])) == 12


def test_first_period_does_not_halve_or_double():
    print("first periods of 8 and 16, and a short fb pulse")
    assert divider.first_period(*reset_waves(8, [16, 8])) == 8
    assert divider.first_period(*reset_waves(16, [8, 16], high=0.6)) == 16


def test_first_period_needs_fb_to_fall_and_rise():
    clock, release, falls, rises = reset_waves(12, [20])
    with pytest.raises(MeasureError):
        divider.first_period(clock, release, falls[:1], rises)
    with pytest.raises(MeasureError):
        divider.first_period(clock, release, falls, rises[:1])


# Register clock after fb

def test_register_clock_after_fb_takes_the_shortest_period():
    print("register clock one period before each edge of fb, at ratios 8 and 16 in both orders")
    for ratios in ([8, 16, 8], [16, 8, 16]):
        rises = fb_rises(ratios)
        takes = rises[1:] - PERIOD + 50e-12
        found = divider.take_after_fb(rises, takes)
        assert np.min(found) == pytest.approx(7 * PERIOD + 50e-12)
        assert np.max(found) == pytest.approx(15 * PERIOD + 50e-12)


def test_register_clock_needs_a_clock_after_fb():
    with pytest.raises(MeasureError):
        divider.take_after_fb(fb_rises([8]), [0.1e-9])


# Command line after a reset

def write_reset_waves(path, first, ratios, fb_high_in_reset=True):
    """A clock, a reset released at 2.1 ns and fb from the chain after the release."""
    clock_rise, release, falls, rises = reset_waves(first, ratios)
    time = np.arange(0, rises[-1] + 2e-9, PERIOD / 50)
    clock = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    reset = np.where(time < release, 1.2, 0.0)
    fb = np.zeros_like(time)
    if fb_high_in_reset:
        fb[time < falls[0]] = 1.2
    for rise, fall in zip(rises, falls[1:]):
        fb[(time >= rise) & (time < fall)] = 1.2
    with open(path, "w") as handle:
        handle.write("time v(div_p) v(div_n) v(fb) v(rst)\n")
        for row in zip(time, 1.0 + clock, 1.0 - clock, fb, reset):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_command_checks_the_first_period(tmp_path):
    print("a first period of 12 against 12 and against 16")
    path = tmp_path / "reset.dat"
    write_reset_waves(path, 12, [20, 12])
    result = run("first", path, "v(div_p)", "v(div_n)", "v(fb)", "v(rst)", 0.6, 12)
    assert result.returncode == 0, result.stderr
    assert "first_period = 12" in result.stdout
    assert "first_period_errors = 0" in result.stdout
    result = run("first", path, "v(div_p)", "v(div_n)", "v(fb)", "v(rst)", 0.6, 16)
    assert "first_period_errors = 1" in result.stdout


def test_command_fails_when_fb_is_low_in_reset(tmp_path):
    path = tmp_path / "reset.dat"
    write_reset_waves(path, 8, [16, 8], fb_high_in_reset=False)
    result = run("first", path, "v(div_p)", "v(div_n)", "v(fb)", "v(rst)", 0.6, 8)
    assert result.returncode != 0
    assert "did not reset" in result.stderr


def test_command_prints_the_register_clock(tmp_path):
    print("the register clock is v(rst) read as a pulse 7.5 periods after fb")
    path = tmp_path / "take.dat"
    write_waves(path, [16, 16, 16], [0, 0, 0])
    table = np.loadtxt(path, skiprows=1)
    rises = fb_rises([16, 16, 16])
    take = np.zeros(len(table))
    for edge in rises:
        take[(table[:, 0] >= edge + 7.5 * PERIOD) & (table[:, 0] < edge + 8.5 * PERIOD)] = 1.2
    with open(path, "w") as handle:
        handle.write("time v(fb) v(take)\n")
        for row in zip(table[:, 0], table[:, 3], take):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    result = run("take", path, "v(fb)", "v(take)", 0.6, 0)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(7.5 * PERIOD * 1e12, abs=15)


# Register setup time

def test_setup_time_is_the_last_margin_taken():
    print("margins of 300 to 0 ps, taken down to 120 ps with a 10% push-out limit")
    samples = [(300e-12, 200e-12), (150e-12, 205e-12), (120e-12, 215e-12), (90e-12, 260e-12), (60e-12, None), (30e-12, None)]
    assert divider.setup_time(samples) == pytest.approx(120e-12)
    assert divider.setup_time(list(reversed(samples))) == pytest.approx(120e-12)


def test_setup_time_stops_at_the_first_margin_missed():
    print("a late sample taken below a missed one does not widen the window")
    samples = [(300e-12, 200e-12), (150e-12, None), (120e-12, 200e-12), (0.0, None)]
    assert divider.setup_time(samples) == pytest.approx(300e-12)


def test_setup_time_needs_the_widest_margin_taken():
    with pytest.raises(MeasureError):
        divider.setup_time([(300e-12, None), (100e-12, None)])


def test_setup_time_needs_a_margin_missed():
    with pytest.raises(MeasureError):
        divider.setup_time([(300e-12, 200e-12), (100e-12, 205e-12)])


def test_command_prints_the_setup_time(tmp_path):
    print("a clock at 1 ns, data 300, 150 and 50 ps ahead, outputs taken for the first two")
    time = np.arange(0, 2e-9, 2e-12)
    clock = np.where(time >= 1e-9, 1.2, 0.0)
    names = ["time", "v(clock)"]
    columns = [time, clock]
    for number, (margin, delay) in enumerate([(300e-12, 200e-12), (150e-12, 210e-12), (50e-12, None)]):
        data = np.where(time >= 1e-9 - margin, 1.2, 0.0)
        output = np.zeros_like(time) if delay is None else np.where(time >= 1e-9 + delay, 1.2, 0.0)
        names += [f"v(d{number})", f"v(p{number})"]
        columns += [data, output]
    path = tmp_path / "setup.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    groups = []
    for number in range(3):
        groups += ["v(clock)", f"v(d{number})", f"v(p{number})", "rise"]
    result = run("setup", path, 0.6, *groups)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("setup_rise_ps =")[1].split()[0])
    assert value == pytest.approx(150, abs=5)
    result = run("setup", path, 0.6, *groups[:-1])
    assert result.returncode != 0


# Quadrature outputs over a window

OUTPUT_FREQUENCY = 1.6e9
OUTPUT_TIME = np.arange(0, 12e-9, 1e-12)


def clock(delay=0.0, duty=0.5):
    """A 1.6 GHz clock between 0 and 1.2 V with 5 ps edges."""
    phase = ((OUTPUT_TIME - delay) * OUTPUT_FREQUENCY) % 1.0
    edge = 5e-12 * OUTPUT_FREQUENCY
    value = np.where(phase < edge, phase / edge, 1.0)
    value = np.where(phase >= duty, np.clip(1.0 - (phase - duty) / edge, 0.0, 1.0), value)
    return 1.2 * value


def outputs(skew_p_deg, skew_n_deg, late_skew_deg=None, duty=0.5):
    """I and Q outputs, Q late by a quarter period plus a skew, which may change at 6 ns."""
    period = 1.0 / OUTPUT_FREQUENCY
    table = {"time": OUTPUT_TIME, "v(i_p)": clock(duty=duty), "v(i_n)": clock(delay=0.5 * period)}
    for name, skew, offset in (("v(q_p)", skew_p_deg, 0.25), ("v(q_n)", skew_n_deg, 0.75)):
        wave = clock(delay=(offset + skew / 360) * period)
        if late_skew_deg is not None:
            late = clock(delay=(offset + late_skew_deg / 360) * period)
            wave = np.where(OUTPUT_TIME >= 6e-9, late, wave)
        table[name] = wave
    return table


def test_window_gives_the_known_skew_in_either_pair():
    print("Q late by 1 and 3 degrees, in both orders")
    for skews in ((1.0, 3.0), (3.0, 1.0)):
        worst, _ = divider.window_figures(outputs(*skews), 0.6, 1e-9, 5e-9, ["v(i_p)", "v(i_n)"], ["v(q_p)", "v(q_n)"])
        assert worst == pytest.approx(3.0, abs=0.05)


def test_window_keeps_out_what_follows_it():
    print("4 degrees of skew up to 6 ns, 1 degree after it")
    table = outputs(4.0, 4.0, late_skew_deg=1.0)
    early, _ = divider.window_figures(table, 0.6, 1e-9, 5.5e-9, ["v(i_p)", "v(i_n)"], ["v(q_p)", "v(q_n)"])
    late, _ = divider.window_figures(table, 0.6, 6.5e-9, 11e-9, ["v(i_p)", "v(i_n)"], ["v(q_p)", "v(q_n)"])
    assert early == pytest.approx(4.0, abs=0.05)
    assert late == pytest.approx(1.0, abs=0.05)


def test_window_gives_each_duty_cycle():
    print("I positive high for 47% of each period")
    _, duties = divider.window_figures(outputs(0.0, 0.0, duty=0.47), 0.6, 1e-9, 5e-9,
                                       ["v(i_p)", "v(i_n)"], ["v(q_p)", "v(q_n)"])
    assert duties["v(i_p)"] == pytest.approx(47.0, abs=0.05)
    assert duties["v(q_n)"] == pytest.approx(50.0, abs=0.05)


def test_window_must_lie_inside_the_run():
    table = outputs(0.0, 0.0)
    with pytest.raises(MeasureError):
        divider.window_figures(table, 0.6, 1e-9, 20e-9, ["v(i_p)", "v(i_n)"], ["v(q_p)", "v(q_n)"])
    with pytest.raises(MeasureError):
        divider.window_figures(table, 0.6, 5e-9, 1e-9, ["v(i_p)", "v(i_n)"], ["v(q_p)", "v(q_n)"])


def write_outputs(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_command_prints_the_window_figures(tmp_path):
    print("outputs command on Q late by 2 degrees")
    path = tmp_path / "outputs.dat"
    write_outputs(path, outputs(2.0, 0.0))
    result = run("outputs", path, 0.6, 1e-9, 5e-9, "v(i_p)", "v(q_p)", "v(i_n)", "v(q_n)")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("quad_error_deg =")[1].split()[0]) == pytest.approx(2.0, abs=0.05)
    assert "duty_v_q_n = " in result.stdout


def test_command_fails_without_four_outputs_or_a_vector(tmp_path):
    path = tmp_path / "outputs.dat"
    write_outputs(path, outputs(2.0, 0.0))
    assert run("outputs", path, 0.6, 1e-9, 5e-9, "v(i_p)", "v(q_p)", "v(i_n)").returncode != 0
    assert run("outputs", path, 0.6, 1e-9, 5e-9, "v(i_p)", "v(q_p)", "v(i_n)", "v(q_x)").returncode != 0
    path.write_text("time v(i_p) v(q_p) v(i_n) v(q_n)\n0 0 0 0 0\n1e-9 0 x 0 0\n2e-9 0 0 0 0\n")
    assert run("outputs", path, 0.6, 0, 1e-9, "v(i_p)", "v(q_p)", "v(i_n)", "v(q_n)").returncode != 0


# Periods against the moduli of a modulator

INPUT = 312.5e-12


def modulator_waves(path, counts, moduli, tail=10, bits=5, mid_bit=None):
    """Write an input clock, fb rising after each count of input cycles, and the modulus bits.

    moduli[k] is presented from 0.3 ns after edge k-1 of fb until 0.3 ns after edge k, so it is
    the value read just before edge k. tail input cycles follow the last edge of fb.
    """
    step = INPUT / 20
    first = 4 * INPUT + 100e-12
    fb_edges = [first]
    for count in counts:
        fb_edges.append(fb_edges[-1] + count * INPUT)
    stop = fb_edges[-1] + tail * INPUT
    time = np.arange(0.0, stop, step)
    clock = 0.4 * np.sin(2 * np.pi * time / INPUT)
    fb = np.zeros_like(time)
    for edge in fb_edges:
        fb[(time >= edge) & (time < edge + 2 * INPUT)] = 1.2
    values = np.full(len(time), moduli[0])
    for edge, modulus in zip(fb_edges[:-1], moduli[1:]):
        values[time >= edge + 0.3e-9] = modulus
    columns = [1.2 * ((values >> bit) & 1) for bit in range(bits)]
    if mid_bit is not None:
        columns[mid_bit] = np.full(len(time), 0.6)
    names = ["time", "v(tank_p)", "v(tank_n)", "v(fb)"] + [f"v(m{bit})" for bit in range(bits)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, 1.2 + clock, 1.2 - clock, fb, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def moduli_run(path, scale=2, bits=5):
    names = [f"v(m{bit})" for bit in range(bits)]
    return run("moduli", path, "v(tank_p)", "v(tank_n)", "v(fb)", 0.6, scale, 0, *names)


def test_moduli_counts_each_period_against_its_modulus(tmp_path):
    print("moduli 15, 16, 13, 18 and 15, two input cycles a divider cycle")
    path = tmp_path / "moduli.dat"
    moduli = [15, 16, 13, 18, 15]
    modulator_waves(path, [2 * m for m in moduli[:-1]], moduli)
    result = moduli_run(path)
    assert result.returncode == 0, result.stderr
    assert "periods = 4" in result.stdout
    assert "modulus_errors = 0" in result.stdout
    assert "moduli_min = 13" in result.stdout
    assert "moduli_max = 18" in result.stdout


def test_moduli_catch_a_divide_by_two_miscounted(tmp_path):
    print("the same run judged at one input cycle a divider cycle")
    path = tmp_path / "moduli.dat"
    moduli = [15, 16, 13, 18, 15]
    modulator_waves(path, [2 * m for m in moduli[:-1]], moduli)
    result = moduli_run(path, scale=1)
    assert result.returncode == 0, result.stderr
    assert "modulus_errors = 4" in result.stdout


def test_moduli_catch_periods_one_modulus_late(tmp_path):
    print("each period takes the modulus of the period before it")
    path = tmp_path / "moduli.dat"
    moduli = [15, 16, 13, 18, 15]
    modulator_waves(path, [30, 30, 32, 26], moduli)
    result = moduli_run(path)
    assert result.returncode == 0, result.stderr
    assert "modulus_errors = 3" in result.stdout


def test_moduli_catch_a_lost_edge(tmp_path):
    print("a period of 15 that runs on to 31 counts once")
    path = tmp_path / "moduli.dat"
    moduli = [15, 15, 16, 16]
    modulator_waves(path, [30, 62, 32], moduli)
    result = moduli_run(path)
    assert result.returncode == 0, result.stderr
    assert "modulus_errors = 1" in result.stdout


def test_moduli_count_the_periods_lost_after_fb_stops():
    print("fb stops after its second edge, 70 input cycles at modulus 16 hold two lost periods")
    input_rises = np.arange(200) * INPUT
    fb_rises = np.array([10.5, 40.5]) * INPUT
    end = fb_rises[-1] + 70 * INPUT
    wrong, lost, counted = divider.modulus_errors(input_rises, fb_rises, [30, 32], end)
    assert (wrong, lost, counted) == (0, 2, [30])


def test_moduli_count_no_lost_period_inside_the_last_one():
    input_rises = np.arange(200) * INPUT
    fb_rises = np.array([10.5, 40.5]) * INPUT
    wrong, lost, _ = divider.modulus_errors(input_rises, fb_rises, [30, 32], fb_rises[-1] + 31 * INPUT)
    assert (wrong, lost) == (0, 0)


def test_moduli_lost_when_fb_never_rises(tmp_path):
    print("fb stays low from the release: 100 input cycles at modulus 16 lose three periods")
    path = tmp_path / "moduli.dat"
    modulator_waves(path, [], [16], tail=100)
    table = np.loadtxt(path, skiprows=1)
    table[:, 3] = 0.0
    np.savetxt(path, table, header="time v(tank_p) v(tank_n) v(fb) v(m0) v(m1) v(m2) v(m3) v(m4)", comments="")
    result = moduli_run(path)
    assert result.returncode == 0, result.stderr
    assert "periods = 0" in result.stdout
    assert "modulus_errors = 3" in result.stdout


def test_moduli_give_the_least_and_most_in_either_order(tmp_path):
    for moduli in ([18, 13, 18], [13, 18, 13]):
        path = tmp_path / "moduli.dat"
        modulator_waves(path, [2 * m for m in moduli[:-1]], moduli)
        result = moduli_run(path)
        assert result.returncode == 0, result.stderr
        assert "moduli_min = 13" in result.stdout
        assert "moduli_max = 18" in result.stdout


def test_moduli_fail_on_a_bit_between_levels(tmp_path):
    path = tmp_path / "moduli.dat"
    modulator_waves(path, [30, 32], [15, 16, 15], mid_bit=2)
    result = moduli_run(path)
    assert result.returncode != 0
    assert "neither low nor high" in result.stderr


def test_moduli_fail_outside_the_chain_range(tmp_path):
    path = tmp_path / "moduli.dat"
    modulator_waves(path, [10, 10], [5, 5, 5])
    result = moduli_run(path)
    assert result.returncode != 0
    assert "outside 8 to 31" in result.stderr


def test_moduli_fail_without_five_bits_or_a_file(tmp_path):
    path = tmp_path / "moduli.dat"
    modulator_waves(path, [30, 32], [15, 16, 15])
    assert moduli_run(path, bits=4).returncode != 0
    assert moduli_run(tmp_path / "none.dat").returncode != 0
    path.write_text("time v(tank_p) v(tank_n) v(fb) v(m0) v(m1) v(m2) v(m3) v(m4)\n0 1 1 0 0 0 0 0\n1e-9 1 1 0 x 0 0 0 0\n")
    assert moduli_run(path).returncode != 0


# Differential amplitudes

def amplitude_waves(path, first, second):
    time = np.linspace(0.0, 10e-9, 2001)
    phase = 2 * np.pi * 1.6e9 * time
    with open(path, "w") as handle:
        handle.write("time v(a_p) v(a_n) v(b_p) v(b_n)\n")
        for row in zip(time, 0.9 + first / 2 * np.sin(phase), 0.9 - first / 2 * np.sin(phase),
                       0.8 + second / 2 * np.cos(phase), 0.8 - second / 2 * np.cos(phase)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_amplitudes_give_each_pair_in_either_order(tmp_path):
    print("0.44 V and 0.30 V of differential amplitude, then the pairs swapped")
    path = tmp_path / "swing.dat"
    amplitude_waves(path, 0.44, 0.30)
    result = run("amplitudes", path, 0.5, "v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)")
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.split("\n") if line]
    assert values == pytest.approx([440, 300], abs=1)
    result = run("amplitudes", path, 0.5, "v(b_p)", "v(b_n)", "v(a_p)", "v(a_n)")
    values = [float(line.split("=")[1]) for line in result.stdout.split("\n") if line]
    assert values == pytest.approx([300, 440], abs=1)


def test_amplitudes_keep_the_window(tmp_path):
    print("a swing of 1 V in the first half is left out of a window over the second")
    path = tmp_path / "swing.dat"
    amplitude_waves(path, 0.44, 0.30)
    table = np.loadtxt(path, skiprows=1)
    early = table[:, 0] < 4e-9
    table[early, 1] = 0.9 + 0.5 * np.sign(np.sin(2 * np.pi * 1.6e9 * table[early, 0]))
    np.savetxt(path, table, header="time v(a_p) v(a_n) v(b_p) v(b_n)", comments="")
    result = run("amplitudes", path, 0.5, "v(a_p)", "v(a_n)")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(440, abs=1)
    result = run("amplitudes", path, 0.0, "v(a_p)", "v(a_n)")
    assert float(result.stdout.split("=")[1]) > 600


def test_amplitudes_fail_on_odd_names_a_bad_window_or_a_missing_vector(tmp_path):
    path = tmp_path / "swing.dat"
    amplitude_waves(path, 0.44, 0.30)
    assert run("amplitudes", path, 0.5, "v(a_p)").returncode != 0
    assert run("amplitudes", path, 1.5, "v(a_p)", "v(a_n)").returncode != 0
    assert run("amplitudes", path, 0.5, "v(a_p)", "v(c_n)").returncode != 0
    assert run("amplitudes", tmp_path / "none.dat", 0.5, "v(a_p)", "v(a_n)").returncode != 0
