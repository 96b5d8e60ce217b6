"""DAC transfer plot"""

import argparse
import re
import sys

import numpy as np

from datasheet_runs import PlotError, case_folder, core_source, footer, guarded, run_name, save_figure

import matplotlib.pyplot as plt  # noqa: E402

from measure.model import CODES, OUTPUTS, SWEEP_SAMPLE, SWEEP_START, SWEEP_STEP, fit_transfer  # noqa: E402
from measure.system import NOMINAL  # noqa: E402
from measure.waves import column, read_table, window_mean  # noqa: E402


def sweep_instants():
    """Return the end of each code's hold, where the model bench reads it."""
    return [SWEEP_START + (code + 1) * SWEEP_STEP for code in range(CODES)]


def code_currents(table):
    """Return each code's six output currents and its copy current, as positive sink currents."""
    time = column(table, "time")
    instants = sweep_instants()

    # Refuse a table that is not the whole sweep
    first, last = instants[0] - SWEEP_SAMPLE, instants[-1]
    if time[0] > first or time[-1] < last:
        raise PlotError(f"the table runs from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, but the code sweep "
                        f"needs {first * 1e6:g} to {last * 1e6:g} us; it is not the sweep's table, which the model "
                        "bench's later block runs overwrite, so rerun sweep.sp in a folder of its own")

    outputs = [np.abs(column(table, f"i(vout{index})")) for index in range(OUTPUTS)]
    copy = np.abs(column(table, "i(vical)"))
    each = np.array([[window_mean(time, current, instant - SWEEP_SAMPLE, instant) for current in outputs]
                     for instant in instants])
    copies = np.array([window_mean(time, copy, instant - SWEEP_SAMPLE, instant) for instant in instants])
    return each, copies


def check_deck(deck):
    """Fail unless the deck is the model bench's code sweep."""
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    text = deck.read_text(errors="replace")
    if not re.search(r"^wrdata sweep\.txt\b", text, re.MULTILINE):
        raise PlotError(f"{deck} writes no sweep.txt, so it is not the model bench's code sweep")
    if not re.search(r"^Vcode5 code5_source 0 pulse\(", text, re.MULTILINE):
        raise PlotError(f"{deck} does not step the code pins, so it is not the model bench's code sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the trim DAC's transfer from the model bench's code sweep.")
    parser.add_argument("run", help="run folder of the model bench, or a folder holding sweep.sp and sweep.txt")
    parser.add_argument("--out", required=True, help="picture to write, under 80 kB")
    arguments = parser.parse_args(argv)

    # Find the sweep
    case = case_folder(arguments.run, "model", "sweep.sp")
    name = run_name(case)
    print(f"plotting the code sweep of {name}", flush=True)
    check_deck(case / "sweep.sp")
    source = core_source(case / "sweep.sp")
    print(f"the sweep simulated the {source}", flush=True)

    # Read each code's currents
    table = read_table(case / "sweep.txt")
    outputs, copies = code_currents(table)
    means = outputs.mean(axis=1)
    codes = np.arange(CODES)
    fit = fit_transfer(codes, means, copies)
    print(f"mid_current_ua = {fit['mid_current'] * 1e6:.4f}")
    print(f"trim_step_pct = {fit['trim_step'] * 100:.4f}")
    print(f"copy_gain_pct = {fit['copy_gain'] * 100:.4f}")

    # Report where the target falls
    below = np.flatnonzero(means < NOMINAL)
    above = np.flatnonzero(means >= NOMINAL)
    if below.size and above.size:
        print(f"10 uA lies between codes {below.max()} and {above.min()}")
    else:
        print("10 uA lies outside the codes' range")

    # Plot the currents and the copy's error
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2.2, 1]})
    top.plot(codes, means * 1e6, marker=".", markersize=3, linewidth=1, label="outputs, mean of six")
    top.plot(codes, copies * 1e6, linewidth=1, linestyle="--", label="copy into ical")
    top.axhline(NOMINAL * 1e6, color="grey", linewidth=0.8, linestyle=":", label="target 10 uA")
    top.set_ylabel("current (uA)")
    top.set_title(f"Trim DAC transfer, {source}", fontsize=10)
    top.text(0.98, 0.04, f"mid-scale {fit['mid_current'] * 1e6:.3f} uA\nstep {fit['trim_step'] * 100:.3f} % a code\n"
             f"copy gain {fit['copy_gain'] * 100:+.3f} % at 10 uA",
             transform=top.transAxes, ha="right", va="bottom", fontsize=7)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="upper left")

    spread = (outputs.max(axis=1) - outputs.min(axis=1)) / means * 100
    bottom.plot(codes, (copies / means - 1) * 100, linewidth=1, label="copy / outputs - 1")
    bottom.plot(codes, spread, linewidth=1, label="spread of the six outputs")
    bottom.set_xlabel("trim code")
    bottom.set_ylabel("%")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7)
    bottom.set_xlim(0, CODES - 1)

    footer(figure, f"{source}, codes held {SWEEP_STEP * 1e6:g} us from {SWEEP_START * 1e6:g} us, run {name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    size = save_figure(figure, arguments.out)
    print(f"wrote {arguments.out} ({size} bytes) from run {name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(guarded(main))
