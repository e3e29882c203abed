"""Block data of the switched quadrature model: paths, summing node, switches and LO gates."""

import os
from pathlib import Path

import numpy as np

from benches.session import ROOT, Session, SimulationError, log, write_deck
from model.switched_blocks import STEP_CODE, SwitchedBlocks
from model.trim import MID_CODE

PATHS = ("early", "center", "late")
LETTER = {"early": "e", "center": "c", "late": "l"}
TRIM_PREFIX = {"early": "vte", "late": "vtl"}
GATE_STEPS = 25
SWITCH_PROBE_HZ = 1e6

# trim words at mid-code, for the quadrature decks
MID_CODE_WORDS = """* trim words at mid-code
VTE4 te4 0 dc {vdd}
VTE3 te3 0 dc 0
VTE2 te2 0 dc 0
VTE1 te1 0 dc 0
VTE0 te0 0 dc 0
VTL4 tl4 0 dc {vdd}
VTL3 tl3 0 dc 0
VTL2 tl2 0 dc 0
VTL1 tl1 0 dc 0
VTL0 tl0 0 dc 0
"""

# TIA with its quad-input reference and the ADC-like load, for the quadrature decks
TIA_LOAD = """XTIA vdd 0 {inp} {inn} outp outn vcm ibti cherm_tia
XRCP outp cmo 0 rppd w=0.5u l=77u b=0
XRCN outn cmo 0 rppd w=0.5u l=77u b=0
RLP outp lp 100
CLP lp 0 1p
RLN outn ln 100
CLN ln 0 1p
"""

# quadrature with every quad input brought out, so each path can be read at its quad
OPEN_DECK = """
.include {cell}
VDD vdd 0 dc {{vdd}}
VQUAD vquad 0 dc {{vdd}}
XBIAS vdd 0 vbp vcm ibti ibtq cherm_bias
XPQ ibtq ibtq vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2

* RF source, 50 ohm per side
VRFP srcp 0 dc 0 ac 0
VRFN srcn 0 dc 0 ac 0 180
RSP srcp rfp 50
RSN srcn rfn 50

* every quad open
VLPE lope 0 dc 0
VLNE lone 0 dc 0
VLPC lopc 0 dc 0
VLNC lonc 0 dc 0
VLPL lopl 0 dc 0
VLNL lonl 0 dc 0

{words}

XQ vquad 0 rfp rfn vbp cmo lope lone lopc lonc lopl lonl
+ te4 te3 te2 te1 te0 tl4 tl3 tl2 tl1 tl0 sump sumn
+ qe_p qe_n qc_p qc_n ql_p ql_n cherm_quadrature_open

* quad inputs into probes and 1 uF to ground, an AC short that leaves their DC level alone
{probes}

* TIA with its quad-input reference and the ADC-like load, driven by a current at its inputs
ISUM sumn sump dc 0 ac 0
{tia}
.options rshunt=1e9
"""


def open_quadrature(folder):
    """cells/cherm_quadrature.sp with its six quad-input nets made ports."""
    text = (ROOT / "cells" / "cherm_quadrature.sp").read_text()
    header = "+ TE4 TE3 TE2 TE1 TE0 TL4 TL3 TL2 TL1 TL0 SUMP SUMN\n"
    if ".subckt cherm_quadrature " not in text or header not in text or ".ends cherm_quadrature" not in text:
        raise SimulationError("cells/cherm_quadrature.sp: port list not as expected")
    text = text.replace(".subckt cherm_quadrature ", ".subckt cherm_quadrature_open ")
    text = text.replace(header, header.rstrip("\n") + " INP_E INN_E INP_C INN_C INP_L INN_L\n")
    text = text.replace(".ends cherm_quadrature", ".ends cherm_quadrature_open")
    path = folder / "cherm_quadrature_open.sp"
    path.write_text(text)
    return path


def sweeps(flo, if_hz, order):
    """Two linear AC sweeps that hit |f_IF + n fLO| for n from -order to order."""
    return [f"ac lin {order + 1} {if_hz} {if_hz + order * flo}",
            f"ac lin {order} {flo - if_hz} {order * flo - if_hz}"]


class OpenQuadrature:
    """One quadrature with its quads open, in an ngspice session of its own."""

    def __init__(self, folder, vdd, temp=None):
        self.folder = Path(folder)
        self.vdd = vdd
        probes = []
        for path in PATHS:
            letter = LETTER[path]
            for side in ("p", "n"):
                probes += [f"VQ{letter}_{side} q{letter}_{side} sh{letter}_{side} dc 0 ac 0",
                           f"CQ{letter}_{side} sh{letter}_{side} 0 1u"]
        body = OPEN_DECK.format(cell=open_quadrature(self.folder), probes="\n".join(probes), words=MID_CODE_WORDS,
                                tia=TIA_LOAD.format(inp="sump", inn="sumn"))
        self.session = Session(write_deck(self.folder, "open_quadrature", body), self.folder)
        if temp is not None:
            self.session.run(f"option temp={temp}")

    def close(self):
        self.session.close()

    def _sweep(self, flo, if_hz, order, expressions):
        """Values of expressions at every |f_IF + n fLO|, keyed by frequency."""
        values = {name: {} for name in expressions}
        for command in sweeps(flo, if_hz, order):
            self.session.run(command)
            for name, expression in expressions.items():
                self.session.run(f"let re_{name} = real({expression})", f"let im_{name} = imag({expression})")
            table = self._print(["frequency"] + [f"re_{name}" for name in expressions]
                                + [f"im_{name}" for name in expressions])
            for row in table:
                frequency = row[0]
                for index, name in enumerate(expressions):
                    values[name][frequency] = complex(row[1 + index], row[1 + len(expressions) + index])
            self.session.run("destroy all")
        return values

    def _print(self, vectors):
        self.session.run("set wr_singlescale", "set wr_vecnames")
        target = self.folder / "sweep.txt"
        if target.exists():
            target.unlink()
        self.session.run(f"wrdata {target.name} " + " ".join(vectors[1:]))
        frequency, columns = _read_ac(target, vectors[1:])
        return [[f] + [columns[name][i] for name in vectors[1:]] for i, f in enumerate(frequency)]

    def set_code(self, path, code):
        self.session.run(*(f"alter {TRIM_PREFIX[path]}{bit} dc={self.vdd if (code >> bit) & 1 else 0}"
                           for bit in range(5)))

    def path_current(self, frequency):
        """Short-circuit current into each quad input per differential RF volt, at one frequency."""
        self.session.run("alter @vrfp[acmag]=0.5", "alter @vrfn[acmag]=0.5",
                         f"ac lin 1 {frequency} {frequency}")
        currents = {}
        for path in PATHS:
            letter = LETTER[path]
            expression = f"(i(vq{letter}_p) - i(vq{letter}_n)) / 2 / (v(rfp) - v(rfn))"
            currents[path] = complex(self.session.value(f"real({expression})"),
                                     self.session.value(f"imag({expression})"))
        self.session.run("destroy all", "alter @vrfp[acmag]=0", "alter @vrfn[acmag]=0")
        return currents

    def path_admittance(self, path, flo, if_hz, order):
        """Half-circuit admittance of one path at its quad input, with the quad open."""
        letter = LETTER[path]
        self.session.run(f"alter @vq{letter}_p[acmag]=1", f"alter @vq{letter}_n[acmag]=1",
                         f"alter @vq{letter}_n[acphase]=180")
        expression = f"-(i(vq{letter}_p) - i(vq{letter}_n)) / (v(q{letter}_p) - v(q{letter}_n))"
        values = self._sweep(flo, if_hz, order, {"y": expression})["y"]
        self.session.run(f"alter @vq{letter}_p[acmag]=0", f"alter @vq{letter}_n[acmag]=0")
        return values

    def summing(self, flo, if_hz, order):
        """Admittance of the summing node and the TIA output per summing-node volt, half circuit."""
        self.session.run("alter @isum[acmag]=1")
        values = self._sweep(flo, if_hz, order, {"y": "2 / (v(sump) - v(sumn))",
                                                 "h": "2 * (v(outp) - v(outn)) / (v(sump) - v(sumn))"})
        self.session.run("alter @isum[acmag]=0")
        return values["y"], values["h"]

    def switch_conductance(self, path):
        """Conductance of one LO+ switch pair against its gate voltage, from the quad input.

        The probe drives the quad input at 1 MHz with the LO+ gate held at each level. The
        current that leaves the path node through the switch is the probe's current less
        the path's own admittance, and it sees the difference of the path and summing nodes.
        """
        letter = LETTER[path]
        own = self.path_admittance_at(path, SWITCH_PROBE_HZ)
        self.session.run(f"alter @vq{letter}_p[acmag]=1", f"alter @vq{letter}_n[acmag]=1",
                         f"alter @vq{letter}_n[acphase]=180")
        table = {}
        for level in np.linspace(0, self.vdd, GATE_STEPS):
            self.session.run(f"alter vlp{letter} dc={level}", f"ac lin 1 {SWITCH_PROBE_HZ} {SWITCH_PROBE_HZ}")
            node = "(v(q{0}_p) - v(q{0}_n)) / 2".format(letter)
            through = f"(-(i(vq{letter}_p) - i(vq{letter}_n)) / 2 - ({own.real} + j({own.imag})) * {node})"
            expression = f"{through} / ({node} - (v(sump) - v(sumn)) / 2)"
            table[level] = self.session.value(f"real({expression})")
            self.session.run("destroy all")
        self.session.run(f"alter vlp{letter} dc=0", f"alter @vq{letter}_p[acmag]=0", f"alter @vq{letter}_n[acmag]=0")
        levels = np.array(sorted(table))
        return levels, np.array([table[level] for level in levels])

    def path_admittance_at(self, path, frequency):
        letter = LETTER[path]
        self.session.run(f"alter @vq{letter}_p[acmag]=1", f"alter @vq{letter}_n[acmag]=1",
                         f"alter @vq{letter}_n[acphase]=180", f"ac lin 1 {frequency} {frequency}")
        expression = f"-(i(vq{letter}_p) - i(vq{letter}_n)) / (v(q{letter}_p) - v(q{letter}_n))"
        value = complex(self.session.value(f"real({expression})"), self.session.value(f"imag({expression})"))
        self.session.run("destroy all", f"alter @vq{letter}_p[acmag]=0", f"alter @vq{letter}_n[acmag]=0")
        return value


def _read_ac(path, names):
    """wrdata of an AC sweep: a frequency column, then real and imaginary parts of each vector."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no sweep points")
    header = [word.lower() for word in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot read '{' '.join(words)[:60]}'") from None
    data = np.array(rows)
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise SimulationError(f"{path}: vector {name} missing")
        columns[name] = data[:, header.index(name.lower())]
    return data[:, 0], columns



def measure_blocks(folder, vdd, corner, plans, step_plan, gates, order, temp=None):
    """Switched block data of one quadrature: every path at mid-code, the outer paths a step plan away.

    Every response is read out to 2 order fLO, as far as the model forms its path terms.
    """
    order = 2 * order
    quadrature = OpenQuadrature(folder, vdd, temp)
    try:
        tones = sorted({plan.rf_hz(harmonic, if_bin) for plan in plans for _, harmonic, if_bin in plan.tones()})
        currents = {path: {} for path in PATHS}
        for frequency in tones:
            for path, value in quadrature.path_current(frequency).items():
                currents[path][frequency] = value
        admittance = {path: {} for path in PATHS}
        summing_admittance, summing_gain = {}, {}
        for if_hz in sorted({if_bin * plan.bin_hz for plan in plans for _, _, if_bin in plan.tones()}):
            for path in PATHS:
                admittance[path].update(quadrature.path_admittance(path, plans[0].flo, if_hz, order))
            values, gains = quadrature.summing(plans[0].flo, if_hz, order)
            summing_admittance.update(values)
            summing_gain.update(gains)
        switch = {path: quadrature.switch_conductance(path) for path in PATHS}

        step_tones = [step_plan.rf_hz(harmonic, if_bin) for _, harmonic, if_bin in step_plan.tones()]
        step_current, step_admittance = {}, {}
        for path in ("early", "late"):
            quadrature.set_code(path, STEP_CODE)
            step_current[path] = {frequency: quadrature.path_current(frequency)[path] for frequency in step_tones}
            step_admittance[path] = {}
            for _, _, if_bin in step_plan.tones():
                step_admittance[path].update(quadrature.path_admittance(path, step_plan.flo, if_bin * step_plan.bin_hz,
                                                                        order))
            quadrature.set_code(path, MID_CODE)
    finally:
        quadrature.close()
    return SwitchedBlocks(corner, plans[0].flo, currents, admittance, step_current, step_admittance, switch, gates,
                          summing_admittance, summing_gain)
