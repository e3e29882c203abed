"""Figures of a chain run with the wanted tone alone."""

import numpy as np
import pytest

from model.bins import BinPlan
from model.chain import SETTLE_S, ChainRun, WantedRun

PLAN = BinPlan()


def run(leak_third=0.0, leak_fifth=0.0, gain=10.0, outputs=("vi", "vq"), points=30001):
    time = np.linspace(0, SETTLE_S + PLAN.window_s, points)
    rf_hz = PLAN.rf_hz(1, PLAN.wanted)
    vectors = {"vrf": 0.01 * np.sin(2 * np.pi * rf_hz * time)}
    for index, output in enumerate(outputs):
        shift = index * np.pi / 2
        wanted = 0.01 * gain * np.sin(2 * np.pi * PLAN.wanted * PLAN.bin_hz * time - shift)
        third = 0.01 * gain * leak_third * np.cos(2 * np.pi * PLAN.third * PLAN.bin_hz * time)
        fifth = 0.01 * gain * leak_fifth * np.cos(2 * np.pi * PLAN.fifth * PLAN.bin_hz * time)
        vectors[output] = wanted + third + fifth
    return WantedRun(time, vectors)


def test_gain_and_floors_read_their_known_values():
    figures = run(leak_third=1e-4, leak_fifth=1e-3).figures()
    assert figures["cg_i_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["floor3_i_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["floor5_q_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["floor_db"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("third, fifth", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_floor_takes_the_worse_bin_in_both_orders(third, fifth):
    assert run(leak_third=third, leak_fifth=fifth).figures()["floor_db"] == pytest.approx(60.0, abs=0.1)


def test_one_output_gives_cg_db():
    figures = run(outputs=("vi",), gain=5.0).figures()
    assert figures["cg_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert "cg_q_db" not in figures


def test_missing_rf_tone_fails():
    time = np.linspace(0, SETTLE_S + PLAN.window_s, 3001)
    with pytest.raises(ValueError, match="missing at the pins"):
        WantedRun(time, {"vrf": np.zeros_like(time), "vi": np.ones_like(time)})


def test_missing_output_fails():
    time = np.linspace(0, SETTLE_S + PLAN.window_s, 3001)
    rf = np.sin(2 * np.pi * PLAN.rf_hz(1, PLAN.wanted) * time)
    with pytest.raises(ValueError, match="no output"):
        WantedRun(time, {"vrf": rf})


def chain(leak_low=0.0, leak_high=0.0, points=40001):
    time = np.linspace(0, SETTLE_S + PLAN.window_s, points)
    vectors = {"vrf": np.zeros_like(time), "psupply": np.full_like(time, 15e-3)}
    for _, harmonic, if_bin in PLAN.tones():
        vectors["vrf"] += 0.01 * np.sin(2 * np.pi * PLAN.rf_hz(harmonic, if_bin) * time)
    low, high = PLAN.guard
    for index, output in enumerate(("vi", "vq")):
        shift = index * np.pi / 2
        wanted = 0.1 * np.sin(2 * np.pi * PLAN.wanted * PLAN.bin_hz * time - shift)
        harmonics = 1e-3 * np.sin(2 * np.pi * PLAN.third * PLAN.bin_hz * time)
        harmonics += 1e-3 * np.sin(2 * np.pi * PLAN.fifth * PLAN.bin_hz * time)
        guard = 0.1 * leak_low * np.cos(2 * np.pi * low * PLAN.bin_hz * time)
        guard += 0.1 * leak_high * np.cos(2 * np.pi * high * PLAN.bin_hz * time)
        vectors[output] = wanted + harmonics + guard
    return ChainRun(time, vectors)


def test_guard_bins_are_empty_of_tones():
    tone_bins = {if_bin for _, _, if_bin in PLAN.tones()}
    assert PLAN.guard == (1, 4)
    assert not tone_bins & set(PLAN.guard)


def test_chain_floor_reads_the_guard_bins_and_ignores_the_tones():
    figures = chain(leak_low=1e-4).figures()
    assert figures["floor_i_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["floor_q_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["hr3_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["floor_db"] > figures["hr3_db"] + 30


@pytest.mark.parametrize("low, high", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_chain_floor_takes_the_worse_guard_bin_in_both_orders(low, high):
    assert chain(leak_low=low, leak_high=high).figures()["floor_db"] == pytest.approx(60.0, abs=0.1)


def test_chain_floor_of_a_clean_run_is_deep():
    assert chain().figures()["floor_db"] > 150
