# ==============================================================================
# held.py  Held values read at the end of hold
# ==============================================================================

import numpy as np

from .checks import MeasureError, as_scalar, as_vector, check_increasing, check_same_length


def held_samples(time, value, edges, guard):
    """Value at each edge time minus guard, linearly interpolated.

    The edges are the hold-to-track edges, so each read falls at the end of a hold.
    """
    time = as_vector("time", time, min_length=2)
    value = as_vector("value", value, min_length=2)
    check_same_length("time", time, "value", value)
    check_increasing("time", time)

    edges = as_vector("edges", edges)
    check_increasing("edges", edges)

    guard = as_scalar("guard", guard)
    if guard < 0:
        raise MeasureError(f"guard is {guard} s; a negative guard reads after the edge")
    if edges.size > 1 and guard >= np.min(np.diff(edges)):
        raise MeasureError(f"guard of {guard} s reaches back past the previous edge")

    # Read times inside the waveform
    reads = edges - guard
    outside = np.flatnonzero((reads < time[0]) | (reads > time[-1]))
    if outside.size:
        i = outside[0]
        raise MeasureError(
            f"read time {reads[i]} s for edge {i} lies outside the waveform "
            f"({time[0]} to {time[-1]} s)"
        )

    return np.interp(reads, time, value)


def edge_times(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated.

    Used on a switch-gate waveform to find the core's own hold edges.
    """
    time = as_vector("time", time, min_length=2)
    value = as_vector("value", value, min_length=2)
    check_same_length("time", time, "value", value)
    check_increasing("time", time)
    level = as_scalar("level", level)
    if not isinstance(rising, bool):
        raise MeasureError(f"rising must be True or False, not {rising!r}")

    above = value > level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    if starts.size == 0:
        raise MeasureError(f"the waveform never crosses {level} V {'upward' if rising else 'downward'}")

    t0, t1 = time[starts], time[starts + 1]
    v0, v1 = value[starts], value[starts + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def hold_windows(time, gate, level):
    """Start and end of each complete hold phase of a track-high gate.

    A hold starts where the gate falls through level and ends where it next
    rises through it. Returns two arrays of equal length.
    """
    falls = edge_times(time, gate, level, rising=False)
    rises = edge_times(time, gate, level, rising=True)
    starts, ends = [], []
    for start in falls:
        later = rises[rises > start]
        if later.size:
            starts.append(start)
            ends.append(later[0])
    if not starts:
        raise MeasureError("the gate waveform holds no complete hold phase")
    return np.array(starts), np.array(ends)
