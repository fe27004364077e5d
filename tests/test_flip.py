import pytest

from quillo.flip import FlipSearch
from quillo.waveform import MeasurementError

def comparator(flip, rising=True):
    """A comparator flipping when the ramp crosses at flip."""
    def evaluate(delay):
        return int((delay < flip) if rising else (delay > flip))
    return evaluate


def search(evaluate, low=-64e-12, high=64e-12, steps=5):
    finder = FlipSearch(low, high, steps)
    runs = 0
    while not finder.finished:
        delay = finder.next_delay()
        finder.record(delay, evaluate(delay))
        runs += 1
    return finder, runs


def test_flip_found_within_the_final_bracket():
    finder, runs = search(comparator(23e-12))
    assert runs == 7
    assert finder.low < 23e-12 < finder.high
    assert finder.high - finder.low == pytest.approx(4e-12)
    assert finder.flip_delay() == pytest.approx(23e-12, abs=2e-12)


def test_falling_ramp_is_searched_the_same_way():
    finder, _ = search(comparator(-41e-12, rising=False))
    assert finder.low < -41e-12 < finder.high


def test_bracket_widens_when_the_flip_lies_outside():
    finder, runs = search(comparator(150e-12))
    assert finder.low < 150e-12 < finder.high
    assert finder.high - finder.low == pytest.approx(4e-12)
    assert runs > 7


def test_no_flip_within_the_widenings_fails():
    with pytest.raises(MeasurementError):
        search(comparator(10e-9))


def test_a_repeat_that_differs_is_recorded():
    finder, _ = search(comparator(23e-12))
    delay = finder.next_delay()
    assert delay == finder.last
    decision = finder.results[delay]
    finder.record(delay, decision)
    assert finder.repeats == []
    finder.record(delay, 1 - decision)
    assert len(finder.repeats) == 1


def test_unfinished_search_has_no_answer():
    finder = FlipSearch(-64e-12, 64e-12, 5)
    with pytest.raises(MeasurementError):
        finder.flip_delay()
