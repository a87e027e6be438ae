# Ring phase measurement

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASES = ("ph0", "ph1", "ph2", "ph3", "ph4")
SLOTS = 10


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    voltages: np.ndarray
    names: tuple[str, ...]


@dataclass(frozen=True)
class Measurement:
    frequency: float
    period: float
    intervals: tuple[float, ...]
    interval_error: float
    worst_index: int
    worst_deviation: float
    periods: int

    @property
    def deviations(self) -> tuple[float, ...]:
        return tuple(interval - self.period / SLOTS for interval in self.intervals)


def slot_edge(slot: int) -> tuple[int, bool]:
    """Phase index and direction (True for rising) of one slot of a period."""
    return slot % 5, slot % 2 == 0


def edge_name(phase: int, rising: bool, names=PHASES) -> str:
    return f"{names[phase]} {'rise' if rising else 'fall'}"


def worst(values) -> tuple[int, float]:
    """Index and signed value of the entry with the largest magnitude."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def mean_spread(lengths):
    """Each period's distance from the mean period, as a fraction of it."""
    period = float(np.mean(lengths))
    return np.abs(lengths - period) / period


def plural(count: int) -> str:
    return f"{count} whole period" + ("" if count == 1 else "s")


def bare_name(name: str) -> str:
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def match_column(header: list[str], wanted: str) -> int:
    names = [bare_name(name) for name in header]
    wanted = bare_name(wanted)

    # match the full name first, then the last path element
    hits = [i for i, name in enumerate(names) if name == wanted]
    if not hits:
        tails = [name.replace(":", ".").replace("/", ".").rsplit(".", 1)[-1] for name in names]
        hits = [i for i, tail in enumerate(tails) if tail == wanted]
    hits = [i for i in hits if i != 0]

    if not hits:
        raise MeasureError(f"no column named {wanted} in header ({' '.join(header)})")
    if len(hits) > 1:
        found = ", ".join(header[i] for i in hits)
        raise MeasureError(f"column name {wanted} is ambiguous ({found})")
    return hits[0]


def parse_row(line: str, number: int, width: int) -> list[float]:
    tokens = line.split()
    if len(tokens) != width:
        raise MeasureError(f"line {number} has {len(tokens)} columns, expected {width}")
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise MeasureError(f"line {number} is not numeric: {line.strip()[:80]}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"line {number} holds a non-finite value: {line.strip()[:80]}")
    return values


def read_wrdata(path, phases=PHASES, columns=None) -> Waveform:
    """Read an ngspice wrdata table written with wr_singlescale.

    Phases are picked by name from the header line (wr_vecnames), or, for a
    file without a header, by the column indices given in columns. Comment
    lines starting with # or * are allowed ahead of the table only.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    try:
        return parse_wrdata(text, phases, columns)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def parse_wrdata(text: str, phases=PHASES, columns=None) -> Waveform:
    # skip leading comment lines
    lines = text.splitlines()
    numbers = [i + 1 for i, line in enumerate(lines) if line.strip()]
    while numbers and lines[numbers[0] - 1].lstrip().startswith(("#", "*")):
        numbers.pop(0)
    if not numbers:
        raise MeasureError("file is empty")

    # reject a cut file, because ngspice ends every row with a newline
    if not text.endswith("\n"):
        raise MeasureError("last line is incomplete (no newline at end of file)")

    first = lines[numbers[0] - 1]

    # select columns
    if columns is None:
        header = first.split()
        try:
            [float(token) for token in header]
        except ValueError:
            pass
        else:
            raise MeasureError(f"line {numbers[0]} has no column names, give column indices")
        if bare_name(header[0]) != "time":
            raise MeasureError(f"first column is {header[0]}, expected time (set wr_singlescale)")
        if sum(bare_name(name) == "time" for name in header) > 1:
            raise MeasureError("more than one time column (set wr_singlescale)")
        width = len(header)
        picked = [match_column(header, phase) for phase in phases]
        rows = numbers[1:]
    else:
        width = len(first.split())
        picked = [int(column) for column in columns]
        if len(picked) != len(phases):
            raise MeasureError(f"{len(picked)} column indices given for {len(phases)} phases")
        for column in picked:
            if not 0 < column < width:
                raise MeasureError(f"column {column} is out of range (1 to {width - 1})")
        rows = numbers

    if not rows:
        raise MeasureError("no data rows")

    # parse rows
    table = np.array([parse_row(lines[n - 1], n, width) for n in rows])
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"time does not increase at line {rows[bad]}")

    # keep the last sample at each repeated time
    # ngspice writes a time point twice where an XSPICE event falls on it.
    keep = np.append(steps > 0, True)
    table = table[keep]

    return Waveform(table[:, 0].copy(), table[:, picked].T.copy(), tuple(bare_name(phase) for phase in phases))


def find_edges(time, voltage, vdd: float, hysteresis: float | None = None, level: float = 0.5):
    """Rising and falling crossings of level times vdd, linearly interpolated.

    A crossing counts only once the signal has gone past the band of
    +/- hysteresis around that threshold, and the last crossing inside the
    band is taken as the edge time.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not 0.1 <= level <= 0.9:
        raise MeasureError(f"read level must lie between 0.1 and 0.9 of vdd, got {level}")
    if hysteresis is None:
        hysteresis = 0.05 * vdd
    middle = level * vdd

    # classify samples outside the band
    state = np.zeros(voltage.size, dtype=np.int8)
    state[voltage > middle + hysteresis] = 1
    state[voltage < middle - hysteresis] = -1
    settled = np.flatnonzero(state)
    levels = state[settled]
    changes = np.flatnonzero(levels[1:] != levels[:-1]) + 1

    rising, falling = [], []
    for change in changes:
        before, after = settled[change - 1], settled[change]
        segment = voltage[before:after + 1]
        up = levels[change] > 0

        # interpolate from the last sample on the old side of vdd/2
        side = np.flatnonzero(segment <= middle if up else segment >= middle)
        j = before + side[-1]
        v0, v1 = voltage[j], voltage[j + 1]
        t = time[j] + (middle - v0) * (time[j + 1] - time[j]) / (v1 - v0)
        (rising if up else falling).append(t)

    return np.array(rising), np.array(falling)


def measure(waveform: Waveform, vdd: float, start: float = 0.0, periods: int | None = None,
            min_periods: int = 3, tolerance: float = 0.05,
            hysteresis: float | None = None, level: float = 0.5) -> Measurement:
    if len(waveform.voltages) != 5:
        raise MeasureError(f"expected 5 phases, got {len(waveform.voltages)}")
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if hysteresis is not None and not 0 <= hysteresis < min(level, 1 - level) * vdd:
        raise MeasureError(f"hysteresis must lie between 0 and the distance from the read level to a rail, got {hysteresis}")
    if min_periods < 1:
        raise MeasureError(f"min_periods must be at least 1, got {min_periods}")
    if periods is not None and periods < min_periods:
        raise MeasureError(f"{periods} periods requested, at least {min_periods} needed")
    names = waveform.names

    # collect edges after start
    events = []
    for phase, voltage in enumerate(waveform.voltages):
        rising, falling = find_edges(waveform.time, voltage, vdd, hysteresis, level)
        events += [(t, phase, True) for t in rising if t >= start]
        events += [(t, phase, False) for t in falling if t >= start]
    events.sort()

    # split into whole periods at ph0 rising edges
    anchors = [i for i, (_, phase, up) in enumerate(events) if phase == 0 and up]
    available = max(len(anchors) - 1, 0)
    if periods is not None:
        if available < periods:
            raise MeasureError(f"{periods} periods requested, {plural(available)} after {start:g} s")
        anchors = anchors[-periods - 1:]
    count = len(anchors) - 1
    if count < min_periods:
        raise MeasureError(f"{plural(available)} after {start:g} s, at least {min_periods} needed")

    # check edge order in every period
    times = np.empty((count, SLOTS + 1))
    expected = [slot_edge(slot) for slot in range(SLOTS)]
    for p in range(count):
        chunk = events[anchors[p]:anchors[p + 1]]
        found = [(phase, up) for _, phase, up in chunk]
        if found != expected:
            slot = next((k for k, pair in enumerate(zip(found, expected)) if pair[0] != pair[1]),
                        min(len(found), len(expected)))
            listed = ", ".join(edge_name(phase, up, names) for phase, up in found)
            if slot < len(expected):
                want = edge_name(*expected[slot], names)
            else:
                want = f"{names[0]} rise of the next period"
            got = edge_name(*found[slot], names) if slot < len(found) else "no edge"
            raise MeasureError(
                f"edge order broken in period {p} (from {chunk[0][0]:.6g} s), slot {slot}: "
                f"expected {want}, found {got} (period holds {listed})")
        times[p, :SLOTS] = [t for t, _, _ in chunk]
        times[p, SLOTS] = events[anchors[p + 1]][0]

    # check period consistency
    lengths = times[:, SLOTS] - times[:, 0]
    period = float(np.mean(lengths))
    spread = mean_spread(lengths)
    if np.any(spread > tolerance):
        p = int(np.argmax(spread))
        raise MeasureError(
            f"period {p} is {lengths[p] * 1e12:.1f} ps, {spread[p] * 100:.1f}% from the mean "
            f"{period * 1e12:.1f} ps (tolerance {tolerance * 100:g}%)")

    # average edge intervals
    intervals = np.mean(np.diff(times, axis=1), axis=0)
    index, deviation = worst(intervals - period / SLOTS)

    return Measurement(
        frequency=1.0 / period,
        period=period,
        intervals=tuple(float(x) for x in intervals),
        interval_error=abs(deviation),
        worst_index=index,
        worst_deviation=deviation,
        periods=count,
    )


@dataclass(frozen=True)
class DutyErrors:
    split: float
    duty: tuple[float, ...]
    delay: tuple[float, ...]


def phase_slots(phase: int) -> tuple[int, int]:
    """Slots of one phase's rising and falling edges within a period."""
    if phase % 2 == 0:
        return phase, phase + 5
    return phase + 5, phase


def duty_errors(result: Measurement) -> DutyErrors:
    """Each phase's duty and delay error, and the split, from mean intervals.

    A phase's duty error is its high time less T/2, and the split is their
    mean over the five phases, so a split s alternates the intervals as
    T/10 - s and T/10 + s. A phase's delay error is the shift of the centre
    of its high pulse from its place in the ring, less the mean shift.
    """
    if len(result.intervals) != SLOTS:
        raise MeasureError(f"expected {SLOTS} intervals, got {len(result.intervals)}")
    period = result.period
    offsets = np.concatenate(([0.0], np.cumsum(result.intervals)))
    if abs(offsets[-1] - period) > 1e-6 * period:
        raise MeasureError(f"intervals add up to {offsets[-1]:.6g} s, not the period {period:.6g} s")

    duty, centres = [], []
    for phase in range(5):
        rise, fall = phase_slots(phase)
        high = (offsets[fall] - offsets[rise]) % period
        duty.append(high - period / 2)
        centre = offsets[rise] + high / 2 - (rise * period / SLOTS + period / 4)
        centres.append((centre + period / 2) % period - period / 2)

    # only the phases' shifts against each other count
    common = float(np.mean(centres))
    return DutyErrors(
        split=float(np.mean(duty)),
        duty=tuple(float(value) for value in duty),
        delay=tuple(float(value - common) for value in centres),
    )


@dataclass(frozen=True)
class Pulses:
    centre: np.ndarray
    duty_error: np.ndarray
    phase: np.ndarray


def pulse_duty(waveform: Waveform, vdd: float, start: float = 0.0) -> Pulses:
    """Every whole high pulse of every phase: its centre and its duty error.

    A pulse's duty error is its high time less half of the period from its
    rising edge to the next one, both read at half the supply.
    """
    centres, errors, phases = [], [], []
    for phase, voltage in enumerate(waveform.voltages):
        rising, falling = find_edges(waveform.time, voltage, vdd)
        rising = rising[rising >= start]
        for this, following in zip(rising[:-1], rising[1:]):
            fall = falling[(falling > this) & (falling < following)]
            if fall.size != 1:
                raise MeasureError(f"{waveform.names[phase]} has {fall.size} falling edges between "
                                   f"its rising edges at {this:.6g} s and {following:.6g} s")
            high = fall[0] - this
            centres.append(this + high / 2)
            errors.append(high - (following - this) / 2)
            phases.append(phase)
    if not centres:
        raise MeasureError(f"no whole high pulse after {start:g} s")
    order = np.argsort(centres)
    return Pulses(np.array(centres)[order], np.array(errors)[order], np.array(phases)[order])


def transition_times(waveform: Waveform, vdd: float, start: float = 0.0) -> tuple[float, float]:
    """Mean 10 to 90% rise time and 90 to 10% fall time over every phase.

    Each edge is timed from its crossing of one level to the next crossing
    of the other, so a phase must pass cleanly through both levels.
    """
    rises, falls = [], []
    for voltage in waveform.voltages:
        low_up, low_down = find_edges(waveform.time, voltage, vdd, hysteresis=0.02 * vdd, level=0.1)
        high_up, high_down = find_edges(waveform.time, voltage, vdd, hysteresis=0.02 * vdd, level=0.9)
        for first, second, out in ((low_up, high_up, rises), (high_down, low_down, falls)):
            first = first[first >= start]
            for time in first:
                later = second[second > time]
                if later.size:
                    out.append(later[0] - time)
    if not rises or not falls:
        raise MeasureError(f"no whole edges after {start:g} s to time")
    return float(np.mean(rises)), float(np.mean(falls))


def settle_time(waveform: Waveform, vdd: float, release: float, tolerance: float = 0.02,
                tail: int = 5, hysteresis: float | None = None) -> float:
    """Time from release until the ring runs steadily in its fundamental mode.

    The ring has settled at the first ph0 rising edge after which every
    period lies within tolerance of the final period (the median of the last
    tail periods), and from there on every period holds the ten edges in
    ring order.
    """
    if tail < 2:
        raise MeasureError(f"tail must be at least 2, got {tail}")
    rising, _ = find_edges(waveform.time, waveform.voltages[0], vdd, hysteresis)
    rising = rising[rising >= release]
    lengths = np.diff(rising)
    if lengths.size < tail + 1:
        raise MeasureError(f"{plural(lengths.size)} after release at {release:g} s, "
                           f"at least {tail + 1} needed to judge start-up")

    # last period off the final one
    final = float(np.median(lengths[-tail:]))
    off = np.flatnonzero(np.abs(lengths - final) > tolerance * final)
    first = 0 if off.size == 0 else int(off[-1]) + 1
    # measure() holds each period to the mean of those it reads, not to
    # the median of the tail, so a period just inside one bound can lie
    # just outside the other; start later until both agree
    while lengths.size - first >= tail and np.any(mean_spread(lengths[first:]) > tolerance):
        first += 1
    if lengths.size - first < tail:
        raise MeasureError(f"ph0 period still moving {plural(lengths.size - first)} before the end")

    # fundamental mode from there on
    measure(waveform, vdd, start=float(rising[first]), min_periods=tail, tolerance=tolerance,
            hysteresis=hysteresis)
    return float(rising[first] - release)


def measure_file(path, vdd: float, start: float = 0.0, periods: int | None = None,
                 phases=PHASES, columns=None, **options) -> Measurement:
    waveform = read_wrdata(path, phases, columns)
    return measure(waveform, vdd, start=start, periods=periods, **options)


def figures(result: Measurement) -> list[tuple[str, str]]:
    rows = [
        ("freq_ghz", f"{result.frequency * 1e-9:.6f}"),
        ("period_ps", f"{result.period * 1e12:.3f}"),
        ("interval_error_ps", f"{result.interval_error * 1e12:.3f}"),
        ("worst_interval", f"{result.worst_index}"),
        ("worst_deviation_ps", f"{result.worst_deviation * 1e12:.3f}"),
        ("edges_in_order", "1"),
        ("periods", f"{result.periods}"),
    ]
    rows += [(f"interval{i}_ps", f"{x * 1e12:.3f}") for i, x in enumerate(result.intervals)]
    return rows


def name_list(text: str) -> list[str]:
    items = [item.strip() for item in text.split(",")]
    if len(items) != 5 or not all(items):
        raise argparse.ArgumentTypeError(f"expected five comma-separated entries, got {text!r}")
    return items


def index_list(text: str) -> list[int]:
    try:
        return [int(item) for item in name_list(text)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected five column indices, got {text!r}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m seldro.measure",
        description="Frequency and buffered edge intervals of the five ring phases.")
    parser.add_argument("file", help="ngspice wrdata table (wr_singlescale, wr_vecnames)")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts, threshold at vdd/2")
    parser.add_argument("--start", type=float, default=0.0, help="ignore edges before this time (s)")
    parser.add_argument("--periods", type=int, help="use only the last N whole periods")
    parser.add_argument("--min-periods", type=int, default=3, help="fewest whole periods accepted")
    parser.add_argument("--tolerance", type=float, default=0.05,
                        help="largest deviation of one period from the mean (fraction)")
    parser.add_argument("--hysteresis", type=float, help="half-width of the threshold band (V)")
    parser.add_argument("--phases", type=name_list, default=list(PHASES),
                        help="phase column names in ring order")
    parser.add_argument("--columns", type=index_list,
                        help="phase column indices in ring order, for a file without a header")
    parser.add_argument("--prefix", default="", help="prefix for every figure name")
    args = parser.parse_args(argv)

    try:
        result = measure_file(args.file, args.vdd, start=args.start, periods=args.periods,
                              phases=args.phases, columns=args.columns,
                              min_periods=args.min_periods, tolerance=args.tolerance,
                              hysteresis=args.hysteresis)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2

    prefix = f"{args.prefix}_" if args.prefix else ""
    for name, value in figures(result):
        print(f"{prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
