"""Fractional spur model"""

import numpy as np
import pytest

from model import relock, spur
from model.loop import Filter, ModelError

SAMPLES = np.arange(4096)


@pytest.mark.parametrize("amplitude, level", [(0.01, -46.02), (0.02, -40.0), (0.002, -60.0)])
def test_pure_tone_level(amplitude, level):
    print(f"tone of {amplitude} rad")
    phase = amplitude * np.sin(2 * np.pi * 16 * SAMPLES / SAMPLES.size + 0.3)
    assert spur.tone_dbc(phase, 16) == pytest.approx(level, abs=0.05)


def test_tone_beside_a_drift_and_another_line():
    phase = 0.01 * np.cos(2 * np.pi * 64 * SAMPLES / SAMPLES.size) + 1e-4 * SAMPLES \
        + 0.05 * np.sin(2 * np.pi * 16 * SAMPLES / SAMPLES.size)
    assert spur.tone_dbc(phase, 64) == pytest.approx(-46.02, abs=0.1)
    assert spur.tone_dbc(phase, 16) == pytest.approx(-32.04, abs=0.1)


def test_output_phase_is_half_the_oscillator():
    ratio = 31.25
    phases = ratio * np.arange(8) + np.array([0, 0.01, 0, -0.01, 0, 0.01, 0, -0.01])
    assert np.allclose(spur.output_phase(phases, ratio), np.pi * np.array([0, 0.01, 0, -0.01, 0, 0.01, 0, -0.01]))


@pytest.mark.parametrize("phase, periods", [
    (np.zeros(8), 1),
    (np.zeros(4096), 0),
    (np.zeros(4096), 2048),
    (np.full(4096, np.nan), 16),
])
def test_garbled_record_fails(phase, periods):
    with pytest.raises(ModelError):
        spur.tone_dbc(phase, periods)


def test_integer_ratio_has_no_fractional_spur():
    network = relock.Network(Filter(c1=40e-12, r1=32e3, c2=1e-12, r3=33e3, c3=0.6e-12))
    curve = relock.Curve([0.3, 0.6, 0.9], [3.0e9, 3.012e9, 3.024e9])
    plant = relock.Plant(curve=curve, network=network, pump=relock.Pump(1e-4, 1e-4, -1.5e-5))
    with pytest.raises(ModelError):
        spur.spur_dbc(plant, 15, 0, 6e-10, 1.5e-9)
