"""Chain figures from the waveform that the chain deck wrote."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.chain import VECTORS, ChainRun  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"chain: reading {folder / 'chain.txt'}", file=sys.stderr)
    time, vectors = read_wrdata(folder / "chain.txt", VECTORS)
    run = ChainRun(time, vectors)
    for name, value in run.figures().items():
        print(f"{name} = {value:.4f}")

    # report the simulator's own CPU time of the transient
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text())
    if not match:
        raise SystemExit("chain: no analysis time in run.log")
    print(f"chain_cpu_s = {float(match.group(1)):.1f}")


if __name__ == "__main__":
    main()
