# Phase duty and delay error tests

import numpy as np
import pytest

from seldro.measure import MeasureError, Measurement, Waveform, duty_errors, measure, phase_slots

PS = 1e-12
VDD = 1.8
ACCURACY = 0.2 * PS


def skewed_ring(period, duty=(0, 0, 0, 0, 0), delay=(0, 0, 0, 0, 0), periods=8, edge=60 * PS,
                step=1 * PS):
    """Five phases with linear edges, each with its own duty and delay error."""
    time = np.arange(0, (periods + 1) * period, step)
    voltages = []
    for phase in range(5):
        rise_slot, fall_slot = phase_slots(phase)
        points_t, points_v = [0.0], [0.0 if rise_slot < fall_slot else VDD]
        edges = []
        for cycle in range(periods + 1):
            start = 0.2 * period + cycle * period
            edges.append((start + rise_slot * period / 10 + delay[phase] - duty[phase] / 2, True))
            edges.append((start + fall_slot * period / 10 + delay[phase] + duty[phase] / 2, False))
        for centre, rising in sorted(edges):
            low, high = (0.0, VDD) if rising else (VDD, 0.0)
            points_t += [centre - edge / 2, centre + edge / 2]
            points_v += [low, high]
        voltages.append(np.interp(time, points_t, points_v))
    return Waveform(time, np.array(voltages), ("ph0", "ph1", "ph2", "ph3", "ph4"))


def errors_of(waveform, period):
    return duty_errors(measure(waveform, VDD, start=0.5 * period))


# a common split in both signs

@pytest.mark.parametrize("split", [8 * PS, -5 * PS])
def test_common_split_alternates_intervals(split):
    period = 1000 * PS
    result = measure(skewed_ring(period, duty=(split,) * 5), VDD, start=0.5 * period)
    errors = duty_errors(result)
    print(f"split {split / PS:+.1f} ps: measured {errors.split / PS:+.3f} ps, "
          f"intervals {[round(x / PS, 2) for x in result.intervals]}")

    # a longer high time delays each fall and advances nothing else
    want = [period / 10 + (split if (slot + 1) % 2 else -split) for slot in range(10)]
    assert np.max(np.abs(np.array(result.intervals) - want)) < ACCURACY
    assert errors.split == pytest.approx(split, abs=ACCURACY)
    assert np.max(np.abs(np.array(errors.duty) - split)) < ACCURACY
    assert np.max(np.abs(errors.delay)) < ACCURACY


def test_sign_of_split_follows_high_time():
    period = 1000 * PS
    long_high = errors_of(skewed_ring(period, duty=(6 * PS,) * 5), period)
    short_high = errors_of(skewed_ring(period, duty=(-6 * PS,) * 5), period)
    assert long_high.split > 5 * PS
    assert short_high.split < -5 * PS


# one phase off in duty or in delay

@pytest.mark.parametrize("phase, duty", [(1, 9 * PS), (4, -7 * PS)])
def test_one_phase_duty_error(phase, duty):
    period = 1250 * PS
    errors = errors_of(skewed_ring(period, duty=tuple(duty if k == phase else 0 for k in range(5))), period)
    print(f"phase {phase}: duty {[round(x / PS, 2) for x in errors.duty]}")
    assert errors.duty[phase] == pytest.approx(duty, abs=ACCURACY)
    assert errors.split == pytest.approx(duty / 5, abs=ACCURACY)
    others = [value for k, value in enumerate(errors.duty) if k != phase]
    assert np.max(np.abs(others)) < ACCURACY


@pytest.mark.parametrize("phase, delay", [(0, 4 * PS), (3, -6 * PS)])
def test_one_phase_delay_error(phase, delay):
    period = 1000 * PS
    errors = errors_of(skewed_ring(period, delay=tuple(delay if k == phase else 0 for k in range(5))), period)
    print(f"phase {phase}: delay {[round(x / PS, 2) for x in errors.delay]}")

    # delays are taken against the mean of the five
    want = [(delay if k == phase else 0) - delay / 5 for k in range(5)]
    assert np.max(np.abs(np.array(errors.delay) - want)) < ACCURACY
    assert np.max(np.abs(errors.duty)) < ACCURACY
    assert errors.split == pytest.approx(0, abs=ACCURACY)


def test_duty_and_delay_together():
    period = 1000 * PS
    duty = (3 * PS, -2 * PS, 5 * PS, 0, -4 * PS)
    delay = (1 * PS, -3 * PS, 0, 2 * PS, 0)
    errors = errors_of(skewed_ring(period, duty=duty, delay=delay), period)
    assert np.max(np.abs(np.array(errors.duty) - duty)) < ACCURACY
    assert np.max(np.abs(np.array(errors.delay) - (np.array(delay) - np.mean(delay)))) < ACCURACY
    assert errors.split == pytest.approx(np.mean(duty), abs=ACCURACY)


# inputs that can't be read

def test_intervals_that_miss_the_period_fail():
    period = 1000 * PS
    result = Measurement(frequency=1 / period, period=period, intervals=(period / 10,) * 9 + (period / 5,),
                         interval_error=0, worst_index=0, worst_deviation=0, periods=3)
    with pytest.raises(MeasureError):
        duty_errors(result)


def test_wrong_interval_count_fails():
    period = 1000 * PS
    result = Measurement(frequency=1 / period, period=period, intervals=(period / 8,) * 8,
                         interval_error=0, worst_index=0, worst_deviation=0, periods=3)
    with pytest.raises(MeasureError):
        duty_errors(result)
