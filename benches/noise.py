"""DSB noise figure estimate from .noise at frozen switch phases."""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches.session import ROOT, Session, SimulationError, child_cpu, log, resolved, write_deck  # noqa: E402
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

# Stand-in for the source admittance that the switching quads present to the I TIA. It is open
# except while the baseband noise is read, and it makes no noise of its own, because the noise
# of the quads' network is counted on the RF side. The capacitor may be negative.
SOURCE_STAND_IN = """
RSTAND xdut.sum_i_p xdut.sum_i_n 1e15 noisy=0
CSTAND xdut.sum_i_p xdut.sum_i_n 0
"""

# one quadrature at mid-code with its quads frozen, driven differentially from the TIA side
QUAD_SOURCE = """
VDD VDD 0 dc {vdd}
XBIAS VDD 0 vbp vcm ibti ibtq cherm_bias
XPI ibti ibti VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XPQ ibtq ibtq VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XQUAD VDD 0 rfp rfn vbp vcm VDD 0 VDD 0 VDD 0
+ VDD 0 0 0 0 VDD 0 0 0 0 sump sumn cherm_quadrature
RRFP rfp 0 50
RRFN rfn 0 50
VZP sump vcm dc 0 ac 0.5
VZN sumn vcm dc 0 ac 0.5 180
"""


def frozen_top():
    """The top level with its LO generator replaced by static levels on the LO lines."""
    text = (ROOT / "cells" / "cherm.sp").read_text()
    text = re.sub(r"^XLO .*\n(\+.*\n)*", FROZEN_LO.lstrip("\n"), text, flags=re.MULTILINE)
    if "cherm_lo" in text.split(".subckt", 1)[1].split("\n", 1)[1]:
        raise SimulationError("the LO generator is still in the frozen top level")
    return text


def probed_tia():
    """The TIA with zero-volt sources in series with its amplifier inputs, to read the noise gain."""
    text = (ROOT / "cells" / "cherm_tia.sp").read_text()
    text, count = re.subn(r"^(XOTA \S+ \S+) INP INN ", r"VNGP ota_inp INP dc 0 ac 0\nVNGN ota_inn INN dc 0 ac 0 180\n\1 ota_inp ota_inn ",
                          text, flags=re.MULTILINE)
    text, names = re.subn(r"^(\.(subckt|ends)) cherm_tia\b", r"\1 cherm_tia_probe", text, flags=re.MULTILINE)
    if count != 1 or names != 2:
        raise SimulationError("cannot place the noise gain probe in the TIA")
    return text


def chain_body():
    body = resolved("benches/chain_circuit.sp")
    include = f".include {ROOT / 'cells' / 'cherm.sp'}"
    if include not in body:
        raise SimulationError("the chain circuit no longer includes the top level")
    top, count = re.subn(r"^(XTIAI .*) cherm_tia$", r"\1 cherm_tia_probe", frozen_top(), flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("cannot find the I TIA in the top level")
    return body.replace(include, probed_tia() + top)


def quad_admittance(folder):
    """Admittance that the switching quads of one quadrature present to the TIA input at the IF.

    The frozen quads are read at every odd harmonic of the LO on both sides of it, and each
    sideband is weighted by the power of its square-wave coefficient. The reactive parts of
    the two sidebands nearly cancel, so the result is close to the conductance of the
    transconductors' output network.
    """
    deck = write_deck(folder, "noise_source", f".include {ROOT / 'cells' / 'cherm_quadrature.sp'}" + QUAD_SOURCE)
    session = Session(deck, folder)
    try:
        def admittance(frequency):
            session.run(f"ac lin 1 {frequency} {frequency}", "let ys = -i(vzp)")
            value = complex(session.value("real(ys)"), session.value("imag(ys)"))
            session.run("destroy all")
            return value

        frozen = admittance(IF_HZ)
        switching = 0j
        for order in ORDERS:
            weight = abs(lo_harmonic(order)) ** 2
            upper = admittance(order * PLAN.flo + IF_HZ)
            lower = admittance(order * PLAN.flo - IF_HZ)
            switching += weight * (upper + lower.conjugate())
            log(f"noise: quads at {order} fLO, {1 / upper.real:.0f} ohm in parallel with {upper.imag / (2 * np.pi * order * PLAN.flo) * 1e12:.3f} pF")
    finally:
        session.close()
    if switching.real <= 0:
        raise SimulationError("the quads present no conductance to the TIA")
    return frozen, switching


def noise_gain(session):
    """Differential output per volt in series with the I TIA's amplifier inputs, at the IF."""
    session.run("alter @iacip[acmag] = 0", "alter @iacin[acmag] = 0",
                "alter @v.xdut.xtiai.vngp[acmag] = 0.5", "alter @v.xdut.xtiai.vngn[acmag] = 0.5",
                f"ac lin 1 {IF_HZ} {IF_HZ}", "let zi = v(ip) - v(in)")
    value = session.value("mag(zi)")
    session.run("destroy all", "alter @v.xdut.xtiai.vngp[acmag] = 0", "alter @v.xdut.xtiai.vngn[acmag] = 0",
                "alter @iacip[acmag] = 0.5", "alter @iacin[acmag] = 0.5")
    return value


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


def quad_switches(netlist):
    """Instance names of the core's quad switches, the devices whose gate is an LO port."""
    switches = set()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "cherm_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(("x", "m")) and len(words) > 2 and words[2].startswith("lo"):
            switches.add(words[0])
    if not switches:
        raise SimulationError(f"no quad switch of cherm_core found in {netlist}")
    return switches


SWITCHES = set()


def group(name):
    # everything of a quadrature but its quad switches sits on the RF side of the switches
    parts = name.lower().split(".")
    if any(quadrature in parts for quadrature in QUADRATURES):
        if "xcore" in parts and parts[parts.index("xcore") + 1] in SWITCHES:
            return "baseband"
        return "gm"
    if name in SOURCE:
        return "source"
    return "baseband"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.process_time()
    SWITCHES.update(quad_switches(os.environ["SIGNOFF_NETLIST"]))
    log(f"noise: {len(SWITCHES)} quad switches in the core")
    log("noise: reading the source admittance of the quads")
    quads_frozen, quads_switching = quad_admittance(folder)

    deck = write_deck(folder, "noise", chain_body() + AC_PROBE + SOURCE_STAND_IN)
    session = Session(deck, folder)
    quadrature = Quadrature()
    weights, phases = quadrature.paths()
    frozen = np.sum(weights) ** 2
    try:
        if_gain = transimpedance(session, IF_HZ)
        gain_frozen = noise_gain(session)

        # Read the baseband noise with the frozen quads' admittance at the IF replaced by the one
        # they present while switching. Frozen, the coupling capacitors are nearly open at 1 MHz and
        # the amplifier's noise gain is too low. Switching, they pass the transconductors' output
        # network, which the sidebands at the LO harmonics bring to the IF.
        stand_in = quads_switching - quads_frozen
        if stand_in.real <= 0:
            raise SimulationError("the switching quads conduct less than the frozen ones")
        session.run(f"alter rstand = {1 / stand_in.real:.6g}",
                    f"alter cstand = {stand_in.imag / (2 * np.pi * IF_HZ):.6g}")
        gain_switching = noise_gain(session)
        baseband = contributions(session, folder, IF_HZ)
        session.run("alter rstand = 1e15", "alter cstand = 0")
        log(f"noise: amplifier noise gain {gain_frozen:.3f} frozen, {gain_switching:.3f} switching")

        # Take the RF-side noise at each odd LO harmonic to the IF through the ratio of the
        # transimpedances. The source folds with the harmonic sums of the three paths, and the
        # noise of each path with its own square wave.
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
    print(f"quad_source_ohm = {1 / quads_switching.real:.1f}")
    print(f"noise_gain_frozen = {gain_frozen:.3f}")
    print(f"noise_gain_used = {gain_switching:.3f}")
    for name, value in totals.items():
        print(f"noise_{name} = {value / reference:.4f}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:5]:
        print(f"baseband contributor {name}: {value / reference:.4f} of the source")
    print(f"noise_cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
