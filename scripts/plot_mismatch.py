"""Calibrated error histogram plot"""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SIZE_LIMIT = 80_000
TARGET_CURRENT = 10e-6


def run_name(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the calibrated error of a mismatch run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/sweeps/mismatch_seed1_runs200"),
                        help="run folder")
    parser.add_argument("--out", default=str(ROOT / "doc/model_mismatch_error.png"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.run)
    name = run_name(folder)
    print(f"plotting the mismatch run {name}")

    # Read the run, whole
    for file in ("run.json", "runs.csv"):
        if not (folder / file).exists():
            print(f"error: no {file} in {name}")
            return 1
    record = json.loads((folder / "run.json").read_text())
    with open(folder / "runs.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    failed = [row for row in rows if row["status"] != "ok"]
    if failed or not rows:
        print(f"error: the run has {len(failed)} failed calibrations or none, so it is not plotted")
        return 1

    # Collect the error of every output by corner
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    errors = {}
    for corner in corners:
        currents = np.array([[float(row[f"iout{index}_a"]) for index in range(6)]
                             for row in rows if row["corner"] == corner])
        errors[corner] = 100 * np.abs(currents.ravel() - TARGET_CURRENT) / TARGET_CURRENT
    calibrations = len(rows) // len(corners)

    # Plot the histograms on shared bins
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    bins = np.linspace(0, max(values.max() for values in errors.values()) * 1.02, 40)
    for corner in corners:
        axes.hist(errors[corner], bins=bins, histtype="step", linewidth=1.2,
                  label=f"{corner}, worst {errors[corner].max():.2f} %")
    axes.set_xlabel("calibrated error |I - 10 uA| / 10 uA (%)")
    axes.set_ylabel("outputs")
    axes.set_title(f"{calibrations} calibrations a corner, six outputs each", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"behavioural model, parameters {record['parameters']}, run {name}",
                fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Write a small picture
    out = Path(arguments.out)
    figure.savefig(out, dpi=100)
    size = out.stat().st_size
    print(f"wrote {out} ({size} bytes) from run {name}, model parameters from {record['parameters']}")
    if size > SIZE_LIMIT:
        print(f"error: {out} is larger than {SIZE_LIMIT} bytes")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
