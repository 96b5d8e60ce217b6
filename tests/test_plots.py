"""Datasheet plot tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_runs  # noqa: E402
import plot_changeover  # noqa: E402
import plot_crossing  # noqa: E402
import plot_dac_transfer  # noqa: E402
import plot_well  # noqa: E402
from datasheet_runs import PlotError, guarded  # noqa: E402
from measure.waves import read_table  # noqa: E402


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_cells(folder, heading="* core"):
    (folder / "cells.spice").write_text(f"* The cells of bench made-up\n{heading}\n.subckt core a b\n.ends\n")


# Run folders

def test_case_folder_inside_run(tmp_path):
    case = tmp_path / "spec" / "system" / "tt"
    case.mkdir(parents=True)
    (case / "system.txt").write_text("")
    assert datasheet_runs.case_folder(tmp_path, "system", "system.txt") == case


def test_case_folder_with_two_cases_fails(tmp_path):
    for name in ("tt", "tt_vref_v_0.69"):
        case = tmp_path / "spec" / "system" / name
        case.mkdir(parents=True)
        (case / "system.txt").write_text("")
    with pytest.raises(PlotError, match="2 cases"):
        datasheet_runs.case_folder(tmp_path, "system", "system.txt")


def test_core_source_reads_the_heading(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    write_cells(tmp_path)
    assert datasheet_runs.core_source(tmp_path / "run.sp") == "schematic core"
    write_cells(tmp_path, "* core, extracted by Magic")
    assert datasheet_runs.core_source(tmp_path / "run.sp") == "extracted core"


def test_core_source_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    with pytest.raises(PlotError, match="no such file"):
        datasheet_runs.core_source(tmp_path / "run.sp")


# DAC transfer

def sweep_folder(folder, stop=None):
    """Write a made-up code sweep where code k sinks 5 uA + k * 0.2 uA and the copy 0.1% more."""
    stop = stop or plot_dac_transfer.sweep_instants()[-1] + 0.2e-6
    time = np.arange(0, stop + 1e-12, 0.05e-6)
    # Move each code 10 ns after the instant that ends its hold, so the reading windows see one code
    code = np.clip(np.floor((time - 30.01e-6) / 2e-6), 0, 63)
    output = 5e-6 + code * 0.2e-6
    columns = {"time": time}
    for index in range(6):
        columns[f"i(vout{index})"] = -output
    columns["i(vical)"] = -output * 1.001
    write_table(folder / "sweep.txt", columns)
    (folder / "sweep.sp").write_text("* sweep\n.include cells.spice\n"
                                     "Vcode5 code5_source 0 pulse(0 1.2 94u 2n 2n 64u 128u)\n"
                                     "wrdata sweep.txt i(vout0)\n.end\n")
    write_cells(folder)


def test_dac_known_answer(tmp_path):
    sweep_folder(tmp_path)
    outputs, copies = plot_dac_transfer.code_currents(read_table(tmp_path / "sweep.txt"))
    expected = 5e-6 + np.arange(64) * 0.2e-6
    assert outputs.shape == (64, 6)
    assert outputs[:, 3] == pytest.approx(expected, rel=1e-6)
    assert copies == pytest.approx(expected * 1.001, rel=1e-6)


def test_dac_plot_is_written(tmp_path, capsys):
    sweep_folder(tmp_path)
    out = tmp_path / "dac.png"
    assert guarded(plot_dac_transfer.main, [str(tmp_path), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < datasheet_runs.SIZE_LIMIT
    printed = capsys.readouterr().out
    assert "schematic core" in printed
    assert "trim_step_pct = 1.7699" in printed


def test_dac_short_table_fails(tmp_path, capsys):
    sweep_folder(tmp_path, stop=34e-6)
    assert guarded(plot_dac_transfer.main, [str(tmp_path), "--out", str(tmp_path / "dac.png")]) == 1
    assert "not the sweep's table" in capsys.readouterr().err
    assert not (tmp_path / "dac.png").exists()


def test_dac_garbled_table_fails(tmp_path, capsys):
    sweep_folder(tmp_path)
    with open(tmp_path / "sweep.txt", "a") as table:
        table.write(" 1.6e-04 garbled\n")
    assert guarded(plot_dac_transfer.main, [str(tmp_path), "--out", str(tmp_path / "dac.png")]) == 1
    assert "columns where the header has" in capsys.readouterr().err


def test_dac_missing_run_fails(tmp_path, capsys):
    assert guarded(plot_dac_transfer.main, [str(tmp_path / "absent"), "--out", str(tmp_path / "dac.png")]) == 1
    assert "no such run folder" in capsys.readouterr().err


# Changeover

def system_columns(stop=50e-6, sel_at=25e-6, names=None):
    time = np.arange(0, stop + 1e-12, 0.1e-6)
    step = (time >= sel_at).astype(float)
    columns = {"time": time, "v(vs1_source)": np.full_like(time, 3.0), "v(vs2_source)": np.full_like(time, 2.9),
               "v(vddl)": np.full_like(time, 1.2), "v(sel)": 1.2 * step,
               "i(vvs1)": -24e-6 * (1 - step), "i(vvs2)": -24e-6 * step}
    for index in range(6):
        columns[f"i(vout{index})"] = np.full_like(time, -10e-6)
    return {name: values for name, values in columns.items() if names is None or name in names}


def test_changeover_known_answer():
    table = system_columns()
    instant, rising = plot_changeover.sel_move(table)
    assert rising
    assert instant == pytest.approx(25e-6, abs=0.1e-6)


def test_changeover_plot_is_written(tmp_path):
    write_table(tmp_path / "system.txt", system_columns())
    (tmp_path / "run.sp").write_text("* system\n.include cells.spice\n.end\n")
    write_cells(tmp_path, "* core, extracted by Magic")
    out = tmp_path / "changeover.png"
    assert guarded(plot_changeover.main, [str(tmp_path), "--out", str(out)]) == 0
    assert out.stat().st_size < datasheet_runs.SIZE_LIMIT


def test_changeover_short_run_fails(tmp_path, capsys):
    write_table(tmp_path / "system.txt", system_columns(stop=30e-6))
    (tmp_path / "run.sp").write_text("* system\n.include cells.spice\n.end\n")
    write_cells(tmp_path)
    assert guarded(plot_changeover.main, [str(tmp_path), "--out", str(tmp_path / "changeover.png")]) == 1
    assert "does not cover" in capsys.readouterr().err


def test_changeover_missing_column_fails(tmp_path, capsys):
    write_table(tmp_path / "system.txt", system_columns(names={"time", "v(vddl)", "i(vout0)"}))
    (tmp_path / "run.sp").write_text("* system\n.include cells.spice\n.end\n")
    write_cells(tmp_path)
    assert guarded(plot_changeover.main, [str(tmp_path), "--out", str(tmp_path / "changeover.png")]) == 1
    assert "no column v(sel)" in capsys.readouterr().err


# Crossing

def test_crossing_instants():
    time = np.linspace(0, 28e-6, 2801)
    vs2 = 2.2 + 1.4 * (1 - np.abs(time - 14e-6) / 14e-6)
    vs1 = np.full_like(time, 2.9)
    found = plot_crossing.crossings(time, vs1, vs2)
    assert found == pytest.approx([7e-6, 21e-6], abs=1e-9)


def test_crossing_without_done_fails(tmp_path, capsys):
    time = np.arange(0, 20e-6, 0.1e-6)
    columns = {"time": time, "v(vs1_source)": np.full_like(time, 2.9), "v(vs2_source)": np.full_like(time, 2.2),
               "v(vddl)": np.full_like(time, 1.2), "v(done)": np.zeros_like(time), "v(sel)": np.zeros_like(time)}
    write_table(tmp_path / "crossing.txt", columns)
    (tmp_path / "run.sp").write_text("* crossing\n.include cells.spice\n.end\n")
    write_cells(tmp_path)
    assert guarded(plot_crossing.main, [str(tmp_path), "--out", str(tmp_path / "crossing.png")]) == 1
    assert "done never rises" in capsys.readouterr().err


# Well

def well_folder(folder, reported=2):
    (folder / "run.sp").write_text("* well\n.include ../circuits/supply_mux.sp\n"
                                   ".include ../circuits/mux_well.sp\n.end\n")
    (folder / "run.log").write_text(f"wrote curves\nwell_curves = {reported}\n")
    vs1 = np.linspace(2.2, 3.6, 29)
    for select in (0, 1):
        second = np.full_like(vs1, 2.9)
        write_table(folder / f"well_sel{select}_vs2_2.9.txt",
                    {"v-sweep": vs1, "v(vs1)": vs1, "v(vs2)": second, "v(vwell)": np.maximum(vs1, second) - 0.02,
                     "v(vdda)": np.maximum(vs1, second) - 0.1})


def test_well_known_answer(tmp_path):
    well_folder(tmp_path)
    curves = plot_well.read_curves(tmp_path)
    assert sorted(curves) == [(0, 2.9), (1, 2.9)]
    vs1, well = curves[(0, 2.9)]
    assert plot_well.droop(vs1, well, 2.9) == pytest.approx(0.02, abs=1e-9)


def test_well_plot_is_written(tmp_path):
    well_folder(tmp_path)
    out = tmp_path / "well.png"
    assert guarded(plot_well.main, [str(tmp_path), "--out", str(out)]) == 0
    assert out.stat().st_size < datasheet_runs.SIZE_LIMIT


def test_well_deck_with_inline_subcircuits_is_read(tmp_path):
    well_folder(tmp_path)
    (tmp_path / "run.sp").write_text("* well\n.subckt supply_mux vs1 vs2 sel vddl vdda vwell vss\n.ends\n"
                                     ".subckt supply_mux_well vs1 vs2 vdda vwell vss\n.ends\n.end\n")
    plot_well.check_deck(tmp_path / "run.sp")


def test_well_deck_without_the_multiplexer_fails(tmp_path):
    well_folder(tmp_path)
    (tmp_path / "run.sp").write_text("* well\n.subckt supply_mux vs1 vs2 sel vddl vdda vwell vss\n.ends\n.end\n")
    with pytest.raises(datasheet_runs.PlotError):
        plot_well.check_deck(tmp_path / "run.sp")


def test_well_missing_curve_fails(tmp_path, capsys):
    well_folder(tmp_path, reported=10)
    assert guarded(plot_well.main, [str(tmp_path), "--out", str(tmp_path / "well.png")]) == 1
    assert "reports 10 curves but the run holds 2" in capsys.readouterr().err
