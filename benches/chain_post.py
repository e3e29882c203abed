"""Chain figures from the waveform that the chain deck wrote."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.usage import UsageError, ngspice_cpu  # noqa: E402
from model.chain import VECTORS, ChainRun  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


USAGE = {
    "transient": r"Transient analysis time",
    "load": r"Transient load time",
    "points": r"Transient timepoints",
    "iterations": r"Transient iterations",
    "rejected": r"Rejected timepoints",
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"chain: reading {folder / 'chain.txt'}", file=sys.stderr)
    time, vectors = read_wrdata(folder / "chain.txt", VECTORS)
    run = ChainRun(time, vectors)
    for name, value in run.figures().items():
        print(f"{name} = {value:.4f}")

    # report the simulator's own CPU time of the transient and where it went
    log = (folder / "run.log").read_text()
    usage = {}
    for name, pattern in USAGE.items():
        match = re.search(pattern + r"\s*=\s*([0-9.eE+-]+)", log)
        if not match:
            raise SystemExit(f"chain: no '{pattern}' in run.log")
        usage[name] = float(match.group(1))
    try:
        print(f"chain_cpu_s = {ngspice_cpu(log):.1f}")
    except UsageError as error:
        raise SystemExit(f"chain: {error}")
    print(f"chain_points = {usage['points']:.0f}")
    cycles = (run.time[-1] - run.time[0]) * run.plan.flo
    print(f"chain_points_per_lo_cycle = {usage['points'] / cycles:.1f}")
    print(f"chain_iterations_per_point = {usage['iterations'] / usage['points']:.2f}")
    print(f"chain_rejected_points = {usage['rejected']:.0f}")
    print(f"chain_load_share = {usage['load'] / usage['transient']:.3f}")


if __name__ == "__main__":
    main()
