# Lock time bench

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from seldro import bench

SOURCES = [bench.ROOT / "rtl/seldro_cal.sv", bench.ROOT / "tb/seldro_ring_model.sv",
           bench.ROOT / "tb/seldro_lock_tb.sv"]
CODES = 32

# Highest table frequency the ring model takes, which also catches a table in Hz
MAX_FREQ_GHZ = 100.0

# Bias settling time constant of the ring model in ns
# The model bench's ring sweep reads each one-unit step from 12 ns after it
# and finds the two halves of its window within 0.4% of each other, so 5 ns
# is on the slow side and still well inside the 40 ns SETTLE wait.
SETTLE_TAU_NS = 5.0

RESULT_KEYS = ("locked", "lock_time_us", "final_code", "final_count", "decisions")


@dataclass(frozen=True)
class LockResult:
    locked: bool
    lock_time_us: float | None
    final_code: int
    final_count: int
    decisions: int


def check_table(freq_ghz: list[float]) -> None:
    if len(freq_ghz) != CODES:
        raise bench.BenchError(f"the ring table has {len(freq_ghz)} frequencies, not {CODES}")
    for code, freq in enumerate(freq_ghz):
        if not (math.isfinite(freq) and 0.0 <= freq < MAX_FREQ_GHZ):
            raise bench.BenchError(f"the ring table gives {freq} GHz at code {code}")


def write_table(freq_ghz: list[float], path: Path) -> None:
    check_table(freq_ghz)
    lines = ["# code freq_ghz"] + [f"{code} {freq:.9f}" for code, freq in enumerate(freq_ghz)]
    path.write_text("\n".join(lines) + "\n")


def compiled_testbench(folder: Path) -> Path:
    """The lock testbench compiled in folder, compiled again when a source is newer."""
    vvp = folder / "seldro_lock_tb.vvp"
    if vvp.exists() and all(vvp.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return vvp
    run = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)],
                         capture_output=True, text=True)
    if run.returncode != 0 or not vvp.exists():
        raise bench.BenchError(f"iverilog failed on the lock testbench: {run.stderr.strip()}")
    return vvp


def parse_result(text: str) -> LockResult:
    """Read the testbench's result file; anything missing, repeated or extra fails."""
    values: dict[str, str] = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) (\S+)", line.strip())
        if not match or match.group(1) not in RESULT_KEYS or match.group(1) in values:
            raise bench.BenchError(f"lock result line not understood: {line!r}")
        values[match.group(1)] = match.group(2)
    try:
        locked = {"0": False, "1": True}[values["locked"]]
        lock_time_us = float(values["lock_time_us"]) if locked else None
        final_code = int(values["final_code"])
        final_count = int(values["final_count"])
        decisions = int(values["decisions"])
    except (KeyError, ValueError) as error:
        raise bench.BenchError(f"lock result incomplete or garbled ({error})") from None
    if not locked and "lock_time_us" in values:
        raise bench.BenchError("lock result gives a lock time with lock low")
    if lock_time_us is not None and not (math.isfinite(lock_time_us) and lock_time_us > 0.0):
        raise bench.BenchError(f"lock result gives a lock time of {lock_time_us} us")
    if not 0 <= final_code < CODES or not 0 <= final_count <= 128 or decisions < 1:
        raise bench.BenchError(f"lock result out of range: code {final_code}, count {final_count}, "
                               f"{decisions} decisions")
    return LockResult(locked, lock_time_us, final_code, final_count, decisions)


def run_testbench(table: Path, folder: Path, settle_tau_ns: float) -> LockResult:
    """Run the lock testbench on a table file."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compiled_testbench(folder)
    result = folder / "lock.result"
    log = folder / "lock.log"
    result.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+table={table}", f"+result={result}",
                          f"+tau={settle_tau_ns:g}"], capture_output=True, text=True)
    output = run.stdout + run.stderr
    log.write_text(output)
    if run.returncode != 0 or "FATAL" in output:
        lines = [line.strip() for line in output.splitlines() if "FATAL" in line]
        detail = lines[0] if lines else f"exit code {run.returncode}"
        raise bench.BenchError(f"lock testbench failed: {detail} (log {log})")
    if not result.exists():
        raise bench.BenchError(f"lock testbench wrote no result (log {log})")
    return parse_result(result.read_text())


def simulate_lock(freq_ghz: list[float], folder: Path, settle_tau_ns: float) -> LockResult:
    """Calibrate the logic around a ring of this table, from reset release."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "ring_table.txt"
    write_table(freq_ghz, table)
    return run_testbench(table, folder, settle_tau_ns)


def run() -> None:
    corner = bench.Corner.from_environment()
    bench.say(f"lock at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # ring table from the model
    from seldro.model_bench import corner_frequencies

    freq_ghz = [float(freq) for freq in corner_frequencies(corner)]
    check_table(freq_ghz)
    bench.say(f"model table from {freq_ghz[0]:.4f} GHz at code 0 to {freq_ghz[-1]:.4f} GHz at code 31")

    # logic around the ring model
    result = simulate_lock(freq_ghz, corner.folder, SETTLE_TAU_NS)
    if result.locked:
        bench.say(f"lock after {result.lock_time_us:.3f} us at code {result.final_code}")
        bench.figure("lock_time_us", result.lock_time_us)
    else:
        bench.say(f"lock stayed low at code {result.final_code}, and no lock time is printed")
    bench.figure("locked", int(result.locked))
    bench.figure("final_code", result.final_code)
    bench.figure("final_count", result.final_count)
    bench.figure("final_freq_ghz", freq_ghz[result.final_code])


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
