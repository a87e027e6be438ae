# Duty loop settling and gain tests

import numpy as np
import pytest

from seldro.duty_loop import running_mean, settle, split_gain
from seldro.measure import MeasureError, Waveform, pulse_duty
from tests.test_duty import skewed_ring

NS = 1e-9
PS = 1e-12
MV = 1e-3
VDD = 1.8


def exponential(time, event, start, final, tau, ring_period=None):
    """A level that moves from start to final after event, plain or ringing."""
    after = np.clip(time - event, 0.0, None)
    shape = np.exp(-after / tau)
    if ring_period is not None:
        shape = shape * np.cos(2 * np.pi * after / ring_period)
    return final + (start - final) * shape


# settling of a first-order response

@pytest.mark.parametrize("start, final", [(0.50, 0.60), (0.70, 0.60)])
def test_first_order_settles_at_its_log_time(start, final):
    time = np.arange(0, 800 * NS, 0.05 * NS)
    level = exponential(time, 10 * NS, start, final, 40 * NS)
    result = settle(time, level, 10 * NS, 800 * NS, 1 * MV, 40 * NS)
    want = 40 * NS * np.log(abs(start - final) / (1 * MV))
    print(f"settled in {result.time / NS:.2f} ns, want {want / NS:.2f} ns")
    assert result.time == pytest.approx(want, abs=0.2 * NS)
    assert result.final == pytest.approx(final, abs=1e-6)
    assert result.overshoot == pytest.approx(0, abs=1e-9)
    assert result.exits == 0


def test_ringing_settles_later_and_shows_overshoot():
    time = np.arange(0, 800 * NS, 0.05 * NS)
    plain = settle(time, exponential(time, 0, 0.5, 0.6, 40 * NS), 0, 800 * NS, 1 * MV, 40 * NS)
    ringing = settle(time, exponential(time, 0, 0.5, 0.6, 40 * NS, ring_period=60 * NS), 0, 800 * NS,
                     1 * MV, 40 * NS)
    print(f"plain {plain.time / NS:.1f} ns, ringing {ringing.time / NS:.1f} ns, "
          f"overshoot {ringing.overshoot / MV:.1f} mV, exits {ringing.exits}")
    assert ringing.overshoot > 20 * MV
    assert ringing.exits >= 1
    assert ringing.time > plain.time - 30 * NS


def test_late_move_is_not_settled():
    time = np.arange(0, 600 * NS, 0.05 * NS)
    level = np.where(time > 550 * NS, 0.61, 0.60)
    assert settle(time, level, 0, 600 * NS, 1 * MV, 20 * NS).time is None


def test_window_before_its_event_fails():
    time = np.arange(0, 100 * NS, 0.1 * NS)
    with pytest.raises(MeasureError):
        settle(time, np.zeros_like(time), 50 * NS, 40 * NS, 1 * MV, 10 * NS)


def test_running_mean_removes_ripple():
    time = np.arange(0, 200 * NS, 0.01 * NS)
    level = 0.6 + 5 * MV * np.sin(2 * np.pi * time / NS)
    grid, mean = running_mean(time, level, 4 * NS, 0.02 * NS)
    assert np.max(np.abs(mean - 0.6)) < 0.1 * MV
    assert grid[0] == pytest.approx(4 * NS, abs=0.03 * NS)


# split per volt of vdcc, from the pulses

def ramped_duty(gain, offsets=(0, 0, 0, 0, 0), periods=24, edge=60 * PS, step=1 * PS):
    """Phases whose duty error follows a ramp of vdcc with a known gain.

    Each high pulse is centred on its place in the ring, and its duty error
    is the gain times vdcc at its centre, plus the phase's own offset.
    """
    period = 1000 * PS
    end = (periods + 1) * period
    time = np.arange(0, end, step)
    vdcc = 0.50 + 0.06 * time / end
    voltages = []
    for phase in range(5):
        rise_slot = phase if phase % 2 == 0 else phase + 5
        points_t, points_v = [0.0], [0.0]
        for cycle in range(periods):
            centre = 0.2 * period + cycle * period + rise_slot * period / 10 + period / 4
            level = 0.50 + 0.06 * centre / end
            duty = gain * (level - 0.53) + offsets[phase]
            for when, low, high in ((centre - period / 4 - duty / 2, 0.0, VDD),
                                    (centre + period / 4 + duty / 2, VDD, 0.0)):
                points_t += [when - edge / 2, when + edge / 2]
                points_v += [low, high]
        voltages.append(np.interp(time, points_t, points_v))
    return Waveform(time, np.array(voltages), ("ph0", "ph1", "ph2", "ph3", "ph4")), time, vdcc


@pytest.mark.parametrize("gain", [0.5 * PS / MV, -0.3 * PS / MV])
def test_split_gain_recovers_slope_and_sign(gain):
    waveform, time, vdcc = ramped_duty(gain, offsets=(3 * PS, -2 * PS, 0, 4 * PS, -1 * PS))
    pulses = pulse_duty(waveform, VDD)
    measured = split_gain(pulses, time, vdcc, 0, time[-1])
    print(f"gain {gain * 1e9:.3f} ps/mV, measured {measured * 1e9:.3f} ps/mV")
    assert measured == pytest.approx(gain, rel=0.05)


def test_split_gain_without_swing_fails():
    waveform = skewed_ring(1000 * PS, periods=12)
    pulses = pulse_duty(waveform, VDD)
    with pytest.raises(MeasureError):
        split_gain(pulses, waveform.time, np.full(waveform.time.size, 0.55), 0, waveform.time[-1])


def test_pulse_duty_reads_each_phase():
    duty = (4 * PS, -3 * PS, 0, 2 * PS, -5 * PS)
    waveform = skewed_ring(1000 * PS, duty=duty, periods=6)
    pulses = pulse_duty(waveform, VDD, start=0.5 * NS)
    for phase in range(5):
        mine = pulses.duty_error[pulses.phase == phase]
        assert mine.size >= 4
        assert np.max(np.abs(mine - duty[phase])) < 0.2 * PS


def test_pulse_duty_of_a_dead_ring_fails():
    waveform = skewed_ring(1000 * PS, periods=4)
    flat = Waveform(waveform.time, np.zeros_like(waveform.voltages), waveform.names)
    with pytest.raises(MeasureError):
        pulse_duty(flat, VDD)


def test_window_keeps_only_its_stretch():
    from seldro.duty_loop import window
    waveform = skewed_ring(1000 * PS, periods=10)
    part = window(waveform, 2 * NS, 5 * NS)
    assert part.time[0] >= 2 * NS and part.time[-1] <= 5 * NS
    assert part.voltages.shape == (5, part.time.size)
    with pytest.raises(MeasureError):
        window(waveform, 50 * NS, 60 * NS)
