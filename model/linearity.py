"""Third-order intercept from static transfer curves."""

import numpy as np

REFERENCE_OHM = 100.0


def odd_coefficients(drive, response, order=7):
    """a1 and a3 of an odd polynomial fit y = a1 x + a3 x^3 + ... of a swept transfer curve.

    The offset at zero drive is removed first, and the fit keeps odd terms up to order, so
    the fifth- and seventh-order bend of a wide sweep does not leak into a3.
    """
    drive = np.asarray(drive, float)
    response = np.asarray(response, float)
    if drive.shape != response.shape or drive.size < order + 2:
        raise ValueError(f"transfer curve needs at least {order + 2} matching points, got {drive.size}")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(response))):
        raise ValueError("transfer curve holds a value that is not finite")
    response = response - np.interp(0.0, drive, response)

    # fit on the drive scaled to one, or the high powers of a small drive vanish from the solve
    scale = np.max(np.abs(drive))
    if scale == 0:
        raise ValueError("transfer curve has no drive")
    powers = list(range(1, order + 1, 2))
    matrix = np.column_stack([(drive / scale) ** power for power in powers])
    coefficients, *_ = np.linalg.lstsq(matrix, response, rcond=None)
    return coefficients[0] / scale, coefficients[1] / scale ** 3


def iip3_amplitude(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a3 x^3: sqrt(4/3 |a1/a3|)."""
    if a3 == 0:
        return np.inf
    return np.sqrt(4 / 3 * abs(a1 / a3))


def cascade_amplitude(first, gain, second):
    """Intercept amplitude of two stages at the input of the first: 1/A^2 = 1/A1^2 + G^2/A2^2."""
    return 1 / np.sqrt(1 / first ** 2 + abs(gain) ** 2 / second ** 2)


def amplitude_dbm(amplitude, reference_ohm=REFERENCE_OHM):
    """Power of a differential sine of this peak amplitude into the reference, in dBm."""
    return 10 * np.log10(amplitude ** 2 / (2 * reference_ohm) / 1e-3)
