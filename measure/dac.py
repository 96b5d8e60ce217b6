"""Trim DAC figures

Reads the DAC bench's code sweep and prints the step, the range and the
mid-scale current. Mid-scale is the mean of codes 31 and 32 with the round
cell off.
"""

import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, print_figures


def figures(codes, currents):
    """Return the DAC figures from currents at codes 0 to 63."""
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if sorted(codes.tolist()) != list(range(64)):
        raise MeasureError("the sweep must hold each code from 0 to 63 exactly once")

    current = currents[np.argsort(codes)]
    middle = 0.5 * (current[31] + current[32])
    if middle <= 0:
        raise MeasureError("the mid-scale current is not positive")

    return {
        "step_pct": float(np.max(np.abs(np.diff(current)))) / middle * 100,
        "range_low_pct": (middle - current[0]) / middle * 100,
        "range_high_pct": (current[63] - middle) / middle * 100,
        "midscale_ua": middle * 1e6,
        "monotonic": float(np.all(np.diff(current) > 0)),
    }


def read_sweep(path):
    """Return (codes, currents) from the two-column table that the DAC bench writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns, where code and current are expected")
    codes = table[:, 0]
    if not np.allclose(codes, np.round(codes)):
        raise MeasureError(f"{path}: a code is not a whole number")
    return np.round(codes).astype(int), np.abs(table[:, 1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else ".")
    print(f"reading {folder / 'dac_codes.txt'}", file=sys.stderr)
    print_figures(figures(*read_sweep(folder / "dac_codes.txt")))


if __name__ == "__main__":
    main()
