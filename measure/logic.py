"""Trim logic checks"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import MeasureError, column

CODES = 64
BITS = 6
MIDDLE = 31.5

# Plan's bound from start to done, in clock cycles
PLAN_CYCLES = 60

# Read the outputs this long before and after done
SETTLED = 0.2e-6

# round and cal_en move this many cycles before done, after the last decision
FINISHING_CYCLES = 2

# Judge the search only after its start has passed the synchroniser
SYNCHRONISED_CYCLES = 4


@dataclass
class Search:
    """One search that a run must finish, in order."""

    origin: float
    code: int
    restarted: bool = False


def fractional_code(target, mid_current, trim_step, copy_gain=0.0):
    """Return the code, as a real number, at which the model's copy into ical equals target."""
    return MIDDLE + (target / (mid_current * (1 + copy_gain)) - 1) / trim_step


def expected_code(target, mid_current, trim_step, copy_gain=0.0):
    """Return the code a search must end on, the highest whose copy lies below target."""
    position = fractional_code(target, mid_current, trim_step, copy_gain)
    if not math.isfinite(position):
        raise MeasureError(f"target {target:g} A gives no code")
    return min(max(math.ceil(position) - 1, 0), CODES - 1)


def mid_current_for(position, target, trim_step, copy_gain=0.0):
    """Return the mid-scale current that puts target at a fractional code."""
    scale = (1 + copy_gain) * (1 + trim_step * (position - MIDDLE))
    if scale <= 0:
        raise MeasureError(f"code {position:g} lies beyond the reach of a trim step of {trim_step:g}")
    return target / scale


def crossings(time, values, level, rising=True):
    """Return every instant values cross level in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    hits = np.flatnonzero(above[1:] != above[:-1]) + 1
    hits = hits[above[hits] == rising]
    found = []
    for index in hits:
        t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
        found.append(float(t1 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


class Run:
    """The logic outputs of one run of the logic bench."""

    def __init__(self, table):
        self.time = column(table, "time")
        supply = float(np.max(column(table, "v(vddl)")))
        if supply < 0.5:
            raise MeasureError(f"vddl reaches only {supply:g} V")
        self.level = 0.5 * supply
        self.clock = column(table, "v(clk)")
        self.bits = [column(table, f"v(code{index})") for index in range(BITS)]
        self.round = column(table, "v(round)")
        self.cal_en = column(table, "v(cal_en)")
        self.done = column(table, "v(done)")

        self.edges = np.array(crossings(self.time, self.clock, self.level))
        if self.edges.size < 2:
            raise MeasureError("the clock has fewer than two rising edges")
        self.period = float(np.median(np.diff(self.edges)))

    def words(self):
        """Return the code at every time point."""
        words = np.zeros(len(self.time), dtype=int)
        for index, values in enumerate(self.bits):
            words += (values > self.level).astype(int) << index
        return words

    def high(self, values, instant):
        return bool(np.interp(instant, self.time, values) > self.level)

    def code_at(self, instant):
        return sum(int(self.high(values, instant)) << index for index, values in enumerate(self.bits))

    def cycles(self, start, stop):
        """Count the rising clock edges in (start, stop]."""
        return int(np.count_nonzero((self.edges > start) & (self.edges <= stop)))

    def edge_before(self, instant):
        """Return the last rising clock edge at or before instant."""
        earlier = self.edges[self.edges <= instant]
        if not earlier.size:
            raise MeasureError(f"no clock edge before {instant * 1e6:.3f} us")
        return float(earlier[-1])

    def done_rises(self):
        return crossings(self.time, self.done, self.level)

    def code_changes(self, after):
        """Return the instants and new values of every change of the code after a given instant."""
        words = self.words()
        changes = np.flatnonzero(np.diff(words)) + 1
        return [(float(self.time[index]), int(words[index])) for index in changes if self.time[index] > after]


def decision_edges(run, start):
    """Return the clock edges at which the code moved after start.

    Every decision of bits 5 to 1 sets the next trial bit, so it moves the
    code. The decision of bit 0 moves it only where bit 0 ends low.
    """
    return [run.edge_before(instant) for instant, _ in run.code_changes(start)]


def judge(run, searches, search_cycles=None):
    """Return one line for every failed check of a run, against its searches in order."""
    problems = []
    rises = run.done_rises()
    if len(rises) != len(searches):
        problems.append(f"done rose {len(rises)} times where {len(searches)} searches were due")

    for number, (search, done) in enumerate(zip(searches, rises), start=1):
        label = f"search {number}" if len(searches) > 1 else "search"
        problems.extend(f"{label}: {text}" for text in judge_search(run, search, done, search_cycles))

        # Hold the outputs until the next search begins
        ends = searches[number].origin if number < len(searches) else run.time[-1]
        problems.extend(f"{label}: {text}" for text in judge_hold(run, search, done, ends))
    return problems


def judge_search(run, search, done, search_cycles):
    """Check one search from its origin up to just after its done."""
    problems = []
    cycles = run.cycles(search.origin, done)
    if cycles > PLAN_CYCLES:
        problems.append(f"done {cycles} cycles after its start, more than the plan's {PLAN_CYCLES}")

    # Compare the length with the reference search
    if search_cycles is None:
        problems.append("no reference search to compare its length with")
    elif search.restarted and cycles < search_cycles - 1:
        problems.append(f"no restart, done {cycles} cycles after the disturbance where a search takes {search_cycles}")
    elif not search.restarted and cycles != search_cycles:
        problems.append(f"done {cycles} cycles after start where the reference search takes {search_cycles}")

    # Sample the outputs during the search
    window = (run.time > search.origin + SYNCHRONISED_CYCLES * run.period) & (run.time < done - FINISHING_CYCLES * run.period - SETTLED)
    if not window.any():
        problems.append(f"done at {done * 1e6:.3f} us, less than {SYNCHRONISED_CYCLES} cycles after the search began")
    else:
        if np.any(run.cal_en[window] < run.level):
            problems.append("cal_en low during the search")
        if np.any(run.round[window] > run.level):
            problems.append("round high during the search")
        if np.any(run.done[window] > run.level):
            problems.append("done high during the search")

    # Read the result just after done
    after = done + SETTLED
    if after > run.time[-1]:
        problems.append("the run ends before the result can be read")
        return problems
    code = run.code_at(after)
    if code != search.code:
        problems.append(f"ended on code {code} where {search.code} was due")
    if not run.high(run.round, after):
        problems.append("round low at done")
    if run.high(run.cal_en, after):
        problems.append("cal_en high at done")
    return problems


def judge_hold(run, search, done, ends):
    """Check that the result stays put from just after done until ends."""
    problems = []
    window = (run.time >= done + SETTLED) & (run.time <= ends)
    if not window.any():
        return problems
    words = run.words()[window]
    moved = np.flatnonzero(words != words[0])
    if moved.size:
        instant = run.time[window][moved[0]]
        problems.append(f"code moved to {words[moved[0]]} at {instant * 1e6:.3f} us after done")
    if np.any(run.done[window] < run.level):
        problems.append("done fell after done")
    if np.any(run.cal_en[window] > run.level):
        problems.append("cal_en rose after done")
    if np.any(run.round[window] < run.level):
        problems.append("round fell after done")
    return problems


FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")


def icarus_figures(path):
    """Return the failures, unknown outputs and failure lines of an Icarus bench log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    figures = {}
    failed = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            failed.append(line)
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise MeasureError(f"{path}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))

    for name in ("failures", "unknown_outputs"):
        if name not in figures:
            raise MeasureError(f"{path}: no line '{name} = N'")
    if figures["failures"] != len(failed):
        raise MeasureError(f"{path}: {len(failed)} FAIL lines where it counts {figures['failures']}")
    return figures["failures"], figures["unknown_outputs"], failed
