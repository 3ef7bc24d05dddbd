"""Tests of the wake measurement"""

import subprocess
import sys

import numpy as np
import pytest

from model import pump
from model.waves import MeasureError

TIME = np.arange(0, 200e-9, 0.1e-9)
START = 20e-9
RELEASE = 180e-9
HELD = np.full_like(TIME, 0.6)


def step(time, at, rising=True, high=1.2):
    """A logic level that switches at a time, with a 0.1 ns edge."""
    share = np.clip((time - at) / 0.1e-9, 0.0, 1.0)
    return high * (share if rising else 1.0 - share)


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def waves(up_final=100e-6, slew=1.0e6, vtune_slope=0.0, bleed_in_reset=0.0):
    """Up current that ramps from zero at slew (A/s) after en, and vtune that moves at a slope (V/s)."""
    en = step(TIME, START)
    rst = step(TIME, RELEASE, rising=False)
    up = np.clip((TIME - START) * slew, 0.0, up_final)
    vtune = 0.6 + vtune_slope * np.clip(TIME - START, 0.0, None)
    bleed = np.where((TIME > START) & (TIME < RELEASE), bleed_in_reset, 0.0)
    bleed = np.where(TIME > RELEASE + 1e-9, 16e-6, bleed)
    return en, rst, up, bleed, vtune


def test_full_up_current_at_release():
    print("wake: a pump awake long before the release reads 100%")
    en, rst, up, bleed, vtune = waves(slew=1e9)
    share, move, leak = pump.wake(TIME, en, rst, up, bleed, vtune, HELD, 0.6, TIME, np.full_like(TIME, 100e-6))
    assert share == pytest.approx(100.0)
    assert move == pytest.approx(0.0, abs=1e-9)
    assert leak == pytest.approx(0.0, abs=1e-12)


def test_slow_up_current_reads_its_share():
    print("wake: a ramp of 0.25 uA/ns reads 40% of 100 uA after 160 ns")
    en, rst, up, bleed, vtune = waves(slew=0.25e-6 / 1e-9)
    share, _, _ = pump.wake(TIME, en, rst, up, bleed, vtune, HELD, 0.6, TIME, np.full_like(TIME, 100e-6))
    assert share == pytest.approx(40.0, abs=0.1)


def test_vtune_move_keeps_its_sign_and_the_bleed_in_reset_is_seen():
    print("wake: vtune falls 3.2 mV over 160 ns, 2 uA of bleed while in reset")
    en, rst, up, bleed, vtune = waves(slew=1e9, vtune_slope=-20e3, bleed_in_reset=2e-6)
    _, move, leak = pump.wake(TIME, en, rst, up, bleed, vtune, HELD, 0.6, TIME, np.full_like(TIME, 100e-6))
    assert move == pytest.approx(-3.2e-3, rel=0.01)
    assert leak == pytest.approx(2e-6)
    _, move, _ = pump.wake(TIME, en, rst, up, bleed, 1.2 - vtune, 1.2 - HELD, 0.6, TIME, np.full_like(TIME, 100e-6))
    assert move == pytest.approx(3.2e-3, rel=0.01)


def test_vtune_move_counts_from_the_level_that_c1_held():
    print("wake: a 12 mV buffer offset given back after en is no move")
    en, rst, up, bleed, _ = waves(slew=1e9)
    vtune = np.where(TIME < START, 0.612, 0.6 + 0.012 * np.exp(-(TIME - START) / 20e-9))
    _, move, _ = pump.wake(TIME, en, rst, up, bleed, vtune, HELD, 0.6, TIME, np.full_like(TIME, 100e-6))
    assert move == pytest.approx(0.0, abs=1e-5)


def test_release_before_en_is_not_a_wake():
    print("wake: a reset released before en rises fails")
    en = step(TIME, RELEASE)
    rst = step(TIME, START, rising=False)
    with pytest.raises(MeasureError):
        pump.wake(TIME, en, rst, TIME * 0 + 1e-4, TIME * 0, TIME * 0, HELD, 0.6, TIME, TIME * 0 + 1e-4)


def test_reference_run_must_cover_the_release_and_carry_current():
    print("wake: a short or dead reference run fails")
    en, rst, up, bleed, vtune = waves()
    with pytest.raises(MeasureError):
        pump.wake(TIME, en, rst, up, bleed, vtune, HELD, 0.6, TIME[:100], up[:100])
    with pytest.raises(MeasureError):
        pump.wake(TIME, en, rst, up, bleed, vtune, HELD, 0.6, TIME, np.zeros_like(TIME))


def test_command_line_prints_the_figures(tmp_path):
    print("wake: command line on written runs")
    en, rst, up, bleed, vtune = waves(slew=0.5e-6 / 1e-9, vtune_slope=10e3)
    write(tmp_path / "wake.txt", {"time": TIME, "v(en)": en, "v(rst)": rst, "v(vtune)": vtune, "v(cp)": HELD, "iup": up,
                                  "ibleed": bleed})
    write(tmp_path / "awake.txt", {"time": TIME, "iup": np.full_like(TIME, 100e-6)})
    result = subprocess.run([sys.executable, "-m", "model.pump", "wake", str(tmp_path / "wake.txt"),
                             str(tmp_path / "awake.txt"), "0.6"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["up_at_release_pct"]) == pytest.approx(80.0, abs=0.1)
    assert float(figures["wake_vtune_mv"]) == pytest.approx(1.6, rel=0.01)
    assert float(figures["reset_bleed_na"]) == pytest.approx(0.0, abs=1e-6)


def test_command_line_fails_on_a_missing_vector_or_file(tmp_path):
    print("wake: missing ibleed and a missing file fail")
    en, rst, up, bleed, vtune = waves()
    write(tmp_path / "wake.txt", {"time": TIME, "v(en)": en, "v(rst)": rst, "v(vtune)": vtune, "v(cp)": HELD, "iup": up})
    write(tmp_path / "awake.txt", {"time": TIME, "iup": np.full_like(TIME, 100e-6)})
    for paths in ((tmp_path / "wake.txt", tmp_path / "awake.txt"), (tmp_path / "none.txt", tmp_path / "awake.txt")):
        result = subprocess.run([sys.executable, "-m", "model.pump", "wake", *map(str, paths), "0.6"],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "up_at_release_pct" not in result.stdout
