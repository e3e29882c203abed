"""Mixer model from block benches, its agreement with a chain run, trim statistics and IIP3."""

import json
import os
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# keep the model to one core, as each simulator is
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches.session import ROOT, Session, SimulationError, child_cpu, log, resolved, write_deck  # noqa: E402
from benches.switched import MID_CODE_WORDS, TIA_LOAD, measure_blocks  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.blocks import BITS, ORDERS, PATHS, TRIMMED, BlockData, BlockDataError  # noqa: E402
from model.chain import SETTLE_S, VECTORS, ChainRun  # noqa: E402
from model.spectrum import phasor  # noqa: E402
from model.linearity import amplitude_dbm, cascade_amplitude, iip3_amplitude, odd_coefficients  # noqa: E402
from model.harmonic_transfer import residual  # noqa: E402
from model.mixer import quadrature_conversion  # noqa: E402
from model.switched_blocks import ORDER, SwitchedBlocks, residuals, step_vectors  # noqa: E402
from model.statistics import (Mismatch, lattice_floor_db, pelgrom_sigma,  # noqa: E402
                              trim_statistics)
from model.trim import MID_CODE, rejection_db  # noqa: E402
from model.waveform import WaveformError, read_wrdata  # noqa: E402

PLAN = BinPlan()
AGREEMENT = BinPlan(cycles=32)
STEP_PLAN = BinPlan(fifth=None)
AGREEMENT_STEP = "5p"
STEP_TABLE = ROOT / "model" / "trim_steps.json"
TONE_HZ = {1: PLAN.rf_hz(1, PLAN.wanted), 3: PLAN.rf_hz(3, PLAN.third), 5: PLAN.rf_hz(5, PLAN.fifth)}
IF_HZ = [PLAN.wanted * PLAN.bin_hz, PLAN.third * PLAN.bin_hz, PLAN.fifth * PLAN.bin_hz]
DRAWS = 200
# RMS spread of the trim codes of the ten transistor samples about their mean, in steps, both axes of
# I and Q (trim in the CI run of commit 589d3b6)
TRANSISTOR_CODE_SPREAD = 0.68
SEED = 1
TRIM_PREFIX = {"early": "vte", "late": "vtl"}
LO_PREFIX = {"early": "e", "center": "c", "late": "l"}
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# one quadrature into its TIA with the LO frozen, and zero-volt probes into the TIA inputs
PATH_DECK = """
.include {root}/cells/cherm_quadrature.sp
VDD vdd 0 dc {{vdd}}
VQUAD vquad 0 dc {{vdd}}

* bias, with a probe in the PMOS gate line for a common threshold shift
XBIAS vdd 0 vbp_bias vcm ibti ibtq cherm_bias
VVBP vbp_bias vbp dc 0
XPQ ibtq ibtq vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2

* RF source, 50 ohm per side
VRFP srcp 0 dc 0 ac 0.5
VRFN srcn 0 dc 0 ac 0.5 180
RSP srcp rfp 50
RSN srcn rfn 50

* frozen LO, every path on its LO+ half
VLPE lope 0 dc {{vdd}}
VLNE lone 0 dc 0
VLPC lopc 0 dc {{vdd}}
VLNC lonc 0 dc 0
VLPL lopl 0 dc {{vdd}}
VLNL lonl 0 dc 0

{words}

XQ vquad 0 rfp rfn vbp cmo lope lone lopc lonc lopl lonl
+ te4 te3 te2 te1 te0 tl4 tl3 tl2 tl1 tl0 sump sumn cherm_quadrature

* TIA behind current probes, its quad-input reference and the ADC-like load
* The paths are read into a short across the TIA inputs, the virtual ground that the
* downconverted current sees. The short is opened for the transimpedance.
CSHORT tinp tinn 1u
VPP sump tinp dc 0
VPN sumn tinn dc 0
IIF tinn tinp dc 0 ac 0
IIF2 tinn tinp dc 0
{tia}
.options rshunt=1e9
"""

# transconductors of the core alone, gates driven about their bias, outputs held at their own level
GM_DECK = """
VDD vdd 0 dc {{vdd}}
XBIAS vdd 0 vbp vcm ibti ibtq cherm_bias
XPI ibti ibti vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
XPQ ibtq ibtq vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
VDRIVE drive 0 dc 0
{gates}
{outputs}
VCMQ cmq 0 dc {cmo}
XCORE vdd 0
+ gpp_e gnp_e gpn_e gnn_e gpp_c gnp_c gpn_c gnn_c gpp_l gnp_l gpn_l gnn_l
+ rawp_e rawn_e rawp_c rawn_c rawp_l rawn_l
+ cmq cmq cmq cmq cmq cmq cmq cmq
+ 0 0 0 0 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 cherm_core
"""

# LO generator on the chain's clock, loaded by both cores and the LO wire estimates
LO_DECK = """
.param flo={flo}
VDD vdd 0 dc {{vdd}}
BCLK clk_source 0 v = {{vdd}}/2*(1+tanh(3.13*sin(2*pi*8*{{flo}}*time-pi/2)))
RCLK clk_source clk 50
VRST rst_source 0 pwl(0 {{vdd}} 1n {{vdd}} 1.04n 0)
RRST rst_source rst 50
VOFF off 0 dc 0.3
XLO vdd 0 clk rst lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n
+ lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n cherm_lo
XCI vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0
+ off off off off off off off off off off off off off off
+ lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n 0 0 0 0 0 0 0 0 0 0 cherm_core
XCQ vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0
+ off off off off off off off off off off off off off off
+ lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n 0 0 0 0 0 0 0 0 0 0 cherm_core
{wires}
.options method=gear rshunt=1e9
"""
LO_LINES = ["ie", "ic", "il", "qe", "qc", "ql"]
LO_STOP_S = 10e-9
LO_FROM_S = 6e-9
GATE_SAMPLES = 2048


def complex_value(session, expression):
    return complex(session.value(f"real({expression})"), session.value(f"imag({expression})"))


def set_lo(session, states, vdd):
    """Put each path's quad on its LO+ (+1) or LO- (-1) half."""
    commands = []
    for path, state in states.items():
        letter = LO_PREFIX[path]
        commands.append(f"alter vlp{letter} dc={vdd if state > 0 else 0}")
        commands.append(f"alter vln{letter} dc={0 if state > 0 else vdd}")
    session.run(*commands)


def set_code(session, path, code, vdd):
    session.run(*(f"alter {TRIM_PREFIX[path]}{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(BITS)))


def total_admittance(session, frequency):
    """Differential current into the TIA per differential RF volt: (i_p - i_n)/2 / v_rf."""
    session.run(f"ac lin 1 {frequency} {frequency}",
                "let yin = (i(vpp) - i(vpn)) / 2 / (v(rfp) - v(rfn))")
    value = complex_value(session, "yin")
    session.run("destroy all")
    return value


def supply_current(session):
    session.run("op")
    value = -session.value("i(vquad)")
    session.run("destroy all")
    return value


def measure_paths(session, vdd, tones=TONE_HZ):
    """Each path's admittance at the tone bins, by flipping one quad's LO half at a time."""
    admittance = {path: {} for path in PATHS}
    for order in ORDERS:
        frequency = tones[order]
        set_lo(session, {"early": 1, "center": 1, "late": 1}, vdd)
        every = total_admittance(session, frequency)
        set_lo(session, {"early": -1}, vdd)
        early_flipped = total_admittance(session, frequency)
        set_lo(session, {"early": 1, "late": -1}, vdd)
        late_flipped = total_admittance(session, frequency)
        set_lo(session, {"late": 1}, vdd)
        admittance["early"][order] = (every - early_flipped) / 2
        admittance["late"][order] = (every - late_flipped) / 2
        admittance["center"][order] = every - admittance["early"][order] - admittance["late"][order]
    return admittance


def measure_slices(session, vdd, tones=TONE_HZ):
    """Admittance and supply current that each trim bit adds, from mid-code (bit 4 from code 0)."""
    mid_current = supply_current(session)
    mid = {order: total_admittance(session, tones[order]) for order in ORDERS}
    slices, currents = {}, {}
    for path in TRIMMED:
        slices[path], currents[path] = [], []
        for bit in range(BITS):
            code = MID_CODE + (1 << bit) if bit < BITS - 1 else 0
            set_code(session, path, code, vdd)
            sign = 1 if bit < BITS - 1 else -1
            current = supply_current(session)
            slices[path].append({order: sign * (total_admittance(session, tones[order]) - mid[order])
                                 for order in ORDERS})
            currents[path].append(sign * (current - mid_current))
            set_code(session, path, MID_CODE, vdd)
    return slices, currents, mid


def measure_threshold_sensitivity(session, mid):
    """Relative change of the fundamental admittance and of the supply current per volt of PMOS gate shift."""
    step = 1e-3
    current = supply_current(session)
    session.run(f"alter vvbp dc={step}")
    shifted = total_admittance(session, TONE_HZ[1])
    shifted_current = supply_current(session)
    session.run("alter vvbp dc=0")
    return abs((shifted - mid[1]) / mid[1]) / step, abs(shifted_current / current - 1) / step


def measure_transimpedance(session, frequencies=tuple(IF_HZ)):
    """TIA transimpedance at IF bins, driven across its inputs."""
    session.run("alter cshort c=1e-18", "alter @vrfp[acmag]=0", "alter @vrfn[acmag]=0", "alter @iif[acmag]=1")
    values = {}
    for frequency in sorted(set(frequencies)):
        session.run(f"ac lin 1 {frequency} {frequency}")
        values[frequency] = complex_value(session, "v(outp) - v(outn)")
        session.run("destroy all")
    session.run("alter @iif[acmag]=0", "alter @vrfp[acmag]=0.5", "alter @vrfn[acmag]=0.5", "alter cshort c=1e-6")
    return values


def measure_tia_cubic(session, transimpedance):
    """Gain and third-order coefficient of the loaded TIA from two IF tones injected at its inputs.

    The tones sit on bins 4 and 6 at 0.12 V of output each, the level of two -33 dBm RF tones, and
    the product 2 f1 - f2 falls on bin 2. A static sweep would read the TIA at its full DC loop
    gain and miss most of the distortion at IF. The window opens at 300 ns, after the quad-input
    network has settled.
    """
    first, second = 4 * PLAN.bin_hz, 6 * PLAN.bin_hz
    amplitude = 0.12 / abs(transimpedance)
    start, length = 300e-9, 2 / PLAN.bin_hz
    session.run("alter cshort c=1e-18", "alter @vrfp[acmag]=0", "alter @vrfn[acmag]=0",
                f"alter @iif[sin] = [ 0 {amplitude} {first} 0 0 0 ]",
                f"alter @iif2[sin] = [ 0 {amplitude} {second} 0 0 0 ]",
                "set wr_singlescale", "set wr_vecnames", "option method=gear",
                f"tran 50p {start + length + 10e-9} 0 200p", "let vout = v(outp) - v(outn)",
                "wrdata tia_two_tone.txt vout", "destroy all")
    run_time, vectors = read_wrdata(Path("tia_two_tone.txt"), ["vout"])
    tones = np.sqrt(abs(phasor(run_time, vectors["vout"], first, start, length))
                    * abs(phasor(run_time, vectors["vout"], second, start, length)))
    product = abs(phasor(run_time, vectors["vout"], 2 * first - second, start, length))
    if product == 0:
        raise SimulationError("TIA two-tone run has no third-order product")
    return tones / amplitude, 4 / 3 * product / amplitude ** 3


def read_columns(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(fields[0]), float(fields[1])])
        except (ValueError, IndexError):
            raise WaveformError(f"{path}:{number}: cannot read '{line.strip()[:60]}'") from None
    if len(rows) < 9:
        raise WaveformError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def operating_levels(session):
    """Gate bias and output levels of each path at the operating point, for the cubic deck."""
    session.run("op")
    levels = {"vbp": session.value("v(vbp)"), "cmo": session.value("v(cmo)")}
    for path in PATHS:
        letter = LO_PREFIX[path]
        for side in ("p", "n"):
            levels[f"raw{side}_{letter}"] = session.value(f"v(xq.raw{side}_{letter})")
    session.run("destroy all")
    return levels


def measure_gm_cubic(folder, levels):
    """Each path's differential output current against a differential gate drive."""
    gates, outputs = [], []
    for path in PATHS:
        letter = LO_PREFIX[path]
        gates += [f"EGPP_{letter} gpp_{letter} vbp drive 0 0.5", f"EGPN_{letter} gpn_{letter} vbp drive 0 -0.5",
                  f"VNB_{letter} nbias_{letter} 0 dc {levels[f'rawp_{letter}']}",
                  f"VNBN_{letter} nbiasn_{letter} 0 dc {levels[f'rawn_{letter}']}",
                  f"EGNP_{letter} gnp_{letter} nbias_{letter} drive 0 0.5",
                  f"EGNN_{letter} gnn_{letter} nbiasn_{letter} drive 0 -0.5"]
        outputs += [f"VOP_{letter} rawp_{letter} 0 dc {levels[f'rawp_{letter}']}",
                    f"VON_{letter} rawn_{letter} 0 dc {levels[f'rawn_{letter}']}"]
    body = GM_DECK.format(gates="\n".join(gates), outputs="\n".join(outputs), cmo=levels["cmo"])
    session = Session(write_deck(folder, "gm_cubic", body), folder)
    coefficients = {}
    try:
        session.run("dc vdrive -0.3 0.3 0.01")
        for path in PATHS:
            letter = LO_PREFIX[path]
            session.run(f"let iout = (i(vop_{letter}) - i(von_{letter})) / 2",
                        f"wrdata gm_{letter}.txt iout")
            drive, response = read_columns(folder / f"gm_{letter}.txt")
            coefficients[path] = odd_coefficients(drive, response)
    finally:
        session.close()
    return coefficients


def measure_lo(folder, flo=PLAN.flo, tag="lo_edges", temp=None):
    """LO crossings of every path in radians of fLO, the edge time at the switch gates, and the gates.

    The gates are each LO line's voltage over one period from the center I rise, on the
    model's even samples.
    """
    wires = "\n".join(f"CWIRE_{line}_{side} lo_{line}_{side} 0 20f" for line in LO_LINES for side in "pn")
    session = Session(write_deck(folder, tag, LO_DECK.format(wires=wires, flo=flo)), folder)
    period = 1 / flo
    start = LO_FROM_S * PLAN.flo / flo
    names = [f"lo_{line}_{side}" for line in LO_LINES for side in "pn"]
    crossings = {}
    try:
        if temp is not None:
            session.run(f"option temp={temp}")
        session.run(f"tran 1p {max(LO_STOP_S * PLAN.flo / flo, start + 2.2 * period)} 0 2p")
        for line in LO_LINES:
            session.run(f"let d_{line} = v(lo_{line}_p) - v(lo_{line}_n)")
            session.run(f"meas tran rise_{line} when d_{line}=0 rise=1 td={start}",
                        f"meas tran fall_{line} when d_{line}=0 fall=1 td={start}")
            crossings[line] = (session.value(f"rise_{line}"), session.value(f"fall_{line}"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        session.run(f"meas tran t10 when v(lo_ic_p)={0.1 * vdd} rise=1 td={start}",
                    f"meas tran t90 when v(lo_ic_p)={0.9 * vdd} rise=1 td={start}")
        edge_time = session.value("t90") - session.value("t10")
        session.run("set wr_singlescale", "set wr_vecnames",
                    f"wrdata {tag}_gates.txt " + " ".join(f"v({name})" for name in names))
    finally:
        session.close()

    reference = crossings["ic"][0]
    edges = {"i": {}, "q": {}}
    for line, (rise, fall) in crossings.items():
        quadrature, path = line[0], {"e": "early", "c": "center", "l": "late"}[line[1]]
        rise_rad = 2 * np.pi * (rise - reference) / period
        rise_rad = (rise_rad + np.pi) % (2 * np.pi) - np.pi
        fall_rad = rise_rad + 2 * np.pi * (((fall - rise) / period) % 1.0)
        edges[quadrature][path] = [rise_rad, fall_rad]

    run_time, vectors = read_wrdata(folder / f"{tag}_gates.txt", [f"v({name})" for name in names])
    if reference + period > run_time[-1]:
        raise SimulationError("LO run ends before one period after its reference crossing")
    points = reference + period * np.arange(GATE_SAMPLES) / GATE_SAMPLES
    gates = {name: np.interp(points, run_time, vectors[f"v({name})"]) for name in names}
    return edges, edge_time, gates


def chain_agreement(folder):
    """A 32-cycle chain run at mid-code with the wanted, third- and fifth-harmonic tones of AGREEMENT.

    The chain's own 10 ps step leaves about 5e-4 of error in the third residual, half the
    agreement limit, so this run takes 5 ps, which agrees with a 2.5 ps run within 4e-5.
    """
    body = resolved("benches/chain_circuit.sp")
    for old, new in (("{66*fbin}", "{68*fbin}"), ("{195*fbin}", "{198*fbin}"), ("{325*fbin}", "{330*fbin}")):
        if old not in body:
            raise SimulationError(f"chain circuit: tone {old} not found")
        body = body.replace(old, new)
    stop = SETTLE_S + AGREEMENT.window_s
    session = Session(write_deck(folder, "agreement", body + "\n.options method=gear rshunt=1e9 klu\n"), folder)
    try:
        session.run("set wr_singlescale", "set wr_vecnames", "save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn)",
                    f"tran 1p {stop:.4e} 0 {AGREEMENT_STEP}",
                    "let vi = v(ip) - v(in)", "let vq = v(qp) - v(qn)", "let vrf = v(rfp) - v(rfn)",
                    "let psupply = 0 * vrf", f"wrdata agreement.txt {' '.join(VECTORS)}", "destroy all")
    finally:
        session.close()
    run_time, vectors = read_wrdata(folder / "agreement.txt", VECTORS)
    return ChainRun(run_time, vectors, plan=AGREEMENT)


def code_spread(rows):
    """RMS deviation of the trim codes from their mean over the draws, in steps, both axes and quadratures."""
    deviations = []
    for quadrature in ("i", "q"):
        for axis in (0, 1):
            codes = np.array([row["codes"][quadrature][axis] for row in rows], float)
            deviations.extend(codes - codes.mean())
    return float(np.sqrt(np.mean(np.square(deviations))))


def table_steps(corner):
    """The trim step table's early and late steps at a corner, as complex residual changes."""
    table = json.loads(STEP_TABLE.read_text())
    if corner not in table.get("steps", {}):
        raise SimulationError(f"{STEP_TABLE.relative_to(ROOT)}: no steps at {corner}")
    entry = table["steps"][corner]
    return {path: entry[path]["length"] * np.exp(1j * np.deg2rad(entry[path]["angle_deg"]))
            for path in ("early", "late")}


def kit_parameter(name):
    path = Path(os.environ["PDK_ROOT"]) / KIT_MISMATCH
    match = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise SimulationError(f"{path}: no parameter {name}")
    return float(match.group(1))


def device_area(cell, instance):
    """Gate area of one finger of a device in a project cell, in um2."""
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            width = float(sizes["w"].rstrip("u")) / float(sizes.get("ng", 1))
            return width * float(sizes["l"].rstrip("u"))
    raise SimulationError(f"cells/{cell}.sp: no device {instance}")


def buffer_area(instance):
    """Gate areas of the NMOS and PMOS of an LO buffer inverter, in um2."""
    for line in (ROOT / "cells" / "cherm_lo.sp").read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            return float(sizes["wn"].rstrip("u")) * 0.13, float(sizes["wp"].rstrip("u")) * 0.13
    raise SimulationError(f"cells/cherm_lo.sp: no inverter {instance}")


def mismatch_sigmas(gm_per_volt, edge_time, vdd):
    """Finger gm sigma and LO edge sigma from the kit's mismatch parameters and the device areas.

    A finger's current is set by its PMOS, so its gm moves with that device's threshold by the
    measured sensitivity to a common gate shift, and with its mobility factor. The NMOS is
    diode-connected at DC through its bias resistor and follows the current, so it is left out.
    Each LO edge moves with the thresholds of its two buffer inverters over the edge's slope.
    """
    pmos_vt = kit_parameter("sg13g2_lv_pmos_delvto_mm")
    pmos_mobility = kit_parameter("sg13g2_lv_pmos_factuo_mm")
    nmos_vt = kit_parameter("sg13g2_lv_nmos_delvto_mm")
    finger = device_area("cherm_core", "XMPP_C")
    finger_sigma = np.hypot(gm_per_volt * pelgrom_sigma(pmos_vt, finger), pelgrom_sigma(pmos_mobility, finger))
    slope = 0.8 * vdd / edge_time
    variance = 0.0
    for instance in ("XBICP1", "XBICP2"):
        nmos, pmos = buffer_area(instance)
        variance += pelgrom_sigma(nmos_vt, nmos) ** 2 + pelgrom_sigma(pmos_vt, pmos) ** 2
    return finger_sigma, np.sqrt(variance / 2) / slope


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    os.chdir(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    started = time.process_time()

    log("model: path admittances, trim slices and TIA from the frozen-LO quadrature")
    session = Session(write_deck(folder, "paths", PATH_DECK.format(root=ROOT, words=MID_CODE_WORDS,
                                                             tia=TIA_LOAD.format(inp="tinp", inn="tinn"))), folder)
    try:
        levels = operating_levels(session)
        admittance = measure_paths(session, vdd)
        slices, currents, mid = measure_slices(session, vdd)
        gm_per_volt, current_per_volt = measure_threshold_sensitivity(session, mid)
        transimpedance = measure_transimpedance(session, IF_HZ + [AGREEMENT.wanted * AGREEMENT.bin_hz])
        tia_cubic = measure_tia_cubic(session, transimpedance[IF_HZ[0]])
    finally:
        session.close()

    log("model: transconductor transfer curves")
    gm_cubic = measure_gm_cubic(folder, levels)
    log("model: LO crossings from the generator")
    edges, edge_time, gates = measure_lo(folder)

    data = BlockData.from_dict(BlockData(corner, PLAN.flo, admittance, slices, currents, edges, edge_time,
                                         transimpedance, gm_cubic, tia_cubic).to_dict(), "model bench")
    (folder / "blocks.json").write_text(__import__("json").dumps(data.to_dict(), indent=1))

    log("model: switched quadrature, paths and summing node over the LO sidebands")
    blocks = measure_blocks(folder, vdd, corner, [PLAN, AGREEMENT], STEP_PLAN, gates, ORDER)
    blocks = SwitchedBlocks.from_dict(json.loads(json.dumps(blocks.to_dict())), "model bench")
    (folder / "switched.json").write_text(json.dumps(blocks.to_dict()))

    # the switched model against a 32-cycle chain run at mid-code
    log("model: 32-cycle chain run with the wanted, third- and fifth-harmonic tones")
    run = chain_agreement(folder)
    agreement_if = AGREEMENT.wanted * AGREEMENT.bin_hz
    errors = {3: [], 5: []}
    gain_error = 0.0
    for quadrature, output in (("i", "vi"), ("q", "vq")):
        modelled = blocks.outputs(quadrature, AGREEMENT)
        predicted = residuals(modelled)
        gains = {harmonic: run.gain(output, tone) for tone, harmonic, _ in AGREEMENT.tones()}
        for harmonic in (3, 5):
            measured = residual(gains[1], gains[harmonic], harmonic)
            errors[harmonic].append(abs(predicted[harmonic] - measured))
            print(f"residual {harmonic} {quadrature}: model {predicted[harmonic]:.5f}, chain {measured:.5f}",
                  file=sys.stderr)
        modelled_db = 20 * np.log10(abs(modelled[1]))
        gain_error = max(gain_error, abs(modelled_db - run.cg_db(output)))
        print(f"cg_model_{quadrature}_db = {modelled_db:.3f}")
        print(f"cg_chain_{quadrature}_db = {run.cg_db(output):.3f}")
        print(f"cg_frozen_{quadrature}_db = {data.conversion_gain_db(quadrature, agreement_if):.3f}")
    print(f"cg_err_db = {gain_error:.3f}")
    print(f"residual3_err_db = {-20 * np.log10(max(errors[3])):.2f}")
    print(f"residual5_err_db = {-20 * np.log10(max(errors[5])):.2f}")

    # nominal rejection of the switched model on the chain's bins
    switched = {q: blocks.outputs(q, PLAN) for q in ("i", "q")}
    for harmonic in (3, 5):
        worst_db = min(rejection_db(residuals(switched[q])[harmonic]) for q in ("i", "q"))
        print(f"hr{harmonic}_model_db = {worst_db:.3f}")
    for quadrature in ("i", "q"):
        print(f"LO {quadrature}: " + ", ".join(f"{path} {np.degrees(edges[quadrature][path][0]):.2f}/"
                                               f"{np.degrees(edges[quadrature][path][1]):.2f} deg"
                                               for path in PATHS), file=sys.stderr)

    # trim steps of the switched model, in the trim bench's frame, against the step table
    phases = [np.degrees(np.angle(transimpedance[frequency])) for frequency in IF_HZ[:2]]
    steps = step_vectors(blocks, STEP_PLAN, phases)
    (folder / "steps.json").write_text(json.dumps({
        "corner": corner,
        "steps": {path: {"length": abs(value), "angle_deg": float(np.degrees(np.angle(value)))}
                  for path, value in steps.items()}}, indent=1))
    table = table_steps(corner)
    length_error, angle_error = 0.0, 0.0
    for path in ("early", "late"):
        print(f"step_{path}_len = {abs(steps[path]):.6f}")
        print(f"step_{path}_deg = {np.degrees(np.angle(steps[path])):.2f}")
        length_error = max(length_error, abs(abs(steps[path]) / abs(table[path]) - 1))
        turn = np.degrees(np.angle(steps[path] / table[path]))
        angle_error = max(angle_error, abs(turn))
    print(f"step_table_len_pct = {100 * length_error:.2f}")
    print(f"step_table_deg = {angle_error:.2f}")

    # the switched model's part on top of the frozen-LO conversion, as each draw's offset
    offsets = {}
    for quadrature in ("i", "q"):
        paths = data.paths(quadrature)
        for harmonic, frequency in zip((1, 3, 5), IF_HZ):
            current = switched[quadrature][harmonic] / data.transimpedance_at(frequency)
            offsets[quadrature, harmonic] = current - quadrature_conversion(paths, harmonic)
    step_pair = (table["early"], table["late"])

    # trim statistics over fixed-seed draws, with the kit's finger sigma and with the one that
    # spreads the codes as the transistor samples do
    finger_sigma, edge_sigma = mismatch_sigmas(gm_per_volt, edge_time, vdd)
    print(f"finger_sigma_pct = {100 * finger_sigma:.3f}")
    print(f"finger gm moves {100 * gm_per_volt * 1e-3:.3f} % and its current {100 * current_per_volt * 1e-3:.3f} %"
          " per mV of PMOS threshold", file=sys.stderr)
    print(f"edge_sigma_ps = {1e12 * edge_sigma:.4f}")
    log(f"model: {DRAWS} mismatch draws, seed {SEED}")
    kit = trim_statistics(data, Mismatch(finger_sigma, edge_sigma), IF_HZ, DRAWS, SEED, step_pair, offsets)
    kit_spread = code_spread(kit)
    print(f"mc_code_spread_kit_steps = {kit_spread:.3f}")
    print(f"hr3_post_mc_kit_sigma_db = {min(row['hr3_post'] for row in kit):.3f}")
    sigma = finger_sigma * TRANSISTOR_CODE_SPREAD / kit_spread
    print(f"finger_sigma_matched_pct = {100 * sigma:.3f}")
    rows = trim_statistics(data, Mismatch(sigma, edge_sigma), IF_HZ, DRAWS, SEED, step_pair, offsets)
    exact = trim_statistics(data, Mismatch(sigma, edge_sigma, step_errors=False), IF_HZ, DRAWS, SEED, step_pair,
                            offsets)
    post = [row["hr3_post"] for row in rows]
    print(f"mc_code_spread_steps = {code_spread(rows):.3f}")
    print(f"hr3_post_mc_db = {min(post):.3f}")
    print(f"hr3_post_mc_median_db = {statistics.median(post):.3f}")
    print(f"hr3_post_mc_exact_slices_db = {min(row['hr3_post'] for row in exact):.3f}")
    print(f"hr3_pre_mc_db = {min(row['hr3_pre'] for row in rows):.3f}")
    print(f"hr5_post_mc_db = {min(row['hr5_post'] for row in rows):.3f}")
    print(f"irr_post_mc_db = {min(row['irr_post'] for row in rows):.3f}")
    print(f"mc_clipped_codes = {sum(row['clipped'] for row in rows)}")
    print(f"lattice_floor_db = {lattice_floor_db(abs(table['early'] - table['late'])):.3f}")

    # in-band IIP3: transconductor, then the TIA referred through the current conversion
    weights = {path: quadrature_conversion([data.paths("i")[index]], 1) / data.admittance[path][1]
               for index, path in enumerate(PATHS)}
    a1 = sum(gm_cubic[path][0] * weights[path] for path in PATHS)
    a3 = sum(gm_cubic[path][1] * weights[path] for path in PATHS)
    gm_amplitude = iip3_amplitude(abs(a1), abs(a3))
    current_gain = abs(quadrature_conversion(data.paths("i"), 1))
    tia_amplitude = iip3_amplitude(*tia_cubic)
    total = cascade_amplitude(gm_amplitude, current_gain, tia_amplitude)
    print(f"iip3_gm_dbm = {amplitude_dbm(gm_amplitude):.3f}")
    print(f"iip3_tia_dbm = {amplitude_dbm(tia_amplitude / current_gain):.3f}")
    print(f"iip3_dbm = {amplitude_dbm(total):.3f}")
    print(f"model_cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BlockDataError, WaveformError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
