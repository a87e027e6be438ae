# SELDRO datasheet

SELDRO is a five-phase ring clock for the column ADCs of a CMOS image
sensor, built as a hard block on SKY130 at 1.8 V. A five-stage ring of
negative-skewed-delay cells runs at 1.0 GHz, and its five buffered phases
give ten edges per period, five rising and five falling, 100 ps apart. The
column single-slope ADCs interpolate a fine time code from these edges.
The ring is current starved from a 5-bit current DAC through a cascode
mirror. At start-up the calibration logic picks the DAC code by a binary
search, counting the ring divided by four against a 50 MHz reference
clock, then holds the code and raises `lock`.

To use the block you sink 10 uA from `iref`, apply the 50 MHz reference to
`ref_clk`, hold `rst_n` low while the supplies come up, and release it.
About 2.2 us later `lock` rises, and from then on `ph0` to `ph4` carry the
calibrated clock. The code that was chosen can be read on `code[4:0]`. If
`lock` stays low, no code brought the ring into the lock band and the
phases must not be used. Raising `pd` stops the ring and clamps its
starving bias off, but the DAC's units and the duty loop's reference keep
drawing current from `vdda`. Releasing it starts a full calibration again.

Figures from: the CI run of commit cccc9e0 (`.ci/run` on a clean clone, `signoff run` on both configurations, 75.3 minutes on 8 cores), except the power breakdown (`power_breakdown` bench, schematic blocks, design run on commit 8ef3314) and the duty loop's figures before the loop, which name their run.

## Pins

The block consists of the analog top level `seldro` (`circuits/seldro.sp`)
and the calibration logic `seldro_cal` (`rtl/seldro_cal.sv`). You connect
`code[4:0]` of the logic to `code0` to `code4` of the analog block, and
`div4_out` of the analog block to `div4` of the logic. The same `pd` drives
`pd` of the logic and `pd_in` of the analog block.

| Pin | Block | Direction | Function |
|---|---|---|---|
| `iref` | seldro | in | Reference current, 10 uA sunk by the external source |
| `code0` to `code4` | seldro | in | DAC code from the logic, `code0` the least significant bit, buffered by kit cells on `vccd` |
| `pd_in` | seldro | in | Power-down, active high, buffered by kit cells on `vccd` |
| `ph0` to `ph4` | seldro | out | Buffered phases, each driving up to 20 fF |
| `div4_out` | seldro | out | Ring frequency divided by four, taken from `ph0` |
| `vdcc` | seldro | out | Duty loop control voltage, brought out for probing only; leave it unconnected |
| `vdda`, `vssa` | seldro | supply | Analog supply and ground |
| `vccd`, `vssd` | seldro | supply | Supply and ground of the kit cells at the logic boundary |
| `ref_clk` | seldro_cal | in | 50 MHz reference clock |
| `rst_n` | seldro_cal | in | Asynchronous reset, active low. Release is synchronised to `ref_clk` |
| `pd` | seldro_cal | in | Power-down, active high. Resets the search and drops `lock` |
| `load` | seldro_cal | in | Test path. When high at reset release, the search starts from `trim` |
| `trim[4:0]` | seldro_cal | in | Starting code for the test path (bits 4 to 1 are used) |
| `div4` | seldro_cal | in | Divided ring clock from `div4_out` |
| `code[4:0]` | seldro_cal | out | DAC code, held once the search ends |
| `lock` | seldro_cal | out | High once the held code has counted inside the lock band |

The logic runs on the sky130_fd_sc_hd cells from `vccd`.

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Analog and logic supply, `vdda` and `vccd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current sunk from `iref` | | 10 | | uA |
| Reference clock `ref_clk` | | 50 | | MHz |
| Load on each of `ph0` to `ph4` | | 20 | | fF |

The testbenches feed `iref` from a source of 1 Mohm in parallel with
100 fF, and `ref_clk` through 50 ohm with 100 ps edges. The sign-off
corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 85 C), fast (ff, 1.98 V,
-40 C) and slow_cold (ss, 1.62 V, -40 C).

## Calibration

After `rst_n` or `pd` is released, the logic waits for the ring and its
bias to settle, then decides the five code bits from bit 4 down. For each
bit it sets the trial bit, counts edges of `div4` over a window of 16
reference cycles, and keeps the bit when the count is below 80, the count
of a 1.0 GHz ring. The count is exact to one count (1.25%). After bit 0 the
code is held, and `lock` rises when the count of the held code lies from
76 to 83, which is 0.95 to 1.05 GHz.

The code is found once and held. The ring's frequency at a held code then
moves with the die temperature and the supply, so raise and release `pd`
to calibrate again after the temperature has moved.

| Step | Reference cycles | Time |
|---|---|---|
| Reset synchroniser and start-up wait | 2 + 4 | 120 ns |
| Each bit (settle, window, drain, decide) | 2 + 16 + 2 + 1 | 420 ns |
| Five bits and `lock` | 111 | 2.22 us |

The lock time is set by this cycle count and does not depend on the
corner. The `lock_time` row checks it at the four corners, with the logic
in Icarus around the ring model. A search that clears all five bits
counts code 0 once more and ends after 132 cycles (2.64 us). That happens
only when the ring runs near 1 GHz at code 0, which the range rows
exclude.

With `load` high at reset release, the code starts at `{trim[4:1], 1}` and
only bit 0 is decided. `lock` then rises after 27 cycles (540 ns), or after
48 cycles (960 ns) when bit 0 is cleared, because the code left has not
been counted yet. The transistor benches use this path so that the whole
circuit makes only the final decision.

While `pd` is high, the ring's starving bias is clamped off, the DAC's
units are steered into their dump and keep running, the ring nodes are
clamped at 1, 0, 1, 0, 0, the divider is held in reset and `lock` is low.
At release only stage 4 can switch, so the ring starts in its fundamental
mode.

## Duty loop

The five phases' duty cycle is held at one half by a continuous loop
inside the block, which needs no pin, no trim and no test access. Five
equal legs of kit poly (about 220 kohm each) sum the phases onto one node;
two identical diode-connected PMOS devices, each with its body on its
source, give half the supply beside it; a five-transistor amplifier on a
1 uA tail taken from the DAC's reference line integrates the difference
onto a 14 by 14 um MIM capacitor as `vdcc`. `vdcc` drives an 8/0.15 um PMOS
header in series with each buffer's first pull-up: raising it lengthens
the phases' high time. Because the amplifier never sources or sinks more
than its tail, `vdcc` moves at most 2.5 mV/ns. In power-down a sixth leg
holds the summed node at the reference, the amplifier's inputs are
shorted, and `vdcc` is held by a PMOS replica 29 to 105 mV below its
working level, so that the ring's start winds it towards the working level
and not past the buffers' cut-off.

| Quantity | tt | slow | fast | slow_cold | Source |
|---|---|---|---|---|---|
| Mean split of the phases before the loop, ps | -6.4 | +7.2 | -12.8 | -3.2 | `edges`, extracted core without the loop, 10 samples, sign-off run of commit 5236348 |
| Mean split with the loop, ps | +1.50 | +0.17 | +1.27 | +3.04 | `edges`, extracted core, 10 samples, CI run named above |
| Loop settled after `pd` release, ns | 386.7 | 342.8 | 317.8 | 368.0 | `duty_loop`, extracted core, nominal, same run |
| Loop settled after a 16-code step, ns | 321.3 | 366.1 | 335.8 | 447.1 | `duty_loop`, same run |
| `vdcc` at the calibrated code, V | 0.732 | 0.602 | 0.867 | 0.385 | `duty_loop`, same run |
| Split per mV of `vdcc`, ps | 0.41 | 0.42 | 0.40 | 0.63 | `duty_loop`, same run |

Settled means that the running mean of `vdcc` over four periods stays
within the equivalent of 0.5 ps of split of its final value. The loop nulls
the phases' mean duty; each phase's own random duty error stays, and it is
what the edges row still misses on (see Results).

## Results

The table is printed by `python3 doc/plots.py RUN` from a sign-off run of
both configurations, `signoff/seldro.toml` and `signoff/seldro_core.toml`.
Each figure is the worst at its corner. Where a row has mismatch samples,
it is the worst of the samples, and where a bench reports several values
at a corner (the startup bench runs codes 0 and 31 and a start from 1,
0, 0, 0, 1), it is the worst of those. The limits are the specification's,
from `signoff/seldro.limits.toml`, `signoff/seldro_core.limits.toml` and
the project rows of `signoff/seldro.toml`. Stretch rows gate nothing.

The netlist column is written by signoff, and it needs reading with
care. signoff marks the rows of `signoff/seldro.toml` schematic, and in
that configuration the mirror and the DAC are indeed simulated from their
schematics with estimated wire loads. Note that each bench there that
instantiates `seldro_core` (calibrate, edges, range, startup, model,
jitter and lock) takes the core from its extraction (Magic, capacitance
only). The speedup bench alone compares two schematic rings. The logic and
flow rows simulate no transistors and are marked configured.
`signoff/seldro_core.toml` holds the extracted core alone and is marked
layout. The model, lock_time and jitter rows come from the Python model,
which takes its parameters from block runs of the extracted core at the
same corner. Rows that are not met are listed with their reasons in
`signoff/pending`.

| Configuration | Row | Quantity | Limit | tt | slow | fast | slow_cold | Netlist |
|---|---|---|---|---|---|---|---|---|
| seldro | `function_tt` | LOCK rises with the code held and all ten edges in order, whole circuit with the logic in d_cosim | at least 1 | 1 |  |  |  | schematic |
| seldro | `function` | LOCK rises with the code held and all ten edges in order, whole circuit with the logic in d_cosim | at least 1 | 1 | 1 | 1 | 1 | schematic |
| seldro | `frequency` | calibrated frequency, extracted, the logic completing the final search decision from a loaded code | 0.95 to 1.05 GHz | 0.9772 | 0.9746 | 0.9814 | 0.9788 | schematic |
| seldro | `power` | analog supply power, locked, extracted | at most 2 mW | 2.043 |  |  |  | schematic |
| seldro | `lock_time` | LOCK after reset release, model with the logic | at most 2.5 us | 2.219 | 2.219 | 2.219 | 2.219 | schematic |
| seldro | `range_code31` | frequency at code 31, extracted | at least 1.15 GHz | 1.537 | 1.248 | 1.631 | 1.379 | schematic |
| seldro | `range_code0` | frequency at code 0, extracted | at most 0.85 GHz | 0.7653 | 0.7689 | 0.772 | 0.7268 | schematic |
| seldro | `edges` | worst of the ten buffered edge intervals against T/10, calibrated, extracted, mismatch | at most 15 ps | 15.72 (10 samples) | 23.64 (10 samples) | 13.42 (10 samples) | 23.4 (10 samples) | schematic |
| seldro | `stability` | duty loop settled on vdcc, without ringing, after power-down release and after a 16-code step at the calibrated code, extracted | at most 500 ns | 386.7 | 366.1 | 335.8 | 447.1 | schematic |
| seldro | `startup` | ring settled in its fundamental mode after power-down release, codes 0 and 31 | at most 50 ns | 27.37 (worst of 3) | 30.71 (worst of 3) | 25.19 (worst of 3) | 26.27 (worst of 3) | schematic |
| seldro | `model` | model frequency against the transistors, worst of all 32 codes | at most 5 % | 5.148 | 1.974 | 6.381 | 7.367 | schematic |
| seldro | `jitter` | estimated period jitter, rms, model from .noise on one delay cell | at most 2 ps, stretch | 0.4956 | 0.4702 | 0.4785 | 0.453 | schematic |
| seldro | `speedup` | NSD ring frequency over a conventional ring at equal supply current and load | at least 1.3, stretch | 0.9064 |  |  |  | schematic |
| seldro | `logic_failures` | failed checks of the self-checking bench around the model | at most 0 | 0 |  |  |  | configured |
| seldro | `logic_unknowns` | outputs unknown after reset | at most 0 | 0 |  |  |  | configured |
| seldro | `flow_violations` | routing and antenna violations after the kit's OpenROAD flow | at most 0 | 0 |  |  |  | configured |
| seldro | `flow_setup_slack` | worst setup slack at slow and fast with a 5% derate | at least 0 ns | 0.0906 |  |  |  | configured |
| seldro | `flow_hold_slack` | worst hold slack at slow and fast with a 5% derate | at least 0 ns | 0.1286 |  |  |  | configured |
| seldro | `startup_mismatch` | ring settled in its fundamental mode after pd release at codes 0 and 31 and from 1, 0, 0, 0, 1, with mismatch | at most 50 ns |  | 31.18 (10 samples) |  |  | schematic |
| seldro | `divider_ratio` | ph0 over div4 frequency at code 31, where the drawn divider toggles fastest, extracted | 3.99 to 4.01 | 4.002 | 4.001 | 4.004 | 4.001 | schematic |
| seldro_core | `range_code31` | frequency at code 31 of the extracted core, the mirror and DAC from their schematics | at least 1.15 GHz | 1.537 | 1.248 | 1.631 | 1.379 | layout |

## Frequency against code

![Frequency against code](frequency_vs_code.png)

The plot shows the ring frequency at each DAC code at the four corners,
from the transistors (points) and from the Python model (lines). It is
drawn from the `model` bench of the run named above, which simulates the
ring with the extracted core, the mirror and the DAC at all 32 codes in one
transient. The `model` row holds the worst difference between the two.

## Edge intervals

![Buffered edge intervals](edge_intervals.png)

The ten buffered edge intervals of each mismatch sample are drawn at the
four corners as their difference from T/10, where T is the period of that
sample at its calibrated code. The band is the specification's 15 ps. The
intervals come from the `edges` bench of the run named above (extracted
core, 10 mismatch samples a corner), read at half the supply on the
20 fF outputs.

## Area

![seldro_core layout](seldro_core_layout.png)

| Part | Area, um2 | Source |
|---|---|---|
| Analog core (`seldro_core`), drawn | 8511 | LVS of the drawn cell, signoff/seldro_core.toml |
| Calibration logic, 188 cells without tap and fill cells | 2062 | flow bench, OpenROAD on sky130hd |

The analog core holds the ring with its headers, footers and clamps, the
five phase buffers, the divider with its four dummy clock inputs and the
duty loop, whose five summing legs and MIM capacitor take most of the
area it added. It is
drawn by `layout/seldro_core.py`, which also prints its size. The mirror
and the DAC are simulated from their schematics with estimated wire loads
and are not part of the drawn cell. The logic area is the sum of the standard
cells that the kit's OpenROAD flow places on sky130hd, without tap,
endcap, antenna and fill cells, as the flow bench prints it.

## Power by block

The extracted core has one `vdda` port, so its current cannot be split by
block. The breakdown below is therefore taken from the schematic blocks,
each on a separate supply source, at tt and at the code that the calibrate
bench holds at tt on the extracted core. The deck is
`benches/power_breakdown.sp`:

    signoff sim signoff/seldro.toml power_breakdown --corner tt --schematic --at code=7 --out build/power

Schematic blocks at tt, code 7, ring at 1.724 GHz (power_breakdown bench):

| Block | Supply current, uA | Power, uW |
|---|---|---|
| DAC | 68.5 | 123 |
| Mirror | 35.2 | 63 |
| Ring | 458.0 | 824 |
| Five phase buffers | 675.8 | 1216 |
| Divider and its four dummy inputs | 79.3 | 143 |
| Duty loop: reference, amplifier and holds (its legs draw through the buffers) | 5.5 | 10 |
| Total | 1322.2 | 2380 |

The currents are read over eight periods from 400 ns after release, once
the duty loop has settled. The summing legs' current flows from the
buffers' supplies, so it is counted with the buffers. Give another code with
`--at code=N`. The DAC figure includes
the 10 uA reference current, which flows from `vdda` through the DAC's
reference diodes into `iref`, and it does not change with the code because
unused units are steered to a dump. The schematic core carries none of the
drawn wiring (about 12 fF on each ring node), so at the same code it runs
faster than the extracted core, and the buffers and the divider, whose
current follows the frequency, read high. For the analog supply power of
the block, use the `power` row of the results, which comes from the whole
circuit with the extracted core. The DAC and the mirror draw the same
current whatever the ring's load, so of the 2.043 mW of the `power` row
about 0.19 mW is bias and about 1.86 mW is the drawn core (ring, buffers,
divider and duty loop together) at 0.977 GHz. That is over the 2.0 mW
limit, and the row is open (see `signoff/pending`).

## Model against the benches

The `model` bench prints the model's speed-up over the conventional ring
and its edge split beside the transistor figures. At tt the model gives
1.09 at equal code and 0.58 at equal supply current, where the `speedup`
bench gives 1.42 at equal code and at most 0.91 at equal current (schematic
rings, an upper bound because no equal-current point lies inside the code
range). The model's split at the ring's calibrated code is 32 ps at the
ring node at tt, where the extracted ring gives 18 ps at the same node.
The buffered outputs carry the duty loop's residual instead (+1.5 ps on
average at tt, see Duty loop). The model overstates both the overlap
current of the skewed stage and the split, so it is used for frequency
and lock, not for sizing the buffers. The frequency per unit DAC current
at the calibrated code lies from 30.5 MHz/uA (slow) to 32.2 MHz/uA (fast)
in the model, so the spread S of the DAC range is about 1.06 over the
corners.

## Jitter

The period jitter in the `jitter` row is an estimate from `.noise`, since
ngspice has no periodic noise analysis and its devices are silent in a
transient. The jitter bench holds stage 0 of the extracted ring at half the
supply, with the other ring nodes held as they are during its rise and
during its fall, and runs `.noise` on the current into that node at the
code that the model calibrates to. The ring model gives the duration and
current of each edge, and the noise of the ten edges of one period is
added, the noise of the shared bias coherently. Use the figure as an
estimate of the random period jitter, not as a simulated one.

## Regenerating the tables and plots

The plots and tables are made from a sign-off run of both configurations:

    signoff run signoff/seldro.toml
    signoff run signoff/seldro_core.toml
    signoff sim signoff/seldro.toml power_breakdown --corner tt --schematic --at code=7 --out build/power
    make datasheet-plots RUN=build/signoff POWER=build/power

`doc/plots.py` writes `doc/frequency_vs_code.png` and
`doc/edge_intervals.png`, and prints the results, area and power tables on
stdout. It stops with an error when a file is missing, a row has no value
at one of its corners or a line cannot be read. The layout picture is made
by `make doc/seldro_core_layout.png`.
