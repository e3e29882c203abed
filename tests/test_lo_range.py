"""Seventh- and ninth-harmonic tones, the LO range bench's circuit and its tables."""

import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from benches.lo_range import (COLUMNS, LO_RANGE_GHZ, TableError, circuit, merge, plan_at, read_table, row_of,
                              stop_time, usage)
from benches.session import SimulationError, resolved
from model.bins import BinPlan
from model.chain import SETTLE_S, ChainRun
from model.mixer import Quadrature, synthesize

CASES = Path(__file__).parent / "cases"
AMPLITUDE = 0.01


def chain_run(plan, scale_i=None, scale_q=None, drop=None):
    """ChainRun of an ideal mixer, with each tone's output scaled per quadrature."""
    scale_i = scale_i or {}
    scale_q = scale_q or {}
    tones = {name: (AMPLITUDE, plan.rf_hz(harmonic, if_bin), 0.0) for name, harmonic, if_bin in plan.tones()}
    outputs = {}
    for output, phases, scale in (("vi", (-45, 0, 45), scale_i), ("vq", (45, 90, 135), scale_q)):
        total = 0.0
        for name, tone in tones.items():
            time, part = synthesize(plan, Quadrature(phases_deg=phases), [tone], start=SETTLE_S, jitter=0.5)
            total = total + scale.get(name, 1.0) * part
        outputs[output] = total
    outputs["vrf"] = sum(amplitude * np.sin(2 * np.pi * frequency * time)
                         for name, (amplitude, frequency, _) in tones.items() if name != drop)
    outputs["psupply"] = np.full_like(time, 0.015)
    return ChainRun(time, outputs, plan)


def test_default_plan_keeps_its_three_tones():
    plan = BinPlan()
    assert plan.tones() == [("wanted", 1, 2), ("third", 3, 3), ("fifth", 5, 5)]
    assert plan.harmonic_tones() == [(3, "third"), (5, "fifth")]


def test_default_chain_figures_are_unchanged():
    run = chain_run(BinPlan())
    assert list(run.figures()) == ["cg_i_db", "cg_q_db", "irr_db", "power_mw", "hr3_i_db", "hr3_q_db",
                                   "hr5_i_db", "hr5_q_db", "hr3_db", "hr5_db", "floor_i_db", "floor_q_db", "floor_db"]


def test_seventh_and_ninth_tones_sit_on_their_bins():
    plan = plan_at(0.35)
    assert [name for name, _, _ in plan.tones()] == ["wanted", "third", "fifth", "seventh", "ninth"]
    assert plan.rf_bin(7, plan.seventh) == 456 and plan.rf_bin(9, plan.ninth) == 586
    assert plan.rf_hz(7, plan.seventh) == pytest.approx(2.49375e9)
    assert plan_at(0.15).bin_hz == pytest.approx(2.34375e6)


def test_collisions_of_the_extended_plan():
    plan = plan_at(0.35)
    assert sorted(plan.collisions(orders=(2,))) == sorted([
        ("2*fifth", "ninth"), ("fifth-ninth", "fifth"), ("fifth-seventh", "third"), ("seventh-ninth", "wanted"),
        ("third+fifth", "seventh"), ("third-fifth", "wanted"), ("third-seventh", "fifth"),
        ("wanted+seventh", "ninth"), ("wanted+third", "fifth"), ("wanted-fifth", "third"),
        ("wanted-ninth", "seventh")])
    hits = plan.collisions(orders=(3,))
    assert len(hits) == 14
    # the strong outputs (wanted, seventh, ninth) alone put no third-order product on a tone bin
    strong = {"wanted", "seventh", "ninth"}
    assert [label for label, _ in hits if set(label.replace("-", "+").split("+")) <= strong] == []
    assert plan.collisions(orders=(4, 5, 6, 7, 8, 9)) == [("4*wanted", "seventh"), ("5*wanted", "ninth")]


@pytest.mark.parametrize("flo_ghz, stop_ns", [(0.35, 203.5), (0.25, 276.5), (0.15, 447.5)])
def test_transient_covers_settling_and_one_window(flo_ghz, stop_ns):
    plan = plan_at(flo_ghz)
    assert stop_time(plan) == pytest.approx(stop_ns * 1e-9)
    assert stop_time(plan) > SETTLE_S + plan.window_s


@pytest.mark.parametrize("flo_ghz", [0.35, 0.15])
def test_ideal_eight_phase_mixer_reads_hr7_and_hr9_of_the_square_wave(flo_ghz):
    figures = chain_run(plan_at(flo_ghz)).figures()
    assert figures["hr7_i_db"] == pytest.approx(20 * np.log10(7), abs=0.02)
    assert figures["hr9_q_db"] == pytest.approx(20 * np.log10(9), abs=0.02)
    assert figures["hr3_db"] > 70 and figures["hr5_db"] > 70
    assert figures["cg_i_db"] == pytest.approx(20 * np.log10(2 / np.pi * (17 + 12 * np.sqrt(2))), abs=0.01)
    assert figures["irr_db"] > 60


@pytest.mark.parametrize("doubled", ["vi", "vq"])
@pytest.mark.parametrize("tone, harmonic", [("seventh", 7), ("ninth", 9)])
def test_lower_of_i_and_q_in_both_orders(doubled, tone, harmonic):
    scale = {tone: 2.0}
    run = chain_run(plan_at(0.35), **({"scale_i": scale} if doubled == "vi" else {"scale_q": scale}))
    figures = run.figures()
    square = 20 * np.log10(harmonic)
    low, high = ("i", "q") if doubled == "vi" else ("q", "i")
    assert figures[f"hr{harmonic}_{low}_db"] == pytest.approx(square - 20 * np.log10(2), abs=0.02)
    assert figures[f"hr{harmonic}_{high}_db"] == pytest.approx(square, abs=0.02)
    assert figures[f"hr{harmonic}_db"] == figures[f"hr{harmonic}_{low}_db"]


def test_missing_seventh_tone_at_the_pins_fails():
    with pytest.raises(ValueError, match="'seventh' is missing at the pins"):
        chain_run(plan_at(0.35), drop="seventh")


def test_circuit_adds_the_high_tones_at_the_plan_lo():
    text = resolved("benches/chain_circuit.sp")
    lines = circuit(plan_at(0.15), text).splitlines()
    assert ".param flo=1.5e+08" in lines
    assert "VRFP7 rfp_7 rfp_5 dc 0 sin(0 {amp_seventh/2} {456*fbin} 0 0 0)" in lines
    assert "VRFN9 rfn_9 rfn_7 dc 0 sin(0 {amp_ninth/2} {586*fbin} 0 0 180)" in lines
    assert "RRFP rfp_9 RFP 50" in lines and "RRFN rfn_9 RFN 50" in lines
    assert not any(line.startswith("RRFP rfp_5") for line in lines)
    assert circuit(BinPlan(), text).replace(".param flo=3.5e+08", ".param flo=0.35e9") == text


@pytest.mark.parametrize("old, new, message", [
    ("RRFN rfn_5 RFN 50", "RRFN rfn_3 RFN 50", "RRFN rfn_5 RFN 50"),
    (".param flo=0.35e9", ".param flo=0.3e9", "flo=0.35e9"),
    ("{195*fbin}", "{198*fbin}", "third tone"),
])
def test_garbled_circuit_fails(old, new, message):
    text = resolved("benches/chain_circuit.sp").replace(old, new)
    with pytest.raises(ValueError, match=message):
        circuit(plan_at(0.35), text)


def test_usage_reads_cpu_and_time_points():
    spent = usage((CASES / "rusage_all.txt").read_text(), os.getpid())
    assert spent["points"] == 2008
    assert 0 < spent["cpu"] < time.process_time() + 1


def test_usage_without_time_points_fails():
    text = (CASES / "rusage_all.txt").read_text().replace("Transient timepoints", "Transient steps")
    with pytest.raises(SimulationError, match="timepoints"):
        usage(text, os.getpid())


def test_table_reads_every_lo_and_code_set():
    rows = read_table(CASES / "lo_range_tt.csv")
    assert len(rows) == 6
    assert {(float(row["flo_ghz"]), row["codes"]) for row in rows} == {
        (flo_ghz, code_set) for flo_ghz in LO_RANGE_GHZ for code_set in ("mid", "trim")}


@pytest.mark.parametrize("name, message", [
    ("lo_range_short.csv", "lacks trim at 0.15 GHz"),
    ("lo_range_garbled.csv", "hr9_q_db is not a number"),
    ("lo_range_absent.csv", "missing"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / name)


def test_table_with_a_header_alone_fails(tmp_path):
    (tmp_path / "table.csv").write_text(",".join(COLUMNS) + "\n")
    with pytest.raises(TableError, match="no rows"):
        read_table(tmp_path / "table.csv")


def test_row_with_an_unread_figure_fails():
    codes = {(quadrature, side): 16 for quadrature in ("i", "q") for side in ("early", "late")}
    response = {"third": 0.0, "fifth": 0.0, "seventh": -0.2, "ninth": -0.4}
    run = chain_run(plan_at(0.35))
    row = row_of("tt", 0.35, "mid", codes, run, {"cpu": 500.0, "points": 26000.0}, response)
    assert row["hr7_db"] == pytest.approx(20 * np.log10(7), abs=0.02) and row["chain_points"] == 26000
    with pytest.raises(ValueError, match="chain_cpu_s cannot be read"):
        row_of("tt", 0.35, "mid", codes, run, {"cpu": float("nan"), "points": 26000.0}, response)


def test_table_without_a_column_fails(tmp_path):
    lines = (CASES / "lo_range_tt.csv").read_text().splitlines()
    header = lines[0].split(",")
    index = header.index("hr7_db")
    (tmp_path / "table.csv").write_text("\n".join(",".join(line.split(",")[:index] + line.split(",")[index + 1:])
                                                  for line in lines) + "\n")
    with pytest.raises(TableError, match="hr7_db"):
        read_table(tmp_path / "table.csv")


def corner_run(top, corner, case="lo_range_tt.csv"):
    folder = top / "spec" / "lo_range" / corner
    folder.mkdir(parents=True)
    text = (CASES / case).read_text().replace("\ntt,", f"\n{corner},")
    (folder / "lo_range.csv").write_text(text)


def test_merge_joins_both_corners(tmp_path):
    corner_run(tmp_path, "tt")
    corner_run(tmp_path, "ss_hot")
    path = merge(tmp_path, tmp_path / "merged")
    rows = read_table(path)
    assert len(rows) == 12
    assert {row["corner"] for row in rows} == {"tt", "ss_hot"}
    assert path.read_text().splitlines()[0] == ",".join(COLUMNS)


def test_merge_with_an_incomplete_corner_fails(tmp_path):
    corner_run(tmp_path, "tt")
    corner_run(tmp_path, "ss_hot", "lo_range_short.csv")
    with pytest.raises(TableError, match="ss_hot lacks"):
        merge(tmp_path, tmp_path / "merged")


def test_merge_without_runs_fails(tmp_path):
    with pytest.raises(TableError, match="no lo_range.csv"):
        merge(tmp_path, tmp_path / "merged")


def test_same_corner_twice_fails(tmp_path):
    corner_run(tmp_path, "tt")
    shutil.copytree(tmp_path / "spec" / "lo_range" / "tt", tmp_path / "spec" / "lo_range" / "tt_again")
    with pytest.raises(TableError, match="more than one table"):
        merge(tmp_path, tmp_path / "merged")
