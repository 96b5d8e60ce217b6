"""Waveform files

Reads the tables that the benches write with ngspice's wrdata, with
wr_vecnames and wr_singlescale set: one header line of vector names, then one
row of numbers a time point.
"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench's output is missing or cannot be read."""


def read_table(path):
    """Return {name: array} from a wrdata file, lower-cased names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """Return one column, failing plainly when the bench did not write it."""
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; the table has {', '.join(sorted(table))}") from None


def window_mean(time, values, start, stop):
    """Return the time-weighted mean of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, values)))


def print_figures(figures):
    """Print each figure as 'name = number', and nothing for one that was not measured."""
    for name, value in figures.items():
        if value is not None and np.isfinite(value):
            print(f"{name} = {value:.6g}")
