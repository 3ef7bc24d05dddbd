"""Length of the whole-loop run from the model"""

import math
import subprocess
import sys

import numpy as np
import pytest

from model.loop import Filter, Loop, ModelError
from model.loop_plan import run_length, settled_time

PERIOD = 10e-9


def second_order():
    # C2 and C3 vanish, so E(s) = s / (s^2 + 2 zeta wn s + wn^2) for a unit step
    small = Filter(c1=40e-12, r1=32e3, c2=1e-18, r3=1.0, c3=1e-18)
    return Loop(kvco=50e6, icp=100e-6, ratio=32.0, reference=100e6, filter=small)


def closed_form(time, step):
    # poles of s^2 + K R1 s + K / C1, with K = Icp Kvco / N; the unit step's error is
    # (r1 exp(r1 t) - r2 exp(r2 t)) / (r1 - r2)
    gain = 100e-6 * 50e6 / 32.0
    r1, r2 = np.roots([1.0, gain * 32e3, gain / 40e-12]).astype(complex)
    return step * ((r1 * np.exp(r1 * time) - r2 * np.exp(r2 * time)) / (r1 - r2)).real


def test_settled_time_matches_the_closed_form():
    loop = second_order()
    times = np.arange(0.0, 20e-6, PERIOD)
    for bar in (2e-12, 10e-12):
        residual = np.abs(closed_form(times, 200e-12))
        expected = times[np.nonzero(residual >= bar)[0][-1] + 1]
        assert settled_time(loop, 200e-12, bar) == pytest.approx(expected, abs=1.5 * PERIOD)


def test_a_tighter_bar_or_larger_step_settles_later():
    loop = second_order()
    base = settled_time(loop, 100e-12, 10e-12)
    assert settled_time(loop, 100e-12, 5e-12) > base
    assert settled_time(loop, 200e-12, 10e-12) > base
    # the response is linear: twice the step against twice the bar is the same time
    assert settled_time(loop, 200e-12, 20e-12) == pytest.approx(base, abs=1e-12)


def test_run_length_adds_the_hold_window_in_whole_cycles():
    loop = second_order()
    settled = settled_time(loop, 150e-12, 20e-12)
    length = run_length(loop, 150e-12, 20e-12, count=32)
    assert length == pytest.approx((math.ceil(settled / PERIOD - 1e-9) + 32) * PERIOD)
    assert run_length(loop, 150e-12, 20e-12, count=16) == pytest.approx(length - 16 * PERIOD)


def test_a_step_within_the_bar_needs_only_the_window():
    assert settled_time(second_order(), 10e-12, 20e-12) == 0.0


def test_refuses_a_zero_step_or_bar():
    with pytest.raises(ModelError):
        settled_time(second_order(), 0.0, 20e-12)
    with pytest.raises(ModelError):
        settled_time(second_order(), 100e-12, -1e-12)


@pytest.mark.parametrize("text", [None, "frequency zinr\n1e3 oops\n"])
def test_command_fails_on_a_missing_or_garbled_filter(tmp_path, text):
    path = tmp_path / "filter.dat"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "model.loop_plan", str(path), "--kvco", "40e6",
                             "--icp", "110e-6", "--ratio", "31.25", "--step", "150e-12", "--bar", "20e-12"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "loop_plan:" in result.stderr
