# Calibration Monte Carlo on the ring model

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from seldro import bench, lock, model
from seldro.model_bench import corner_model

FIGURES = ("code", "freq_ghz", "locked", "lock_time_us", "final_code", "split_ps", "ratio", "precharge_margin_v")
LOCK_BAND = (0.95, 1.05)


def run() -> None:
    """One sample: block runs with this sample's mismatch, the model and the logic."""
    corner = bench.Corner.from_environment()
    sample = f", mismatch seed {corner.seed}" if corner.seed else ", nominal devices"
    bench.say(f"calibration sample at {corner.name}{sample}")

    ring = corner_model(corner)
    table = [frequency / 1e9 for frequency in ring.frequencies()]
    result = lock.simulate_lock(table, corner.folder, lock.SETTLE_TAU_NS)
    code = result.final_code
    bench.say(f"logic kept code {code}, lock {'high' if result.locked else 'low'}")

    bench.figure("code", code)
    bench.figure("freq_ghz", table[code])
    bench.figure("locked", int(result.locked))
    bench.figure("lock_time_us", result.lock_time_us if result.locked else 0.0)
    bench.figure("final_code", code)
    bench.figure("split_ps", abs(ring.split(code)) * 1e12)
    bench.figure("ratio", ring.ratio(code))
    bench.figure("precharge_margin_v", ring.precharge_margin(code))


def read_sample(log: Path) -> dict[str, float]:
    try:
        text = log.read_text()
    except OSError as error:
        raise bench.BenchError(f"{log}: unreadable ({error})") from None
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise bench.BenchError(f"{log}: no figure for {', '.join(missing)}")
    return values


def summary(folder: Path) -> list[str]:
    """Spread, lock yield and worst split per corner, from every sample's log."""
    lines = ["| Corner | Samples | Frequency mean (GHz) | Sigma (%) | Min to max (GHz) | In band | Locked | "
             "Worst lock time (us) | Worst split (ps) | Worst header to footer |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in model.CORNERS:
        logs = sorted(folder.glob(f"{corner}/spec/montecarlo/{corner}_sample_*/command.log"))
        if not logs:
            raise bench.BenchError(f"no samples at {corner} under {folder}")
        samples = [read_sample(log) for log in logs]
        freq = np.array([sample["freq_ghz"] for sample in samples])
        locked = sum(int(sample["locked"]) for sample in samples)
        in_band = sum(LOCK_BAND[0] <= value <= LOCK_BAND[1] for value in freq)
        lines.append(
            f"| {corner} | {len(samples)} | {freq.mean():.4f} | {freq.std(ddof=1) / freq.mean() * 100:.2f} | "
            f"{freq.min():.4f} to {freq.max():.4f} | {in_band} | {locked} | "
            f"{max(sample['lock_time_us'] for sample in samples):.3f} | "
            f"{max(sample['split_ps'] for sample in samples):.1f} | "
            f"{max(sample['ratio'] for sample in samples):.3f} |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m seldro.montecarlo")
    parser.add_argument("--summary", type=Path, help="folder of a montecarlo run to summarise")
    arguments = parser.parse_args(argv)
    if arguments.summary is None:
        bench.main_guard(run)
        return 0
    try:
        lines = summary(arguments.summary)
    except bench.BenchError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
