"""Results table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "calibrated"
figure = "system.cal_err_pct"
max = 4
unit = "%"

[[spec]]
name = "ramp_restart"
figure = "ramp.restart_us"
min = 80
unit = "us"

[[spec]]
name = "trim_step"
figure = "dac.step_pct"
max = 1.5
unit = "%"
"""

VALUES = """row,where,value,unit,netlist
calibrated,tt sample 1,1.5,%,schematic
calibrated,tt sample 2,3.5,%,schematic
calibrated,slow,0.25,%,schematic
ramp_restart,tt tramp=10u,103,us,schematic
ramp_restart,tt tramp=100u,95,us,schematic
trim_step,fast,1.46,%,schematic
"""


def write_run(folder, values=VALUES, limits=LIMITS):
    configuration = folder / "limits.toml"
    configuration.write_text(limits)
    table = folder / "values.csv"
    table.write_text(values)
    return configuration, table


def test_known_table(tmp_path):
    configuration, table = write_run(tmp_path)
    lines = results_table.table(results_table.read_rows([configuration]), results_table.read_values(table))
    assert lines == [
        ["calibrated", "system", "extracted core", "at most 4 %", "3.5 %", "0.25 %", ""],
        ["ramp_restart", "ramp", "extracted core", "at least 80 us", "95 us", "", ""],
        ["trim_step", "dac", "schematic", "at most 1.5 %", "", "", "1.46 %"],
    ]


@pytest.mark.parametrize("order", [(1.5, 3.5), (3.5, 1.5)])
def test_worst_of_a_maximum_in_either_order(order):
    row = {"min": None, "max": 4}
    assert results_table.worst(row, list(order)) == 3.5


@pytest.mark.parametrize("order", [(103, 95), (95, 103)])
def test_worst_of_a_minimum_in_either_order(order):
    row = {"min": 80, "max": None}
    assert results_table.worst(row, list(order)) == 95


def test_markdown_and_rst_hold_every_cell(tmp_path, capsys):
    configuration, table = write_run(tmp_path)
    assert results_table.main([str(table), "--config", str(configuration)]) == 0
    text = capsys.readouterr().out
    assert "| calibrated | system | extracted core | at most 4 % | 3.5 % | 0.25 % |  |" in text
    assert results_table.main([str(table), "--config", str(configuration), "--format", "rst"]) == 0
    text = capsys.readouterr().out
    assert "   * - ramp_restart\n     - ramp\n     - extracted core\n     - at least 80 us\n     - 95 us\n" in text


def test_missing_values_fail(tmp_path, capsys):
    configuration, _ = write_run(tmp_path)
    assert results_table.main([str(tmp_path / "none.csv"), "--config", str(configuration)]) == 1
    assert "no such table" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    configuration, table = write_run(tmp_path, VALUES.replace("0.25", "n/a"))
    assert results_table.main([str(table), "--config", str(configuration)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_table_without_columns_fails(tmp_path, capsys):
    configuration, table = write_run(tmp_path, "name,value\ncalibrated,1\n")
    assert results_table.main([str(table), "--config", str(configuration)]) == 1


def test_run_without_any_row_fails(tmp_path, capsys):
    configuration, table = write_run(tmp_path, "row,where,value,unit,netlist\nother,tt,1,%,schematic\n")
    assert results_table.main([str(table), "--config", str(configuration)]) == 1
    assert "no row" in capsys.readouterr().err


def test_large_figures_are_whole():
    assert results_table.figure_text(3048.75, "ppm/C") == "3049 ppm/C"
    assert results_table.figure_text(0.000227, "%") == "0.000227 %"
