"""CPU time of an ngspice run, from the usage report that its deck prints."""

import re
from pathlib import Path

# times that 'rusage all' prints, which together cover parsing and every analysis
PARTS = {
    "analysis": r"Total analysis time \(seconds\)",
    "loading": r"Netlist loading time",
    "expansion": r"Subckt and Param expansion time",
    "parsing": r"Netlist parsing time",
}


class UsageError(ValueError):
    """The log holds no complete usage report."""


def ngspice_cpu(log):
    """CPU seconds of one ngspice run: netlist parsing plus every analysis, from its last usage report."""
    text = Path(log).read_text() if isinstance(log, Path) else log
    total = 0.0
    for name, pattern in PARTS.items():
        found = re.findall(pattern + r"\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise UsageError(f"no '{pattern.replace(chr(92), '')}' in the ngspice log")
        total += float(found[-1])
    return total
