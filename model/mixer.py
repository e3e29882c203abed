"""Behavioural harmonic-rejection mixer: path weights, LO phases and folding."""

from dataclasses import dataclass, field

import numpy as np

# square-wave LO, +1 on the LO+ half and -1 on the LO- half
def lo_harmonic(order):
    """Complex Fourier coefficient a_-n of the differential square-wave LO, a_-n = 2j/(pi n) for odd n."""
    if order % 2 == 0:
        return 0.0
    return 2j / (np.pi * order)


@dataclass
class Quadrature:
    """Three paths of one quadrature: weights in unit slices and LO delays in degrees."""

    weights: tuple = (12.0, 17.0, 12.0)
    phases_deg: tuple = (-45.0, 0.0, 45.0)
    gains: tuple = (1.0, 1.0, 1.0)
    phase_errors_deg: tuple = (0.0, 0.0, 0.0)

    def paths(self):
        weights = np.asarray(self.weights, float) * np.asarray(self.gains, float)
        phases = np.deg2rad(np.asarray(self.phases_deg, float) + np.asarray(self.phase_errors_deg, float))
        return weights, phases

    def harmonic_sum(self, order):
        """Sum over paths of w_k exp(j n phi_k), the LO seen by an RF tone near n fLO."""
        weights, phases = self.paths()
        return np.sum(weights * np.exp(1j * order * phases))

    def conversion(self, order):
        """IF phasor per unit RF phasor and per unit gm*R_F, for a tone near n fLO."""
        return lo_harmonic(order) * self.harmonic_sum(order)

    def rejection_db(self, order):
        """Harmonic rejection of the n-th LO harmonic, in dB."""
        return 20 * np.log10(abs(self.conversion(1)) / abs(self.conversion(order)))


def conversion_gain_db(weight_sum, unit_gm, feedback_ohm, efficiency=1.0):
    """CG = (2/pi) eta S g_u R_F from the RF differential voltage to the IF differential voltage."""
    return 20 * np.log10(2 / np.pi * efficiency * weight_sum * unit_gm * feedback_ohm)


def source_folding(quadrature, max_order=31):
    """Source noise reaching IF in switching operation, relative to its frozen-LO value.

    The frozen LO holds every path on its LO+ half, so the frozen gain is the plain sum
    of the weights. Both sidebands of every odd harmonic fold, each with its own
    harmonic sum, because the source noise is common to all paths.
    """
    weights, _ = quadrature.paths()
    frozen = np.sum(weights) ** 2
    folded = sum(2 * abs(quadrature.conversion(order)) ** 2 for order in range(1, max_order + 1, 2))
    return folded / frozen


def signal_folding(quadrature):
    """Wanted signal power in one sideband relative to its frozen-LO value."""
    weights, _ = quadrature.paths()
    return abs(quadrature.conversion(1)) ** 2 / np.sum(weights) ** 2


def path_noise_folding(max_order=31):
    """Noise of one path's own transconductor in switching operation, relative to frozen.

    The path noise is uncorrelated between paths, so each path folds with its own
    square wave, whose power over all odd harmonics and both sidebands is one.
    """
    return sum(2 * abs(lo_harmonic(order)) ** 2 for order in range(1, max_order + 1, 2))


def synthesize(plan, quadrature, tones, lo_delay_s=0.0, gm_phase_deg=None, start=0.0, points=20001,
               max_order=15, jitter=0.0, seed=1):
    """IF waveform of one quadrature for RF tones, in the time domain.

    tones holds (amplitude, frequency, phase_deg) of sines. The LO of each path is the
    band-limited Fourier series of a square wave, delayed by its path phase plus
    lo_delay_s, and the product is low-pass filtered by keeping only IF terms below fLO.
    The sample times are uneven on purpose, as a simulator's are.
    """
    rng = np.random.default_rng(seed)
    length = plan.window_s
    steps = rng.uniform(1 - jitter, 1 + jitter, points - 1) if jitter else np.ones(points - 1)
    time = start + np.concatenate(([0.0], np.cumsum(steps))) * length / np.sum(steps)
    weights, phases = quadrature.paths()
    omega_lo = 2 * np.pi * plan.flo
    signal = np.zeros_like(time)
    for amplitude, frequency, phase_deg in tones:
        rf = amplitude * np.exp(1j * (np.deg2rad(phase_deg) - np.pi / 2))
        for order in range(1, max_order + 1, 2):
            offset = frequency - order * plan.flo
            if abs(offset) >= plan.flo / 2:
                continue
            extra = 1.0 if gm_phase_deg is None else np.exp(1j * np.deg2rad(gm_phase_deg(frequency)))
            lo = lo_harmonic(order) * np.sum(weights * np.exp(1j * order * (phases + omega_lo * lo_delay_s)))
            if offset >= 0:
                phasor = rf * lo * extra
                signal += np.real(phasor * np.exp(2j * np.pi * offset * time))
            else:
                phasor = np.conj(rf * lo * extra)
                signal += np.real(phasor * np.exp(-2j * np.pi * offset * time))
    return time, signal


def lo_coefficient(order, rise_rad, fall_rad):
    """a_-n of a +-1 LO that is high from rise_rad to fall_rad of its period.

    a_-n = (exp(j n rise) - exp(j n fall)) / (-j pi n). With rise 0 and fall pi this is
    lo_harmonic(n), and a path clocked phi late multiplies it by exp(j n phi).
    """
    return (np.exp(1j * order * rise_rad) - np.exp(1j * order * fall_rad)) / (-1j * np.pi * order)


@dataclass
class Path:
    """One transconductor and quad: admittance from the RF pins to the TIA input and its LO edges.

    admittance maps an LO harmonic n to the differential current into the TIA per RF volt
    at the tone near n fLO, with the quad frozen on its LO+ half. rise_rad and fall_rad are
    the LO crossings of the path in radians of fLO.
    """

    admittance: dict
    rise_rad: float
    fall_rad: float

    def conversion(self, order):
        return self.admittance[order] * lo_coefficient(order, self.rise_rad, self.fall_rad)


def quadrature_conversion(paths, order):
    """IF current per RF volt of a quadrature for a tone near n fLO: sum of y_k(n) a_-n,k."""
    return sum(path.conversion(order) for path in paths)


def third_residual(paths):
    """Third-harmonic residual r = C3 conj(u1)^3 / |C1| of a quadrature, u1 the unit phasor of C1.

    It is the residual that the trim bench reads from a chain run, with the IF phase of
    the TIA taken out, so the same solver and step sensitivities apply.
    """
    first = quadrature_conversion(paths, 1)
    third = quadrature_conversion(paths, 3)
    unit = first / abs(first)
    return third * np.conj(unit) ** 3 / abs(first)
