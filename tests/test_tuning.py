"""Tuning measurements"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import tuning
from model.waves import MeasureError

INDUCTANCE = 1.6e-9
FIXED = 1.2e-12
VARACTOR = 50e-15


def coarse_cap(code):
    return 0.1e-12 + code * 47e-15


def medium_cap(code):
    return 0.02e-12 + min(code, 14) * 10e-15


def caps():
    return {"coarse": {code: coarse_cap(code) for code in range(16)},
            "medium": {code: medium_cap(code) for code in range(16)}}


def frequency(coarse, medium, vtune):
    total = FIXED - VARACTOR * vtune + coarse_cap(coarse) + medium_cap(medium)
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * total))


def run(coarse, medium, vtune, role="fit", file="none"):
    return {"role": role, "coarse": coarse, "medium": medium, "vtune": vtune,
            "file": file, "frequency": frequency(coarse, medium, vtune)}


def corner_runs():
    runs = [run(coarse, medium, vtune) for coarse, medium in ((0, 0), (15, 15)) for vtune in (0.3, 0.9)]
    runs += [run(8, 7, vtune) for vtune in (0.45, 0.6, 0.75)]
    return runs


def write_wave(path, time, positive, negative, current):
    with open(path, "w") as handle:
        handle.write("time v(tank_p) v(tank_n) i(vtank)\n")
        for row in zip(time, positive, negative, current):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def tank_wave(path, hertz, amplitude=0.4, current=4e-3, length=6e-9, step=2e-12):
    time = np.arange(0, length, step)
    swing = amplitude * np.sin(2 * math.pi * hertz * time)
    write_wave(path, time, 1.2 + swing, 1.2 - swing, np.full_like(time, -current))


# Capacitance to frequency

def test_fit_recovers_the_inductance_and_predicts_a_middle_code():
    print("fitting a known tank")
    fit = tuning.Fit(caps(), corner_runs())
    assert fit.inductance() == pytest.approx(INDUCTANCE, rel=1e-6)
    assert float(fit.frequency(3, 11, 0.6)) == pytest.approx(frequency(3, 11, 0.6), rel=1e-6)
    assert fit.worst_residual_pct < 1e-6


def bent_frequency(coarse, medium, vtune):
    bank = coarse_cap(coarse) + medium_cap(medium)
    total = FIXED - VARACTOR * vtune + bank
    inverse_square = (2 * math.pi) ** 2 * INDUCTANCE * total * (1 + 0.3 * bank / 1e-12)
    return inverse_square ** -0.5


def test_fit_follows_a_bent_map_at_codes_it_has_not_seen():
    print("fitting a bent capacitance map")
    runs = []
    for coarse, medium, voltages in ((8, 7, (0.3, 0.45, 0.6, 0.75, 0.9)), (0, 0, (0.3, 0.6, 0.9)), (15, 15, (0.3, 0.6, 0.9))):
        for vtune in voltages:
            runs.append(dict(run(coarse, medium, vtune), frequency=bent_frequency(coarse, medium, vtune)))
    fit = tuning.Fit(caps(), runs)
    assert fit.bend > 0
    for coarse, medium, vtune in ((4, 10, 0.6), (12, 2, 0.3), (5, 9, 0.75)):
        assert float(fit.frequency(coarse, medium, vtune)) == pytest.approx(bent_frequency(coarse, medium, vtune), rel=2e-4)


def test_fit_leaves_check_runs_out():
    runs = corner_runs() + [dict(run(8, 7, 0.6, role="check"), frequency=1e9)]
    fit = tuning.Fit(caps(), runs)
    assert float(fit.frequency(8, 7, 0.6)) == pytest.approx(frequency(8, 7, 0.6), rel=1e-6)


def test_fit_refuses_a_single_bank_setting_or_vtune():
    with pytest.raises(MeasureError):
        tuning.Fit(caps(), [run(0, 0, 0.3), run(0, 0, 0.9)])
    with pytest.raises(MeasureError):
        tuning.Fit(caps(), [run(0, 0, 0.3), run(15, 15, 0.3)])


def test_fit_refuses_a_bank_that_raises_the_frequency():
    runs = corner_runs()
    for item in runs:
        item["frequency"] = frequency(15 - item["coarse"], 15 - item["medium"], item["vtune"])
    with pytest.raises(MeasureError):
        tuning.Fit(caps(), runs)


def test_fit_refuses_vtune_outside_the_runs():
    fit = tuning.Fit(caps(), corner_runs())
    with pytest.raises(MeasureError):
        fit.frequency(8, 7, 1.0)


# Bands

def test_overlap_of_known_ranges_in_both_orders():
    assert tuning.overlap_pct((1.0, 3.0), (2.0, 5.0)) == pytest.approx(50.0)
    assert tuning.overlap_pct((2.0, 5.0), (1.0, 3.0)) == pytest.approx(50.0)
    assert tuning.overlap_pct((1.0, 2.0), (3.0, 4.0)) == pytest.approx(-100.0)


def test_overlap_refuses_a_band_of_zero_width():
    with pytest.raises(MeasureError):
        tuning.overlap_pct((1.0, 1.0), (0.5, 2.0))


def test_overlaps_of_a_known_tank():
    fit = tuning.Fit(caps(), corner_runs())
    medium, coarse = tuning.overlaps(fit)
    # varactor span 30 fF against a 10 fF medium step
    assert medium == pytest.approx(100 * 20 / 30, abs=3)
    # medium span 140 fF plus 30 fF against a 47 fF coarse step
    assert coarse == pytest.approx(100 * (170 - 47) / 170, abs=3)


def test_extremes_come_from_the_end_codes():
    fit = tuning.Fit(caps(), corner_runs())
    low, high = tuning.extremes(fit)
    assert low == pytest.approx(frequency(15, 15, 0.3), rel=1e-6)
    assert high == pytest.approx(frequency(0, 0, 0.9), rel=1e-6)


def test_centre_band_puts_the_target_nearest_vmid():
    fit = tuning.Fit(caps(), corner_runs())
    target = frequency(6, 9, 0.6)
    coarse, medium, vtune = tuning.centre_band(fit, target)
    assert vtune == pytest.approx(0.6, abs=0.02)
    assert float(fit.frequency(coarse, medium, 0.6)) == pytest.approx(target, rel=2e-3)


def test_centre_band_prefers_the_nearer_of_two_bands():
    fit = tuning.Fit(caps(), corner_runs())
    for vtune in (0.55, 0.65):
        target = frequency(6, 9, vtune)
        coarse, medium, found = tuning.centre_band(fit, target)
        assert abs(found - 0.6) <= abs(vtune - 0.6) + 1e-3


def test_centre_band_follows_the_search_order():
    fit = tuning.Fit(caps(), corner_runs())
    target = frequency(5, 7, 0.6)
    coarse, medium, vtune = tuning.centre_band(fit, target)
    assert (coarse, medium) == (5, 7)
    assert vtune == pytest.approx(0.6, abs=1e-3)


def test_bands_report_keeps_given_codes():
    lines = tuning.bands_report(caps(), corner_runs(), codes=(5, 9))
    assert "code_coarse = 5" in lines and "code_medium = 9" in lines
    with pytest.raises(MeasureError):
        tuning.bands_report(caps(), corner_runs(), codes=(0, 0))


def test_centre_band_fails_outside_the_range():
    fit = tuning.Fit(caps(), corner_runs())
    with pytest.raises(MeasureError):
        tuning.centre_band(fit, 10e9)


# Gain

def test_gain_from_the_window_runs():
    runs = [run(6, 9, vtune) for vtune in (0.3, 0.45, 0.6, 0.75, 0.9)]
    slopes = tuning.gain(runs, 6, 9)
    expected = (frequency(6, 9, 0.75) - frequency(6, 9, 0.45)) / 0.3
    assert slopes["vmid"] == pytest.approx(expected, rel=1e-9)
    assert slopes["vmid"] > 0
    assert slopes["vhi"] > slopes["vlo"]


def test_gain_needs_every_window_run():
    runs = [run(6, 9, vtune) for vtune in (0.3, 0.45, 0.75, 0.9)]
    with pytest.raises(MeasureError):
        tuning.gain(runs, 6, 9)


# Waveforms

def test_frequency_and_swing_of_a_known_wave(tmp_path):
    print("measuring a 3.1 GHz tank wave")
    path = tmp_path / "wave.txt"
    tank_wave(path, 3.1e9, amplitude=0.4, current=4.5e-3)
    assert tuning.run_frequency(str(path)) == pytest.approx(3.1e9, rel=1e-4)
    result = tuning.swing(str(path))
    assert result["amplitude_mv"] == pytest.approx(800, rel=0.01)
    assert result["tank_mean_v"] == pytest.approx(1.2, abs=0.01)
    assert result["tank_peak_v"] == pytest.approx(1.6, abs=0.01)
    assert result["tank_current_ma"] == pytest.approx(4.5, rel=1e-3)


def test_startup_of_a_growing_wave(tmp_path):
    path = tmp_path / "startup.txt"
    time = np.arange(0, 20e-9, 2e-12)
    envelope = 0.4 / (1 + (0.4 / 0.005 - 1) * np.exp(-time / 0.5e-9))
    swing = envelope * np.sin(2 * math.pi * 3e9 * time)
    write_wave(path, time, 1.2 + swing, 1.2 - swing, np.full_like(time, -4e-3))
    start, amplitude = tuning.startup_ns(str(path))
    # logistic growth reaches half its final value at tau ln(79)
    assert start == pytest.approx(0.5 * math.log(79), abs=0.1)
    assert amplitude == pytest.approx(800, rel=0.02)


def test_startup_fails_without_oscillation(tmp_path):
    path = tmp_path / "dead.txt"
    time = np.arange(0, 10e-9, 2e-12)
    write_wave(path, time, np.full_like(time, 1.2), np.full_like(time, 1.2), np.zeros_like(time))
    with pytest.raises(MeasureError):
        tuning.startup_ns(str(path))


# Inputs

def test_caps_file_round_trip_and_faults(tmp_path):
    path = tmp_path / "caps.txt"
    lines = [f"{bank} {code} {value!r}" for bank in ("coarse", "medium") for code, value in caps()[bank].items()]
    path.write_text("\n".join(lines) + "\n")
    assert tuning.read_caps(str(path))["coarse"][15] == pytest.approx(coarse_cap(15))
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        tuning.read_caps(str(path))
    path.write_text("\n".join(lines + ["coarse x 1e-15"]) + "\n")
    with pytest.raises(MeasureError):
        tuning.read_caps(str(path))
    with pytest.raises(MeasureError):
        tuning.read_caps(str(tmp_path / "missing.txt"))


def test_runs_file_faults(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("fit 0 0 0.3\n")
    with pytest.raises(MeasureError):
        tuning.read_runs(str(path))
    path.write_text("")
    with pytest.raises(MeasureError):
        tuning.read_runs(str(path))


def test_command_line_fails_on_a_garbled_wave(tmp_path):
    print("running the command line on a garbled file")
    path = tmp_path / "garbled.txt"
    path.write_text("time v(tank_p) v(tank_n) i(vtank)\n0 1 1\n1 x 1 0\n")
    result = subprocess.run([sys.executable, "-m", "model.tuning", "swing", str(path)],
                            capture_output=True, text=True, cwd=pathlib.Path(__file__).parents[1])
    assert result.returncode != 0
    assert "tuning:" in result.stderr


# Drawn against schematic

def test_medium_shift_of_a_known_load():
    print("reference bank 2 fF lighter at code 0 and 6 fF lighter at code 14")
    fit = tuning.Fit(caps(), corner_runs())
    reference = [medium_cap(code) - (2e-15 if code < 7 else 6e-15 if code == 14 else 4e-15) for code in range(15)]
    shifts = tuning.medium_shift(fit, reference, 8)
    for code, extra in ((0, 2e-15), (7, 4e-15), (14, 6e-15)):
        total = FIXED - VARACTOR * 0.6 + coarse_cap(8) + medium_cap(code)
        expected = -0.5 * frequency(8, code, 0.6) * extra / total
        assert shifts[code] == pytest.approx(expected, rel=0.01)
    assert shifts[14] < shifts[7] < shifts[0] < 0


def test_medium_shift_of_a_lighter_drawn_bank_is_positive():
    fit = tuning.Fit(caps(), corner_runs())
    reference = [medium_cap(code) + 3e-15 for code in range(15)]
    shifts = tuning.medium_shift(fit, reference, 8)
    assert all(shift > 0 for shift in shifts.values())


def test_medium_shift_refuses_a_short_reference():
    fit = tuning.Fit(caps(), corner_runs())
    with pytest.raises(MeasureError):
        tuning.medium_shift(fit, [medium_cap(code) for code in range(10)], 8)
