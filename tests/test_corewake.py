"""Tests of the oscillator core wake measurement"""

import math
import subprocess
import sys

import numpy as np
import pytest

from measure import corewake
from model.waves import MeasureError

FREQUENCY = 3.125e9
AMPLITUDE = 0.7
TAIL = 4e-3
WAKE = 5e-9
RELEASE = 160e-9
TIME = np.arange(0, WAKE + RELEASE + 6e-9, 1e-12)
REFERENCE_TIME = np.arange(0, WAKE + RELEASE + 6e-9, 1e-12)


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def reference():
    """A tank awake from the start at full amplitude, with tail ripple at twice its frequency."""
    en = np.full_like(REFERENCE_TIME, 1.2)
    vd = AMPLITUDE * np.cos(2 * math.pi * FREQUENCY * REFERENCE_TIME)
    tail = TAIL * (1 + 0.1 * np.cos(4 * math.pi * FREQUENCY * REFERENCE_TIME))
    return en, vd, tail


def woken(seed=1e-6, growth=2e-9, shortfall=0.0, recovery=50e-9, offset_ppm=0.0):
    """A tank that grows from seed after en rises, its tail recovering from a shortfall."""
    en = 1.2 * np.clip((TIME - WAKE) / 0.1e-9, 0.0, 1.0)
    after = np.clip(TIME - WAKE, 0.0, None)
    envelope = AMPLITUDE * np.minimum(1.0, seed * np.exp(after / growth))
    envelope = np.where(TIME < WAKE, 0.0, envelope)
    frequency = FREQUENCY * (1 + offset_ppm * 1e-6)
    vd = envelope * np.sin(2 * math.pi * frequency * after)
    tail = TAIL * (1 - shortfall * np.exp(-after / recovery)) * (1 + 0.1 * np.cos(4 * math.pi * frequency * after))
    tail = np.where(TIME < WAKE, 1e-9, tail)
    return en, vd, tail


def measure(en, vd, tail, reference_time=REFERENCE_TIME, reference_run=None):
    if reference_run is None:
        reference_run = reference()
    return corewake.wake(TIME, en, vd, tail, reference_time, *reference_run, 0.6, RELEASE, 10e-9)


def test_a_full_wake_matches_the_run_that_never_slept():
    print("corewake: a tank at full current and frequency reads 100% and 0 ppm")
    figures = measure(*woken())
    assert figures["tail_at_release_pct"] == pytest.approx(100.0, abs=0.02)
    assert figures["freq_at_release_ppm"] == pytest.approx(0.0, abs=2.0)
    assert figures["amplitude_at_release_pct"] == pytest.approx(100.0, abs=0.5)
    assert figures["tail_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["frequency_ghz"] == pytest.approx(3.125, rel=1e-6)


def test_a_starved_tail_reads_its_share_at_the_release():
    print("corewake: half the tail missing at en, recovering over 50 ns, reads 97.96%")
    figures = measure(*woken(shortfall=0.5))
    expected = 100 * (1 - 0.5 * math.exp(-RELEASE / 50e-9))
    assert figures["tail_at_release_pct"] == pytest.approx(expected, abs=0.05)
    figures = measure(*woken(shortfall=0.5, recovery=1e-3))
    assert figures["tail_at_release_pct"] == pytest.approx(50.0, abs=0.05)


def test_frequency_offset_keeps_its_sign():
    print("corewake: a tank 150 ppm fast and one 150 ppm slow")
    assert measure(*woken(offset_ppm=150))["freq_at_release_ppm"] == pytest.approx(150, abs=3)
    assert measure(*woken(offset_ppm=-150))["freq_at_release_ppm"] == pytest.approx(-150, abs=3)


@pytest.mark.parametrize("growth", [1e-9, 2e-9])
def test_start_time_of_a_known_growth(growth):
    print(f"corewake: growth of {growth * 1e9:g} ns from 1 uV")
    expected = growth * math.log(0.9 / 1e-6)
    figures = measure(*woken(growth=growth))
    assert figures["start_ns"] == pytest.approx(expected * 1e9, abs=0.2)


def test_start_counts_from_the_amplitude_at_the_release():
    print("corewake: a tank that settles at half the swing starts when it reaches 90% of that half")
    en, vd, tail = woken()
    figures = measure(en, 0.5 * vd, tail)
    assert figures["amplitude_at_release_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["start_ns"] == pytest.approx(2 * math.log(0.9 / 1e-6), abs=0.2)


def test_a_tank_that_never_starts_fails():
    print("corewake: a tank that stays at 1 uV fails")
    with pytest.raises(MeasureError):
        measure(*woken(seed=1e-6, growth=1.0))


def test_en_that_never_rises_or_never_falls_fails():
    print("corewake: en held low or high fails")
    en, vd, tail = woken()
    with pytest.raises(MeasureError):
        measure(np.zeros_like(TIME), vd, tail)
    with pytest.raises(MeasureError):
        measure(np.full_like(TIME, 1.2), vd, tail)


def test_a_short_or_sleeping_reference_fails():
    print("corewake: a reference run cut before the release window or with en low fails")
    en, vd, tail = woken()
    reference_en, reference_vd, reference_tail = reference()
    short = REFERENCE_TIME < WAKE + RELEASE
    with pytest.raises(MeasureError):
        measure(en, vd, tail, REFERENCE_TIME[short],
                (reference_en[short], reference_vd[short], reference_tail[short]))
    sleeping = np.where(REFERENCE_TIME < 2e-9, 0.0, reference_en)
    with pytest.raises(MeasureError):
        measure(en, vd, tail, REFERENCE_TIME, (sleeping, reference_vd, reference_tail))


def test_reference_is_read_over_the_release_window():
    print("corewake: a reference 1000 ppm fast before the release window reads 0 ppm at the release")
    en, vd, tail = woken()
    early = REFERENCE_TIME < WAKE + RELEASE - 10e-9
    phase = 2 * math.pi * FREQUENCY * np.where(early, 1.001 * REFERENCE_TIME, REFERENCE_TIME)
    drifting = AMPLITUDE * np.cos(phase)
    reference_en, _, reference_tail = reference()
    figures = measure(en, vd, tail, REFERENCE_TIME, (reference_en, drifting, reference_tail))
    assert figures["freq_at_release_ppm"] == pytest.approx(0.0, abs=2.0)


def test_a_wake_run_that_ends_early_fails():
    print("corewake: a wake run cut before the release window fails")
    en, vd, tail = woken()
    short = TIME < WAKE + RELEASE
    with pytest.raises(MeasureError):
        corewake.wake(TIME[short], en[short], vd[short], tail[short], REFERENCE_TIME, *reference(),
                      0.6, RELEASE, 10e-9)


def test_command_line_prints_the_figures(tmp_path):
    print("corewake: command line on written runs")
    en, vd, tail = woken(shortfall=0.5, recovery=1e-3, offset_ppm=100)
    reference_en, reference_vd, reference_tail = reference()
    write(tmp_path / "wake.txt", {"time": TIME[::4], "vd": vd[::4], "v(en)": en[::4], "itail": tail[::4]})
    write(tmp_path / "awake.txt", {"time": REFERENCE_TIME[::4], "vd": reference_vd[::4], "v(en)": reference_en[::4],
                                   "itail": reference_tail[::4]})
    result = subprocess.run([sys.executable, "-m", "measure.corewake", str(tmp_path / "wake.txt"),
                             str(tmp_path / "awake.txt"), "--level", "0.6", "--release", "160e-9"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["tail_at_release_pct"]) == pytest.approx(50.0, abs=0.1)
    assert float(figures["freq_at_release_ppm"]) == pytest.approx(100, abs=5)
    assert float(figures["start_ns"]) == pytest.approx(2 * math.log(0.9 / 1e-6), abs=0.2)


def test_command_line_fails_on_a_missing_vector_or_garbled_file(tmp_path):
    print("corewake: a missing itail, a garbled line and a missing file fail")
    en, vd, tail = woken()
    reference_en, reference_vd, reference_tail = reference()
    write(tmp_path / "awake.txt", {"time": REFERENCE_TIME[::8], "vd": reference_vd[::8], "v(en)": reference_en[::8],
                                   "itail": reference_tail[::8]})
    write(tmp_path / "noitail.txt", {"time": TIME[::8], "vd": vd[::8], "v(en)": en[::8]})
    write(tmp_path / "garbled.txt", {"time": TIME[::8], "vd": vd[::8], "v(en)": en[::8], "itail": tail[::8]})
    with open(tmp_path / "garbled.txt", "a") as handle:
        handle.write("1.0 0.5 nan-ish\n")
    for wake in ("noitail.txt", "garbled.txt", "none.txt"):
        result = subprocess.run([sys.executable, "-m", "measure.corewake", str(tmp_path / wake),
                                 str(tmp_path / "awake.txt"), "--level", "0.6", "--release", "160e-9"],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "tail_at_release_pct" not in result.stdout
