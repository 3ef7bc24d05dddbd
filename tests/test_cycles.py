"""Reference cycles of the loop started in lock"""

import numpy as np
import pytest

from model.cycles import balance_sign_errors, charges, count_errors, modulus_at, sign_errors
from model.loop import ModelError

INPUT_PERIOD = 625e-12


def divider_run(moduli):
    """Feedback edges of a divider whose modulus k sets the period from edge k+1 to k+2."""
    periods = [16] + list(moduli)
    edges = np.concatenate([[0.0], np.cumsum(periods)]) * INPUT_PERIOD + 1e-12
    inputs = np.arange(0, sum(periods) + 1) * INPUT_PERIOD
    return edges, inputs


def test_divider_that_follows_the_modulus_has_no_error():
    moduli = [15, 17, 12, 20, 16]
    edges, inputs = divider_run(moduli)
    errors, counts = count_errors(edges, inputs, moduli)
    assert errors == 0
    assert counts[:5] == moduli


def test_one_short_period_is_one_error():
    moduli = [15, 17, 12, 20, 16]
    edges, inputs = divider_run([15, 17, 11, 20, 16])
    errors, _ = count_errors(edges, inputs, moduli)
    assert errors == 1


def test_a_period_taken_one_cycle_early_is_caught():
    moduli = [15, 17, 12, 20, 16]
    edges, inputs = divider_run(moduli)
    # the same run judged against the modulus one period late
    errors, _ = count_errors(edges, inputs, [16] + moduli)
    assert errors >= 3


def test_too_few_periods_fail():
    with pytest.raises(ModelError):
        count_errors([0.0, 1e-8], np.arange(10) * INPUT_PERIOD, [16])


def test_charge_of_a_known_current():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where((time % 10e-9) < 1e-9, 100e-6, 0.0) - 15e-6
    delivered = charges(time, current, [25e-9, 55e-9], 10e-9)
    assert np.allclose(delivered, 100e-6 * 1e-9 - 15e-6 * 10e-9, rtol=1e-3)


def test_charge_past_the_waveform_fails():
    time = np.linspace(0, 20e-9, 101)
    with pytest.raises(ModelError):
        charges(time, np.zeros_like(time), [18e-9], 10e-9)


def test_later_edges_must_bring_more_charge():
    errors = np.array([-1.2e-9, -1.8e-9, -1.3e-9, -1.7e-9])
    right = np.array([2e-15, -4e-15, 1e-15, -3e-15])
    assert sign_errors(errors, right, 20e-12) == (0, 3)
    assert sign_errors(errors, -right, 20e-12) == (3, 3)


def test_one_wrong_change_is_one_error():
    errors = np.array([0.0, 100e-12, 300e-12, 200e-12])
    delivered = np.array([0.0, 10e-15, 5e-15, 20e-15])
    assert sign_errors(errors, delivered, 20e-12) == (2, 3)


def test_small_moves_are_not_judged():
    errors = np.array([-1.5e-9, -1.505e-9, -1.2e-9])
    delivered = np.array([-1e-15, 1e-15, 1e-15])
    assert sign_errors(errors, delivered, 20e-12) == (1, 1)


def test_sign_errors_refuse_unpaired_input():
    with pytest.raises(ModelError):
        sign_errors(np.zeros(3), np.zeros(2), 20e-12)


def test_signs_against_a_balance_point():
    errors = np.array([-1.2e-9, -1.8e-9, -1.3e-9, -1.7e-9])
    right = np.array([2e-15, -2e-15, 1e-15, -1e-15])
    assert balance_sign_errors(errors, -1.5e-9, right, 20e-12) == 0
    assert balance_sign_errors(errors, -1.5e-9, -right, 20e-12) == 4


def test_modulus_read_from_bits():
    time = np.array([0.0, 1e-9, 2e-9])
    # 0b10011 = 19 at 0.5 ns
    bits = [np.full(3, 1.2 if (19 >> weight) & 1 else 0.0) for weight in range(5)]
    assert list(modulus_at(time, bits, [0.5e-9], 0.6)) == [19]


def test_first_edge_and_buffer_delay():
    from model.loop_start import buffer_delay, first_edge_after
    from model.waves import MeasureError
    inputs = np.array([2e-9, 12e-9, 22e-9])
    outputs = inputs + 150e-12
    assert buffer_delay(inputs, outputs, 2e-9) == pytest.approx(150e-12)
    # a missed first edge pairs with nothing, and a later edge keeps its own delay
    assert buffer_delay(inputs, np.array([12.2e-9, 22.2e-9]), 2e-9) == pytest.approx(200e-12)
    with pytest.raises(MeasureError):
        buffer_delay(outputs, inputs, 2e-9)
    assert first_edge_after(outputs, 10e-9) == pytest.approx(12.15e-9)
    with pytest.raises(MeasureError):
        first_edge_after(outputs, 30e-9)
