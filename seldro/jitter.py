# Period jitter estimate from .noise

from __future__ import annotations

import os
import re

from seldro import bench, noise

ESTIMATE = "estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient"

# stage 0 of the ring, its output held where the buffers read it
OUTPUT = "r0"
CELL_PATH = "xdut.xcore."
NODE_PATH = "xdut.xcore.xphases_"

# other ring nodes in units of vdd: r4 drives the NMOS switch, r2 the PMOS switch
HELD = {
    "rise": {"r1": 1, "r2": 0, "r3": 1, "r4": 0},
    "fall": {"r1": 0, "r2": 1, "r3": 0, "r4": 1},
}

# white band, from the ring frequency to about 1/(2 t_edge)
BAND = (1.0e9, 1.0e10)
SWEEP = "dec 10 1k 20g"


def noise_deck(corner: bench.Corner, code: int, edge: str) -> list[str]:
    held = [f"vhold_{node} {NODE_PATH}{node} 0 {{{level}*vdd}}" for node, level in HELD[edge].items()]
    return bench.deck_preamble(corner, f"SELDRO jitter, stage 0 {edge}") + [
        # KLU refuses .noise, so Sparse is asked for after the header's options
        ".option sparse",
        f".param code={code}",
        *bench.code_sources(),
        "vpd pd_in 0 0",

        # output held at mid-supply through a 1 V/A current sense
        # The input source needs an AC value, or ngspice stops the noise
        # analysis at its operating point.
        f"vsense {NODE_PATH}{OUTPUT} hold 0",
        "vhold hold 0 dc {vdd/2} ac 1",
        "hsense isense 0 vsense 1",
        *held,

        ".control",
        "set num_threads=1",
        "op",
        "let edge_current = i(vsense)",
        "echo \"edge_current: $&edge_current\"",
        f"noise v(isense) vhold {SWEEP} 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write noise_{edge}.raw",
        "echo \"noise_done: 1\"",
        ".endc",
        ".end",
    ]


def check_solver(text: str, log_name: str) -> None:
    """The run must have used Sparse and must have run its noise analysis."""
    solvers = set(re.findall(r"Using (\S+)[^\n]* as Direct Linear Solver", text))
    if solvers != {"SPARSE"}:
        raise bench.BenchError(f"{log_name} used {', '.join(sorted(solvers)) or 'no named'} solver, not Sparse alone")
    if re.search(r"noise simulation\(s\) aborted|not \(yet\) supported", text, re.I):
        raise bench.BenchError(f"ngspice aborted the noise analysis (see {log_name})")


def run_edge(corner: bench.Corner, code: int, edge: str) -> tuple[float, noise.Spectrum]:
    deck = corner.folder / f"noise_{edge}.sp"
    deck.write_text("\n".join(noise_deck(corner, code, edge)) + "\n")
    log = corner.folder / f"noise_{edge}.log"
    text = bench.run_ngspice(deck, log)
    check_solver(text, log.name)
    if bench.read_values(text, "noise_done")[-1] != 1:
        raise bench.BenchError(f"the {edge} deck did not finish its noise analysis")
    current = bench.read_values(text, "edge_current")[-1]
    return current, noise.read_spectrum(corner.folder / f"noise_{edge}.raw")


def ring_model(corner: bench.Corner):
    try:
        from seldro import model_bench
    except ImportError as error:
        raise bench.BenchError(f"the ring model is missing ({error})") from None
    if not hasattr(model_bench, "corner_model"):
        raise bench.BenchError("seldro.model_bench has no corner_model yet, so the edge times and currents are unknown")
    return model_bench.corner_model(corner)


def is_cell(device: str) -> bool:
    return f".{CELL_PATH}" in f".{device}"


def describe(edge: str, current: float, spectrum: noise.Spectrum) -> tuple[float, float]:
    """Print one edge's current, densities and 1/f corners; return its (cell, bias) band densities."""
    cell, cell_flicker = spectrum.group(is_cell)
    bias, _ = spectrum.group(lambda device: not is_cell(device))
    band = (noise.band_mean(spectrum.frequency, cell, *BAND), noise.band_mean(spectrum.frequency, bias, *BAND))
    index = int(abs(spectrum.frequency - BAND[0]).argmin())
    cell_corner = noise.flicker_corner(spectrum.frequency, cell, cell_flicker)
    whole_corner = noise.flicker_corner(spectrum.frequency, spectrum.total, spectrum.group(lambda device: True)[1])

    bench.say(f"{edge}: dc current {abs(current) * 1e6:.1f} uA through the held {OUTPUT}")
    bench.say(f"{edge}: density at {spectrum.frequency[index] / 1e9:.2g} GHz {spectrum.total[index]:.3g} A^2/Hz, "
              f"cell {cell[index]:.3g}, bias {bias[index]:.3g}")
    bench.say(f"{edge}: mean from {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz, cell {band[0]:.3g} A^2/Hz, "
              f"bias {band[1]:.3g} A^2/Hz")
    bench.say(f"{edge}: 1/f corner of the cell's own devices {megahertz(cell_corner)}, "
              f"of the whole output {megahertz(whole_corner)}")
    return band


def megahertz(frequency: float | None) -> str:
    return "below the sweep" if frequency is None else f"{frequency / 1e6:.3g} MHz"


def run() -> None:
    corner = bench.Corner.from_environment()
    sample = f", mismatch seed {corner.seed}" if corner.seed else ""
    bench.say(f"jitter at {corner.name}, {corner.vdd} V, {corner.temp} C{sample}")

    # a code given with --at code holds the decks there while designing
    ring = None
    if os.environ.get("SIGNOFF_CODE"):
        code = int(round(float(os.environ["SIGNOFF_CODE"])))
        bench.say(f"code {code} from the command line, not calibrated")
    else:
        ring = ring_model(corner)
        code = int(ring.calibrated_code())
        bench.say(f"calibrated code {code} from the ring model")

    # one noise run for each edge of stage 0
    densities, currents = {}, {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        current, spectrum = run_edge(corner, code, edge)
        if not sign * current > 0:
            raise bench.BenchError(f"the held {edge} drew {current * 1e6:.3g} uA, the wrong way or none")
        currents[edge] = abs(current)
        densities[edge] = describe(edge, current, spectrum)

    # edge times and slewing currents from the ring model
    if ring is None:
        ring = ring_model(corner)
    period = noise.period_from_model(ring, code, densities["rise"], densities["fall"])
    for edge, model in (("rise", period.rise), ("fall", period.fall)):
        bench.say(f"{edge}: model edge {model.duration * 1e12:.1f} ps at {model.current * 1e6:.1f} uA, "
                  f"the held deck drew {currents[edge] / model.current:.2f} times that current")
    bench.say(f"period jitter {period.jitter * 1e12:.3f} ps rms, {ESTIMATE}")
    bench.say(f"bias share {period.bias_share * 100:.1f} % of the period variance, added coherently over ten edges")
    spent = os.times()
    bench.say(f"cpu time {spent.user + spent.system + spent.children_user + spent.children_system:.1f} s with ngspice")

    bench.figure("period_jitter_ps", period.jitter * 1e12)
    bench.figure("edge_jitter_rise_ps", period.rise.jitter * 1e12)
    bench.figure("edge_jitter_fall_ps", period.fall.jitter * 1e12)
    bench.figure("bias_share_pct", period.bias_share * 100)
    bench.figure("noise_density_rise", sum(densities["rise"]))
    bench.figure("noise_density_fall", sum(densities["fall"]))
    bench.figure("code", code)


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
