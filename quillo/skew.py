import numpy as np

from quillo.waveform import MeasurementError


def ramp_skew(mdac_rising, mdac_falling, slope):
    """Sub-ADC sampling instant less the MDAC's, from the MDAC's samples at the comparator's flip point.

    On a rising ramp the MDAC holds Vth + Vos - S dt at the flip, on a falling one Vth + Vos + S dt,
    so dt = (falling - rising) / 2S, free of the comparator's offset. Positive dt: the sub-ADC samples late.
    """
    if not slope > 0:
        raise MeasurementError("the ramp slope must be positive")
    for value in (mdac_rising, mdac_falling):
        if value is None or not np.isfinite(value):
            raise MeasurementError("an MDAC sample is missing")
    return (mdac_falling - mdac_rising) / (2 * slope)


def worst(skews):
    """The skew of largest magnitude, sign kept."""
    skews = np.asarray(list(skews), dtype=float)
    if skews.size == 0 or not np.all(np.isfinite(skews)):
        raise MeasurementError("no skew to compare")
    return float(skews[np.argmax(np.abs(skews))])


def mdac_sample(residue, thermometer, vref):
    """The MDAC's input-referred sample, (Vres + D Vref) / 4, with D = sum(d) - 3."""
    bits = np.asarray(thermometer)
    if bits.shape[-1] != 6:
        raise MeasurementError("a thermometer code has six bits")
    return (residue + (bits.sum(axis=-1) - 3) * vref) / 4


