# Ring model against the transistors

from __future__ import annotations

from dataclasses import dataclass

from seldro import bench, blocks, measure, model

CODES = model.CODES
START_NS = 40.0
STEP_NS = 20.0
WINDOW_NS = 8.0
EDGE_NS = 0.1


@dataclass(frozen=True)
class RingPoint:
    code: int
    frequency: float
    drift: float


def code_ramp_sources(start_ns: float = START_NS, step_ns: float = STEP_NS) -> list[str]:
    """Code bits that count up one unit per step, each through a pwl source."""
    lines = []
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for code in range(1, CODES):
            value = (code >> bit) & 1
            if value == level:
                continue
            at = start_ns + (code - 1) * step_ns
            points.append(f"{at:.1f}n {{vdd*{level}}}")
            points.append(f"{at + EDGE_NS:.1f}n {{vdd*{value}}}")
            level = value
        lines.append(f"vc{bit} code{bit} 0 pwl({' '.join(points)})")
    return lines


def step_window(code: int) -> tuple[float, float]:
    """Time span in s over which the ring is read at one code."""
    end = START_NS + code * STEP_NS
    return (end - WINDOW_NS) * 1e-9, end * 1e-9


def ring_sweep(corner: bench.Corner) -> tuple[list[RingPoint], measure.Waveform]:
    """The ring's frequency at every code, from one transient."""
    stop_ns = START_NS + (CODES - 1) * STEP_NS
    deck = corner.folder / "ring_sweep.sp"
    lines = bench.deck_preamble(corner, "SELDRO ring at every code") + [
        bench.SOLVER,
        *code_ramp_sources(),
        "vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        f".tran 10p {stop_ns:.1f}n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata ring_sweep.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    bench.say(f"ring at {CODES} codes in one transient of {stop_ns:.0f} ns")
    bench.run_ngspice(deck, corner.folder / "ring_sweep.log")
    waveform = measure.read_wrdata(corner.folder / "ring_sweep.txt")
    return read_sweep(waveform, corner.vdd), waveform


def read_sweep(waveform: measure.Waveform, vdd: float) -> list[RingPoint]:
    rising, _ = measure.find_edges(waveform.time, waveform.voltages[0], vdd)
    points = []
    for code in range(CODES):
        begin, end = step_window(code)
        edges = rising[(rising >= begin) & (rising <= end)]
        if edges.size < 5:
            raise bench.BenchError(f"ring gave {edges.size} rising edges at code {code}, too few to read")

        # compare the two halves of the window to show the step has settled
        half = edges.size // 2
        first = (half - 1) / (edges[half - 1] - edges[0])
        second = (edges.size - half - 1) / (edges[-1] - edges[half])
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        drift = (second - first) / frequency
        points.append(RingPoint(code, frequency, drift))
    return points


def window_edges(waveform: measure.Waveform, vdd: float, code: int) -> measure.Measurement:
    """The ten buffered edges over the window of one code, nominal devices."""
    begin, end = step_window(code)
    keep = (waveform.time >= begin) & (waveform.time <= end)
    part = measure.Waveform(waveform.time[keep], waveform.voltages[:, keep], waveform.names)
    return measure.measure(part, vdd)


def corner_model(corner: bench.Corner) -> model.RingModel:
    """Block runs at this corner and the ring model built on them."""
    path = corner.folder / "blocks.json"
    runs = blocks.run_blocks(corner)
    runs.save(path)
    return model.RingModel(runs)


def corner_frequencies(corner: bench.Corner) -> list[float]:
    """Model frequency in GHz at every code, from this corner's block runs."""
    return [frequency / 1e9 for frequency in corner_model(corner).frequencies()]


def run() -> None:
    corner = bench.Corner.from_environment()
    bench.say(f"model at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # model from block runs
    ring = corner_model(corner)
    runs = ring.runs
    bench.say(f"switches: kn {runs.kn * 1e3:.3f} mA/V2, Vtn {runs.vtn:.3f} V, "
              f"kp {runs.kp * 1e3:.3f} mA/V2, Vtp {runs.vtp:.3f} V (square law over the upper half of the gate swing)")
    bench.say(f"node capacitance {runs.node_capacitance * 1e15:.2f} fF, buffer trip {runs.buffer_trip:.3f} V")
    bench.say(f"empirical period addition {model.EMPIRICAL_PS} ps, fitted at tt on code {model.EMPIRICAL_CODE}")

    # transistors at every code
    points, waveform = ring_sweep(corner)
    worst_code, worst_error = 0, 0.0
    for point in points:
        predicted = ring.frequency(point.code)
        error = (predicted / point.frequency - 1) * 100
        bench.say(f"code {point.code}: ring {point.frequency / 1e9:.4f} GHz, model {predicted / 1e9:.4f} GHz, "
                  f"error {error:+.2f} %, ring drift over its window {point.drift * 100:+.2f} %")
        if abs(error) > abs(worst_error):
            worst_code, worst_error = point.code, error
        if abs(point.drift) > 0.01:
            raise bench.BenchError(f"the ring had not settled at code {point.code} "
                                   f"({point.drift * 100:+.2f} % across its window)")

    # calibrated code, as the search keeps it
    code = ring.calibrated_code()
    ring_code = max([point.code for point in points if point.frequency < model.TARGET_HZ], default=0)
    bench.say(f"calibrated code: model {code}, ring {ring_code}")

    # edge split, model against the nominal ring at the ring's code
    edges = window_edges(waveform, corner.vdd, ring_code)
    split = ring.split(ring_code)
    bench.say(f"edge split at code {ring_code}: model {abs(split) * 1e12:.1f} ps at the ring node "
              f"(buffers' own delays left out), ring {edges.interval_error * 1e12:.1f} ps on the buffered outputs")

    # stage at the calibrated code
    stage = ring.stage(code)
    fall_step, rise_step = ring.step_delays(code)
    bench.say(f"stage at code {code}: fall {stage.fall.delay * 1e12:.1f} ps, rise {stage.rise.delay * 1e12:.1f} ps; "
              f"equations (1) and (4) for a step input give {fall_step * 1e12:.1f} and {rise_step * 1e12:.1f} ps")
    bench.say(f"pre-charge {stage.precharge:.3f} V against Vtn {runs.vtn:.3f} V, "
              f"header to footer {ring.ratio(code):.3f}")
    speedup, match = ring.speedup_equal_current(0)
    bench.say(f"speed-up over the conventional ring: {ring.speedup_equal_code(code):.3f} at equal code, "
              f"{speedup:.3f} at equal supply current (skewed code 0 against conventional code {match:.1f})")
    per_current = ring.frequency(model.EMPIRICAL_CODE) / ring.dac_current(model.EMPIRICAL_CODE)

    bench.figure("max_error_pct", abs(worst_error))
    bench.figure("worst_code", worst_code)
    bench.figure("signed_error_pct", worst_error)
    bench.figure("empirical_fit_ps", model.fit_empirical(runs, points[model.EMPIRICAL_CODE].frequency))
    bench.figure("code_model", code)
    bench.figure("code_ring", ring_code)
    bench.figure("freq_model_ghz", ring.frequency(code) / 1e9)
    bench.figure("split_model_ps", abs(split) * 1e12)
    bench.figure("split_ring_ps", edges.interval_error * 1e12)
    bench.figure("ratio", ring.ratio(code))
    bench.figure("ratio_max", max(ring.ratio(other) for other in range(model.CODES)))
    bench.figure("precharge_margin_v", ring.precharge_margin(code))
    bench.figure("speedup_equal_code", ring.speedup_equal_code(code))
    bench.figure("speedup_equal_current", speedup)
    bench.figure("mhz_per_ua", per_current / 1e6 * 1e-6)
    bench.figure("node_capacitance_ff", runs.node_capacitance * 1e15)


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
