# Buffered edge spacing bench

from __future__ import annotations

from seldro import bench, measure

SETTLE_NS = 45.0

# The duty loop settles after the code search, so the final code runs
# longer than a search trial.
LOOP_SETTLE_NS = 520.0

# read levels printed beside the mid-supply figure, as a fraction of vdd
SIDE_LEVELS = (0.4, 0.6)


def run() -> None:
    corner = bench.Corner.from_environment()
    sample = f", mismatch seed {corner.seed}" if corner.seed else ""
    bench.say(f"edges at {corner.name}, {corner.vdd} V, {corner.temp} C{sample}")

    # search as the logic would keep the code
    code, _ = bench.code_search(corner, settle_ns=SETTLE_NS)

    # ten buffered edges at the calibrated code, duty loop settled
    phases = bench.code_run(corner, code, LOOP_SETTLE_NS)
    start = LOOP_SETTLE_NS * 1e-9
    waveform = measure.read_wrdata(phases)
    result = measure.measure(waveform, corner.vdd, start=start)
    for index, interval in enumerate(result.intervals):
        bench.say(f"interval {index}: {interval * 1e12:.1f} ps")

    # each phase's duty and delay error
    errors = measure.duty_errors(result)
    for phase in range(5):
        bench.figure(f"duty_ph{phase}_ps", errors.duty[phase] * 1e12)
        bench.figure(f"delay_ph{phase}_ps", errors.delay[phase] * 1e12)
    bench.figure("split_ps", errors.split * 1e12)

    # the same edges read by a column whose level is off mid-supply
    for level in SIDE_LEVELS:
        side = measure.measure(waveform, corner.vdd, start=start, level=level)
        bench.figure(f"interval_error_{round(level * 100)}pct_ps", side.interval_error * 1e12)

    # output edges, which a column reading off mid-supply also sees
    rise, fall = measure.transition_times(waveform, corner.vdd, start=start)
    bench.figure("rise_ps", rise * 1e12)
    bench.figure("fall_ps", fall * 1e12)
    bench.figure("rise_fall_ps", (rise - fall) * 1e12)

    bench.figure("code", code)
    bench.figure("freq_ghz", result.frequency / 1e9)
    bench.figure("interval_error_ps", result.interval_error * 1e12)
    bench.figure("worst_interval", result.worst_index)


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
