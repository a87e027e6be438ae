# Bench runner for the transistor-level SELDRO benches

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 1.0e9
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_environment(cls) -> "Corner":
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise BenchError("not run by the sign-off command, missing " + ", ".join(missing))
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )


def say(text: str) -> None:
    """Progress line; never contains '=', which would read as a figure."""
    print(text.replace("=", " is "), flush=True)


def figure(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


def deck_preamble(corner: Corner, title: str) -> list[str]:
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {KIT_CELLS}",
        f".include {ROOT / 'circuits/seldro.sp'}",
        f".include {ROOT / 'benches/fixture.sp'}",
    ]


def code_sources(parameter: str = "code") -> list[str]:
    lines = []
    for bit in range(5):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"vc{bit} code{bit} 0 {{vdd*(floor({parameter}/{low})-2*floor({parameter}/{high}))}}")
    return lines


def log_errors(text: str) -> list[str]:
    """Lines of an ngspice log that report a failure."""
    lines = text.splitlines()

    # ngspice can report the pause of a met 'stop when' as a convergence
    # failure on the next line, though the run ended where it was told to.
    paused = {index + 1 for index, line in enumerate(lines)
              if "condition met: stop" in line and index + 1 < len(lines)
              and lines[index + 1].startswith("doAnalyses:")}
    return [line for index, line in enumerate(lines) if index not in paused
            and re.search(r"\berror\b|failed!|no such vector|singular matrix|timestep too small|aborted|without convergence", line, re.I)]


def run_ngspice(deck: Path, log: Path) -> str:
    """Run one deck in batch mode and return its log; any error fails."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {detail} (log {log})")
    return text


def read_values(text: str, name: str) -> list[float]:
    """Every value the deck echoed as 'name: value'."""
    values = [float(match) for match in re.findall(rf"^{re.escape(name)}: (\S+)\s*$", text, re.M)]
    if not values:
        raise BenchError(f"the deck printed no value for {name}")
    return values


# first trial near the calibrated codes of every corner (5 to 10)
FIRST_TRIAL = 8

# KLU gives the same solution as Sparse in less time on the whole circuit,
# but ngspice refuses .noise under it, so the noise decks leave it out.
SOLVER = ".options klu"

# largest step of the long runs that wait for the duty loop
# On a settled edges sample, 10 ps and 15 ps both put every interval within
# 0.27 ps of a 5 ps run, and 15 ps takes 38% less CPU. The code search and
# the model's sweep read frequency code by code and keep 10 ps.
LONG_STEP = "15p"


def base_units() -> int:
    """N_base of the DAC, as its schematic sets it."""
    text = (ROOT / "circuits/current_dac.sp").read_text()
    match = re.search(r"(?m)^\.subckt current_dac .*\bnbase=(\d+)", text)
    if not match:
        raise BenchError("circuits/current_dac.sp sets no nbase on current_dac")
    return int(match.group(1))


def code_search(corner: Corner, settle_ns: float = 45.0, periods: int = 8) -> tuple[int, list[tuple[int, float]]]:
    """Highest code at which the ring runs below 1.0 GHz, by stepping.

    That is the code the logic keeps with its count of 80, for a ring whose
    frequency rises with code. The first trial at code 8 gives an estimate
    from the DAC's (N_base + code) current, and the search steps one code
    at a time from there until the target lies between two neighbours. The
    ring is read after the 45 ns that a code change gets in the logic's
    SETTLE state. Each trial writes the phases to phases_CODE.txt, and one
    ngspice process runs every trial, so a mismatch sample keeps its draw.
    """
    stop_ns = settle_ns + (periods + 2) * 1.6
    base = base_units()
    deck = corner.folder / "search.sp"
    lines = deck_preamble(corner, "SELDRO code search") + [
        SOLVER,
        f".param code={FIRST_TRIAL}",
        *code_sources(),
        "vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vdda)",
        f".tran 10p {stop_ns:.1f}n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let target = {TARGET_HZ:g}",

        f"let next = {FIRST_TRIAL}",
        "let trials = 0",
        "let lowcode = -1",
        "let highcode = 32",
        "let final = -1",
        "while final < 0",
        "  let code = next",
        "  alterparam code = $&code",
        "  reset",
        "  run",
        "  let trials = trials + 1",
        "  let half = v(vdda)[0]/2",
        f"  meas tran t_first when v(ph0)=$&half rise=1 td={settle_ns}n",
        f"  meas tran t_last when v(ph0)=$&half rise={periods + 1} td={settle_ns}n",
        f"  let freq = {periods}/(t_last-t_first)",
        "  set tag = \"$&code\"",
        "  wrdata phases_{$tag}.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        "  echo \"trial: $&code\"",
        "  echo \"trial_freq: $&freq\"",

        # nearest codes known to run below and at or above the target
        "  if freq < target",
        "    let lowcode = max(lowcode, code)",
        "    let next = code + 1",
        "  else",
        "    let highcode = min(highcode, code)",
        "    let next = code - 1",
        "  end",
        "  if highcode = lowcode + 1",
        "    let final = lowcode",
        "  end",
        "  if lowcode = 31",
        "    let final = 31",
        "  end",
        "  if highcode = 0",
        "    let final = 0",
        "  end",

        # after the first trial, jump to the estimate from the DAC current
        "  if trials = 1",
        f"    let guess = floor(({base} + code) * target / freq - {base})",
        "    let guess = max(min(guess, 31), 0)",
        "    if guess <> code",
        "      let next = guess",
        "    end",
        "  end",
        "  if trials > 12",
        "    let final = -2",
        "  end",
        "end",
        "echo \"search: $&final\"",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    text = run_ngspice(deck, corner.folder / "search.log")
    codes = [int(round(value)) for value in read_values(text, "trial")]
    freqs = read_values(text, "trial_freq")
    if len(codes) != len(freqs):
        raise BenchError(f"code search printed {len(codes)} codes and {len(freqs)} frequencies")
    trials = list(zip(codes, freqs))
    for code, freq in trials:
        say(f"trial code {code}: {freq / 1e9:.4f} GHz")
    result = int(round(read_values(text, "search")[-1]))
    if result < 0:
        raise BenchError(f"code search found no bracket in {len(trials)} trials")
    say(f"search result code {result}")
    return result, trials


def code_run(corner: Corner, code: int, settle_ns: float, periods: int = 8, name: str = "final") -> Path:
    """One run at a fixed code from pd release, phases written to phases_NAME.txt."""
    stop_ns = settle_ns + (periods + 2) * 1.6
    deck = corner.folder / f"{name}.sp"
    lines = deck_preamble(corner, f"SELDRO run at code {code}") + [
        SOLVER,
        f".param code={code}",
        *code_sources(),
        "vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        f".tran {LONG_STEP} {stop_ns:.1f}n {settle_ns - 5:.1f}n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata phases_{name}.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, corner.folder / f"{name}.log")
    return corner.folder / f"phases_{name}.txt"


def main_guard(function) -> None:
    """Run a bench entry point; a failure prints no figures and exits non-zero."""
    from seldro.measure import MeasureError

    try:
        function()
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
