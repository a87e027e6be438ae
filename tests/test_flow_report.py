# Flow report reader tests

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from seldro import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow" / "work"

KNOWN_FIGURES = [
    "violations = 3",
    "setup_slack_ns = 0.0907",
    "hold_slack_ns = 0.1287",
    "area_um2 = 2199.6",
    "cells = 200",
]


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "work"
    shutil.copytree(CASE, copy)
    return copy


def paths(work):
    return flow_report.report_paths(work)


def figure_lines(text):
    return [line for line in text.splitlines() if "=" in line]


def run_reader(work, capsys):
    status = flow_report.main(["flow_report", str(work)])
    out = capsys.readouterr().out
    return status, figure_lines(out)


def rewrite_slack(work, edit):
    path = paths(work)["slack"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


def rewrite_metrics(work, name, edit):
    path = paths(work)[name]
    metrics = json.loads(path.read_text())
    edit(metrics)
    path.write_text(json.dumps(metrics, indent=1))


def assert_fails(work, capsys):
    status, figures = run_reader(work, capsys)
    assert status != 0
    assert figures == []


# Known reports
def test_known_reports_give_known_figures(work, capsys):
    print("case reports: 2 routing violations, 1 antenna net, worst setup at slow, worst hold at fast")
    status, figures = run_reader(work, capsys)
    assert status == 0
    assert figures == KNOWN_FIGURES


def test_slack_lines_in_reverse_order_give_the_same_figures(work, capsys):
    print("slack report read bottom to top")
    rewrite_slack(work, lambda lines: list(reversed(lines)))
    status, figures = run_reader(work, capsys)
    assert status == 0
    assert figures == KNOWN_FIGURES


def test_worst_is_taken_whichever_corner_holds_it(work, capsys):
    print("setup and hold worst cases moved to the other corner")

    def swap_corners(lines):
        swapped = []
        for line in lines:
            corner, rest = line.split(" ", 1)
            swapped.append(("fast" if corner == "slow" else "slow") + " " + rest)
        return swapped

    rewrite_slack(work, swap_corners)
    status, figures = run_reader(work, capsys)
    assert status == 0
    assert figures == KNOWN_FIGURES


def test_negative_slack_is_rounded_toward_the_miss(work, capsys):
    print("a setup slack 0.04 ps under zero")
    rewrite_slack(work, lambda lines: [line.replace("slow div4 setup 0.090700", "slow div4 setup -0.000040")
                                       for line in lines])
    rewrite_metrics(work, "finish", lambda metrics: metrics.update({"finish__timing__setup__ws": -0.00004}))
    status, figures = run_reader(work, capsys)
    assert status == 0
    assert "setup_slack_ns = -0.0001" in figures


def test_violations_add_routing_and_antenna_counts(work, capsys):
    print("5 routing violations and 4 antenna nets")
    rewrite_metrics(work, "route", lambda metrics: metrics.update({
        "detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 4}))
    status, figures = run_reader(work, capsys)
    assert status == 0
    assert "violations = 9" in figures


# Missing reports and sections
@pytest.mark.parametrize("name", ["route", "finish", "slack"])
def test_missing_report_fails(work, capsys, name):
    print(f"{name} report removed")
    paths(work)[name].unlink()
    assert_fails(work, capsys)


def test_missing_corner_fails(work, capsys):
    print("no hold line for div4 at fast")
    rewrite_slack(work, lambda lines: [line for line in lines if line != "fast div4 hold 0.204300"])
    assert_fails(work, capsys)


def test_untimed_clock_fails(work, capsys):
    print("no setup path timed to div4 at slow")
    rewrite_slack(work, lambda lines: [line.replace("slow div4 setup 0.090700", "slow div4 setup none")
                                       for line in lines])
    assert_fails(work, capsys)


@pytest.mark.parametrize("name, key", [
    ("route", "detailedroute__route__drc_errors"),
    ("route", "detailedroute__antenna__violating__nets"),
    ("finish", "finish__timing__hold__ws"),
    ("finish", "finish__design__instance__count"),
])
def test_missing_metric_fails(work, capsys, name, key):
    print(f"{key} removed")
    rewrite_metrics(work, name, lambda metrics: metrics.pop(key))
    assert_fails(work, capsys)


def test_empty_slack_report_fails(work, capsys):
    print("empty slack report")
    paths(work)["slack"].write_text("")
    assert_fails(work, capsys)


# Garbled numbers
def test_garbled_slack_fails(work, capsys):
    print("slack 0.09O7 with a letter O")
    rewrite_slack(work, lambda lines: [line.replace("0.090700", "0.09O7") for line in lines])
    assert_fails(work, capsys)


@pytest.mark.parametrize("value", ["N/A", None, 1.5, -1, True])
def test_garbled_violation_count_fails(work, capsys, value):
    print(f"routing violations given as {value!r}")
    rewrite_metrics(work, "route", lambda metrics: metrics.update({"detailedroute__route__drc_errors": value}))
    assert_fails(work, capsys)


def test_nan_area_fails(work, capsys):
    print("sequential cell area given as NaN")
    path = paths(work)["finish"]
    text = path.read_text().replace('"finish__design__instance__area__class:sequential_cell": 953.414',
                                    '"finish__design__instance__area__class:sequential_cell": NaN')
    path.write_text(text)
    assert_fails(work, capsys)


def test_truncated_json_fails(work, capsys):
    print("route metrics cut short")
    path = paths(work)["route"]
    path.write_text(path.read_text()[:60])
    assert_fails(work, capsys)


# Consistency with the flow's own worst slack
def test_slack_disagreeing_with_the_flow_fails(work, capsys):
    print("the flow's worst setup slack is lower than any in the slack report")
    rewrite_metrics(work, "finish", lambda metrics: metrics.update({"finish__timing__setup__ws": -0.2}))
    assert_fails(work, capsys)


def test_cell_classes_not_adding_up_fail(work, capsys):
    print("one more cell placed than the classes list")
    rewrite_metrics(work, "finish", lambda metrics: metrics.update({"finish__design__instance__count": 253}))
    assert_fails(work, capsys)


# Command line
def test_command_fails_without_figures_on_an_empty_folder(tmp_path):
    print("python3 -m seldro.flow_report on an empty folder")
    run = subprocess.run([sys.executable, "-m", "seldro.flow_report", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert figure_lines(run.stdout) == []
    assert "can't be read" in run.stderr
