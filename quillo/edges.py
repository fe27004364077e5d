import numpy as np

from quillo.waveform import MeasurementError


def crossings(time, values, level, edge):
    """Times at which values cross level in the direction of edge ('rise' or 'fall'), interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be equal arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a sample is not finite")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(time, values, level, edge, start, stop=None):
    found = crossings(time, values, level, edge)
    found = found[found >= start]
    if stop is not None:
        found = found[found < stop]
    if found.size == 0:
        raise MeasurementError(f"no {edge} edge through {level} after {start}")
    return found[0]


def edge_delays(reference, test):
    """Delay of each test edge against the matching reference edge."""
    reference = np.asarray(reference, dtype=float)
    test = np.asarray(test, dtype=float)
    if reference.size == 0 or reference.shape != test.shape:
        raise MeasurementError(f"edge counts differ or are zero: {reference.size} and {test.size}")
    return test - reference


def peak_shift(with_disturbance, without):
    """Largest movement of an edge between two runs that share their edges one for one."""
    return float(np.max(np.abs(edge_delays(without, with_disturbance))))
