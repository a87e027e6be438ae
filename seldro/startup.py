# Ring start-up times from the startup deck

from __future__ import annotations

import os
import sys
from pathlib import Path

from seldro import measure

# The run from 1, 0, 0, 0, 1 is read on the ring nodes of the drawn core,
# since the duty loop, never held in that run, stops the buffered phases
# for its first few hundred ns.
RING = tuple(f"xdut.xcore.xphases_r{stage}" for stage in range(5))

RUNS = (
    ("start_code0.txt", 2.0e-9, "code 0 from pd release", measure.PHASES),
    ("start_code31.txt", 2.0e-9, "code 31 from pd release", measure.PHASES),
    ("start_latch.txt", 0.0, "code 16 from 1, 0, 0, 0, 1, ring nodes", RING),
)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        for file, release, label, nodes in RUNS:
            waveform = measure.read_wrdata(folder / file, phases=nodes)
            start = measure.settle_time(waveform, vdd, release=release)
            print(f"{label}: settled after {start * 1e9:.1f} ns", flush=True)
            print(f"start_ns = {start * 1e9:.4g}", flush=True)
    except (measure.MeasureError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
