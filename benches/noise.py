"""DSB noise figure estimate from .noise at frozen switch phases, folded with the model's equations.

The RF-side noise (source and transconductors) is read at each odd LO harmonic and taken to
the IF through the ratio of the TIA transimpedance at the IF and at that harmonic. The source
folds with the harmonic sums of the three paths, each path's own noise with its own square
wave. The baseband noise (TIA, feedback resistors, switches, bias) is read at 1 MHz with the
switches frozen, so the OTA's noise gain is that of the frozen input network at 1 MHz.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches.session import ROOT, Session, SimulationError, log, resolved, write_deck  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.mixer import Quadrature, lo_harmonic  # noqa: E402

PLAN = BinPlan()
IF_HZ = 1e6
ORDERS = range(1, 16, 2)
QUADRATURES = ("xqi", "xqq")
SOURCE = ("rrfp", "rrfn")

# frozen LO: every path on its LO+ half, the instant at which the three I paths all conduct
FROZEN_LO = """
VLOIEP lo_ie_p VSS dc {vdd}
VLOIEN lo_ie_n VSS dc 0
VLOICP lo_ic_p VSS dc {vdd}
VLOICN lo_ic_n VSS dc 0
VLOILP lo_il_p VSS dc {vdd}
VLOILN lo_il_n VSS dc 0
VLOQEP lo_qe_p VSS dc {vdd}
VLOQEN lo_qe_n VSS dc 0
VLOQCP lo_qc_p VSS dc {vdd}
VLOQCN lo_qc_n VSS dc 0
VLOQLP lo_ql_p VSS dc {vdd}
VLOQLN lo_ql_n VSS dc 0
"""

AC_PROBE = """
IACIP 0 xdut.sum_i_p dc 0 ac 0.5
IACIN xdut.sum_i_n 0 dc 0 ac 0.5
"""


def frozen_top():
    """The top level with its LO generator replaced by static levels on the LO lines."""
    text = (ROOT / "cells" / "cherm.sp").read_text()
    text = re.sub(r"^XLO .*\n(\+.*\n)*", FROZEN_LO.lstrip("\n"), text, flags=re.MULTILINE)
    if "cherm_lo" in text.split(".subckt", 1)[1].split("\n", 1)[1]:
        raise SimulationError("the LO generator is still in the frozen top level")
    return text


def chain_body():
    body = resolved("benches/chain_circuit.sp")
    include = f".include {ROOT / 'cells' / 'cherm.sp'}"
    if include not in body:
        raise SimulationError("the chain circuit no longer includes the top level")
    return body.replace(include, frozen_top())


def contributions(session, folder, frequency):
    """Output noise power density of every device at one frequency, in V^2/Hz.

    ngspice lists each device's total beside its parts (thermal, flicker and the like,
    some with spaces in their names), so a total is a vector whose name starts others.
    The totals must add up to the whole output noise.
    """
    session.run(f"noise v(ip,in) iacip lin 1 {frequency} {frequency} 1", "set wr_vecnames", "set wr_singlescale")
    listing = session.run("display")
    names = [line.rsplit(":", 1)[0].strip() for line in listing.splitlines() if "density, real" in line]
    names = [name for name in names if name.startswith("onoise_")]
    totals = [name for name in names if " " not in name and name != "onoise_spectrum"
              and any(other.startswith(name + "_") for other in names)]
    values = {}
    for start in range(0, len(totals) + 1, 40):
        chunk = totals[start:start + 40] + (["onoise_spectrum"] if start == 0 else [])
        if not chunk:
            continue
        session.run(f"wrdata noise_part.txt {' '.join(chunk)}")
        lines = (folder / "noise_part.txt").read_text().split("\n")
        header, row = lines[0].split(), [float(word) for word in lines[1].split()]
        if len(header) != len(row) or header[1:] != chunk:
            raise SimulationError(f"unreadable noise columns at {frequency} Hz")
        values.update(zip(header[1:], row[1:]))
    session.run("destroy all")
    whole = values.pop("onoise_spectrum") ** 2
    density = {name[len("onoise_"):]: value ** 2 for name, value in values.items()}
    if not density or abs(sum(density.values()) / whole - 1) > 0.01:
        raise SimulationError(f"device noise adds up to {sum(density.values()) / whole:.4f} of the output noise at {frequency} Hz")
    return density


def transimpedance(session, frequency):
    session.run(f"ac lin 1 {frequency} {frequency}", "let zi = v(ip) - v(in)")
    value = session.value("mag(zi)")
    session.run("destroy all")
    return value


def group(name):
    # everything of a quadrature but its quad switches sits on the RF side of the switches
    if any(f".{quadrature}." in f".{name}." for quadrature in QUADRATURES) and ".xcore.xs" not in name:
        return "gm"
    if name in SOURCE:
        return "source"
    return "baseband"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = write_deck(folder, "noise", chain_body() + AC_PROBE)
    session = Session(deck, folder)
    quadrature = Quadrature()
    weights, phases = quadrature.paths()
    frozen = np.sum(weights) ** 2
    try:
        if_gain = transimpedance(session, IF_HZ)
        baseband = contributions(session, folder, IF_HZ)
        totals = {"source_fundamental": 0.0, "source_harmonics": 0.0, "gm": 0.0}
        for order in ORDERS:
            frequency = order * PLAN.flo + IF_HZ
            scale = (if_gain / transimpedance(session, frequency)) ** 2
            density = contributions(session, folder, frequency)
            source = sum(value for name, value in density.items() if group(name) == "source") * scale
            gm = sum(value for name, value in density.items() if group(name) == "gm") * scale
            source_fold = 2 * abs(lo_harmonic(order) * np.sum(weights * np.exp(1j * order * phases))) ** 2 / frozen
            totals["source_fundamental" if order == 1 else "source_harmonics"] += source_fold * source
            totals["gm"] += 2 * abs(lo_harmonic(order)) ** 2 * gm
            log(f"noise: {order} fLO, source {source:.3e}, gm {gm:.3e} V^2/Hz at IF")
    finally:
        session.close()

    devices = {name: value for name, value in baseband.items() if group(name) == "baseband"}
    totals["baseband"] = sum(devices.values())
    reference = totals["source_fundamental"]
    if reference <= 0:
        raise SimulationError("source noise of the fundamental band is zero")
    factor = sum(totals.values()) / reference

    print("note: nf_dsb_db is an estimate from .noise at frozen switch phases, flicker included,"
          " folded over the odd LO harmonics with the model's equations")
    print(f"nf_dsb_db = {10 * np.log10(factor):.3f}")
    for name, value in totals.items():
        print(f"noise_{name} = {value / reference:.4f}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:5]:
        print(f"baseband contributor {name}: {value / reference:.4f} of the source")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
