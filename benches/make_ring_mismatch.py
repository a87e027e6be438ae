#!/usr/bin/env python3
"""Ring mismatch deck writer"""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIODS = 6
SETTLE_NS = 35
RELEASE_NS = 2
STOP_NS = 47

# device groups, with their instances in circuits/ and their ports
GROUPS = {
    "headers": ("nsd_ring.sp", ["xh0", "xh1", "xh2", "xh3", "xh4"], "h0 h1 h2 h3 h4 vbp vdda"),
    "pmos_switches": ("nsd_ring.sp", ["xp0", "xp1", "xp2", "xp3", "xp4"], "r0 r1 r2 r3 r4 h0 h1 h2 h3 h4 vdda"),
    "nmos_switches": ("nsd_ring.sp", ["xn0", "xn1", "xn2", "xn3", "xn4"], "r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vssa"),
    "footers": ("nsd_ring.sp", ["xf0", "xf1", "xf2", "xf3", "xf4"], "f0 f1 f2 f3 f4 vbn vssa"),
    "clamps": ("nsd_ring.sp", ["xc0", "xc1", "xc2", "xc3", "xc4"], "r0 r1 r2 r3 r4 pd pd_b vdda vssa"),
    "first_inverters": ("phase_buffer.sp", ["xp1", "xn1"], "in mid vdda vssa"),
    "second_inverters": ("phase_buffer.sp", ["xp2", "xn2"], "mid out vdda vssa"),
}
MEASURED = ["headers", "footers", "nmos_switches", "pmos_switches", "first_inverters", "second_inverters"]

# named sizes of seldro_core.sp that the price runs scale
SCALED = {
    "headers": ["header_w", "header_l"],
    "footers": ["footer_w", "footer_l"],
    "nmos_switches": ["nswitch_w"],
    "pmos_switches": ["pswitch_w"],
}

# Price runs. Header and footer gates get twice the area at the drawn current:
# W times L is doubled, and L is the one that gives the drawn current at tt,
# code 4 (operating points with the header drain 0.5 V below VDD and the
# footer drain at 0.5 V). The lvt header loses current fast with length
# near threshold, so W and L both at 1.414 would leave it 24% short. The
# long headers' drain junctions grow with W and put the ring into a harmonic
# mode at tt and slow_cold, which the deck reports as an error.
PRICES = [
    ("long_headers", "headers", {"header_w": 2 / 1.277, "header_l": 1.277}),
    ("long_footers", "footers", {"footer_w": 2 / 1.588, "footer_l": 1.588}),
    ("wide_nmos_switches", "nmos_switches", {"nswitch_w": 1.5}),
    ("wide_pmos_switches", "pmos_switches", {"pswitch_w": 1.5}),
]

# buffered edges in ring order: phase, direction
EDGES = [(edge % 5, "rise" if edge % 2 == 0 else "fall") for edge in range(10)]


def device_lines(file, names):
    text = (ROOT / "circuits" / file).read_text()
    lines = []
    for name in names:
        found = re.search(rf"(?m)^{name}\s.*$", text)
        if not found:
            raise SystemExit(f"{name} is not in circuits/{file}")
        lines.append(re.sub(r"\s+\$\s.*", "", found[0]).strip())
    return lines


def group_subcircuits():
    out = []
    for group, (file, names, ports) in GROUPS.items():
        switch = "mismatch_factor=0" if group == "clamps" else f"mismatch_factor={{{group}_mismatch}}"
        sizes = "".join(f" {size}={{{size}*{size}_scale}}" for size in SCALED.get(group, []))
        out.append(f".subckt {group} {ports} {switch}{sizes}")
        out += device_lines(file, names)
        out += [".ends", ""]
    return out


def runs():
    """Label, group with mismatch (None for a matched run), scales, price run."""
    table = [("nominal", None, {}, False)] + [(group, group, {}, False) for group in MEASURED]
    for label, group, scales in PRICES:
        table += [(f"{label}_nominal", None, scales, True), (label, group, scales, True)]
    return table


def control(table, copies):
    sizes = [size for group in SCALED.values() for size in group]
    out = [
        ".control",
        "set num_threads=1",
        f"let copies = {copies}",
        f"let periods = {PERIODS}",
        f"let settle = {RELEASE_NS + SETTLE_NS}e-9",
        "let failures = 0",
        "let nominal = vector(10)*0",
        "",
        "* run table",
        "compose run_nominal values " + " ".join("0" if group else "1" for _, group, _, _ in table),
        "compose run_price values " + " ".join("1" if price else "0" for *_, price in table),
    ]
    out += [f"compose run_{group} values " + " ".join("1" if one == group else "0" for _, one, _, _ in table) for group in MEASURED]
    out += [f"compose run_{size}_scale values " + " ".join(f"{scales.get(size, 1):.4g}" for _, _, scales, _ in table) for size in sizes]
    out += [
        "",
        "let run = 0",
        "foreach label " + " ".join(label for label, *_ in table),
        "",
        "* prices=0 runs the groups, prices=1 the scaled sizes",
        "  if run_price[run] eq prices",
    ]
    body = ["", "* set the group and sizes"]
    for group in MEASURED:
        body += [f"let value = run_{group}[run]", f"alterparam {group}_mismatch=$&value"]
    for size in sizes:
        body += [f"let value = run_{size}_scale[run]", f"alterparam {size}_scale=$&value"]
    body += [
        "reset",
        "run",
        "let half = v(vdda)[0]/2",
        "let error = vector(copies*10)*0",
        "let period = vector(copies)*0",
        "let drift = vector(copies)*0",
        "",
        "* crossings of each copy, summed over the periods",
        "let copy = 0",
        "foreach name " + " ".join(str(copy) for copy in range(copies)),
        "  let t_cross = -1",
        "  meas tran t_cross when v(ph0_{$name})=$&half rise=1 td=$&settle",
        "  let failures = failures + (t_cross lt 0)",
        "  let start = t_cross - 20e-12",
        "  let sums = vector(11)*0",
        "  let first = vector(periods + 1)*0",
        "  let k = 1",
        "  while k le periods",
    ]
    for edge, (phase, direction) in enumerate(EDGES):
        body += [
            "    let t_cross = -1",
            f"    meas tran t_cross when v(ph{phase}_{{$name}})=$&half {direction}=$&k td=$&start",
            "    let failures = failures + (t_cross lt 0)",
            f"    let sums[{edge}] = sums[{edge}] + t_cross",
        ]
        if edge == 0:
            body.append("    let first[k - 1] = t_cross")
    body += [
        "    let next = k + 1",
        "    let t_cross = -1",
        "    meas tran t_cross when v(ph0_{$name})=$&half rise=$&next td=$&start",
        "    let failures = failures + (t_cross lt 0)",
        "    let sums[10] = sums[10] + t_cross",
        "    let first[k] = t_cross",
        "    let k = k + 1",
        "  end",
        "",
        "* intervals against this copy's own tenth of a period",
        "  let period[copy] = (sums[10] - sums[0])/periods",
        "  let early = first[periods/2] - first[0]",
        "  let late = first[periods] - first[periods/2]",
        "  let drift[copy] = abs(late - early)/(late + early)",
        "  let edge = 0",
        "  while edge lt 10",
        "    let error[copy*10 + edge] = (sums[edge + 1] - sums[edge])/periods - period[copy]/10",
        "    let edge = edge + 1",
        "  end",
        "  let copy = copy + 1",
        "end",
        "",
        "* nominal split, from a run with every group matched",
        "if run_nominal[run] gt 0.5",
        "  let nominal = vector(10)*0",
        "  let index = 0",
        "  while index lt copies*10",
        "    let edge = index - 10*floor(index/10)",
        "    let nominal[edge] = nominal[edge] + error[index]/copies",
        "    let index = index + 1",
        "  end",
        "end",
        "",
        "* statistics over the copies",
        "let random = error*0",
        "let index = 0",
        "while index lt copies*10",
        "  let random[index] = error[index] - nominal[index - 10*floor(index/10)]",
        "  let index = index + 1",
        "end",
        "let split_ps = vecmax(abs(nominal))*1e12",
        "let rms_ps = sqrt(mean(random*random))*1e12",
        "let worst_ps = vecmax(abs(error))*1e12",
        "let frequency = 1/period",
        "let f_ghz = mean(frequency)/1e9",
        "let f_sigma_pct = sqrt(mean((frequency - mean(frequency))^2))/mean(frequency)*100",
        "let f_range_pct = (vecmax(frequency) - vecmin(frequency))/mean(frequency)*100",
        "let drift_ppm = vecmax(drift)*1e6",
        'echo "{$label}_split_ps = $&split_ps"',
        'echo "{$label}_rms_ps = $&rms_ps"',
        'echo "{$label}_worst_ps = $&worst_ps"',
        'echo "{$label}_f_ghz = $&f_ghz"',
        'echo "{$label}_f_sigma_pct = $&f_sigma_pct"',
        'echo "{$label}_f_range_pct = $&f_range_pct"',
        'echo "{$label}_drift_ppm = $&drift_ppm"',
        "",
        "* An interval off by half a slot means the edges left ring order.",
        "if worst_ps gt 50/f_ghz",
        '  echo "Error: {$label} has an interval $&worst_ps ps off, so the ring is not in its fundamental mode"',
        "end",
        "",
        "* A plain run has the kit's mismatch off, so refuse its zeros.",
        "if run_nominal[run] gt 0.5",
        "  if rms_ps gt 1e-6",
        '    echo "Error: {$label} drew mismatch with every group matched"',
        "  end",
        "else",
        "  if rms_ps lt 1e-6",
        '    echo "Error: {$label} drew no mismatch, which only a sampled run turns on"',
        "  end",
        "end",
    ]
    out += [f"    {line}" if line and not line.startswith("*") else line for line in body]
    out += [
        "  end",
        "  let run = run + 1",
        "end",
        'echo "failed_crossings = $&failures"',
        "if failures gt 0",
        '  echo "Error: $&failures crossings were not found"',
        "end",
        ".endc",
    ]
    return out


def deck(copies):
    out = [
        "SELDRO ring mismatch by device group",
        "* Generated by benches/make_ring_mismatch.py from the device lines of",
        "* circuits/nsd_ring.sp and circuits/phase_buffer.sp. Change the script",
        "* and run it again rather than editing this file.",
        ".include circuits/seldro_core.sp",
        ".include circuits/starve_mirror.sp",
        ".include circuits/current_dac.sp",
        "* code for about 1 GHz at tt (slow 3, fast 4 and slow_cold 9 with --at code=N)",
        ".param code=4 prices=0",
        ".csparam prices={prices}",
        ".param " + " ".join(f"{group}_mismatch=0" for group in MEASURED),
        ".param " + " ".join(f"{size}_scale=1" for group in SCALED.values() for size in group),
        "",
        "* The kit scales every device's Vt draw by mismatch_factor. Each group's",
        "* subcircuit shadows it with its own switch, so only that group draws.",
        "* The matched groups still call the generator, so every run of one",
        "* sample gives each device the same draw.",
        "",
    ]
    out += group_subcircuits()
    out += [
        "* ring from its device groups",
        ".subckt ring_split r0 r1 r2 r3 r4 vbn vbp pd pd_b vdda vssa",
        "xheaders h0 h1 h2 h3 h4 vbp vdda headers",
        "xpswitches r0 r1 r2 r3 r4 h0 h1 h2 h3 h4 vdda pmos_switches",
        "xnswitches r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vssa nmos_switches",
        "xfooters f0 f1 f2 f3 f4 vbn vssa footers",
        "xclamps r0 r1 r2 r3 r4 pd pd_b vdda vssa clamps",
        ".ends",
        "",
        "* phase buffer from its two inverters",
        ".subckt buffer_split in out vdda vssa",
        "xfirst in mid vdda vssa first_inverters",
        "xsecond mid out vdda vssa second_inverters",
        ".ends",
        "",
        "* column load and divider input, matched",
        ".subckt phase_load ph vdda vssa mismatch_factor=0",
        "xclock ph clkb vdda vssa tspc_clock_input",
        "cload ph vssa 20f",
        ".ends",
        "",
        "* one ring with its five buffered phases",
        ".subckt ring_copy ph0 ph1 ph2 ph3 ph4 vbn vbp pd pd_b vdda vssa",
        "xring r0 r1 r2 r3 r4 vbn vbp pd pd_b vdda vssa ring_split",
    ]
    out += [f"xbuffer{phase} r{phase} ph{phase} vdda vssa buffer_split" for phase in range(5)]
    out += [f"xload{phase} ph{phase} vdda vssa phase_load" for phase in range(5)]
    out += [
        ".ends",
        "",
        "* bias, matched",
        ".subckt matched_bias iref b0 b1 b2 b3 b4 pd vbn vbp vdda vssa mismatch_factor=0",
        "xdac iref b0 b1 b2 b3 b4 pd idac vdda vssa current_dac",
        "xmirror idac vbn vbp pd vdda vssa starve_mirror",
        "cwire idac vssa 5f",
        ".ends",
        "",
        "* supply and reference current",
        "vdda vdda 0 {vdd}",
        "iiref iref 0 10u",
        "riref iref 0 1meg",
        "ciref iref 0 100f",
        "",
        "* code bits",
    ]
    out += [f"vb{bit} b{bit} 0 {{vdd*(floor(code/{2**bit})-2*floor(code/{2**(bit+1)}))}}" for bit in range(5)]
    out += [
        "",
        "* bias, on from the operating point",
        "vbias_pd bias_pd 0 0",
        "xbias iref b0 b1 b2 b3 b4 bias_pd vbn vbp vdda 0 matched_bias",
        "",
        "* ring power-down",
        f"vpd pd 0 pwl(0 {{vdd}} {RELEASE_NS}n {{vdd}} {RELEASE_NS + 0.1:g}n 0)",
        f"vpd_b pd_b 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1:g}n {{vdd}})",
        "",
        "* ring copies, each with its own draw",
        "* Each copy takes vbn and vbp through ideal followers. Twenty rings on",
        "* the mirror's own lines pull them (9% faster at tt, code 4, and not",
        "* settled by 37 ns), while one ring on its own mirror runs within 0.2%",
        "* of a ring on followers.",
    ]
    for copy in range(copies):
        out += [
            f"evbn{copy} vbn_{copy} 0 vbn 0 1",
            f"evbp{copy} vbp_{copy} 0 vbp 0 1",
            f"xcopy{copy} " + " ".join(f"ph{phase}_{copy}" for phase in range(5)) + f" vbn_{copy} vbp_{copy} pd pd_b vdda 0 ring_copy",
        ]
    out += [
        "",
        ".save v(vdda) " + " ".join(f"v(ph{phase}_{copy})" for copy in range(copies) for phase in range(5)),
        f".tran 10p {STOP_NS}n",
        "",
    ]
    out += control(runs(), copies)
    out.append(".end")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--copies", type=int, default=20)
    parser.add_argument("--out", default=str(ROOT / "benches" / "ring_mismatch.sp"))
    args = parser.parse_args()
    if args.copies < 2:
        parser.error("the statistics need at least two copies")
    print(f"writing {args.out}: {args.copies} copies, {len(runs())} runs")
    Path(args.out).write_text(deck(args.copies))


if __name__ == "__main__":
    main()
