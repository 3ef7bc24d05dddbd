"""Detector time errors of a settling run"""

import numpy as np
import pytest

from model.loop import Filter, Loop, ModelError
from model.settle import compare, time_errors

PERIOD = 10e-9
REFERENCE = np.arange(20) * PERIOD + 2e-9


def test_late_feedback_is_a_positive_error():
    times, errors = time_errors(REFERENCE, REFERENCE + 150e-12, PERIOD)
    assert np.allclose(errors, 150e-12)
    assert np.allclose(times, REFERENCE)


def test_swapped_edges_change_the_sign():
    _, errors = time_errors(REFERENCE + 150e-12, REFERENCE, PERIOD)
    assert np.allclose(errors, -150e-12)


def test_errors_follow_each_cycle():
    offsets = np.linspace(-1.5e-9, 0.4e-9, REFERENCE.size)
    _, errors = time_errors(REFERENCE, REFERENCE + offsets, PERIOD)
    assert np.allclose(errors, offsets)


def test_missing_feedback_cycle_fails():
    feedback = np.delete(REFERENCE + 100e-12, 7)
    with pytest.raises(ModelError):
        time_errors(REFERENCE, feedback, PERIOD)


def test_no_edges_fail():
    with pytest.raises(ModelError):
        time_errors(REFERENCE, np.array([]), PERIOD)


def test_model_run_compares_to_itself():
    loop = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6,
                filter=Filter(40e-12, 32e3, 1e-12, 33e3, 0.6e-12))
    times = np.arange(300) * PERIOD
    balance = -1.5e-9
    errors = balance + loop.error_step(times, 200e-12)
    figures = compare(times, errors, loop)
    assert figures["step_ps"] == pytest.approx(200.0, abs=0.5)
    assert figures["final_error_ps"] == pytest.approx(-1500.0, abs=0.5)
    assert figures["step_error_pct"] < 0.5
    assert figures["hold_error_ps"] < 2.0


def test_a_slower_loop_misses_the_model():
    loop = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6,
                filter=Filter(40e-12, 32e3, 1e-12, 33e3, 0.6e-12))
    slow = Loop(kvco=25e6, icp=100e-6, ratio=31.25, reference=100e6,
                filter=Filter(40e-12, 32e3, 1e-12, 33e3, 0.6e-12))
    times = np.arange(300) * PERIOD
    errors = slow.error_step(times, 200e-12)
    assert compare(times, errors, loop)["step_error_pct"] > 10


def test_a_run_without_a_step_fails():
    loop = Loop(kvco=50e6, icp=100e-6, ratio=31.25, reference=100e6,
                filter=Filter(40e-12, 32e3, 1e-12, 33e3, 0.6e-12))
    times = np.arange(100) * PERIOD
    with pytest.raises(ModelError):
        compare(times, np.full(100, -1.5e-9), loop)


def test_quantization_follows_the_periods():
    from model.loop_run import quantization
    period = 640e-12
    counts = [15, 16, 16, 15]
    edges = np.concatenate([[0.0], np.cumsum(counts)]) * period + 1e-12
    inputs = np.arange(0, sum(counts) + 1) * period
    shift = quantization(edges, inputs, 15.5, period)
    assert np.allclose(shift / period, [0.0, -0.5, 0.0, 0.5, 0.0])
    # a late feedback edge from a long period leads the grid less, not more
    counts = [16, 15, 15, 16]
    edges = np.concatenate([[0.0], np.cumsum(counts)]) * period + 1e-12
    assert np.allclose(quantization(edges, inputs, 15.5, period) / period, [0.0, 0.5, 0.0, -0.5, 0.0])


def test_quantization_refuses_a_period_out_of_range():
    from model.loop_run import quantization
    period = 640e-12
    edges = np.array([0.0, 40 * period]) + 1e-12
    with pytest.raises(ModelError):
        quantization(edges, np.arange(0, 41) * period, 15.5, period)


def test_drift_reads_a_ramp_over_the_last_microsecond():
    from model.settle import drift_ps
    times = np.arange(400) * PERIOD
    ripple = 2e-12 * np.where(np.arange(400) % 2, 1.0, -1.0)
    # flat for 3 us, then 6 ps later over the last microsecond
    ramp = np.clip(times - 3e-6, 0, None) * 6e-6
    assert drift_ps(times, -1.5e-9 + ripple + ramp) == pytest.approx(6.0, abs=0.2)
    assert drift_ps(times, -1.5e-9 + ripple - ramp) == pytest.approx(-6.0, abs=0.2)
    assert abs(drift_ps(times, -1.5e-9 + ripple)) < 0.2


def test_drift_needs_a_long_enough_run():
    from model.settle import drift_ps
    times = np.arange(50) * PERIOD
    with pytest.raises(ModelError):
        drift_ps(times, np.zeros(50))
    with pytest.raises(ModelError):
        drift_ps(np.arange(400) * PERIOD, np.zeros(399))


def _divider_run(phase_cycles, count=40, step=50e-12):
    times = np.arange(0.0, count * PERIOD, step)
    return times, np.full_like(times, phase_cycles)


def test_feedback_delay_reads_the_buffer():
    from model.settle import feedback_delays
    times, phase = _divider_run(0.0)
    offset = -0.4
    divider = (np.arange(0, 40) - offset) * PERIOD
    jitter = 2e-12 * np.where(np.arange(divider.size) % 2, 1.0, -1.0)
    edges, delays = feedback_delays(times, phase, divider + 120e-12 + jitter, 1 / PERIOD, 31.25, offset)
    assert np.allclose(edges, divider[:edges.size], atol=1e-15)
    assert np.mean(delays) == pytest.approx(120e-12, abs=0.2e-12)
    assert np.ptp(delays) == pytest.approx(4e-12, abs=0.1e-12)


def test_feedback_delay_divides_the_oscillator_phase():
    from model.settle import feedback_delays
    # 0.3125 oscillator cycles ahead is a hundredth of a feedback cycle, 100 ps earlier
    times, phase = _divider_run(0.3125)
    divider = np.arange(1, 40) * PERIOD
    _, delays = feedback_delays(times, phase, divider + 120e-12, 1 / PERIOD, 31.25, 0.0)
    assert np.mean(delays) == pytest.approx(220e-12, abs=0.2e-12)


def test_feedback_edge_before_its_divider_edge_fails():
    from model.settle import feedback_delays
    times, phase = _divider_run(0.0)
    divider = np.arange(1, 40) * PERIOD
    with pytest.raises(ModelError):
        feedback_delays(times, phase, divider - 30e-12, 1 / PERIOD, 31.25, 0.0)


def test_feedback_delay_needs_every_edge_and_a_paired_phase():
    from model.settle import feedback_delays
    times, phase = _divider_run(0.0)
    divider = np.arange(1, 40) * PERIOD + 120e-12
    with pytest.raises(ModelError):
        feedback_delays(times, phase, np.delete(divider, 12), 1 / PERIOD, 31.25, 0.0)
    with pytest.raises(ModelError):
        feedback_delays(times, phase[:-1], divider, 1 / PERIOD, 31.25, 0.0)
