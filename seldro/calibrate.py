# Whole-circuit calibration bench

from __future__ import annotations

from seldro import bench, measure

VVP = bench.ROOT / "build/rtl/seldro_cal.vvp"
REFERENCE_PERIOD_NS = 20.0
AFTER_LOCK_NS = 60.0


def cosim_lines(corner: bench.Corner, trim: int, stop_ns: float) -> list[str]:
    vdd = corner.vdd
    half = vdd / 2
    trim_bits = [(trim >> bit) & 1 for bit in range(5)]
    lines = [
        # reference clock through its 50 ohm source into a kit buffer
        f"vref ref_source 0 pulse(0 {vdd} 0 100p 100p {REFERENCE_PERIOD_NS / 2 - 0.1:.3f}n {REFERENCE_PERIOD_NS}n)",
        "rref ref_source ref_clk 50",
        "xbref ref_clk 0 0 vccd vccd ref_clk_buf sky130_fd_sc_hd__buf_2",

        # reset, power-down and test-path pins
        # Each starts low and rises after the first nanosecond, so the
        # logic sees a real edge.
        f"vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})",
        f"vpd pd_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)",
        f"vload load 0 pwl(0 0 1n 0 1.1n {vdd})",
    ]
    for bit, value in enumerate(trim_bits):
        level = vdd if value else 0
        lines.append(f"vtrim{bit} trim{bit} 0 pwl(0 0 1n 0 1.1n {level})")
    lines += [
        # bridges into the logic
        "aadc [ref_clk_buf rst_n pd_in load trim4 trim3 trim2 trim1 trim0 div4_out] "
        "[d_ref d_rst d_pd d_load d_t4 d_t3 d_t2 d_t1 d_t0 d_div4] to_logic",
        f".model to_logic adc_bridge in_low={half:.3f} in_high={half:.3f} rise_delay=10p fall_delay=10p",
        "acal [d_ref d_rst d_pd d_load d_t4 d_t3 d_t2 d_t1 d_t0 d_div4] [d_c4 d_c3 d_c2 d_c1 d_c0 d_lock] logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./{VVP.name}\"]",
        "adac [d_c4 d_c3 d_c2 d_c1 d_c0 d_lock] [code4 code3 code2 code1 code0 lock] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "clock lock 0 1f",
        ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdda) i(vdda)",
        # Keep breakpoints apart: without a floor, the lock bridge's edge
        # and the ring's steps met in a 6e-24 s step at 961 ns.
        ".option minbreak=1e-13",

        # Lock can't rise before 27 reference cycles after pd release, so
        # nothing is stored before 500 ns.
        f".tran {bench.LONG_STEP} {stop_ns:.0f}n 500n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let half = v(vdda)[0]/2",
        f"meas tran lock_peak max v(lock) from=0 to={stop_ns}n",
        "if lock_peak > half",
        "  meas tran t_lock when v(lock)=$&half rise=1",
        "else",
        f"  let t_lock = {stop_ns - AFTER_LOCK_NS:.0f}e-9",
        "end",
        "let t_lock_ns = t_lock*1e9",
        "echo \"lock_peak: $&lock_peak\"",
        "echo \"lock_ns: $&t_lock_ns\"",
        "let t_from = t_lock + 20e-9",
        f"meas tran supply avg i(vdda) from=$&t_from to={stop_ns}n",
        "let power = -supply*v(vdda)[0]",
        "echo \"power_w: $&power\"",
        # lock and the final code leave the logic on the same reference
        # edge, and t_lock is the middle of lock's rising edge, so the held
        # levels are read from 2 ns after it, past both bridge edges.
        "let t_held = t_lock + 2e-9",
        f"meas tran lock_low min v(lock) from=$&t_held to={stop_ns}n",
        "echo \"lock_low: $&lock_low\"",
    ]
    for bit in range(5):
        lines += [
            f"meas tran code{bit}_min min v(code{bit}) from=$&t_held to={stop_ns}n",
            f"meas tran code{bit}_max max v(code{bit}) from=$&t_held to={stop_ns}n",
            f"echo \"code{bit}_range: $&code{bit}_min $&code{bit}_max\"",
        ]
    lines += [
        "wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)",
        ".endc",
        ".end",
    ]
    return lines


def held_code(text: str, vdd: float) -> int | None:
    """The code after lock, or None when a bit moved or sat mid-rail."""
    code = 0
    for bit in range(5):
        rows = [line for line in text.splitlines() if line.startswith(f"code{bit}_range: ")]
        if not rows:
            raise bench.BenchError(f"no range printed for code bit {bit}")
        low, high = (float(value) for value in rows[-1].split()[1:3])
        if high < 0.1 * vdd:
            continue
        if low > 0.9 * vdd:
            code |= 1 << bit
            continue
        return None
    return code


def run() -> None:
    corner = bench.Corner.from_environment()
    if not VVP.exists():
        raise bench.BenchError(f"{VVP.relative_to(bench.ROOT)} is missing; run make rtl")
    bench.say(f"calibrate at {corner.name}, {corner.vdd} V, {corner.temp} C")

    # link the logic into the run folder
    # ngspice lowers the case of a path in sim_args, so the deck names the
    # model by a short relative path that has no capitals.
    link = corner.folder / VVP.name
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)

    # code search with the analog blocks alone
    # The load path starts from {trim[4:1], 1}, so the logic's own decision
    # on bit 0 is the one made in the whole circuit.
    code, _ = bench.code_search(corner)
    trim = code | 1

    # whole circuit with the logic deciding bit 0
    # Without the extra window the logic locks 27 reference cycles after
    # pd release, and with it 48; the run covers the longer path.
    stop_ns = 10 + (48 + 2) * REFERENCE_PERIOD_NS + AFTER_LOCK_NS
    deck = corner.folder / "calibrate.sp"
    deck.write_text("\n".join(bench.deck_preamble(corner, "SELDRO whole-circuit calibration")
                              + [bench.SOLVER] + cosim_lines(corner, trim, stop_ns)) + "\n")
    bench.say(f"whole circuit from trim code {trim}, {stop_ns:.0f} ns")
    text = bench.run_ngspice(deck, corner.folder / "calibrate.log")

    lock_peak = bench.read_values(text, "lock_peak")[-1]
    lock_ns = bench.read_values(text, "lock_ns")[-1]
    power_w = bench.read_values(text, "power_w")[-1]
    lock_low = bench.read_values(text, "lock_low")[-1]
    code = held_code(text, corner.vdd)
    if lock_peak > corner.vdd / 2:
        bench.say(f"lock at {lock_ns:.1f} ns, code after lock {code}")
    else:
        bench.say("lock never rose; edges and power are read over the last part of the run")

    # ten edges after lock
    result = measure.measure_file(corner.folder / "phases.txt", vdd=corner.vdd, start=(lock_ns + 10) * 1e-9)
    bench.say(f"edges in order over {result.periods} periods, worst interval error "
              f"{result.interval_error * 1e12:.1f} ps")

    held = lock_peak > corner.vdd / 2 and code is not None and lock_low > 0.9 * corner.vdd
    bench.figure("locked", 1 if held else 0)
    bench.figure("freq_ghz", result.frequency / 1e9)
    bench.figure("analog_power_mw", power_w * 1e3)
    bench.figure("lock_ns", lock_ns)
    bench.figure("final_code", code if code is not None else -1)
    bench.figure("interval_error_ps", result.interval_error * 1e12)


def main() -> None:
    bench.main_guard(run)


if __name__ == "__main__":
    main()
