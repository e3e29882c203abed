"""Behavioural mixer against figures worked out by hand."""

import numpy as np
import pytest

from model.mixer import Quadrature, conversion_gain_db, path_noise_folding, source_folding


def test_17_to_12_rejection():
    nominal = Quadrature()
    assert nominal.rejection_db(3) == pytest.approx(70.8, abs=0.1)
    assert nominal.rejection_db(5) == pytest.approx(75.2, abs=0.1)


def test_classic_sqrt2_weights_cancel_exactly():
    exact = Quadrature(weights=(1, np.sqrt(2), 1))
    assert exact.rejection_db(3) > 250


def test_conversion_gain_budget():
    # S = 33.97 units of 0.29 mS into 2 kohm with eta = 0.9 gives about 21 dB
    assert conversion_gain_db(17 + 12 * np.sqrt(2), 0.29e-3, 2000, 0.9) == pytest.approx(21.1, abs=0.1)


def test_path_noise_keeps_its_power_through_a_square_wave():
    assert path_noise_folding(max_order=2001) == pytest.approx(1.0, abs=1e-3)


def test_source_noise_folds_less_than_path_noise():
    # the third and fifth bands are rejected for the common source noise
    assert source_folding(Quadrature(), max_order=2001) < path_noise_folding(max_order=2001)
