"""Common well plot"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from datasheet_runs import PlotError, case_folder, footer, guarded, run_name, save_figure

import matplotlib.pyplot as plt  # noqa: E402

from measure.waves import column, read_table  # noqa: E402

CURVE = re.compile(r"^well_sel([01])_vs2_(\d+(?:\.\d+)?)\.txt$")
CIRCUITS = {"circuits/supply_mux.sp": "supply_mux", "circuits/mux_well.sp": "supply_mux_well"}
STYLES = {0: "-", 1: "--"}


def check_deck(deck):
    """Fail unless the deck holds the multiplexer's schematic, which these curves are drawn from.

    The bench's deck includes the circuits, and the deck that signoff runs
    holds their subcircuits inline.
    """
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    text = deck.read_text(errors="replace")
    included = re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    defined = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    for circuit, subcircuit in CIRCUITS.items():
        if not any(Path(path).as_posix().endswith(circuit) for path in included) and subcircuit not in defined:
            raise PlotError(f"{deck} neither includes {circuit} nor defines {subcircuit}, so it is not the well curve deck")


def expected_curves(log):
    """Return how many curves the deck reports that it wrote."""
    if not log.is_file():
        raise PlotError(f"{log}: no such log")
    counts = re.findall(r"^well_curves = (\d+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if not counts:
        raise PlotError(f"{log} reports no well_curves, so the deck did not finish its sweeps")
    return int(counts[-1])


def read_curves(case):
    """Return {(sel, vs2): (vs1, vwell)} from the curve files of a run."""
    curves = {}
    for path in sorted(case.glob("well_sel*_vs2_*.txt")):
        match = CURVE.match(path.name)
        if not match:
            raise PlotError(f"{path.name} is not a curve name of the form well_selN_vs2_V.txt")
        table = read_table(path)
        vs1 = column(table, "v(vs1)")
        vs2 = column(table, "v(vs2)")
        well = column(table, "v(vwell)")
        second = float(match.group(2))
        if np.max(np.abs(vs2 - second)) > 0.01:
            raise PlotError(f"{path.name} holds vs2 away from {second:g} V")
        order = np.argsort(vs1)
        curves[(int(match.group(1)), second)] = (vs1[order], well[order])
    return curves


def droop(vs1, well, second):
    """Return the largest drop of the well below the higher source over a curve."""
    return float(np.max(np.maximum(vs1, second) - well))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the common well against vs1 for several levels of vs2.")
    parser.add_argument("run", help="run folder of the well_curve bench, or its case folder")
    parser.add_argument("--out", required=True, help="picture to write, under 80 kB")
    arguments = parser.parse_args(argv)

    # Find the curves
    case = case_folder(arguments.run, "well_curve", "well_sel*_vs2_*.txt")
    name = run_name(case)
    print(f"plotting the well curves of {name}", flush=True)
    check_deck(case / "run.sp")
    expected = expected_curves(case / "run.log")
    curves = read_curves(case)
    if len(curves) != expected:
        raise PlotError(f"the deck reports {expected} curves but the run holds {len(curves)}")

    # Report each curve's droop
    for (select, second), (vs1, well) in sorted(curves.items()):
        print(f"sel {select} vs2 {second:g} V: {len(vs1)} points, droop {droop(vs1, well, second) * 1e3:.2f} mV")

    # Plot the well and its droop
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    seconds = sorted({second for _, second in curves})
    colours = dict(zip(seconds, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for (select, second), (vs1, well) in sorted(curves.items()):
        label = f"vs2 = {second:g} V" if select == 0 else None
        left.plot(vs1, well, linestyle=STYLES[select], color=colours[second], linewidth=1, label=label)
        right.plot(vs1, (np.maximum(vs1, second) - well) * 1e3, linestyle=STYLES[select],
                   color=colours[second], linewidth=1)
    left.set_xlabel("vs1 (V)")
    left.set_ylabel("vwell (V)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("vs1 (V)")
    right.set_ylabel("higher source - vwell (mV)")
    right.grid(True, linewidth=0.3)
    right.plot([], [], color="grey", linestyle=STYLES[0], label="sel = 0")
    right.plot([], [], color="grey", linestyle=STYLES[1], label="sel = 1")
    right.legend(fontsize=7)
    figure.suptitle("Common well in a DC sweep of vs1, schematic", fontsize=10)

    footer(figure, f"schematic multiplexer and well, DC sweep of vs1 at each vs2, run {name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    size = save_figure(figure, arguments.out)
    print(f"wrote {arguments.out} ({size} bytes) from run {name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(guarded(main))
