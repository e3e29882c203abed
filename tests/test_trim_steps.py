"""Trim step table generator."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_steps", ROOT / "doc" / "trim_steps.py")
trim_steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_steps)


def write_run(folder, corners):
    for index, corner in enumerate(corners):
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        steps = {"early": {"length": 1.7e-3 + index * 1e-5, "angle_deg": 63.0},
                 "late": {"length": 1.9e-3, "angle_deg": -37.0}}
        (path / "steps.json").write_text(json.dumps({"corner": corner, "steps": steps}))


def test_table_lists_every_corner(tmp_path):
    write_run(tmp_path, trim_steps.CORNERS)
    steps = trim_steps.read_run(tmp_path)
    table = trim_steps.markdown(steps, "a test run")
    assert table.startswith(trim_steps.BEGIN) and table.endswith(trim_steps.END)
    assert "| ss_cold | 1.720 | 63.0 | 1.900 | -37.0 |" in table
    assert "from a test run" in table


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, trim_steps.CORNERS[:3])
    with pytest.raises(SystemExit, match="ff_cold"):
        trim_steps.read_run(tmp_path)
