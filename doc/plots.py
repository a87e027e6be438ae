#!/usr/bin/env python3
# SELDRO datasheet plots and tables

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CONFIGS = ("seldro", "seldro_core")
PLOT_BYTES = 80_000
EDGE_LIMIT_PS = 15.0
INTERVALS = 10
CODES = 32
POWER_BLOCKS = (
    ("DAC", "dac_ua"),
    ("Mirror", "mirror_ua"),
    ("Ring", "ring_ua"),
    ("Five phase buffers", "buffers_ua"),
    ("Divider and its four dummy inputs", "divider_ua"),
    ("Duty loop: reference, amplifier and holds (its legs draw through the buffers)", "loop_ua"),
)

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
MODEL_LINE = re.compile(r"^code (\d+): ring ([0-9.]+) GHz, model ([0-9.]+) GHz, error ([-+]?[0-9.]+) %")
INTERVAL_LINE = re.compile(r"^interval (\d+): ([0-9.]+) ps$")
WHERE = re.compile(r"^([a-z_]+)(?: sample (\d+))?$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class DataError(Exception):
    pass


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def need_file(path):
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not a finite number")
    return value


def figures(path):
    """Every 'name = value' line of a bench log."""
    found = {}
    for line in need_file(path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match[1]] = number(match[2], f"{path}, {match[1]}")
    return found


def short(value):
    return f"{value:.4g}"


# Configuration

def load_config(name):
    """Corners and [[spec]] rows of one configuration and what it includes."""
    corners, specs, seen = [], [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        with open(need_file(ROOT / path), "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        specs.extend(data.get("spec", []))

    read(f"signoff/{name}.toml")
    if not corners:
        raise DataError(f"signoff/{name}.toml and its includes name no corner")
    return corners, specs


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{short(low)} to {short(high)}{unit}"
    elif low is not None:
        text = f"at least {short(low)}{unit}"
    elif high is not None:
        text = f"at most {short(high)}{unit}"
    else:
        raise DataError(f"row {spec['name']} has neither min nor max")
    return text + (", stretch" if spec.get("stretch") else "")


def worst(spec, values):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(values)
    return min(values)


# Results table

def read_values(run, name, corners, specs):
    """Rows of one configuration's values.csv, by row and corner."""
    path = need_file(run / name / "spec" / "values.csv")
    by_name = {spec["name"]: spec for spec in specs}
    table = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, start=2):
            place = f"{path}, line {line}"
            if len(fields) != 5:
                raise DataError(f"{place}: {len(fields)} fields, 5 expected")
            row, where, text, unit, netlist = fields
            if row not in by_name:
                raise DataError(f"{place}: row {row} is not a [[spec]] row of signoff/{name}.toml")
            match = WHERE.match(where)
            if not match or match[1] not in corners:
                raise DataError(f"{place}: cannot read where '{where}'")
            if not text:
                raise DataError(f"{place}: row {row} at {where} has no value")
            if unit != by_name[row].get("unit", ""):
                raise DataError(f"{place}: unit '{unit}' against '{by_name[row].get('unit', '')}' in the limits")
            entry = table.setdefault(row, {}).setdefault(match[1], {"values": [], "samples": set(), "netlists": set()})
            entry["values"].append(number(text, place))
            entry["netlists"].add(netlist)
            if match[2]:
                entry["samples"].add(int(match[2]))
    return table


def results_rows(run):
    rows, missing, columns, samples = [], [], [], {}
    for name in CONFIGS:
        corners, specs = load_config(name)
        columns.extend(corner for corner in corners if corner not in columns)
        table = read_values(run, name, corners, specs)
        for spec in specs:
            if "figure" not in spec:
                raise DataError(f"signoff/{name}.toml: row {spec.get('name')} has no figure")
            bench = spec["figure"].split(".")[0]
            for corner, entry in table.get(spec["name"], {}).items():
                samples.setdefault((name, bench, corner), set()).update(entry["samples"])
        count = sum(len(measured) for measured in table.values())
        progress(f"{name}: {len(specs)} [[spec]] row{'' if len(specs) == 1 else 's'}, values at {count} row corners")
        for spec in specs:
            wanted = spec.get("corners", corners)
            measured = table.get(spec["name"], {})
            absent = [corner for corner in wanted if corner not in measured]
            if absent:
                missing.append(f"{name}:{spec['name']} at {', '.join(absent)}")
                continue
            extra = [corner for corner in measured if corner not in wanted]
            if extra:
                raise DataError(f"{name}: row {spec['name']} has values at {', '.join(extra)}, outside its corners")
            cells = {}
            for corner in wanted:
                entry = measured[corner]
                cell = short(worst(spec, entry["values"]))
                if entry["samples"]:
                    cell += f" ({len(entry['samples'])} samples)"
                elif len(entry["values"]) > 1:
                    cell += f" (worst of {len(entry['values'])})"
                cells[corner] = cell
            netlists = sorted(set().union(*(measured[corner]["netlists"] for corner in wanted)))
            rows.append((name, spec, cells, ", ".join(netlists)))
    if missing:
        raise DataError("rows without a value in the run: " + "; ".join(missing))
    return rows, columns, samples


def results_table(rows, corners):
    lines = ["| Configuration | Row | Quantity | Limit | " + " | ".join(corners) + " | Netlist |",
             "|---" * (len(corners) + 5) + "|"]
    for name, spec, cells, netlist in rows:
        figures_row = " | ".join(cells.get(corner, "") for corner in corners)
        lines.append(f"| {name} | `{spec['name']}` | {spec.get('about', '')} | {limit_text(spec)} "
                     f"| {figures_row} | {netlist} |")
    return lines


# Area table

def area_table(run):
    report = need_file(run / "seldro_core" / "report.json")
    core = json.loads(report.read_text()).get("figures", {}).get("seldro_core.area_um2")
    if core is None:
        raise DataError(f"{report} holds no seldro_core.area_um2")
    flow_logs = sorted((run / "seldro" / "spec" / "flow").glob("*/command.log"))
    if len(flow_logs) != 1:
        raise DataError(f"{run / 'seldro' / 'spec' / 'flow'}: {len(flow_logs)} flow logs, one expected")
    flow = figures(flow_logs[0])
    for key in ("area_um2", "cells"):
        if key not in flow:
            raise DataError(f"{flow_logs[0]} prints no {key}")
    progress(f"areas from {report} and {flow_logs[0]}")
    return ["| Part | Area, um2 | Source |",
            "|---|---|---|",
            f"| Analog core (`seldro_core`), drawn | {core:.0f} | LVS of the drawn cell, signoff/seldro_core.toml |",
            f"| Calibration logic, {flow['cells']:.0f} cells without tap and fill cells | {flow['area_um2']:.0f} "
            "| flow bench, OpenROAD on sky130hd |"]


# Power table

def power_table(folder, run):
    logs = sorted((folder / "spec" / "power_breakdown").glob("*/run.log"))
    if len(logs) != 1:
        raise DataError(f"{folder}: {len(logs)} power_breakdown runs, one expected")
    found = figures(logs[0])
    keys = [key for _, key in POWER_BLOCKS] + ["total_ua", "total_mw", "freq_ghz", "code"]
    absent = [key for key in keys if key not in found]
    if absent:
        raise DataError(f"{logs[0]} prints no {', '.join(absent)}")

    # Check the breakdown against the code that the run calibrates to at tt
    calibrate = run / "seldro" / "spec" / "calibrate" / "tt" / "command.log"
    held = figures(calibrate).get("final_code")
    if held is None:
        raise DataError(f"{calibrate} prints no final_code")
    if held != found["code"]:
        raise DataError(f"{logs[0]} is at code {found['code']:.0f}, but the calibrate bench holds code "
                        f"{held:.0f} at tt; run power_breakdown again with --at code={held:.0f}")

    supply = found["total_mw"] * 1000 / found["total_ua"]
    progress(f"power breakdown from {logs[0]}, code {found['code']:.0f}, ring at {found['freq_ghz']:.3f} GHz")
    lines = [f"Schematic blocks at tt, code {found['code']:.0f}, ring at {found['freq_ghz']:.3f} GHz "
             "(power_breakdown bench):",
             "",
             "| Block | Supply current, uA | Power, uW |",
             "|---|---|---|"]
    for label, key in POWER_BLOCKS:
        lines.append(f"| {label} | {found[key]:.1f} | {found[key] * supply:.0f} |")
    lines.append(f"| Total | {found['total_ua']:.1f} | {found['total_mw'] * 1000:.0f} |")
    return lines


# Plots

def read_model(path):
    codes = {}
    for line in need_file(path).read_text().splitlines():
        if not line.startswith("code "):
            continue
        match = MODEL_LINE.match(line)
        if not match:
            raise DataError(f"{path}: cannot read '{line}'")
        code = int(match[1])
        if code in codes:
            raise DataError(f"{path}: code {code} appears twice")
        codes[code] = (float(match[2]), float(match[3]))
    if sorted(codes) != list(range(CODES)):
        raise DataError(f"{path}: codes {sorted(codes)} read, 0 to {CODES - 1} expected")
    return [codes[code] for code in range(CODES)]


def read_edges(path):
    intervals = {}
    for line in need_file(path).read_text().splitlines():
        if not line.startswith("interval "):
            continue
        match = INTERVAL_LINE.match(line)
        if not match:
            raise DataError(f"{path}: cannot read '{line}'")
        intervals[int(match[1])] = float(match[2])
    if sorted(intervals) != list(range(INTERVALS)):
        raise DataError(f"{path}: intervals {sorted(intervals)} read, 0 to {INTERVALS - 1} expected")
    found = figures(path)
    for key in ("freq_ghz", "interval_error_ps"):
        if key not in found:
            raise DataError(f"{path} prints no {key}")
    tenth = 100.0 / found["freq_ghz"]
    deviations = [intervals[index] - tenth for index in range(INTERVALS)]

    # Intervals are printed to 0.1 ps, so the worst may differ from the figure by that much.
    largest = max(abs(deviation) for deviation in deviations)
    if abs(largest - found["interval_error_ps"]) > 0.15:
        raise DataError(f"{path}: worst interval {largest:.2f} ps from T/10 of {tenth:.2f} ps "
                        f"against interval_error_ps = {found['interval_error_ps']}")
    return deviations, tenth


def save(figure, name):
    # Reduce to a palette, since antialiased lines make a full-colour PNG several times larger
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    path = DOC / name
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    progress(f"wrote {path}, {size // 1000} kB")
    if size > PLOT_BYTES:
        raise DataError(f"{path} is {size} bytes, over {PLOT_BYTES}")


def plot_frequency(run, corners):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    codes = range(CODES)
    for index, corner in enumerate(corners):
        path = run / "seldro" / "spec" / "model" / corner / "command.log"
        if not path.is_file():
            raise DataError(f"{path} is missing: the run holds no model bench at {corner}")
        pairs = read_model(path)
        worst_error = max(abs(model / ring - 1) for ring, model in pairs) * 100
        progress(f"model at {corner}: worst error {worst_error:.2f} %")
        color = f"C{index}"
        axes.plot(codes, [ring for ring, _ in pairs], "o", color=color, markersize=3, label=f"{corner}, transistors")
        axes.plot(codes, [model for _, model in pairs], "-", color=color, linewidth=1, label=f"{corner}, model")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("Frequency, GHz")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, "frequency_vs_code.png")
    pyplot.close(figure)


def plot_edges(run, corners, expected):
    figure, grid = pyplot.subplots(math.ceil(len(corners) / 2), 2, figsize=(6, 4), sharex=True, sharey=True,
                                   squeeze=False)
    folder = run / "seldro" / "spec" / "edges"
    for axes in grid.flat[len(corners):]:
        axes.set_visible(False)
    for axes, corner in zip(grid.flat, corners):
        samples = {}
        for path in folder.glob(f"{corner}_sample_*"):
            match = SAMPLE_FOLDER.match(path.name)
            if match and match[1] == corner:
                samples[int(match[2])] = path / "command.log"
        wanted = expected.get(("seldro", "edges", corner), set())
        if not samples or set(samples) != wanted:
            raise DataError(f"{folder}: {corner} samples {sorted(samples)} found, {sorted(wanted)} in values.csv")
        tenths, largest = [], 0.0
        for sample in sorted(samples):
            deviations, tenth = read_edges(samples[sample])
            tenths.append(tenth)
            largest = max(largest, max(abs(deviation) for deviation in deviations))
            axes.plot(range(INTERVALS), deviations, "-o", color="C0", linewidth=0.5, markersize=2)
        progress(f"edges at {corner}: {len(samples)} samples, T/10 {min(tenths):.1f} to {max(tenths):.1f} ps, "
                 f"worst {largest:.1f} ps")
        axes.axhspan(-EDGE_LIMIT_PS, EDGE_LIMIT_PS, color="0.9", zorder=0)
        axes.axhline(0, color="0.5", linewidth=0.8)
        axes.set_title(f"{corner}, {len(samples)} samples", fontsize=8)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    for axes in grid[-1]:
        axes.set_xlabel("Interval", fontsize=8)
        axes.set_xticks(range(INTERVALS))
    for axes in grid[:, 0]:
        axes.set_ylabel("Interval \u2212 T/10, ps", fontsize=8)
    figure.suptitle(f"Grey band: T/10 \u00b1 {EDGE_LIMIT_PS:g} ps", fontsize=8)
    figure.tight_layout()
    save(figure, "edge_intervals.png")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="SELDRO datasheet plots and tables")
    parser.add_argument("run", type=Path, help="a build/signoff folder holding seldro and seldro_core")
    parser.add_argument("--power", type=Path, help="out folder of a power_breakdown run")
    arguments = parser.parse_args()
    run = arguments.run

    try:
        # Check the run before drawing anything
        if not run.is_dir():
            raise DataError(f"{run} is not a folder")
        progress(f"reading {run}")
        rows, corners, samples = results_rows(run)
        tables = [results_table(rows, corners), area_table(run)]
        if arguments.power:
            tables.append(power_table(arguments.power, run))
        else:
            progress("no --power folder given, so no power table")

        # Draw the plots
        plot_frequency(run, corners)
        plot_edges(run, corners, samples)

        # Print the tables
        print("\n\n".join("\n".join(table) for table in tables))
    except DataError as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
