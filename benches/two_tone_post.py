"""In-band IIP3 from the two-tone chain run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model.bins import BinPlan  # noqa: E402
from model.chain import SETTLE_S  # noqa: E402
from model.linearity import amplitude_dbm  # noqa: E402
from model.spectrum import phasor  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

PLAN = BinPlan()
LOWER, UPPER = 4, 6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"two_tone: reading {folder / 'two_tone.txt'}", file=sys.stderr)
    time, vectors = read_wrdata(folder / "two_tone.txt", ["vi", "vq", "vrf"])

    def at(name, frequency):
        return abs(phasor(time, vectors[name], frequency, SETTLE_S, PLAN.window_s))

    # input tones at the pins, outputs at their IF bins and at the lower product 2 f1 - f2
    amplitude = np.sqrt(at("vrf", PLAN.rf_hz(1, LOWER)) * at("vrf", PLAN.rf_hz(1, UPPER)))
    worst = np.inf
    for output in ("vi", "vq"):
        tones = np.sqrt(at(output, LOWER * PLAN.bin_hz) * at(output, UPPER * PLAN.bin_hz))
        product = at(output, (2 * LOWER - UPPER) * PLAN.bin_hz)
        fifth = at(output, (3 * UPPER - 2 * LOWER) * PLAN.bin_hz)
        gain = tones / amplitude
        intercept = amplitude * np.sqrt(tones / product)
        print(f"im3_{output[-1]}_dbc = {20 * np.log10(product / tones):.3f}")
        print(f"im5_{output[-1]}_dbc = {20 * np.log10(fifth / tones):.3f}")
        print(f"iip3_{output[-1]}_dbm = {amplitude_dbm(intercept):.3f}")
        print(f"gain_{output[-1]}_db = {20 * np.log10(gain):.3f}")
        worst = min(worst, amplitude_dbm(intercept))
    print(f"tone_dbm = {amplitude_dbm(amplitude):.3f}")
    print(f"iip3_two_tone_dbm = {worst:.3f}")


if __name__ == "__main__":
    main()
