"""Trim of the outer paths: mid-code run, model solve, trimmed run, one refine where needed."""

import json
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches.finger_groups import MAX_FINGERS, split_groups  # noqa: E402
from benches.session import ROOT, Session, SimulationError, child_cpu, log, resolved, write_deck  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.chain import SETTLE_S, VECTORS, ChainRun  # noqa: E402
from model.measure import worst  # noqa: E402
from model.trim import MID_CODE, refine, rejection_db, solve  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

PLAN = BinPlan()
STEP_TABLE = ROOT / "model" / "trim_steps.json"
REFINE_BELOW_DB = 50.0
TRIM_SOURCES = {("i", "early"): "vtie", ("i", "late"): "vtil", ("q", "early"): "vtqe", ("q", "late"): "vtql"}
OUTPUTS = {"i": "vi", "q": "vq"}
CHAIN_STOP_S = SETTLE_S + PLAN.window_s + 0.6e-9

# loaded TIA in a session of its own for the IF phase at the tone bins
# The chain's LO generator has no defined state in an operating point, so the chain itself
# cannot give it. Its own session keeps the loaded TIA's devices out of every chain run.
IF_PROBE = """
.include {root}/benches/tia_load.sp
VDD VDD 0 dc {{vdd}}
XIFLOAD VDD VDD if_inp if_inn if_outp if_outn tia_load
IIFPROBE if_inn if_inp dc 0 ac 1
"""


def if_phases(folder):
    """Phase in degrees of each TIA's transimpedance at the wanted and third-harmonic bins."""
    session = Session(write_deck(folder, "if_phase", IF_PROBE.format(root=ROOT)), folder)
    phases = {"i": [], "q": []}
    try:
        for if_bin in (PLAN.wanted, PLAN.third):
            frequency = if_bin * PLAN.bin_hz
            session.run(f"ac lin 1 {frequency} {frequency}", "let phase = cph(v(if_outp) - v(if_outn)) * 180 / pi")
            value = session.value("phase")
            phases["i"].append(value)
            phases["q"].append(value)
            session.run("destroy all")
    finally:
        session.close()
    return {quadrature: tuple(values) for quadrature, values in phases.items()}


def table_steps(corner):
    """Early and late step of the third residual for one code, from the switched model's step table."""
    steps = json.loads(STEP_TABLE.read_text())["steps"]
    if corner not in steps:
        raise SimulationError(f"{STEP_TABLE.relative_to(ROOT)}: no steps at {corner}")
    return [steps[corner][path]["length"] * np.exp(1j * np.deg2rad(steps[corner][path]["angle_deg"]))
            for path in ("early", "late")]


def chain_run(session, folder, tag):
    session.run("set wr_singlescale", "set wr_vecnames", "save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn) v(vdd) i(vdd)",
                f"tran 2p {CHAIN_STOP_S:.4g} 0 10p",
                "let vi = v(ip) - v(in)", "let vq = v(qp) - v(qn)", "let vrf = v(rfp) - v(rfn)",
                "let psupply = -v(vdd) * i(vdd)", f"wrdata {tag}.txt {' '.join(VECTORS)}", "destroy all")
    run_time, vectors = read_wrdata(folder / f"{tag}.txt", VECTORS)
    return ChainRun(run_time, vectors)


def apply_codes(session, codes, vdd):
    commands = []
    for key, code in codes.items():
        for bit in range(5):
            level = vdd if (code >> bit) & 1 else 0.0
            commands.append(f"alter {TRIM_SOURCES[key]}{bit} dc={level}")
    session.run(*commands)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    early_step, late_step = table_steps(os.environ.get("SIGNOFF_CORNER", "tt"))
    phases = if_phases(folder)
    log(f"trim: IF phases {phases}")

    # the mismatch samples draw each transconductor's length offset for at most MAX_FINGERS fingers
    text, merged, split = split_groups(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    netlist = folder / "cells_grouped.spice"
    netlist.write_text(f"* written by benches/trim.py: transconductor devices in groups of at most {MAX_FINGERS} fingers\n"
                       + text)
    log(f"trim: {merged} transconductor devices split into {split} groups of at most {MAX_FINGERS} fingers")
    body = resolved("benches/chain_circuit.sp") + "\n.options method=gear rshunt=1e9 klu\n"
    session = Session(write_deck(folder, "trim", body, netlist=netlist), folder)
    try:

        log("trim: chain run at mid-code")
        codes = {key: MID_CODE for key in TRIM_SOURCES}
        runs = [chain_run(session, folder, "midcode")]
        before = {q: runs[0].residual(OUTPUTS[q], phases[q]) for q in OUTPUTS}

        # solve each quadrature on its own two axes
        clipped = False
        for quadrature, value in before.items():
            result = solve(value, early_step, late_step)
            clipped |= result.clipped
            codes[quadrature, "early"], codes[quadrature, "late"] = result.early, result.late
            log(f"trim: {quadrature} residual {rejection_db(value):.1f} dB -> codes {result.early} {result.late}")
        apply_codes(session, codes, vdd)
        runs.append(chain_run(session, folder, "trimmed"))
        after = {q: runs[1].residual(OUTPUTS[q], phases[q]) for q in OUTPUTS}

        # refine by one secant step where the first step left HR3 under 50 dB
        weak = [q for q in OUTPUTS if runs[-1].hr_db(OUTPUTS[q], "third") < REFINE_BELOW_DB]
        for quadrature in weak:
            first = (codes[quadrature, "early"], codes[quadrature, "late"])
            result, factor = refine(before[quadrature], after[quadrature], first, early_step, late_step)
            clipped |= result.clipped
            codes[quadrature, "early"], codes[quadrature, "late"] = result.early, result.late
            log(f"trim: refine {quadrature}, frame factor {abs(factor):.2f} at {np.degrees(np.angle(factor)):.0f} deg"
                f" -> codes {result.early} {result.late}")
        if weak:
            apply_codes(session, codes, vdd)
            runs.append(chain_run(session, folder, "refined"))
        points = re.search(r"Transient timepoints\s*=\s*([0-9]+)", session.run("rusage all"))
        if not points:
            raise SimulationError("no time points in the chain session's usage report")
    finally:
        session.close()

    pre, post = runs[0], runs[-1]
    figures = {
        "hr3_pre_i_db": pre.hr_db("vi", "third"),
        "hr3_pre_q_db": pre.hr_db("vq", "third"),
        "hr5_pre_i_db": pre.hr_db("vi", "fifth"),
        "hr5_pre_q_db": pre.hr_db("vq", "fifth"),
        "hr3_post_i_db": post.hr_db("vi", "third"),
        "hr3_post_q_db": post.hr_db("vq", "third"),
        "hr5_post_i_db": post.hr_db("vi", "fifth"),
        "hr5_post_q_db": post.hr_db("vq", "fifth"),
        "irr_pre_db": pre.irr_db(),
        "irr_post_db": post.irr_db(),
    }
    figures["hr3_pre_db"] = worst(figures["hr3_pre_i_db"], figures["hr3_pre_q_db"])
    figures["hr5_pre_db"] = worst(figures["hr5_pre_i_db"], figures["hr5_pre_q_db"])
    figures["hr3_post_db"] = worst(figures["hr3_post_i_db"], figures["hr3_post_q_db"])
    figures["hr5_post_db"] = worst(figures["hr5_post_i_db"], figures["hr5_post_q_db"])
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for (quadrature, side), code in codes.items():
        print(f"code_{quadrature}_{side} = {code}")
    print(f"trim_clipped = {int(clipped)}")
    print(f"chain_runs = {len(runs)}")
    print(f"trim_points = {points.group(1)}")
    print(f"trim_cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
