import numpy as np

from quillo.waveform import MeasurementError


def _finite(*values):
    for value in values:
        if value is None or not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise MeasurementError("a held sample, delay or residue is missing")


def held_instant(rising, second, falling):
    """Sampling instant from three ramp conversions, each given as (delay, value).

    A sample of a ramp of slope S that crosses the threshold at the delay d reads a (t - d) + q on a rising
    ramp and -a (t - d) + q on a falling one, with a = alpha S. Two rising ramps at different delays give a,
    and a rising and a falling one then give t, free of q. The same holds for the MDAC's value, where
    alpha is the gain of the input network.
    """
    (d1, y1), (d2, y2), (df, yf) = rising, second, falling
    _finite(d1, y1, d2, y2, df, yf)
    if d1 == d2:
        raise MeasurementError("the two rising ramps need different delays")
    slope = (y1 - y2) / (d2 - d1)
    if slope == 0:
        raise MeasurementError("the held value does not follow the ramp")
    instant = 0.5 * (d1 + df) + (y1 - yf) / (2 * slope)
    offset = y1 - slope * (instant - d1)
    return {"instant": instant, "slope": slope, "offset": offset}


def threshold_delays(ramps, threshold, slope):
    """Delays at which ramps given as (delay, sign) through zero cross threshold instead."""
    _finite(threshold, slope)
    if not slope > 0:
        raise MeasurementError("the ramp's slope must be positive")
    delays = []
    for delay, sign in ramps:
        _finite(delay)
        if sign not in (1, -1):
            raise MeasurementError(f"ramp sign {sign!r} is neither 1 nor -1")
        delays.append(delay + sign * threshold / slope)
    return delays


def check_decisions(fit, conversions, polarity, bracketed=True, doubt=0.0):
    """Fail unless every decision agrees with its held sample, and for a bracketed comparator the rising flip
    lies between the rising delays.

    conversions holds (delay, held, decision, rising) for the three conversions. A comparator decides 1
    where polarity * held is positive. A held sample within doubt of zero may go either way with the
    latch's own offset, so it is not judged, but the two rising samples of a bracketed comparator must
    lie beyond it.
    """
    rising = sorted((delay, held) for delay, held, _, is_rising in conversions if is_rising)
    if len(rising) != 2:
        raise MeasurementError("a comparator needs two rising conversions")
    if bracketed:
        flip = fit["instant"] + fit["offset"] / fit["slope"]
        if not rising[0][0] < flip < rising[1][0]:
            raise MeasurementError(f"the interpolated flip at {flip * 1e12:.1f} ps lies outside the rising delays "
                                   f"{rising[0][0] * 1e12:.1f} and {rising[1][0] * 1e12:.1f} ps")
        if min(abs(held) for _, held in rising) <= doubt:
            raise MeasurementError(f"a rising held sample lies within {doubt * 1e3:.1f} mV of the flip")
    for delay, held, decision, is_rising in conversions:
        if decision not in (0, 1):
            raise MeasurementError(f"decision {decision!r} is not a bit")
        if abs(held) > doubt and int(polarity * held > 0) != decision:
            raise MeasurementError(f"{'rising' if is_rising else 'falling'} ramp at {delay * 1e12:.1f} ps: "
                                   f"decision {decision} against a held sample of {held * 1e3:+.3f} mV")


def mdac_value(residue, thermometer, vref_pins, gain_error):
    """The MDAC's sample, Vres / (4 (1 - eps)) + D Vref / 4, with the stage's own gain error and reference."""
    bits = np.asarray(thermometer)
    if bits.shape[-1] != 6 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a thermometer code has six bits of 0 or 1")
    _finite(residue, vref_pins, gain_error)
    if not (np.min(vref_pins) > 0 and abs(gain_error) < 0.1):
        raise MeasurementError(f"implausible reference {vref_pins} or gain error {gain_error}")
    return residue / (4 * (1 - gain_error)) + (bits.sum(axis=-1) - 3) * vref_pins / 4


def gain_error(vin, residue, thermometer):
    """eps from two conversions of one code: Vres moves by 4 (1 - eps) times the input."""
    vin, residue, bits = np.asarray(vin, dtype=float), np.asarray(residue, dtype=float), np.asarray(thermometer)
    if vin.shape != (2,) or residue.shape != (2,) or bits.shape != (2, 6):
        raise MeasurementError("the gain error needs two conversions")
    _finite(vin, residue)
    if not np.array_equal(bits[0], bits[1]):
        raise MeasurementError(f"the two DC conversions gave different codes {bits[0]} and {bits[1]}")
    if vin[0] == vin[1]:
        raise MeasurementError("the two DC inputs are equal")
    return 1 - (residue[1] - residue[0]) / (4 * (vin[1] - vin[0]))


def mdac_sample(residue, thermometer, vref):
    """The MDAC's input-referred sample, (Vres + D Vref) / 4, with D = sum(d) - 3."""
    bits = np.asarray(thermometer)
    if bits.shape[-1] != 6:
        raise MeasurementError("a thermometer code has six bits")
    return (residue + (bits.sum(axis=-1) - 3) * vref) / 4


def worst(skews):
    """The skew of largest magnitude, sign kept."""
    skews = np.asarray(list(skews), dtype=float)
    if skews.size == 0 or not np.all(np.isfinite(skews)):
        raise MeasurementError("no skew to compare")
    return float(skews[np.argmax(np.abs(skews))])


def centre(skews):
    """Middle of the spread of skews, which the code that minimises the worst skew brings to zero."""
    skews = np.asarray(list(skews), dtype=float)
    if skews.size == 0 or not np.all(np.isfinite(skews)):
        raise MeasurementError("no skew to compare")
    return 0.5 * float(np.max(skews) + np.min(skews))


def aligned_code(code, skew, step):
    """Code nearest zero skew, from the skew at a code and the delay line's step (skew grows with the code)."""
    _finite(skew, step)
    if not step > 0:
        raise MeasurementError("the delay line's step must be positive")
    return int(min(63, max(0, round(code - skew / step))))


def largest_change(first, second):
    """Largest difference between two sets of skews, comparator by comparator."""
    if set(first) != set(second) or not first:
        raise MeasurementError("the two measurements cover different comparators")
    changes = [abs(first[key] - second[key]) for key in first]
    _finite(changes)
    return float(max(changes))
