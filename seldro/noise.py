# Period jitter from .noise densities

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seldro.bench import BenchError

STAGES = 5

# ngspice's own total and its per-device sum may differ by rounding only
SUM_TOLERANCE = 0.01


@dataclass(frozen=True)
class Spectrum:
    """Noise power densities of one .noise run, in A^2/Hz when the output is a 1 V/A sense."""

    frequency: np.ndarray
    total: np.ndarray
    devices: dict[str, np.ndarray]
    flicker: dict[str, np.ndarray]

    def group(self, member) -> tuple[np.ndarray, np.ndarray]:
        """Density and its 1/f part summed over the devices for which member(name) holds."""
        names = [name for name in self.devices if member(name)]
        density = sum((self.devices[name] for name in names), np.zeros_like(self.frequency))
        flicker = sum((self.flicker.get(name, 0.0 * self.frequency) for name in names), np.zeros_like(self.frequency))
        return density, flicker


def read_raw(path: Path) -> tuple[str, dict[str, np.ndarray]]:
    """Plot name and vectors of an ASCII raw file with real values."""
    if not path.is_file():
        raise BenchError(f"no .noise output at {path}")
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise BenchError(f"{path.name} has no Values section")

    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head))
    if fields.get("Flags", "").strip() != "real":
        raise BenchError(f"{path.name} is not an ASCII raw file of real values")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path.name} gives no variable or point count") from None
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
    if len(names) != count or count < 2 or points < 1:
        raise BenchError(f"{path.name} lists {len(names)} variables against a count of {count}")

    # each point is its index followed by one value per variable
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path.name} holds {len(tokens)} numbers, not {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BenchError(f"{path.name} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path.name} holds a value that is not finite, or its points are out of order")
    return fields.get("Plotname", "").strip(), {name: table[:, index + 1] for index, name in enumerate(names)}


def contributions(names) -> tuple[list[str], dict[str, str]]:
    """Device totals among ngspice's onoise vectors, and each 1/f part's device.

    A device's parts are named as its total followed by a dot or an
    underscore and the part (id, rd, 1overf, thermal ...), so a name is a
    total exactly when no shorter onoise name is its head.
    """
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals, flicker = [], {}
    for name in names:
        heads = [name[:match.start()] for match in re.finditer(r"[._]", name)]
        owner = next((head for head in reversed(heads) if head in known), None)
        if owner is None:
            totals.append(name)
        elif name.endswith("1overf"):
            flicker[name] = owner
    return totals, flicker


def read_spectrum(path: Path) -> Spectrum:
    """The output density of a .noise run and each device's share of it, as power densities."""
    plot, vectors = read_raw(path)
    if not plot.startswith("Noise Spectral Density"):
        raise BenchError(f"{path.name} holds the plot '{plot}', not the noise spectrum")
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"{path.name} has no vector {name}")

    # ngspice writes every density as a root, per unit root hertz
    totals, flicker = contributions(vectors)
    if not totals:
        raise BenchError(f"{path.name} holds no per-device noise")
    devices = {name.removeprefix("onoise").lstrip("._"): vectors[name] ** 2 for name in totals}
    parts = {}
    for part, owner in flicker.items():
        device = owner.removeprefix("onoise").lstrip("._")
        parts[device] = parts.get(device, 0.0) + vectors[part] ** 2
    total = vectors["onoise_spectrum"] ** 2

    # the devices must account for the whole output
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise BenchError(f"the devices of {path.name} do not add up to its output noise")
    return Spectrum(vectors["frequency"], total, devices, parts)


def band_mean(frequency: np.ndarray, density: np.ndarray, low: float, high: float) -> float:
    """Mean density over the points from low to high."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two noise points lie between {low:.3g} and {high:.3g} Hz")
    return float(np.mean(density[inside]))


def flicker_corner(frequency: np.ndarray, density: np.ndarray, flicker: np.ndarray) -> float | None:
    """Frequency above which the 1/f part stays under the rest, or None below the sweep."""
    rest = density - flicker
    above = np.nonzero(flicker >= rest)[0]
    if above.size == 0:
        return None
    last = above[-1]
    if last == frequency.size - 1 or np.any(flicker[last:last + 2] <= 0) or np.any(rest[last:last + 2] <= 0):
        return float(frequency[last])

    # log-log interpolation of the ratio through one
    ratio = np.log(flicker[last:last + 2] / rest[last:last + 2])
    span = np.log(frequency[last:last + 2])
    return float(math.exp(span[0] + ratio[0] * (span[1] - span[0]) / (ratio[0] - ratio[1])))


def edge_variance(density: float, duration: float, current: float) -> float:
    """sigma_t^2 = S_i t_edge / (2 I^2), white current noise integrated over one edge."""
    if current <= 0 or duration <= 0 or density < 0:
        raise BenchError(f"an edge needs a positive current and duration, and a density of at least 0 "
                         f"(I {current:.3g} A, t {duration:.3g} s, S {density:.3g} A^2/Hz)")
    return density * duration / (2 * current ** 2)


@dataclass(frozen=True)
class Edge:
    cell_density: float
    bias_density: float
    duration: float
    current: float

    @property
    def cell_variance(self) -> float:
        return edge_variance(self.cell_density, self.duration, self.current)

    @property
    def bias_sigma(self) -> float:
        return math.sqrt(edge_variance(self.bias_density, self.duration, self.current))

    @property
    def jitter(self) -> float:
        return math.sqrt(self.cell_variance + self.bias_sigma ** 2)


@dataclass(frozen=True)
class PeriodJitter:
    """Five rising and five falling edges of one period.

    After A. A. Abidi, 'Phase noise and jitter in CMOS ring oscillators':
    the cell's own devices are independent from edge to edge, so their
    variances add, while the bias blocks feed all ten edges alike, so
    their sigmas add.
    """

    rise: Edge
    fall: Edge
    stages: int = STAGES

    @property
    def cell_variance(self) -> float:
        return self.stages * (self.rise.cell_variance + self.fall.cell_variance)

    @property
    def bias_variance(self) -> float:
        return (self.stages * (self.rise.bias_sigma + self.fall.bias_sigma)) ** 2

    @property
    def jitter(self) -> float:
        return math.sqrt(self.cell_variance + self.bias_variance)

    @property
    def bias_share(self) -> float:
        return self.bias_variance / (self.cell_variance + self.bias_variance)


def period_from_model(ring, code: int, rise: tuple[float, float], fall: tuple[float, float]) -> PeriodJitter:
    """Period jitter from (cell, bias) densities of each edge and the ring model's edge times and currents."""
    return PeriodJitter(
        Edge(*rise, duration=ring.rise_time(code), current=ring.header_current(code)),
        Edge(*fall, duration=ring.fall_time(code), current=ring.footer_current(code)),
    )
