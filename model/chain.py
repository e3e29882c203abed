"""Figures of one chain run, from its waveform file."""

import numpy as np

from .bins import BinPlan
from .measure import db, image_rejection_db, worst
from .spectrum import phasor, window
from .trim import rejection_db, residual

SETTLE_S = 40e-9
VECTORS = ["vi", "vq", "vrf", "psupply"]


class ChainRun:
    """Phasors of one chain run over the window after settling.

    Every gain is taken from the RF pins, so the source and the input network drop out
    of the harmonic figures and the window start cancels in the residual.
    """

    def __init__(self, time, vectors, plan=BinPlan(), start=SETTLE_S):
        self.plan = plan
        self.start = start
        self.time = time
        self.vectors = vectors
        length = plan.window_s
        self.rf = {}
        self.out = {}
        for name, harmonic, if_bin in plan.tones():
            self.rf[name] = phasor(time, vectors["vrf"], plan.rf_hz(harmonic, if_bin), start, length)
            if abs(self.rf[name]) == 0:
                raise ValueError(f"RF tone '{name}' is missing at the pins")
            for output in ("vi", "vq"):
                self.out[output, name] = phasor(time, vectors[output], if_bin * plan.bin_hz, start, length)

    def gain(self, output, tone):
        return self.out[output, tone] / self.rf[tone]

    def cg_db(self, output):
        return db(self.gain(output, "wanted"))

    def hr_db(self, output, tone):
        return db(self.gain(output, "wanted") / self.gain(output, tone))

    def irr_db(self):
        return image_rejection_db(self.out["vi", "wanted"], self.out["vq", "wanted"])

    def residual(self, output, if_phase_deg=(0.0, 0.0)):
        return residual(self.out[output, "wanted"], self.rf["wanted"], self.out[output, "third"], self.rf["third"],
                        if_phase_deg)

    def power_mw(self):
        t, p = window(self.time, self.vectors["psupply"], self.start, self.plan.window_s)
        return 1e3 * np.trapezoid(p, t) / self.plan.window_s

    def figures(self):
        hr3 = {output: self.hr_db(output, "third") for output in ("vi", "vq")}
        hr5 = {output: self.hr_db(output, "fifth") for output in ("vi", "vq")}
        return {
            "cg_i_db": self.cg_db("vi"),
            "cg_q_db": self.cg_db("vq"),
            "irr_db": self.irr_db(),
            "power_mw": self.power_mw(),
            "hr3_i_db": hr3["vi"],
            "hr3_q_db": hr3["vq"],
            "hr5_i_db": hr5["vi"],
            "hr5_q_db": hr5["vq"],
            "hr3_db": worst(hr3["vi"], hr3["vq"]),
            "hr5_db": worst(hr5["vi"], hr5["vq"]),
        }
