"""Calibrated current over temperature plot"""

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


def run_name(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the calibrated current of a temperature run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/sweeps/temperature"), help="run folder")
    parser.add_argument("--out", default=str(ROOT / "doc/model_current_temperature.png"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.run)
    name = run_name(folder)
    print(f"plotting the temperature run {name}")

    # Read the run, whole
    for file in ("run.json", "summary.csv", "curve.csv"):
        if not (folder / file).exists():
            print(f"error: no {file} in {name}")
            return 1
    record = json.loads((folder / "run.json").read_text())
    with open(folder / "summary.csv", newline="") as handle:
        summary = list(csv.DictReader(handle))
    failed = [row["corner"] for row in summary if row["status"] != "ok"]
    if failed or not summary:
        print(f"error: the run has failed corners ({', '.join(failed)}) or none, so it is not plotted")
        return 1
    with open(folder / "curve.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))

    # Plot the mean of the six outputs at each corner
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for entry in summary:
        corner = entry["corner"]
        points = [row for row in rows if row["corner"] == corner]
        if not points:
            print(f"error: no curve for corner {corner} in {name}")
            return 1
        temperatures = np.array([float(row["temperature_c"]) for row in points])
        currents = np.array([[float(row[f"iout{index}_a"]) for index in range(6)] for row in points])
        axes.plot(temperatures, 1e6 * currents.mean(axis=1), marker=".",
                  label=f"{corner}, code {entry['code']}, {float(entry['drift_ppm_per_c']):.0f} ppm/C")
    axes.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("Calibrated at 27 C, code held", fontsize=10)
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
