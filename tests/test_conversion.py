import numpy as np
import pytest

from quillo.conversion import event_mismatches, gross_errors, margin, out_of_range, read
from quillo.waveform import MeasurementError

VREF = 0.5
THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) / 8 * VREF


def ideal(vin):
    bits = (vin[:, None] > THRESHOLDS).astype(int)
    return bits, 4 * vin - (bits.sum(axis=1) - 3) * VREF


def stage_waves(levels, vddd=1.8, step=50e-12):
    time = np.arange(0, 100e-9 * len(levels) + 20e-9, step)
    period = np.floor(time / 100e-9).astype(int)
    phase = np.mod(time, 100e-9)
    clk = np.where(phase < 50e-9, vddd, 0.0)
    vin = np.asarray(levels)[period.clip(0, len(levels) - 1)]
    bits, residue = ideal(np.asarray(levels))
    held = (period - (phase < 50e-9)).clip(0, len(levels) - 1)
    waves = {"clk": clk, "vinp_s": 0.9 + vin / 2, "vinn_s": 0.9 - vin / 2,
             "loadp": 0.9 + residue[held] / 2, "loadn": 0.9 - residue[held] / 2}
    for i in range(6):
        waves[f"d{i}"] = vddd * bits[held, i]
    return time, waves


def test_ideal_stage_has_no_gross_error_and_recovers_the_codes():
    levels = np.linspace(-0.5, 0.5, 24)
    time, waves = stage_waves(levels)
    found = read(time, waves, 1.8, VREF)
    assert len(found["vin"]) == 24
    assert np.allclose(found["vin"], levels)
    assert gross_errors(found["vin"], found["bits"], found["residue"], VREF) == 0
    assert margin(found["residue"], VREF) == pytest.approx(0.0, abs=1e-9)


def test_a_wrong_decision_beyond_the_redundancy_counts():
    vin = np.array([0.1, 0.2, 0.3])
    bits, residue = ideal(vin)
    bits[1] = [1, 1, 1, 1, 0, 0]
    residue[1] = 4 * vin[1] - 1 * VREF
    assert gross_errors(vin, bits, residue, VREF) == 0
    residue[1] += 0.1
    assert gross_errors(vin, bits, residue, VREF) == 1


def test_a_residue_beyond_vref_counts_in_either_direction():
    vin = np.array([0.0, 0.0])
    bits = np.array([[1, 1, 1, 0, 0, 0]] * 2)
    assert gross_errors(vin, bits, np.array([0.0, 0.51]), VREF) == 1
    assert gross_errors(vin, bits, np.array([-0.51, 0.0]), VREF) == 1


def test_no_complete_conversion_fails():
    time = np.linspace(0, 40e-9, 100)
    waves = {"clk": np.full(100, 1.8)}
    with pytest.raises(MeasurementError):
        read(time, waves, 1.8, VREF)


def events_for(residue, bits, high, low):
    found = {"residue": np.array(residue), "bits": np.array(bits), "read": np.arange(len(residue)) * 100e-9 + 100e-9}
    time = np.arange(0, 100e-9 * (len(residue) + 2), 1e-9)
    slot = np.clip(((time - 103e-9) // 100e-9).astype(int), -1, len(residue) - 1)
    waves = {"oor_hi": np.where(slot >= 0, 1.8 * np.asarray(high)[slot], 0.0),
             "oor_lo": np.where(slot >= 0, 1.8 * np.asarray(low)[slot], 0.0)}
    return out_of_range(found, time, waves, 1.8, VREF)


INNER = [1, 1, 1, 0, 0, 0]
TOP = [1, 1, 1, 1, 1, 1]


def test_events_that_match_the_residue_pass():
    events = events_for([0.4, -0.4, 0.1, 0.45], [INNER, INNER, INNER, TOP], [1, 0, 0, 0], [0, 1, 0, 0])
    assert event_mismatches(events) == 0


def test_swapped_outputs_are_caught():
    events = events_for([0.4, -0.4, 0.1], [INNER, INNER, INNER], [0, 1, 0], [1, 0, 0])
    assert event_mismatches(events) == 2


def test_an_event_credited_one_conversion_late_is_caught():
    events = events_for([0.4, 0.1, 0.1], [INNER, INNER, INNER], [0, 1, 0], [0, 0, 0])
    assert event_mismatches(events) == 2


def test_top_segment_overrange_is_no_event():
    events = events_for([0.45], [TOP], [1], [0])
    assert event_mismatches(events) == 1


def test_residues_near_the_threshold_are_not_judged():
    events = events_for([0.32], [INNER], [0], [0])
    assert event_mismatches(events) == 0
