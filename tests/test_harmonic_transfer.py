"""Switched quadrature model: known answers and a time-domain reference."""

import numpy as np
import pytest

from model.blocks import BlockDataError
from model.harmonic_transfer import Response, ResponseError, SummingNode, SwitchedPath, conversion, residual, toeplitz
from model.mixer import Path, quadrature_conversion
from model.switched_blocks import SwitchedBlocks
from tests.switched_reference import periodic_output

FLO = 0.35e9
BIN = FLO / 64
SAMPLES = 1024
WEIGHTS = (12 / 17 * 1e-3, 1e-3, 12 / 17 * 1e-3)
RISES = np.deg2rad([-45.0, 0.0, 45.0])
TONES = {1: 2, 3: 3, 5: 5}


def table(function, order=200):
    points = {}
    for if_bin in TONES.values():
        for harmonic in range(-order, order + 1):
            frequency = abs(if_bin * BIN + harmonic * FLO)
            points[frequency] = function(frequency)
    return Response(points)


def ramp_switch(rise, on, ramp=0.05, samples=SAMPLES):
    """Conductance of a switch pair that turns on at rise and off half a period later, with linear ramps."""
    phase = 2 * np.pi * (np.arange(samples) + 0.5) / samples
    after_rise = (phase - rise + np.pi) % (2 * np.pi) - np.pi
    after_fall = (phase - rise - np.pi + np.pi) % (2 * np.pi) - np.pi
    value = np.where((after_rise > 0) & (after_fall < 0), 1.0, 0.0)
    value = np.where(abs(after_rise) < ramp / 2, (after_rise + ramp / 2) / ramp, value)
    value = np.where(abs(after_fall) < ramp / 2, (ramp / 2 - after_fall) / ramp, value)
    return on * value


def quadrature(caps, conductances, on=1e-3, ramp=0.1, cap_sum=2.5e-12, conductance_sum=2e-2, weights=WEIGHTS):
    """Three paths into a summing node that holds 50 ohm at IF, like a TIA's virtual ground."""
    paths = []
    for weight, rise, cap, conductance in zip(weights, RISES, caps, conductances):
        scale = weight / 1e-3
        paths.append(SwitchedPath(table(lambda f, w=weight: w),
                                  table(lambda f, c=cap, g=conductance: g + 2j * np.pi * f * c),
                                  ramp_switch(rise, on * scale, ramp), ramp_switch(rise + np.pi, on * scale, ramp)))
    node = SummingNode(table(lambda f: conductance_sum + 2j * np.pi * f * cap_sum), table(lambda f: 1.0))
    return paths, node


def outputs(paths, node, order=48):
    return {harmonic: conversion(FLO, if_bin * BIN, paths, node, harmonic, order) for harmonic, if_bin in TONES.items()}


def rejection(values, harmonic):
    return -20 * np.log10(abs(residual(values[1], values[harmonic], harmonic)))


def test_toeplitz_moves_a_tone_by_the_waveform_coefficient():
    samples = np.cos(2 * np.pi * np.arange(64) / 64)
    matrix = toeplitz(samples, 4)
    assert matrix[5, 4] == pytest.approx(0.5)
    assert matrix[3, 4] == pytest.approx(0.5)
    assert abs(matrix[4, 4]) < 1e-12


def test_infinite_output_impedance_is_frozen_lo_folding():
    weights = (0.8e-3, 1e-3, 0.6e-3)
    paths, node = quadrature(caps=(0, 0, 0), conductances=(0, 0, 0), on=1e-4, ramp=0.05, weights=weights)
    values = outputs(paths, node, order=96)
    frozen = [Path({n: weight for n in (1, 3, 5)}, rise, rise + np.pi) for weight, rise in zip(weights, RISES)]
    for harmonic, if_bin in TONES.items():
        expected = quadrature_conversion(frozen, harmonic) / node.admittance.at(if_bin * BIN)
        # the ramps round the LO's harmonics and briefly join both switch pairs, 1.5% at the fifth
        assert abs(values[harmonic] / expected - 1) < 0.02


def test_resistive_output_into_resistive_node_costs_no_rejection():
    ideal = outputs(*quadrature((0, 0, 0), (0, 0, 0), on=1e-2, cap_sum=0.0))
    for conductance in (0.05, 0.2):
        loaded = outputs(*quadrature((0, 0, 0), tuple(conductance * w for w in WEIGHTS), on=1e-2, cap_sum=0.0))
        for harmonic in (3, 5):
            assert rejection(loaded, harmonic) > rejection(ideal, harmonic) - 0.1


def test_capacitive_output_into_finite_node_matches_time_domain():
    caps = tuple(w / 1e-3 * 85e-15 for w in WEIGHTS)
    conductances = tuple(0.05 * w for w in WEIGHTS)
    paths, node = quadrature(caps, conductances)
    values = outputs(paths, node)
    reference = {}
    for harmonic, if_bin in TONES.items():
        reference[harmonic] = periodic_output(
            FLO, harmonic * FLO + if_bin * BIN, harmonic, caps, conductances, WEIGHTS,
            [path.positive for path in paths], [path.negative for path in paths], 2.5e-12, 2e-2)
    for harmonic in (3, 5):
        assert rejection(values, harmonic) == pytest.approx(rejection(reference, harmonic), abs=0.5)

    # the capacitance costs rejection, so the comparison means something
    bare = outputs(*quadrature((0, 0, 0), conductances))
    assert rejection(bare, 3) > rejection(values, 3) + 6


def test_missing_sideband_fails_clearly():
    response = Response({1e9: 1.0}, "path admittance")
    with pytest.raises(ResponseError, match="path admittance: no point at"):
        response.at(2e9)


def test_garbled_switched_data_fails_clearly(tmp_path):
    record = {"corner": "tt", "flo_hz": FLO}
    with pytest.raises(BlockDataError, match="'current' is missing"):
        SwitchedBlocks.from_dict(record)
    record["current"] = {"early": [[1e9, ["a", 0]]]}
    with pytest.raises(BlockDataError, match="expected a number"):
        SwitchedBlocks.from_dict(record)
    path = tmp_path / "switched.json"
    path.write_text("{not json")
    with pytest.raises(BlockDataError, match="not JSON"):
        SwitchedBlocks.load(path)
    with pytest.raises(BlockDataError, match="missing"):
        SwitchedBlocks.load(tmp_path / "absent.json")
