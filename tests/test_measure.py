# Phase measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seldro.measure import (
    Waveform,
    transition_times,
    MeasureError,
    find_edges,
    measure,
    measure_file,
    parse_wrdata,
    read_wrdata,
    worst,
)

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
VDD = 1.8

# Interpolating the raised-cosine edges costs at most about 0.05 ps
ACCURACY = 0.2 * PS


@pytest.fixture
def case(measure_cases):
    return lambda name: measure_cases / name


def expected_intervals(period, index, changes):
    intervals = np.full(10, period / 10)
    for offset, change in enumerate(changes):
        intervals[index + offset] += change
    return intervals


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "seldro.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# known period and skew

@pytest.mark.parametrize("name, period, index, changes", [
    ("clock_1000ps_skew2.txt", 1000 * PS, 2, (7 * PS, -4 * PS, -3 * PS)),
    ("clock_1000ps_skew7.txt", 1000 * PS, 7, (7 * PS, -4 * PS, -3 * PS)),
    ("clock_1250ps_skew5.txt", 1250 * PS, 5, (-7 * PS, 4 * PS, 3 * PS)),
])
def test_recovers_period_and_skew(name, period, index, changes, case):
    result = measure_file(case(name), VDD)
    want = expected_intervals(period, index, changes)
    print(f"{name}: {result.frequency * 1e-9:.6f} GHz, worst interval {result.worst_index} "
          f"at {result.worst_deviation / PS:+.3f} ps")

    assert result.periods == 6
    assert result.period == pytest.approx(period, abs=ACCURACY / 10)
    assert result.frequency == pytest.approx(1 / period, rel=1e-4)
    assert np.max(np.abs(np.array(result.intervals) - want)) < ACCURACY
    assert result.worst_index == index
    assert result.worst_deviation == pytest.approx(changes[0], abs=ACCURACY)
    assert result.interval_error == pytest.approx(abs(changes[0]), abs=ACCURACY)
    assert result.deviations[index] == pytest.approx(changes[0], abs=ACCURACY)


def test_phase_names_match_hierarchy_and_case(case):
    waveform = read_wrdata(case("clock_1250ps_skew5.txt"))
    assert waveform.names == ("ph0", "ph1", "ph2", "ph3", "ph4")
    edges = [find_edges(waveform.time, voltage, VDD)[0][0] for voltage in waveform.voltages]
    print("first rising edges (ps):", [round(t / PS, 2) for t in edges])

    # ph0, ph2, ph4 rise in slots 0, 2, 4 and ph1, ph3 in slots 6, 8, with slot 6 moved by -7 ps
    assert np.allclose(np.array(edges) / PS, [250, 993, 500, 1250, 750], atol=0.2)


def test_periods_option_uses_last_periods(case):
    result = measure_file(case("clock_1000ps_skew2.txt"), VDD, periods=4)
    assert result.periods == 4
    assert result.worst_index == 2
    with pytest.raises(MeasureError, match="7 periods requested"):
        measure_file(case("clock_1000ps_skew2.txt"), VDD, periods=7)


# worst value

@pytest.mark.parametrize("values, index, value", [
    ([1.0, -7.5, 7.0], 1, -7.5),
    ([7.0, -7.5, 1.0], 1, -7.5),
    ([-7.5, 7.0, 1.0], 0, -7.5),
    ([1.0, 7.0, -7.5], 2, -7.5),
    ([-3.0, 8.0, -7.9], 1, 8.0),
    ([-7.9, 8.0, -3.0], 1, 8.0),
    ([0.5], 0, 0.5),
])
def test_worst_keeps_sign_in_any_order(values, index, value):
    assert worst(values) == (index, value)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_same_skew_at_two_positions(case):
    early = measure_file(case("clock_1000ps_skew2.txt"), VDD)
    late = measure_file(case("clock_1000ps_skew7.txt"), VDD)
    print(f"skew at 2: worst {early.worst_index}, skew at 7: worst {late.worst_index}")
    assert (early.worst_index, late.worst_index) == (2, 7)
    assert early.interval_error == pytest.approx(late.interval_error, abs=0.01 * PS)
    assert early.worst_deviation > 0 and late.worst_deviation > 0


# doubled period

def test_doubled_period_reads_half_frequency(case):
    result = measure_file(case("clock_2000ps.txt"), VDD)
    print(f"clock_2000ps: {result.frequency * 1e-9:.6f} GHz")
    assert result.frequency == pytest.approx(0.5e9, rel=1e-4)
    assert result.period == pytest.approx(2000 * PS, abs=ACCURACY)
    assert np.allclose(result.intervals, 200 * PS, atol=ACCURACY)
    assert result.interval_error < ACCURACY


def test_period_doubling_midway_fails(case):
    with pytest.raises(MeasureError, match="period [4-6] is 2000.0 ps"):
        measure_file(case("period_doubles.txt"), VDD)


def test_start_skips_settling(case):
    with pytest.raises(MeasureError, match="period 1 is 1600.0 ps"):
        measure_file(case("settling.txt"), VDD)

    # the steady clock starts at 0.25 + 2 * 1.6 = 3.45 ns
    result = measure_file(case("settling.txt"), VDD, start=3.4e-9)
    assert result.periods == 6
    assert result.period == pytest.approx(1000 * PS, abs=ACCURACY)

    result = measure_file(case("settling.txt"), VDD, periods=5)
    assert result.period == pytest.approx(1000 * PS, abs=ACCURACY)


# edge order

def test_swapped_phases_fail_order(case):
    with pytest.raises(MeasureError, match=r"period 0 .*slot 1: expected ph1 fall, found ph2 fall"):
        measure_file(case("swapped_ph1_ph2.txt"), VDD)


def test_swapped_file_passes_in_its_own_order(case):
    result = measure_file(case("swapped_ph1_ph2.txt"), VDD, phases=("ph0", "ph2", "ph1", "ph3", "ph4"))
    assert result.period == pytest.approx(1000 * PS, abs=ACCURACY)


def test_half_rate_phase_fails_order(case):
    with pytest.raises(MeasureError, match="slot 3: expected ph3 fall, found ph4 rise"):
        measure_file(case("half_rate_ph3.txt"), VDD)


def test_extra_pulse_fails_order(case):
    with pytest.raises(MeasureError, match="period 2 .*slot 5: expected ph0 fall, found ph2 fall"):
        measure_file(case("extra_pulse_ph2.txt"), VDD)


def test_glitch_inside_band_is_ignored(case):
    result = measure_file(case("glitch_ph2.txt"), VDD)
    assert result.periods == 5
    assert result.interval_error < ACCURACY

    # the dip crosses vdd/2, so without hysteresis it is two extra edges
    with pytest.raises(MeasureError, match="period 2 .*found ph2 fall"):
        measure_file(case("glitch_ph2.txt"), VDD, hysteresis=0.01)


# truncated and damaged files

def test_truncated_after_one_and_a_half_periods(case):
    with pytest.raises(MeasureError, match="1 whole period after 0 s, at least 3 needed"):
        measure_file(case("truncated_1p5.txt"), VDD)


@pytest.mark.parametrize("name", ["cut_midline.txt", "cut_midnumber.txt"])
def test_file_cut_midline(name, case):
    with pytest.raises(MeasureError, match="last line is incomplete"):
        measure_file(case(name), VDD)


def test_missing_file(case):
    with pytest.raises(MeasureError, match="no such file"):
        measure_file(case("no_such_case.txt"), VDD)


def test_empty_files(tmp_path, case):
    blank = tmp_path / "blank.txt"
    blank.write_text("")
    for path in (blank, case("comment_only.txt")):
        with pytest.raises(MeasureError, match="file is empty"):
            measure_file(path, VDD)
    with pytest.raises(MeasureError, match="no data rows"):
        measure_file(case("header_only.txt"), VDD)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 202 is not numeric"),
    ("nan_value.txt", "line 152 holds a non-finite value"),
    ("time_backwards.txt", "time does not increase at line 103"),
    ("missing_ph3.txt", "no column named ph3"),
    ("headerless.txt", "no column names, give column indices"),
])
def test_damaged_file_fails(name, message, case):
    with pytest.raises(MeasureError, match=message):
        measure_file(case(name), VDD)


def test_repeated_time_point_is_accepted(tmp_path, case):
    print("rows repeated at one time, as ngspice writes at an event")
    lines = case("clock_1000ps_skew2.txt").read_text().splitlines(keepends=True)
    body = [line for line in lines if line.strip() and not line.startswith(("#", "*"))]
    header, rows = body[0], body[1:]
    doubled = [header] + rows[:200] + [rows[199]] + rows[200:400] + [rows[399]] + rows[400:]
    path = tmp_path / "repeated.txt"
    path.write_text("".join(doubled))
    plain = measure_file(case("clock_1000ps_skew2.txt"), VDD)
    repeated = measure_file(path, VDD)
    assert repeated.intervals == pytest.approx(plain.intervals, abs=0.01 * PS)
    assert repeated.period == pytest.approx(plain.period, abs=0.01 * PS)


def test_headerless_file_with_column_indices(case):
    result = measure_file(case("headerless.txt"), VDD, columns=(1, 2, 3, 4, 5))
    assert result.periods == 4
    assert result.period == pytest.approx(1000 * PS, abs=ACCURACY)


def test_header_problems():
    row = "1e-9 0 0 0 0 0\n"
    with pytest.raises(MeasureError, match="expected time"):
        parse_wrdata("v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) time\n" + row)
    with pytest.raises(MeasureError, match="more than one time column"):
        parse_wrdata("time v(ph0) time v(ph1) v(ph2) v(ph3) v(ph4)\n" + row)
    with pytest.raises(MeasureError, match="ambiguous"):
        parse_wrdata("time v(xa.ph0) v(xb.ph0) v(ph1) v(ph2) v(ph3) v(ph4)\n1e-9 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="line 2 has 5 columns"):
        parse_wrdata("time ph0 ph1 ph2 ph3 ph4\n1e-9 0 0 0 0\n")
    with pytest.raises(MeasureError, match="column 6 is out of range"):
        parse_wrdata(row, columns=(1, 2, 3, 4, 6))

    # a full hierarchical name picks one of two leaves
    waveform = parse_wrdata("time v(xa.ph0) v(xb.ph0) ph1 ph2 ph3 ph4\n1e-9 1 2 3 4 5 6\n",
                            phases=("xb.ph0", "ph1", "ph2", "ph3", "ph4"))
    assert waveform.voltages[:, 0].tolist() == [2, 3, 4, 5, 6]


def test_dead_ring_fails():
    time = np.linspace(0, 10e-9, 101)
    waveform = parse_wrdata("time ph0 ph1 ph2 ph3 ph4\n" + "".join(
        f"{t:.6e} 0 1.8 0 1.8 0\n" for t in time))
    with pytest.raises(MeasureError, match="0 whole periods"):
        measure(waveform, VDD)


# edge finder

def test_edge_interpolation_and_hysteresis():
    time = np.array([0, 10, 20, 30, 40, 50, 60, 70]) * PS
    voltage = np.array([0, 0.5, 0.95, 0.88, 1.2, 1.8, 0.3, 0.0])
    rising, falling = find_edges(time, voltage, VDD)
    print("rising", rising / PS, "falling", falling / PS)

    # the rising edge is the last crossing, between 30 and 40 ps
    assert rising / PS == pytest.approx([30 + 10 * 0.02 / 0.32])
    assert falling / PS == pytest.approx([50 + 10 * 0.9 / 1.5])


# command line

def test_cli_prints_figures(case):
    run = run_cli(case("clock_1250ps_skew5.txt"), "--vdd", VDD, "--start", "1e-9", "--prefix", "tt")
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    figures = parse_figures(run.stdout)
    assert figures["tt_freq_ghz"] == pytest.approx(0.8, rel=1e-4)
    assert figures["tt_period_ps"] == pytest.approx(1250, abs=0.2)
    assert figures["tt_interval_error_ps"] == pytest.approx(7, abs=0.2)
    assert figures["tt_worst_deviation_ps"] == pytest.approx(-7, abs=0.2)
    assert figures["tt_worst_interval"] == 5
    assert figures["tt_edges_in_order"] == 1
    assert figures["tt_periods"] == 5
    assert figures["tt_interval6_ps"] == pytest.approx(129, abs=0.2)
    assert len(figures) == 17


def test_cli_without_prefix(case):
    run = run_cli(case("clock_1000ps_skew2.txt"), "--vdd", VDD)
    figures = parse_figures(run.stdout)
    assert figures["freq_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["interval2_ps"] == pytest.approx(107, abs=0.2)


@pytest.mark.parametrize("args", [
    ("swapped_ph1_ph2.txt", "--vdd", VDD),
    ("cut_midline.txt", "--vdd", VDD),
    ("no_such_case.txt", "--vdd", VDD),
    ("period_doubles.txt", "--vdd", VDD, "--prefix", "tt"),
    ("clock_1000ps_skew2.txt", "--vdd", VDD, "--phases", "ph0,ph1"),
    ("clock_1000ps_skew2.txt",),
])
def test_cli_error_prints_no_figures(args, case):
    run = run_cli(case(args[0]), *args[1:])
    print(run.stderr.strip())
    assert run.returncode == 2
    assert "=" not in run.stdout
    assert run.stderr.strip()


# generated cases

def test_generator_repeats_exactly(tmp_path, make_measure_cases):
    first = make_measure_cases(tmp_path / "first")
    second = make_measure_cases(tmp_path / "second")
    names = sorted(path.name for path in first.iterdir())
    print(f"{len(names)} waveform files generated twice")
    assert names
    assert names == sorted(path.name for path in second.iterdir())
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


# read level away from half the supply

def ramp_ring(period, rise, fall, periods=8, step=1 * PS):
    """Five phases with linear edges whose mid-supply crossings sit exactly T/10 apart."""
    end = (periods + 1) * period
    time = np.arange(0, end, step)
    voltages = []
    for phase in range(5):
        points_t, points_v = [0.0], []
        up_first = phase % 2 == 0
        points_v.append(0.0 if up_first else VDD)
        for cycle in range(periods + 1):
            for slot in (phase, phase + 5):
                centre = 0.2 * period + cycle * period + slot * period / 10
                rising = slot % 2 == 0
                width = rise if rising else fall
                low, high = (0.0, VDD) if rising else (VDD, 0.0)
                points_t += [centre - width / 2, centre + width / 2]
                points_v += [low, high]
        voltages.append(np.interp(time, points_t, points_v))
    return Waveform(time, np.array(voltages), ("ph0", "ph1", "ph2", "ph3", "ph4"))


@pytest.mark.parametrize("level", [0.4, 0.6, 0.5])
def test_read_level_moves_rise_to_fall_intervals(level):
    # A rising edge read below mid-supply comes early and a falling edge late.
    period, rise, fall = 1000 * PS, 200 * PS, 100 * PS
    result = measure(ramp_ring(period, rise, fall), VDD, start=0.5 * period, level=level)
    shift = (0.5 - level) * (rise + fall)
    want = np.array([period / 10 + (shift if slot % 2 == 0 else -shift) for slot in range(10)])
    print(f"level {level}: intervals {[round(x / PS, 2) for x in result.intervals]}")
    assert result.period == pytest.approx(period, rel=1e-6)
    assert np.max(np.abs(np.array(result.intervals) - want)) < ACCURACY
    assert result.interval_error == pytest.approx(abs(shift), abs=ACCURACY)


def test_read_level_out_of_range_fails():
    with pytest.raises(MeasureError):
        measure(ramp_ring(1000 * PS, 200 * PS, 100 * PS), VDD, level=0.95)


def test_transition_times_of_linear_edges():
    rise, fall = transition_times(ramp_ring(1000 * PS, 200 * PS, 100 * PS), VDD, start=0.5e-9)
    print(f"rise {rise / PS:.2f} ps, fall {fall / PS:.2f} ps")
    assert rise == pytest.approx(160 * PS, abs=ACCURACY)
    assert fall == pytest.approx(80 * PS, abs=ACCURACY)


def test_transition_times_of_a_flat_waveform_fail():
    flat = ramp_ring(1000 * PS, 200 * PS, 100 * PS)
    flat = Waveform(flat.time, np.full_like(flat.voltages, 0.5 * VDD), flat.names)
    with pytest.raises(MeasureError):
        transition_times(flat, VDD)
