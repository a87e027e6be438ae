# Buffered edge spacing bench

from __future__ import annotations

from seldro import bench, measure

SETTLE_NS = 45.0
PERIODS = 8


def run() -> None:
    corner = bench.Corner.from_environment()
    sample = f", mismatch seed {corner.seed}" if corner.seed else ""
    bench.say(f"edges at {corner.name}, {corner.vdd} V, {corner.temp} C{sample}")

    # full search on all five bits, as the logic would keep it
    code, _ = bench.trim_search(corner, bits=5)

    # ten buffered edges at the calibrated code
    stop_ns = SETTLE_NS + (PERIODS + 2) * 1.6
    deck = corner.folder / "edges.sp"
    lines = bench.deck_preamble(corner, "SELDRO buffered edges") + [
        f".param code={code}",
        *bench.code_sources(),
        "vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        f".tran 10p {stop_ns:.1f}n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    bench.run_ngspice(deck, corner.folder / "edges.log")
    result = measure.measure_file(corner.folder / "phases.txt", vdd=corner.vdd, start=SETTLE_NS * 1e-9)

    for index, interval in enumerate(result.intervals):
        bench.say(f"interval {index}: {interval * 1e12:.1f} ps")
    bench.figure("code", code)
    bench.figure("freq_ghz", result.frequency / 1e9)
    bench.figure("interval_error_ps", result.interval_error * 1e12)
    bench.figure("worst_interval", result.worst_index)


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
