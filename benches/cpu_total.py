"""CPU time of the simulations of one sign-off run, summed from each bench's own CPU figure."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_S = 11000
FIGURE = re.compile(r"^(\w*cpu_s)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
POINTS = re.compile(r"^((?:chain|wanted|trim)_points)\s*=\s*([0-9.eE+]+)\s*$", re.MULTILINE)
OUTPUTS = ("post.log", "command.log")


class TotalError(ValueError):
    """A run folder without its CPU figure, or no run at all."""


def run_folders(root):
    """Every folder under root's spec folders in which signoff ran a deck (run.sp) or a command.

    Layout, extraction and flow tools keep their own logs elsewhere in the output folder.
    """
    return sorted({path.parent for name in ("run.sp", "command.log") for path in Path(root).rglob(name)
                   if "spec" in path.relative_to(root).parts})


def run_cpu(folder):
    """The CPU figure that a bench printed for one run, and its time points where it printed them."""
    text = "".join((folder / name).read_text(errors="replace") for name in OUTPUTS if (folder / name).is_file())
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise TotalError(f"{folder}: {len(found)} CPU figures printed, expected one")
    points = sum(float(value) for _, value in POINTS.findall(text))
    return float(found[0][1]), points


def bench_of(folder, root):
    parts = folder.relative_to(root).parts
    return parts[parts.index("spec") + 1] if "spec" in parts else parts[0]


def totals(roots):
    benches = defaultdict(lambda: {"runs": 0, "cpu": 0.0, "longest": 0.0, "points": 0.0})
    for root in roots:
        root = Path(root)
        folders = run_folders(root)
        if not folders:
            raise TotalError(f"no runs under {root}")
        for folder in folders:
            cpu, points = run_cpu(folder)
            entry = benches[f"{root.name}/{bench_of(folder, root)}"]
            entry["runs"] += 1
            entry["cpu"] += cpu
            entry["longest"] = max(entry["longest"], cpu)
            entry["points"] += points
    return dict(benches)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="sign-off output folders, such as build/signoff/cherm")
    arguments = parser.parse_args(argv)
    print("cpu: summing the CPU figures of every run under " + ", ".join(arguments.roots), flush=True)
    try:
        benches = totals(arguments.roots)
    except (TotalError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':32} {'runs':>5} {'CPU-s':>9} {'longest':>9} {'points':>9}")
    for name, entry in sorted(benches.items(), key=lambda item: -item[1]["cpu"]):
        points = f"{entry['points']:9.0f}" if entry["points"] else f"{'':9}"
        print(f"{name:32} {entry['runs']:5d} {entry['cpu']:9.0f} {entry['longest']:9.0f} {points}")
    total = sum(entry["cpu"] for entry in benches.values())
    verdict = "within" if total <= BUDGET_S else "over"
    print(f"simulation CPU total = {total:.0f} s, {verdict} the budget of {BUDGET_S} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
