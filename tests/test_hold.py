"""Standby droop from the hold run"""

import subprocess
import sys

import numpy as np
import pytest

from model.loop import ModelError
from model.relock import droop

TIME = np.linspace(0.0, 20e-6, 1001)


@pytest.mark.parametrize("rate", [0.54, -0.54, 2.0])
def test_known_droop_rate(rate):
    print(f"droop at {rate} V/s")
    value = 0.9 + rate * TIME
    assert droop(TIME, value, 8e-6) * 1e3 == pytest.approx(rate * 10.0, rel=1e-3)


def test_settling_buffer_is_not_taken_for_droop():
    value = 0.9 - 6e-3 * (1 - np.exp(-TIME / 2e-6)) - 0.54 * TIME
    assert droop(TIME, value, 8e-6) * 1e3 == pytest.approx(-6.0 - 5.4, abs=0.05)


def test_too_short_a_run_fails():
    with pytest.raises(ModelError):
        droop(TIME[:20], 0.9 + TIME[:20], 8e-6)


def test_garbled_hold_file_fails(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text(" time v(vtune)\n 0 0.9\n 1e-6 zero\n 2e-6 0.9\n")
    result = subprocess.run([sys.executable, "-m", "model.relock", "droop", str(path), "v(vtune)",
                             "--after", "0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "droop_mv" not in result.stdout


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "hold.dat"
    rows = "\n".join(f" {t:.6e} {0.9 + 0.5 * t:.9f}" for t in TIME)
    path.write_text(" time v(vtune)\n" + rows + "\n")
    result = subprocess.run([sys.executable, "-m", "model.relock", "droop", str(path), "c1",
                             "--after", "8e-6"], capture_output=True, text=True)
    assert result.returncode != 0
