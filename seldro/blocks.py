# Block runs that feed the ring model

from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from seldro import bench

CODES = 32
SWEEP_STEP = 0.02

# The trip is interpolated between sweep points, and 10 mV moved it by
# 0.06 mV against 2 mV at tt, in a quarter of the CPU.
TRIP_STEP = 0.01

CHARGE_RAMP_NS = 0.2

SIZE_NAMES = ("header_w", "header_l", "pswitch_w", "pswitch_l", "nswitch_w", "nswitch_l",
              "footer_w", "footer_l")


@dataclass
class BlockRuns:
    """Figures of one corner's block runs, in SI units."""
    corner: str
    vdd: float
    temp: float
    drain: list[float]
    header_current: list[list[float]]
    footer_current: list[list[float]]
    vbn: list[float]
    vbp: list[float]
    kn: float
    vtn: float
    kp: float
    vtp: float
    node_capacitance: float
    buffer_trip: float

    def save(self, path: Path) -> None:
        path.write_text(json.dumps(rounded(asdict(self))) + "\n")

    @classmethod
    def load(cls, path: Path) -> "BlockRuns":
        try:
            data = json.loads(Path(path).read_text())
        except FileNotFoundError:
            raise bench.BenchError(f"{path}: no such block-run file") from None
        except (OSError, json.JSONDecodeError) as error:
            raise bench.BenchError(f"{path}: unreadable block-run file ({error})") from None
        try:
            runs = cls(**data)
        except TypeError as error:
            raise bench.BenchError(f"{path}: wrong fields in block-run file ({error})") from None
        runs.check()
        return runs

    def check(self) -> None:
        """Refuse figures that no working block could give."""
        points = len(self.drain)
        if points < 10 or any(b <= a for a, b in zip(self.drain, self.drain[1:])):
            raise bench.BenchError("block runs: drain sweep missing or not increasing")
        for name in ("header_current", "footer_current"):
            table = getattr(self, name)
            if len(table) != CODES or any(len(row) != points for row in table):
                raise bench.BenchError(f"block runs: {name} is not {CODES} codes by {points} drain points")
            if not all(np.isfinite(np.asarray(table, dtype=float)).ravel()):
                raise bench.BenchError(f"block runs: {name} holds a value that is not a number")
        for name in ("kn", "kp", "vtn", "vtp", "node_capacitance", "buffer_trip", "vdd"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise bench.BenchError(f"block runs: {name} is {value!r}, not a positive number")


def rounded(value):
    """Six significant digits, well inside what the sweeps resolve."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def core_sizes() -> dict[str, float]:
    """Ring device sizes, as the core's schematic names them."""
    text = (bench.ROOT / "circuits/seldro_core.sp").read_text()
    sizes = {name: float(value) for name, value in re.findall(r"\b(\w+)=([0-9.]+)", " ".join(
        line for line in text.splitlines() if line.startswith(".param")))}
    missing = [name for name in SIZE_NAMES if name not in sizes]
    if missing:
        raise bench.BenchError("circuits/seldro_core.sp names no " + ", ".join(missing))
    return sizes


def device(name: str, drain: str, gate: str, source: str, body: str, model: str, width: float,
           length: float) -> str:
    diffusion = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g}")


def preamble(corner: bench.Corner, title: str) -> list[str]:
    return [title, f".include {corner.header}", f".include {corner.netlist}", bench.SOLVER, "vdda vdda 0 {vdd}"]


def bias_deck(corner: bench.Corner) -> list[str]:
    sizes = core_sizes()
    return preamble(corner, "SELDRO model block runs, bias and devices") + [
        ".param code=0",

        # bias at each code
        "iiref iref 0 10u",
        "riref iref 0 1meg",
        "ciref iref 0 100f",
        *bench.code_sources(),
        "vpd pd 0 0",
        "xdac iref code0 code1 code2 code3 code4 pd idac vdda 0 current_dac",
        "xmir idac vbn vbp pd vdda 0 starve_mirror",

        # header and footer copies over their drain voltage
        "vdrain fd 0 0",
        "bheader hd 0 v=v(vdda)-v(fd)",
        device("xfoot", "fd", "vbn", "0", "0", "nfet_01v8", sizes["footer_w"], sizes["footer_l"]),
        device("xhead", "hd", "vbp", "vdda", "vdda", "pfet_01v8_lvt", sizes["header_w"], sizes["header_l"]),

        # switches at full drain voltage, gate swept with the drain source
        "vgate gn 0 0",
        "vnd nd 0 {vdd}",
        "bpgate gp 0 v=v(vdda)-v(gn)",
        "vpd_drain pdr 0 0",
        device("xnsw", "nd", "gn", "0", "0", "nfet_01v8", sizes["nswitch_w"], sizes["nswitch_l"]),
        device("xpsw", "pdr", "gp", "vdda", "vdda", "pfet_01v8_lvt", sizes["pswitch_w"], sizes["pswitch_l"]),

        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate 0 {corner.vdd} 0.01",
        "wrdata switches.txt i(vnd) i(vpd_drain)",
        f"foreach code {' '.join(str(code) for code in range(CODES))}",
        "  alterparam code = $code",
        "  reset",
        "  op",
        "  echo \"bias: $code $&v(vbn) $&v(vbp)\"",
        f"  dc vdrain 0 {corner.vdd} {SWEEP_STEP}",
        "  wrdata currents_{$code}.txt i(vdrain) i(bheader)",
        "end",
        ".endc",
        ".end",
    ]


def core_deck(corner: bench.Corner) -> list[str]:
    charge_at = 1.0
    return preamble(corner, "SELDRO model block runs, drawn core") + [
        # drawn core with its switches held off, r0 forced over the full swing
        # pd holds r1, r3 and r4 low, pd_b high leaves r0 free, and r2 is
        # held high, so the source on r0 carries exactly the charge of that
        # node. Headers and footers stay half on to keep their drains at the
        # rails, since floating drains cost a gmin search at every point.
        "vbnhold vbnhold 0 0.5",
        "vbphold vbphold 0 {vdd-0.5}",
        "xcore vbnhold vbphold vdda vdda iref ph0 ph1 ph2 ph3 ph4 div4 vdcc vdda 0 seldro_core",
        "vhold xcore.xphases_r2 0 {vdd}",

        # DAC reference line for the duty loop, which holds vdcc in power-down
        "iiref iref 0 10u",
        "xdac iref 0 0 0 0 0 vdda 0 vdda 0 current_dac",
        "cph0 ph0 0 20f", "cph1 ph1 0 20f", "cph2 ph2 0 20f", "cph3 ph3 0 20f", "cph4 ph4 0 20f",
        f"vforce xcore.xphases_r0 0 pwl(0 0 {charge_at}n 0 {charge_at + CHARGE_RAMP_NS}n {{vdd}} 4n {{vdd}})",

        ".control",
        "set num_threads=1",

        # first buffer inverter's trip, where its output crosses its input
        f"dc vforce 0 {corner.vdd} {TRIP_STEP}",
        "let above = v(xcore.xphases_xbuf0_mid) - v(xcore.xphases_r0)",
        "meas dc trip when above=0",
        "echo \"trip: $&trip\"",

        # charge that moves r0 over the full swing
        "tran 5p 4n",
        "let moved = integ(-i(vforce))",
        "meas tran charge find moved at=3.9n",
        "echo \"charge: $&charge\"",
        ".endc",
        ".end",
    ]


def read_table(path: Path, columns: int) -> np.ndarray:
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise bench.BenchError(f"{path}: unreadable sweep ({error})") from None
    if table.shape[1] != columns or table.shape[0] < 10:
        raise bench.BenchError(f"{path}: expected {columns} columns and at least 10 rows, got {table.shape}")
    return table


def square_law(gate: np.ndarray, current: np.ndarray, vdd: float) -> tuple[float, float]:
    """k and Vt of I = k/2 (Vgs - Vt)^2, fitted over the upper half of the gate swing."""
    upper = gate >= 0.5 * vdd
    slope, intercept = np.polyfit(gate[upper], np.sqrt(np.abs(current[upper])), 1)
    if slope <= 0:
        raise bench.BenchError("switch fit gave a current that falls with gate voltage")
    return 2 * slope ** 2, -intercept / slope


def run_blocks(corner: bench.Corner) -> BlockRuns:
    bench.say("block runs: bias and current copies at every code, switches, node charge, buffer trip")
    texts = []
    for name, lines in (("blocks_bias", bias_deck(corner)), ("blocks_core", core_deck(corner))):
        deck = corner.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        texts.append(bench.run_ngspice(deck, corner.folder / f"{name}.log"))
    text = "\n".join(texts)

    # switches
    switches = read_table(corner.folder / "switches.txt", 3)
    gate = switches[:, 0]
    kn, vtn = square_law(gate, switches[:, 1], corner.vdd)
    kp, vtp = square_law(gate, switches[:, 2], corner.vdd)

    # header and footer currents over drain voltage, per code
    drain = None
    headers, footers = [], []
    for code in range(CODES):
        table = read_table(corner.folder / f"currents_{code}.txt", 3)
        if drain is None:
            drain = table[:, 0]
        elif table.shape[0] != drain.size:
            raise bench.BenchError(f"currents_{code}.txt has {table.shape[0]} drain points, not {drain.size}")
        footers.append(list(-table[:, 1]))
        headers.append(list(table[:, 2]))

    bias = read_values_table(text, "bias", 3)
    if [int(row[0]) for row in bias] != list(range(CODES)):
        raise bench.BenchError("block runs printed the bias of the wrong codes")

    charge = bench.read_values(text, "charge")[-1]
    trip = bench.read_values(text, "trip")[-1]
    runs = BlockRuns(
        corner=corner.name, vdd=corner.vdd, temp=corner.temp, drain=list(drain),
        header_current=headers, footer_current=footers,
        vbn=[row[1] for row in bias], vbp=[row[2] for row in bias],
        kn=kn, vtn=vtn, kp=kp, vtp=vtp,
        node_capacitance=charge / corner.vdd, buffer_trip=trip,
    )
    runs.check()
    return runs


def read_values_table(text: str, name: str, width: int) -> list[list[float]]:
    rows = []
    for line in re.findall(rf"^{re.escape(name)}: (.*)$", text, re.M):
        fields = line.split()
        if len(fields) != width:
            raise bench.BenchError(f"block runs printed '{name}: {line}', not {width} values")
        rows.append([float(field) for field in fields])
    if not rows:
        raise bench.BenchError(f"block runs printed no {name}")
    return rows
