"""Source crossing plot"""

import argparse
import sys

import numpy as np

from datasheet_runs import PlotError, case_folder, core_source, footer, guarded, run_name, save_figure

import matplotlib.pyplot as plt  # noqa: E402

from measure.system import NOMINAL, done_time, output_currents  # noqa: E402
from measure.timing import first_crossing  # noqa: E402
from measure.waves import column, read_table  # noqa: E402

BEFORE = 4e-6

# Take vs2 as leaving its plateau once it is 10 mV above its level at done
DEPARTURE = 0.01


def sweep_start(table):
    """Return the instant vs2 starts its sweep, after calibration."""
    time = column(table, "time")
    vs2 = column(table, "v(vs2_source)")
    done = done_time(table)
    if done is None:
        raise PlotError("done never rises, so the run has no calibrated sweep to show")
    plateau = float(np.interp(done, time, vs2))
    start = first_crossing(time, vs2, plateau + DEPARTURE, rising=True, after=done)
    if start is None:
        raise PlotError(f"vs2 never rises above its level of {plateau:.3f} V after done, so the run holds no sweep")
    return start


def crossings(time, vs1, vs2):
    """Return the instants where vs2 crosses vs1, in either direction."""
    difference = np.asarray(vs2, dtype=float) - np.asarray(vs1, dtype=float)
    above = difference > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in changes:
        t0, t1 = time[index], time[index + 1]
        d0, d1 = difference[index], difference[index + 1]
        found.append(float(t0 - d0 * (t1 - t0) / (d1 - d0)) if d1 != d0 else float(t1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the sources and the outputs while the crossing bench sweeps vs2 across vs1.")
    parser.add_argument("run", help="run folder of the crossing bench, or its case folder")
    parser.add_argument("--out", required=True, help="picture to write, under 80 kB")
    arguments = parser.parse_args(argv)

    # Find the run
    case = case_folder(arguments.run, "crossing", "crossing.txt")
    name = run_name(case)
    print(f"plotting the crossing of {name}", flush=True)
    source = core_source(case / "run.sp")
    print(f"the run simulated the {source}", flush=True)

    # Read the sweep
    table = read_table(case / "crossing.txt")
    time = column(table, "time")
    start = sweep_start(table)
    if start - BEFORE < time[0]:
        raise PlotError(f"the sweep starts at {start * 1e6:g} us, too early to show {BEFORE * 1e6:g} us before it")
    kept = time >= start - BEFORE
    shown = time[kept] * 1e6
    vs1 = column(table, "v(vs1_source)")[kept]
    vs2 = column(table, "v(vs2_source)")[kept]
    sel = column(table, "v(sel)")[kept]
    selected = 1 if float(np.mean(sel)) > 0.5 * float(np.max(column(table, "v(vddl)"))) else 0
    print(f"sweep_start_us = {start * 1e6:.4f}")

    # Find where the sources cross
    instants = crossings(time[kept], vs1, vs2)
    if not instants:
        raise PlotError("vs2 never crosses vs1 in the sweep")
    for instant in instants:
        print(f"crossing_us = {instant * 1e6:.4f}")

    # Report the outputs' range in the sweep
    outputs = [current[kept] for current in output_currents(table)]
    low = min(float(current.min()) for current in outputs)
    high = max(float(current.max()) for current in outputs)
    print(f"output_low_ua = {low * 1e6:.4f}")
    print(f"output_high_ua = {high * 1e6:.4f}")

    # Plot the sources
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.4), dpi=100, sharex=True)
    top.plot(shown, vs1, linewidth=1, label="vs1")
    top.plot(shown, vs2, linewidth=1, label="vs2")
    top.set_ylabel("source (V)")
    top.set_title(f"vs2 swept across vs1 at {float(np.median(vs1)):.2f} V, sel = {selected}, {source}", fontsize=10)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7)

    # Plot the six outputs
    for index, current in enumerate(outputs):
        bottom.plot(shown, current * 1e6, linewidth=0.8, label=f"iout{index}")
    bottom.axhline(NOMINAL * 1e6, color="grey", linewidth=0.8, linestyle=":")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("output current (uA)")
    bottom.ticklabel_format(axis="y", useOffset=False)
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=6, ncol=3)
    for axes in (top, bottom):
        for instant in instants:
            axes.axvline(instant * 1e6, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_xlim(shown[0], shown[-1])

    footer(figure, f"{source}, crossing bench, dashed lines where vs2 crosses vs1, run {name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    size = save_figure(figure, arguments.out)
    print(f"wrote {arguments.out} ({size} bytes) from run {name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(guarded(main))
