import numpy as np
import pytest

from quillo.skew import (aligned_code, centre, check_decisions, gain_error, held_instant, largest_change,
                         mdac_sample, mdac_value, threshold_delays, worst)
from quillo.waveform import MeasurementError

SLOPE = 0.149e9  # V/s, full-scale slope at 47.3 MHz
VREF = 0.5
THRESHOLD = -0.0625


def ramp(delay, sign, instant):
    """Input at a sampling instant, on a ramp of the full-scale slope that crosses the threshold at delay."""
    return THRESHOLD + sign * SLOPE * (instant - delay)


def comparator(delay, sign, instant, alpha=-0.8, offset=0.004):
    """Top-plate differential held by a comparator whose taps sit at the threshold."""
    return alpha * (ramp(delay, sign, instant) - THRESHOLD) + offset


def test_known_instant_recovered_free_of_offset_and_gain():
    for instant, alpha, offset in ((37e-12, -0.8, 0.004), (-121e-12, -0.55, -0.009), (3e-12, 0.7, 0.0)):
        conversions = [(d, comparator(d, s, instant, alpha, offset)) for d, s in ((-150e-12, 1), (150e-12, 1),
                                                                                   (-150e-12, -1))]
        fit = held_instant(*conversions)
        assert fit["instant"] == pytest.approx(instant, abs=0.01e-12)
        assert fit["slope"] == pytest.approx(alpha * SLOPE, rel=1e-9)
        assert fit["offset"] == pytest.approx(offset, abs=1e-9)


def test_falling_ramp_at_another_delay_and_swapped_edge():
    instant = 52e-12
    rising = (-100e-12, comparator(-100e-12, 1, instant))
    second = (200e-12, comparator(200e-12, 1, instant))
    falling = (80e-12, comparator(80e-12, -1, instant))
    assert held_instant(rising, second, falling)["instant"] == pytest.approx(instant, abs=0.01e-12)
    # a rising ramp read as the falling one must not give the instant
    wrong = (80e-12, comparator(80e-12, 1, instant))
    assert abs(held_instant(rising, second, wrong)["instant"] - instant) > 10e-12


def test_missing_or_garbled_samples_fail():
    good = [(-150e-12, 0.01), (150e-12, -0.01), (-150e-12, -0.01)]
    for bad in ((-150e-12, None), (-150e-12, float("nan")), (None, 0.01)):
        with pytest.raises(MeasurementError):
            held_instant(bad, good[1], good[2])
    with pytest.raises(MeasurementError):
        held_instant(good[0], (-150e-12, -0.01), good[2])
    with pytest.raises(MeasurementError):
        held_instant((-150e-12, 0.01), (150e-12, 0.01), good[2])


def decisions(instant, polarity=-1, flip=()):
    rows = []
    for number, (delay, sign) in enumerate(((-150e-12, 1), (150e-12, 1), (-150e-12, -1))):
        held = comparator(delay, sign, instant)
        decision = int(polarity * held > 0)
        rows.append((delay, held, 1 - decision if number in flip else decision, sign > 0))
    return rows


def test_decisions_must_agree_with_the_held_samples():
    rows = decisions(20e-12)
    fit = held_instant(*[(delay, held) for delay, held, _, _ in rows])
    check_decisions(fit, rows, -1)
    for number in range(3):
        with pytest.raises(MeasurementError):
            check_decisions(fit, decisions(20e-12, flip=(number,)), -1)
    with pytest.raises(MeasurementError):
        check_decisions(fit, rows, 1)


def test_flip_outside_the_rising_delays_fails():
    rows = decisions(400e-12)
    fit = held_instant(*[(delay, held) for delay, held, _, _ in rows])
    with pytest.raises(MeasurementError):
        check_decisions(fit, rows, -1)
    with pytest.raises(MeasurementError):
        check_decisions(fit, [rows[0], rows[2]], -1)


def stage(vin, eps, vref_pins, sub_adc=None):
    """Residue and thermometer code of a stage with gain error eps and a reference of vref_pins."""
    thresholds = np.array([-5, -3, -1, 1, 3, 5]) / 8 * VREF
    bits = ((vin if sub_adc is None else sub_adc) > thresholds).astype(int)
    return (4 * vin - (bits.sum() - 3) * vref_pins) * (1 - eps), bits


def test_corrected_mdac_read_keeps_the_instant_where_the_code_changes():
    # the sub-ADC samples at 0 and the MDAC 90 ps later, so the code differs between the rising ramp at
    # -150 ps and the falling one
    eps, vref_pins, instant = 0.0035, 0.4985, 90e-12
    corrected, plain, codes = [], [], []
    for delay, sign in ((-150e-12, 1), (150e-12, 1), (-150e-12, -1)):
        residue, bits = stage(ramp(delay, sign, instant), eps, vref_pins, sub_adc=ramp(delay, sign, 0.0))
        corrected.append((delay, mdac_value(residue, bits, vref_pins, eps)))
        plain.append((delay, mdac_sample(residue, bits, VREF)))
        codes.append(bits.sum())
    assert codes[0] != codes[2]
    assert held_instant(*corrected)["instant"] == pytest.approx(instant, abs=0.05e-12)
    assert abs(held_instant(*plain)["instant"] - instant) > 1e-12


def test_gain_error_recovered_and_checked():
    eps = 0.0031
    levels = np.array([-0.04, 0.04])
    read = [stage(v, eps, VREF) for v in levels]
    residues = np.array([r for r, _ in read])
    bits = np.array([b for _, b in read])
    assert gain_error(levels, residues, bits) == pytest.approx(eps, abs=1e-9)
    assert gain_error(levels[::-1], residues[::-1], bits[::-1]) == pytest.approx(eps, abs=1e-9)
    with pytest.raises(MeasurementError):
        gain_error(levels, residues, np.array([bits[0], 1 - bits[1]]))
    with pytest.raises(MeasurementError):
        gain_error(np.array([0.04, 0.04]), residues, bits)
    with pytest.raises(MeasurementError):
        gain_error(levels, np.array([residues[0], np.nan]), bits)
    with pytest.raises(MeasurementError):
        gain_error(levels[:1], residues[:1], bits[:1])


def test_mdac_read_rejects_garbled_codes_and_references():
    bits = np.array([1, 1, 1, 0, 0, 0])
    assert mdac_value(0.1, bits, 0.5, 0.0) == pytest.approx(0.025)
    for bad in (bits[:5], np.array([1, 1, 2, 0, 0, 0])):
        with pytest.raises(MeasurementError):
            mdac_value(0.1, bad, 0.5, 0.0)
    for vref, eps in ((0.0, 0.0), (0.5, 0.5), (float("nan"), 0.0)):
        with pytest.raises(MeasurementError):
            mdac_value(0.1, bits, vref, eps)


def test_worst_and_centre_in_both_orders():
    assert worst([10e-12, -35e-12, 20e-12]) == -35e-12
    assert worst([20e-12, -35e-12, 10e-12]) == -35e-12
    assert worst([5e-12, 41e-12]) == 41e-12
    assert worst([41e-12, 5e-12]) == 41e-12
    assert centre([-10e-12, 30e-12, 4e-12]) == pytest.approx(10e-12)
    assert centre([4e-12, 30e-12, -10e-12]) == pytest.approx(10e-12)
    for bad in ([], [1e-12, float("nan")]):
        with pytest.raises(MeasurementError):
            worst(bad)
        with pytest.raises(MeasurementError):
            centre(bad)


def test_aligned_code_follows_the_sign_of_the_skew():
    # the sub-ADC samples 160 ps early at code 32 with 16 ps steps, so ten more codes align it
    assert aligned_code(32, -160e-12, 16e-12) == 42
    assert aligned_code(32, 160e-12, 16e-12) == 22
    assert aligned_code(40, 7e-12, 16e-12) == 40
    assert aligned_code(60, -400e-12, 16e-12) == 63
    with pytest.raises(MeasurementError):
        aligned_code(32, 10e-12, 0.0)
    with pytest.raises(MeasurementError):
        aligned_code(32, float("nan"), 16e-12)


def test_largest_change_in_both_orders():
    first = {0: 10e-12, 1: -3e-12, 2: 7e-12}
    second = {0: 10.4e-12, 1: -4.5e-12, 2: 7e-12}
    assert largest_change(first, second) == pytest.approx(1.5e-12)
    assert largest_change(second, first) == pytest.approx(1.5e-12)
    with pytest.raises(MeasurementError):
        largest_change(first, {0: 1e-12})
    with pytest.raises(MeasurementError):
        largest_change({}, {})


THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) / 8 * VREF


def shared(delay, sign, instant, threshold, alpha, offset):
    """Held sample of a comparator on a ramp through zero at delay."""
    return alpha * (sign * SLOPE * (instant - delay) - threshold) + offset


def test_threshold_delays_known_answer():
    ramps = [(1.4e-9, 1), (2.2e-9, 1), (1.4e-9, -1)]
    delays = threshold_delays(ramps, -0.0625, SLOPE)
    assert delays == pytest.approx([1.4e-9 - 0.0625 / SLOPE, 2.2e-9 - 0.0625 / SLOPE, 1.4e-9 + 0.0625 / SLOPE])
    assert threshold_delays(ramps, 0.0, SLOPE) == pytest.approx([1.4e-9, 2.2e-9, 1.4e-9])
    for bad in (([(1e-9, 0)], 0.1, SLOPE), ([(1e-9, 1)], 0.1, 0.0), ([(None, 1)], 0.1, SLOPE),
                ([(1e-9, 1)], float("nan"), SLOPE)):
        with pytest.raises(MeasurementError):
            threshold_delays(*bad)


def test_one_triple_gives_every_comparator_instant():
    # six comparators with their own instants, gains and offsets see the same three ramps through zero
    instants = 1.40e-9 + np.array([12.0, -7.5, 3.0, 0.0, -21.0, 30.0]) * 1e-12
    alphas = [-0.58, -0.61, -0.55, -0.6, -0.52, -0.64]
    offsets = [0.004, -0.006, 0.0, 0.009, -0.002, 0.001]
    ramps = [(1.405e-9, 1), (2.205e-9, 1), (1.405e-9, -1)]
    for threshold, instant, alpha, offset in zip(THRESHOLDS, instants, alphas, offsets):
        held = [shared(delay, sign, instant, threshold, alpha, offset) for delay, sign in ramps]
        delays = threshold_delays(ramps, threshold, SLOPE)
        fit = held_instant(*zip(delays, held))
        assert fit["instant"] == pytest.approx(instant, abs=0.01e-12)
        assert fit["slope"] == pytest.approx(alpha * SLOPE, rel=1e-9)
        assert fit["offset"] == pytest.approx(offset, abs=1e-9)
        # the falling ramp taken as rising moves the outer instants, and a mirrored threshold leaves the
        # instant but not the offset that the decisions are checked against
        swapped = threshold_delays([(1.405e-9, 1), (2.205e-9, 1), (1.405e-9, 1)], threshold, SLOPE)
        mirrored = threshold_delays(ramps, -threshold, SLOPE)
        if abs(threshold) > 0.1:
            assert abs(held_instant(*zip(swapped, held))["instant"] - instant) > 100e-12
        assert held_instant(*zip(mirrored, held))["instant"] == pytest.approx(instant, abs=0.01e-12)
        assert abs(held_instant(*zip(mirrored, held))["offset"] - offset) > abs(threshold)


def test_unbracketed_decisions_are_judged_outside_the_doubt_only():
    ramps = [(1.4e-9, 1), (2.2e-9, 1), (1.4e-9, -1)]
    threshold, instant, alpha = THRESHOLDS[5], 1.41e-9, -0.58
    held = [shared(delay, sign, instant, threshold, alpha, 0.0) for delay, sign in ramps]
    delays = threshold_delays(ramps, threshold, SLOPE)
    fit = held_instant(*zip(delays, held))
    rows = [(d, h, int(-h > 0), sign > 0) for d, h, (_, sign) in zip(delays, held, ramps)]
    check_decisions(fit, rows, -1, bracketed=False, doubt=0.01)
    with pytest.raises(MeasurementError):
        check_decisions(fit, rows, -1)
    flipped = [rows[0], rows[1], (rows[2][0], rows[2][1], 1 - rows[2][2], False)]
    with pytest.raises(MeasurementError):
        check_decisions(fit, flipped, -1, bracketed=False, doubt=0.01)
    # a held sample of 4 mV may go either way
    near = [(1e-9, 0.004, 1, True), (1.8e-9, -0.1, 1, True), (1e-9, 0.05, 0, False)]
    check_decisions({"instant": 1e-9, "offset": 0.0, "slope": 1e8}, near, -1, bracketed=False, doubt=0.01)
    with pytest.raises(MeasurementError):
        check_decisions({"instant": 1e-9, "offset": 0.0, "slope": 1e8}, near, -1, bracketed=False, doubt=0.001)


def test_bracket_needs_rising_samples_beyond_the_doubt():
    ramps = [(1.4e-9, 1), (2.2e-9, 1), (1.4e-9, -1)]
    threshold, alpha = THRESHOLDS[2], -0.58
    for instant, passes in ((1.40e-9, True), (0.9e-9, False), (1.7e-9, False)):
        held = [shared(delay, sign, instant, threshold, alpha, 0.0) for delay, sign in ramps]
        delays = threshold_delays(ramps, threshold, SLOPE)
        fit = held_instant(*zip(delays, held))
        rows = [(d, h, int(-h > 0), sign > 0) for d, h, (_, sign) in zip(delays, held, ramps)]
        if passes:
            check_decisions(fit, rows, -1, bracketed=True, doubt=0.01)
            with pytest.raises(MeasurementError):
                check_decisions(fit, rows, -1, bracketed=True, doubt=0.05)
        else:
            with pytest.raises(MeasurementError):
                check_decisions(fit, rows, -1, bracketed=True, doubt=0.01)
