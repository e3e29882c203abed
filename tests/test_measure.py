"""Conversion gain, harmonic and image rejection on synthetic mixer outputs."""

import numpy as np
import pytest

from model.bins import BinPlan
from model.measure import image_rejection_db, worst
from model.mixer import Quadrature
from model.spectrum import phasor, sine_phasor

PLAN = BinPlan()
START = 30e-9
AMPLITUDE = 0.01


def tone_set():
    return [(AMPLITUDE, PLAN.rf_hz(harmonic, if_bin), 0.0) for _, harmonic, if_bin in PLAN.tones()]


def gain(quadrature, harmonic, if_bin, **kwargs):
    from model.mixer import synthesize
    time, signal = synthesize(PLAN, quadrature, tone_set(), start=START, jitter=0.5, **kwargs)
    frequency = PLAN.rf_hz(harmonic, if_bin)
    output = phasor(time, signal, if_bin * PLAN.bin_hz, START, PLAN.window_s)
    return output / sine_phasor(AMPLITUDE, frequency, 0.0, START)


def measured_hr_db(quadrature, order):
    if_bin = {3: PLAN.third, 5: PLAN.fifth}[order]
    return 20 * np.log10(abs(gain(quadrature, 1, PLAN.wanted)) / abs(gain(quadrature, order, if_bin)))


def test_balanced_weights_reject_third_and_fifth():
    nominal = Quadrature()
    assert measured_hr_db(nominal, 3) == pytest.approx(70.8, abs=0.1)
    assert measured_hr_db(nominal, 5) == pytest.approx(75.2, abs=0.1)


@pytest.mark.parametrize("weights", [(12, 34, 12), (12, 8.5, 12), (24, 17, 24)])
def test_sqrt2_weight_off_by_two_fails(weights):
    wrong = Quadrature(weights=weights)
    hr3 = measured_hr_db(wrong, 3)
    assert hr3 == pytest.approx(wrong.rejection_db(3), abs=0.05)
    assert hr3 < 20


def test_swapped_lo_phase_fails():
    swapped = Quadrature(phases_deg=(-45, 180, 45))
    assert measured_hr_db(swapped, 3) < 10
    nominal = abs(gain(Quadrature(), 1, PLAN.wanted))
    assert abs(gain(swapped, 1, PLAN.wanted)) < 0.1 * nominal


def test_conversion_gain_of_the_weighted_sum():
    # with unit gm*R_F the wanted gain is (2/pi) times the fundamental sum S = 17 + 12 sqrt 2
    assert abs(gain(Quadrature(), 1, PLAN.wanted)) == pytest.approx(2 / np.pi * (17 + 12 * np.sqrt(2)), rel=1e-4)


def quadrature_pair(q_offset_deg):
    i_path = Quadrature()
    q_path = Quadrature(phases_deg=tuple(phase + q_offset_deg for phase in (-45, 0, 45)))
    return gain(i_path, 1, PLAN.wanted), gain(q_path, 1, PLAN.wanted)


def test_q_lagging_reads_high_image_rejection():
    i_gain, q_gain = quadrature_pair(90)
    assert image_rejection_db(i_gain, q_gain) > 60


def test_q_leading_reads_low_image_rejection():
    i_gain, q_gain = quadrature_pair(-90)
    assert image_rejection_db(i_gain, q_gain) < -60


def test_i_and_q_swapped_reads_low():
    i_gain, q_gain = quadrature_pair(90)
    assert image_rejection_db(q_gain, i_gain) < -60


def test_quadrature_error_reads_the_textbook_figure():
    # a 2 degree phase error alone gives IRR = 20 log10(cot(1 degree)) = 35.2 dB
    i_gain, q_gain = quadrature_pair(92)
    assert image_rejection_db(i_gain, q_gain) == pytest.approx(35.16, abs=0.05)


@pytest.mark.parametrize("first, second", [(31.2, 44.0), (44.0, 31.2)])
def test_lower_of_i_and_q_in_both_orders(first, second):
    assert worst(first, second) == 31.2
