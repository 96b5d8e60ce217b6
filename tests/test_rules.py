"""Tests of the rule script"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
CASES = ROOT / "tests" / "cases" / "rule_layouts.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE must name a Python with KLayout's module")
    return python


def run_script(path):
    result = subprocess.run([klayout_python(), str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def measure(case, tmp_path):
    path = tmp_path / f"{case}.gds"
    subprocess.run([klayout_python(), str(CASES), case, str(path)], check=True, capture_output=True)
    code, figures = run_script(path)
    assert code == 0
    return figures


def test_tie_within_limit(tmp_path):
    figures = measure("tie_17", tmp_path)
    assert figures["lu_b_worst_um"] == pytest.approx(17, abs=0.1)
    assert figures["lu_b_violations"] == 0


def test_tie_beyond_limit(tmp_path):
    figures = measure("tie_27", tmp_path)
    assert figures["lu_b_worst_um"] == pytest.approx(27, abs=0.1)
    assert figures["lu_b_violations"] == 1


def test_missing_tie_fails_the_rule(tmp_path):
    figures = measure("no_tie", tmp_path)
    assert figures["lu_b_worst_um"] > 20
    assert figures["lu_b_violations"] == 1


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    figures = measure("nplus_in_well", tmp_path)
    assert figures["lu_b_worst_um"] == 0
    assert figures["lu_b_violations"] == 0


@pytest.mark.parametrize("case, expected", [
    ("metal1_wide_close", 1),
    ("metal1_wide_clear", 0),
    ("metal1_short_run", 0),
    ("metal1_narrow_close", 0),
    ("metal3_ten_close", 1),
    ("metal3_ten_clear", 0),
    ("topmetal2_close", 1),
    ("topmetal2_short_run", 0),
])
def test_wide_line_spacing(tmp_path, case, expected):
    assert measure(case, tmp_path)["wide_space_violations"] == expected


def test_missing_layout_fails(tmp_path):
    code, figures = run_script(tmp_path / "absent.gds")
    assert code != 0
    assert not figures


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no layout\n" * 20)
    code, figures = run_script(path)
    assert code != 0
    assert not figures
