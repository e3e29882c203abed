"""Figures of the chain testbench: conversion gain, harmonic rejection and image rejection."""

import numpy as np

from .spectrum import phasor, sine_phasor


def db(value):
    return 20 * np.log10(abs(value))


def image_rejection_db(i_phasor, q_phasor):
    """IRR of z = I - jQ at a positive IF bin, with Q clocked 90 degrees after I.

    The wanted tone leaves at +f in I - jQ and its image at -f, whose amplitude is
    that of I + jQ at the same bin.
    """
    wanted = i_phasor - 1j * q_phasor
    image = i_phasor + 1j * q_phasor
    if abs(image) == 0:
        return np.inf
    return db(wanted / image)


def worst(first, second):
    """The lower of two figures, such as the rejection on I and on Q."""
    return first if first <= second else second


def tone_gains(time, outputs, plan, tones, start):
    """Complex gain from each source tone to each output at the tone's IF bin.

    tones maps a name to (amplitude, LO harmonic, IF bin, phase_deg) of a sine source;
    outputs maps an output name to its samples. The source phasor is taken over the
    same window, so the window start cancels in the residual.
    """
    gains = {}
    for name, (amplitude, harmonic, if_bin, phase_deg) in tones.items():
        source = sine_phasor(amplitude, plan.rf_hz(harmonic, if_bin), phase_deg, start)
        for output, values in outputs.items():
            gains[output, name] = phasor(time, values, if_bin * plan.bin_hz, start, plan.window_s), source
    return gains
