"""Third-harmonic residual and the two-axis trim solver."""

from dataclasses import dataclass
from itertools import product

import numpy as np

MID_CODE = 16
MAX_CODE = 31


def residual(h1, t1, h3, t3, if_phase_deg=(0.0, 0.0)):
    """Third-harmonic residual r = (H3/T3) conj(u1)^3 / |H1/T1|, with u1 the unit phasor of H1/T1.

    H1 and H3 are the IF phasors at the wanted and third-harmonic bins, T1 and T3 the
    source phasors of their tones over the same window. The cube of the wanted tone's
    unit phasor removes the LO delay from CLK, a clock slip at reset release and the
    window start. if_phase_deg holds the IF phase of the loaded TIA at the wanted and
    third-harmonic bins, whose difference is taken out too.
    """
    g1 = h1 / t1
    g3 = h3 / t3
    if abs(g1) == 0:
        raise ValueError("wanted tone is missing at the output")
    unit = g1 / abs(g1)
    phase1, phase3 = np.deg2rad(if_phase_deg)
    correction = np.exp(-1j * (phase3 - 3 * phase1))
    return g3 * np.conj(unit) ** 3 / abs(g1) * correction


def rejection_db(value):
    """Rejection in dB of a residual relative to the wanted tone."""
    return -20 * np.log10(abs(value))


def step_sensitivity(phase_deg, weight_sum, step_units=0.2):
    """Change of the residual for one code step of a path clocked at phase_deg.

    A path of weight w at LO phase phi adds -(1/3) w exp(j 3 phi) / S to the residual,
    with S the fundamental sum of the quadrature, so one step of step_units adds that
    fraction. Early paths sit at -45 degrees and late paths at +45.
    """
    return -step_units * np.exp(3j * np.deg2rad(phase_deg)) / (3 * weight_sum)


@dataclass
class TrimResult:
    early: int
    late: int
    clipped: bool
    predicted: complex


def solve(value, early_step, late_step, start=(MID_CODE, MID_CODE)):
    """Codes of the early and late paths that null the residual.

    Solves value + a early_step + b late_step = 0 for real a and b, tries the lattice
    points around the solution, and clips to 0..31. clipped is set when the ideal
    step would leave the code range on either axis.
    """
    matrix = np.array([[early_step.real, late_step.real], [early_step.imag, late_step.imag]])
    steps = np.linalg.solve(matrix, [-value.real, -value.imag])
    ideal = np.array(start, float) + steps
    clipped = bool(np.any(ideal < 0) or np.any(ideal > MAX_CODE))

    best = None
    for early, late in product(*(range(int(np.floor(code)) - 1, int(np.floor(code)) + 3) for code in ideal)):
        early = int(min(max(early, 0), MAX_CODE))
        late = int(min(max(late, 0), MAX_CODE))
        left = value + (early - start[0]) * early_step + (late - start[1]) * late_step
        if best is None or abs(left) < abs(best.predicted):
            best = TrimResult(early, late, clipped, left)
    return best


def frame_factor(before, after, step):
    """Complex factor between the measured and the predicted change of the residual."""
    if abs(step) == 0:
        return 1.0 + 0j
    return (after - before) / step


def refine(before, after, codes, early_step, late_step, start=(MID_CODE, MID_CODE)):
    """One secant step: rescale both sensitivities by the frame factor of the first change."""
    predicted = (codes[0] - start[0]) * early_step + (codes[1] - start[1]) * late_step
    factor = frame_factor(before, after, predicted)
    result = solve(after, factor * early_step, factor * late_step, start=codes)
    return result, factor
