# SELDRO ring model

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seldro.blocks import BlockRuns

STAGES = 5
CODES = 32
BASE_UNITS = 24
UNIT_CURRENT = 1e-6
TARGET_HZ = 1.0e9

# Empirical period addition
# Fitted once at tt on code 7, the code that the search keeps there (model
# bench, extracted core, 67.2 ps), and held for every code and corner. It stands for what the node equation
# leaves out, such as the charge each switch's gate couples into its drain.
EMPIRICAL_PS = 67.2
EMPIRICAL_CODE = 7

# Time grid of one edge, from before its input crosses mid-supply
EDGE_START = -1.0e-9
EDGE_STOP = 1.5e-9
EDGE_POINTS = 2501
EDGE_ROUNDS = 6

# Cases under tests/cases/model, one per corner
CASES = Path(__file__).resolve().parent.parent / "tests/cases/model"
CORNERS = ("tt", "slow", "fast", "slow_cold")


class ModelError(Exception):
    pass


# Large-signal delays
# Equations (1), (2) and (4) of 'A Large-Signal Analysis for a Ring
# Oscillator with Negative Skewed Delay', section 3. k is the paper's
# mu Cox W/L, so a saturated device carries k/2 (Vgs - Vt)^2.

def fall_delay(c_load: float, k_n: float, v_t: float, vdd: float, level: float | None = None) -> float:
    """Equation (1): high-to-low delay, saturated then triode, to the read level."""
    level = vdd / 2 if level is None else level
    drive = vdd - v_t
    if drive <= 0 or k_n <= 0 or not 0 < level < vdd:
        raise ModelError(f"fall delay undefined for k {k_n:g}, Vt {v_t:g}, VDD {vdd:g}, level {level:g}")
    return c_load / (k_n * drive) * (2 * v_t / drive + math.log((2 * drive - level) / level))


def precharge_level(c_load: float, k_n: float, k_p: float, v_gs: float, v_t: float, time: float) -> float:
    """Equation (2): output while the NMOS is in triode and the PMOS pre-charges.

    Time counts from the output at 0 V, so the level reached after the
    overlap of the two switches is the pre-charge that the rise starts from.
    """
    if not 0 < k_p < k_n:
        raise ModelError(f"pre-charge needs 0 < kp < kn, got kp {k_p:g}, kn {k_n:g}")
    drive = v_gs - v_t
    conductance = math.sqrt(k_n * (k_n - k_p)) * drive
    tau = c_load / conductance
    ratio = 1 / math.sqrt(1 - k_p / k_n)
    start = tau * math.log((ratio + 1) / (ratio - 1))
    # (1 + e^x) / (1 - e^x) written as -1/tanh(x/2), which stays finite
    return drive - conductance / (k_n * math.tanh((start + time) / (2 * tau)))


def rise_delay(c_load: float, k_p: float, v_t: float, vdd: float, v_start: float,
               level: float | None = None) -> float:
    """Equation (4), from a pre-charged start.

    With the output pre-charged to Vt, as the paper assumes, this is
    equation (4). From 0 V it is the conventional cell's rise, equation (1)
    with the PMOS; a pre-charge between the two shortens the saturated part.
    """
    level = vdd / 2 if level is None else level
    drive = vdd - v_t
    if drive <= 0 or k_p <= 0 or not 0 < level < vdd:
        raise ModelError(f"rise delay undefined for k {k_p:g}, Vt {v_t:g}, VDD {vdd:g}, level {level:g}")
    saturated = max(v_t - max(v_start, 0.0), 0.0)
    return c_load / (k_p * drive) * (2 * saturated / drive + math.log((2 * drive - level) / level))


def series_k(k_switch: float, current: float, v_t: float, vdd: float) -> float:
    """A switch in series with a current source, as one device of the paper.

    The source becomes the device that carries its current at full gate
    drive, and two devices in series at equal drive add as their 1/k.
    """
    k_source = 2 * current / (vdd - v_t) ** 2
    return 1 / (1 / k_switch + 1 / k_source)


def square_law_current(k: float, overdrive: float, drop: float) -> float:
    """Drain current of the paper's device, saturated or in triode."""
    if overdrive <= 0 or drop <= 0:
        return 0.0
    if drop >= overdrive:
        return k / 2 * overdrive ** 2
    return k * (overdrive - drop / 2) * drop


def bisect(function, low: float, high: float, steps: int = 40) -> float:
    """Root of a function that rises from low to high."""
    if function(low) > 0:
        return low
    if function(high) < 0:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass(frozen=True)
class Edge:
    """One output edge of a stage, driven by its input's edge."""
    time: np.ndarray
    output: np.ndarray
    delay: float

    def crossing(self, level: float) -> float:
        rising = self.output[-1] > self.output[0]
        beyond = np.flatnonzero(self.output >= level if rising else self.output <= level)
        if beyond.size == 0 or beyond[0] == 0:
            raise ModelError(f"edge never crosses {level:.3f} V")
        j = beyond[0]
        v0, v1 = self.output[j - 1], self.output[j]
        return float(self.time[j - 1] + (level - v0) * (self.time[j] - self.time[j - 1]) / (v1 - v0))

    def centred(self, level: float) -> np.ndarray:
        """The output moved in time so that it crosses level at t = 0."""
        return np.interp(self.time + self.crossing(level), self.time, self.output)


@dataclass(frozen=True)
class Stage:
    code: int
    header: float
    footer: float
    precharge: float
    fall: Edge
    rise: Edge
    fall_conventional: Edge
    rise_conventional: Edge


class RingModel:
    """The ring at one corner, from that corner's block runs."""

    def __init__(self, runs: BlockRuns, empirical_ps: float = EMPIRICAL_PS):
        runs.check()
        self.runs = runs
        self.vdd = runs.vdd
        self.empirical = empirical_ps * 1e-12
        self.drain = np.asarray(runs.drain)
        self.headers = np.asarray(runs.header_current)
        self.footers = np.asarray(runs.footer_current)
        self.time = np.linspace(EDGE_START, EDGE_STOP, EDGE_POINTS)
        self._stages: dict[int, Stage] = {}

    # Starving currents
    def footer_at(self, code: int, drain: float) -> float:
        return float(np.interp(drain, self.drain, self.footers[code]))

    def header_at(self, code: int, drop: float) -> float:
        return float(np.interp(drop, self.drain, self.headers[code]))

    def footer_current(self, code: int, node: float | None = None) -> float:
        """Footer current through its switch, the switch fully on."""
        node = self.vdd / 2 if node is None else node
        runs = self.runs
        if node <= 0:
            return 0.0

        # footer drain where switch and footer carry the same current
        def excess(middle: float) -> float:
            switch = square_law_current(runs.kn, self.vdd - middle - runs.vtn, node - middle)
            return self.footer_at(code, middle) - switch

        return self.footer_at(code, bisect(excess, 0.0, node))

    def header_current(self, code: int, node: float | None = None) -> float:
        """Header current through its switch, the switch fully on.

        At 1.62 V and the top codes the header runs short of drain voltage,
        so its current is read from the sweep at the drop it really has.
        """
        node = self.vdd / 2 if node is None else node
        runs = self.runs
        if node >= self.vdd:
            return 0.0

        # header drain where switch and header carry the same current
        def excess(middle: float) -> float:
            switch = square_law_current(runs.kp, middle - runs.vtp, middle - node)
            return switch - self.header_at(code, self.vdd - middle)

        return self.header_at(code, self.vdd - bisect(excess, node, self.vdd))

    # Node equation
    def edge(self, code: int, falling: bool, driver: np.ndarray, start: float, conventional: bool = False) -> Edge:
        """C dV/dt of one node while its input follows driver.

        The NMOS switch is the paper's square-law device on the input, in
        series with the footer; the header reaches the node through the PMOS
        switch. In the skewed stage the PMOS switch is already on for the
        rise and already off for the fall. In the conventional stage the
        input drives it too.
        """
        runs, vdd = self.runs, self.vdd
        levels = np.linspace(0.0, vdd, 37)
        pull_down = np.array([self.footer_current(code, level) for level in levels])
        pull_up = np.array([self.header_current(code, level) for level in levels])
        step = self.time[1] - self.time[0]
        output = np.empty_like(self.time)
        node = start
        for index, gate in enumerate(driver):
            down = runs.kn / 2 * max(gate - runs.vtn, 0.0) ** 2
            if falling:
                down = min(down, float(np.interp(node, levels, pull_down)))
            up = float(np.interp(node, levels, pull_up))
            if conventional:
                up = min(up, runs.kp / 2 * max(vdd - gate - runs.vtp, 0.0) ** 2)
            elif falling:
                up = 0.0
            node = min(max(node + (up - down) * step / runs.node_capacitance, 0.0), vdd)
            output[index] = node
        result = Edge(self.time, output, 0.0)
        return Edge(self.time, output, result.crossing(vdd / 2))

    def stage(self, code: int) -> Stage:
        """Rise and fall of a stage in the running ring, each driven by the other."""
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        if code in self._stages:
            return self._stages[code]
        runs, vdd, c_load = self.runs, self.vdd, self.runs.node_capacitance
        header, footer = self.header_current(code), self.footer_current(code)

        # pre-charge, equation (2), with the header written as a device of
        # the NMOS's drive; the overlap is two stage delays, iterated below
        k_header = 2 * header / (vdd - runs.vtn) ** 2

        # start from ramps at the mid-supply currents
        rising = np.clip(vdd / 2 + header / c_load * self.time, 0.0, vdd)
        falling = np.clip(vdd / 2 - footer / c_load * self.time, 0.0, vdd)
        overlap = c_load * vdd / 2 * (1 / header + 1 / footer)
        results = {}
        for conventional in (False, True):
            rise_wave, fall_wave, span = rising, falling, overlap
            for _ in range(EDGE_ROUNDS):
                precharge = 0.0 if conventional else precharge_level(c_load, runs.kn, k_header, vdd, runs.vtn, span)
                fall = self.edge(code, True, rise_wave, vdd, conventional)
                rise = self.edge(code, False, fall_wave, precharge, conventional)
                rise_wave, fall_wave = rise.centred(vdd / 2), fall.centred(vdd / 2)
                span = fall.delay + rise.delay
            results[conventional] = (precharge, fall, rise)
        precharge, fall, rise = results[False]
        _, fall_conventional, rise_conventional = results[True]
        result = Stage(code, header, footer, precharge, fall, rise, fall_conventional, rise_conventional)
        self._stages[code] = result
        return result

    # Ring figures
    def raw_period(self, code: int, conventional: bool = False) -> float:
        stage = self.stage(code)
        if conventional:
            return STAGES * (stage.fall_conventional.delay + stage.rise_conventional.delay)
        return STAGES * (stage.fall.delay + stage.rise.delay)

    def period(self, code: int, conventional: bool = False) -> float:
        return self.raw_period(code, conventional) + self.empirical

    def frequency(self, code: int, conventional: bool = False) -> float:
        return 1 / self.period(code, conventional)

    def frequencies(self) -> list[float]:
        return [self.frequency(code) for code in range(CODES)]

    def rise_time(self, code: int) -> float:
        """Stage delay of a rising output, with its share of the empirical addition."""
        return self.stage(code).rise.delay + self.empirical / (2 * STAGES)

    def fall_time(self, code: int) -> float:
        return self.stage(code).fall.delay + self.empirical / (2 * STAGES)

    def step_delays(self, code: int) -> tuple[float, float]:
        """Equations (1) and (4) for a step input, the starved stack as one device."""
        stage, runs = self.stage(code), self.runs
        k_n = series_k(runs.kn, stage.footer, runs.vtn, self.vdd)
        k_p = series_k(runs.kp, stage.header, runs.vtp, self.vdd)
        fall = fall_delay(runs.node_capacitance, k_n, runs.vtn, self.vdd)
        rise = rise_delay(runs.node_capacitance, k_p, runs.vtp, self.vdd, stage.precharge)
        return fall, rise

    def calibrated_code(self) -> int:
        """The code the search keeps: the highest one that counts below target."""
        below = [code for code in range(CODES) if self.frequency(code) < TARGET_HZ]
        return max(below) if below else 0

    def ratio(self, code: int) -> float:
        """Header to footer current at mid-supply."""
        stage = self.stage(code)
        return stage.header / stage.footer

    def precharge_margin(self, code: int) -> float:
        """Equation (2)'s condition: the pre-charge stays under the next NMOS's Vt."""
        return self.runs.vtn - self.stage(code).precharge

    def split(self, code: int, level: float | None = None) -> float:
        """Edge error from the two kinds of interval, read at the buffers' trip.

        A fall is timed from its input's rise, and a rise from its input's
        fall, both at the read level; each interval is off T/10 by half their
        difference. The buffers' own rise and fall delays are not included.
        """
        level = self.runs.buffer_trip if level is None else level
        stage = self.stage(code)
        rise_input = Edge(self.time, stage.rise.centred(self.vdd / 2), 0.0)
        fall_input = Edge(self.time, stage.fall.centred(self.vdd / 2), 0.0)
        fall = stage.fall.crossing(level) - rise_input.crossing(level)
        rise = stage.rise.crossing(level) - fall_input.crossing(level)
        return (fall - rise) / 2

    def speedup_equal_code(self, code: int) -> float:
        return self.frequency(code) / self.frequency(code, conventional=True)

    def supply_current(self, code: int, conventional: bool = False) -> float:
        """Mean supply current of the five stages.

        Every stage charges its node once a period. The skewed stage also
        passes its header current to ground while both switches are on,
        over the two stage delays of the overlap, less what pre-charges the node.
        """
        stage = self.stage(code)
        c_load = self.runs.node_capacitance
        charge = c_load * self.vdd
        if not conventional:
            overlap = stage.fall.delay + stage.rise.delay
            charge += max(stage.header * overlap - c_load * stage.precharge, 0.0)
        return STAGES * charge * self.frequency(code, conventional)

    def speedup_equal_current(self, code: int = 0) -> tuple[float, float]:
        """Skewed ring over a conventional one drawing the same supply current.

        Returns the ratio and the conventional ring's code, interpolated, at
        which the two currents meet; past 31 the conventional ring is
        extrapolated from its top four codes.
        """
        target = self.supply_current(code)
        codes = np.arange(CODES, dtype=float)
        currents = np.array([self.supply_current(other, conventional=True) for other in range(CODES)])
        frequencies = np.array([self.frequency(other, conventional=True) for other in range(CODES)])
        if target <= currents[-1]:
            match = float(np.interp(target, currents, codes))
            conventional = float(np.interp(match, codes, frequencies))
        else:
            match = float(np.polyval(np.polyfit(currents[-4:], codes[-4:], 1), target))
            conventional = float(np.polyval(np.polyfit(codes[-4:], frequencies[-4:], 1), match))
        return self.frequency(code) / conventional, match

    def dac_current(self, code: int) -> float:
        return (BASE_UNITS + code) * UNIT_CURRENT


def fit_empirical(runs: BlockRuns, measured_hz: float, code: int = EMPIRICAL_CODE) -> float:
    """The period addition, in ps, that makes the model meet one transistor figure."""
    raw = RingModel(runs, empirical_ps=0.0)
    return (1 / measured_hz - raw.raw_period(code)) * 1e12


def model_table(runs: BlockRuns) -> list[tuple[int, float]]:
    ring = RingModel(runs)
    return [(code, ring.frequency(code) / 1e9) for code in range(CODES)]


def write_table(runs: BlockRuns, path: Path) -> None:
    lines = [f"# model frequency at {runs.corner}, {runs.vdd} V, {runs.temp} C",
             "# code freq_ghz"]
    lines += [f"{code} {frequency:.6f}" for code, frequency in model_table(runs)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m seldro.model")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="frequency at every code from a corner's block runs")
    table.add_argument("--corner", required=True, choices=CORNERS)
    table.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)

    try:
        runs = BlockRuns.load(CASES / f"blocks_{arguments.corner}.json")
        write_table(runs, arguments.out)
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: {arguments.corner} table written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
