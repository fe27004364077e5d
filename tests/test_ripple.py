import numpy as np
import pytest

from quillo.ripple import input_referred_ripple, worst_case
from quillo.waveform import MeasurementError


def test_known_ripple_is_referred_to_the_input():
    conversions = np.arange(40)
    clean = 0.1 * np.sin(conversions)
    disturbed = clean + 0.4e-3 * np.sin(2 * np.pi * conversions / 20)
    assert input_referred_ripple(disturbed, clean) == pytest.approx(0.2e-3, rel=0.01)


def test_a_constant_shift_is_no_ripple():
    clean = np.linspace(-0.3, 0.3, 20)
    assert input_referred_ripple(clean + 1e-3, clean) == pytest.approx(0.0, abs=1e-15)


def test_sign_of_the_change_does_not_matter():
    clean = np.zeros(10)
    step = np.r_[np.zeros(5), np.ones(5)] * 0.8e-3
    assert input_referred_ripple(clean + step, clean) == pytest.approx(0.2e-3)
    assert input_referred_ripple(clean - step, clean) == pytest.approx(0.2e-3)


def test_worst_case_in_both_orders():
    assert worst_case({"dc_low": 0.05, "sine": 0.31}) == ("sine", 0.31)
    assert worst_case({"sine": 0.31, "dc_low": 0.05}) == ("sine", 0.31)


def test_missing_or_garbled_runs_fail():
    with pytest.raises(MeasurementError):
        input_referred_ripple(np.zeros(10), np.zeros(9))
    with pytest.raises(MeasurementError):
        input_referred_ripple(np.r_[np.zeros(9), np.nan], np.zeros(10))
    with pytest.raises(MeasurementError):
        worst_case({"sine": None})
    with pytest.raises(MeasurementError):
        worst_case({})
