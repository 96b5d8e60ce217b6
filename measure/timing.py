"""Timing measurements"""

import numpy as np

from .waves import MeasureError


def first_crossing(time, values, level, rising=True, after=None):
    """Return the first time values cross level in the given direction, or None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = values[start:] >= level if rising else values[start:] <= level
    hits = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    if above.size and above[0] and (after is None or after <= time[0]):
        return float(time[start])
    if not hits.size:
        return None
    index = start + hits[0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def origin(time, generator, level=2.2, tolerance=1e-6):
    """Return the instant the generator reaches level, or its final value where that is level or lower.

    The final value is the generator's last sample. A ramp that ends exactly at
    level counts as reaching it when it arrives there.
    """
    generator = np.asarray(generator, dtype=float)
    final = generator[-1]
    if final <= generator[0]:
        raise MeasureError("the generator does not rise, so it gives no time origin")
    target = level if final > level + tolerance else final - tolerance
    found = first_crossing(time, generator, target, rising=True)
    if found is None:
        raise MeasureError(f"the generator never reaches {target:g} V")
    return found


def settle_time(time, values, final, tolerance, start=None):
    """Return the time after which values stay within final * (1 +- tolerance), or None if they never do."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    outside = np.abs(values - final) > abs(final) * tolerance
    if start is not None:
        outside &= time >= start
    if not outside.any():
        return float(time[0] if start is None else start)
    last = np.flatnonzero(outside)[-1]
    if last == len(time) - 1:
        return None
    return float(time[last + 1])
