# Test setup

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

MEASURE_GENERATOR = ROOT / "tests" / "cases" / "measure" / "make_cases.py"


@pytest.fixture(scope="session")
def make_measure_cases():
    def make(directory):
        run = subprocess.run([sys.executable, str(MEASURE_GENERATOR), "--output", str(directory)],
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0:
            pytest.fail(f"make_cases.py failed:\n{run.stderr}")
        return directory

    return make


# Write the measurement waveforms once per session
@pytest.fixture(scope="session")
def measure_cases(tmp_path_factory, make_measure_cases):
    return make_measure_cases(tmp_path_factory.mktemp("measure"))
