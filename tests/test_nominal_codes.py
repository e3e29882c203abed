"""Nominal trim codes solved from a sign-off run's chain waveforms."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.trim import table_steps
from model.bins import BinPlan
from model.chain import SETTLE_S

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("nominal_codes", ROOT / "doc" / "nominal_codes.py")
nominal_codes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(nominal_codes)
PLAN = BinPlan()


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * (time - SETTLE_S) + phase)


def write_corner(folder, corner, residuals, gain=10.0):
    """Chain waveform whose I and Q outputs carry the given third residuals, and a flat IF phase."""
    time = np.linspace(0, SETTLE_S + PLAN.window_s, 40001)
    rf = sum(tone(time, PLAN.rf_hz(harmonic, if_bin), 0.01) for _, harmonic, if_bin in PLAN.tones())
    outputs = []
    for residual in residuals:
        outputs.append(tone(time, PLAN.wanted * PLAN.bin_hz, 0.01 * gain)
                       + tone(time, PLAN.third * PLAN.bin_hz, 0.01 * gain * abs(residual), np.angle(residual)))
    chain = folder / "chain" / corner
    chain.mkdir(parents=True)
    data = np.column_stack([time, outputs[0], outputs[1], rf, np.full_like(time, 0.015)])
    np.savetxt(chain / "chain.txt", data, header="time vi vq vrf psupply", comments="")
    tia = folder / "tia_ac" / corner
    tia.mkdir(parents=True)
    (tia / "run.log").write_text("if_bin2_deg = 0\nif_bin3_deg = 0\n")


def test_codes_null_a_residual_of_whole_steps(tmp_path, capsys):
    for corner in nominal_codes.CORNERS:
        early, late = table_steps(corner)
        write_corner(tmp_path, corner, (-(2 * early - late), -early))
    nominal_codes.main(tmp_path)
    table = capsys.readouterr().out
    for corner in nominal_codes.CORNERS:
        assert f"| {corner} | I |" in table and f"| {corner} | Q |" in table
    rows = [line for line in table.splitlines() if line.startswith("| tt |")]
    assert "| 18, 15 | 2 |" in rows[0]
    assert "| 17, 16 | 1 |" in rows[1]


def test_a_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "nominal_codes.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "waveform file is missing" in result.stderr
    assert result.stdout == ""
