"""Reading waveform files: a bad file must fail with a clear error, never read as zero."""

from pathlib import Path

import numpy as np
import pytest

from model.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_a_good_file():
    time, vectors = read_wrdata(CASES / "wave_good.txt", ["v(ip,in)", "v(qp,qn)"])
    assert len(time) == 5
    assert np.allclose(vectors["v(ip,in)"], [0.0, 0.1, 0.2, 0.1, 0.0])


@pytest.mark.parametrize("name, words", [
    ("wave_missing.txt", "missing"),
    ("wave_empty.txt", "empty"),
    ("wave_garbled.txt", "not a number"),
    ("wave_short_row.txt", "fields"),
    ("wave_no_header.txt", "first line"),
    ("wave_time_back.txt", "does not increase"),
    ("wave_nan.txt", "not finite"),
])
def test_bad_files_fail(name, words):
    with pytest.raises(WaveformError, match=words):
        read_wrdata(CASES / name, ["v(ip,in)", "v(qp,qn)"])


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="not in the file"):
        read_wrdata(CASES / "wave_good.txt", ["v(ip,in)", "v(x)"])
