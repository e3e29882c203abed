"""Single-bin DFT over a whole number of LO cycles."""

import numpy as np

from .waveform import WaveformError


def window(time, values, start, length):
    """Cut [start, start + length] out of a sampled waveform, interpolating both ends."""
    stop = start + length
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise WaveformError(
            f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, x


def phasor(time, values, frequency, start, length):
    """Complex amplitude X of x(t) = Re{X exp(j 2 pi f (t - start))} over the window.

    The integral is taken with the trapezoid rule on the simulator's own time points,
    so unequal steps need no resampling.
    """
    t, x = window(time, values, start, length)
    rotor = np.exp(-2j * np.pi * frequency * (t - start))
    return 2.0 / length * np.trapezoid(x * rotor, t)


def sine_phasor(amplitude, frequency, phase_deg, start, delay=0.0):
    """Phasor, over a window starting at start, of amplitude*sin(2 pi f (t - delay) + phase)."""
    angle = np.deg2rad(phase_deg) - np.pi / 2 + 2 * np.pi * frequency * (start - delay)
    return amplitude * np.exp(1j * angle)
