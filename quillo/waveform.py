import os

import numpy as np


class MeasurementError(Exception):
    pass


def load(path, names):
    """Read an ngspice wrdata file: a time column and a value column for each vector."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if number == 1 and fields[0].lower() == "time":
                    continue
                raise MeasurementError(f"{path}:{number}: not a row of numbers")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    width = {len(row) for row in rows}
    if width != {2 * len(names)}:
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns for {names}, found {sorted(width)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def value_at(time, values, instants):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return np.interp(instants, time, values)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def at_corner():
    """True in a corner run, false in a mismatch sample, which signoff gives a seed."""
    return not os.environ.get("SIGNOFF_SEED")
