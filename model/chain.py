"""Figures of one chain run, from its waveform file."""

import numpy as np

from .bins import BinPlan
from .measure import db, image_rejection_db, worst
from .spectrum import phasor, window
from .trim import rejection_db, residual

SETTLE_S = 20e-9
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
            for output in ("vi", "vq"):
                self.out[output, name] = phasor(time, vectors[output], if_bin * plan.bin_hz, start, length)
        self.empty = {}
        for if_bin in plan.guard:
            for output in ("vi", "vq"):
                self.empty[output, if_bin] = phasor(time, vectors[output], if_bin * plan.bin_hz, start, length)

        # take a tone 60 dB under the strongest as absent, because the other tones leak into its bin
        # on the simulator's uneven time points and would leave a rejection figure that means nothing
        strongest = max(abs(value) for value in self.rf.values())
        for name, value in self.rf.items():
            if abs(value) <= 1e-3 * strongest:
                raise ValueError(f"RF tone '{name}' is missing at the pins")

    def gain(self, output, tone):
        return self.out[output, tone] / self.rf[tone]

    def cg_db(self, output):
        return db(self.gain(output, "wanted"))

    def hr_db(self, output, tone):
        return db(self.gain(output, "wanted") / self.gain(output, tone))

    def irr_db(self):
        return image_rejection_db(self.out["vi", "wanted"], self.out["vq", "wanted"])

    def floor_db(self, output):
        """Output at the guard bins, which no tone reaches, below the wanted tone; the lower bin sets it.

        A node that still settles in the window leaks into the bins next to the tones, and most
        into the lowest, so this reads the same start-up transient as a run without the
        harmonic tones.
        """
        lowest = None
        for if_bin in self.plan.guard:
            level = abs(self.empty[output, if_bin])
            value = np.inf if level == 0 else db(self.out[output, "wanted"] / level)
            lowest = value if lowest is None else worst(lowest, value)
        return lowest

    def residual(self, output, if_phase_deg=(0.0, 0.0)):
        return residual(self.out[output, "wanted"], self.rf["wanted"], self.out[output, "third"], self.rf["third"],
                        if_phase_deg)

    def power_mw(self):
        t, p = window(self.time, self.vectors["psupply"], self.start, self.plan.window_s)
        return 1e3 * np.trapezoid(p, t) / self.plan.window_s

    def figures(self):
        figures = {
            "cg_i_db": self.cg_db("vi"),
            "cg_q_db": self.cg_db("vq"),
            "irr_db": self.irr_db(),
            "power_mw": self.power_mw(),
        }
        rejection = {harmonic: {output: self.hr_db(output, tone) for output in ("vi", "vq")}
                     for harmonic, tone in self.plan.harmonic_tones()}
        for harmonic, values in rejection.items():
            figures[f"hr{harmonic}_i_db"] = values["vi"]
            figures[f"hr{harmonic}_q_db"] = values["vq"]
        for harmonic, values in rejection.items():
            figures[f"hr{harmonic}_db"] = worst(values["vi"], values["vq"])
        figures["floor_i_db"] = self.floor_db("vi")
        figures["floor_q_db"] = self.floor_db("vq")
        figures["floor_db"] = worst(figures["floor_i_db"], figures["floor_q_db"])
        return figures


class WantedRun:
    """Phasors of a run with the wanted tone alone.

    The output at the third- and fifth-harmonic bins is then the floor under which no
    rejection figure can be read: leakage of a start-up transient, noise, or a product of
    the wanted tone. A floor is given in dB below the wanted output, like HR.
    """

    def __init__(self, time, vectors, plan=BinPlan(), start=SETTLE_S):
        self.plan = plan
        self.rf = phasor(time, vectors["vrf"], plan.rf_hz(1, plan.wanted), start, plan.window_s)
        if abs(self.rf) == 0:
            raise ValueError("RF tone 'wanted' is missing at the pins")
        self.outputs = [name for name in ("vi", "vq") if name in vectors]
        if not self.outputs:
            raise ValueError("no output vector (vi or vq) in the run")
        self.out = {}
        for output in self.outputs:
            for name, _, if_bin in plan.tones():
                self.out[output, name] = phasor(time, vectors[output], if_bin * plan.bin_hz, start, plan.window_s)
            if abs(self.out[output, "wanted"]) == 0:
                raise ValueError(f"wanted tone is missing at output {output}")

    def cg_db(self, output):
        return db(self.out[output, "wanted"] / self.rf)

    def floor_db(self, output, tone):
        level = abs(self.out[output, tone])
        if level == 0:
            return np.inf
        return db(self.out[output, "wanted"] / level)

    def figures(self):
        figures = {}
        for output in self.outputs:
            side = output[-1]
            figures[f"cg_{side}_db"] = self.cg_db(output)
            figures[f"floor3_{side}_db"] = self.floor_db(output, "third")
            figures[f"floor5_{side}_db"] = self.floor_db(output, "fifth")
        if len(self.outputs) == 1:
            figures["cg_db"] = self.cg_db(self.outputs[0])
        floors = [value for name, value in figures.items() if name.startswith("floor")]
        lowest = floors[0]
        for value in floors[1:]:
            lowest = worst(lowest, value)
        figures["floor_db"] = lowest
        return figures
