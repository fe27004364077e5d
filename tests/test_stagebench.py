import numpy as np
import pytest

from quillo import stagebench
from quillo.stagebench import (COMPARATORS, FIRST_FALL, PACE_RAMP, PERIOD, POLARITY, SECOND_DELAY, SLOPE,
                               THRESHOLDS, Stage, fall_of, plan_triple, triple)
from quillo.waveform import MeasurementError


def bare_stage():
    # a stage without its ngspice process, for planning alone
    stage = Stage.__new__(Stage)
    stage.plan, stage.codes, stage.windows = {}, {}, {}
    return stage


class Circuit:
    """Held samples, decisions and MDAC values of an ideal stage on the planned ramps."""

    def __init__(self, stage, instants, mdac, alpha=-0.58, offsets=None, gain=0.995, flips=()):
        self.stage, self.instants, self.mdac_instant = stage, instants, mdac
        self.alpha, self.gain, self.flips = alpha, gain, set(flips)
        self.offsets = offsets or [0.0] * 6

    def input(self, index, instant):
        _, level, sign, delay = self.stage.plan[index]
        return level + sign * SLOPE * (instant - delay)

    def held(self, index, k):
        return self.alpha * (self.input(index, self.instants[k]) - THRESHOLDS[k]) + self.offsets[k]

    def decision(self, index, k):
        bit = int(POLARITY * self.held(index, k) > 0)
        return 1 - bit if (index, k) in self.flips else bit

    def mdac(self, index, eps):
        return self.gain * self.input(index, self.mdac_instant)


def test_triple_plan_and_pacing_windows():
    stage = bare_stage()
    after = plan_triple(stage, 3, 31, 1.4e-9, [(2.8e-9, 3.3e-9), (-0.15e-9, 1.9e-9)])
    assert after == 6
    assert [stage.plan[i] for i in (3, 4, 5)] == [("ramp", 0.0, 1, 1.4e-9), ("ramp", 0.0, 1, 1.4e-9 + SECOND_DELAY),
                                                  ("ramp", 0.0, -1, 1.4e-9)]
    assert [stage.codes[i] for i in (3, 4, 5)] == [31, 31, 31]
    points = stage.pace_points()
    times = [t for t, _ in points]
    assert np.all(np.diff(times) > 0)
    assert points[0] == (0.0, 0.0)
    # the tone is on exactly inside each window and off between them
    assert len(points) == 1 + 3 * 8
    assert points[1:9] == [(fall_of(3) - 0.15e-9 - PACE_RAMP, 0.0), (fall_of(3) - 0.15e-9, 1.0),
                           (fall_of(3) + 1.9e-9, 1.0), (fall_of(3) + 1.9e-9 + PACE_RAMP, 0.0),
                           (fall_of(3) + 2.8e-9 - PACE_RAMP, 0.0), (fall_of(3) + 2.8e-9, 1.0),
                           (fall_of(3) + 3.3e-9, 1.0), (fall_of(3) + 3.3e-9 + PACE_RAMP, 0.0)]
    # overlapping windows merge into one
    plan_triple(stage, 3, 31, 1.4e-9, [(-0.15e-9, 2.1e-9), (1.9e-9, 3.3e-9)])
    assert stage.pace_points()[1:5] == [(fall_of(3) - 0.15e-9 - PACE_RAMP, 0.0), (fall_of(3) - 0.15e-9, 1.0),
                                        (fall_of(3) + 3.3e-9, 1.0), (fall_of(3) + 3.3e-9 + PACE_RAMP, 0.0)]
    assert fall_of(4) - fall_of(3) == pytest.approx(PERIOD)
    assert fall_of(0) == FIRST_FALL
    assert bare_stage().pace_points() == [(0.0, 0.0), (1.0, 0.0)]


def run_triple(instants, mdac, **circuit):
    stage = bare_stage()
    centre = float(np.mean(list(instants) + [mdac]))
    plan_triple(stage, 3, 31, centre, [(-0.15e-9, 1.9e-9)])
    lines = []
    found = triple(stage, Circuit(stage, instants, mdac, **circuit), 3, 0.004, lines.append, bracketed=True)
    return found, lines


def test_triple_recovers_every_instant_and_the_mdac():
    instants = 1.4e-9 + np.array([12.0, -7.5, 3.0, 0.0, -21.0, 30.0]) * 1e-12
    offsets = [0.004, -0.006, 0.002, 0.009, -0.002, 0.001]
    (found, mdac), lines = run_triple(instants, 1.392e-9, offsets=offsets)
    for k in COMPARATORS:
        assert found[k] == pytest.approx(instants[k], abs=0.01e-12)
    assert mdac == pytest.approx(1.392e-9, abs=0.01e-12)
    assert len(lines) == 7
    # the same with the MDAC 30 ps late gives skews of the other sign
    (_, late), _ = run_triple(instants, 1.422e-9, offsets=offsets)
    assert late - mdac == pytest.approx(30e-12, abs=0.01e-12)


def test_triple_rejects_a_wrong_decision_a_lost_bracket_and_a_wrong_gain():
    instants = 1.4e-9 + np.zeros(6)
    with pytest.raises(MeasurementError):
        run_triple(instants, 1.4e-9, flips=[(5, 4)])
    with pytest.raises(MeasurementError):
        run_triple(instants, 1.4e-9, flips=[(4, 2)])
    # comparator 2 offset by 60 mV at its top plates leaves both rising ramps on one side
    with pytest.raises(MeasurementError):
        run_triple(instants, 1.4e-9, offsets=[0, 0, 0.06, 0, 0, 0])
    with pytest.raises(MeasurementError):
        run_triple(instants, 1.4e-9, gain=0.5)


def test_triple_needs_its_own_ramps():
    stage = bare_stage()
    plan_triple(stage, 3, 31, 1.4e-9, [(-0.15e-9, 1.9e-9)])
    stage.plan[5] = ("ramp", 0.0, 1, 1.4e-9)
    with pytest.raises(MeasurementError):
        triple(stage, Circuit(stage, [1.4e-9] * 6, 1.4e-9), 3, 0.004, print, bracketed=True)
    del stage.plan[4]
    with pytest.raises(MeasurementError):
        triple(stage, Circuit(stage, [1.4e-9] * 6, 1.4e-9), 3, 0.004, print, bracketed=True)


def test_pace_windows_end_after_the_latest_edge_in_either_order():
    for edges in ([1.60e-9, 1.67e-9, 1.62e-9], [1.67e-9, 1.62e-9, 1.60e-9]):
        windows = stagebench.pace_windows(edges, 3.25e-9)
        assert windows[0] == pytest.approx((stagebench.PACE_LEAD, 1.67e-9 + stagebench.PACE_TAIL))
        assert windows[1] == pytest.approx((3.25e-9 - stagebench.LATCH_LEAD, 3.25e-9 + stagebench.LATCH_TAIL))
        assert windows[0][0] < 0 < windows[0][1] < windows[1][0]


def test_repeat_phase_puts_the_repeat_on_the_peak_phase():
    # one conversion after the restart is 4.73 periods of the sine on, so 0.73 of a turn
    assert stagebench.repeat_phase(1) == pytest.approx(0.0, abs=1e-9)
    assert stagebench.repeat_phase(2) == pytest.approx(262.8, abs=1e-6)
    assert stagebench.repeat_phase(0) == pytest.approx(97.2, abs=1e-6)
    # the two sines agree at their conversions' samples, wherever the sample lies in the period
    for offset in (1, 5, 37, 99):
        theta = np.radians(stagebench.repeat_phase(offset))
        for after in (51.4e-9, 49e-9, 60e-9):
            first = stagebench.OMEGA * (offset * PERIOD + after - stagebench.TRACK_CHANGE)
            again = stagebench.OMEGA * (PERIOD + after - stagebench.TRACK_CHANGE) + theta
            assert np.sin(first) == pytest.approx(np.sin(again), abs=1e-9)
            assert np.cos(first) == pytest.approx(np.cos(again), abs=1e-9)
    with pytest.raises(MeasurementError):
        stagebench.repeat_phase(-1)
