"""Quadrature as a periodically switched linear network, over the LO sidebands."""

from dataclasses import dataclass

import numpy as np


class ResponseError(ValueError):
    """A frequency response that does not cover a sideband the model needs."""


@dataclass
class Sidebands:
    """Frequencies f_IF + n fLO for n from -order to order."""

    flo: float
    if_hz: float
    order: int

    @property
    def index(self):
        return np.arange(-self.order, self.order + 1)

    @property
    def hz(self):
        return self.if_hz + self.index * self.flo

    def position(self, harmonic):
        if abs(harmonic) > self.order:
            raise ResponseError(f"sideband {harmonic} is outside the {self.order} kept on each side")
        return harmonic + self.order


class Response:
    """A linear response tabled at positive frequencies, real in time, so H(-f) = conj H(f)."""

    def __init__(self, points, name="response"):
        self.name = name
        self.points = {float(frequency): complex(value) for frequency, value in points.items()}
        if not self.points:
            raise ResponseError(f"{name}: no points")
        self.keys = np.array(sorted(self.points))

    def at(self, frequency):
        magnitude = abs(frequency)
        nearest = self.keys[np.argmin(abs(self.keys - magnitude))]
        if abs(nearest - magnitude) > 1e-6 * max(magnitude, 1.0):
            raise ResponseError(f"{self.name}: no point at {magnitude / 1e6:.3f} MHz")
        value = self.points[nearest]
        return value if frequency >= 0 else value.conjugate()

    def diagonal(self, bands):
        return np.diag([self.at(frequency) for frequency in bands.hz])


def toeplitz(samples, order):
    """Conversion matrix T[n, m] = c_(n-m) of a waveform sampled evenly over one LO period.

    A product g(t) x(t) moves the component of x on sideband m to sideband n with the
    Fourier coefficient c_(n-m) of g, for g(t) = sum c_p exp(j p wLO t).
    """
    samples = np.asarray(samples, float)
    if len(samples) <= 4 * order:
        raise ResponseError(f"{len(samples)} samples a period cannot give {2 * order} sidebands")
    coefficients = np.fft.fft(samples) / len(samples)
    index = np.arange(-order, order + 1)
    return coefficients[(index[:, None] - index[None, :]) % len(samples)]


@dataclass
class SwitchedPath:
    """One transconductor and its quad, as seen from the quad input.

    current is the short-circuit current into the quad input per RF volt, admittance the
    path's own admittance there with the quad open, both as half-circuit responses.
    positive and negative hold the conductance of the LO+ and LO- switch pairs sampled
    over one LO period.
    """

    current: Response
    admittance: Response
    positive: np.ndarray
    negative: np.ndarray
    capacitance: np.ndarray = None

    def matrices(self, bands):
        positive = toeplitz(self.positive, bands.order)
        negative = toeplitz(self.negative, bands.order)
        admittance = self.admittance.diagonal(bands).astype(complex)
        if self.capacitance is not None:
            admittance += np.diag(2j * np.pi * bands.hz) @ toeplitz(self.capacitance, bands.order)
        return positive - negative, positive + negative, admittance


@dataclass
class SummingNode:
    """The TIA input: its admittance and the output voltage per summing-node volt."""

    admittance: Response
    gain: Response
    capacitance: np.ndarray = None

    def matrix(self, bands):
        admittance = self.admittance.diagonal(bands).astype(complex)
        if self.capacitance is not None:
            admittance += np.diag(2j * np.pi * bands.hz) @ toeplitz(self.capacitance, bands.order)
        return admittance


def summing_voltage(bands, paths, node, tone):
    """Half-circuit summing-node voltage on every sideband for one RF volt on sideband tone.

    Each quad carries A = G+ - G- between its path and the summing node and B = G+ + G-
    in all, so a path node holds v_k = (Y_k + B_k)^-1 (i_k + A_k v_s) and the summing node
    [Y_T + sum (B_k - A_k (Y_k + B_k)^-1 A_k)] v_s = sum A_k (Y_k + B_k)^-1 i_k.
    The path terms are formed over twice the sidebands and cut back, because a product of
    cut conversion matrices misses its tail, and the switch conductance makes that tail large.
    """
    wide = Sidebands(bands.flo, bands.if_hz, 2 * bands.order)
    keep = slice(bands.order, 3 * bands.order + 1)
    load = node.matrix(bands)
    drive = np.zeros(len(bands.index), complex)
    position = wide.position(tone)
    for path in paths:
        commutation, total, admittance = path.matrices(wide)
        source = np.zeros(len(wide.index), complex)
        source[position] = path.current.at(wide.hz[position])
        inner = np.linalg.solve(admittance + total, np.column_stack([commutation[:, keep], source]))
        load += (total[keep, keep] - commutation[keep, :] @ inner[:, :-1])
        drive += commutation[keep, :] @ inner[:, -1]
    return np.linalg.solve(load, drive)


def conversion(flo, if_hz, paths, node, harmonic, order=48):
    """Differential IF output per differential RF volt for a tone at harmonic fLO + f_IF."""
    bands = Sidebands(flo, if_hz, order)
    voltage = summing_voltage(bands, paths, node, harmonic)
    return node.gain.at(if_hz) * voltage[bands.position(0)]


def residual(wanted, harmonic, order):
    """Residual of the n-th harmonic, C_n conj(u1)^n / |C1| with u1 the unit phasor of C1."""
    unit = wanted / abs(wanted)
    return harmonic * np.conj(unit) ** order / abs(wanted)


def switch_waveform(rise_rad, fall_rad, samples, on=1.0, off=0.0):
    """Conductance of an ideal switch pair that conducts from rise to fall of the LO period."""
    phase = 2 * np.pi * np.arange(samples) / samples
    inside = ((phase - rise_rad) % (2 * np.pi)) < ((fall_rad - rise_rad) % (2 * np.pi))
    return np.where(inside, on, off)
