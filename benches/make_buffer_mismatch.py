#!/usr/bin/env python3
# Phase buffer mismatch deck writer

from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).with_name("buffer_mismatch.sp")
COUNT = 60
PERIOD_NS = 1.0
START_NS = 0.2

# Ring node slopes in mV/ps, rising and falling, read on r0 between 0.75 V
# and 0.85 V in nominal runs of the whole analog circuit (the range deck's
# circuit at two codes a corner, 1.02 to 1.14 GHz) and taken to 1.00 GHz
# along the line through the two. The ring swings to only 1.47 V at slow
# and slow_cold, and its rise slows above 1 V, so a ramp is exact only
# near the trip.
SLOPES = {
    "tt": (4.4, 11.4),
    "slow": (3.6, 9.0),
    "fast": (5.0, 13.2),
    "slow_cold": (4.5, 11.4),
}


@dataclass(frozen=True)
class Candidate:
    name: str
    first_p: float
    first_n: float
    first_l: float
    second_p: float
    second_n: float


CANDIDATES = (
    Candidate("base", 1.0, 1.07, 0.15, 2.5, 2.0),
    Candidate("w2", 2.0, 2.14, 0.15, 2.5, 2.0),
    Candidate("w4", 4.0, 4.28, 0.15, 2.5, 2.0),
    Candidate("w4s63", 4.0, 4.28, 0.15, 6.0, 3.0),
    Candidate("w2s62", 2.0, 2.14, 0.15, 6.0, 2.0),
    Candidate("w3s72", 3.0, 3.21, 0.15, 7.0, 2.0),
    Candidate("w4s72", 4.0, 4.28, 0.15, 7.0, 2.0),
    Candidate("w4s825", 4.0, 4.28, 0.15, 8.0, 2.5),
    Candidate("l25s62", 3.0, 2.14, 0.25, 6.0, 2.0),
)


def device(name: str, drain: str, gate: str, source: str, bulk: str, model: str, width: float, length: float) -> str:
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (
        f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width:g} l={length:g} "
        f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    )


def first_inverter(candidate: Candidate, node_in: str, node_out: str) -> list[str]:
    return [
        device("p1", node_out, node_in, "vdda", "vdda", "pfet_01v8", candidate.first_p, candidate.first_l),
        device("n1", node_out, node_in, "vssa", "vssa", "nfet_01v8_lvt", candidate.first_n, candidate.first_l),
    ]


def subcircuits(candidate: Candidate) -> list[str]:
    name = candidate.name
    lines = [f"* {name}: first {candidate.first_p:g}/{candidate.first_n:g} um at {candidate.first_l:g} um, "
             f"second {candidate.second_p:g}/{candidate.second_n:g} um"]
    lines.append(f".subckt first_{name} in out vdda vssa")
    lines += first_inverter(candidate, "in", "out")
    lines.append(f".ends first_{name}")
    lines.append(f".subckt buffer_{name} in out vdda vssa")
    lines += first_inverter(candidate, "in", "mid")
    lines.append(device("p2", "out", "mid", "vdda", "vdda", "pfet_01v8", candidate.second_p, 0.15))
    lines.append(device("n2", "out", "mid", "vssa", "vssa", "nfet_01v8", candidate.second_n, 0.15))
    lines.append(f".ends buffer_{name}")
    return lines


def instances(candidate: Candidate, count: int) -> list[str]:
    name = candidate.name
    lines = [
        f"* {name}, {count} instances",
        f"vsup_{name} sup_{name} 0 {{vdd}}",
        f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {{tstart}} {{trise}} {{tfall}} {{thigh}} {{period}})",
    ]
    for index in range(count):
        lines += [
            f"rs_{name}_{index} src_{name} in_{name}_{index} {{rsource}}",
            f"xbuf_{name}_{index} in_{name}_{index} out_{name}_{index} sup_{name} 0 buffer_{name}",
            f"cl_{name}_{index} out_{name}_{index} 0 20f",
            f"xck_{name}_{index} out_{name}_{index} ck_{name}_{index} vload 0 tspc_clock_input",
            f"xtrip_{name}_{index} trip_{name}_{index} trip_{name}_{index} vtrip 0 first_{name}",
        ]
    return lines


def saves(candidate: Candidate, count: int) -> list[str]:
    name = candidate.name
    nodes = [f"i(vsup_{name})", f"i(vsrc_{name})"]
    for index in range(count):
        nodes += [f"v(in_{name}_{index})", f"v(out_{name}_{index})", f"v(trip_{name}_{index})"]
    return [f".save {' '.join(nodes[start:start + 8])}" for start in range(0, len(nodes), 8)]


def slope_selection() -> list[str]:
    tt, slow, fast, cold = (SLOPES[key] for key in ("tt", "slow", "fast", "slow_cold"))
    return f"""* ring slopes of the corner, told apart by supply and temperature
* A run off the corner grid takes the set of the nearest corner.
let corner_vdd = v(vdda)
let corner_temp = @rsense[temp]
let rise = {tt[0]}
let fall = {tt[1]}
if corner_vdd > 1.9
  let rise = {fast[0]}
  let fall = {fast[1]}
end
if corner_vdd < 1.7
  let rise = {slow[0]}
  let fall = {slow[1]}
  if corner_temp < 0
    let rise = {cold[0]}
    let fall = {cold[1]}
  end
end
set rise_value = "$&rise"
set fall_value = "$&fall"
alterparam slope_rise = $rise_value
alterparam slope_fall = $fall_value
reset
echo "ring slopes: rise $rise_value mV/ps, fall $fall_value mV/ps"
""".splitlines()


CONTROL = """
* statistics of a vector
define sample_mean(values) mean(values)
define sample_sigma(values) sqrt(mean((values - mean(values))^2) * length(values) / (length(values) - 1))

* trip levels of the self-biased first inverters
op
foreach candidate {names}
  let trip = 0 * vector({count})
  let k = 0
  while k < {count}
    set index = "$&k"
    let trip[k] = v(trip_{{$candidate}}_{{$index}})
    let k = k + 1
  end
  let trip_mean_mv_{{$candidate}} = sample_mean(trip) * 1e3
  let trip_sigma_mv_{{$candidate}} = sample_sigma(trip) * 1e3
  print trip_mean_mv_{{$candidate}} trip_sigma_mv_{{$candidate}}
end

{slopes}

* two cycles at 1 GHz, read on the second
tran 1p {stop}n 0 2p
let supply = v(vdda)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let window_start = {window}n
let window_end = window_start + {period}n
let fall_start = window_start + {period}n / 2 + (supply / $rise_value - supply / $fall_value) / 2 * 1e-9

foreach candidate {names}
  let delay_rise = 0 * vector({count})
  let delay_fall = 0 * vector({count})
  let edge_rise = 0 * vector({count})
  let edge_fall = 0 * vector({count})
  let k = 0
  while k < {count}
    set index = "$&k"
    let m_in_rise = -1e30
    let m_out_rise = -1e30
    let m_in_fall = -1e30
    let m_out_fall = -1e30
    let m_edge_rise = -1e30
    let m_edge_fall = -1e30
    meas tran m_in_rise when v(in_{{$candidate}}_{{$index}})=0.8 rise=2
    meas tran m_out_rise when v(out_{{$candidate}}_{{$index}})=half rise=2
    meas tran m_in_fall when v(in_{{$candidate}}_{{$index}})=0.8 fall=2
    meas tran m_out_fall when v(out_{{$candidate}}_{{$index}})=half fall=2
    meas tran m_edge_rise trig v(out_{{$candidate}}_{{$index}}) val=low rise=2 targ v(out_{{$candidate}}_{{$index}}) val=high rise=2
    meas tran m_edge_fall trig v(out_{{$candidate}}_{{$index}}) val=high fall=2 targ v(out_{{$candidate}}_{{$index}}) val=low fall=2
    foreach m m_in_rise m_out_rise m_in_fall m_out_fall m_edge_rise m_edge_fall
      if $m < -1e29
        echo "measure $m failed on $candidate instance $index"
        set failed = 1
      end
    end
    let delay_rise[k] = m_out_rise - m_in_rise
    let delay_fall[k] = m_out_fall - m_in_fall
    let edge_rise[k] = m_edge_rise
    let edge_fall[k] = m_edge_fall
    let k = k + 1
  end

  * supply current and input charge per buffer
  let m_supply = -1e30
  let m_charge_rise = -1e30
  let m_charge_fall = -1e30
  let supply_current = -i(vsup_{{$candidate}})
  let source_current = -i(vsrc_{{$candidate}})
  meas tran m_supply avg supply_current from=window_start to=window_end
  meas tran m_charge_rise integ source_current from=window_start to=fall_start
  meas tran m_charge_fall integ source_current from=fall_start to=window_end
  foreach m m_supply m_charge_rise m_charge_fall
    if $m < -1e29
      echo "measure $m failed on $candidate"
      set failed = 1
    end
  end

  * figures
  * An interval runs from one buffer's edge to the next buffer's edge of the
  * other direction, so its random part adds the two delay sigmas in quadrature.
  let delay_rise_ps_{{$candidate}} = sample_mean(delay_rise) * 1e12
  let delay_fall_ps_{{$candidate}} = sample_mean(delay_fall) * 1e12
  let skew_ps_{{$candidate}} = delay_rise_ps_{{$candidate}} - delay_fall_ps_{{$candidate}}
  let sigma_rise_ps_{{$candidate}} = sample_sigma(delay_rise) * 1e12
  let sigma_fall_ps_{{$candidate}} = sample_sigma(delay_fall) * 1e12
  let sigma_interval_ps_{{$candidate}} = sqrt(sigma_rise_ps_{{$candidate}}^2 + sigma_fall_ps_{{$candidate}}^2)
  let edge_rise_ps_{{$candidate}} = sample_mean(edge_rise) * 1e12
  let edge_fall_ps_{{$candidate}} = sample_mean(edge_fall) * 1e12
  let edge_ratio_{{$candidate}} = edge_rise_ps_{{$candidate}} / edge_fall_ps_{{$candidate}}
  let current_ua_{{$candidate}} = m_supply / {count} * 1e6
  let input_ff_{{$candidate}} = (m_charge_rise - m_charge_fall) / 2 / supply / {count} * 1e15
  print delay_rise_ps_{{$candidate}} delay_fall_ps_{{$candidate}} skew_ps_{{$candidate}}
  print sigma_rise_ps_{{$candidate}} sigma_fall_ps_{{$candidate}} sigma_interval_ps_{{$candidate}}
  print edge_rise_ps_{{$candidate}} edge_fall_ps_{{$candidate}} edge_ratio_{{$candidate}}
  print current_ua_{{$candidate}} input_ff_{{$candidate}}
end

if $failed = 0
  let ok_meas = 1
  print ok_meas
else
  echo "some measures failed"
  quit 1
end
"""


def deck(candidates: tuple[Candidate, ...], count: int) -> str:
    names = " ".join(candidate.name for candidate in candidates)
    tt = SLOPES["tt"]
    lines = [
        "SELDRO phase buffer mismatch",
        "* Written by benches/make_buffer_mismatch.py, which types out the instances",
        "* (each draws its own mismatch, as m copies would share one); edit the script.",
        "",
        ".include circuits/tspc_div4.sp",
        "",
        "* ring node drive, slopes in mV/ps",
        "* The control block sets each corner's slopes, from nominal ring runs",
        "* near 1 GHz read between 0.75 V and 0.85 V.",
        f".param slope_rise={tt[0]} slope_fall={tt[1]}",
        f".param period={PERIOD_NS:g}n tstart={START_NS:g}n",
        ".param trise={vdd/(slope_rise*1e9)} tfall={vdd/(slope_fall*1e9)}",
        ".param thigh={period/2-trise/2-tfall/2}",
        "",
        "* The source resistance stands for the ring stage output. Each delay is",
        "* read at the buffer's own input, so the drop across it is not counted.",
        ".param rsource=2k",
        "",
        "* supplies",
        "* The trip copies and the divider clock inputs have their own supplies,",
        "* so each candidate supply carries its buffers alone.",
        "vdda vdda 0 {vdd}",
        "vload vload 0 {vdd}",
        "vtrip vtrip 0 {vdd}",
        "",
        "* temperature sense for the corner",
        "rsense vdda 0 1meg",
        "",
    ]
    for candidate in candidates:
        lines += subcircuits(candidate)
        lines.append("")
    for candidate in candidates:
        lines += instances(candidate, count)
        lines.append("")
    lines.append(".save v(vdda)")
    for candidate in candidates:
        lines += saves(candidate, count)
    lines += ["", ".control", "set num_threads=1", "set failed = 0"]
    control = CONTROL.format(names=names, count=count, slopes="\n".join(slope_selection()),
                             period=f"{PERIOD_NS:g}", window=f"{START_NS + PERIOD_NS:g}",
                             stop=f"{START_NS + 2 * PERIOD_NS + 0.2:g}")
    lines += control.splitlines()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_candidate(text: str) -> Candidate:
    name, *sizes = text.split(":")
    return Candidate(name, *(float(size) for size in sizes))


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--output", type=Path, default=DECK)
    parser.add_argument("--candidate", action="append", type=parse_candidate,
                        help="name:first_p:first_n:first_l:second_p:second_n in um, in place of the list")
    arguments = parser.parse_args()
    if arguments.count < 2:
        parser.error("a sigma needs at least two instances")

    candidates = tuple(arguments.candidate) if arguments.candidate else CANDIDATES
    arguments.output.write_text(deck(candidates, arguments.count))
    print(f"wrote {arguments.output}: {len(candidates)} candidates, {arguments.count} instances each")


if __name__ == "__main__":
    main()
