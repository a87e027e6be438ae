# Duty loop settling bench

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from seldro import bench, measure

RELEASE_NS = 2.0
STEP_NS = 650.0
STOP_NS = 1300.0
CODE_STEP = 16

# settling band on vdcc, as split
BAND_PS = 0.5

# running mean over a few periods, since vdcc ripples at the ring frequency
MEAN_PERIODS = 4

# the final value is the mean of the last part of each window
FINAL_NS = 40.0

# the ring runs before the gain is read
GAIN_FROM_NS = 40.0

# least swing of vdcc over which the gain is read
MIN_SWING_MV = 5.0

# the band must hold this long before a window ends
HOLD_NS = 100.0

# A loop stuck at a rail is flat too, so a window counts as settled only
# where the loop regulates: split well inside the open loop's +/-40 ps,
# and vdcc off both rails.
REGULATING_PS = 10.0
RAIL_MARGIN_V = 0.1

# The hold level sits below every corner's zero, so a working loop winds
# vdcc up from it after release, and the 16-code step took vdcc at most
# 42 mV under it (slow_cold). Once vdcc falls this far under the hold level
# the loop is driving the correcting headers towards cut-off, and the run
# stops there.
RUNAWAY_MV = 100.0


@dataclass(frozen=True)
class Settling:
    time: float | None
    final: float
    overshoot: float
    exits: int


def running_mean(time, values, window: float, step: float):
    """Values resampled at step and averaged over the trailing window."""
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 2:
        raise measure.MeasureError("waveform too short to average")
    sampled = np.interp(grid, time, values)
    count = max(int(round(window / step)), 1)
    if count >= grid.size:
        raise measure.MeasureError(f"averaging window of {window:g} s is longer than the waveform")
    sums = np.concatenate(([0.0], np.cumsum(sampled)))
    means = (sums[count:] - sums[:-count]) / count
    return grid[count - 1:], means


def settle(time, mean, event: float, end: float, tolerance: float, final_window: float,
           raw_time=None, raw_values=None, hold: float = HOLD_NS * 1e-9) -> Settling:
    """Time from event until mean stays within tolerance of its final value.

    The final value is the mean of the raw waveform over the last
    final_window before end (of mean itself when no raw waveform is given).
    The time is None when mean leaves the band within hold of the end,
    since the window then does not show it settled.
    """
    if not end > event:
        raise measure.MeasureError(f"window ends at {end:g} s, before its event at {event:g} s")
    if not tolerance > 0:
        raise measure.MeasureError(f"tolerance must be positive, got {tolerance:g}")
    inside = (time >= event) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"fewer than 10 points between {event:g} s and {end:g} s")
    t, v = time[inside], mean[inside]
    if raw_time is None:
        tail = t >= end - final_window
        final = float(np.mean(v[tail]))
    else:
        tail = (raw_time >= end - final_window) & (raw_time <= end)
        if np.count_nonzero(tail) < 2:
            raise measure.MeasureError(f"no raw points in the last {final_window:g} s before {end:g} s")
        final = float(np.mean(raw_values[tail]))

    outside = np.abs(v - final) > tolerance
    if not outside.any():
        settled = 0.0
    else:
        last = int(np.flatnonzero(outside)[-1])
        settled = float(t[min(last + 1, t.size - 1)] - event)
        if t[last] > end - hold:
            settled = None

    # overshoot past the final value, against the side it came from
    side = np.sign(v[0] - final) or 1.0
    overshoot = max(float(np.max(-side * (v - final))), 0.0)

    # times the mean left the band after first entering it
    entered = np.flatnonzero(~outside)
    exits = 0
    if entered.size:
        after = outside[entered[0]:]
        exits = int(np.count_nonzero(after[1:] & ~after[:-1]))
    return Settling(settled, final, overshoot, exits)


def window(waveform: measure.Waveform, start: float, end: float) -> measure.Waveform:
    """The part of a waveform from start to end."""
    keep = (waveform.time >= start) & (waveform.time <= end)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"no samples between {start:g} s and {end:g} s")
    return measure.Waveform(waveform.time[keep], waveform.voltages[:, keep], waveform.names)


def split_gain(pulses: measure.Pulses, time, vdcc, start: float, end: float) -> float:
    """Split per volt of vdcc, from the pulses of one window.

    Each phase's own mean is removed first, so the fit reads the common
    response to vdcc and not the phases' mismatch.
    """
    pick = (pulses.centre >= start) & (pulses.centre <= end)
    if np.count_nonzero(pick) < 20:
        raise measure.MeasureError(f"only {np.count_nonzero(pick)} pulses between {start:g} s and {end:g} s")
    centre, error, phase = pulses.centre[pick], pulses.duty_error[pick], pulses.phase[pick]
    level = np.interp(centre, time, vdcc)
    for k in range(5):
        mine = phase == k
        if not mine.any():
            raise measure.MeasureError(f"no pulse of phase {k} to read the gain from")
        level[mine] -= np.mean(level[mine])
        error[mine] = error[mine] - np.mean(error[mine])
    swing = float(np.ptp(level))
    if swing < MIN_SWING_MV * 1e-3:
        raise measure.MeasureError(f"vdcc moved {swing * 1e3:.2f} mV, too little to read the gain")
    return float(np.dot(level, error) / np.dot(level, level))


def code_sources(first: int, second: int, at_ns: float, vdd: float) -> list[str]:
    lines = []
    for bit in range(5):
        before = vdd * ((first >> bit) & 1)
        after = vdd * ((second >> bit) & 1)
        lines.append(f"vc{bit} code{bit} 0 pwl(0 {before} {at_ns}n {before} {at_ns + 0.1:.1f}n {after})")
    return lines


def run() -> None:
    corner = bench.Corner.from_environment()
    sample = f", mismatch seed {corner.seed}" if corner.seed else ""
    bench.say(f"duty loop at {corner.name}, {corner.vdd} V, {corner.temp} C{sample}")

    # calibrated code, then a step away from it
    code, _ = bench.code_search(corner)
    stepped = code + CODE_STEP if code + CODE_STEP <= 31 else code - CODE_STEP
    bench.say(f"release at code {code}, step to code {stepped} at {STEP_NS:.0f} ns")

    # release and step in one run
    deck = corner.folder / "duty_loop.sp"
    lines = bench.deck_preamble(corner, "SELDRO duty loop settling") + [
        bench.SOLVER,
        *code_sources(code, stepped, STEP_NS, corner.vdd),
        f"vpd pd_in 0 pwl(0 {{vdd}} {RELEASE_NS}n {{vdd}} {RELEASE_NS + 0.1:.1f}n 0)",
        ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vdcc)",
        f".tran {bench.LONG_STEP} {STOP_NS:.0f}n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",

        # stop where the loop runs away below its hold level
        "op",
        "let hold = v(vdcc)",
        f"let runaway = hold - {RUNAWAY_MV * 1e-3:g}",
        "echo \"hold_v: $&hold\"",
        "stop when v(vdcc) < $&runaway",
        "run",
        "let run_end = time[length(time) - 1]",
        "echo \"run_end: $&run_end\"",
        "wrdata loop.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vdcc)",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    text = bench.run_ngspice(deck, corner.folder / "duty_loop.log")
    release, step, stop = RELEASE_NS * 1e-9, STEP_NS * 1e-9, STOP_NS * 1e-9

    # a loop that ran away has not settled in its window
    run_end = bench.read_values(text, "run_end")[-1]
    if run_end < stop - 1e-9:
        hold = bench.read_values(text, "hold_v")[-1]
        event, end = (release, step) if run_end < step else (step, stop)
        bench.say(f"vdcc fell {RUNAWAY_MV:.0f} mV below its {hold:.3f} V hold level at "
                  f"{run_end * 1e9:.1f} ns, towards cut-off; run stopped")
        bench.figure("runaway_ns", run_end * 1e9)
        bench.figure("code", code)
        bench.figure("settle_ns", (end - event) * 1e9)
        return

    data = corner.folder / "loop.txt"
    phases = measure.read_wrdata(data)
    vdcc = measure.read_wrdata(data, phases=("vdcc",))
    time, level = vdcc.time, vdcc.voltages[0]

    # split per mV, from the swing after release
    pulses = measure.pulse_duty(phases, corner.vdd, start=release)
    gain = split_gain(pulses, time, level, release + GAIN_FROM_NS * 1e-9, step)
    if not gain > 0:
        raise bench.BenchError(f"split falls as vdcc rises ({gain * 1e9:.3f} ps/mV): the loop's sign is wrong")
    tolerance = BAND_PS * 1e-12 / gain
    bench.say(f"split gain {gain * 1e9:.3f} ps/mV, band {tolerance * 1e3:.3f} mV")

    # settling of the running mean in both windows
    final_release = measure.measure(window(phases, step - 12e-9, step), corner.vdd, min_periods=5)
    period = final_release.period
    mean_time, mean = running_mean(time, level, MEAN_PERIODS * period, period / 50)
    results = {}
    for name, event, end in (("release", release, step), ("step", step, stop)):
        result = settle(mean_time, mean, event, end, tolerance, FINAL_NS * 1e-9, time, level)
        results[name] = result
        window_ns = (end - event) * 1e9
        if result.time is None:
            bench.say(f"{name}: vdcc not settled within its {window_ns:.0f} ns window")
        else:
            bench.say(f"{name}: settled in {result.time * 1e9:.1f} ns to {result.final:.4f} V, "
                      f"overshoot {result.overshoot * 1e3:.2f} mV, {result.exits} band exits")

    # split at the end of each window
    final_step = measure.measure(window(phases, stop - 12e-9, stop), corner.vdd, min_periods=5)
    regulating = {}
    for name, result in (("release", final_release), ("step", final_step)):
        split = measure.duty_errors(result).split
        held = results[name].final
        regulating[name] = (abs(split) <= REGULATING_PS * 1e-12
                            and RAIL_MARGIN_V < held < corner.vdd - RAIL_MARGIN_V)
        if not regulating[name]:
            bench.say(f"{name}: the loop does not regulate (split {split * 1e12:.1f} ps, vdcc {held:.3f} V)")
        bench.figure(f"split_{name}_ps", split * 1e12)
        bench.figure(f"freq_{name}_ghz", result.frequency / 1e9)

    # a window that did not settle counts as its whole length
    times = []
    for name, event, end in (("release", release, step), ("step", step, stop)):
        value = results[name].time
        settled = value is not None and regulating[name]
        settled_ns = value * 1e9 if settled else (end - event) * 1e9
        times.append(settled_ns)
        bench.figure(f"settle_{name}_ns", settled_ns)
        bench.figure(f"overshoot_{name}_mv", results[name].overshoot * 1e3)
        bench.figure(f"band_exits_{name}", results[name].exits)
        bench.figure(f"vdcc_{name}_v", results[name].final)
    bench.figure("code", code)
    bench.figure("gain_ps_per_mv", gain * 1e9)
    bench.figure("settle_ns", max(times))


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
