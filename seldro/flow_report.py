# Figures from the logic flow's final reports

from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "seldro_cal"
VARIANT = "base"
CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "div4")
CHECKS = ("setup", "hold")

# Cells without a logic function, left out of the area and the count
PHYSICAL_CLASSES = ("fill_cell", "tap_cell", "endcap_cell", "antenna_cell")

# Slack by corner and clock must agree with the flow's own worst slack
# to within the rounding of both reports.
AGREEMENT_NS = 0.001


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class FlowFigures:
    drc_errors: int
    antenna_nets: int
    slack: dict[tuple[str, str, str], float]
    area_um2: float
    cells: int

    @property
    def violations(self) -> int:
        return self.drc_errors + self.antenna_nets

    def worst(self, check: str) -> float:
        return min(value for (_, _, kind), value in self.slack.items() if kind == check)


def report_paths(work: Path) -> dict[str, Path]:
    part = Path(PLATFORM) / DESIGN / VARIANT
    return {
        "route": work / "logs" / part / "5_2_route.json",
        "finish": work / "logs" / part / "6_report.json",
        "slack": work / "reports" / part / "6_corner_slack.rpt",
    }


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path} can't be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path} is not text") from None


def read_metrics(path: Path) -> dict:
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no table of metrics")
    return metrics


def number(metrics: dict, key: str, path: Path) -> float:
    if key not in metrics:
        raise ReportError(f"{path.name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path.name}: {key} is not a number ({value!r})")
    return float(value)


def count(metrics: dict, key: str, path: Path) -> int:
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path.name}: {key} is not a count ({value!r})")
    return int(value)


def parse_slack(text: str, path: Path) -> dict[tuple[str, str, str], float]:
    slack = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ReportError(f"{path.name} line {line_number} is not 'corner clock check slack': {line.strip()}")
        corner, clock, check, value = fields
        if corner not in CORNERS or clock not in CLOCKS or check not in CHECKS:
            raise ReportError(f"{path.name} line {line_number} names an unknown corner, clock or check: {line.strip()}")
        if value == "none":
            raise ReportError(f"{path.name}: no {check} path is timed to {clock} at {corner}")
        try:
            slack_ns = float(value)
        except ValueError:
            raise ReportError(f"{path.name} line {line_number}: {value!r} is not a slack") from None
        if not math.isfinite(slack_ns):
            raise ReportError(f"{path.name} line {line_number}: {value!r} is not a slack")
        key = (corner, clock, check)
        if key in slack:
            raise ReportError(f"{path.name} gives {check} at {corner} for {clock} twice")
        slack[key] = slack_ns

    # Check that every corner, clock and check is present
    for corner in CORNERS:
        for clock in CLOCKS:
            for check in CHECKS:
                if (corner, clock, check) not in slack:
                    raise ReportError(f"{path.name} has no {check} slack for {clock} at {corner}")
    return slack


def logic_cells(metrics: dict, path: Path) -> tuple[float, int]:
    prefix_count = "finish__design__instance__count__class:"
    prefix_area = "finish__design__instance__area__class:"
    classes = [key[len(prefix_count):] for key in metrics if key.startswith(prefix_count)]
    if not classes:
        raise ReportError(f"{path.name} has no cell usage by class")

    # Check the classes against the total, fill cells aside
    placed = count(metrics, "finish__design__instance__count", path)
    listed = sum(count(metrics, prefix_count + name, path) for name in classes if name != "fill_cell")
    if listed != placed:
        raise ReportError(f"{path.name}: the cell classes add up to {listed}, not to the {placed} placed")

    logic = [name for name in classes if name not in PHYSICAL_CLASSES]
    area = sum(number(metrics, prefix_area + name, path) for name in logic)
    cells = sum(count(metrics, prefix_count + name, path) for name in logic)
    return area, cells


def read_figures(work: Path) -> FlowFigures:
    paths = report_paths(work)
    route = read_metrics(paths["route"])
    finish = read_metrics(paths["finish"])
    slack = parse_slack(read_text(paths["slack"]), paths["slack"])

    # Count routing and antenna violations after the last detailed route
    drc_errors = count(route, "detailedroute__route__drc_errors", paths["route"])
    antenna_nets = count(route, "detailedroute__antenna__violating__nets", paths["route"])

    area, cells = logic_cells(finish, paths["finish"])
    figures = FlowFigures(drc_errors, antenna_nets, slack, area, cells)

    # Compare with the flow's worst slack over all paths
    for check in CHECKS:
        flow_worst = number(finish, f"finish__timing__{check}__ws", paths["finish"])
        if abs(figures.worst(check) - flow_worst) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack by corner and clock is {figures.worst(check):.4f} ns, "
                              f"but the flow's own is {flow_worst:.4f} ns")
    return figures


def rounded_down(slack: float) -> float:
    # Round toward the miss, so that a slack just under zero never prints as 0.0000
    return math.floor(slack * 1e4 + 1e-6) / 1e4


def main(argv: list[str]) -> int:
    work = Path(argv[1]) if len(argv) > 1 else Path("build/flow")
    try:
        figures = read_figures(work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"flow: {figures.drc_errors} routing violations, {figures.antenna_nets} antenna nets")
    for corner in CORNERS:
        for clock in CLOCKS:
            setup = rounded_down(figures.slack[(corner, clock, "setup")])
            hold = rounded_down(figures.slack[(corner, clock, "hold")])
            print(f"flow: {corner}, {clock}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")

    print(f"violations = {figures.violations}")
    print(f"setup_slack_ns = {rounded_down(figures.worst('setup')):.4f}")
    print(f"hold_slack_ns = {rounded_down(figures.worst('hold')):.4f}")
    print(f"area_um2 = {figures.area_um2:.1f}")
    print(f"cells = {figures.cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
