"""Time-domain reference of a switched quadrature: linear RC nodes and switches of given conductance."""

import numpy as np
from scipy.linalg import expm


def periodic_output(flo, tone_hz, harmonic, caps, conductances, currents, positive, negative, cap_sum,
                    conductance_sum):
    """Summing-node IF phasor for an RF input exp(j w t), from the periodic steady state.

    Node 0 is the summing node and node k the quad input of path k, each a capacitor and a
    conductance to ground, path k driven by currents[k]. The switch conductances hold their
    sampled value over each step, and each step is integrated exactly with the matrix
    exponential, so instantaneous switching needs no small step. With x(t) = exp(j w t) p(t)
    and p periodic in the LO, the IF phasor is the mean of p(t) exp(j harmonic wLO t).
    """
    samples = len(positive[0])
    step = 1 / flo / samples
    size = 1 + len(caps)
    capacitance = np.diag([cap_sum] + list(caps)).astype(float)
    inverse = np.linalg.inv(capacitance)
    drive = inverse @ np.array([0] + list(currents), complex)
    omega = 2 * np.pi * tone_hz
    cache = {}

    def propagator(index):
        conductance = np.zeros((size, size))
        conductance[0, 0] = conductance_sum
        for path in range(len(caps)):
            across = positive[path][index] - negative[path][index]
            total = positive[path][index] + negative[path][index]
            conductance[0, 0] += total
            conductance[0, path + 1] -= across
            conductance[path + 1, 0] -= across
            conductance[path + 1, path + 1] += conductances[path] + total
        key = conductance.tobytes()
        if key not in cache:
            rate = inverse @ (1j * omega * capacitance + conductance)
            decay = expm(-rate * step)
            final = np.linalg.solve(rate, drive)
            mean = np.linalg.solve(rate * step, np.eye(size) - decay)
            cache[key] = (decay, final, mean)
        return cache[key]

    steps = [propagator(index) for index in range(samples)]
    monodromy = np.eye(size, dtype=complex)
    offset = np.zeros(size, complex)
    for decay, final, _ in steps:
        monodromy = decay @ monodromy
        offset = decay @ offset + (np.eye(size) - decay) @ final
    state = np.linalg.solve(np.eye(size) - monodromy, offset)

    total = 0j
    for index, (decay, final, mean) in enumerate(steps):
        average = mean @ (state - final) + final
        total += average[0] * np.exp(2j * np.pi * harmonic * (index + 0.5) / samples)
        state = decay @ state + (np.eye(size) - decay) @ final
    return total / samples
