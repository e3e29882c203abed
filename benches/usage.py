"""CPU time of an ngspice run, from the process status that its deck prints."""

import os
import re
from pathlib import Path

# ngspice's own usage report gives wall-clock times, so a deck prints its process status instead
STATUS = re.compile(r"^\d+ \(ngspice\) (.+)$", re.MULTILINE)


class UsageError(ValueError):
    """The log holds no readable process status."""


def status_cpu(line):
    """User plus system CPU seconds from the fields of /proc/PID/stat that follow the command name."""
    fields = line.split()
    if len(fields) < 13:
        raise UsageError(f"process status too short: {line[:80]!r}")
    try:
        ticks = int(fields[11]) + int(fields[12])
    except ValueError as error:
        raise UsageError(f"process status unreadable: {line[:80]!r}") from error
    return ticks / os.sysconf("SC_CLK_TCK")


def ngspice_cpu(log):
    """CPU seconds of one ngspice run, from the last process status in its log."""
    text = Path(log).read_text(errors="replace") if isinstance(log, Path) else log
    found = STATUS.findall(text)
    if not found:
        raise UsageError("no ngspice process status in the log")
    return status_cpu(found[-1])


def process_cpu(pid):
    """CPU seconds so far of a running ngspice process."""
    line = Path(f"/proc/{pid}/stat").read_text()
    return status_cpu(line[line.rindex(")") + 2:])
