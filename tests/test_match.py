"""Tests of the pump matching measurement"""

import subprocess
import sys

import numpy as np
import pytest

from model import pump
from model.waves import MeasureError

LEVEL = np.round(np.arange(0.2, 1.0001, 0.05), 3)


def sweeps(up, dn, bleed=15e-6):
    """Currents pushed into out with up alone, down alone and both off."""
    off = np.full_like(LEVEL, -bleed)
    return off + up, off - dn, off


def write(path, level, pushed):
    with open(path, "w") as handle:
        handle.write("v-sweep i(vout)\n")
        for row in zip(level, pushed):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_equal_currents_match():
    print("match: equal currents give zero")
    pushed_up, pushed_dn, pushed_off = sweeps(np.full_like(LEVEL, 100e-6), np.full_like(LEVEL, 100e-6))
    assert pump.match(LEVEL, pushed_up, LEVEL, pushed_dn, LEVEL, pushed_off, 0.3, 0.9) == pytest.approx(0.0, abs=1e-9)


def test_worst_inside_the_window_with_its_sign_in_either_order():
    print("match: 3% high at 0.3 V beats 2% low at 0.9 V, and the sign follows up")
    up = np.full_like(LEVEL, 100e-6)
    dn = np.full_like(LEVEL, 100e-6)
    up[LEVEL == 0.3] = 103e-6
    dn[LEVEL == 0.9] = 102e-6
    up[LEVEL == 0.2] = 150e-6
    pushed = sweeps(up, dn)
    assert pump.match(LEVEL, pushed[0], LEVEL, pushed[1], LEVEL, pushed[2], 0.3, 0.9) == pytest.approx(300 / 101.5)
    pushed = sweeps(dn, up)
    assert pump.match(LEVEL, pushed[0], LEVEL, pushed[1], LEVEL, pushed[2], 0.3, 0.9) == pytest.approx(-300 / 101.5)


def test_the_bleed_does_not_count_as_mismatch():
    print("match: a 30 uA bleed leaves equal currents matched")
    pushed = sweeps(np.full_like(LEVEL, 100e-6), np.full_like(LEVEL, 100e-6), bleed=30e-6)
    assert pump.match(LEVEL, pushed[0], LEVEL, pushed[1], LEVEL, pushed[2], 0.3, 0.9) == pytest.approx(0.0, abs=1e-9)


def test_sweeps_with_other_levels_fail():
    print("match: sweeps of different levels fail")
    pushed = sweeps(np.full_like(LEVEL, 100e-6), np.full_like(LEVEL, 100e-6))
    with pytest.raises(MeasureError):
        pump.match(LEVEL, pushed[0], LEVEL + 0.01, pushed[1], LEVEL, pushed[2], 0.3, 0.9)
    with pytest.raises(MeasureError):
        pump.match(LEVEL, pushed[0], LEVEL[:-1], pushed[1][:-1], LEVEL, pushed[2], 0.3, 0.9)


def test_command_line_prints_mismatch(tmp_path):
    print("match: command line, up 2% high")
    pushed = sweeps(np.full_like(LEVEL, 102e-6), np.full_like(LEVEL, 100e-6))
    paths = []
    for name, values in zip(("up", "dn", "off"), pushed):
        write(tmp_path / f"{name}.txt", LEVEL, values)
        paths.append(str(tmp_path / f"{name}.txt"))
    result = subprocess.run([sys.executable, "-m", "model.pump", "match", *paths, "0.3", "0.9"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"mismatch_pct = {200 / 101:.4g}"


def test_command_line_fails_on_a_garbled_or_missing_sweep(tmp_path):
    print("match: garbled and missing sweeps fail")
    pushed = sweeps(np.full_like(LEVEL, 100e-6), np.full_like(LEVEL, 100e-6))
    for name, values in zip(("up", "dn"), pushed):
        write(tmp_path / f"{name}.txt", LEVEL, values)
    (tmp_path / "off.txt").write_text("v-sweep i(vout)\n0.2 x\n0.3 1e-6\n0.4 1e-6\n")
    for last in ("off.txt", "none.txt"):
        result = subprocess.run([sys.executable, "-m", "model.pump", "match", str(tmp_path / "up.txt"),
                                 str(tmp_path / "dn.txt"), str(tmp_path / last), "0.3", "0.9"],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "mismatch_pct" not in result.stdout
