"""Whole-IP figures

Reads the waveform table of the system, crossing or ramp bench and prints
their figures. The calibrated outputs are read once they have settled after
done, in the run's last 2 us for the system and ramp benches and just before
the sweep for the crossing bench.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .timing import first_crossing, origin, settle_time
from .waves import MeasureError, column, print_figures, read_table, window_mean

NOMINAL = 10e-6
OUTPUTS = 6
EXTERNAL_OHMS = 60e3

# Read the calibrated value only once the fan-out's bypass has opened, 3 to
# 6 us after done, and its filter has settled for two time constants
SETTLED_AFTER_DONE = 10e-6
WINDOW = 2e-6

# Read the crossing bench's calibrated value just before its sweep
CROSSING_FROM = 9e-6
CROSSING_TO = 11e-6

# Read the uncalibrated current late in the settling wait, at mid-scale
UNCALIBRATED_FROM = 28e-6
UNCALIBRATED_TO = 31e-6


def output_currents(table):
    """Return the six output currents as positive sink currents."""
    return [np.abs(column(table, f"i(vout{index})")) for index in range(OUTPUTS)]


def logic_high(table):
    return 0.5 * float(np.max(column(table, "v(vddl)")))


def done_time(table):
    """Return the first rise of done, or None when calibration never ends."""
    return first_crossing(column(table, "time"), column(table, "v(done)"), logic_high(table))


def code_at(table, instant):
    """Return the trim code that the code pins show at an instant."""
    time = column(table, "time")
    level = logic_high(table)
    bits = [np.interp(instant, time, column(table, f"v(code{index})")) > level for index in range(6)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def code_moves(table, start):
    """Count the changes of the trim code after start."""
    time = column(table, "time")
    level = logic_high(table)
    words = np.zeros(len(time), dtype=int)
    for index in range(6):
        words += (column(table, f"v(code{index})") > level).astype(int) << index
    kept = words[time >= start]
    return int(np.count_nonzero(np.diff(kept)))


def calibrated(table, start, stop):
    """Return each output's mean current over [start, stop]."""
    time = column(table, "time")
    return [window_mean(time, current, start, stop) for current in output_currents(table)]


def final_window(table, done):
    """Return the run's last 2 us, or None when it begins before the outputs settle after done."""
    end = float(column(table, "time")[-1])
    if done is None or end - WINDOW < done + SETTLED_AFTER_DONE:
        return None
    return end - WINDOW, end


def sel_edges(table, after):
    """Return the instants at which sel crosses half of vddl after a given time, in order."""
    time = column(table, "time")
    sel = column(table, "v(sel)")
    level = logic_high(table)
    edges = []
    instant = after
    while True:
        rising = first_crossing(time, sel, level, rising=True, after=instant)
        falling = first_crossing(time, sel, level, rising=False, after=instant)
        found = [edge for edge in (rising, falling) if edge is not None and edge > instant]
        if not found:
            return edges
        instant = min(found)
        edges.append(instant)


def worst_excursion_pct(table, references, start, stop=None):
    """Return the largest |I - reference| / reference of any output over [start, stop], in %."""
    time = column(table, "time")
    kept = (time >= start) & (time <= (time[-1] if stop is None else stop))
    worst = 0.0
    for current, reference in zip(output_currents(table), references):
        worst = max(worst, float(np.max(np.abs(current[kept] - reference))) / reference * 100)
    return worst


def worst_error_pct(currents, target):
    return max(abs(current - target) for current in currents) / target * 100


def system_figures(table):
    """Figures of the system bench: calibration, changeover, quiescent current."""
    time = column(table, "time")
    done = done_time(table)
    names = ["cal_err_pct", "target_err_pct", "changeover_pct", "early_changeover_pct", "return_changeover_pct",
             "done_step_pct", "sel_after_done_us", "iq_ua", "uncal_err_pct", "code", "done_us", "search_us"]
    figures = dict.fromkeys(names)

    # Read the uncalibrated current from the start pin onwards
    start = first_crossing(time, column(table, "v(start)"), logic_high(table))
    if start is not None and start + UNCALIBRATED_TO <= time[-1]:
        uncalibrated = [window_mean(time, current, start + UNCALIBRATED_FROM, start + UNCALIBRATED_TO) for current in output_currents(table)]
        figures["uncal_err_pct"] = worst_error_pct(uncalibrated, NOMINAL)

    window = final_window(table, done)
    if window is None:
        return figures

    currents = calibrated(table, *window)
    target = window_mean(time, column(table, "v(vref_source)"), *window) / EXTERNAL_OHMS
    supplies = sum(column(table, name) for name in ("i(vvs1)", "i(vvs2)", "i(vvddl)"))

    figures["cal_err_pct"] = worst_error_pct(currents, NOMINAL)
    figures["target_err_pct"] = worst_error_pct(currents, target)
    figures["iq_ua"] = -window_mean(time, supplies, *window) * 1e6
    figures["code"] = code_at(table, window[1])
    figures["done_us"] = done * 1e6
    if start is not None:
        figures["search_us"] = (done - start) * 1e6

    # Judge the changeover from the first move of sel after done, and split it at the return
    edges = sel_edges(table, done)
    if edges:
        figures["changeover_pct"] = worst_excursion_pct(table, currents, edges[0])
        figures["done_step_pct"] = worst_excursion_pct(table, currents, done, edges[0])
        figures["sel_after_done_us"] = (edges[0] - done) * 1e6
        stop = edges[1] if len(edges) > 1 else None
        figures["early_changeover_pct"] = worst_excursion_pct(table, currents, edges[0], stop)
    if len(edges) > 1:
        figures["return_changeover_pct"] = worst_excursion_pct(table, currents, edges[1])

    # Print each calibrated output
    for index, current in enumerate(currents):
        figures[f"iout{index}_ua"] = current * 1e6
    return figures


def crossing_figures(table):
    """Figures of the crossing bench: excursion and code changes while the sources cross."""
    done = done_time(table)
    figures = dict.fromkeys(["dev_pct", "code_moves", "cal_err_pct"])
    if done is None or done + CROSSING_TO > column(table, "time")[-1]:
        return figures

    currents = calibrated(table, done + CROSSING_FROM, done + CROSSING_TO)
    figures["dev_pct"] = worst_excursion_pct(table, currents, done + CROSSING_FROM)
    figures["code_moves"] = code_moves(table, done + 1e-6)
    figures["cal_err_pct"] = worst_error_pct(currents, NOMINAL)
    return figures


def ramp_origin(table):
    """Return the instant the higher of the two source generators reaches 2.2 V, or its final value where that is 2.2 V or lower.

    The higher generator is taken at every instant, so where both end at the
    same level the faster ramp sets the origin.
    """
    higher = np.maximum(column(table, "v(vs1_source)"), column(table, "v(vs2_source)"))
    return origin(column(table, "time"), higher)


def ramp_figures(table, tolerance=0.01):
    """Figures of the ramp bench: time from the higher source reaching 2.2 V to every output settled."""
    time = column(table, "time")
    figures = dict.fromkeys(["settle_us", "cal_err_pct", "bridge_ua"])

    # Take the largest current into either source over the whole run.
    # ngspice counts a source's current positive when it flows into the
    # source's positive terminal, so a positive value is current pushed back.
    backwards = [column(table, "i(vvs1)"), column(table, "i(vvs2)")]
    figures["bridge_ua"] = max(0.0, *(float(np.max(current)) for current in backwards)) * 1e6

    instant = ramp_origin(table)

    window = final_window(table, done_time(table))
    if window is None:
        return figures

    finals = calibrated(table, *window)
    settled = [settle_time(time, current, final, tolerance, start=instant) for current, final in zip(output_currents(table), finals)]
    if all(value is not None for value in settled):
        figures["settle_us"] = (max(settled) - instant) * 1e6
    figures["cal_err_pct"] = worst_error_pct(finals, NOMINAL)
    return figures


KINDS = {"system": system_figures, "crossing": crossing_figures, "ramp": ramp_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the figures of a whole-IP bench.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("folder", nargs="?", default=".")
    arguments = parser.parse_args(argv)

    path = Path(arguments.folder) / f"{arguments.kind}.txt"
    print(f"reading {path}", file=sys.stderr)
    print_figures(KINDS[arguments.kind](read_table(path)))


if __name__ == "__main__":
    main()
