"""Plant model and result reader of the logic testbench"""

import json
import math
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic"))

import plant  # noqa: E402
import run  # noqa: E402


def say(message):
    print(f"test_logic_plant: {message}", flush=True)


def linear_band(coarse, medium):
    return 3.6e9 - 46e6 * coarse - 10e6 * medium


def test_frequency_at_known_points():
    say("tank frequency against the LC formula and the plan's steps")
    expected = 1.0 / (2.0 * math.pi * math.sqrt(1.6e-9 * 1.2317e-12))
    assert plant.frequency(0, 0, 0.6) == pytest.approx(expected, rel=1e-9)
    coarse_step = plant.frequency(6, 7, 0.6) - plant.frequency(7, 7, 0.6)
    medium_step = plant.frequency(6, 7, 0.6) - plant.frequency(6, 8, 0.6)
    gain = plant.local_gain(6, 7, 0.6)
    assert 40e6 < coarse_step < 52e6
    assert 8e6 < medium_step < 12e6
    assert 36e6 < gain < 44e6
    assert plant.frequency(0, 0, 0.9) == pytest.approx(3.60e9, rel=0.01)
    assert plant.frequency(15, 14, 0.3) == pytest.approx(2.75e9, rel=0.01)
    assert plant.local_gain(6, 7, 0.6, gain=1.25) == pytest.approx(1.25 * gain, rel=0.02)


def test_frequency_refuses_bad_input():
    say("tank frequency with codes out of range or garbled")
    for coarse, medium, vtune in ((16, 0, 0.6), (0, 15, 0.6), (-1, 0, 0.6), ("3", 0, 0.6), (0, 0, float("nan"))):
        with pytest.raises((ValueError, TypeError)):
            plant.frequency(coarse, medium, vtune)


def test_target():
    say("target frequency of a divider setting")
    assert plant.target(16, 0) == pytest.approx(3.2e9)
    assert plant.target(15, 0x4CCD) == pytest.approx(2e8 * (15 + 0x4CCD / 65536))
    for integer, fraction in ((0, 0), (32, 0), (15, 65536), (15, -1)):
        with pytest.raises(ValueError):
            plant.target(integer, fraction)


def test_band_rule_picks_the_nearer_medium_code_both_ways():
    say("band rule on a linear tank, nearer code above and below")
    assert plant.band_search(linear_band, 3.200e9) == (7, 8)
    assert plant.band_search(linear_band, 3.207e9) == (7, 7)
    assert plant.band_search(linear_band, 3.60e9) is None
    assert plant.band_search(linear_band, 2.0e9) == (15, 14)


def test_lock_voltage_and_gain():
    say("lock voltage by bisection")
    goal = plant.frequency(6, 7, 0.52)
    assert plant.lock_voltage(6, 7, goal) == pytest.approx(0.52, abs=1e-6)
    with pytest.raises(ValueError):
        plant.lock_voltage(6, 7, plant.frequency(6, 7, 0.95))


def test_product_error_signs():
    say("gain-current product against nominal")
    assert plant.product_error(40e6, 4) == pytest.approx(0.0)
    assert plant.product_error(30e6, 7) == pytest.approx(0.05)
    assert plant.product_error(50e6, 2) == pytest.approx(50 * 11 / 600 - 1)
    assert plant.product_error(30e6, 0) < -0.25
    with pytest.raises(ValueError):
        plant.product_error(40e6, 8)


def test_phase_difference_both_orders():
    say("phase difference folded into half a cycle")
    assert plant.phase_difference(0.9, 0.1) == pytest.approx(0.2)
    assert plant.phase_difference(0.1, 0.9) == pytest.approx(-0.2)
    assert plant.phase_difference(0.25, 0.5) == pytest.approx(0.25)
    for first, second in ((1.5, 0.1), (0.1, -0.2), (float("nan"), 0.1)):
        with pytest.raises(ValueError):
            plant.phase_difference(first, second)


def test_result_reader(tmp_path):
    say("bench results: complete, missing, garbled and incomplete")
    good = tmp_path / "good.json"
    complete = {"failures": 2, "cases": 19, "cold_start_us": 454.0, "wake_lock_us": 4.59,
                "first_edge_ns": 3.05, "misses": ["a", "b"]}
    good.write_text(json.dumps(complete))
    assert run.read_figures(good)["failures"] == 2
    assert run.read_figures(good)["first_edge_ns"] == pytest.approx(3.05)
    for name in ("wake_lock_us", "first_edge_ns"):
        short = tmp_path / f"no_{name}.json"
        short.write_text(json.dumps({key: value for key, value in complete.items() if key != name}))
        with pytest.raises(ValueError, match=name):
            run.read_figures(short)
    with pytest.raises(ValueError):
        run.read_figures(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"failures\": 0, \"cases\"")
    with pytest.raises(ValueError):
        run.read_figures(garbled)
    incomplete = tmp_path / "incomplete.json"
    incomplete.write_text(json.dumps({**complete, "cold_start_us": None}))
    with pytest.raises(ValueError):
        run.read_figures(incomplete)


def test_worst_offset_both_orders():
    say("worst first edge against the balance, in both orders")
    assert plant.worst_offset([1.2, 1.9], 1.53) == pytest.approx(0.37)
    assert plant.worst_offset([1.9, 1.2], 1.53) == pytest.approx(0.37)
    assert plant.worst_offset([1.0, 1.7], 1.53) == pytest.approx(-0.53)
    assert plant.worst_offset([1.7, 1.0], 1.53) == pytest.approx(-0.53)
    assert plant.worst_offset([-1.522, -0.939], 1.53) == pytest.approx(-3.052)
    assert plant.worst_offset([-0.939, -1.522], 1.53) == pytest.approx(-3.052)
    for values in ([], [1.0, float("nan")], [1.0, "1.5"], [True]):
        with pytest.raises(ValueError):
            plant.worst_offset(values, 1.53)


def test_relock_time():
    say("plant relock from the last unsettled reference edge")
    assert plant.relock_time(2_000_000.0, 2_004_290) == pytest.approx(4.3)
    assert plant.relock_time(2_000_000.0, 2_000_000) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        plant.relock_time(2_000_000.0, 1_999_990)
    for wake, unsettled in ((float("nan"), 2_000_000), (2_000_000.0, None), (2_000_000.0, "2000100")):
        with pytest.raises(ValueError):
            plant.relock_time(wake, unsettled)
