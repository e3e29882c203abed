"""Mixer model: folding, trim axes, lattice floor, IIP3 and block data."""

import json
from pathlib import Path

import numpy as np
import pytest

from model.blocks import ORDERS, BlockData, BlockDataError
from model.linearity import amplitude_dbm, cascade_amplitude, iip3_amplitude, odd_coefficients
from model.mixer import Path as MixerPath
from model.mixer import quadrature_conversion, third_residual
from model.statistics import EARLY_STEP, LATE_STEP, Mismatch, figures, lattice_floor_db, trim_statistics
from model.trim import rejection_db, solve

CASES = Path(__file__).parent / "cases"
UNIT_S = 1e-3
SLICE_UNITS = [0.2, 0.4, 0.8, 1.6, 3.2]
IF_HZ = [10.9375e6, 16.40625e6, 27.34375e6]


def ideal_block(early_phase_deg=-45.0, early_gain=1.0, late_phase_deg=45.0):
    """Block data of an ideal 12:17:12 mixer, one unit of 5 fingers = 1 mS, real admittances."""
    def pair(value):
        return [float(np.real(value)), float(np.imag(value))]

    units = {"early": 12 * early_gain, "center": 17, "late": 12}
    phases = {"early": early_phase_deg, "center": 0.0, "late": late_phase_deg}
    edges = {}
    for quadrature, offset in (("i", 0.0), ("q", 90.0)):
        edges[quadrature] = {path: [np.deg2rad(phase + offset), np.deg2rad(phase + offset + 180)]
                             for path, phase in phases.items()}
    record = {
        "corner": "tt",
        "flo_hz": 0.35e9,
        "admittance": {path: {str(n): pair(count * UNIT_S) for n in ORDERS} for path, count in units.items()},
        "slices": {path: [{str(n): pair(step * UNIT_S) for n in ORDERS} for step in SLICE_UNITS]
                   for path in ("early", "late")},
        "slice_current_a": {path: [1e-5 * step for step in SLICE_UNITS] for path in ("early", "late")},
        "edges": edges,
        "edge_time_s": 30e-12,
        "transimpedance": [[frequency, [2000.0, 0.0]] for frequency in IF_HZ + [10.9375e6 + 1]],
        "gm_cubic": {path: [1e-3, -1e-3] for path in units},
        "tia_cubic": [2000.0, -1e6],
    }
    return record


def test_ideal_12_17_12_folding():
    data = BlockData.from_dict(ideal_block())
    result = figures(data, {q: data.paths(q) for q in ("i", "q")}, IF_HZ)
    assert result["hr3_i_db"] == pytest.approx(70.8, abs=0.1)
    assert result["hr5_i_db"] == pytest.approx(75.2, abs=0.1)
    assert result["hr3_q_db"] == pytest.approx(70.8, abs=0.1)
    assert result["irr_db"] > 200


def test_lo_coefficient_matches_the_square_wave():
    path = MixerPath({1: 1.0, 3: 1.0}, 0.0, np.pi)
    assert quadrature_conversion([path], 1) == pytest.approx(2j / np.pi)
    assert quadrature_conversion([path], 3) == pytest.approx(2j / (3 * np.pi))


def codes_for(record):
    data = BlockData.from_dict(record)
    result = solve(third_residual(data.paths("i")), EARLY_STEP, LATE_STEP)
    return result.early - 16, result.late - 16


def test_gain_error_lands_on_its_own_axis():
    early, late = codes_for(ideal_block(early_gain=1.05))
    assert abs(early) >= 2
    assert abs(late) <= 1


def test_phase_swapped_in_sign_moves_the_residual_to_the_other_axis():
    # outer LO phases swapped in sign, so the early path's gain error is trimmed on the late axis
    early, late = codes_for(ideal_block(early_phase_deg=45.0, early_gain=1.05, late_phase_deg=-45.0))
    assert abs(late) >= 2
    assert abs(early) <= 1


def test_cubic_of_known_coefficient_gives_textbook_iip3():
    a1, a3 = 2.0, -0.05
    drive = np.linspace(-1, 1, 41)
    first, third = odd_coefficients(drive, a1 * drive + a3 * drive ** 3)
    assert first == pytest.approx(a1, rel=1e-9)
    assert third == pytest.approx(a3, rel=1e-9)
    assert iip3_amplitude(first, third) == pytest.approx(np.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-9)


def test_cubic_of_a_microampere_drive():
    # a TIA swept over +-150 uA, with a fifth-order bend that must not leak into a3
    a1, a3, a5 = 4000.0, -5e8, -2e16
    drive = np.linspace(-150e-6, 150e-6, 61)
    first, third = odd_coefficients(drive, a1 * drive + a3 * drive ** 3 + a5 * drive ** 5)
    assert first == pytest.approx(a1, rel=1e-6)
    assert third == pytest.approx(a3, rel=1e-6)


def test_intercept_power_and_cascade():
    # 1 V peak into 100 ohm is 5 mW
    assert amplitude_dbm(1.0) == pytest.approx(6.99, abs=0.01)
    # two equal stages behind unit gain lose 3 dB
    assert amplitude_dbm(cascade_amplitude(1.0, 1.0, 1.0)) == pytest.approx(6.99 - 3.01, abs=0.01)


def test_exact_slices_never_worse_than_half_a_lattice_step():
    data = BlockData.from_dict(ideal_block())
    rows = trim_statistics(data, Mismatch(0.05, 0.3e-12, step_errors=False), IF_HZ, draws=200, seed=3)
    assert sum(row["clipped"] for row in rows) == 0
    half_step = abs(EARLY_STEP - LATE_STEP) / 2
    worst = max(max(abs(row["residual_i"]), abs(row["residual_q"])) for row in rows)
    assert worst > half_step
    assert min(row["hr3_post"] for row in rows) >= lattice_floor_db(abs(EARLY_STEP - LATE_STEP)) - 0.3
    assert lattice_floor_db(abs(EARLY_STEP - LATE_STEP)) == pytest.approx(57.1, abs=0.1)


def test_step_errors_cost_rejection():
    data = BlockData.from_dict(ideal_block())
    exact = trim_statistics(data, Mismatch(0.13, 0.3e-12, step_errors=False), IF_HZ, draws=200, seed=3)
    rough = trim_statistics(data, Mismatch(0.13, 0.3e-12, step_errors=True), IF_HZ, draws=200, seed=3)
    assert min(row["hr3_post"] for row in rough) < min(row["hr3_post"] for row in exact)


def test_missing_block_file_fails_clearly(tmp_path):
    with pytest.raises(BlockDataError, match="missing"):
        BlockData.load(tmp_path / "blocks.json")


def test_garbled_block_file_fails_clearly():
    with pytest.raises(BlockDataError, match="not JSON"):
        BlockData.load(CASES / "blocks_garbled.json")


def test_missing_path_fails_clearly():
    record = ideal_block()
    del record["admittance"]["late"]
    with pytest.raises(BlockDataError, match="'late' is missing"):
        BlockData.from_dict(record)


def test_non_numeric_value_fails_clearly():
    record = ideal_block()
    record["admittance"]["early"]["3"] = ["nan", 0.0]
    with pytest.raises(BlockDataError, match="admittance.early.3"):
        BlockData.from_dict(record)


def test_block_data_round_trip(tmp_path):
    data = BlockData.from_dict(ideal_block())
    (tmp_path / "blocks.json").write_text(json.dumps(data.to_dict()))
    again = BlockData.load(tmp_path / "blocks.json")
    assert again.conversion_gain_db("i", IF_HZ[0]) == pytest.approx(data.conversion_gain_db("i", IF_HZ[0]))
    assert rejection_db(third_residual(again.paths("i"))) == pytest.approx(70.8 + 0.0, abs=0.2)
