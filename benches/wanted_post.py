"""Figures of a run with the wanted tone alone, from the waveform that its deck wrote."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.chain import WantedRun  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "wanted.txt"
    print(f"wanted: reading {path}", file=sys.stderr)
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    names = [name for name in ("vi", "vq", "vrf") if name in header]
    time, vectors = read_wrdata(path, names or ["vi", "vrf"])
    for name, value in WantedRun(time, vectors).figures().items():
        print(f"{name} = {value:.4f}")

    # report the simulator's own CPU time of the transient
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text())
    if not match:
        raise SystemExit("wanted: no analysis time in run.log")
    print(f"wanted_cpu_s = {float(match.group(1)):.1f}")


if __name__ == "__main__":
    main()
