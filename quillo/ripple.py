import numpy as np

from quillo.waveform import MeasurementError


def input_referred_ripple(residue_with, residue_without, gain=4.0):
    """Peak-to-peak of the residue's change under a disturbance, referred to the input."""
    residue_with = np.asarray(residue_with, dtype=float)
    residue_without = np.asarray(residue_without, dtype=float)
    if residue_with.size < 2 or residue_with.shape != residue_without.shape:
        raise MeasurementError("the two runs must give the same number of conversions, at least two")
    if not (np.all(np.isfinite(residue_with)) and np.all(np.isfinite(residue_without))):
        raise MeasurementError("a residue is not finite")
    change = (residue_with - residue_without) / gain
    return float(change.max() - change.min())


def worst_case(figures):
    """Largest figure of several named cases, with its name."""
    if not figures:
        raise MeasurementError("no case to compare")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"case {name} has no figure")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
