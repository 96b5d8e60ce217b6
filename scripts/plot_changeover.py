"""Supply changeover plot"""

import argparse
import sys

import numpy as np

from datasheet_runs import PlotError, case_folder, core_source, footer, guarded, run_name, save_figure

import matplotlib.pyplot as plt  # noqa: E402

from measure.system import NOMINAL, logic_high, output_currents  # noqa: E402
from measure.timing import first_crossing  # noqa: E402
from measure.waves import column, read_table  # noqa: E402

# Show the move 1 us after done and the return 10 us later
BEFORE = 4e-6
AFTER = 22e-6

# Scale the source currents away from the move, whose switching peaks are shown clipped
QUIET = 0.5e-6

# Accept a run that stops up to 50 ns short of the window
BACKLASH = 0.05e-6


def sel_move(table):
    """Return the instant sel first leaves its starting level, and the direction it moves."""
    time = column(table, "time")
    sel = column(table, "v(sel)")
    level = logic_high(table)
    rising = bool(sel[0] < level)
    instant = first_crossing(time, sel, level, rising=rising)
    if instant is None:
        raise PlotError("sel never moves, so the run holds no changeover")
    return instant, rising


def changeover_window(table, instant):
    """Return the plotted window around the sel move, failing when the run does not cover it."""
    time = column(table, "time")
    start, stop = instant - BEFORE, instant + AFTER
    if start < time[0] or stop - BACKLASH > time[-1]:
        raise PlotError(f"the run, {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, does not cover "
                        f"{start * 1e6:g} to {stop * 1e6:g} us around the sel move")
    return start, min(stop, time[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the outputs and the sources around the system bench's sel moves.")
    parser.add_argument("run", help="run folder of the system bench, or its case folder")
    parser.add_argument("--out", required=True, help="picture to write, under 80 kB")
    arguments = parser.parse_args(argv)

    # Find the run
    case = case_folder(arguments.run, "system", "system.txt")
    name = run_name(case)
    print(f"plotting the changeover of {name}", flush=True)
    source = core_source(case / "run.sp")
    print(f"the run simulated the {source}", flush=True)

    # Read the window around the sel move
    table = read_table(case / "system.txt")
    instant, rising = sel_move(table)
    start, stop = changeover_window(table, instant)
    time = column(table, "time")
    kept = (time >= start) & (time <= stop)
    shown = (time[kept] - instant) * 1e6
    print(f"sel_move_us = {instant * 1e6:.4f}")

    # Report the outputs' range in the window
    outputs = [current[kept] for current in output_currents(table)]
    low = min(float(current.min()) for current in outputs)
    high = max(float(current.max()) for current in outputs)
    print(f"output_low_ua = {low * 1e6:.4f}")
    print(f"output_high_ua = {high * 1e6:.4f}")

    # Take the current each source delivers
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.4), dpi=100, sharex=True)
    quiet = np.abs(shown) > QUIET * 1e6
    steady, peaks = [], []
    for index in (1, 2):
        level = float(np.mean(column(table, f"v(vs{index}_source)")[kept]))
        delivered = -column(table, f"i(vvs{index})")[kept] * 1e6
        top.plot(shown, delivered, linewidth=1, label=f"from vs{index} at {level:.2f} V")
        steady.extend([delivered[quiet].min(), delivered[quiet].max()])
        peaks.extend([delivered.min(), delivered.max()])
        print(f"vs{index}_before_ua = {np.interp(-QUIET * 1e6, shown, delivered):.4f}")
        print(f"vs{index}_after_ua = {delivered[-1]:.4f}")

    # Clip the switching peaks
    margin = 0.15 * (max(steady) - min(steady)) + 1
    top.set_ylim(min(steady) - margin, max(steady) + margin)
    top.set_ylabel("source current (uA)")
    top.text(0.02, 0.5, f"peaks {min(peaks):.0f} to {max(peaks):.0f} uA at the move, clipped",
             transform=top.transAxes, fontsize=7, va="center")
    direction = "vs1 to vs2" if rising else "vs2 to vs1"
    top.set_title(f"Changeover of vdda from {direction} and back, {source}", fontsize=10)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7)

    # Plot the six outputs
    for index, current in enumerate(outputs):
        bottom.plot(shown, current * 1e6, linewidth=0.8, label=f"iout{index}")
    bottom.axhline(NOMINAL * 1e6, color="grey", linewidth=0.8, linestyle=":")
    bottom.set_xlabel("time from the sel move (us)")
    bottom.set_ylabel("output current (uA)")
    bottom.ticklabel_format(axis="y", useOffset=False)
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=6, ncol=3)
    for axes in (top, bottom):
        axes.axvline(0, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_xlim(shown[0], shown[-1])

    footer(figure, f"{source}, system bench, sel moves at {instant * 1e6:.2f} us, run {name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    size = save_figure(figure, arguments.out)
    print(f"wrote {arguments.out} ({size} bytes) from run {name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(guarded(main))
