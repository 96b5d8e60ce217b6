"""Measurement tests"""

import numpy as np
import pytest

from measure import dac, startup, system, timing
from measure.waves import MeasureError, read_table

UNIT = 0.168e-6


# Timing origin

def test_origin_of_ramp_above_level():
    time = np.linspace(0, 20e-6, 2001)
    ramp = np.clip(time / 10e-6, 0, 1) * 3.0
    assert timing.origin(time, ramp) == pytest.approx(10e-6 * 2.2 / 3.0, rel=1e-3)


def test_origin_of_ramp_ending_exactly_at_level():
    time = np.linspace(0, 20e-6, 2001)
    ramp = np.clip(time / 10e-6, 0, 1) * 2.2
    assert timing.origin(time, ramp) == pytest.approx(10e-6, rel=1e-3)


def test_origin_of_ramp_ending_below_level():
    time = np.linspace(0, 20e-6, 2001)
    ramp = np.clip(time / 10e-6, 0, 1) * 2.0
    assert timing.origin(time, ramp) == pytest.approx(10e-6, rel=1e-3)


def test_origin_of_flat_generator_fails():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasureError):
        timing.origin(time, np.zeros_like(time) - 1.0)


def test_crossing_direction():
    time = np.linspace(0, 4e-6, 4001)
    pulse = np.where((time > 1e-6) & (time < 3e-6), 1.0, 0.0)
    assert timing.first_crossing(time, pulse, 0.5, rising=True) == pytest.approx(1e-6, abs=2e-9)
    assert timing.first_crossing(time, pulse, 0.5, rising=False, after=1.5e-6) == pytest.approx(3e-6, abs=2e-9)


def test_settle_time_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    current = 10e-6 * (1 - np.exp(-time / 1e-6))
    settled = timing.settle_time(time, current, 10e-6, 0.01)
    assert settled == pytest.approx(np.log(100) * 1e-6, rel=2e-3)


def test_settle_time_never():
    time = np.linspace(0, 1e-6, 11)
    assert timing.settle_time(time, np.linspace(0, 1, 11), 5.0, 0.01) is None


# Trim DAC

def sweep(steps=None):
    units = 37 + np.arange(64, dtype=float)
    for code, extra in (steps or {}).items():
        units[code:] += extra
    return np.arange(64), units * UNIT


def test_dac_figures_of_ideal_sweep():
    figures = dac.figures(*sweep())
    assert figures["midscale_ua"] == pytest.approx(68.5 * UNIT * 1e6)
    assert figures["step_pct"] == pytest.approx(100 / 68.5)
    assert figures["range_low_pct"] == pytest.approx(31.5 / 68.5 * 100)
    assert figures["range_high_pct"] == pytest.approx(31.5 / 68.5 * 100)


@pytest.mark.parametrize("big, small", [(5, 50), (50, 5)])
def test_dac_worst_step_in_either_place(big, small):
    codes, currents = sweep({big: 0.4, small: 0.1})
    middle = 0.5 * (currents[31] + currents[32])
    figures = dac.figures(codes[::-1], currents[::-1])
    assert figures["step_pct"] == pytest.approx(1.4 * UNIT / middle * 100)


def test_dac_needs_every_code(tmp_path):
    codes, currents = sweep()
    with pytest.raises(MeasureError):
        dac.figures(codes[:-1], currents[:-1])
    table = tmp_path / "dac_codes.txt"
    table.write_text("0 1e-6\n1 garbled\n")
    with pytest.raises(MeasureError):
        dac.read_sweep(table)
    with pytest.raises(MeasureError):
        dac.read_sweep(tmp_path / "absent.txt")


# Start-up

def test_startup_time_from_origin():
    time = np.linspace(0, 60e-6, 60001)
    generator = np.clip(time / 10e-6, 0, 1) * 2.2
    current = 2e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 2e-6))
    assert startup.startup_time(time, generator, current) == pytest.approx(np.log(100) * 2e-6, rel=5e-3)


# Whole IP

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def system_table(path, calibrated, bump=None, code=22, sel_edges=(51e-6, 63e-6)):
    """Write a system table with done at 50 us and the run ending at 80 us.

    bump is (output, amount, start, stop), a step of one output's current
    that lasts from start to stop, as a changeover would leave.
    """
    time = np.linspace(0, 80e-6, 8001)
    done = 50e-6
    sel = np.zeros_like(time)
    for edge in sel_edges:
        sel = np.where(time > edge, 1.2 - sel, sel)
    columns = {"time": time, "v(vddl)": np.full_like(time, 1.2), "v(start)": np.where(time > 5e-6, 1.2, 0.0),
               "v(done)": np.where(time > done, 1.2, 0.0), "v(vref_source)": np.full_like(time, 0.6),
               "v(sel)": sel, "i(vvs1)": np.full_like(time, -20e-6), "i(vvs2)": np.full_like(time, -1e-6),
               "i(vvddl)": np.full_like(time, -0.5e-6)}
    for index in range(6):
        columns[f"v(code{index})"] = np.where((code >> index) & 1 & (time > done), 1.2, 0.0)
        current = np.where(time > done, calibrated[index], 11.5e-6)
        if bump and bump[0] == index:
            current = current + np.where((time > bump[2]) & (time < bump[3]), bump[1], 0.0)
        columns[f"i(vout{index})"] = -current
    write_table(path, columns)
    return read_table(path)


@pytest.mark.parametrize("order", [1, -1])
def test_system_figures(tmp_path, order):
    values = [10.2e-6, 9.9e-6, 10.1e-6, 9.7e-6, 10.0e-6, 10.05e-6][::order]
    worst = values.index(9.7e-6)
    table = system_table(tmp_path / "system.txt", values, bump=(worst, 0.25e-6, 64e-6, 66e-6))
    figures = system.system_figures(table)
    assert figures["cal_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["target_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["changeover_pct"] == pytest.approx(0.25 / 9.7 * 100, rel=1e-6)
    assert figures["iq_ua"] == pytest.approx(21.5, rel=1e-6)
    assert figures["uncal_err_pct"] == pytest.approx(15.0, rel=1e-6)
    assert figures["code"] == 22
    assert figures["done_us"] == pytest.approx(50, rel=1e-3)
    assert figures["search_us"] == pytest.approx(45, rel=1e-3)
    assert figures["sel_after_done_us"] == pytest.approx(1, abs=0.02)
    for index, value in enumerate(values):
        assert figures[f"iout{index}_ua"] == pytest.approx(value * 1e6, rel=1e-6)


@pytest.mark.parametrize("start, early, back", [(53e-6, 0.3, 0.0), (70e-6, 0.0, 0.3)])
def test_system_splits_the_changeover_at_each_move(tmp_path, start, early, back):
    table = system_table(tmp_path / "system.txt", [10e-6] * 6, bump=(2, -0.03e-6, start, start + 1e-6))
    figures = system.system_figures(table)
    assert figures["early_changeover_pct"] == pytest.approx(early, abs=1e-9)
    assert figures["return_changeover_pct"] == pytest.approx(back, abs=1e-9)
    assert figures["changeover_pct"] == pytest.approx(0.3, rel=1e-6)
    assert figures["done_step_pct"] == pytest.approx(0.0, abs=1e-9)


def test_system_keeps_the_step_at_done_apart(tmp_path):
    table = system_table(tmp_path / "system.txt", [10e-6] * 6, bump=(5, 0.7e-6, 50.2e-6, 50.5e-6))
    figures = system.system_figures(table)
    assert figures["done_step_pct"] == pytest.approx(7.0, rel=1e-6)
    assert figures["changeover_pct"] == pytest.approx(0.0, abs=1e-9)


def test_system_without_a_move_after_done_has_no_changeover(tmp_path):
    table = system_table(tmp_path / "system.txt", [10e-6] * 6, sel_edges=(30e-6,))
    figures = system.system_figures(table)
    assert figures["cal_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["changeover_pct"] is None and figures["early_changeover_pct"] is None


def test_system_reads_the_calibrated_value_after_settling(tmp_path):
    table = system_table(tmp_path / "system.txt", [10e-6] * 6)
    kept = table["time"] <= 59e-6
    short = {name: values[kept] for name, values in table.items()}
    figures = system.system_figures(short)
    assert figures["cal_err_pct"] is None and figures["changeover_pct"] is None


def test_crossing_counts_code_moves(tmp_path):
    table = system_table(tmp_path / "crossing.txt", [10e-6] * 6)
    assert system.crossing_figures(table)["code_moves"] == 0
    table["v(code0)"] = np.where(table["time"] > 70e-6, 1.2, table["v(code0)"] * 0)
    assert system.crossing_figures(table)["code_moves"] == 1


def test_crossing_reads_before_the_sweep(tmp_path):
    table = system_table(tmp_path / "crossing.txt", [10e-6] * 6, bump=(4, 0.4e-6, 65e-6, 80e-6))
    figures = system.crossing_figures(table)
    assert figures["cal_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dev_pct"] == pytest.approx(4.0, rel=1e-6)


def test_system_without_done_prints_no_calibrated_figure(tmp_path):
    table = system_table(tmp_path / "system.txt", [10e-6] * 6)
    table["v(done)"] = table["v(done)"] * 0
    figures = system.system_figures(table)
    assert figures["cal_err_pct"] is None and figures["changeover_pct"] is None


def test_table_errors(tmp_path):
    path = tmp_path / "system.txt"
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("time v(done)\n0 1\n1e-6 x\n2e-6 1\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("time v(done)\n0 1\n1e-6 1\n2e-6 1\n")
    with pytest.raises(MeasureError):
        system.system_figures(read_table(path))


@pytest.mark.parametrize("into, peak", [("i(vvs1)", 1.5e-6), ("i(vvs2)", 0.7e-6)])
def test_ramp_bridge_reads_current_into_each_source(tmp_path, into, peak):
    table = system_table(tmp_path / "ramp.txt", [10e-6] * 6)
    time = table["time"]
    table["v(vs1_source)"] = np.clip(time / 10e-6, 0, 1) * 3.0
    table["v(vs2_source)"] = np.clip(time / 10e-6, 0, 1) * 2.9

    # Deliver 20 uA from vs1 and 3.7 uA from vs2, and push a short pulse back into one
    table["i(vvs1)"] = np.full_like(time, -20e-6)
    table["i(vvs2)"] = np.full_like(time, -3.7e-6)
    table[into] = np.where((time > 70e-6) & (time < 70.5e-6), peak, table[into])

    assert system.ramp_figures(table)["bridge_ua"] == pytest.approx(peak * 1e6, rel=1e-6)


def test_ramp_bridge_without_back_flow(tmp_path):
    table = system_table(tmp_path / "ramp.txt", [10e-6] * 6)
    time = table["time"]
    table["v(vs1_source)"] = np.clip(time / 10e-6, 0, 1) * 3.0
    table["v(vs2_source)"] = np.clip(time / 10e-6, 0, 1) * 2.9
    assert system.ramp_figures(table)["bridge_ua"] == 0.0


def ramp_table(path, first, second, finals=(2.2, 2.2)):
    """Write a ramp table whose generators rise in the given times, with the outputs settled at 60 us."""
    time = np.linspace(0, 130e-6, 13001)
    columns = {"time": time, "v(vddl)": np.full_like(time, 1.2), "v(start)": np.where(time > 8e-6, 1.2, 0.0),
               "v(done)": np.where(time > 50e-6, 1.2, 0.0), "v(vref_source)": np.full_like(time, 0.6),
               "v(vs1_source)": np.clip(time / first, 0, 1) * finals[0],
               "v(vs2_source)": np.clip(time / second, 0, 1) * finals[1],
               "i(vvs1)": np.full_like(time, -20e-6), "i(vvs2)": np.full_like(time, -1e-6),
               "i(vvddl)": np.full_like(time, -0.5e-6)}
    for index in range(6):
        columns[f"v(code{index})"] = np.zeros_like(time)
        columns[f"i(vout{index})"] = np.where(time < 60e-6, -12e-6, -10e-6)
    write_table(path, columns)
    return read_table(path)


@pytest.mark.parametrize("first, second", [(10e-6, 100e-6), (100e-6, 10e-6)])
def test_ramp_origin_of_equal_finals(tmp_path, first, second):
    table = ramp_table(tmp_path / "ramp.txt", first, second)
    assert system.ramp_origin(table) == pytest.approx(10e-6, abs=20e-9)
    assert system.ramp_figures(table)["settle_us"] == pytest.approx(50, abs=0.02)


def test_ramp_origin_from_faster_lower_source(tmp_path):
    table = ramp_table(tmp_path / "ramp.txt", 100e-6, 10e-6, finals=(3.0, 2.9))
    assert system.ramp_origin(table) == pytest.approx(10e-6 * 2.2 / 2.9, abs=20e-9)


@pytest.mark.parametrize("late", [0, 5])
def test_ramp_settle_and_bridge(tmp_path, late):
    table = system_table(tmp_path / "ramp.txt", [10e-6] * 6)
    time = table["time"]
    table["v(vs1_source)"] = np.clip(time / 10e-6, 0, 1) * 3.0
    table["v(vs2_source)"] = np.clip(time / 10e-6, 0, 1) * 2.9
    table["i(vvs2)"] = np.where((time > 4e-6) & (time < 5e-6), 2e-6, -1e-6)
    table[f"i(vout{late})"] = np.where(time < 60e-6, -12e-6, -10e-6)
    figures = system.ramp_figures(table)
    assert figures["settle_us"] == pytest.approx(60 - 10 * 2.2 / 3.0, abs=0.02)
    assert figures["bridge_ua"] == pytest.approx(2.0)


def test_startup_reads_named_tables(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 6001)
    generator = np.clip(time / 10e-6, 0, 1) * 3.0
    for name, tau in (("fast", 1e-6), ("slow", 3e-6)):
        current = 2e-6 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / tau))
        np.savetxt(tmp_path / f"startup_{name}.txt", np.column_stack([time, generator, current]))
    startup.main([str(tmp_path / "startup_slow.txt"), str(tmp_path / "startup_fast.txt")])
    printed = capsys.readouterr().out.split()
    expected = 5 + np.log(100) * 3 - 10 * 2.2 / 3.0
    assert printed[:2] == ["time_us", "="] and float(printed[2]) == pytest.approx(expected, rel=5e-3)
    with pytest.raises(MeasureError):
        startup.main([str(tmp_path / "startup_zero.txt")])
