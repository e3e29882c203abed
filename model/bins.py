"""Tone and bin plan of the chain testbench."""

from dataclasses import dataclass
from itertools import combinations_with_replacement, product


HARMONICS = {"wanted": 1, "third": 3, "fifth": 5, "seventh": 7, "ninth": 9}


@dataclass(frozen=True)
class BinPlan:
    """Wanted tone near fLO, third- and fifth-harmonic tones near 3 fLO and 5 fLO.

    Every tone sits on a whole bin of fLO / cycles, so one window of that many LO
    cycles holds each tone and each IF product exactly. Tones near 7 fLO and 9 fLO
    are planned only where seventh and ninth name their bins.
    """

    flo: float = 0.35e9
    cycles: int = 64
    wanted: int = 2
    third: int = 3
    fifth: int = 5
    seventh: int | None = None
    ninth: int | None = None
    guard: tuple = (1, 4)

    @property
    def bin_hz(self):
        return self.flo / self.cycles

    @property
    def window_s(self):
        return self.cycles / self.flo

    def rf_bin(self, harmonic, if_bin):
        return harmonic * self.cycles + if_bin

    def rf_hz(self, harmonic, if_bin):
        return self.rf_bin(harmonic, if_bin) * self.bin_hz

    def tones(self):
        """RF tones as (name, LO harmonic, IF bin)."""
        bins = {"wanted": self.wanted, "third": self.third, "fifth": self.fifth,
                "seventh": self.seventh, "ninth": self.ninth}
        return [(name, HARMONICS[name], if_bin) for name, if_bin in bins.items() if if_bin is not None]

    def harmonic_tones(self):
        """Harmonic tones as (LO harmonic, name), without the wanted tone."""
        return [(harmonic, name) for name, harmonic, _ in self.tones() if harmonic > 1]

    def products(self, max_harmonic=9):
        """IF bins of the tones' own harmonics and of two- and three-tone products.

        Each entry is (label, order, |IF bin|), formed on the IF tones after
        down-conversion, where the TIA and the switches add their distortion.
        """
        if_bins = {name: if_bin for name, _, if_bin in self.tones()}
        found = []
        for name, value in if_bins.items():
            for order in range(2, max_harmonic + 1):
                found.append((f"{order}*{name}", order, order * value))
        names = list(if_bins)
        for order in (2, 3):
            for picked in combinations_with_replacement(names, order):
                if len(set(picked)) == 1:
                    continue
                for signs in product((1, -1), repeat=order):
                    if signs[0] < 0:
                        continue
                    # a tone taken with both signs is compression of that tone, not a new tone
                    if any(name == other and sign != other_sign
                           for sign, name in zip(signs, picked) for other_sign, other in zip(signs, picked)):
                        continue
                    value = sum(sign * if_bins[name] for sign, name in zip(signs, picked))
                    label = "".join(("+" if sign > 0 else "-") + name for sign, name in zip(signs, picked))
                    found.append((label.lstrip("+"), order, abs(value)))
        return found

    def collisions(self, orders=(2, 3), max_harmonic=9):
        """Products of the given orders that land on the IF bin of a tone."""
        targets = {if_bin: name for name, _, if_bin in self.tones()}
        return [(label, targets[value]) for label, order, value in self.products(max_harmonic)
                if order in orders and value in targets]
