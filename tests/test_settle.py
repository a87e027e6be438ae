# Start-up time tests

import numpy as np
import pytest

from seldro.measure import MeasureError, Waveform, settle_time

NS = 1e-9
VDD = 1.8
EDGE = 30e-12


def ring_waveform(periods, release=2 * NS, order=(0, 1, 2, 3, 4)):
    """Five phases of a ring whose consecutive periods are given.

    Within each period the ten edges are spread evenly in ring order. With
    another order the slots are handed to the phases in that order.
    """
    starts = release + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0.0, starts[-1] + 0.5 * NS, 2e-12)
    voltages = np.zeros((5, time.size))
    for phase in range(5):
        slot = order.index(phase)
        rising = slot % 2 == 0
        edges = []
        for p in range(len(periods)):
            step = periods[p] / 10
            edges += [starts[p] + slot * step, starts[p] + (slot + 5) * step]
        # ph0-like phases start low, the others start at their steady level
        level = np.full(time.size, 0.0 if rising else VDD)
        for k, t in enumerate(sorted(edges)):
            going_up = (k % 2 == 0) == rising
            ramp = np.clip((time - t) / EDGE + 0.5, 0.0, 1.0)
            new = VDD * ramp if going_up else VDD * (1.0 - ramp)
            level = np.where(time >= t - EDGE / 2, new, level)
        voltages[phase] = level
    return Waveform(time=time, voltages=voltages, names=("ph0", "ph1", "ph2", "ph3", "ph4"))


def test_steady_ring_settles_at_first_edge():
    print("steady ring from release")
    waveform = ring_waveform([1.0 * NS] * 12)
    assert settle_time(waveform, VDD, release=2 * NS) == pytest.approx(0.0, abs=1e-12)


def test_slow_start_is_timed_to_the_first_steady_period():
    print("three slow periods, then 1.0 ns")
    periods = [1.6 * NS, 1.3 * NS, 1.1 * NS] + [1.0 * NS] * 10
    waveform = ring_waveform(periods)
    assert settle_time(waveform, VDD, release=2 * NS) == pytest.approx(4.0 * NS, abs=1e-12)


def test_period_inside_the_tail_bound_but_outside_the_mean_bound_starts_later():
    print("1.0199 ns is within 2% of the 1.0 ns tail but not of the mean after it")
    # the slow_cold start at code 31 had this shape: one period 2.0% off a
    # mean that the slightly slower periods after it pull down
    periods = [1.3 * NS, 1.0199 * NS] + [0.99 * NS] * 6 + [1.0 * NS] * 5
    waveform = ring_waveform(periods)
    start = settle_time(waveform, VDD, release=2 * NS)
    assert start == pytest.approx(2.3199 * NS, abs=1e-12)


def test_release_later_than_first_edge_counts_from_release():
    print("release time is subtracted")
    periods = [1.5 * NS] + [1.0 * NS] * 10
    waveform = ring_waveform(periods, release=3 * NS)
    assert settle_time(waveform, VDD, release=3 * NS) == pytest.approx(1.5 * NS, abs=1e-12)


def test_ring_still_moving_at_the_end_fails():
    print("period still shrinking at the end")
    periods = list(np.linspace(1.5, 1.0, 12) * NS)
    with pytest.raises(MeasureError, match="still moving"):
        settle_time(ring_waveform(periods), VDD, release=2 * NS)


def test_wrong_mode_fails():
    print("phases out of ring order")
    waveform = ring_waveform([1.0 * NS] * 12, order=(0, 2, 1, 3, 4))
    with pytest.raises(MeasureError, match="edge order"):
        settle_time(waveform, VDD, release=2 * NS)


def test_too_few_periods_fails():
    print("too short a run")
    with pytest.raises(MeasureError, match="needed to judge start-up"):
        settle_time(ring_waveform([1.0 * NS] * 4), VDD, release=2 * NS)


def test_dead_ring_fails():
    print("no edges at all")
    time = np.linspace(0, 20 * NS, 1000)
    waveform = Waveform(time=time, voltages=np.zeros((5, time.size)), names=("ph0", "ph1", "ph2", "ph3", "ph4"))
    with pytest.raises(MeasureError):
        settle_time(waveform, VDD, release=2 * NS)
