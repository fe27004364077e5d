import numpy as np
import pytest

from quillo.skew import mdac_sample, ramp_skew, worst
from quillo.waveform import MeasurementError

SLOPE = 0.149e9  # V/s, full-scale slope at 47.3 MHz


def flip_samples(threshold, offset, skew):
    """MDAC samples at the comparator's flip on rising and falling ramps, for a known skew."""
    return threshold + offset - SLOPE * skew, threshold + offset + SLOPE * skew


def test_known_skew_recovered_within_1ps_and_free_of_offset():
    rising, falling = flip_samples(0.0625, 0.004, 23e-12)
    assert ramp_skew(rising, falling, SLOPE) == pytest.approx(23e-12, abs=1e-12)
    rising, falling = flip_samples(0.0625, -0.011, 23e-12)
    assert ramp_skew(rising, falling, SLOPE) == pytest.approx(23e-12, abs=1e-12)


def test_swapped_edges_flip_the_sign():
    rising, falling = flip_samples(-0.1875, 0.0, 30e-12)
    assert ramp_skew(falling, rising, SLOPE) == pytest.approx(-30e-12, abs=1e-12)


def test_early_sub_adc_gives_negative_skew():
    rising, falling = flip_samples(0.3125, 0.002, -15e-12)
    assert ramp_skew(rising, falling, SLOPE) == pytest.approx(-15e-12, abs=1e-12)


def test_worst_keeps_sign_in_both_orders():
    assert worst([10e-12, -35e-12, 20e-12]) == -35e-12
    assert worst([-35e-12, 20e-12, 10e-12]) == -35e-12
    assert worst([5e-12, 41e-12]) == 41e-12
    assert worst([41e-12, 5e-12]) == 41e-12


def test_missing_values_fail():
    with pytest.raises(MeasurementError):
        ramp_skew(None, 0.1, SLOPE)
    with pytest.raises(MeasurementError):
        ramp_skew(0.1, float("nan"), SLOPE)
    with pytest.raises(MeasurementError):
        ramp_skew(0.1, 0.1, 0.0)
    with pytest.raises(MeasurementError):
        worst([])


def test_mdac_sample_undoes_the_residue():
    vref = 0.5
    vin = 0.2
    bits = np.array([1, 1, 1, 1, 1, 0])
    residue = 4 * vin - (bits.sum() - 3) * vref
    assert mdac_sample(residue, bits, vref) == pytest.approx(vin)
    with pytest.raises(MeasurementError):
        mdac_sample(residue, bits[:5], vref)
