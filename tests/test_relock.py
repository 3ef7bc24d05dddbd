"""Relock model"""

import math
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from model import relock
from model.loop import Filter, ModelError
from model.mash import outputs

PERIOD = 1.0 / relock.REFERENCE
GAIN = 40e6
CURRENT = 100e-6
CENTRE = 3.2e9


def linear_loop(zeta, c1=40e-12):
    """A loop whose frequency error follows y'' + b y' + a y = 0 closely."""
    a = GAIN * CURRENT / (CENTRE * PERIOD * c1)
    b = 2.0 * zeta * math.sqrt(a)
    r1 = b * CENTRE * PERIOD / (GAIN * CURRENT)
    network = relock.Network(Filter(c1=c1, r1=r1, c2=0.5e-12, r3=1e3, c3=0.1e-12))
    vtunes = [0.3, 0.6, 0.9]
    curve = relock.Curve(vtunes, [CENTRE + GAIN * (v - 0.6) for v in vtunes])
    plant = relock.Plant(curve=curve, network=network, pump=relock.Pump(CURRENT, CURRENT, 0.0))
    settings = relock.Settings(integer=16, fraction=0, reset=0.0, wake_cycles=0, release_steps=0, first_modulus=16)
    return plant, settings, a, b


def closed_form_relock(a, b, step, cycles=3000):
    roots = np.roots([1.0, b, a])
    weights = np.linalg.solve(np.array([[1.0, 1.0], roots]), [step, -b * step])
    fine = np.arange(0.0, cycles * PERIOD, PERIOD / 50)
    error = np.real(weights[0] * np.exp(roots[0] * fine) + weights[1] * np.exp(roots[1] * fine))
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (error[1:] + error[:-1]) * PERIOD / 50)])
    at_edges = np.interp(np.arange(cycles + 1) * PERIOD, fine, integral)
    averaged = np.full(cycles + 1, np.inf)
    averaged[64:] = 1e6 * (at_edges[64:] - at_edges[:-64]) / (64 * PERIOD)
    return relock.relock_time(averaged, PERIOD)


@pytest.mark.parametrize("zeta", [1.0, 1.5])
def test_linear_loop_matches_closed_form(zeta):
    print(f"linear loop, damping {zeta}")
    plant, settings, a, b = linear_loop(zeta)
    step = 2000e-6
    start = [0.6 + step * CENTRE / GAIN] * 3
    time, _, _, _ = relock.relock(plant, settings, start)
    expected = closed_form_relock(a, b, step)
    assert time == pytest.approx(expected, rel=0.03)


def test_slow_start_relocks_from_below_too():
    plant, settings, a, b = linear_loop(1.0)
    step = 2000e-6
    time, error, _, _ = relock.relock(plant, settings, [0.6 - step * CENTRE / GAIN] * 3)
    assert error[64] < -300
    assert time == pytest.approx(closed_form_relock(a, b, step), rel=0.03)


def test_averaged_error_of_a_known_offset():
    ratio = 31.25
    phases = ratio * (1 + 25e-6) * np.arange(200)
    error = relock.averaged_error_ppm(phases, ratio)
    assert np.all(np.isinf(error[:64]))
    assert np.allclose(error[64:], 25.0)
    assert np.allclose(relock.averaged_error_ppm(ratio * (1 - 25e-6) * np.arange(200), ratio)[64:], -25.0)


def test_relock_time_is_the_last_exit():
    error = np.zeros(1000)
    error[:64] = np.inf
    error[100] = 12.0
    error[400] = -11.0
    assert relock.relock_time(error, PERIOD) == pytest.approx(401 * PERIOD)


def test_unconfirmed_relock_fails():
    error = np.zeros(500)
    error[:64] = np.inf
    error[400] = 20.0
    with pytest.raises(ModelError):
        relock.relock_time(error, PERIOD)


def test_short_phase_record_fails():
    with pytest.raises(ModelError):
        relock.averaged_error_ppm(np.arange(50.0), 31.25)


def test_worst_start_in_both_orders():
    assert relock.worst_start({"low": 4.1e-6, "high": 3.2e-6}) == ("low", 4.1e-6)
    assert relock.worst_start({"high": 3.2e-6, "low": 4.1e-6}) == ("low", 4.1e-6)
    with pytest.raises(ModelError):
        relock.worst_start({})


def test_charge_shares_over_the_filter():
    elements = Filter(c1=40e-12, r1=32e3, c2=1e-12, r3=33e3, c3=0.6e-12)
    network = relock.Network(elements)
    modes = network.modes([0.5, 0.5, 0.5])
    decays, responses, _, _ = network.step(1e-9)
    modes = [d * m + r * 10e-6 for d, m, r in zip(decays, modes, responses)]
    decays, _, _, _ = network.step(50e-6)
    settled = network.nodes([d * m for d, m in zip(decays, modes)])
    assert np.allclose(settled, 0.5 + 10e-15 / 41.6e-12, atol=1e-7)


def test_curve_follows_its_points_and_extends_straight():
    curve = relock.Curve([0.3, 0.45, 0.6, 0.75, 0.9], [3.10e9, 3.11e9, 3.118e9, 3.124e9, 3.128e9])
    assert curve(0.45) == pytest.approx(3.11e9)
    assert curve.voltage(3.118e9) == pytest.approx(0.6, abs=1e-6)
    assert curve(1.0) - curve(0.9) == pytest.approx(0.1 * curve.gain(0.9))
    assert curve.gain(0.3) > curve.gain(0.9) > 0


@pytest.mark.parametrize("vtunes, frequencies", [
    ([0.3, 0.6], [3.1e9, 3.2e9]),
    ([0.3, 0.6, 0.9], [3.1e9, 3.2e9]),
    ([0.3, 0.6, 0.9], [3.1e9, float("nan"), 3.2e9]),
    ([0.9, 0.6, 0.3], [3.1e9, 3.15e9, 3.2e9]),
    ([0.3, 0.6, 0.9], [3.1e9, 3.2e9, 3.1e9]),
])
def test_garbled_curve_fails(vtunes, frequencies):
    with pytest.raises(ModelError):
        relock.Curve(vtunes, frequencies)


def test_target_outside_the_window_fails():
    curve = relock.Curve([0.3, 0.6, 0.9], [3.1e9, 3.12e9, 3.14e9])
    with pytest.raises(ModelError):
        curve.voltage(3.2e9)


@pytest.mark.parametrize("up, down, bleed", [(0.0, 1e-4, 0.0), (1e-4, -1e-4, 0.0), (1e-4, 1e-4, float("nan"))])
def test_bad_pump_fails(up, down, bleed):
    with pytest.raises(ModelError):
        relock.Pump(up, down, bleed)


def test_missing_filter_file_fails(tmp_path):
    print("relock command on a missing filter file")
    command = [sys.executable, "-m", "model.relock", str(tmp_path / "none.dat"), str(tmp_path / "none.dat"),
               "--integer", "15", "--fraction", "0xA000", "--vtunes", "0.3", "0.6", "0.9",
               "--frequencies", "3.1e9", "3.12e9", "3.14e9", "--up", "1e-4", "--down", "1e-4",
               "--bleed", "-1.5e-5", "--up-boost", "2e-4", "--down-boost", "2e-4", "--bleed-boost", "-3e-5",
               "--reset", "6e-10", "--boost-cycles", "300", "--droop-c1", "1", "--droop-vtune", "1"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "relock_us" not in result.stdout


def test_boost_level_sets_r1_and_currents_in_proportion():
    normal = Filter(c1=40e-12, r1=32e3, c2=1e-12, r3=33e3, c3=0.6e-12)
    boosted = Filter(c1=40e-12, r1=17.6e3, c2=1e-12, r3=33e3, c3=0.6e-12)
    plant, _, _, _ = linear_loop(1.0)
    plant.network = relock.Network(normal)
    plant.boosted_network = relock.Network(boosted)
    plant.pump = relock.Pump(100e-6, 101e-6, -15e-6)
    plant.boosted_pump = relock.Pump(200e-6, 202e-6, -30e-6)
    network, pump = plant.boosted(0.25)
    assert network.elements.r1 == pytest.approx(28.4e3)
    assert (pump.up, pump.down, pump.bleed) == pytest.approx((125e-6, 126.25e-6, -18.75e-6))
    assert plant.boosted(0.0)[1] is plant.pump
    assert plant.boosted(1.0)[0] is plant.boosted_network


@pytest.mark.parametrize("changes", [{"integer": 40}, {"fraction": 70000}, {"reset": -1e-9},
                                     {"steps": 2}, {"release_steps": 20}, {"boost_cycles": -1}])
def test_bad_settings_fail(changes):
    values = dict(integer=15, fraction=0xA000, reset=6e-10)
    values.update(changes)
    with pytest.raises((ModelError, ValueError)):
        relock.Settings(**values)


def locked_loop():
    """The linear loop at its lock voltage, whose feedback edges then land on reference edges."""
    plant, settings, _, _ = linear_loop(1.0)
    return plant, settings, [0.6] * 3


def still(y):
    """A held modulator state with clear residues and carries."""
    return relock.Held((0, 0, 0), 0, 0, 0, y)


def test_held_zero_without_delay_matches_the_reset_start():
    print("wake with a held output of 0 against the start from reset")
    plant, settings, start = locked_loop()
    reset_time, _, _, reset_errors = relock.relock(plant, settings, start, length=10e-6)
    woken = settings.woken(still(0), 0.0, 0)
    assert woken.first_modulus == 16
    time, _, _, errors = relock.relock(plant, woken, start, length=10e-6)
    assert time == reset_time
    assert errors[:20] == reset_errors[:20]


@pytest.mark.parametrize("held", [1, 3])
def test_held_output_moves_the_first_edges_by_whole_input_periods(held):
    print(f"first edges with a held output of {held:+d}")
    plant, settings, start = locked_loop()
    # starve the pump so that the oscillator holds its frequency over the first edges
    plant.pump = relock.Pump(1e-12, 1e-12, 0.0)
    base = settings.woken(still(0), 1e-9, 0)
    moved = settings.woken(still(held), 1e-9, 0)
    assert moved.first_modulus == 16 + held
    _, _, vtunes, base_errors = relock.relock(plant, base, start, length=10e-6)
    _, _, _, errors = relock.relock(plant, moved, start, length=10e-6)

    # three periods run at the held modulus, each input period two oscillator cycles
    quadrature = 2.0 / CENTRE
    assert base_errors[0][1] == pytest.approx(1e-9, abs=1e-12)
    for index, shift in enumerate([1, 2, 3, 3, 3]):
        assert errors[index][1] - base_errors[index][1] == pytest.approx(shift * held * quadrature, abs=1e-12)
    assert relock.first_edge(moved, plant.curve, vtunes[0]) == pytest.approx(errors[0][1], abs=1e-12)


def test_early_first_edge_is_negative():
    plant, settings, _ = locked_loop()
    woken = settings.woken(still(-3), 0.5e-9, 0)
    assert relock.first_edge(woken, plant.curve, 0.6) == pytest.approx(0.5e-9 - 3 * 2.0 / CENTRE, abs=1e-15)


def test_release_delay_moves_the_first_edge_by_itself():
    plant, settings, start = locked_loop()
    plant.pump = relock.Pump(1e-12, 1e-12, 0.0)
    _, _, _, early = relock.relock(plant, settings.woken(still(0), 0.5e-9, 0), start, length=10e-6)
    _, _, _, late = relock.relock(plant, settings.woken(still(0), 1.5e-9, 0), start, length=10e-6)
    assert late[0][1] - early[0][1] == pytest.approx(1e-9, abs=1e-12)
    assert late[5][1] - early[5][1] == pytest.approx(1e-9, abs=1e-12)


def stopped_modulator(steps):
    """The modulator at fraction 0xA000 after some steps, and the state that standby holds."""
    modulator = relock.Mash(0xA000)
    for _ in range(steps):
        modulator.step()
    return modulator, relock.Held.of(modulator)


def test_moduli_after_a_wake_hold_then_follow_the_modulator():
    print("moduli after a wake at fraction 0xA000")
    modulator, held = stopped_modulator(5)
    settings = relock.Settings(integer=15, fraction=0xA000, reset=0.0).woken(held, 0.0, 0)
    moduli = relock._moduli(settings)
    seen = [next(moduli) for _ in range(12)]

    # without a wake phase the modulator carries on where it stopped, one period behind the register
    expected = [15 + held.y] * 3 + [15 + modulator.step() for _ in range(9)]
    assert seen == expected


def test_wake_phase_is_added_to_the_first_step():
    print("moduli after a wake at fraction 0x8000")
    settings = relock.Settings(integer=15, fraction=0x8000, reset=0.0)

    def sequence(wake_phase):
        moduli = relock._moduli(settings.woken(still(0), 0.0, wake_phase))
        return [next(moduli) for _ in range(30)]

    # half a period of wake phase wraps the first addend to zero, so the modulator runs one step behind
    from_reset = [15 + y for y in outputs(0x8000, 28)]
    assert sequence(0) == [15, 15, 15] + from_reset[:-1]
    assert sequence(0x8000) == [15, 15, 15, 15] + from_reset[:-2]


def test_wake_phases_are_reachable_and_spread():
    assert relock.wake_phases(0xA000) == [index * 0x2000 for index in range(8)]
    assert relock.wake_phases(0x8000) == [0, 0x8000]
    assert relock.wake_phases(0x4CCD) == [index * 0x2000 for index in range(8)]
    assert relock.wake_phases(0x4CCD, count=3) == [0, 21845, 43691]
    with pytest.raises(ModelError):
        relock.wake_phases(0xA000, count=0)


def test_held_states_at_the_bench_fraction():
    states = relock.held_states(0xA000)
    assert sorted({state.y for state in states}) == [-2, -1, 0, 1, 2, 3]
    assert len(states) == len(set(states)) == 16
    assert len(relock.held_states(0xA000, per_output=1)) == 6


def test_worst_wake_in_both_orders():
    times = {("standby", 0, 0.0): 4.1e-6, ("standby", 1, 1e-9): 4.4e-6, ("low", 0, 0.0): 4.9e-6}
    assert relock.worst_wake(times, "standby") == ((1, 1e-9), 4.4e-6)
    reordered = dict(reversed(list(times.items())))
    assert relock.worst_wake(reordered, "standby") == ((1, 1e-9), 4.4e-6)
    assert relock.worst_wake({("low", 2, 0.0): 3.0e-6, ("low", 1, 1.5e-9): 3.5e-6}, "low") == ((1, 1.5e-9), 3.5e-6)
    assert relock.worst_wake({("low", 1, 1.5e-9): 3.5e-6, ("low", 2, 0.0): 3.0e-6}, "low") == ((1, 1.5e-9), 3.5e-6)
    with pytest.raises(ModelError):
        relock.worst_wake(times, "high")


@pytest.mark.parametrize("changes", [{"first_modulus": 7}, {"first_modulus": 32}, {"divider_delay": -1e-10},
                                     {"divider_delay": float("nan")}, {"wake_phase": -1}, {"wake_phase": 65536},
                                     {"integer": 28, "held": relock.Held((0, 0, 0), 0, 0, 0, 4)},
                                     {"integer": 10, "held": relock.Held((0, 0, 0), 0, 0, 0, -3)}])
def test_bad_wake_settings_fail(changes):
    values = dict(integer=15, fraction=0xA000, reset=6e-10)
    values.update(changes)
    with pytest.raises(ModelError):
        relock.Settings(**values)


@pytest.mark.parametrize("residues, carries, y", [((0, 0), (0, 0, 0), 0), ((0, 70000, 0), (0, 0, 0), 0),
                                                  ((0, 0, 0), (2, 0, 0), 0), ((0, 0, 0), (0, 0, 0), 5),
                                                  ((0, 0, 0), (0, 0, 0), -4)])
def test_garbled_held_state_fails(residues, carries, y):
    with pytest.raises(ModelError):
        relock.Held(residues, *carries, y)


def test_negative_release_delay_on_the_command_fails(tmp_path):
    command = [sys.executable, "-m", "model.relock", str(tmp_path / "none.dat"), str(tmp_path / "none.dat"),
               "--integer", "15", "--fraction", "0xA000", "--vtunes", "0.3", "0.6", "0.9",
               "--frequencies", "3.1e9", "3.12e9", "3.14e9", "--up", "1e-4", "--down", "1e-4",
               "--bleed", "-1.5e-5", "--up-boost", "2e-4", "--down-boost", "2e-4", "--bleed-boost", "-3e-5",
               "--reset", "6e-10", "--boost-cycles", "300", "--droop-c1", "1", "--droop-vtune", "1",
               "--release-delays", "abc"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "relock_us" not in result.stdout


def wake_plant():
    """A plant like the slow corner's, with boost and a curve that bends over the window."""
    curve = relock.Curve([0.3, 0.45, 0.6, 0.75, 0.9], [3.1147e9, 3.1198e9, 3.1257e9, 3.1316e9, 3.1366e9])
    normal = Filter(c1=44e-12, r1=35.9e3, c2=1.1e-12, r3=33e3, c3=0.6e-12)
    boosted = Filter(c1=44e-12, r1=19.9e3, c2=1.1e-12, r3=33e3, c3=0.6e-12)
    return relock.Plant(curve=curve, network=relock.Network(normal), pump=relock.Pump(98.6e-6, 98.9e-6, -15.0e-6),
                        boosted_network=relock.Network(boosted), boosted_pump=relock.Pump(190e-6, 191e-6, -29e-6),
                        edge_start=30e-15, edge_end=-40e-15)


def wake_cases():
    """Unequal wakes, the last with its first feedback edge so late that the reset covers a reference edge."""
    plant = wake_plant()
    settings = relock.Settings(integer=15, fraction=0xA000, reset=0.875e-9, boost_cycles=300)
    states = relock.held_states(0xA000)
    vlock = relock.lock_voltage(plant.curve, settings.ratio)
    still_zero = [state for state in states if state.y == 0][0]
    cases = [settings.woken(states[0], 0.0, 0), settings.woken(states[11], 1.5e-9, 0x6000),
             settings.woken(states[5], 0.75e-9, 0xE000), settings.woken(still_zero, 9.7e-9, 0x2000)]
    starts = [[0.3] * 3, [0.9] * 3, [0.58, 0.58, 0.56], [vlock] * 3]
    return plant, cases, starts


def references_skipped(errors):
    return np.any(np.diff(np.asarray(errors)[:, 0]) < 0.5 * PERIOD)


def test_sweep_matches_simulate():
    print("sweep against simulate, unequal cases in both orders")
    plant, cases, starts = wake_cases()
    picks = [0, 1, 2, 3, 3, 2, 1, 0]
    cycles = 330
    phases, vtunes, errors = relock.sweep(plant, [cases[index] for index in picks],
                                          [starts[index] for index in picks], cycles)
    assert phases.shape == vtunes.shape == (len(picks), cycles + 1)
    for index in range(len(cases)):
        expected_phases, expected_vtunes, expected_errors = relock.simulate(plant, cases[index], starts[index], cycles)
        expected_errors = np.array(expected_errors)
        for row in (picks.index(index), len(picks) - 1 - picks.index(index)):
            assert np.max(np.abs(phases[row] - expected_phases)) < 1e-9
            assert np.max(np.abs(vtunes[row] - expected_vtunes)) < 1e-12
            assert errors[row].shape == expected_errors.shape
            assert np.max(np.abs(errors[row] - expected_errors)) < 1e-18
        print(f"case {index}: {len(expected_errors)} time errors, {expected_vtunes[-1]:.6f} V at the end")

    # the last case must really meet a reference edge inside the detector's reset at its first edges
    assert references_skipped(errors[3][:3])
    assert not references_skipped(errors[1][:3])


def test_sweep_relock_times_match_relock():
    print("relock times of a sweep against relock()")
    plant, settings, _, _ = linear_loop(1.0)
    starts = [[0.6 + 40e-6 * CENTRE / GAIN] * 3, [0.6 - 25e-6 * CENTRE / GAIN] * 3]
    times, vtunes, errors = relock.relocks(plant, [settings, settings], starts, length=4e-6)
    assert times[0] != times[1]
    for index, start in enumerate(starts):
        time, _, expected_vtunes, expected_errors = relock.relock(plant, settings, start, length=4e-6)
        assert times[index] == time
        assert np.max(np.abs(vtunes[index] - expected_vtunes)) < 1e-12
        assert len(errors[index]) == len(expected_errors)


def test_moduli_table_matches_the_register():
    print("moduli table against the modulator and register")
    settings = relock.Settings(integer=15, fraction=0xA000, reset=0.0)
    states = relock.held_states(0xA000)
    cases = [settings, settings.woken(states[3], 0.0, 0x4000), settings.woken(states[15], 1e-9, 0),
             relock.Settings(integer=20, fraction=0x4CCD, reset=0.0).woken(still(-1), 0.0, 0xE000)]
    table = relock._moduli_table(cases, 40)
    for row, case in zip(table, cases):
        moduli = relock._moduli(case)
        assert list(row) == [next(moduli) for _ in range(40)]


def test_refused_modulus_fails_in_the_sweep_as_in_simulate():
    plant, settings, start = locked_loop()
    low = replace(settings, integer=8, fraction=0xA000)
    with pytest.raises(ValueError):
        relock.simulate(plant, low, start, 50)
    with pytest.raises(ValueError):
        relock.sweep(plant, [low], [start], 50)


@pytest.mark.parametrize("problem", ["differing reset", "missing start", "short start", "no case"])
def test_garbled_sweep_fails(problem):
    plant, cases, starts = wake_cases()
    if problem == "differing reset":
        cases[1] = replace(cases[1], reset=0.5e-9)
    elif problem == "missing start":
        starts = starts[:-1]
    elif problem == "short start":
        starts[2] = [0.6, 0.6]
    else:
        cases, starts = [], []
    with pytest.raises(ModelError):
        relock.sweep(plant, cases, starts, 20)


def test_array_curve_and_steps_match_their_scalar_forms():
    curve = wake_plant().curve
    vtunes = np.array([0.9, 0.1, 0.3, 0.52, 1.2, 0.75])
    assert curve.frequencies(vtunes) == pytest.approx([curve(value) for value in vtunes], rel=1e-15)
    assert curve.frequencies(vtunes[::-1]) == pytest.approx([curve(value) for value in vtunes[::-1]], rel=1e-15)
    network = wake_plant().network
    durations = np.array([0.5e-9, 0.0, 1e-13, 2e-10])
    decays, responses, weights, drift = network.steps(durations)
    for index, duration in enumerate(durations):
        expected = network.step(float(duration))
        assert decays[:, index] == pytest.approx(expected[0], rel=1e-14, abs=0.0)
        assert responses[:, index] == pytest.approx(expected[1], rel=1e-14, abs=1e-40)
        assert weights[:, index] == pytest.approx(expected[2], rel=1e-14, abs=1e-40)
        assert drift[index] == pytest.approx(expected[3], rel=1e-14, abs=1e-40)


def test_sweep_matches_simulate_with_feedback_edges_inside_the_reset():
    print("sweep against simulate with a reset path longer than a feedback period")
    plant, cases, starts = wake_cases()
    cases = [replace(case, reset=12e-9) for case in cases[:2]]
    cycles = 120
    phases, vtunes, errors = relock.sweep(plant, cases, starts[:2], cycles)
    for row, (case, start) in enumerate(zip(cases, starts)):
        expected_phases, expected_vtunes, expected_errors = relock.simulate(plant, case, start, cycles)
        assert np.max(np.abs(phases[row] - expected_phases)) < 1e-9
        assert np.max(np.abs(vtunes[row] - expected_vtunes)) < 1e-12
        assert np.max(np.abs(errors[row] - np.array(expected_errors))) < 1e-18

        # about every other feedback edge falls inside the reset and is not paired
        edges = int((expected_phases[-1] - expected_phases[case.wake_cycles]) // case.ratio)
        print(f"case {row}: {len(expected_errors)} time errors from about {edges} feedback edges")
        assert len(expected_errors) < 0.7 * edges


def test_wake_offset_sets_the_first_two_periods_only():
    print("moduli after a wake with the wake offset at fraction 0xA000")
    modulator, held = stopped_modulator(7)
    assert held.y == -2
    settings = relock.Settings(integer=15, fraction=0xA000, reset=0.0, wake_offset=1).woken(held, 0.0, 0)
    assert settings.first_modulus == 16
    moduli = relock._moduli(settings)
    seen = [next(moduli) for _ in range(12)]

    # the held output still sets the third period
    expected = [16, 16, 15 + held.y] + [15 + modulator.step() for _ in range(9)]
    assert seen == expected


@pytest.mark.parametrize("offsets", [(0, 2), (2, 0)])
def test_wake_offset_moves_the_first_edge_whatever_the_held_output(offsets):
    print(f"first edges with wake offsets {offsets}")
    plant, settings, start = locked_loop()
    plant.pump = relock.Pump(1e-12, 1e-12, 0.0)
    edges = {}
    for offset in offsets:
        for held in (-3, 0, 3):
            woken = replace(settings, wake_offset=offset).woken(still(held), 1e-9, 0)
            assert woken.first_modulus == 16 + offset
            _, _, _, errors = relock.relock(plant, woken, start, length=10e-6)
            edges[offset, held] = errors[0][1]
    quadrature = 2.0 / CENTRE
    for held in (-3, 0, 3):
        assert edges[0, held] == pytest.approx(1e-9, abs=1e-12)
        assert edges[2, held] - edges[0, held] == pytest.approx(2 * quadrature, abs=1e-12)


@pytest.mark.parametrize("changes", [{"integer": 27, "wake_offset": 5}, {"integer": 11, "wake_offset": -4}])
def test_wake_offset_outside_the_divider_fails(changes):
    values = dict(integer=15, fraction=0xA000, reset=6e-10)
    values.update(changes)
    with pytest.raises(ModelError):
        relock.Settings(**values)


def test_garbled_wake_offset_fails():
    result = subprocess.run([sys.executable, "-m", "model.relock", "f.dat", "g.dat", "--integer=15",
                             "--fraction=0xA000", "--vtunes", "0.3", "0.6", "0.9", "--frequencies", "3e9", "3.1e9",
                             "3.2e9", "--up=1e-4", "--down=1e-4", "--bleed=-1.5e-5", "--up-boost=2e-4",
                             "--down-boost=2e-4", "--bleed-boost=-3e-5", "--reset=8e-10", "--boost-cycles=300",
                             "--droop-c1=1", "--droop-vtune=1", "--wake-offset=one"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "'one'" in result.stderr
    assert "relock_us" not in result.stdout


def test_edge_current_spreads_each_edge_over_its_cycles():
    plant, settings, _ = locked_loop()
    plant = replace(plant, edge_start=2e-15, edge_end=-5e-15)
    settings = replace(settings, boost_cycles=300, wake_cycles=16)
    per_cycle = relock.REFERENCE / relock.EDGE_CYCLES
    assert relock.edge_current(plant, settings, 15) == 0.0
    assert relock.edge_current(plant, settings, 16) == pytest.approx(2e-15 * per_cycle)
    assert relock.edge_current(plant, settings, 16 + relock.EDGE_CYCLES) == 0.0
    assert relock.edge_current(plant, settings, 316) == pytest.approx(-5e-15 * per_cycle)
    assert relock.edge_current(plant, settings, 416) == 0.0
    assert relock.edge_current(plant, replace(settings, boost_cycles=0), 316) == 0.0


@pytest.mark.parametrize("charge", [50e-15, -50e-15])
def test_edge_charge_moves_the_frequency_with_its_sign(charge):
    print(f"edge charge of {charge * 1e15:+.0f} fC at the end of boost")
    plant, settings, start = locked_loop()
    settings = replace(settings, boost_cycles=100)
    quiet = relock.simulate(plant, settings, start, 400)[1]
    kicked = relock.simulate(replace(plant, edge_end=charge), settings, start, 400)[1]
    # the charge arrives over cycles 100 to 199 and lifts vtune for a charge into out
    moved = kicked[200] - quiet[200]
    assert np.sign(moved) == np.sign(charge)
    assert 0.1 * abs(charge) / 40e-12 < abs(moved) < 1.5 * abs(charge) / 40e-12
    assert kicked[100] == pytest.approx(quiet[100])
