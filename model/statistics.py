"""Mismatch draws of the mixer model and the trim over them."""

from dataclasses import dataclass, field

import numpy as np

from .blocks import BITS, PATHS, QUADRATURES, TRIMMED, code_bits
from .measure import image_rejection_db
from .mixer import Path, quadrature_conversion, third_residual
from .trim import MID_CODE, refine, rejection_db, solve, step_sensitivity

WEIGHT_SUM = 17 + 12 * np.sqrt(2)
EARLY_STEP = step_sensitivity(-45, WEIGHT_SUM)
LATE_STEP = step_sensitivity(45, WEIGHT_SUM)
REFINE_BELOW_DB = 50.0
SLICE_FINGERS = (1, 2, 4, 8, 16)


def pelgrom_sigma(coefficient, area_um2):
    """Sigma of a device parameter from the kit's mismatch coefficient: A / sqrt(W L)."""
    return coefficient / np.sqrt(area_um2)


@dataclass
class Mismatch:
    """Sigmas of one draw: relative gm of one finger and the time of each path's LO edges."""

    finger_sigma: float
    edge_sigma_s: float
    fixed_fingers: dict = field(default_factory=lambda: {"center": 85, "early": 51, "late": 38})
    step_errors: bool = True


@dataclass
class Draw:
    """Errors of one mismatch draw, for each quadrature and path."""

    fixed: dict
    slices: dict
    edges: dict


def draw(mismatch, rng):
    """One set of errors: each fixed part and slice scales as finger_sigma / sqrt(fingers)."""
    fixed, slices, edges = {}, {}, {}
    for quadrature in QUADRATURES:
        for path in PATHS:
            count = mismatch.fixed_fingers[path]
            fixed[quadrature, path] = rng.normal(0, mismatch.finger_sigma / np.sqrt(count))
            edges[quadrature, path] = rng.normal(0, mismatch.edge_sigma_s)
        for path in TRIMMED:
            errors = [rng.normal(0, mismatch.finger_sigma / np.sqrt(count)) for count in SLICE_FINGERS]
            slices[quadrature, path] = errors if mismatch.step_errors else [0.0] * BITS
    return Draw(fixed, slices, edges)


def drawn_paths(data, quadrature, errors, codes=(MID_CODE, MID_CODE)):
    """Paths of a quadrature under a draw, at the codes of its early and late paths.

    An outer path is its fixed part plus the slices that its code turns on, each with its
    own error, so the lattice is the real, irregular one: y = y_f (1 + e_f) + sum b_k s_k (1 + e_k).
    """
    omega = 2 * np.pi * data.flo_hz
    code = {"early": codes[0], "late": codes[1]}
    paths = []
    for path in PATHS:
        gain = 1 + errors.fixed[quadrature, path]
        admittance = {}
        for order, value in data.admittance[path].items():
            if path == "center":
                admittance[order] = value * gain
                continue
            bits = code_bits(code[path])
            slices = data.slices[path]
            fixed = value - slices[BITS - 1][order]
            admittance[order] = fixed * gain + sum(
                bit * slices[index][order] * (1 + errors.slices[quadrature, path][index])
                for index, bit in enumerate(bits))
        rise, fall = data.edges[quadrature][path]
        shift = omega * errors.edges[quadrature, path]
        paths.append(Path(admittance, rise + shift, fall + shift))
    return paths


def figures(data, paths_by_quadrature, bins_hz, offsets=None):
    """HR3, HR5 and the third residual of each quadrature, and IRR, through the TIA at the tone bins.

    offsets[(quadrature, n)] adds to the frozen-LO conversion of harmonic n the part that the
    switched model finds on top of it, in the same current units, so that a draw's errors
    move about the switched circuit's own nominal point.
    """
    offsets = offsets or {}
    transimpedance = dict(zip((1, 3, 5), (data.transimpedance_at(frequency) for frequency in bins_hz)))

    def current(quadrature, order):
        return quadrature_conversion(paths_by_quadrature[quadrature], order) + offsets.get((quadrature, order), 0)

    result = {"irr_db": image_rejection_db(current("i", 1) * transimpedance[1], current("q", 1) * transimpedance[1])}
    for quadrature in paths_by_quadrature:
        first = current(quadrature, 1)
        result[f"hr3_{quadrature}_db"] = 20 * np.log10(abs(first * transimpedance[1])
                                                       / abs(current(quadrature, 3) * transimpedance[3]))
        result[f"hr5_{quadrature}_db"] = 20 * np.log10(abs(first * transimpedance[1])
                                                       / abs(current(quadrature, 5) * transimpedance[5]))
        unit = first / abs(first)
        result[f"residual_{quadrature}"] = current(quadrature, 3) * np.conj(unit) ** 3 / abs(first)
    return result


def trim_draw(data, errors, bins_hz, steps=(EARLY_STEP, LATE_STEP), offsets=None):
    """Trim one draw as the trim bench does: solve, apply, refine once below 50 dB.

    Returns the figures at mid-code and after trim, the codes and whether any clipped.
    """
    early_step, late_step = steps
    codes = {q: (MID_CODE, MID_CODE) for q in QUADRATURES}
    before = figures(data, {q: drawn_paths(data, q, errors) for q in QUADRATURES}, bins_hz, offsets)
    clipped = 0
    for quadrature in QUADRATURES:
        result = solve(before[f"residual_{quadrature}"], early_step, late_step)
        clipped += result.clipped
        codes[quadrature] = (result.early, result.late)
    after = figures(data, {q: drawn_paths(data, q, errors, codes[q]) for q in QUADRATURES}, bins_hz, offsets)

    # refine a quadrature once by the secant step where it is still under 50 dB
    weak = [q for q in QUADRATURES if after[f"hr3_{q}_db"] < REFINE_BELOW_DB]
    for quadrature in weak:
        result, _ = refine(before[f"residual_{quadrature}"], after[f"residual_{quadrature}"], codes[quadrature],
                           early_step, late_step)
        clipped += result.clipped
        codes[quadrature] = (result.early, result.late)
    if weak:
        after = figures(data, {q: drawn_paths(data, q, errors, codes[q]) for q in QUADRATURES}, bins_hz, offsets)
    return before, after, codes, clipped


def trim_statistics(data, mismatch, bins_hz, draws=200, seed=1, steps=(EARLY_STEP, LATE_STEP), offsets=None):
    """Worst and median figures after trim over fixed-seed draws."""
    rng = np.random.default_rng(seed)
    rows = []
    for _ in range(draws):
        before, after, codes, clipped = trim_draw(data, draw(mismatch, rng), bins_hz, steps, offsets)
        rows.append({
            "hr3_pre": min(before["hr3_i_db"], before["hr3_q_db"]),
            "hr3_post": min(after["hr3_i_db"], after["hr3_q_db"]),
            "hr5_post": min(after["hr5_i_db"], after["hr5_q_db"]),
            "irr_post": after["irr_db"],
            "residual_i": before["residual_i"],
            "residual_q": before["residual_q"],
            "clipped": clipped,
            "codes": codes,
        })
    return rows


def lattice_floor_db(step):
    """HR3 that a residual half a lattice step from a point leaves, the trim's worst without errors."""
    return rejection_db(abs(step) / 2)
