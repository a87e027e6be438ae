# Buffered edge spacing bench

from __future__ import annotations

from seldro import bench, measure

SETTLE_NS = 45.0

# read levels printed beside the mid-supply figure, as a fraction of vdd
SIDE_LEVELS = (0.4, 0.6)


def run() -> None:
    corner = bench.Corner.from_environment()
    sample = f", mismatch seed {corner.seed}" if corner.seed else ""
    bench.say(f"edges at {corner.name}, {corner.vdd} V, {corner.temp} C{sample}")

    # search as the logic would keep the code; each trial keeps its phases
    code, _ = bench.code_search(corner, settle_ns=SETTLE_NS)

    # ten buffered edges at the calibrated code
    phases = corner.folder / f"phases_{code}.txt"
    waveform = measure.read_wrdata(phases)
    result = measure.measure(waveform, corner.vdd, start=SETTLE_NS * 1e-9)
    for index, interval in enumerate(result.intervals):
        bench.say(f"interval {index}: {interval * 1e12:.1f} ps")

    # the same edges read by a column whose level is off mid-supply
    for level in SIDE_LEVELS:
        side = measure.measure(waveform, corner.vdd, start=SETTLE_NS * 1e-9, level=level)
        bench.figure(f"interval_error_{round(level * 100)}pct_ps", side.interval_error * 1e12)

    # output edges, which a column reading off mid-supply also sees
    rise, fall = measure.transition_times(waveform, corner.vdd, start=SETTLE_NS * 1e-9)
    bench.figure("rise_ps", rise * 1e12)
    bench.figure("fall_ps", fall * 1e12)

    bench.figure("code", code)
    bench.figure("freq_ghz", result.frequency / 1e9)
    bench.figure("interval_error_ps", result.interval_error * 1e12)
    bench.figure("worst_interval", result.worst_index)


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
