"""Merging the parallel fingers of an extracted netlist."""

from pathlib import Path

import pytest

from layout.merge_extracted import NetlistError, merge

CASES = Path(__file__).parent / "cases"


def merged(name):
    return merge((CASES / name).read_text().splitlines())


def test_parallel_fingers_merge_with_their_areas_in_order():
    lines, counts = merged("extracted_small.spice")
    devices = [line for line in lines if line.startswith("X")]
    assert counts["devices_in"] == 4 and counts["shorted"] == 1 and counts["devices_out"] == 2
    short = next(line for line in devices if "l=0.13u" in line)
    assert "w=6e-07" in short and "ng=2" in short
    # the flipped finger's drain area lands on the same net as the other's
    assert "ad=2e-13" in short and "as=4e-13" in short


def test_parallel_capacitors_add_and_self_loops_drop():
    lines, counts = merged("extracted_small.spice")
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == ["C0 D S 3e-15"]
    assert counts["capacitance_f"] == pytest.approx(3e-15)


def test_a_device_of_other_length_stays_apart():
    lines, _ = merged("extracted_small.spice")
    assert any("l=2u" in line and "ng=1" in line for line in lines)


def test_garbled_size_fails():
    with pytest.raises(NetlistError, match="not a size"):
        merged("extracted_garbled.spice")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no complete subcircuit"):
        merge([])
