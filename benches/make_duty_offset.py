#!/usr/bin/env python3
# Duty loop offset deck writer

from __future__ import annotations

import argparse
from pathlib import Path

DECK = Path(__file__).with_name("duty_offset.sp")
COUNT = 64

# vdcc at each corner's zero, in V (buffer_vdcc bench, nominal devices)
# The output stage's finite resistance turns the output level into a
# systematic offset, so the amplifiers are read at each of these levels and
# the corner's own is picked out.
ZEROS = {
    "tt": 0.752,
    "slow": 0.627,
    "fast": 0.877,
    "slow_cold": 0.407,
}

def reference_line() -> list[str]:
    lines = [
        "* reference line as in the DAC: ten unit diodes sinking 10 uA",
        "isink iref 0 10u",
        "rref iref 0 1meg",
        "cref iref 0 100f",
    ]
    for index in range(10):
        lines.append(f"xiref{index} iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return lines


def instances(count: int) -> list[str]:
    lines = [
        "* references",
        "* Each instance draws its own mismatch, as m copies would share one.",
    ]
    for index in range(count):
        lines.append(f"xref{index} vref{index} vdda 0 duty_reference")
    lines += [
        "",
        "* amplifiers in unity feedback through a level shift",
        "* inp sits at half the supply and the shift puts out at vout, so each",
        "* out less vout is that amplifier's offset as the loop sees it at vout.",
    ]
    for index in range(count):
        lines += [
            f"xamp{index} mid inn{index} out{index} iref 0 vamp 0 duty_amplifier",
            f"vshift{index} out{index} inn{index} {{vout-vdd/2}}",
        ]
    return lines


CONTROL = """
* statistics of a vector
define sample_mean(values) mean(values)
define sample_sigma(values) sqrt(mean((values - mean(values))^2) * length(values) / (length(values) - 1))

* references
op
let half = v(vdda) / 2
let reference = 0 * vector({count})
let k = 0
while k < {count}
  set index = "$&k"
  let reference[k] = v(vref{{$index}}) - half
  let k = k + 1
end
let ref_mean_mv = sample_mean(reference) * 1e3
let ref_sigma_mv = sample_sigma(reference) * 1e3
let ref_current_ua = -i(vdda) / {count} * 1e6
print ref_mean_mv ref_sigma_mv ref_current_ua
echo "references done"

* the corner's own zero, told apart by supply and temperature
let corner_vdd = v(vdda)
let corner_temp = @rsense[temp]
let own_mv = {tt_mv}
if corner_vdd > 1.9
  let own_mv = {fast_mv}
end
if corner_vdd < 1.7
  let own_mv = {slow_mv}
  if corner_temp < 0
    let own_mv = {cold_mv}
  end
end
set own_level = "$&own_mv"

* amplifiers at each output level, paired with the references
* Each op makes a plot of its own, so the references are read from the
* first one and the corner's own figures are carried in a variable.
foreach level_mv {levels}
  let level = $level_mv / 1000
  set level_value = "$&level"
  alterparam vout = $level_value
  reset
  op
  let level = $level_mv / 1000
  let offset = 0 * vector({count})
  let k = 0
  while k < {count}
    set index = "$&k"
    let offset[k] = v(out{{$index}}) - level
    let k = k + 1
  end
  let total = offset + op1.reference
  let amp_mean_mv_{{$level_mv}} = sample_mean(offset) * 1e3
  let amp_sigma_mv_{{$level_mv}} = sample_sigma(offset) * 1e3
  let total_sigma_mv_{{$level_mv}} = sample_sigma(total) * 1e3
  let total_rms_mv_{{$level_mv}} = sqrt(mean(total^2)) * 1e3
  let total_rms_ps_{{$level_mv}} = total_rms_mv_{{$level_mv}} / v(vdda)
  print amp_mean_mv_{{$level_mv}} amp_sigma_mv_{{$level_mv}} total_sigma_mv_{{$level_mv}} total_rms_mv_{{$level_mv}} total_rms_ps_{{$level_mv}}
  if $level_mv = $own_level
    let own_amp_mean_mv = amp_mean_mv_{{$level_mv}}
    let own_amp_sigma_mv = amp_sigma_mv_{{$level_mv}}
    let own_total_sigma_mv = total_sigma_mv_{{$level_mv}}
    let own_total_rms_mv = total_rms_mv_{{$level_mv}}
    set own_values = "$&own_amp_mean_mv $&own_amp_sigma_mv $&own_total_sigma_mv $&own_total_rms_mv"
  end
  echo "amplifiers done at vout = $level_mv mV"
end

let amp_current_ua = -i(vamp) / {count} * 1e6
compose own values $own_values
let amp_mean_mv = own[0]
let amp_sigma_mv = own[1]
let total_sigma_mv = own[2]
let total_rms_mv = own[3]

* split at 1 GHz, 1 ps for each mV times the supply in V
let total_sigma_ps = total_sigma_mv / v(vdda)
let total_rms_ps = total_rms_mv / v(vdda)
print amp_mean_mv amp_sigma_mv total_sigma_mv total_rms_mv total_sigma_ps total_rms_ps
print amp_current_ua
"""


def deck(count: int) -> str:
    millivolts = {corner: round(level * 1000) for corner, level in ZEROS.items()}
    levels = " ".join(str(level) for level in millivolts.values())
    lines = [
        "SELDRO duty loop offset",
        "* Written by benches/make_duty_offset.py, which types out the instances;",
        "* edit the script. Run with --samples 2 or more, or every instance is nominal.",
        "",
        ".include circuits/duty_loop.sp",
        "",
        f".param vout={ZEROS['tt']:g}",
        "",
        "* supplies",
        "* References and amplifiers have their own sources, so each current is",
        "* read alone.",
        "vdda vdda 0 {vdd}",
        "vamp vamp 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        "",
        "* temperature sense for the corner",
        "rsense vdda 0 1meg",
        "",
    ]
    lines += reference_line()
    lines.append("")
    lines += instances(count)
    lines += ["", ".control", "set num_threads=1"]
    lines += CONTROL.format(count=count, levels=levels, tt_mv=millivolts['tt'],
                             fast_mv=millivolts['fast'], slow_mv=millivolts['slow'],
                             cold_mv=millivolts['slow_cold']).splitlines()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--output", type=Path, default=DECK)
    arguments = parser.parse_args()
    if arguments.count < 2:
        parser.error("a sigma needs at least two instances")

    arguments.output.write_text(deck(arguments.count))
    print(f"wrote {arguments.output}: {arguments.count} references and {arguments.count} amplifiers")


if __name__ == "__main__":
    main()
