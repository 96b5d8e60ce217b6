"""Reference start-up figure

Reads one table a supply ramp (time, generator voltage, branch current) and
prints the slowest start-up, from the generator reaching 2.2 V,
or its final value where that is 2.2 V or lower, to the branch current staying
within 1% of its final value.
"""

import sys
from pathlib import Path

import numpy as np

from .timing import origin, settle_time
from .waves import MeasureError, print_figures


def startup_time(time, generator, current, tolerance=0.01):
    """Return the start-up time of one case in seconds, or None if it never settles."""
    final = float(np.mean(current[time >= time[-1] - 0.02 * (time[-1] - time[0])]))
    if final <= 0:
        return None
    instant = origin(time, generator)
    settled = settle_time(time, current, final, tolerance, start=instant)
    return None if settled is None else settled - instant


def read_case(path):
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 3:
        raise MeasureError(f"{path}: expected rows of time, generator and current")
    return table[:, 0], table[:, 1], np.abs(table[:, 2])


def main(argv=None):
    cases = [Path(name) for name in (sys.argv[1:] if argv is None else argv)]
    if not cases:
        raise MeasureError("name the start-up tables to read")

    times = []
    for path in cases:
        print(f"reading {path}", file=sys.stderr)
        times.append(startup_time(*read_case(path)))
    worst = None if None in times else max(times) * 1e6
    print_figures({"time_us": worst})


if __name__ == "__main__":
    main()
