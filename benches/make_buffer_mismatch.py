#!/usr/bin/env python3
# Phase buffer mismatch deck writer

from __future__ import annotations

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_name("buffer_mismatch.sp")
BUFFER = ROOT / "circuits" / "phase_buffer.sp"
SIZES = ROOT / "circuits" / "seldro_core.sp"
COUNT = 60
PERIOD_NS = 1.0
START_NS = 0.2
INPUT_LEVEL = 0.8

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

# settled vdcc in V, extracted duty loop
VDCC = {
    "tt": 0.732,
    "slow": 0.602,
    "fast": 0.867,
    "slow_cold": 0.385,
}

# vdcc search
SEARCH_STEPS = 10
SEARCH_TOLERANCE_PS = 0.2
SEARCH_GAIN_PS_PER_MV = 0.45
SEARCH_LIMIT_V = 0.15
SEARCH_SHARE_MARGIN = 0.2

# buffer device groups
GROUPS = {
    "header": ["xpc"],
    "first_pmos": ["xp1"],
    "first_nmos": ["xn1"],
    "second_inverter": ["xp2", "xn2"],
}
FIRST_STAGE = ["header", "first_pmos", "first_nmos"]

# runs and drawing groups
RUNS = [("nominal", [])] + [(group, [group]) for group in GROUPS] + [("all", list(GROUPS))]


@dataclass(frozen=True)
class Candidate:
    name: str
    # length factors, width alike
    lengths: dict[str, float] = field(default_factory=dict)


# The first candidate holds the corner's vdcc; the others are moved to its
# duty, as the loop would settle them.
CANDIDATES = (
    Candidate("present"),
    Candidate("long_header", {"xpc": 3.0}),
    Candidate("long_header_nmos", {"xpc": 3.0, "xn1": 3.0}),
)


@dataclass(frozen=True)
class Device:
    name: str
    nodes: list[str]
    line: str
    width: str
    length: str


def read_sizes() -> dict[str, float]:
    sizes = {}
    for line in SIZES.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                sizes[name] = float(value)
    if not sizes:
        raise SystemExit(f"no .param sizes in {SIZES}")
    return sizes


def read_buffer() -> tuple[list[str], dict[str, Device]]:
    text = BUFFER.read_text()
    header = re.search(r"(?m)^\.subckt\s+phase_buffer\s+(.*)$", text)
    if not header:
        raise SystemExit(f"no phase_buffer subcircuit in {BUFFER}")
    devices = {}
    for names in GROUPS.values():
        for name in names:
            found = re.search(rf"(?m)^{name}\s.*$", text)
            if not found:
                raise SystemExit(f"{name} is not in {BUFFER}")
            line = re.sub(r"\s+\$\s.*", "", found[0]).strip()
            words = line.split()
            width = re.search(r"\bw=(\S+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if not (width and length):
                raise SystemExit(f"{name} in {BUFFER} has no w= or l=")
            devices[name] = Device(name, words[1:5], line, width[1], length[1])
    # every device in a group
    listed = set(devices)
    drawn = set(re.findall(r"(?m)^(x\w+)\s.*sky130_fd_pr__", text))
    if drawn != listed:
        raise SystemExit(f"groups cover {sorted(listed)}, the buffer has {sorted(drawn)}")
    return header[1].split(), devices


def evaluate(expression: str, sizes: dict[str, float]) -> float:
    return float(eval(expression.strip("{}"), {"__builtins__": {}}, dict(sizes)))


def scaled_line(device: Device, factor: float) -> str:
    line = device.line
    width = re.fullmatch(r"\{(\w+)\}", device.width)
    if not width:
        raise SystemExit(f"{device.name}: its width {device.width} is not one named size")
    line = re.sub(rf"\b{width[1]}\b", f"({width[1]}*{factor:g})", line)
    named_length = re.fullmatch(r"\{(\w+)\}", device.length)
    if named_length:
        return re.sub(rf"\b{named_length[1]}\b", f"({named_length[1]}*{factor:g})", line)
    return re.sub(rf"\bl={re.escape(device.length)}(?=\s|$)", f"l={{{device.length}*{factor:g}}}", line)


def group_nodes(devices: list[Device]) -> list[str]:
    nodes = []
    for device in devices:
        for node in device.nodes:
            if node not in nodes:
                nodes.append(node)
    return nodes


def gate_area(candidate: Candidate, devices: list[Device], sizes: dict[str, float]) -> float:
    area = 0.0
    for device in devices:
        factor = candidate.lengths.get(device.name, 1.0)
        area += evaluate(device.width, sizes) * evaluate(device.length, sizes) * factor * factor
    return area


def subcircuits(candidate: Candidate, ports: list[str], devices: dict[str, Device], sizes: dict[str, float]) -> list[str]:
    name = candidate.name
    lines = []
    sizes_text = ", ".join(f"{device} L x{factor:g}" for device, factor in candidate.lengths.items()) or "as drawn"
    lines.append(f"* {name}: {sizes_text}")
    for group, members in GROUPS.items():
        chosen = [devices[member] for member in members]
        lines.append(f".subckt {group}_{name} {' '.join(group_nodes(chosen))} mismatch_factor={{{group}_mismatch}}")
        for device in chosen:
            factor = candidate.lengths.get(device.name)
            lines.append(scaled_line(device, factor) if factor else device.line)
        lines.append(f".ends {group}_{name}")

    # buffer and trip copy
    for title, kept, subckt_ports in (
        (f"buffer_{name}", list(GROUPS), ports),
        (f"first_{name}", FIRST_STAGE, ["in", "mid", "vdcc", "vdda", "vssa"]),
    ):
        lines.append(f".subckt {title} {' '.join(subckt_ports)}")
        for group in kept:
            nodes = group_nodes([devices[member] for member in GROUPS[group]])
            lines.append(f"x{group} {' '.join(nodes)} {group}_{name}")
        lines.append(f".ends {title}")
    return lines


def instances(candidate: Candidate, count: int) -> list[str]:
    name = candidate.name
    lines = [
        f"* {name}, {count} instances",
        f"vsup_{name} sup_{name} 0 {{vdd}}",
        f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {{tstart}} {{trise}} {{tfall}} {{thigh}} {{period}})",
        f"vvdcc_{name} vdcc_{name} 0 {{vdcc_level_{name}}}",
    ]
    for index in range(count):
        lines += [
            f"rs_{name}_{index} src_{name} in_{name}_{index} {{rsource}}",
            f"xbuf_{name}_{index} in_{name}_{index} out_{name}_{index} vdcc_{name} sup_{name} 0 buffer_{name}",
            f"xload_{name}_{index} out_{name}_{index} vload 0 phase_load",
            f"xtrip_{name}_{index} trip_{name}_{index} trip_{name}_{index} vdcc_{name} vtrip 0 first_{name}",
        ]
    return lines


def saves(candidate: Candidate, count: int) -> list[str]:
    name = candidate.name
    nodes = [f"i(vsup_{name})", f"i(vsrc_{name})"]
    for index in range(count):
        nodes += [f"v(in_{name}_{index})", f"v(out_{name}_{index})", f"v(trip_{name}_{index})"]
    return [f".save {' '.join(nodes[start:start + 8])}" for start in range(0, len(nodes), 8)]


def search(candidates: tuple[Candidate, ...]) -> list[str]:
    reference, *others = (candidate.name for candidate in candidates)
    lines = [f"let vdcc_{name} = level" for name in (reference, *others)]
    lines += [f"let gain_{name} = {SEARCH_GAIN_PS_PER_MV}" for name in others]
    lines += [
        "let search_step = 0",
        "let unsettled = 1",
        "while unsettled > 0",
        f"  if search_step >= {SEARCH_STEPS}",
        f'    echo "Error: the vdcc search did not settle in {SEARCH_STEPS} steps"',
        "    quit 1",
        "  end",
    ]
    lines += [f"  alterparam vdcc_level_{name} = $&vdcc_{name}" for name in (reference, *others)]
    lines += [
        "  reset",
        f"  tran 1p {START_NS + 2 * PERIOD_NS + 0.2:g}n 0 2p",
        "  let half = v(vdda)[0] / 2",
        "  let unsettled = 0",
    ]
    for name in (reference, *others):
        # A crossing measure that finds nothing fails the whole run, so the
        # share of the second period spent high is read first.
        window = f"from={START_NS + PERIOD_NS:g}n to={START_NS + 2 * PERIOD_NS:g}n"
        crossings = [
            "let m_out_rise = -1e30",
            "let m_out_fall = -1e30",
            f"meas tran m_out_rise when v(out_{name}_0)=half rise=2",
            f"meas tran m_out_fall when v(out_{name}_0)=half fall=2",
            "if m_out_rise < -1e29",
            f'  echo "Error: {name} has no second rise at vdcc $&vdcc_{name} V"',
            "  quit 1",
            "end",
            "if m_out_fall < -1e29",
            f'  echo "Error: {name} has no second fall at vdcc $&vdcc_{name} V"',
            "  quit 1",
            "end",
            f"let duty_now = (m_out_fall - m_out_rise) * 1e12 - {PERIOD_NS * 1e3 / 2:g}",
            f'echo "vdcc search step $&search_step: {name} at $&vdcc_{name} V, duty error $&duty_now ps"',
        ]
        lines += [
            f"* {name}",
            f"  let above = v(out_{name}_0) gt half",
            f"  meas tran m_search_share avg above {window}",
            f"  if m_search_share < {0.5 - SEARCH_SHARE_MARGIN:g}",
            f'    echo "Error: {name} is high for only $&m_search_share of the period at vdcc $&vdcc_{name} V"',
            "    quit 1",
            "  end",
        ]
        if name == reference:
            lines += [
                f"  if m_search_share > {0.5 + SEARCH_SHARE_MARGIN:g}",
                f'    echo "Error: {name} is high for $&m_search_share of the period at vdcc $&vdcc_{name} V"',
                "    quit 1",
                "  end",
            ]
            lines += [f"  {line}" for line in crossings]
            lines.append("  let target_duty = duty_now")
            continue
        # A phase that stays high is near the header's cut-off, so vdcc
        # steps down, halfway to the low end once there is one.
        lines += [
            f"  if m_search_share > {0.5 + SEARCH_SHARE_MARGIN:g}",
            f'    echo "vdcc search step $&search_step: {name} is high for $&m_search_share of the period at $&vdcc_{name} V"',
            "    let unsettled = unsettled + 1",
            f"    if have_low_{name} > 0.5",
            f"      let vdcc_{name} = (low_vdcc_{name} + vdcc_{name}) / 2",
            "    else",
            f"      let vdcc_{name} = vdcc_{name} - {SEARCH_LIMIT_V}",
            "    end",
            f"    if vdcc_{name} < 0",
            f'      echo "Error: {name} stays high down to vdcc 0 V"',
            "      quit 1",
            "    end",
            "  else",
        ]
        lines += [f"    {line}" for line in crossings]
        # Illinois steps, since duty against vdcc is strongly convex; before
        # a bracket each step halves the gain. A candidate that cannot reach
        # the duty is measured at 0 V.
        steps = [
            "  let miss = duty_now - target_duty",
            f"  if abs(miss) > {SEARCH_TOLERANCE_PS}",
            "    let unsettled = unsettled + 1",
            "    if miss > 0",
            f"      if side_{name} > 0",
            f"        let low_miss_{name} = low_miss_{name} / 2",
            "      end",
            f"      let high_vdcc_{name} = vdcc_{name}",
            f"      let high_miss_{name} = miss",
            f"      let side_{name} = 1",
            f"      let have_high_{name} = 1",
            "    else",
            f"      if side_{name} < 0",
            f"        let high_miss_{name} = high_miss_{name} / 2",
            "      end",
            f"      let low_vdcc_{name} = vdcc_{name}",
            f"      let low_miss_{name} = miss",
            f"      let side_{name} = -1",
            f"      let have_low_{name} = 1",
            "    end",
            f"    if have_low_{name} * have_high_{name} > 0.5",
            f"      let vdcc_{name} = low_vdcc_{name} + (high_vdcc_{name} - low_vdcc_{name}) * low_miss_{name} / (low_miss_{name} - high_miss_{name})",
            "    else",
            f"      let change = -miss / gain_{name} / 1e3",
            f"      let gain_{name} = gain_{name} / 2",
            f"      if change > {SEARCH_LIMIT_V}",
            f"        let change = {SEARCH_LIMIT_V}",
            "      end",
            f"      if change < -{SEARCH_LIMIT_V}",
            f"        let change = -{SEARCH_LIMIT_V}",
            "      end",
            f"      let vdcc_{name} = vdcc_{name} + change",
            "    end",
            f"    if vdcc_{name} < 0",
            f"      if railed_{name} > 0.5",
            "        let unsettled = unsettled - 1",
            f'        echo "{name} stays at vdcc 0 V, $&miss ps of duty error above the first candidate"',
            "      end",
            f"      let vdcc_{name} = 0",
            f"      let railed_{name} = 1",
            "    end",
            "  end",
        ]
        lines += [f"  {line}" for line in steps]
        lines.append("  end")
    lines += [
        "  let search_step = search_step + 1",
        "end",
    ]
    for name in (reference, *others):
        lines += [f"let vdcc_v_{name} = vdcc_{name}", f"let railed_{name} = vdcc_{name} le 0", f"print vdcc_v_{name} railed_{name}"]
    return lines


def corner_selection() -> list[str]:
    tt, slow, fast, cold = (SLOPES[key] for key in ("tt", "slow", "fast", "slow_cold"))
    return f"""* corner from supply and temperature
* A run off the corner grid takes the nearest corner's set.
op
let corner_vdd = v(vdda)
let corner_temp = @rsense[temp]
let rise = {tt[0]}
let fall = {tt[1]}
let level = {VDCC["tt"]}
if corner_vdd > 1.9
  let rise = {fast[0]}
  let fall = {fast[1]}
  let level = {VDCC["fast"]}
end
if corner_vdd < 1.7
  let rise = {slow[0]}
  let fall = {slow[1]}
  let level = {VDCC["slow"]}
  if corner_temp < 0
    let rise = {cold[0]}
    let fall = {cold[1]}
    let level = {VDCC["slow_cold"]}
  end
end
set rise_value = "$&rise"
set fall_value = "$&fall"
set level_value = "$&level"
alterparam slope_rise = $rise_value
alterparam slope_fall = $fall_value
echo "ring slopes: rise $rise_value mV/ps, fall $fall_value mV/ps; vdcc $level_value V"
let corner_vdcc_v = level
print corner_vdcc_v
""".splitlines()


CONTROL = """
* statistics of a vector
define sample_mean(values) mean(values)
define sample_sigma(values) sqrt(mean((values - mean(values))^2) * length(values) / (length(values) - 1))

* run table and search state
* Vectors made before the first analysis stay visible in every plot.
{tables}
let run_index = 0
{state}

{corner}

* each candidate's own vdcc
* The others move to the first candidate's duty error, on one instance.
{search}

foreach group {runs}
  echo "run $group"
{switches}
  reset

* trip levels
  op
  foreach candidate {names}
    let trip = 0 * vector({count})
    let k = 0
    while k < {count}
      set index = "$&k"
      let trip[k] = v(trip_{{$candidate}}_{{$index}})
      let k = k + 1
    end
    let trip_mean_mv_{{$candidate}}_{{$group}} = sample_mean(trip) * 1e3
    let trip_sigma_mv_{{$candidate}}_{{$group}} = sample_sigma(trip) * 1e3
    print trip_mean_mv_{{$candidate}}_{{$group}} trip_sigma_mv_{{$candidate}}_{{$group}}
  end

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
    let duty = 0 * vector({count})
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
      meas tran m_in_rise when v(in_{{$candidate}}_{{$index}})={level} rise=2
      meas tran m_out_rise when v(out_{{$candidate}}_{{$index}})=half rise=2
      meas tran m_in_fall when v(in_{{$candidate}}_{{$index}})={level} fall=2
      meas tran m_out_fall when v(out_{{$candidate}}_{{$index}})=half fall=2
      meas tran m_edge_rise trig v(out_{{$candidate}}_{{$index}}) val=low rise=2 targ v(out_{{$candidate}}_{{$index}}) val=high rise=2
      meas tran m_edge_fall trig v(out_{{$candidate}}_{{$index}}) val=high fall=2 targ v(out_{{$candidate}}_{{$index}}) val=low fall=2
      foreach m m_in_rise m_out_rise m_in_fall m_out_fall m_edge_rise m_edge_fall
        if $m < -1e29
          echo "measure $m failed on $candidate instance $index, run $group"
          set failed = 1
        end
      end
      let delay_rise[k] = m_out_rise - m_in_rise
      let delay_fall[k] = m_out_fall - m_in_fall
      let duty[k] = m_out_fall - m_out_rise - {period}n / 2
      let edge_rise[k] = m_edge_rise
      let edge_fall[k] = m_edge_fall
      let k = k + 1
    end

* duty and delay errors
* The delay error is the shift of the high pulse's centre.
    let delay = (delay_rise + delay_fall) / 2
    let duty_mean_ps_{{$candidate}}_{{$group}} = sample_mean(duty) * 1e12
    let duty_sigma_ps_{{$candidate}}_{{$group}} = sample_sigma(duty) * 1e12
    let delay_sigma_ps_{{$candidate}}_{{$group}} = sample_sigma(delay) * 1e12
    let rise_sigma_ps_{{$candidate}}_{{$group}} = sample_sigma(delay_rise) * 1e12
    let fall_sigma_ps_{{$candidate}}_{{$group}} = sample_sigma(delay_fall) * 1e12
    print duty_mean_ps_{{$candidate}}_{{$group}} duty_sigma_ps_{{$candidate}}_{{$group}} delay_sigma_ps_{{$candidate}}_{{$group}}
    print rise_sigma_ps_{{$candidate}}_{{$group}} fall_sigma_ps_{{$candidate}}_{{$group}}

* draws in sampled runs only
    let drawn = duty_sigma_ps_{{$candidate}}_{{$group}} + delay_sigma_ps_{{$candidate}}_{{$group}}
    if run_nominal[run_index] > 0.5
      if drawn > 1e-3
        echo "Error: $candidate drew mismatch in the nominal run, with every group off"
      end
    else
      if drawn < 1e-3
        echo "Error: $candidate drew no mismatch in run $group, which only a sampled run turns on"
      end
    end

* nominal figures
    if run_nominal[run_index] > 0.5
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
      let delay_rise_ps_{{$candidate}} = sample_mean(delay_rise) * 1e12
      let delay_fall_ps_{{$candidate}} = sample_mean(delay_fall) * 1e12
      let skew_ps_{{$candidate}} = delay_rise_ps_{{$candidate}} - delay_fall_ps_{{$candidate}}
      let edge_rise_ps_{{$candidate}} = sample_mean(edge_rise) * 1e12
      let edge_fall_ps_{{$candidate}} = sample_mean(edge_fall) * 1e12
      let edge_ratio_{{$candidate}} = edge_rise_ps_{{$candidate}} / edge_fall_ps_{{$candidate}}
      let current_ua_{{$candidate}} = m_supply / {count} * 1e6
      let input_ff_{{$candidate}} = (m_charge_rise - m_charge_fall) / 2 / supply / {count} * 1e15
      print delay_rise_ps_{{$candidate}} delay_fall_ps_{{$candidate}} skew_ps_{{$candidate}}
      print edge_rise_ps_{{$candidate}} edge_fall_ps_{{$candidate}} edge_ratio_{{$candidate}}
      print current_ua_{{$candidate}} input_ff_{{$candidate}}
    end
  end
  let run_index = run_index + 1
end

* gate areas, um2
{areas}

if $failed = 0
  let ok_meas = 1
  print ok_meas
else
  echo "some measures failed"
  quit 1
end
"""


def deck(candidates: tuple[Candidate, ...], count: int) -> str:
    sizes = read_sizes()
    ports, devices = read_buffer()
    names = " ".join(candidate.name for candidate in candidates)
    tt = SLOPES["tt"]
    input_devices = [device for device in devices.values() if device.nodes[1] == "in"]
    lines = [
        "SELDRO phase buffer mismatch by device group",
        "* Generated by benches/make_buffer_mismatch.py from the device lines of",
        "* circuits/phase_buffer.sp, with the sizes of circuits/seldro_core.sp.",
        "* Change the script and run it again rather than editing this file.",
        "* The instances are typed out, since m copies would share one draw.",
        "",
        ".include circuits/seldro_core.sp",
        "",
        "* ring node drive, mV/ps",
        f".param slope_rise={tt[0]} slope_fall={tt[1]}",
        f".param period={PERIOD_NS:g}n tstart={START_NS:g}n",
        ".param trise={vdd/(slope_rise*1e9)} tfall={vdd/(slope_fall*1e9)}",
        ".param thigh={period/2-trise/2-tfall/2}",
        "",
        "* ring stage output resistance",
        ".param rsource=2k",
        "",
        "* duty loop output, per candidate",
        ".param " + " ".join(f"vdcc_level_{candidate.name}={VDCC['tt']}" for candidate in candidates),
        "",
        "* group switches",
        "* Each group's subcircuit shadows the kit's mismatch_factor. Matched",
        "* groups still draw, so a sample gives each device one draw in every run.",
        ".param " + " ".join(f"{group}_mismatch=0" for group in GROUPS),
        "",
        "* supplies",
        "vdda vdda 0 {vdd}",
        "vload vload 0 {vdd}",
        "vtrip vtrip 0 {vdd}",
        "",
        "* temperature sense for the corner",
        "rsense vdda 0 1meg",
        "",
        "* phase wiring and divider clock input, matched",
        ".subckt phase_load ph vdda vssa mismatch_factor=0",
        "xclock ph clkb vdda vssa tspc_clock_input",
        "cload ph vssa 20f",
        ".ends phase_load",
        "",
    ]
    for candidate in candidates:
        lines += subcircuits(candidate, ports, devices, sizes)
        lines.append("")
    for candidate in candidates:
        lines += instances(candidate, count)
        lines.append("")
    lines.append(".save v(vdda)")
    for candidate in candidates:
        lines += saves(candidate, count)

    tables = [f"compose run_nominal values {' '.join('1' if not drawn else '0' for _, drawn in RUNS)}"]
    tables += [f"compose run_{group} values {' '.join('1' if group in drawn else '0' for _, drawn in RUNS)}"
               for group in GROUPS]
    switches = []
    for group in GROUPS:
        switches += [f"  let value = run_{group}[run_index]", f"  alterparam {group}_mismatch = $&value"]
    areas = []
    for candidate in candidates:
        name = candidate.name
        areas += [
            f"let input_gate_um2_{name} = {gate_area(candidate, input_devices, sizes):.4g}",
            f"let header_gate_um2_{name} = {gate_area(candidate, [devices['xpc']], sizes):.4g}",
            f"print input_gate_um2_{name} header_gate_um2_{name}",
        ]
    state = ["let target_duty = 0", "let search_step = 0", "let unsettled = 0"]
    for candidate in candidates:
        state += [f"let {kind}_{candidate.name} = 0"
                  for kind in ("vdcc", "gain", "railed", "low_vdcc", "low_miss", "high_vdcc", "high_miss", "have_low", "have_high", "side")]
    lines += ["", ".control", "set num_threads=1", "set failed = 0"]
    control = CONTROL.format(names=names, count=count, runs=" ".join(run for run, _ in RUNS),
                             tables="\n".join(tables), switches="\n".join(switches),
                             corner="\n".join(corner_selection()), areas="\n".join(areas),
                             state="\n".join(state), search="\n".join(search(candidates)),
                             level=INPUT_LEVEL, period=f"{PERIOD_NS:g}", window=f"{START_NS + PERIOD_NS:g}",
                             stop=f"{START_NS + 2 * PERIOD_NS + 0.2:g}")
    lines += control.splitlines()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_candidate(text: str) -> Candidate:
    name, *changes = text.split(":")
    lengths = {}
    for change in changes:
        device, _, factor = change.partition("=")
        lengths[device] = float(factor)
    return Candidate(name, lengths)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--output", type=Path, default=DECK)
    parser.add_argument("--candidate", action="append", type=parse_candidate,
                        help="name:device=factor:... , W and L of each device times factor, in place of the list")
    arguments = parser.parse_args()
    if arguments.count < 2:
        parser.error("a sigma needs at least two instances")

    candidates = tuple(arguments.candidate) if arguments.candidate else CANDIDATES
    _, devices = read_buffer()
    for candidate in candidates:
        if unknown := set(candidate.lengths) - set(devices):
            parser.error(f"{candidate.name}: no device {', '.join(sorted(unknown))} in the buffer")
    print(f"writing {arguments.output}: {len(candidates)} candidates, {arguments.count} instances each, {len(RUNS)} runs")
    arguments.output.write_text(deck(candidates, arguments.count))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
