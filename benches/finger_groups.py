"""Merged transconductor devices split into parallel groups of a few fingers, for mismatch samples.

The kit's MOS mismatch wrappers draw the threshold and mobility terms scaled by the gate area,
but the width and length offsets once for each instance whatever its finger count. The merged
extraction (layout/merge_extracted.py) makes every finger group of the core one instance, so
a path of 85 fingers carries the 1.5% length error of a single 0.13 um finger. A bench that
reads mismatch samples splits each device with a drain or source on a transconductor output
(the RAW ports of cherm_core) into parallel instances of at most MAX_FINGERS fingers, whose
sizes add up to the merged device's. The nominal circuit is unchanged; the split still draws
one length offset for up to MAX_FINGERS fingers, so the samples stay pessimistic.
"""

import math
import re

MAX_FINGERS = 16
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALED = ("w", "ad", "as", "pd", "ps")
SIZE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)(u?)$")


class GroupError(ValueError):
    """A line of the core netlist that the split cannot read."""


def _size(text):
    match = SIZE.match(text)
    if not match:
        raise GroupError(f"not a size: {text}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def _is_output(node):
    return node.upper().startswith("RAW")


def split_groups(text, cell="cherm_core", max_fingers=MAX_FINGERS):
    """Netlist text with the transconductor devices of one cell split; returns (text, devices in, devices out)."""
    out = []
    inside = found = False
    count_in = count_out = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words and words[0].lower() == ".ends":
            inside = False
        if not inside or not words or not words[0].upper().startswith("X") or len(words) < 6 \
                or words[5] not in MOS_MODELS or not (_is_output(words[1]) or _is_output(words[3])):
            if inside and words and words[0].startswith("+"):
                raise GroupError(f"continuation lines are not expected in {cell}: {line}")
            out.append(line)
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        fingers = int(values.get("ng", "1"))
        parts = math.ceil(fingers / max_fingers)
        count_in += 1
        if parts == 1:
            out.append(line)
            count_out += 1
            continue
        for part in range(parts):
            share = fingers // parts + (1 if part < fingers % parts else 0)
            sized = dict(values)
            sized["ng"] = str(share)
            for key in SCALED:
                if key in sized:
                    sized[key] = f"{_size(sized[key]) * share / fingers:.6g}"
            out.append(" ".join([f"{words[0]}_{part}"] + words[1:6] + [f"{key}={value}" for key, value in sized.items()]))
            count_out += 1
    if not found:
        raise GroupError(f"no subcircuit {cell} in the netlist")
    if count_in == 0:
        raise GroupError(f"no transconductor device in {cell}")
    return "\n".join(out) + "\n", count_in, count_out
