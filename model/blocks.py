"""Block data of the mixer model, as the model bench measures it at one corner."""

import json
import math
from dataclasses import dataclass
from pathlib import Path as FilePath

import numpy as np

from .mixer import Path, quadrature_conversion
from .trim import MID_CODE

PATHS = ("early", "center", "late")
TRIMMED = ("early", "late")
QUADRATURES = ("i", "q")
ORDERS = (1, 3, 5)
BITS = 5


class BlockDataError(ValueError):
    """Block data that is missing, incomplete or not numeric."""


def _complex(value, where):
    if (not isinstance(value, (list, tuple)) or len(value) != 2
            or not all(isinstance(part, (int, float)) and math.isfinite(part) for part in value)):
        raise BlockDataError(f"{where}: expected [real, imaginary], got {value!r}")
    return complex(value[0], value[1])


def _real(value, where):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockDataError(f"{where}: expected a number, got {value!r}")
    return float(value)


def _field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise BlockDataError(f"{where}: '{key}' is missing")
    return record[key]


@dataclass
class BlockData:
    """Path admittances, trim slices, LO edges, TIA transimpedance and cubic coefficients.

    admittance[path][n] is the path's current into the TIA per RF volt at the tone near
    n fLO at mid-code. slices[path][bit][n] is the change that turning on bit (or, for
    bit 4, the change between codes 0 and 16) adds. edges[quadrature][path] holds the LO
    rise and fall in radians. transimpedance maps an IF frequency to the TIA's V/A.
    """

    corner: str
    flo_hz: float
    admittance: dict
    slices: dict
    slice_current_a: dict
    edges: dict
    edge_time_s: float
    transimpedance: dict
    gm_cubic: dict
    tia_cubic: tuple

    @classmethod
    def from_dict(cls, record, source="block data"):
        admittance = {}
        for path in PATHS:
            entry = _field(_field(record, "admittance", source), path, f"{source}: admittance")
            admittance[path] = {n: _complex(_field(entry, str(n), f"{source}: admittance.{path}"),
                                            f"{source}: admittance.{path}.{n}") for n in ORDERS}
        slices, currents = {}, {}
        for path in TRIMMED:
            bits = _field(_field(record, "slices", source), path, f"{source}: slices")
            if not isinstance(bits, list) or len(bits) != BITS:
                raise BlockDataError(f"{source}: slices.{path} must hold {BITS} bits")
            slices[path] = [{n: _complex(_field(bit, str(n), f"{source}: slices.{path}[{index}]"),
                                         f"{source}: slices.{path}[{index}].{n}") for n in ORDERS}
                            for index, bit in enumerate(bits)]
            steps = _field(_field(record, "slice_current_a", source), path, f"{source}: slice_current_a")
            if not isinstance(steps, list) or len(steps) != BITS:
                raise BlockDataError(f"{source}: slice_current_a.{path} must hold {BITS} values")
            currents[path] = [_real(step, f"{source}: slice_current_a.{path}") for step in steps]
        edges = {}
        for quadrature in QUADRATURES:
            entry = _field(_field(record, "edges", source), quadrature, f"{source}: edges")
            edges[quadrature] = {}
            for path in PATHS:
                pair = _field(entry, path, f"{source}: edges.{quadrature}")
                if not isinstance(pair, list) or len(pair) != 2:
                    raise BlockDataError(f"{source}: edges.{quadrature}.{path} must be [rise, fall]")
                edges[quadrature][path] = tuple(_real(value, f"{source}: edges.{quadrature}.{path}")
                                                for value in pair)
        points = _field(record, "transimpedance", source)
        if not isinstance(points, list) or not points:
            raise BlockDataError(f"{source}: transimpedance must list [frequency, [real, imaginary]] points")
        transimpedance = {}
        for point in points:
            if not isinstance(point, list) or len(point) != 2:
                raise BlockDataError(f"{source}: transimpedance point {point!r} is not [frequency, value]")
            transimpedance[_real(point[0], f"{source}: transimpedance")] = _complex(point[1],
                                                                                   f"{source}: transimpedance")
        cubic = _field(record, "gm_cubic", source)
        gm_cubic = {path: tuple(_real(value, f"{source}: gm_cubic.{path}")
                                for value in _field(cubic, path, f"{source}: gm_cubic")) for path in PATHS}
        tia_cubic = tuple(_real(value, f"{source}: tia_cubic") for value in _field(record, "tia_cubic", source))
        if any(len(pair) != 2 for pair in gm_cubic.values()) or len(tia_cubic) != 2:
            raise BlockDataError(f"{source}: cubic coefficients must be [a1, a3]")
        return cls(str(_field(record, "corner", source)), _real(_field(record, "flo_hz", source), source),
                   admittance, slices, currents, edges, _real(_field(record, "edge_time_s", source), source),
                   transimpedance, gm_cubic, tia_cubic)

    @classmethod
    def load(cls, path):
        return cls.from_dict(read_record(path, "block data"), str(path))

    def to_dict(self):
        pair = lambda value: [value.real, value.imag]  # noqa: E731
        return {
            "corner": self.corner,
            "flo_hz": self.flo_hz,
            "admittance": {path: {str(n): pair(value) for n, value in entry.items()}
                           for path, entry in self.admittance.items()},
            "slices": {path: [{str(n): pair(value) for n, value in bit.items()} for bit in bits]
                       for path, bits in self.slices.items()},
            "slice_current_a": self.slice_current_a,
            "edges": {q: {path: list(pair_) for path, pair_ in entry.items()} for q, entry in self.edges.items()},
            "edge_time_s": self.edge_time_s,
            "transimpedance": [[frequency, pair(value)] for frequency, value in self.transimpedance.items()],
            "gm_cubic": {path: list(values) for path, values in self.gm_cubic.items()},
            "tia_cubic": list(self.tia_cubic),
        }

    def transimpedance_at(self, frequency):
        for known, value in self.transimpedance.items():
            if abs(known - frequency) <= 1e-6 * frequency:
                return value
        raise BlockDataError(f"no transimpedance at {frequency / 1e6:.3f} MHz in the block data")

    def path_admittance(self, path, code=MID_CODE):
        """Admittance of a path at a trim code, on the measured lattice of its slices."""
        if path == "center":
            return dict(self.admittance[path])
        return {n: self.admittance[path][n] + lattice_offset(self.slices[path], code, n) for n in ORDERS}

    def paths(self, quadrature, codes=(MID_CODE, MID_CODE)):
        code = {"early": codes[0], "center": MID_CODE, "late": codes[1]}
        return [Path(self.path_admittance(path, code[path]), *self.edges[quadrature][path]) for path in PATHS]

    def conversion_gain_db(self, quadrature, if_hz):
        """|C1 Z_T| from the RF pins to the TIA output at the wanted tone, in dB."""
        gain = quadrature_conversion(self.paths(quadrature), 1) * self.transimpedance_at(if_hz)
        return 20 * np.log10(abs(gain))


def read_record(path, kind):
    """A JSON record of block data, or a BlockDataError that names the file."""
    path = FilePath(path)
    if not path.is_file():
        raise BlockDataError(f"{path}: {kind} file is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockDataError(f"{path}: not JSON ({error})") from None


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def lattice_offset(slices, code, order, errors=None):
    """Admittance change from mid-code to a code: the bits that differ, each with its own slice."""
    errors = errors or [0.0] * BITS
    offset = 0j
    for bit, (now, mid) in enumerate(zip(code_bits(code), code_bits(MID_CODE))):
        offset += (now - mid) * slices[bit][order] * (1 + errors[bit])
    return offset
