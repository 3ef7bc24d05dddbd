"""Phase-domain loop model"""

import math

import numpy as np
import pytest

from model.loop import Filter, Loop, ModelError, fit_filter, hold_error_ps, step_error_pct

PLAN = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)


def second_order(icp=100e-6):
    # C2 and C3 vanish, so G = Icp Kvco (1 + s R1 C1) / (s^2 C1 N)
    small = Filter(c1=40e-12, r1=32e3, c2=1e-18, r3=1.0, c3=1e-18)
    return Loop(kvco=50e6, icp=icp, ratio=32.0, reference=100e6, filter=small)


def test_second_order_margin_is_the_zero_angle():
    loop = second_order()
    omega = 2 * math.pi * loop.crossover()
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(omega * 32e3 * 40e-12)), abs=0.05)


def test_second_order_crossover_closed_form():
    loop = second_order()
    # |G| = K sqrt(1 + (w tau)^2) / (w^2 C1) with K = Icp Kvco / N, solved for |G| = 1
    k, tau, c1 = 100e-6 * 50e6 / 32.0, 32e3 * 40e-12, 40e-12
    a = (k / c1) ** 2
    omega_squared = (a * tau ** 2 + math.sqrt(a ** 2 * tau ** 4 + 4 * a)) / 2
    assert loop.crossover() == pytest.approx(math.sqrt(omega_squared) / (2 * math.pi), rel=1e-6)


def test_twice_the_current_nearly_doubles_the_crossover():
    low, high = second_order(50e-6).crossover(), second_order(100e-6).crossover()
    assert 1.8 < high / low < 2.05


def test_plan_filter_margin_and_bandwidth():
    loop = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN)
    assert 0.7e6 < loop.crossover() < 0.85e6
    assert 58 < loop.phase_margin() < 66


def test_delay_lowers_the_margin_by_its_angle():
    loop = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN)
    delayed = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN, delay=5e-9)
    expected = 360 * loop.crossover() * 5e-9
    assert loop.phase_margin() - delayed.phase_margin() == pytest.approx(expected, abs=0.01)


def test_error_step_starts_at_the_step_and_settles_with_its_sign():
    loop = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN)
    time = np.linspace(0, 20e-6, 2001)
    for step in (200e-12, -100e-12):
        error = loop.error_step(time, step)
        assert error[0] == pytest.approx(step)
        assert abs(error[-1]) < 1e-3 * abs(step)
        assert np.sign(error[5]) == np.sign(step)


def test_filter_polynomials_match_the_impedance():
    numerator, denominator = PLAN.polynomials()
    frequency = np.logspace(3, 8, 11)
    s = 2j * np.pi * frequency
    assert np.allclose(np.polyval(numerator, s) / np.polyval(denominator, s), PLAN.impedance(frequency), rtol=1e-9)


def test_fit_filter_recovers_known_elements():
    frequency = np.logspace(3, 8, 40)
    guess = Filter(c1=30e-12, r1=40e3, c2=2e-12, r3=20e3, c3=1e-12)
    fitted = fit_filter(frequency, PLAN.input_impedance(frequency), PLAN.impedance(frequency), guess)
    for name in ("c1", "r1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(PLAN, name), rel=1e-3)


def test_fit_filter_refuses_garbled_data():
    frequency = np.logspace(3, 8, 40)
    impedance = PLAN.impedance(frequency)
    impedance[3] = np.nan
    with pytest.raises(ModelError):
        fit_filter(frequency, PLAN.input_impedance(frequency), impedance, PLAN)


def test_loop_refuses_a_missing_gain():
    with pytest.raises(ModelError):
        Loop(kvco=0.0, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN)


def test_hold_error_is_peak_to_peak_of_the_last_cycles():
    errors = np.concatenate([np.full(10, 1e-9), np.linspace(-3e-12, 5e-12, 32)])
    assert hold_error_ps(errors) == pytest.approx(8.0)
    assert hold_error_ps(errors[::-1][:32][::-1]) == pytest.approx(8.0)


def test_hold_error_needs_enough_cycles():
    with pytest.raises(ModelError):
        hold_error_ps(np.zeros(20))


def test_step_error_is_the_worst_difference_in_either_order():
    time = np.linspace(0, 1e-6, 10)
    model = np.linspace(200e-12, 0, 10)
    measured = model.copy()
    measured[4] += 30e-12
    assert step_error_pct(time, measured, model, 200e-12) == pytest.approx(15.0)
    assert step_error_pct(time, model, measured, 200e-12) == pytest.approx(15.0)


def test_step_error_refuses_mismatched_lengths():
    with pytest.raises(ModelError):
        step_error_pct(np.zeros(10), np.zeros(9), np.zeros(10), 200e-12)


def test_worst_margin_picks_the_least_in_either_order():
    from model.margin import worst_margin
    low = Loop(kvco=30e6, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN).phase_margin()
    high = Loop(kvco=90e6, icp=100e-6, ratio=31.25, reference=100e6, filter=PLAN).phase_margin()
    expected = min(low, high)
    for gains in ([30e6, 90e6], [90e6, 30e6]):
        margin, _, _ = worst_margin(gains, 100e-6, 31.25, 100e6, PLAN)
        assert margin == pytest.approx(expected)
    assert low != pytest.approx(high, abs=0.5)


def test_worst_margin_needs_a_gain():
    from model.margin import worst_margin
    with pytest.raises(ModelError):
        worst_margin([], 100e-6, 31.25, 100e6, PLAN)


def test_window_gains_of_a_known_curve_in_any_order():
    from model.margin import window_gains
    vtunes = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    # 35 MHz/V at 0.6 V, falling by 60 MHz/V^2 on each side of it
    frequencies = 3.125e9 + 35e6 * (vtunes - 0.6) - 30e6 * (vtunes - 0.6) ** 2
    expected = 35e6 - 60e6 * (vtunes - 0.6)
    assert np.allclose(window_gains(vtunes, frequencies), expected, rtol=1e-6)
    order = np.array([3, 0, 4, 2, 1])
    assert np.allclose(window_gains(vtunes[order], frequencies[order]), expected[order], rtol=1e-6)


def test_window_gains_refuse_garbled_points():
    from model.margin import window_gains
    with pytest.raises(ModelError):
        window_gains([0.3, 0.6], [3.1e9, 3.12e9])
    with pytest.raises(ModelError):
        window_gains([0.3, 0.6, 0.6], [3.1e9, 3.12e9, 3.13e9])
    with pytest.raises(ModelError):
        window_gains([0.3, 0.6, 0.9], [3.1e9, float("nan"), 3.13e9])
    with pytest.raises(ModelError):
        window_gains([0.3, 0.6, 0.9], [3.1e9, 3.12e9])


def test_loop_delay_adds_half_a_reference_period():
    from model.margin import loop_delay
    assert loop_delay(100e6, 150e-12, 60e-12) == pytest.approx(5.21e-9)
    with pytest.raises(ModelError):
        loop_delay(100e6, -1e-12, 0.0)
    with pytest.raises(ModelError):
        loop_delay(0.0, 0.0, 0.0)


def test_the_least_gain_of_a_window_sets_the_margin():
    from model.margin import worst_margin
    gains = [13e6, 25e6, 40e6, 30e6, 20e6]
    margin, _, gain = worst_margin(gains, 100e-6, 31.25, 100e6, PLAN, delay=5e-9)
    assert gain == 13e6
    assert margin < worst_margin([40e6], 100e-6, 31.25, 100e6, PLAN, delay=5e-9)[0]
