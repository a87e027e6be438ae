# Lock bench tests

from pathlib import Path

import pytest

from seldro.bench import BenchError
from seldro.lock import parse_result, run_testbench, simulate_lock

CASES = Path(__file__).resolve().parent / "cases" / "lock"

# reference cycles of 20 ns in which one window reads this many div4 edges
WINDOW_NS = 16 * 20.0


def exact_freq(counts):
    return 4.0 * counts / WINDOW_NS


# One compiled testbench serves every run of this module
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("lock")


def test_counted_table_locks_at_known_code(folder):
    print("ring at 60 + code counts, instant settling")
    result = simulate_lock([exact_freq(60 + code) for code in range(32)], folder, 0.0)
    assert result.locked
    assert result.final_code == 19
    assert result.final_count == 79
    assert result.decisions == 5
    # 110 cycles after the first synchroniser edge, 19 ns after release
    assert result.lock_time_us == pytest.approx(2.219, abs=1e-6)


def test_linear_table_locks_below_target(folder):
    print("ring at 0.75 GHz times (24 + code) / 24, 5 ns settling")
    result = simulate_lock([0.75 * (24 + code) / 24 for code in range(32)], folder, 5.0)
    assert result.locked
    assert result.final_code == 7
    assert result.final_count in (77, 78)


def test_count_comes_from_kept_trial_when_bit0_clears(folder):
    print("ring at 71 + code counts: code 9 reads 80, so code 8 keeps its earlier count")
    result = simulate_lock([exact_freq(71 + code) for code in range(32)], folder, 0.0)
    assert result.locked
    assert result.final_code == 8
    assert result.final_count == 79


def test_code_0_path_takes_one_more_window(folder):
    print("ring in band at code 0 and too fast above it")
    table = [exact_freq(76)] + [exact_freq(80)] * 31
    result = simulate_lock(table, folder, 0.0)
    assert result.locked
    assert result.final_code == 0
    assert result.final_count == 76
    assert result.decisions == 6
    assert result.lock_time_us == pytest.approx(2.639, abs=1e-6)


def test_slow_ring_leaves_lock_low(folder):
    print("ring at 0.5 GHz at every code")
    result = simulate_lock([0.5] * 32, folder, 5.0)
    assert not result.locked
    assert result.lock_time_us is None
    assert result.final_code == 31
    assert result.final_count == 40


def test_commented_table_file_is_read(folder):
    print("table file with comment lines and a blank line")
    result = run_testbench(CASES / "commented.txt", folder, 0.0)
    assert result.locked
    assert (result.final_code, result.final_count) == (19, 79)


def test_missing_table_fails(folder):
    print("table file that does not exist")
    with pytest.raises(BenchError, match="cannot open"):
        run_testbench(CASES / "absent.txt", folder, 5.0)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 8 is not"),
    ("short.txt", "31 rows"),
    ("long.txt", "more than 32 rows"),
    ("out_of_order.txt", "gives code 4 where code 3 is due"),
])
def test_bad_table_fails(folder, name, message):
    print(f"bad table file {name}")
    with pytest.raises(BenchError, match=message):
        run_testbench(CASES / name, folder, 5.0)
    assert not (folder / "lock.result").exists()


@pytest.mark.parametrize("table", [[0.9] * 31, [0.9] * 33, [0.9] * 31 + [float("nan")], [-0.1] + [0.9] * 31])
def test_bad_frequency_list_fails(folder, table):
    print(f"frequency list of {len(table)} values")
    with pytest.raises(BenchError):
        simulate_lock(table, folder, 5.0)


GOOD_RESULT = "locked 1\nlock_time_us 2.219000\nfinal_code 19\nfinal_count 79\ndecisions 5\n"


def test_result_is_parsed():
    print("well-formed result")
    result = parse_result(GOOD_RESULT)
    assert result.locked and result.lock_time_us == pytest.approx(2.219)
    assert (result.final_code, result.final_count, result.decisions) == (19, 79, 5)


@pytest.mark.parametrize("text", [
    "",
    GOOD_RESULT.replace("final_count 79\n", ""),
    GOOD_RESULT.replace("lock_time_us 2.219000\n", ""),
    GOOD_RESULT.replace("locked 1", "locked 0"),
    GOOD_RESULT.replace("locked 1", "locked yes"),
    GOOD_RESULT.replace("final_code 19", "final_code 1x"),
    GOOD_RESULT.replace("final_code 19", "final_code 32"),
    GOOD_RESULT + "final_code 19\n",
    GOOD_RESULT + "lock 1\n",
    GOOD_RESULT.replace("2.219000", "nan"),
])
def test_garbled_result_fails(text):
    print("garbled result")
    with pytest.raises(BenchError):
        parse_result(text)
