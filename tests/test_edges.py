import numpy as np
import pytest

from quillo.edges import crossings, first_after, peak_shift
from quillo.waveform import MeasurementError, load


def square(delay, period=100e-9, edge=200e-12, cycles=3, step=5e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return time, 1.8 * high


def test_known_delay_recovered_within_1ps():
    time, reference = square(10e-9)
    _, delayed = square(10e-9 + 37e-12)
    shift = crossings(time, delayed, 0.9, "fall") - crossings(time, reference, 0.9, "fall")
    assert np.allclose(shift, 37e-12, atol=1e-12)


def test_falling_edge_is_not_the_rising_one():
    time, wave = square(10e-9)
    falls = crossings(time, wave, 0.9, "fall")
    rises = crossings(time, wave, 0.9, "rise")
    assert np.allclose(rises[:3], [10.1e-9, 110.1e-9, 210.1e-9], atol=1e-12)
    assert np.allclose(falls[:2], [60.1e-9, 160.1e-9], atol=1e-12)


def test_first_after_picks_the_next_edge_and_fails_when_none():
    time, wave = square(10e-9)
    assert first_after(time, wave, 0.9, "fall", 100e-9) == pytest.approx(160.1e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        first_after(time, wave, 0.9, "fall", 261e-9)


def test_peak_shift_keeps_magnitude_in_both_orders():
    early = np.array([1e-9, 2e-9, 3e-9])
    assert peak_shift(early + np.array([5e-12, -20e-12, 3e-12]), early) == pytest.approx(20e-12)
    assert peak_shift(early + np.array([-20e-12, 5e-12, 3e-12]), early) == pytest.approx(20e-12)


def test_peak_shift_fails_on_unmatched_edges():
    with pytest.raises(MeasurementError):
        peak_shift(np.array([1e-9, 2e-9]), np.array([1e-9]))
    with pytest.raises(MeasurementError):
        peak_shift(np.array([]), np.array([]))


def test_unknown_edge_and_garbled_samples_fail():
    time, wave = square(0)
    with pytest.raises(MeasurementError):
        crossings(time, wave, 0.9, "both")
    wave[10] = np.nan
    with pytest.raises(MeasurementError):
        crossings(time, wave, 0.9, "fall")


def test_load_reads_wrdata_and_refuses_bad_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 0.1 0.0 1.0\n 1e-9 0.2 1e-9 1.1\n")
    time, waves = load(good, ["a", "b"])
    assert list(waves["b"]) == [1.0, 1.1]
    with pytest.raises(MeasurementError):
        load(tmp_path / "missing.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.1\n 1e-9 x\n")
    with pytest.raises(MeasurementError):
        load(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 0.1 0.0 1.0\n 1e-9 0.2 1e-9 1.1\n")
    with pytest.raises(MeasurementError):
        load(short, ["a", "b", "c"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 1e-9 0.1\n 0.0 0.2\n")
    with pytest.raises(MeasurementError):
        load(backwards, ["a"])
