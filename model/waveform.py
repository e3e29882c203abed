"""Waveform files written by ngspice."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or cannot be read."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file with one time scale and a header of vector names.

    The deck must set wr_singlescale and wr_vecnames. Returns the time vector and a
    dict of the requested vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise WaveformError(f"{path}: first line must name the vectors, starting with time")
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: vectors {missing} are not in the file")

    # parse every row; a short or non-numeric row is an error, never a zero
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise WaveformError(f"{path}: only {len(rows)} data rows")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: data[:, columns[name.lower()]] for name in names}
