"""Block data of the switched quadrature model, as the model bench measures it at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from .blocks import BlockDataError, _field, read_record
from .harmonic_transfer import Response, ResponseError, SummingNode, SwitchedPath, conversion, residual
from .trim import MID_CODE

PATHS = ("early", "center", "late")
TRIMMED = ("early", "late")
QUADRATURES = ("i", "q")
LETTER = {"early": "e", "center": "c", "late": "l"}
STEP_CODE = MID_CODE + 8
# sidebands kept on each side; the path terms are formed over twice as many, so the block
# benches measure every response out to 2 ORDER fLO
ORDER = 48


def _number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockDataError(f"{where}: expected a number, got {value!r}")
    return float(value)


def _points(record, where):
    """A response tabled as [[frequency, [real, imaginary]], ...]."""
    if not isinstance(record, list) or not record:
        raise BlockDataError(f"{where}: expected a list of [frequency, [real, imaginary]] points")
    points = {}
    for point in record:
        if (not isinstance(point, list) or len(point) != 2 or not isinstance(point[1], list)
                or len(point[1]) != 2):
            raise BlockDataError(f"{where}: point {point!r} is not [frequency, [real, imaginary]]")
        points[_number(point[0], where)] = complex(_number(point[1][0], where), _number(point[1][1], where))
    return points


def _samples(record, where, length=None):
    if not isinstance(record, list) or len(record) < 16:
        raise BlockDataError(f"{where}: expected a list of samples")
    values = np.array([_number(value, where) for value in record])
    if length is not None and len(values) != length:
        raise BlockDataError(f"{where}: {len(values)} samples, expected {length}")
    return values


@dataclass
class SwitchedBlocks:
    """Paths, switches, LO gates and summing node of one quadrature design at one corner.

    current[path] and admittance[path] are the path's Norton current per RF volt and its
    admittance at the quad input, at mid-code, and at STEP_CODE for the trimmed paths under
    step_current and step_admittance. switch[path] is the conductance of one switch pair
    against its gate voltage, gates[line] each LO line's voltage over one period.
    """

    corner: str
    flo_hz: float
    current: dict
    admittance: dict
    step_current: dict
    step_admittance: dict
    switch: dict
    gates: dict
    summing_admittance: dict
    summing_gain: dict

    @classmethod
    def from_dict(cls, record, source="switched block data"):
        corner = _field(record, "corner", source)
        flo = _number(_field(record, "flo_hz", source), f"{source}: flo_hz")
        tables = {}
        for name, paths in (("current", PATHS), ("admittance", PATHS), ("step_current", TRIMMED),
                            ("step_admittance", TRIMMED)):
            entry = _field(record, name, source)
            tables[name] = {path: _points(_field(entry, path, f"{source}: {name}"), f"{source}: {name}.{path}")
                            for path in paths}
        switch = {}
        for path in PATHS:
            pair = _field(_field(record, "switch", source), path, f"{source}: switch")
            if not isinstance(pair, list) or len(pair) != 2:
                raise BlockDataError(f"{source}: switch.{path} must be [levels, conductances]")
            if not isinstance(pair[0], list) or not isinstance(pair[1], list):
                raise BlockDataError(f"{source}: switch.{path} must be [levels, conductances]")
            levels = np.array([_number(value, f"{source}: switch.{path}") for value in pair[0]])
            values = np.array([_number(value, f"{source}: switch.{path}") for value in pair[1]])
            if len(levels) != len(values) or len(levels) < 3 or np.any(np.diff(levels) <= 0):
                raise BlockDataError(f"{source}: switch.{path} needs rising levels, one conductance each")
            switch[path] = (levels, values)
        gates_record = _field(record, "gates", source)
        gates = {}
        length = None
        for quadrature in QUADRATURES:
            for path in PATHS:
                for side in "pn":
                    line = f"lo_{quadrature}{LETTER[path]}_{side}"
                    gates[line] = _samples(_field(gates_record, line, f"{source}: gates"), f"{source}: gates.{line}",
                                           length)
                    length = len(gates[line])
        return cls(str(corner), flo, tables["current"], tables["admittance"], tables["step_current"],
                   tables["step_admittance"], switch, gates,
                   _points(_field(record, "summing_admittance", source), f"{source}: summing_admittance"),
                   _points(_field(record, "summing_gain", source), f"{source}: summing_gain"))

    @classmethod
    def load(cls, path):
        return cls.from_dict(read_record(path, "switched block data"), str(path))

    def to_dict(self):
        points = lambda table: [[f, [v.real, v.imag]] for f, v in sorted(table.items())]  # noqa: E731
        return {
            "corner": self.corner,
            "flo_hz": self.flo_hz,
            "current": {path: points(table) for path, table in self.current.items()},
            "admittance": {path: points(table) for path, table in self.admittance.items()},
            "step_current": {path: points(table) for path, table in self.step_current.items()},
            "step_admittance": {path: points(table) for path, table in self.step_admittance.items()},
            "switch": {path: [list(map(float, levels)), list(map(float, values))]
                       for path, (levels, values) in self.switch.items()},
            "gates": {line: list(map(float, samples)) for line, samples in self.gates.items()},
            "summing_admittance": points(self.summing_admittance),
            "summing_gain": points(self.summing_gain),
        }

    def quadrature(self, quadrature, stepped=None):
        """Switched paths and summing node of the I or Q quadrature; stepped names a path at STEP_CODE."""
        paths = []
        for path in PATHS:
            levels, values = self.switch[path]
            letter = LETTER[path]
            positive = np.interp(self.gates[f"lo_{quadrature}{letter}_p"], levels, values)
            negative = np.interp(self.gates[f"lo_{quadrature}{letter}_n"], levels, values)
            current = self.step_current[path] if path == stepped else self.current[path]
            admittance = self.step_admittance[path] if path == stepped else self.admittance[path]
            paths.append(SwitchedPath(Response(current, f"{path} current"), Response(admittance, f"{path} admittance"),
                                      positive, negative))
        node = SummingNode(Response(self.summing_admittance, "summing admittance"),
                           Response(self.summing_gain, "summing gain"))
        return paths, node

    def outputs(self, quadrature, plan, stepped=None):
        """IF output per RF volt of each tone of a bin plan, keyed by LO harmonic."""
        paths, node = self.quadrature(quadrature, stepped)
        try:
            return {harmonic: conversion(plan.flo, if_bin * plan.bin_hz, paths, node, harmonic, ORDER)
                    for _, harmonic, if_bin in plan.tones()}
        except ResponseError as error:
            raise BlockDataError(f"switched block data at {self.corner}: {error}") from None


def residuals(outputs):
    """Residual of every harmonic tone of a set of outputs, relative to the wanted tone."""
    return {harmonic: residual(outputs[1], value, harmonic) for harmonic, value in outputs.items() if harmonic > 1}


def residual_steps(blocks, plan, quadrature="i"):
    """Change of each harmonic residual for one code step of the early and late paths, in the raw frame."""
    base = residuals(blocks.outputs(quadrature, plan))
    steps = {}
    for path in TRIMMED:
        moved = residuals(blocks.outputs(quadrature, plan, stepped=path))
        steps[path] = {harmonic: (moved[harmonic] - base[harmonic]) / (STEP_CODE - MID_CODE) for harmonic in base}
    return base, steps


def step_vectors(blocks, plan, phase_deg):
    """Change of the third residual for one code step of the early and late paths, I quadrature.

    The residual is taken in the trim bench's frame, with the TIA's IF phase at the wanted
    and third bins (phase_deg) taken out.
    """
    correction = np.exp(-1j * np.deg2rad(phase_deg[1] - 3 * phase_deg[0]))
    _, steps = residual_steps(blocks, plan)
    return {path: value[3] * correction for path, value in steps.items()}
