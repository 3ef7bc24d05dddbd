"""Bank steps and differential nonlinearity"""

import subprocess
import sys

import pytest

from measure.bank import read_caps, steps
from model.waves import MeasureError

UNIT = 9.0e-15
BASE = 120e-15


def ladder(bad_code=None, size=1.0):
    caps = [BASE]
    for code in range(1, 15):
        caps.append(caps[-1] + (size if code == bad_code else 1.0) * UNIT)
    return caps


def test_even_bank_has_no_dnl():
    print("fourteen equal steps")
    deltas, mean, dnl = steps(ladder())
    assert mean == pytest.approx(UNIT)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert len(deltas) == 14


def test_missing_unit_is_one_step():
    print("unit 5 missing")
    _, mean, dnl = steps(ladder(5, 0.0))
    assert mean == pytest.approx(13 * UNIT / 14)
    assert dnl == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("code", [2, 13])
def test_doubled_unit_found_at_either_end(code):
    print(f"unit {code} doubled")
    _, mean, dnl = steps(ladder(code, 2.0))
    assert mean == pytest.approx(15 * UNIT / 14)
    assert dnl == pytest.approx(2 * 14 / 15 - 1, rel=1e-6)


def test_worst_is_picked_in_both_orders():
    print("one step 30% high, another 20% low, in both orders")
    caps = [BASE]
    for size in [1.0, 1.3, 1.0, 0.8] + [1.0] * 10:
        caps.append(caps[-1] + size * UNIT)
    forward = steps(caps)[2]
    caps = [BASE]
    for size in [1.0, 0.8, 1.0, 1.3] + [1.0] * 10:
        caps.append(caps[-1] + size * UNIT)
    backward = steps(caps)[2]
    mean = 14.1 / 14
    assert forward == pytest.approx((1.3 - mean) / mean, rel=1e-6)
    assert backward == pytest.approx(forward, rel=1e-9)


def test_falling_bank_fails():
    print("capacitance falls with code")
    with pytest.raises(MeasureError):
        steps(list(reversed(ladder())))


def test_too_few_codes_fail():
    with pytest.raises(MeasureError):
        steps([BASE, BASE + UNIT])


def test_file_reads_in_order(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text("".join(f"{code} {value:.6e}\n" for code, value in enumerate(ladder())))
    assert read_caps(path) == pytest.approx(ladder(), rel=1e-6)


@pytest.mark.parametrize("text", ["0 1e-13\n2 2e-13\n", "0 1e-13\n1 zero\n", "0 1e-13 5\n", "0 nan\n1 1e-13\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "caps.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_caps(path)


def test_command_line_prints_steps(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text("".join(f"{code} {value:.6e}\n" for code, value in enumerate(ladder(5, 0.0))))
    result = subprocess.run([sys.executable, "-m", "measure.bank", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "step_5_ff = 0\n" in result.stdout
    assert "dnl_lsb = 1\n" in result.stdout


def test_command_line_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.bank", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout
