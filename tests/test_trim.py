"""Trim residual and solver on synthetic mixer outputs."""

import numpy as np
import pytest

from model.bins import BinPlan
from model.mixer import Quadrature, synthesize
from model.spectrum import phasor, sine_phasor
from model.trim import (MID_CODE, refine, rejection_db, residual, solve, step_sensitivity)

PLAN = BinPlan()
START = 25e-9
S = 17 + 12 * np.sqrt(2)
EARLY = step_sensitivity(-45, S)
LATE = step_sensitivity(45, S)
CLOCK = 1 / (8 * PLAN.flo)


def measured_residual(quadrature, lo_delay_s=0.0):
    tones = [(0.01, PLAN.rf_hz(1, PLAN.wanted), 10.0), (0.02, PLAN.rf_hz(3, PLAN.third), -70.0)]
    time, signal = synthesize(PLAN, quadrature, tones, lo_delay_s=lo_delay_s, start=START, jitter=0.5)
    h1 = phasor(time, signal, PLAN.wanted * PLAN.bin_hz, START, PLAN.window_s)
    h3 = phasor(time, signal, PLAN.third * PLAN.bin_hz, START, PLAN.window_s)
    t1 = sine_phasor(*tones[0], START)
    t3 = sine_phasor(*tones[1], START)
    return residual(h1, t1, h3, t3)


def mismatched(offset_deg):
    return Quadrature(phases_deg=tuple(phase + offset_deg for phase in (-45, 0, 45)),
                      gains=(1.035, 0.99, 0.975), phase_errors_deg=(0.4, -0.2, 0.3))


def test_residual_reads_the_rejection():
    sample = mismatched(0)
    assert rejection_db(measured_residual(sample)) == pytest.approx(sample.rejection_db(3), abs=0.02)


@pytest.mark.parametrize("offset", [0, 90], ids=["I", "Q"])
@pytest.mark.parametrize("delay", [150e-12, CLOCK], ids=["150ps", "one_clock"])
def test_lo_delay_gives_the_same_codes(offset, delay):
    reference = solve(measured_residual(mismatched(offset)), EARLY, LATE)
    delayed = solve(measured_residual(mismatched(offset), lo_delay_s=delay), EARLY, LATE)
    assert (delayed.early, delayed.late) == (reference.early, reference.late)
    assert (reference.early, reference.late) != (MID_CODE, MID_CODE)


def test_i_and_q_with_equal_errors_read_equal_residuals():
    assert abs(measured_residual(mismatched(0)) - measured_residual(mismatched(90))) < 1e-6


@pytest.mark.parametrize("axis", ["early", "late"])
@pytest.mark.parametrize("sign", [1, -1])
def test_residual_at_the_pretrim_limit_trims_past_50_db(axis, sign):
    step = EARLY if axis == "early" else LATE
    value = sign * 10 ** (-30 / 20) * step / abs(step)
    result = solve(value, EARLY, LATE)
    assert rejection_db(result.predicted) > 50


def test_clipped_code_is_flagged():
    beyond = 10 ** (-24 / 20) * EARLY / abs(EARLY)
    result = solve(beyond, EARLY, LATE)
    assert result.clipped
    assert result.early in (0, 31)
    assert not solve(0.3 * beyond, EARLY, LATE).clipped


def test_trimmed_sample_passes_55_db_on_the_lattice():
    sample = mismatched(0)
    result = solve(measured_residual(sample), EARLY, LATE)
    trimmed = Quadrature(phases_deg=sample.phases_deg, phase_errors_deg=sample.phase_errors_deg,
                         gains=(sample.gains[0] * (60 + result.early - MID_CODE) / 60, sample.gains[1],
                                sample.gains[2] * (60 + result.late - MID_CODE) / 60))
    assert trimmed.rejection_db(3) > 55


def test_secant_step_corrects_a_frame_error():
    truth_early, truth_late = EARLY * np.exp(0.7j), LATE * np.exp(0.7j)
    before = 0.025 * np.exp(0.4j)
    first = solve(before, EARLY, LATE)
    after = before + (first.early - MID_CODE) * truth_early + (first.late - MID_CODE) * truth_late
    second, factor = refine(before, after, (first.early, first.late), EARLY, LATE)
    final = before + (second.early - MID_CODE) * truth_early + (second.late - MID_CODE) * truth_late
    assert abs(np.angle(factor) - 0.7) < 0.05
    assert rejection_db(final) > rejection_db(after) + 6
    assert rejection_db(final) > 50
