"""Figures of a run with the wanted tone alone, from the waveform that its deck wrote."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.usage import UsageError, ngspice_cpu  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.chain import WantedRun  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=64, help="LO cycles in the window (32 reads the gain alone)")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "wanted.txt"
    print(f"wanted: reading {path}", file=sys.stderr)
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    names = [name for name in ("vi", "vq", "vrf") if name in header]
    time, vectors = read_wrdata(path, names or ["vi", "vrf"])

    # keep the wanted tone at fLO + 10.9 MHz, which is bin 1 of a 32-cycle window
    if arguments.cycles not in (32, 64):
        raise SystemExit(f"wanted: a window of {arguments.cycles} LO cycles has no bin at the wanted tone")
    plan = BinPlan(cycles=arguments.cycles, wanted=arguments.cycles // 32)
    for name, value in WantedRun(time, vectors, plan=plan).figures().items():
        # the harmonic bins of a shorter window are not the tone plan's, so only the gain is read there
        if arguments.cycles == 64 or name.startswith("cg"):
            print(f"{name} = {value:.4f}")

    # report the simulator's own CPU time and time points
    log = (folder / "run.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*([0-9]+)", log)
    try:
        print(f"wanted_cpu_s = {ngspice_cpu(log):.1f}")
    except UsageError as error:
        raise SystemExit(f"wanted: {error}")
    if not points:
        raise SystemExit("wanted: no time points in run.log")
    print(f"wanted_points = {int(points.group(1))}")


if __name__ == "__main__":
    main()
