"""Single-bin DFT against signals with known answers."""

import numpy as np
import pytest

from model.bins import BinPlan
from model.spectrum import phasor, sine_phasor
from model.waveform import WaveformError

PLAN = BinPlan()


def uneven_time(start, length, points=30001, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return start + np.concatenate(([0.0], np.cumsum(steps))) * length / np.sum(steps)


def test_amplitude_and_phase_of_a_sine():
    start = 17e-9
    time = uneven_time(start, PLAN.window_s)
    frequency = 2 * PLAN.bin_hz
    values = 0.37 * np.cos(2 * np.pi * frequency * (time - start) + 0.6)
    result = phasor(time, values, frequency, start, PLAN.window_s)
    assert abs(result) == pytest.approx(0.37, rel=1e-5)
    assert np.angle(result) == pytest.approx(0.6, abs=1e-5)


def test_other_bins_do_not_leak():
    start = 0.0
    time = uneven_time(start, PLAN.window_s)
    values = np.cos(2 * np.pi * 3 * PLAN.bin_hz * time) + 0.5 * np.cos(2 * np.pi * 5 * PLAN.bin_hz * time)
    assert abs(phasor(time, values, 2 * PLAN.bin_hz, start, PLAN.window_s)) < 1e-5


def test_sine_source_phasor_matches_the_dft():
    start = 40e-9
    time = uneven_time(0.0, start + PLAN.window_s, points=200001)
    frequency = PLAN.rf_hz(1, 2)
    values = 0.01 * np.sin(2 * np.pi * frequency * time + np.deg2rad(30))
    measured = phasor(time, values, frequency, start, PLAN.window_s)
    expected = sine_phasor(0.01, frequency, 30, start)
    assert abs(measured - expected) < 1e-4 * 0.01


def test_window_outside_the_data_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(WaveformError):
        phasor(time, np.zeros_like(time), PLAN.bin_hz, 0.0, PLAN.window_s)
