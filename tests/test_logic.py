"""Trim logic check tests"""

import math

import numpy as np
import pytest

from measure import logic, logic_bench
from measure.logic import Search
from measure.waves import MeasureError

MID_CURRENT = 11.5e-6
TRIM_STEP = 0.0146
TARGET = 10e-6
VDDL = 1.2
FIRST_EDGE = 2.5e-6
PERIOD = 1e-6
START = 3.13e-6
STEP = 5e-9


def lowest_code_at_or_above(target, mid_current, trim_step):
    """Search the codes one by one for the last whose copy lies below target."""
    found = 0
    for code in range(64):
        if mid_current * (1 + trim_step * (code - 31.5)) < target:
            found = code
    return found


def edge(number, origin=START):
    """Return the instant of the given rising edge after origin, counting from 1."""
    first = FIRST_EDGE + math.ceil((origin - FIRST_EDGE) / PERIOD) * PERIOD
    return first + (number - 1) * PERIOD


def waves(stop, done_edges, codes, origins, moves=(), vddl=VDDL):
    """Return a table of a run whose searches end at given edges on given codes.

    Each search begins at its origin, with cal_en raised at the third edge and
    the code at mid-scale, and ends at its done edge with round raised and
    cal_en lowered. moves lists (instant, code) changes of the code after done.
    """
    time = np.arange(0, stop, STEP)
    clock = np.where((time >= FIRST_EDGE) & (((time - FIRST_EDGE) % PERIOD) < PERIOD / 2), vddl, 0.0)
    words = np.full(len(time), 32)
    round_pin = np.zeros(len(time))
    cal_en = np.zeros(len(time))
    done = np.zeros(len(time))
    for origin, done_edge, code in zip(origins, done_edges, codes):
        began = edge(3, origin) + STEP
        ended = edge(done_edge, origin) + STEP
        searching = (time >= began) & (time < ended)
        words[searching] = 32
        cal_en[searching] = vddl
        round_pin[searching] = 0
        done[searching] = 0
        finished = time >= ended
        words[finished] = code
        round_pin[finished] = vddl
        cal_en[finished] = 0
        done[finished] = vddl
    for instant, code in moves:
        words[time >= instant] = code

    table = {"time": time, "v(vddl)": np.full(len(time), vddl), "v(clk)": clock,
             "v(round)": round_pin, "v(cal_en)": cal_en, "v(done)": done}
    for index in range(6):
        table[f"v(code{index})"] = np.where((words >> index) & 1, vddl, 0.0)
    return table


def judge(table, searches, search_cycles=54):
    return logic.judge(logic.Run(table), searches, search_cycles)


# Expected code

def test_expected_code_of_calibration_target():
    assert logic.fractional_code(TARGET, MID_CURRENT, TRIM_STEP) == pytest.approx(31.5 - (1.5 / 11.5) / 0.0146)
    assert logic.expected_code(TARGET, MID_CURRENT, TRIM_STEP) == 22


def test_expected_code_rises_with_target():
    assert logic.expected_code(10.2e-6, MID_CURRENT, TRIM_STEP) == 23
    assert logic.expected_code(9.8e-6, MID_CURRENT, TRIM_STEP) == 21


@pytest.mark.parametrize("code", range(64))
def test_expected_code_at_each_boundary(code):
    for offset in (-0.1, 0.1):
        mid_current = logic.mid_current_for(code + offset, TARGET, TRIM_STEP)
        found = logic.expected_code(TARGET, mid_current, TRIM_STEP)
        assert found == lowest_code_at_or_above(TARGET, mid_current, TRIM_STEP)
        assert found == (code if offset > 0 else max(code - 1, 0))


def test_expected_code_clamps_at_both_ends():
    assert logic.expected_code(TARGET, logic.mid_current_for(-3.5, TARGET, TRIM_STEP), TRIM_STEP) == 0
    assert logic.expected_code(TARGET, logic.mid_current_for(66.5, TARGET, TRIM_STEP), TRIM_STEP) == 63


def test_target_beyond_reach_fails():
    with pytest.raises(MeasureError):
        logic.mid_current_for(-100, TARGET, TRIM_STEP)


# Judging a run

def test_undisturbed_search_passes():
    table = waves(70e-6, [54], [22], [START])
    assert judge(table, [Search(START, 22)]) == []


def test_wrong_code_by_one_fails():
    table = waves(70e-6, [54], [21], [START])
    problems = judge(table, [Search(START, 22)])
    assert problems == ["search: ended on code 21 where 22 was due"]


def test_done_beyond_plan_fails():
    table = waves(70e-6, [61], [22], [START])
    problems = judge(table, [Search(START, 22)], search_cycles=61)
    assert any("more than the plan's 60" in problem for problem in problems)


def test_search_of_another_length_fails():
    table = waves(70e-6, [55], [22], [START])
    assert judge(table, [Search(START, 22)]) == ["search: done 55 cycles after start where the reference search takes 54"]


def test_missing_done_fails():
    table = waves(70e-6, [54], [22], [START])
    table["v(done)"][:] = 0
    assert judge(table, [Search(START, 22)]) == ["done rose 0 times where 1 searches were due"]


def test_restart_passes_and_missed_restart_fails():
    move = START + 20.2e-6
    restarted = waves(90e-6, [54], [22], [move])
    assert judge(restarted, [Search(move, 22, restarted=True)]) == []

    missed = waves(90e-6, [54], [22], [START])
    problems = judge(missed, [Search(move, 22, restarted=True)])
    assert problems[0] == "search: no restart, done 34 cycles after the disturbance where a search takes 54"


def test_round_and_cal_en_at_done():
    table = waves(70e-6, [54], [22], [START])
    table["v(round)"][:] = 0
    table["v(cal_en)"][table["time"] > 40e-6] = VDDL
    problems = judge(table, [Search(START, 22)])
    assert "search: round low at done" in problems
    assert "search: cal_en high at done" in problems


def test_code_moving_after_done_fails():
    table = waves(70e-6, [54], [22], [START], moves=[(60e-6, 23)])
    assert judge(table, [Search(START, 22)]) == ["search: code moved to 23 at 60.000 us after done"]


def test_second_search_is_judged_on_its_own_code():
    again = edge(60) + 0.8e-6
    table = waves(130e-6, [54, 54], [22, 40], [START, again])
    assert judge(table, [Search(START, 22), Search(again, 40)]) == []
    assert judge(table, [Search(START, 22), Search(again, 41)]) == ["search 2: ended on code 40 where 41 was due"]


def test_missing_column_fails():
    table = waves(70e-6, [54], [22], [START])
    del table["v(done)"]
    with pytest.raises(MeasureError):
        logic.Run(table)


def test_absent_supply_fails():
    table = waves(70e-6, [54], [22], [START])
    table["v(vddl)"][:] = 0
    with pytest.raises(MeasureError):
        logic.Run(table)


def test_decision_edges_of_code_moves():
    table = waves(70e-6, [54], [42], [START])
    time = table["time"]
    words = np.full(len(time), 32)
    for number, code in zip((37, 40, 43, 46, 49, 51), (48, 40, 44, 42, 43, 42)):
        words[time >= edge(number) + STEP] = code
    for index in range(6):
        table[f"v(code{index})"] = np.where((words >> index) & 1, VDDL, 0.0)
    run = logic.Run(table)
    found = [run.cycles(START, instant) for instant in logic.decision_edges(run, START)]
    assert found == [37, 40, 43, 46, 49, 51]


# Icarus logs

def test_icarus_log_read(tmp_path):
    path = tmp_path / "rtl.log"
    path.write_text("sweeping\nFAIL code 3 for threshold 4 at 10 ns\nfailures = 1\nunknown_outputs = 2\n")
    assert logic.icarus_figures(path) == (1, 2, ["FAIL code 3 for threshold 4 at 10 ns"])


@pytest.mark.parametrize("text", ["failures = 0\n", "failures = 0\nunknown_outputs = x\n",
                                  "failures = 1\nunknown_outputs = 0\n", "failures = 0\nfailures = 0\nunknown_outputs = 0\n"])
def test_icarus_log_garbled(tmp_path, text):
    path = tmp_path / "rtl.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        logic.icarus_figures(path)


def test_icarus_log_missing(tmp_path):
    with pytest.raises(MeasureError):
        logic.icarus_figures(tmp_path / "gate.log")


# Case plan

def test_boundary_cases_cover_every_code():
    cases = logic_bench.boundary_cases()
    codes = {case.name: case.searches[0].code for case in cases}
    for code in range(64):
        assert codes[f"boundary {code} below"] == max(code - 1, 0)
        assert codes[f"boundary {code} above"] == code
    assert codes["below the range"] == 0
    assert codes["above the range"] == 63


def test_restart_cases_fall_where_planned():
    decisions = [edge(number) for number in (37, 40, 43, 46, 49, 51)]
    cases = {case.name: case for case in logic_bench.restart_cases(decisions, edge(54))}

    # Check a move just before each decision
    for bit, decision in zip(range(5, -1, -1), decisions):
        first = cases[f"sel fall before the bit {bit} decision"].stimulus["sel_first"]
        assert decision - 0.5e-6 < first < decision

    # Check that every pulse lies between two clock edges
    pulses = [case for name, case in cases.items() if "pulse" in name]
    assert len(pulses) == 10
    for case in pulses:
        first, second = case.stimulus["sel_first"], case.stimulus["sel_second"]
        assert 0 < second - first < PERIOD
        assert math.floor((first - FIRST_EDGE) / PERIOD) == math.floor((second - FIRST_EDGE) / PERIOD)

    # Check the second start's new target
    second = cases["second start after done"].searches
    assert [search.code for search in second] == [21, 40]


def test_bench_without_logic_prints_no_figure(tmp_path, capsys):
    status = logic_bench.main([str(tmp_path), "--logic", str(tmp_path / "missing.vvp")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "failures =" not in printed
    assert "missing.vvp" in printed
