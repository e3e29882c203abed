"""Parallel fingers of an extracted netlist merged into multi-finger devices."""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    """A line of the extracted netlist that cannot be read."""


def number(text):
    match = SIZE.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a size: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(lines):
    """Merged netlist lines, with a count of what went in and out."""
    header, footer = [], []
    devices = defaultdict(lambda: {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0})
    capacitors = defaultdict(float)
    counts = {"devices_in": 0, "shorted": 0, "capacitors_in": 0}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            header.append(line)
            continue
        if words[0].lower() == ".ends":
            footer.append(line)
            inside = False
            continue
        if not inside:
            raise NetlistError(f"line outside the subcircuit: {line}")
        if words[0].startswith("+"):
            raise NetlistError(f"continuation lines are not expected: {line}")
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and words[5] in MOS_MODELS:
            counts["devices_in"] += 1
            drain, gate, source, bulk, model = words[1:6]
            values = dict(word.split("=", 1) for word in words[6:])
            if drain == gate == source == bulk:
                counts["shorted"] += 1
                continue

            # drain and source are interchangeable, so order them by name
            flipped = source < drain
            if flipped:
                drain, source = source, drain
            key = (model, drain, gate, source, bulk, values["l"])
            entry = devices[key]
            entry["w"] += number(values["w"])
            entry["ad"] += number(values["as" if flipped else "ad"])
            entry["as"] += number(values["ad" if flipped else "as"])
            entry["pd"] += number(values["ps" if flipped else "pd"])
            entry["ps"] += number(values["pd" if flipped else "ps"])
            entry["ng"] += 1
        elif kind == "C" and len(words) == 4:
            counts["capacitors_in"] += 1
            first, second = sorted(words[1:3])
            if first != second:
                capacitors[first, second] += number(words[3])
        else:
            raise NetlistError(f"unexpected element: {line}")
    if not header or not footer:
        raise NetlistError("no complete subcircuit")

    out = list(header)
    for index, ((model, drain, gate, source, bulk, length), entry) in enumerate(sorted(devices.items())):
        out.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={entry['w']:.6g} l={length} ng={entry['ng']}"
                   f" ad={entry['ad']:.6g} as={entry['as']:.6g} pd={entry['pd']:.6g} ps={entry['ps']:.6g} pre_layout=0")
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        out.append(f"C{index} {first} {second} {value:.6g}")
    out.extend(footer)
    counts.update(devices_out=len(devices), capacitors_out=len(capacitors),
                  capacitance_f=sum(capacitors.values()))
    return out, counts


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"merge: reading {source}", flush=True)
    lines, counts = merge(source.read_text().splitlines())
    target.write_text(f"* {source.stem}, extracted by Magic, parallel fingers merged by layout/merge_extracted.py\n"
                      + "\n".join(lines) + "\n")
    print(f"merge: {counts['devices_in']} devices in, {counts['shorted']} shorted dummies dropped,"
          f" {counts['devices_out']} out; {counts['capacitors_in']} capacitors in, {counts['capacitors_out']} out,"
          f" {counts['capacitance_f'] * 1e15:.1f} fF; written to {target}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError, KeyError, IndexError) as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
